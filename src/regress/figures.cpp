// ============================================================================
//  figures.cpp  Figure files of a run: rows, reader, writer
// ============================================================================
#include "regress/figures.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

namespace uftex::regress {

namespace {

constexpr std::size_t leading_columns = 7;   // every column before run

std::optional<double> parse_number(const std::string& text) {
  if (text.empty()) return std::nullopt;
  std::size_t used = 0;
  double      value;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    return std::nullopt;
  }
  if (used != text.size() || !std::isfinite(value)) return std::nullopt;
  return value;
}

bool is_token(const std::string& text) {
  return !text.empty() &&
         std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isalpha(c) || c == '_'; });
}

std::string number_text(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.10g", value);
  return buffer;
}

void check_field(const std::string& field, const char* what, const std::string& name, bool commas_allowed) {
  if (field.find('\n') != std::string::npos || (!commas_allowed && field.find(',') != std::string::npos))
    throw FigureError("figure " + name + ": " + what + " '" + field + "' holds a comma or a newline");
}

}  // namespace

// ----------------------------------------------------------------------------
//  Rows
// ----------------------------------------------------------------------------
std::string figure_line(const Figure& figure) {
  check_field(figure.name, "name", figure.name, false);
  check_field(figure.corner, "corner", figure.name, false);
  check_field(figure.value, "value", figure.name, false);
  check_field(figure.unit, "unit", figure.name, false);
  check_field(figure.run, "run", figure.name, true);
  if (figure.name.empty() || figure.corner.empty() || figure.value.empty())
    throw FigureError("figure '" + figure.name + "': name, corner and value must not be empty");
  std::string line = figure.name + "," + figure.corner + "," + figure.value + "," + figure.unit + ",";
  if (figure.temperature) line += number_text(*figure.temperature);
  line += std::string(",") + (figure.extrapolated ? "yes" : "no") + "," + (figure.flagged ? "yes" : "no") + "," +
          figure.run + "\n";
  return line;
}

Figure numeric_figure(const std::string& name, const std::string& corner, double value, const std::string& unit,
                      std::optional<double> temperature, bool extrapolated, const std::string& run) {
  if (!std::isfinite(value)) throw FigureError("figure " + name + " at " + corner + ": value is not finite");
  Figure figure;
  figure.name         = name;
  figure.corner       = corner;
  figure.value        = number_text(value);
  figure.number       = parse_number(figure.value);
  figure.unit         = unit;
  figure.temperature  = temperature;
  figure.extrapolated = extrapolated;
  figure.run          = run;
  return figure;
}

// ----------------------------------------------------------------------------
//  Files
// ----------------------------------------------------------------------------
std::vector<Figure> parse_figures(const std::string& text, const std::string& source) {
  std::istringstream    stream(text);
  std::vector<Figure>   figures;
  std::set<std::string> keys;
  bool                  header = false;
  int                   number = 0;
  for (std::string line; std::getline(stream, line);) {
    ++number;
    const std::string where = source + ":" + std::to_string(number) + ": ";
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!header) {
      if (!line.empty() && line[0] == '#') continue;
      if (line != figures_header) throw FigureError(where + "expected the header '" + figures_header + "'");
      header = true;
      continue;
    }
    if (line.empty()) throw FigureError(where + "empty line");

    std::vector<std::string> fields;
    std::size_t              start = 0;
    while (fields.size() < leading_columns) {
      const std::size_t comma = line.find(',', start);
      if (comma == std::string::npos) throw FigureError(where + "short row, 8 columns needed");
      fields.push_back(line.substr(start, comma - start));
      start = comma + 1;
    }
    fields.push_back(line.substr(start));

    Figure figure;
    figure.name   = fields[0];
    figure.corner = fields[1];
    figure.value  = fields[2];
    figure.unit   = fields[3];
    figure.run    = fields[7];
    if (figure.name.empty()) throw FigureError(where + "empty name");
    if (figure.corner.empty()) throw FigureError(where + "empty corner");
    figure.number = parse_number(figure.value);
    if (!figure.number && !is_token(figure.value))
      throw FigureError(where + "value '" + figure.value + "' is neither a number nor a token");
    if (!fields[4].empty()) {
      figure.temperature = parse_number(fields[4]);
      if (!figure.temperature) throw FigureError(where + "temperature '" + fields[4] + "' is not a number");
    }
    for (int column : {5, 6})
      if (fields[column] != "yes" && fields[column] != "no")
        throw FigureError(where + (column == 5 ? "extrapolated" : "flagged") + " must be yes or no, not '" +
                          fields[column] + "'");
    figure.extrapolated = fields[5] == "yes";
    figure.flagged      = fields[6] == "yes";
    if (!keys.insert(figure.key()).second) throw FigureError(where + "figure " + figure.key() + " occurs twice");
    figures.push_back(figure);
  }
  if (!header) throw FigureError(source + ": no header");
  return figures;
}

std::string read_source(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw FigureError(path + ": cannot be read");
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

std::vector<Figure> read_figures(const std::string& path) { return parse_figures(read_source(path), path); }

std::string write_figures(std::vector<Figure> figures, const std::vector<std::string>& comments) {
  std::sort(figures.begin(), figures.end(), [](const Figure& a, const Figure& b) {
    return a.name != b.name ? a.name < b.name : a.corner < b.corner;
  });
  for (std::size_t i = 1; i < figures.size(); ++i)
    if (figures[i].name == figures[i - 1].name && figures[i].corner == figures[i - 1].corner)
      throw FigureError("figure " + figures[i].key() + " occurs twice");
  std::string text;
  for (const std::string& comment : comments) text += "# " + comment + "\n";
  text += std::string(figures_header) + "\n";
  for (const Figure& figure : figures) text += figure_line(figure);
  return text;
}

// ----------------------------------------------------------------------------
//  Failed checks
// ----------------------------------------------------------------------------
std::vector<std::string> read_failed_checks(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw FigureError(path + ": cannot be read");
  std::vector<std::string> lines;
  for (std::string line; std::getline(file, line);)
    if (!line.empty()) lines.push_back(line);
  return lines;
}

}  // namespace uftex::regress
