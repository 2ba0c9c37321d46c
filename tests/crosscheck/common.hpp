// ============================================================================
//  common.hpp  Helpers shared by the cross-check programs
// ============================================================================
#pragma once

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace uftex_crosscheck {

namespace fs = std::filesystem;

struct CrosscheckError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
//  Numbers
// ----------------------------------------------------------------------------
inline double parse_number(const std::string& text, const std::string& where) {
  std::size_t begin = text.find_first_not_of(" \t");
  std::size_t end   = text.find_last_not_of(" \t");
  if (begin == std::string::npos) throw CrosscheckError(where + ": empty number");
  const std::string word = text.substr(begin, end - begin + 1);
  char*             stop = nullptr;
  const double      value = std::strtod(word.c_str(), &stop);
  if (stop != word.c_str() + word.size() || !std::isfinite(value))
    throw CrosscheckError(where + ": '" + word + "' is not a number");
  return value;
}

inline std::string spice_number(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

inline double relative_difference(double library, double simulated) {
  return (library - simulated) / std::abs(simulated);
}

inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("case text lacks " + from);
  return text.replace(at, from.size(), to);
}

// ----------------------------------------------------------------------------
//  Batch ngspice runs
// ----------------------------------------------------------------------------
inline std::string build_dir() {
  const char* build = std::getenv("UFTEX_BUILD");
  if (!build || !*build)
    throw CrosscheckError("UFTEX_BUILD is not set; it names the built sample, for example build/ci");
  if (!fs::is_directory(build)) throw CrosscheckError("UFTEX_BUILD " + std::string(build) + " is not a directory");
  return build;
}

inline void run_ngspice(const std::string& deck_path, const std::string& log_path) {
  const std::string command = "ngspice -n -b -D ngbehavior=hsa '" + deck_path + "' > '" + log_path + "' 2>&1";
  const int         status  = std::system(command.c_str());
  if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw CrosscheckError("ngspice -b " + deck_path + " ended with status " + std::to_string(status) + ", see " +
                          log_path);
}

// "name = value ..." lines of the batch output. A name that is missing or given twice fails.
inline std::map<std::string, double> parse_measurements(const std::string& text, const std::string& log_path,
                                                        const std::vector<std::string>& names) {
  std::istringstream log(text);
  std::map<std::string, double> values;
  std::vector<std::string>      errors;
  for (std::string line; std::getline(log, line);) {
    if (line.rfind("Error", 0) == 0 || line.find("failed") != std::string::npos) errors.push_back(line);
    // A name of 20 characters or more runs into the equals sign
    const std::size_t equals = line.find('=');
    if (equals == std::string::npos) continue;
    std::istringstream left(line.substr(0, equals)), right(line.substr(equals + 1));
    std::string        name, extra, value;
    if (!(left >> name) || (left >> extra) || !(right >> value)) continue;
    if (std::find(names.begin(), names.end(), name) == names.end()) continue;
    if (values.count(name)) throw CrosscheckError(log_path + ": " + name + " is given twice");
    values[name] = parse_number(value, log_path + ": " + name);
  }
  if (!errors.empty()) throw CrosscheckError(log_path + ": " + errors.front());
  for (const std::string& name : names)
    if (!values.count(name)) throw CrosscheckError(log_path + ": no result for " + name);
  return values;
}

inline std::map<std::string, double> read_measurements(const std::string& log_path,
                                                       const std::vector<std::string>& names) {
  std::ifstream log(log_path);
  if (!log) throw CrosscheckError("cannot read " + log_path);
  std::ostringstream text;
  text << log.rdbuf();
  return parse_measurements(text.str(), log_path, names);
}

// One run of a sample's decks for the whole program, because every load of the sky130 models
// takes about 10 s. A failure is kept and reported by every test that needs the sample.
template <typename SampleType>
const SampleType* once_or_error(SampleType (*make)(), std::string& error) {
  static std::unique_ptr<SampleType> sample;
  static std::string                 failure;
  static bool                        tried = false;
  if (!tried) {
    tried = true;
    try {
      sample = std::make_unique<SampleType>(make());
    } catch (const std::exception& caught) {
      failure = caught.what();
    }
  }
  error = failure;
  return sample.get();
}

#define REQUIRE_ONCE(type, make, name)                          \
  std::string name##_error;                                      \
  const type* name = once_or_error<type>(make, name##_error);    \
  ASSERT_NE(name, nullptr) << name##_error

// ----------------------------------------------------------------------------
//  Device tables
// ----------------------------------------------------------------------------
// Columns are found by their header names, so a reordered writer is still read
// correctly and a renamed or missing column fails.
struct CsvTable {
  std::string                           source;
  std::vector<std::string>              header;
  std::vector<std::vector<std::string>> rows;
  std::vector<int>                      lines;
};

inline std::vector<std::string> csv_fields(const std::string& line) {
  std::vector<std::string> fields;
  std::size_t              begin = 0;
  while (true) {
    const std::size_t comma = line.find(',', begin);
    fields.push_back(line.substr(begin, comma - begin));
    if (comma == std::string::npos) return fields;
    begin = comma + 1;
  }
}

inline CsvTable parse_csv(const std::string& text, const std::string& source) {
  CsvTable           table;
  std::istringstream lines(text);
  std::string        line;
  table.source = source;
  if (!std::getline(lines, line)) throw CrosscheckError(source + ": no header line");
  table.header = csv_fields(line);
  for (auto name = table.header.begin(); name != table.header.end(); ++name) {
    if (name->empty()) throw CrosscheckError(source + ":1: an empty column name");
    if (std::find(table.header.begin(), name, *name) != name)
      throw CrosscheckError(source + ":1: column " + *name + " is given twice");
  }

  for (int number = 2; std::getline(lines, line); ++number) {
    std::vector<std::string> fields = csv_fields(line);
    if (fields.size() != table.header.size())
      throw CrosscheckError(source + ":" + std::to_string(number) + ": " + std::to_string(fields.size()) +
                            " fields for " + std::to_string(table.header.size()) + " columns");
    table.rows.push_back(std::move(fields));
    table.lines.push_back(number);
  }
  if (table.rows.empty()) throw CrosscheckError(source + ": no rows");
  return table;
}

inline CsvTable read_csv(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw CrosscheckError("cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return parse_csv(text.str(), path);
}

inline std::size_t csv_column(const CsvTable& table, const std::string& name) {
  const auto found = std::find(table.header.begin(), table.header.end(), name);
  if (found == table.header.end()) throw CrosscheckError(table.source + ": no column " + name);
  return static_cast<std::size_t>(found - table.header.begin());
}

inline const std::string& csv_text(const CsvTable& table, std::size_t row, const std::string& name) {
  return table.rows.at(row).at(csv_column(table, name));
}

inline double csv_number(const CsvTable& table, std::size_t row, const std::string& name) {
  return parse_number(csv_text(table, row, name),
                      table.source + ":" + std::to_string(table.lines.at(row)) + ": " + name);
}

// The one row whose text columns hold the given values
inline std::size_t csv_row(const CsvTable& table, const std::vector<std::pair<std::string, std::string>>& keys) {
  std::string wanted;
  for (const auto& [name, value] : keys) wanted += " " + name + " " + value;
  std::vector<std::size_t> found;
  for (std::size_t row = 0; row < table.rows.size(); ++row)
    if (std::all_of(keys.begin(), keys.end(),
                    [&](const auto& key) { return csv_text(table, row, key.first) == key.second; }))
      found.push_back(row);
  if (found.empty()) throw CrosscheckError(table.source + ": no row with" + wanted);
  if (found.size() > 1) throw CrosscheckError(table.source + ": more than one row with" + wanted);
  return found.front();
}
// The one row of a device at a temperature
inline std::size_t device_row(const CsvTable& table, const std::string& device, double temperature) {
  std::vector<std::size_t> found;
  for (std::size_t row = 0; row < table.rows.size(); ++row)
    if (csv_text(table, row, "device") == device && csv_number(table, row, "temperature_c") == temperature)
      found.push_back(row);
  const std::string wanted = device + " at " + spice_number(temperature) + " C";
  if (found.empty()) throw CrosscheckError(table.source + ": no row for " + wanted);
  if (found.size() > 1) throw CrosscheckError(table.source + ": more than one row for " + wanted);
  return found.front();
}

inline std::string device_table_path(const std::string& build, const std::string& corner,
                                     const std::string& device) {
  return build + "/devices/" + corner + "/" + device + ".csv";
}

inline void report_device(const std::string& what, double written, const std::string& reference_name,
                          double reference, const char* unit) {
  char line[320];
  std::snprintf(line, sizeof line,
                "[ crosscheck ] %s: device step %.9g %s, %s %.9g %s, difference %+.3g %s, %+.4f %%\n", what.c_str(),
                written, unit, reference_name.c_str(), reference, unit, written - reference, unit,
                100 * relative_difference(written, reference));
  std::cout << line;
}

}  // namespace uftex_crosscheck
