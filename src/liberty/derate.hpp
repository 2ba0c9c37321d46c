// ============================================================================
//  derate.hpp  Linear temperature derate of each cell
// ============================================================================
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::liberty {

struct DerateError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
//  Reference-condition values of one arc
// ----------------------------------------------------------------------------
// Order of the four figures, as Liberty names the tables: cell_rise, rise_transition, cell_fall,
// fall_transition
constexpr std::size_t derate_figures = 4;
const std::array<const char*, derate_figures>& derate_figure_names();

struct ReferenceArc {
  std::string                          related_pin;
  std::string                          output;
  std::array<double, derate_figures>   values{};   // time unit of the library
  std::string arc() const { return related_pin + "->" + output; }
};

// CELL.reference as the characterisation job writes it
std::string          write_reference(const std::vector<ReferenceArc>& arcs, const std::string& heading);
std::vector<ReferenceArc> read_reference(const std::string& text, const std::string& where);

// Index of the arc with the greatest value of one figure; ties keep the first
std::size_t slowest_arc(const std::vector<ReferenceArc>& arcs, std::size_t figure);

// Nominal temperature of the derate fit, which the qualified list must hold
constexpr double derate_nominal = 25.0;

// ----------------------------------------------------------------------------
//  Fit
// ----------------------------------------------------------------------------
struct DeratePoint {
  double temperature  = 0;
  double value        = 0;
  bool   extrapolated = false;
  double ratio        = 0;   // value over the value at the nominal temperature
  double fitted       = 0;   // 1 + k (T - nominal)
  double residual     = 0;   // ratio less fitted
};

struct DerateFit {
  std::string              cell;
  std::string              figure;
  std::string              arc;
  double                   nominal = 0;
  double                   k       = 0;   // per degree about the nominal temperature
  double                   worst_residual = 0;   // largest |residual| over the fitted points
  std::vector<DeratePoint> points;
};

// Least squares of value(T) / value(nominal) = 1 + k (T - nominal) over the points that are not
// extrapolated; extrapolated points get their ratio and residual but do not move the fit. A
// missing nominal point, fewer than two fitted temperatures or a value that is not positive
// throws with the cell's name.
DerateFit fit_derate(const std::string& cell, const std::string& figure, const std::string& arc,
                     std::vector<DeratePoint> points, double nominal);

// Factor of the same line about another nominal temperature
double derate_about(double k, double nominal, double other_nominal);

// ----------------------------------------------------------------------------
//  derate.csv
// ----------------------------------------------------------------------------
struct DerateRow {
  std::string corner;
  std::string family;
  std::string cell;
  std::string figure;
  std::string arc;
  double      temperature  = 0;
  double      value        = 0;
  double      ratio        = 0;
  double      fitted       = 0;
  double      residual     = 0;
  double      k            = 0;
  bool        extrapolated = false;
  std::string run;
};

std::string             derate_csv_header();
std::string             write_derate_csv(const std::vector<DerateRow>& rows);
std::vector<DerateRow>  read_derate_csv(const std::string& text, const std::string& where);

// The four factors of one cell and corner, about 25 C, in the order of derate_figure_names;
// a cell or figure that the rows do not hold throws
std::array<double, derate_figures> derate_factors(const std::vector<DerateRow>& rows, const std::string& corner,
                                                 const std::string& cell);

// ----------------------------------------------------------------------------
//  Liberty text
// ----------------------------------------------------------------------------
// Library-level group of one cell's factors
std::string scaling_factors_group(const std::string& name, const std::array<double, derate_figures>& factors);

// Cell group with its scaling_factors attribute after the opening line
std::string with_scaling_factors(const std::string& cell_group, const std::string& name);

}  // namespace uftex::liberty
