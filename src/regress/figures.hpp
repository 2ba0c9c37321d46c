// ============================================================================
//  figures.hpp  Figure files of a run: rows, reader, writer
// ============================================================================
#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::regress {

struct FigureError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Header line of every figure file and figure part
constexpr const char* figures_header = "name,corner,value,unit,temperature,extrapolated,flagged,run";

// A value that is not a number is a token such as below_floor, which only equals itself
struct Figure {
  std::string           name;           // path-like, without the corner
  std::string           corner;         // process corner, or the kit corner of a kit cell
  std::string           value;          // as written
  std::optional<double> number;         // empty for a token
  std::string           unit;
  std::optional<double> temperature;    // C, empty for a figure over the range (slopes, roots)
  bool                  extrapolated = false;
  bool                  flagged      = false;   // a failed value check of a diff run
  std::string           run;

  std::string key() const { return name + " @ " + corner; }
};

// ----------------------------------------------------------------------------
//  Rows
// ----------------------------------------------------------------------------
// One CSV line with its newline. A name, corner, value or unit with a comma or a newline throws,
// and so does a run with a newline; the run is the last column and may hold commas.
std::string figure_line(const Figure& figure);

// Figure with a numeric value, written with ten significant digits
Figure numeric_figure(const std::string& name, const std::string& corner, double value, const std::string& unit,
                      std::optional<double> temperature, bool extrapolated, const std::string& run);

// ----------------------------------------------------------------------------
//  Files
// ----------------------------------------------------------------------------
// Lines starting with # before the header are comments. Another header, a short row, an empty
// name or corner, a value that is neither a number nor a token of letters and underscores, a
// temperature that is not a number, a mark other than yes or no, and a name and corner that occur
// twice all throw with the source and line.
std::vector<Figure> parse_figures(const std::string& text, const std::string& source);

// Whole file; one that cannot be read throws FigureError
std::string read_source(const std::string& path);

std::vector<Figure> read_figures(const std::string& path);

// Header, then the rows sorted by name and corner; the comment lines go first, each behind "# "
std::string write_figures(std::vector<Figure> figures, const std::vector<std::string>& comments = {});

// ----------------------------------------------------------------------------
//  Failed checks
// ----------------------------------------------------------------------------
// The lines of a checks file that a step writes beside its figures, one failed check a line;
// an empty file holds none, and a missing file throws
std::vector<std::string> read_failed_checks(const std::string& path);

}  // namespace uftex::regress
