// ============================================================================
//  report.cpp  Kit-cell error statistics, histograms and reports/kit.md
// ============================================================================
#include "kit/report.hpp"

#include "kit/corner.hpp"
#include "kit/histogram.hpp"
#include "report/format.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <tuple>

namespace uftex::kit {

using report::fixed;

namespace {

// ----------------------------------------------------------------------------
//  Histogram settings
// ----------------------------------------------------------------------------
// Near-zero kit delays at the largest slews give errors of thousands of percent, so the plots
// stop at a limit and count the points beyond it in their end bins.
constexpr double kit_bin_pct   = 5;
constexpr double kit_limit_pct = 100;
constexpr double arcs_bin_pct   = 0.5;
constexpr double arcs_limit_pct = 10;

std::string picoseconds(double value) {
  char text[48];
  std::snprintf(text, sizeof text, "%.4g", value);
  return text;
}

std::string at(const std::string& path, std::size_t line) { return path + ":" + std::to_string(line) + ": "; }

// ----------------------------------------------------------------------------
//  JSON
// ----------------------------------------------------------------------------
struct Json {
  enum class Type { null, boolean, number, string, array, object };
  Type                                     type    = Type::null;
  bool                                     boolean = false;
  double                                   number  = 0;
  std::string                              text;
  std::vector<Json>                        items;
  std::vector<std::pair<std::string, Json>> members;
  std::size_t                              line = 0;

  const Json* find(const std::string& key) const {
    for (const auto& [name, value] : members)
      if (name == key) return &value;
    return nullptr;
  }
};

class JsonParser {
public:
  JsonParser(const std::string& text, const std::string& path) : text_(text), path_(path) {}

  Json document() {
    Json value = parse_value();
    skip_space();
    if (position_ != text_.size()) fail("text after the end of the document");
    return value;
  }

private:
  const std::string& text_;
  const std::string& path_;
  std::size_t        position_ = 0;
  std::size_t        line_     = 1;

  [[noreturn]] void fail(const std::string& message) const { throw ReportError(at(path_, line_) + message); }

  void skip_space() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) {
      if (text_[position_] == '\n') ++line_;
      ++position_;
    }
  }

  char peek() {
    skip_space();
    if (position_ >= text_.size()) fail("the document ends early");
    return text_[position_];
  }

  void expect(char wanted) {
    if (peek() != wanted) fail(std::string("expected '") + wanted + "'");
    ++position_;
  }

  Json parse_value() {
    const char first = peek();
    Json       value;
    value.line = line_;
    if (first == '{') {
      value.type = Json::Type::object;
      ++position_;
      if (peek() == '}') {
        ++position_;
        return value;
      }
      for (;;) {
        if (peek() != '"') fail("expected a member name");
        std::string key = parse_string();
        expect(':');
        value.members.emplace_back(std::move(key), parse_value());
        if (peek() == ',') {
          ++position_;
          continue;
        }
        expect('}');
        return value;
      }
    }
    if (first == '[') {
      value.type = Json::Type::array;
      ++position_;
      if (peek() == ']') {
        ++position_;
        return value;
      }
      for (;;) {
        value.items.push_back(parse_value());
        if (peek() == ',') {
          ++position_;
          continue;
        }
        expect(']');
        return value;
      }
    }
    if (first == '"') {
      value.type = Json::Type::string;
      value.text = parse_string();
      return value;
    }
    for (const auto& [word, type, truth] : {std::tuple{"true", Json::Type::boolean, true},
                                            std::tuple{"false", Json::Type::boolean, false},
                                            std::tuple{"null", Json::Type::null, false}}) {
      const std::string literal = word;
      if (text_.compare(position_, literal.size(), literal) == 0) {
        position_ += literal.size();
        value.type    = type;
        value.boolean = truth;
        return value;
      }
    }
    value.type   = Json::Type::number;
    value.number = parse_number();
    return value;
  }

  std::string parse_string() {
    ++position_;
    std::string result;
    while (position_ < text_.size() && text_[position_] != '"') {
      char c = text_[position_++];
      if (c == '\n') fail("line break inside a string");
      if (c != '\\') {
        result += c;
        continue;
      }
      if (position_ >= text_.size()) break;
      c = text_[position_++];
      switch (c) {
        case '"': case '\\': case '/': result += c; break;
        case 'b': result += '\b'; break;
        case 'f': result += '\f'; break;
        case 'n': result += '\n'; break;
        case 'r': result += '\r'; break;
        case 't': result += '\t'; break;
        case 'u': {
          if (position_ + 4 > text_.size()) fail("short \\u escape");
          unsigned code = 0;
          for (int k = 0; k < 4; ++k) {
            const char digit = text_[position_++];
            if (!std::isxdigit(static_cast<unsigned char>(digit))) fail("bad \\u escape");
            code = code * 16 + static_cast<unsigned>(std::isdigit(static_cast<unsigned char>(digit))
                                                         ? digit - '0'
                                                         : std::tolower(static_cast<unsigned char>(digit)) - 'a' + 10);
          }
          // Basic plane only; names in a signoff report are ASCII
          if (code < 0x80) {
            result += static_cast<char>(code);
          } else if (code < 0x800) {
            result += static_cast<char>(0xc0 | (code >> 6));
            result += static_cast<char>(0x80 | (code & 0x3f));
          } else {
            result += static_cast<char>(0xe0 | (code >> 12));
            result += static_cast<char>(0x80 | ((code >> 6) & 0x3f));
            result += static_cast<char>(0x80 | (code & 0x3f));
          }
          break;
        }
        default: fail(std::string("bad escape \\") + c);
      }
    }
    if (position_ >= text_.size()) fail("unterminated string");
    ++position_;
    return result;
  }

  double parse_number() {
    const std::size_t start = position_;
    while (position_ < text_.size() && std::strchr("+-0123456789.eE", text_[position_]) != nullptr) ++position_;
    const std::string word = text_.substr(start, position_ - start);
    if (word.empty()) fail(std::string("unexpected '") + text_[start] + "'");
    char*        end   = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    if (end != word.c_str() + word.size() || !std::isfinite(value)) fail("bad number " + word);
    return value;
  }
};

const Json& member(const Json& object, const std::string& key, const std::string& path) {
  if (object.type != Json::Type::object) throw ReportError(at(path, object.line) + "expected an object");
  const Json* found = object.find(key);
  if (!found) throw ReportError(at(path, object.line) + "no member \"" + key + "\"");
  return *found;
}

const std::string& text_of(const Json& value, const std::string& what, const std::string& path) {
  if (value.type != Json::Type::string) throw ReportError(at(path, value.line) + what + " is not a string");
  return value.text;
}

double number_of(const Json& value, const std::string& what, const std::string& path) {
  if (value.type != Json::Type::number) throw ReportError(at(path, value.line) + what + " is not a number");
  return value.number;
}

// ----------------------------------------------------------------------------
//  CSV
// ----------------------------------------------------------------------------
std::vector<std::string> split_fields(const std::string& line) {
  std::vector<std::string> fields;
  std::stringstream        stream(line);
  for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.emplace_back();
  return fields;
}

double csv_number(const std::string& field, const std::string& column, const std::string& where) {
  char*        end   = nullptr;
  const double value = std::strtod(field.c_str(), &end);
  if (field.empty() || end != field.c_str() + field.size() || !std::isfinite(value))
    throw ReportError(where + column + " \"" + field + "\" is not a number");
  return value;
}

// ----------------------------------------------------------------------------
//  Grouping
// ----------------------------------------------------------------------------
std::vector<std::string> cells_in_order(const CornerData& corner) {
  std::vector<std::string> cells;
  for (const auto& point : corner.reference)
    if (std::find(cells.begin(), cells.end(), point.cell) == cells.end()) cells.push_back(point.cell);
  for (const auto& point : corner.arcs)
    if (std::find(cells.begin(), cells.end(), point.cell) == cells.end()) cells.push_back(point.cell);
  return cells;
}

// Indices of the reference rows of one quantity, or of both when quantity is null
std::vector<std::size_t> select_reference(const CornerData& corner, const std::string& cell, const Quantity* quantity) {
  std::vector<std::size_t> chosen;
  for (std::size_t k = 0; k < corner.reference.size(); ++k) {
    const auto& point = corner.reference[k];
    if ((cell.empty() || point.cell == cell) && (!quantity || point.quantity == *quantity)) chosen.push_back(k);
  }
  return chosen;
}

std::vector<std::size_t> select_arcs(const CornerData& corner, const std::string& cell, Quantity quantity) {
  std::vector<std::size_t> chosen;
  for (std::size_t k = 0; k < corner.arcs.size(); ++k)
    if ((cell.empty() || corner.arcs[k].cell == cell) && corner.arcs[k].quantity == quantity) chosen.push_back(k);
  return chosen;
}

std::vector<double> kit_percent(const CornerData& corner, const std::vector<std::size_t>& rows) {
  std::vector<double> errors;
  for (std::size_t k : rows) errors.push_back(100 * kit_error(corner.reference[k].own_ps, corner.reference[k].kit_ps));
  return errors;
}

std::vector<double> arcs_percent(const CornerData& corner, const std::vector<std::size_t>& items) {
  std::vector<double> errors;
  for (std::size_t k : items)
    errors.push_back(100 * arcs_error(corner.arcs[k].table_ps, corner.arcs[k].ngspice_greatest));
  return errors;
}

// ----------------------------------------------------------------------------
//  Report rows
// ----------------------------------------------------------------------------
std::string statistics_cells(const ErrorStatistics& statistics) {
  return std::to_string(statistics.count) + " | " + fixed(statistics.median, 2) + " | " +
         fixed(statistics.signed_median, 2) + " | " + fixed(statistics.percentile_90, 2) + " | " +
         fixed(statistics.worst_error, 2);
}

std::string reference_row(const std::string& label, const CornerData& corner, const std::vector<std::size_t>& rows,
                          Quantity quantity) {
  const ErrorStatistics statistics = error_statistics(kit_percent(corner, rows));
  const ReferencePoint& worst      = corner.reference[rows[statistics.worst]];
  return "| " + label + " | " + quantity_name(quantity) + " | " + statistics_cells(statistics) + " | " + worst.cell +
         " " + worst.arc + " " + worst.table + " [" + worst.index + "] | " + picoseconds(worst.own_ps) + " | " +
         picoseconds(worst.kit_ps) + " |\n";
}

std::string arcs_row(const std::string& label, const CornerData& corner, const std::vector<std::size_t>& items,
                     Quantity quantity) {
  const ErrorStatistics statistics = error_statistics(arcs_percent(corner, items));
  const ArcsPoint&      worst      = corner.arcs[items[statistics.worst]];
  std::string ngspice = picoseconds(worst.ngspice_greatest);
  if (worst.ngspice_least != worst.ngspice_greatest) ngspice = picoseconds(worst.ngspice_least) + " to " + ngspice;
  return "| " + label + " | " + quantity_name(quantity) + " | " + statistics_cells(statistics) + " | " + worst.name +
         " | " + picoseconds(worst.table_ps) + " | " + ngspice + " |\n";
}

// ----------------------------------------------------------------------------
//  Plots
// ----------------------------------------------------------------------------
struct Plot {
  std::string         stem;
  std::string         title;
  std::string         x_label;
  std::vector<double> values;
  double              width = 0;
  double              limit = 0;
};

std::size_t beyond_limit(const std::vector<double>& values, double limit) {
  return static_cast<std::size_t>(
      std::count_if(values.begin(), values.end(), [&](double value) { return std::abs(value) > limit; }));
}

std::vector<Plot> plots_of(const KitReportData& data) {
  std::vector<Plot> plots;
  const std::string kit_label  = "(own - kit) / |kit| (%)";
  const std::string arcs_label = "(table - ngspice) / ngspice (%)";
  for (const auto& corner : data.corners) {
    for (Quantity quantity : {Quantity::delay, Quantity::slew}) {
      plots.push_back({histogram_stem(corner.name, "", "kit", quantity),
                       corner.name + ": " + quantity_name(quantity) + " against the kit's tables", kit_label,
                       kit_percent(corner, select_reference(corner, "", &quantity)), kit_bin_pct, kit_limit_pct});
      plots.push_back({histogram_stem(corner.name, "", "arcs", quantity),
                       corner.name + ": " + quantity_name(quantity) + " table against signoff's ngspice", arcs_label,
                       arcs_percent(corner, select_arcs(corner, "", quantity)), arcs_bin_pct, arcs_limit_pct});
    }
    for (const auto& cell : cells_in_order(corner))
      for (Quantity quantity : {Quantity::delay, Quantity::slew}) {
        const auto rows = select_reference(corner, cell, &quantity);
        if (rows.empty())
          throw ReportError(corner.reference_path + ": no " + quantity_name(quantity) + " row of " + cell);
        plots.push_back({histogram_stem(corner.name, cell, "kit", quantity),
                         cell + " at " + corner.name + ": " + quantity_name(quantity) + " against the kit's tables",
                         kit_label, kit_percent(corner, rows), kit_bin_pct, kit_limit_pct});
      }
  }
  return plots;
}

void draw(const Plot& plot, const std::string& reports_dir) {
  std::vector<double> clipped;
  const double        end = plot.limit + plot.width / 2;
  for (double value : plot.values) clipped.push_back(std::clamp(value, -end, end));

  PlotLabels        labels;
  const std::size_t beyond = beyond_limit(plot.values, plot.limit);
  labels.title             = plot.title + " (" + std::to_string(plot.values.size()) + " points";
  if (beyond > 0)
    labels.title += ", " + std::to_string(beyond) + " beyond " + fixed(plot.limit, 0) + "% in the end bins";
  labels.title += ")";
  labels.x_label  = plot.x_label;
  labels.png_path = reports_dir + "/" + plot.stem + ".png";

  const std::string script = reports_dir + "/" + plot.stem + ".gp";
  write_histogram_script(bin_values(clipped, plot.width), labels, script);
  std::filesystem::remove(labels.png_path);

  // The quote check of the script writer keeps the path safe inside single quotes
  const int status = std::system(("gnuplot '" + script + "' 2>&1").c_str());
  if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw ReportError(script + ": gnuplot failed (status " + std::to_string(status) + ")");
  std::error_code error;
  if (!std::filesystem::exists(labels.png_path) || std::filesystem::file_size(labels.png_path, error) == 0)
    throw ReportError(script + ": gnuplot wrote no " + labels.png_path);
}

}  // namespace

// ----------------------------------------------------------------------------
//  Quantities
// ----------------------------------------------------------------------------
const char* quantity_name(Quantity quantity) { return quantity == Quantity::delay ? "delay" : "slew"; }

Quantity quantity_of_table(const std::string& table) {
  if (table == "cell_rise" || table == "cell_fall") return Quantity::delay;
  if (table == "rise_transition" || table == "fall_transition") return Quantity::slew;
  throw ReportError("table " + table + " is neither a delay nor a slew table");
}

// ----------------------------------------------------------------------------
//  Reading
// ----------------------------------------------------------------------------
std::vector<ReferencePoint> read_reference(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw ReportError(path + ": cannot be read");

  std::string header_line;
  if (!std::getline(file, header_line)) throw ReportError(at(path, 1) + "no header");
  if (!header_line.empty() && header_line.back() == '\r') header_line.pop_back();
  const std::vector<std::string> header = split_fields(header_line);
  const std::vector<std::string> wanted = {"cell", "arc", "table", "index", "own_ps", "kit_ps"};
  std::map<std::string, std::size_t> column;
  for (const auto& name : wanted) {
    const auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end()) throw ReportError(at(path, 1) + "no column " + name);
    if (std::find(found + 1, header.end(), name) != header.end())
      throw ReportError(at(path, 1) + "two columns " + name);
    column[name] = static_cast<std::size_t>(found - header.begin());
  }

  std::vector<ReferencePoint> points;
  std::string                 line;
  for (std::size_t number = 2; std::getline(file, line); ++number) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const std::string where = at(path, number);
    if (line.empty()) throw ReportError(where + "empty line");
    const std::vector<std::string> fields = split_fields(line);
    if (fields.size() != header.size())
      throw ReportError(where + std::to_string(fields.size()) + " fields, the header has " +
                        std::to_string(header.size()));

    ReferencePoint point;
    point.cell  = fields[column["cell"]];
    point.arc   = fields[column["arc"]];
    point.table = fields[column["table"]];
    point.index = fields[column["index"]];
    point.line  = number;
    if (point.cell.empty() || point.arc.empty() || point.index.empty()) throw ReportError(where + "empty field");
    try {
      point.quantity = quantity_of_table(point.table);
    } catch (const ReportError& error) {
      throw ReportError(where + error.what());
    }
    point.own_ps = csv_number(fields[column["own_ps"]], "own_ps", where);
    point.kit_ps = csv_number(fields[column["kit_ps"]], "kit_ps", where);
    if (point.kit_ps == 0) throw ReportError(where + "kit_ps is zero, so the relative error is undefined");
    points.push_back(std::move(point));
  }
  if (points.empty()) throw ReportError(at(path, 2) + "no data row");
  return points;
}

SignoffReport read_signoff_report(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw ReportError(path + ": cannot be read");
  std::stringstream buffer;
  buffer << file.rdbuf();
  const std::string text = buffer.str();
  const Json        root = JsonParser(text, path).document();

  SignoffReport report;
  report.path    = path;
  report.name    = text_of(member(root, "name", path), "name", path);
  report.version = text_of(member(root, "version", path), "version", path);
  report.verdict = text_of(member(root, "verdict", path), "verdict", path);

  const Json& inputs = member(root, "inputs", path);
  if (inputs.type != Json::Type::object) throw ReportError(at(path, inputs.line) + "inputs is not an object");
  for (const auto& [name, hash] : inputs.members) report.inputs[name] = text_of(hash, "input " + name, path);

  const Json& figures = member(root, "figures", path);
  if (figures.type != Json::Type::object) throw ReportError(at(path, figures.line) + "figures is not an object");
  for (const auto& [name, value] : figures.members)
    if (value.type == Json::Type::number) report.figures[name] = value.number;

  // A run with --only leaves the arcs check out; the report then fails rather than going without
  const Json& checks = member(root, "checks", path);
  const Json* arcs   = checks.type == Json::Type::object ? checks.find("arcs") : nullptr;
  if (!arcs) {
    const Json& not_run = member(root, "not_run", path);
    for (const Json& check : not_run.items)
      if (check.type == Json::Type::string && check.text == "arcs")
        throw ReportError(at(path, not_run.line) + "the arcs check was not run (not_run lists it)");
    throw ReportError(at(path, checks.line) + "no arcs check");
  }

  const Json& items = member(*arcs, "items", path);
  if (items.type != Json::Type::array) throw ReportError(at(path, items.line) + "arcs items is not an array");
  for (const Json& item : items.items) {
    const std::string&       name = text_of(member(item, "name", path), "item name", path);
    std::vector<std::string> parts;
    std::stringstream        stream(name);
    for (std::string part; std::getline(stream, part, '/');) parts.push_back(part);
    if (parts.size() < 3) throw ReportError(at(path, item.line) + "arcs item " + name + " is not CELL/CORNER/KIND/...");
    if (parts[2] != "delay" && parts[2] != "slew") continue;

    ArcsPoint point;
    point.name     = name;
    point.cell     = parts[0];
    point.corner   = parts[1];
    point.quantity = parts[2] == "delay" ? Quantity::delay : Quantity::slew;
    point.line     = item.line;
    point.table_ps = number_of(member(item, "table_ps", path), "table_ps of " + name, path);

    const Json& ngspice = member(item, "ngspice_ps", path);
    if (ngspice.type != Json::Type::array || ngspice.items.empty())
      throw ReportError(at(path, ngspice.line) + "ngspice_ps of " + name + " is not a list of numbers");
    std::vector<double> values;
    for (const Json& value : ngspice.items) values.push_back(number_of(value, "ngspice_ps of " + name, path));
    point.ngspice_least    = *std::min_element(values.begin(), values.end());
    point.ngspice_greatest = *std::max_element(values.begin(), values.end());
    if (point.ngspice_greatest == 0)
      throw ReportError(at(path, ngspice.line) + "ngspice_ps of " + name +
                        " is zero, so the relative error is undefined");
    report.arcs.push_back(std::move(point));
  }
  return report;
}

KitReportData read_kit_run(const std::string& signoff_dir, const std::vector<std::string>& corners) {
  if (corners.empty()) throw ReportError("no corner given");
  KitReportData data;
  data.signoff_dir = signoff_dir;
  data.signoff     = read_signoff_report(signoff_dir + "/report.json");

  const auto&           shipped = kit_corners();
  std::set<std::string> given;
  for (const auto& name : corners) {
    if (std::find(shipped.begin(), shipped.end(), name) == shipped.end())
      throw ReportError("corner " + name + " is not a kit-cell corner");
    if (!given.insert(name).second) throw ReportError("corner " + name + " is given twice");

    CornerData corner;
    corner.name           = name;
    corner.reference_path = signoff_dir + "/models/reference." + name + ".csv";
    corner.reference      = read_reference(corner.reference_path);

    const std::string prefix = "kit_median_error_" + name + "_";
    for (const auto& [figure, value] : data.signoff.figures)
      if (figure.rfind(prefix, 0) == 0 && figure.size() > 4 && figure.compare(figure.size() - 4, 4, "_pct") == 0 &&
          figure.find("constraints") == std::string::npos) {
        corner.signoff_figure = figure;
        corner.signoff_median = value;
      }
    if (corner.signoff_figure.empty())
      throw ReportError(data.signoff.path + ": no figure " + prefix + "..._pct of the reference check");
    data.corners.push_back(std::move(corner));
  }

  for (const auto& point : data.signoff.arcs) {
    auto corner = std::find_if(data.corners.begin(), data.corners.end(),
                               [&](const CornerData& candidate) { return candidate.name == point.corner; });
    if (corner == data.corners.end())
      throw ReportError(at(data.signoff.path, point.line) + "arcs item " + point.name + " is of corner " +
                        point.corner + ", which is not given");
    corner->arcs.push_back(point);
  }
  for (const auto& corner : data.corners)
    for (Quantity quantity : {Quantity::delay, Quantity::slew})
      if (select_arcs(corner, "", quantity).empty())
        throw ReportError(data.signoff.path + ": no arcs " + quantity_name(quantity) + " item of corner " +
                          corner.name);
  return data;
}

// ----------------------------------------------------------------------------
//  Errors
// ----------------------------------------------------------------------------
double kit_error(double own_ps, double kit_ps) {
  if (kit_ps == 0 || !std::isfinite(kit_ps) || !std::isfinite(own_ps))
    throw ReportError("relative error of " + picoseconds(own_ps) + " ps against " + picoseconds(kit_ps) +
                      " ps is undefined");
  return (own_ps - kit_ps) / std::abs(kit_ps);
}

double arcs_error(double table_ps, double ngspice_greatest_ps) { return kit_error(table_ps, ngspice_greatest_ps); }

ErrorStatistics error_statistics(const std::vector<double>& errors) {
  std::vector<double> magnitudes;
  for (double error : errors) magnitudes.push_back(std::abs(error));

  ErrorStatistics statistics;
  statistics.count         = errors.size();
  statistics.median        = median(magnitudes);
  statistics.signed_median = median(errors);
  statistics.percentile_90 = percentile(magnitudes, 90);
  statistics.worst         = largest_magnitude(errors);
  statistics.worst_error   = errors[statistics.worst];
  return statistics;
}

// ----------------------------------------------------------------------------
//  Report
// ----------------------------------------------------------------------------
std::string histogram_stem(const std::string& corner, const std::string& cell, const std::string& kind,
                           Quantity quantity) {
  std::string stem = "kit/" + corner;
  if (!cell.empty()) stem += "." + cell;
  if (kind != "kit") stem += "." + kind;
  return stem + "." + quantity_name(quantity);
}

std::string kit_report(const KitReportData& data, const std::string& run) {
  if (data.corners.empty()) throw ReportError("kit report: no corner");
  const std::string statistics_header = "Points | Median (%) | Signed median (%) | 90th percentile (%) | Worst (%)";
  std::ostringstream out;

  out << "# Kit cells against the kit's tables\n\n";
  out << "Written by uftex kit-report from the signoff run " << data.signoff.name << " in " << data.signoff_dir
      << " (signoff " << data.signoff.version << ", verdict " << data.signoff.verdict << ") on the libraries of run "
      << run << ".";
  for (const auto& [input, hash] : data.signoff.inputs)
    out << " The run read " << input << " (sha256 " << hash.substr(0, 12) << ").";
  out << " The kit cells are the kit's own plain netlists, characterised by the project's flow, and every own "
         "value comes from the project's ngspice runs.\n\n";

  out << "The kit's sky130_fd_sc_hd netlists hold two devices, which are the bench's hvt flavour pair. The kit-cell "
         "job stops on any other device, so the mapping in the following table holds for every cell here.\n\n";
  out << "| Kit device | Bench flavour | Pair |\n|---|---|---|\n";
  out << "| sky130_fd_pr__nfet_01v8 | nfet_01v8 | hvt (nfet_01v8 with pfet_01v8_hvt) |\n";
  out << "| sky130_fd_pr__pfet_01v8_hvt | pfet_01v8_hvt | hvt (nfet_01v8 with pfet_01v8_hvt) |\n\n";

  out << "## 1. Error definition\n\n";
  out << "The error of a table entry is (own - kit) / |kit|, where own is the project's value and kit the kit "
         "library's value of the same table and index in models/reference.CORNER.csv. The median of its magnitude "
         "over a corner's delay and slew entries is signoff's kit_median_error figure, which is given beside it in "
         "section 2 (the csv holds six significant digits, so the last digits can differ). No floor is applied. At the "
         "largest input slews the kit's delay can be a few picoseconds or negative, so single entries there reach "
         "errors of thousands of percent. These stay in the worst points, and the histograms count them in their "
         "end bins. Median, 90th percentile and worst are taken on the magnitude, the signed median on the error "
         "itself, and the worst point keeps its sign. The index is the entry's position as the csv gives it.\n\n";
  out << "The arcs items of report.json compare the project's table (table_ps) with signoff's own ngspice run of "
         "the same point (ngspice_ps, the least and the greatest over the side states it ran). Their error is "
         "(table - ngspice) / ngspice against the greatest, the slowest side state, which the tables hold.\n\n";

  out << "## 2. Corners\n\n";
  out << "The corners of the run and the median error of all their delay and slew entries are given in the "
         "following table.\n\n";
  out << "| Corner | Temperature (C) | Supply (V) | Entries | Median (%) | signoff figure | signoff value (%) |\n"
         "|---|---|---|---|---|---|---|\n";
  for (const auto& corner : data.corners) {
    const KitCorner   parsed = parse_corner(corner.name);
    const auto        rows   = select_reference(corner, "", nullptr);
    const ErrorStatistics all = error_statistics(kit_percent(corner, rows));
    out << "| " << corner.name << " | " << fixed(parsed.temperature, 0) << " | " << fixed(parsed.supply, 2) << " | "
        << all.count << " | " << fixed(all.median, 2) << " | " << corner.signoff_figure << " | "
        << fixed(corner.signoff_median, 2) << " |\n";
  }

  out << "\nThe error of delay and slew at each corner is given in the following table.\n\n";
  out << "| Corner | Quantity | " << statistics_header << " | Worst point | Own (ps) | Kit (ps) |\n"
      << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& corner : data.corners)
    for (Quantity quantity : {Quantity::delay, Quantity::slew})
      out << reference_row(corner.name, corner, select_reference(corner, "", &quantity), quantity);

  out << "\n## 3. Cells\n\n";
  out << "The error of delay and slew of each cell at each corner is given in the following table.\n\n";
  out << "| Corner and cell | Quantity | " << statistics_header << " | Worst point | Own (ps) | Kit (ps) |\n"
      << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& corner : data.corners)
    for (const auto& cell : cells_in_order(corner))
      for (Quantity quantity : {Quantity::delay, Quantity::slew}) {
        const auto rows = select_reference(corner, cell, &quantity);
        if (rows.empty())
          throw ReportError(corner.reference_path + ": no " + quantity_name(quantity) + " row of " + cell);
        out << reference_row(corner.name + " " + cell, corner, rows, quantity);
      }

  out << "\n## 4. Tables against signoff's ngspice\n\n";
  out << "The error of the project's tables against signoff's own simulation at the points of the arcs check is "
         "given in the following table, for each corner and each cell.\n\n";
  out << "| Corner or cell | Quantity | " << statistics_header << " | Worst item | Table (ps) | ngspice (ps) |\n"
      << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& corner : data.corners) {
    for (Quantity quantity : {Quantity::delay, Quantity::slew})
      out << arcs_row(corner.name, corner, select_arcs(corner, "", quantity), quantity);
    for (const auto& cell : cells_in_order(corner))
      for (Quantity quantity : {Quantity::delay, Quantity::slew}) {
        const auto items = select_arcs(corner, cell, quantity);
        if (!items.empty()) out << arcs_row(corner.name + " " + cell, corner, items, quantity);
      }
  }

  out << "\n## 5. Histograms\n\n";
  out << "The histograms are drawn by gnuplot from the scripts beside them in reports/kit/. Errors against the kit "
         "are binned in " << fixed(kit_bin_pct, 0) << "% steps up to " << fixed(kit_limit_pct, 0)
      << "%, and those against signoff's ngspice in " << fixed(arcs_bin_pct, 1) << "% steps up to "
      << fixed(arcs_limit_pct, 0) << "%. Points beyond the limit are counted in the end bin on their side, and "
      << "each title gives their number. The files of each corner are listed in the following table.\n\n";
  out << "| Corner or cell | Delay | Slew |\n|---|---|---|\n";
  for (const auto& corner : data.corners) {
    const auto link = [&](const std::string& cell, const std::string& kind, Quantity quantity) {
      const std::string stem = histogram_stem(corner.name, cell, kind, quantity);
      return "[" + stem.substr(4) + ".png](" + stem + ".png)";
    };
    out << "| " << corner.name << " against the kit | " << link("", "kit", Quantity::delay) << " | "
        << link("", "kit", Quantity::slew) << " |\n";
    out << "| " << corner.name << " against signoff's ngspice | " << link("", "arcs", Quantity::delay) << " | "
        << link("", "arcs", Quantity::slew) << " |\n";
    for (const auto& cell : cells_in_order(corner))
      out << "| " << corner.name << " " << cell << " against the kit | " << link(cell, "kit", Quantity::delay)
          << " | " << link(cell, "kit", Quantity::slew) << " |\n";
  }
  for (const auto& corner : data.corners)
    for (Quantity quantity : {Quantity::delay, Quantity::slew}) {
      const std::string stem = histogram_stem(corner.name, "", "kit", quantity);
      out << "\n![" << corner.name << " " << quantity_name(quantity) << " against the kit](" << stem << ".png)\n";
    }
  return out.str();
}

std::string write_kit_report(const KitReportData& data, const std::string& reports_dir, const std::string& run) {
  const std::string text = kit_report(data, run);
  std::filesystem::create_directories(reports_dir + "/kit");
  for (const Plot& plot : plots_of(data)) draw(plot, reports_dir);

  const std::string path = reports_dir + "/kit.md";
  std::ofstream     file(path);
  if (!file) throw ReportError(path + ": cannot be written");
  file << text;
  file.close();
  if (!file) throw ReportError(path + ": write failed");

  std::ostringstream summary;
  for (const auto& corner : data.corners) {
    summary << corner.name << ":";
    for (Quantity quantity : {Quantity::delay, Quantity::slew}) {
      const ErrorStatistics statistics = error_statistics(kit_percent(corner, select_reference(corner, "", &quantity)));
      summary << " " << quantity_name(quantity) << " median " << fixed(statistics.median, 2) << "%, 90th percentile "
              << fixed(statistics.percentile_90, 2) << "%, worst " << fixed(statistics.worst_error, 2) << "%;";
    }
    summary << " signoff " << corner.signoff_figure << " " << fixed(corner.signoff_median, 2) << "%\n";
  }
  summary << path << " and " << plots_of(data).size() << " histograms under " << reports_dir << "/kit written\n";
  return summary.str();
}

}  // namespace uftex::kit
