// ============================================================================
//  derate.cpp  Temperature derate fit, CSV and Liberty groups
// ============================================================================
#include "liberty/derate.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace uftex::liberty {

// ----------------------------------------------------------------------------
//  Text helpers
// ----------------------------------------------------------------------------
namespace {

std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

std::string liberty_number(double value) {
  if (!std::isfinite(value)) throw DerateError("derate: factor is not finite");
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.10f", value);
  return buffer;
}

std::vector<std::string> split(const std::string& line, char separator) {
  std::vector<std::string> fields;
  std::string              field;
  std::istringstream       stream(line);
  while (std::getline(stream, field, separator)) fields.push_back(field);
  if (!line.empty() && line.back() == separator) fields.emplace_back();
  return fields;
}

double parse(const std::string& text, const std::string& where) {
  std::size_t used  = 0;
  double      value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    throw DerateError(where + ": '" + text + "' is not a number");
  }
  if (used != text.size() || !std::isfinite(value)) throw DerateError(where + ": '" + text + "' is not a number");
  return value;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Reference-condition values
// ----------------------------------------------------------------------------
const std::array<const char*, derate_figures>& derate_figure_names() {
  static const std::array<const char*, derate_figures> names{"cell_rise", "rise_transition", "cell_fall",
                                                             "fall_transition"};
  return names;
}

std::string write_reference(const std::vector<ReferenceArc>& arcs, const std::string& heading) {
  std::ostringstream text;
  text << "# " << heading << "\n# related_pin output";
  for (const char* name : derate_figure_names()) text << " " << name;
  text << "\n";
  for (const ReferenceArc& arc : arcs) {
    text << arc.related_pin << " " << arc.output;
    for (double value : arc.values) text << " " << number(value);
    text << "\n";
  }
  return text.str();
}

std::vector<ReferenceArc> read_reference(const std::string& text, const std::string& where) {
  std::vector<ReferenceArc> arcs;
  std::istringstream        lines(text);
  int                       line_number = 0;
  for (std::string line; std::getline(lines, line);) {
    ++line_number;
    if (line.empty() || line[0] == '#') continue;
    const std::string  at = where + ":" + std::to_string(line_number);
    std::istringstream words(line);
    ReferenceArc       arc;
    std::string        field, extra;
    if (!(words >> arc.related_pin >> arc.output)) throw DerateError(at + ": unparsed line");
    for (double& value : arc.values) {
      if (!(words >> field)) throw DerateError(at + ": fewer than four values");
      value = parse(field, at);
      if (!(value > 0)) throw DerateError(at + ": value " + field + " is not positive");
    }
    if (words >> extra) throw DerateError(at + ": more than four values");
    for (const ReferenceArc& seen : arcs)
      if (seen.arc() == arc.arc()) throw DerateError(at + ": " + arc.arc() + " is given twice");
    arcs.push_back(arc);
  }
  if (arcs.empty()) throw DerateError(where + ": no arc");
  return arcs;
}

std::size_t slowest_arc(const std::vector<ReferenceArc>& arcs, std::size_t figure) {
  if (arcs.empty()) throw DerateError("derate: no arc to choose from");
  std::size_t slowest = 0;
  for (std::size_t i = 1; i < arcs.size(); ++i)
    if (arcs[i].values.at(figure) > arcs[slowest].values.at(figure)) slowest = i;
  return slowest;
}

// ----------------------------------------------------------------------------
//  Fit
// ----------------------------------------------------------------------------
DerateFit fit_derate(const std::string& cell, const std::string& figure, const std::string& arc,
                     std::vector<DeratePoint> points, double nominal) {
  DerateFit fit{cell, figure, arc, nominal, 0, 0, {}};
  const DeratePoint* centre = nullptr;
  for (const DeratePoint& point : points) {
    if (!(point.value > 0) || !std::isfinite(point.value))
      throw DerateError("derate: " + cell + " " + figure + " at " + number(point.temperature) + " C is not positive");
    if (point.temperature == nominal) centre = &point;
  }
  if (!centre) throw DerateError("derate: " + cell + " " + figure + " has no value at " + number(nominal) + " C");

  // Line through (nominal, 1): k = sum (dT (r - 1)) / sum dT^2
  const double reference = centre->value;
  double       moment = 0, spread = 0;
  int          fitted = 0;
  for (DeratePoint& point : points) {
    point.ratio = point.value / reference;
    if (point.extrapolated) continue;
    const double offset = point.temperature - nominal;
    moment += offset * (point.ratio - 1);
    spread += offset * offset;
    ++fitted;
  }
  if (fitted < 2 || spread == 0)
    throw DerateError("derate: " + cell + " " + figure + " has fewer than two qualified temperatures");
  fit.k = moment / spread;

  for (DeratePoint& point : points) {
    point.fitted   = 1 + fit.k * (point.temperature - nominal);
    point.residual = point.ratio - point.fitted;
    if (!point.extrapolated) fit.worst_residual = std::max(fit.worst_residual, std::abs(point.residual));
  }
  fit.points = std::move(points);
  return fit;
}

double derate_about(double k, double nominal, double other_nominal) {
  const double scale = 1 + k * (other_nominal - nominal);
  if (!(scale > 0)) throw DerateError("derate: the line reaches zero before " + number(other_nominal) + " C");
  return k / scale;
}

// ----------------------------------------------------------------------------
//  derate.csv
// ----------------------------------------------------------------------------
std::string derate_csv_header() {
  return "corner,family,cell,figure,arc,temperature,value_ns,ratio,fitted_ratio,residual,k_temp,extrapolated,run";
}

std::string write_derate_csv(const std::vector<DerateRow>& rows) {
  std::ostringstream text;
  text << derate_csv_header() << "\n";
  for (const DerateRow& row : rows) {
    if (row.run.find(',') != std::string::npos) throw DerateError("derate: run name holds a comma: " + row.run);
    text << row.corner << "," << row.family << "," << row.cell << "," << row.figure << "," << row.arc << ","
         << number(row.temperature) << "," << number(row.value) << "," << number(row.ratio) << ","
         << number(row.fitted) << "," << number(row.residual) << "," << number(row.k) << ","
         << (row.extrapolated ? "extrapolated" : "no") << "," << row.run << "\n";
  }
  return text.str();
}

std::vector<DerateRow> read_derate_csv(const std::string& text, const std::string& where) {
  std::istringstream lines(text);
  std::string        line;
  if (!std::getline(lines, line) || line != derate_csv_header())
    throw DerateError(where + ":1: header is not " + derate_csv_header());
  std::vector<DerateRow> rows;
  for (int line_number = 2; std::getline(lines, line); ++line_number) {
    if (line.empty()) continue;
    const std::string              at     = where + ":" + std::to_string(line_number);
    const std::vector<std::string> fields = split(line, ',');
    if (fields.size() != 13) throw DerateError(at + ": " + std::to_string(fields.size()) + " fields, not 13");
    DerateRow row;
    row.corner       = fields[0];
    row.family       = fields[1];
    row.cell         = fields[2];
    row.figure       = fields[3];
    row.arc          = fields[4];
    row.temperature  = parse(fields[5], at);
    row.value        = parse(fields[6], at);
    row.ratio        = parse(fields[7], at);
    row.fitted       = parse(fields[8], at);
    row.residual     = parse(fields[9], at);
    row.k            = parse(fields[10], at);
    if (fields[11] != "extrapolated" && fields[11] != "no")
      throw DerateError(at + ": extrapolation mark '" + fields[11] + "' is neither extrapolated nor no");
    row.extrapolated = fields[11] == "extrapolated";
    row.run          = fields[12];
    bool known = false;
    for (const char* name : derate_figure_names()) known = known || row.figure == name;
    if (!known) throw DerateError(at + ": unknown figure " + row.figure);
    if (row.corner.empty() || row.cell.empty() || row.arc.empty()) throw DerateError(at + ": empty name field");
    rows.push_back(row);
  }
  if (rows.empty()) throw DerateError(where + ": no rows");
  return rows;
}

std::array<double, derate_figures> derate_factors(const std::vector<DerateRow>& rows, const std::string& corner,
                                                 const std::string& cell) {
  std::array<double, derate_figures> factors{};
  std::array<bool, derate_figures>   found{};
  for (const DerateRow& row : rows) {
    if (row.corner != corner || row.cell != cell) continue;
    for (std::size_t f = 0; f < derate_figures; ++f) {
      if (row.figure != derate_figure_names()[f]) continue;
      if (found[f] && factors[f] != row.k)
        throw DerateError("derate: " + cell + " " + row.figure + " at " + corner + " has two factors");
      factors[f] = row.k;
      found[f]   = true;
    }
  }
  for (std::size_t f = 0; f < derate_figures; ++f)
    if (!found[f])
      throw DerateError("derate: no " + std::string(derate_figure_names()[f]) + " factor for " + cell + " at " + corner);
  return factors;
}

// ----------------------------------------------------------------------------
//  Liberty text
// ----------------------------------------------------------------------------
std::string scaling_factors_group(const std::string& name, const std::array<double, derate_figures>& factors) {
  std::ostringstream out;
  out << "    scaling_factors (\"" << name << "\") {\n";
  for (std::size_t f = 0; f < derate_figures; ++f)
    out << "        k_temp_" << derate_figure_names()[f] << " : " << liberty_number(factors[f]) << ";\n";
  out << "    }\n";
  return out.str();
}

std::string with_scaling_factors(const std::string& cell_group, const std::string& name) {
  const std::size_t opening = cell_group.find('\n');
  if (opening == std::string::npos || cell_group.compare(0, 10, "    cell (") != 0 ||
      cell_group.rfind("{", opening) == std::string::npos)
    throw DerateError("derate: text is not a cell group");
  if (cell_group.find("scaling_factors :") != std::string::npos)
    throw DerateError("derate: cell group already names its scaling factors");
  return cell_group.substr(0, opening + 1) + "        scaling_factors : \"" + name + "\";\n" +
         cell_group.substr(opening + 1);
}

}  // namespace uftex::liberty
