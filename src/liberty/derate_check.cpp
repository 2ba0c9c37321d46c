// ============================================================================
//  derate_check.cpp  OpenSTA read-back of the temperature derate
// ============================================================================
#include "liberty/derate_check.hpp"

#include "ngspice/deck.hpp"
#include "report/format.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <tuple>

namespace uftex::liberty {

using report::fixed;

namespace fs = std::filesystem;

namespace {

const char* const comparison_header =
    "corner,family,cell,figure,arc,temperature,derated_ns,characterised_ns,difference_ps,difference_pct,"
    "extrapolated,run";

const std::set<std::string> figures(derate_figure_names().begin(), derate_figure_names().end());

std::string number(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

// Whole-field number; NaN when the field is not one
double parse_number(const std::string& field) {
  std::size_t used = 0;
  double      value = NAN;
  try {
    value = std::stod(field, &used);
  } catch (const std::exception&) {
    return NAN;
  }
  if (used == 0 || used != field.size() || !std::isfinite(value)) return NAN;
  return value;
}

std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> found;
  std::istringstream       stream(line);
  for (std::string word; stream >> word;) found.push_back(word);
  return found;
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

bool starts_with(const std::string& text, const std::string& prefix) { return text.rfind(prefix, 0) == 0; }

}  // namespace

// ----------------------------------------------------------------------------
//  derate.csv
// ----------------------------------------------------------------------------
std::vector<DerateRow> load_derate_csv(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw DerateCheckError("cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  try {
    return read_derate_csv(text.str(), path);
  } catch (const DerateError& error) {
    throw DerateCheckError(error.what());
  }
}

// ----------------------------------------------------------------------------
//  OpenSTA output
// ----------------------------------------------------------------------------
StaLog parse_sta_log(const std::string& text, const std::string& source) {
  StaLog                                                            log;
  std::set<std::tuple<std::string, std::string, std::string, std::string>> seen;
  bool ended = false;
  int  line_number = 0;

  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);) {
    ++line_number;
    const std::string where = source + " line " + std::to_string(line_number);
    const std::string body  = trim(line);
    if (starts_with(body, "Warning")) throw DerateCheckError(where + ": OpenSTA warning: " + body);
    if (starts_with(body, "Error")) throw DerateCheckError(where + ": OpenSTA error: " + body);
    if (ended) throw DerateCheckError(where + ": line after the end line: " + body);

    const std::vector<std::string> fields = words(body);
    if (fields.size() == 2 && fields[0] == "library" && log.library.empty() && log.values.empty()) {
      log.library = fields[1];
    } else if (fields.size() == 6 && fields[0] == "value" && !log.library.empty()) {
      StaValue value;
      value.conditions = fields[1];
      value.cell       = fields[2];
      value.arc        = fields[3];
      value.figure     = fields[4];
      value.value      = parse_number(fields[5]);
      if (std::isnan(value.value)) throw DerateCheckError(where + ": value \"" + fields[5] + "\" is not a number");
      if (!figures.count(value.figure)) throw DerateCheckError(where + ": unknown figure " + value.figure);
      if (!seen.insert({value.conditions, value.cell, value.arc, value.figure}).second)
        throw DerateCheckError(where + ": repeated value of " + value.cell + " " + value.arc + " " + value.figure);
      log.values.push_back(value);
    } else if (fields.size() == 2 && fields[0] == "end") {
      const double count = parse_number(fields[1]);
      if (count != static_cast<double>(log.values.size()))
        throw DerateCheckError(where + ": end line counts " + fields[1] + " values, the output holds " +
                               std::to_string(log.values.size()));
      ended = true;
    } else {
      throw DerateCheckError(where + ": unexpected line: " + body);
    }
  }
  if (line_number == 0) throw DerateCheckError(source + ": empty OpenSTA output");
  if (!ended) throw DerateCheckError(source + ": OpenSTA output stops before its end line");
  if (log.values.empty()) throw DerateCheckError(source + ": OpenSTA output holds no value");
  return log;
}

StaLog read_sta_log(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw DerateCheckError("cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return parse_sta_log(text.str(), path);
}

double sta_value(const StaLog& log, const std::string& conditions, const std::string& cell, const std::string& arc,
                 const std::string& figure) {
  for (const StaValue& value : log.values)
    if (value.conditions == conditions && value.cell == cell && value.arc == arc && value.figure == figure)
      return value.value;
  throw DerateCheckError("OpenSTA output of " + log.library + " has no " + figure + " of " + cell + " " + arc +
                         " under " + conditions + " conditions");
}

// ----------------------------------------------------------------------------
//  Library factors
// ----------------------------------------------------------------------------
// The library is the project's own output, one statement a line, so a line scan is enough here.
LibraryFactors read_library_factors(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw DerateCheckError("cannot read " + path);

  LibraryFactors                                       factors;
  std::map<std::string, std::map<std::string, double>> groups;
  std::map<std::string, std::pair<std::string, int>>   references;   // cell -> group, line
  bool        nominal_found = false;
  std::string group;          // open scaling_factors group
  std::string cell;           // last cell group opened

  auto quoted = [](const std::string& text) {
    const auto first = text.find('"');
    const auto last  = text.rfind('"');
    return first == std::string::npos || last == first ? std::string() : text.substr(first + 1, last - first - 1);
  };
  auto attribute = [](const std::string& body, const std::string& where) {
    const auto colon = body.find(':');
    if (colon == std::string::npos || body.empty() || body.back() != ';') throw DerateCheckError(where + ": garbled line: " + body);
    return std::make_pair(trim(body.substr(0, colon)), trim(body.substr(colon + 1, body.size() - colon - 2)));
  };

  std::string line;
  for (int line_number = 1; std::getline(file, line); ++line_number) {
    const std::string where = path + " line " + std::to_string(line_number);
    const std::string body  = trim(line);

    if (!group.empty()) {
      if (body == "}") {
        group.clear();
        continue;
      }
      const auto [name, text] = attribute(body, where);
      const double value = parse_number(text);
      if (!starts_with(name, "k_") || std::isnan(value))
        throw DerateCheckError(where + ": garbled line in scaling_factors " + group + ": " + body);
      if (starts_with(name, "k_temp_")) {
        const std::string figure = name.substr(7);
        if (!figures.count(figure)) throw DerateCheckError(where + ": unknown factor " + name);
        groups[group][figure] = value;
      }
      continue;
    }

    if (starts_with(body, "scaling_factors (")) {
      group = quoted(body);
      if (group.empty() || body.back() != '{') throw DerateCheckError(where + ": garbled line: " + body);
      if (groups.count(group)) throw DerateCheckError(where + ": scaling_factors " + group + " is repeated");
      groups[group];
    } else if (starts_with(body, "cell (")) {
      cell = quoted(body);
      if (cell.empty()) throw DerateCheckError(where + ": garbled line: " + body);
    } else if (starts_with(body, "scaling_factors :")) {
      if (cell.empty()) throw DerateCheckError(where + ": scaling_factors attribute outside a cell");
      references[cell] = {quoted(body), line_number};
    } else if (starts_with(body, "nom_temperature")) {
      const double value = parse_number(attribute(body, where).second);
      if (std::isnan(value)) throw DerateCheckError(where + ": garbled line: " + body);
      factors.nom_temperature = value;
      nominal_found           = true;
    }
  }
  if (!group.empty()) throw DerateCheckError(path + ": scaling_factors " + group + " is never closed");
  if (!nominal_found) throw DerateCheckError(path + ": no nom_temperature");

  for (const auto& [name, reference] : references) {
    const auto found = groups.find(reference.first);
    if (found == groups.end())
      throw DerateCheckError(path + " line " + std::to_string(reference.second) + ": cell " + name +
                             " names scaling_factors \"" + reference.first + "\", which the library lacks");
    factors.cells[name] = found->second;
  }
  return factors;
}

// ----------------------------------------------------------------------------
//  Factor check
// ----------------------------------------------------------------------------
FactorCheck check_factor(double sta, double nominal, double k_temp, double temperature, double nom_temperature) {
  FactorCheck check;
  check.expected = nominal * (1 + k_temp * (temperature - nom_temperature));
  if (!(check.expected > 0) || !std::isfinite(sta)) {
    check.error = NAN;
    return check;
  }
  check.error  = (sta - check.expected) / check.expected;
  check.passes = std::fabs(check.error) <= factor_limit;
  return check;
}

// ----------------------------------------------------------------------------
//  Comparison
// ----------------------------------------------------------------------------
std::string comparison_csv(const std::vector<DerateComparison>& rows) {
  std::ostringstream text;
  text << comparison_header << "\n";
  for (const DerateComparison& row : rows) {
    const double difference = row.derated - row.characterised;
    text << row.corner << "," << row.family << "," << row.cell << "," << row.figure << "," << row.arc << ","
         << number(row.temperature) << "," << number(row.derated) << "," << number(row.characterised) << ","
         << fixed(difference * 1e3, 4) << "," << fixed(100 * difference / row.characterised, 4) << ","
         << (row.extrapolated ? "extrapolated" : "no") << "," << row.run << "\n";
  }
  return text.str();
}

std::vector<DerateComparison> read_comparison_csv(const std::string& text, const std::string& where) {
  std::istringstream lines(text);
  std::string        line;
  if (!std::getline(lines, line) || line != comparison_header)
    throw DerateCheckError(where + ":1: header is not " + std::string(comparison_header));
  std::vector<DerateComparison> rows;
  for (int line_number = 2; std::getline(lines, line); ++line_number) {
    if (line.empty()) continue;
    const std::string        at = where + ":" + std::to_string(line_number);
    std::vector<std::string> fields;
    std::istringstream       stream(line);
    for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
    if (fields.size() != 12) throw DerateCheckError(at + ": " + std::to_string(fields.size()) + " fields, not 12");
    DerateComparison row;
    row.corner        = fields[0];
    row.family        = fields[1];
    row.cell          = fields[2];
    row.figure        = fields[3];
    row.arc           = fields[4];
    row.temperature   = parse_number(fields[5]);
    row.derated       = parse_number(fields[6]);
    row.characterised = parse_number(fields[7]);
    for (std::size_t k : {5, 6, 7, 8, 9})
      if (std::isnan(parse_number(fields[k]))) throw DerateCheckError(at + ": '" + fields[k] + "' is not a number");
    if (!(row.characterised > 0)) throw DerateCheckError(at + ": characterised value is not positive");
    if (fields[10] != "extrapolated" && fields[10] != "no")
      throw DerateCheckError(at + ": extrapolation mark '" + fields[10] + "' is neither extrapolated nor no");
    if (!figures.count(row.figure)) throw DerateCheckError(at + ": unknown figure " + row.figure);
    row.extrapolated = fields[10] == "extrapolated";
    row.run          = fields[11];
    rows.push_back(row);
  }
  if (rows.empty()) throw DerateCheckError(where + ": no rows");
  return rows;
}

const DerateComparison* largest_difference(const std::vector<DerateComparison>& rows) {
  const DerateComparison* largest = nullptr;
  auto share = [](const DerateComparison& row) { return std::fabs(row.derated / row.characterised - 1); };
  for (const DerateComparison& row : rows)
    if (!largest || share(row) > share(*largest)) largest = &row;
  return largest;
}

namespace {

// ----------------------------------------------------------------------------
//  OpenSTA runs
// ----------------------------------------------------------------------------
std::string quote(const std::string& text) {
  std::string quoted = "'";
  for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return quoted + "'";
}

// One OpenSTA process on one library; its whole output goes to the log
StaLog run_sta(const std::string& sta, const std::string& library, const std::vector<std::string>& conditions,
               double slew, double load, const std::string& stem) {
  if (!fs::exists(library)) throw DerateCheckError("missing library " + library);
  std::string list;
  for (const std::string& name : conditions) list += (list.empty() ? "" : " ") + name;

  const std::string log = stem + ".log";
  ::setenv("UFTEX_STA_LIBRARY", library.c_str(), 1);
  ::setenv("UFTEX_STA_NETLIST", (stem + ".v").c_str(), 1);
  ::setenv("UFTEX_STA_CONDITIONS", list.c_str(), 1);
  ::setenv("UFTEX_STA_SLEW", number(slew).c_str(), 1);
  ::setenv("UFTEX_STA_LOAD", number(load).c_str(), 1);
  const std::string command = quote(sta) + " -no_init -no_splash -exit " + quote(UFTEX_SOURCE_DIR "/sta/derate.tcl") +
                              " > " + quote(log) + " 2>&1 < /dev/null";
  const int status = std::system(command.c_str());
  if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
    std::string first_error;
    std::ifstream file(log);
    for (std::string line; first_error.empty() && std::getline(file, line);)
      if (starts_with(trim(line), "Error") || starts_with(trim(line), "Warning")) first_error = ": " + trim(line);
    throw DerateCheckError("OpenSTA on " + library + " failed (status " + std::to_string(status) + "), see " + log +
                           first_error);
  }
  return read_sta_log(log);
}

using CellFigure = std::pair<std::string, std::string>;

}  // namespace

// ----------------------------------------------------------------------------
//  Whole check
// ----------------------------------------------------------------------------
void run_derate_check(const config::Config& config, const std::string& build, const std::string& sta,
                      std::ostream& out) {
  if (std::find(config.qualified.begin(), config.qualified.end(), derate_nominal) == config.qualified.end())
    throw DerateCheckError("25 C is not a qualified temperature, so no library carries the derate");
  std::vector<double> temperatures;
  for (double temperature : config.qualified)
    if (temperature != derate_nominal) temperatures.push_back(temperature);
  std::sort(temperatures.begin(), temperatures.end());
  if (temperatures.empty()) throw DerateCheckError("no qualified temperature besides 25 C");

  const std::string            csv_path = build + "/lib/derate.csv";
  const std::vector<DerateRow> entries  = load_derate_csv(csv_path);
  const std::string              sta_dir  = build + "/sta";
  fs::create_directories(sta_dir);

  std::vector<DerateComparison> rows;
  std::vector<std::string>      failures;
  bool                          hand_done = false;

  for (const std::string& corner : config.corners) {
    auto name_at = [&](double temperature) { return config::corner_name(corner, temperature, config.supply_nominal); };
    auto library = [&](double temperature) { return build + "/lib/uftex__" + name_at(temperature) + ".lib"; };

    // Entries of this corner by cell, figure and temperature
    std::map<CellFigure, std::map<double, const DerateRow*>> table;
    std::vector<CellFigure>                                    order;
    for (const DerateRow& entry : entries) {
      if (entry.corner != corner) continue;
      const CellFigure key{entry.cell, entry.figure};
      if (!table.count(key)) order.push_back(key);
      if (!table[key].emplace(entry.temperature, &entry).second)
        throw DerateCheckError(csv_path + ": " + entry.cell + " " + entry.figure + " repeated at " +
                               number(entry.temperature) + " C");
    }
    if (order.empty()) throw DerateCheckError(csv_path + ": no rows of corner " + corner);

    // OpenSTA runs
    std::vector<std::string> conditions = {"default"};
    for (double temperature : temperatures) conditions.push_back(name_at(temperature));
    const StaLog nominal = run_sta(sta, library(derate_nominal), conditions, config.reference_slew,
                                   config.reference_load, sta_dir + "/derate." + name_at(derate_nominal));
    std::map<double, StaLog> own;
    for (double temperature : temperatures)
      own[temperature] = run_sta(sta, library(temperature), {"default"}, config.reference_slew, config.reference_load,
                                 sta_dir + "/derate." + name_at(temperature));
    const LibraryFactors factors = read_library_factors(library(derate_nominal));

    // Cells of the library against cells of derate.csv
    std::set<std::string> library_cells, derate_cells;
    for (const StaValue& value : nominal.values) library_cells.insert(value.cell);
    for (const CellFigure& key : order) derate_cells.insert(key.first);
    for (const std::string& cell : library_cells)
      if (!derate_cells.count(cell)) failures.push_back(corner + ": cell " + cell + " has no row in " + csv_path);
    for (const std::string& cell : derate_cells)
      if (!library_cells.count(cell)) failures.push_back(corner + ": cell " + cell + " of " + csv_path + " is not in " +
                                                         library(derate_nominal));

    for (const CellFigure& key : order) {
      const auto& [cell, figure] = key;
      if (!library_cells.count(cell)) continue;
      const std::string label = corner + " " + cell + " " + figure;
      const auto&       at    = table[key];
      const auto        base  = at.find(derate_nominal);
      if (base == at.end()) {
        failures.push_back(label + ": no row at 25 C in " + csv_path);
        continue;
      }
      const DerateRow& reference = *base->second;

      const auto cell_factors = factors.cells.find(cell);
      if (cell_factors == factors.cells.end() || !cell_factors->second.count(figure)) {
        failures.push_back(label + ": no k_temp_" + figure + " in " + library(derate_nominal));
        continue;
      }
      const double k_temp = cell_factors->second.at(figure);
      if (!(std::fabs(k_temp - reference.k) <= k_temp_limit))
        failures.push_back(label + ": k_temp " + number(k_temp) + " in the library, " + number(reference.k) +
                           " in " + csv_path);

      try {
        // Table lookup of the 25 C library at its own conditions
        const double own_nominal = sta_value(nominal, "default", cell, reference.arc, figure);
        const FactorCheck lookup = check_factor(own_nominal, reference.value, 0, 0, 0);
        if (!lookup.passes)
          failures.push_back(label + " " + reference.arc + " at 25 C: OpenSTA " + number(own_nominal) + " ns, " +
                             csv_path + " " + number(reference.value) + " ns");

        for (double temperature : temperatures) {
          const auto row = at.find(temperature);
          if (row == at.end()) {
            failures.push_back(label + ": no row at " + number(temperature) + " C in " + csv_path);
            continue;
          }
          const DerateRow& entry = *row->second;
          if (entry.arc != reference.arc)
            failures.push_back(label + ": arc " + entry.arc + " at " + number(temperature) + " C, " + reference.arc +
                               " at 25 C");

          // Derated value against Liberty's linear form with the library's own factor
          const double derated = sta_value(nominal, name_at(temperature), cell, reference.arc, figure);
          const FactorCheck hand =
              check_factor(derated, reference.value, k_temp, temperature, factors.nom_temperature);
          if (!hand.passes)
            failures.push_back(label + " " + reference.arc + " at " + number(temperature) + " C: OpenSTA derated " +
                               number(derated) + " ns, " + number(reference.value) + " x (1 + " + number(k_temp) +
                               " x (" + number(temperature) + " - " + number(factors.nom_temperature) + ")) = " +
                               number(hand.expected) + " ns");
          if (!hand_done && figure == "cell_rise") {
            out << "derate-check: hand calculation " << cell << " " << figure << " " << reference.arc << " at "
                << number(temperature) << " C: " << number(reference.value) << " ns x (1 + " << number(k_temp)
                << " x (" << number(temperature) << " - " << number(factors.nom_temperature)
                << ")) = " << number(hand.expected) << " ns, OpenSTA " << number(derated) << " ns ("
                << fixed(100 * hand.error, 4) << "%, limit " << fixed(100 * factor_limit, 1) << "%)\n";
            hand_done = true;
          }

          // Library of that temperature at its own conditions
          const double characterised = sta_value(own.at(temperature), "default", cell, reference.arc, figure);
          const FactorCheck table_value = check_factor(characterised, entry.value, 0, 0, 0);
          if (!table_value.passes)
            failures.push_back(label + " " + reference.arc + " at " + number(temperature) + " C: OpenSTA " +
                               number(characterised) + " ns, " + csv_path + " " + number(entry.value) + " ns");

          rows.push_back({corner, entry.family, cell, figure, reference.arc, temperature, derated, characterised,
                          entry.extrapolated, entry.run});
        }
      } catch (const DerateCheckError& error) {
        failures.push_back(error.what());
      }
    }
  }

  if (!hand_done) failures.push_back("no cell_rise row for the hand calculation");

  const std::string output = build + "/lib/derate_sta.csv";
  ngspice::write_text(output, comparison_csv(rows));

  const DerateComparison* largest = largest_difference(rows);
  out << "derate-check: " << rows.size() << " rows in " << output;
  if (largest)
    out << ", largest difference " << fixed(100 * (largest->derated / largest->characterised - 1), 2) << "% ("
        << fixed(1e3 * (largest->derated - largest->characterised), 2) << " ps) at " << largest->cell << " "
        << largest->figure << " " << number(largest->temperature) << " C";
  out << "\n";

  if (!failures.empty()) {
    std::string message = std::to_string(failures.size()) + " failed:";
    for (const std::string& failure : failures) message += "\n  " + failure;
    throw DerateCheckError(message);
  }
}

}  // namespace uftex::liberty
