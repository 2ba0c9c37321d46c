// ============================================================================
//  config.cpp  TOML configuration reader and resolver
// ============================================================================
#include "config/config.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <sstream>

namespace uftex::config {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------------
//  Merging
// ----------------------------------------------------------------------------
namespace {

void merge(toml::table& into, const toml::table& from) {
  for (const auto& [key, node] : from) {
    if (node.is_table() && into.contains(key) && into[key].is_table()) {
      merge(*into[key].as_table(), *node.as_table());
    } else {
      into.insert_or_assign(key, node);
    }
  }
}

toml::table read_chain(const fs::path& path, int depth, std::vector<std::string>& files) {
  if (depth > 8) throw ConfigError("config: base chain too deep at " + path.string());
  if (!fs::exists(path)) throw ConfigError("config: no file " + path.string());
  files.push_back(path.lexically_normal().string());
  toml::table table;
  try {
    table = toml::parse_file(path.string());
  } catch (const toml::parse_error& error) {
    std::ostringstream message;
    message << "config: " << path.string() << ": " << error.description() << " (line "
            << error.source().begin.line << ")";
    throw ConfigError(message.str());
  }
  if (auto base = table["base"].value<std::string>()) {
    toml::table resolved = read_chain(path.parent_path() / *base, depth + 1, files);
    table.erase("base");
    merge(resolved, table);
    return resolved;
  }
  return table;
}

// ----------------------------------------------------------------------------
//  Typed access
// ----------------------------------------------------------------------------
const toml::node& need(const toml::table& root, const std::string& dotted) {
  const toml::node* node = root.at_path(dotted).node();
  if (!node) throw ConfigError("config: missing key " + dotted);
  return *node;
}

double number(const toml::table& root, const std::string& dotted) {
  const toml::node& node = need(root, dotted);
  if (auto value = node.value<double>()) return *value;
  throw ConfigError("config: key " + dotted + " is not a number");
}

std::string text(const toml::table& root, const std::string& dotted) {
  const toml::node& node = need(root, dotted);
  if (auto value = node.value<std::string>()) return *value;
  throw ConfigError("config: key " + dotted + " is not a string");
}

bool flag(const toml::table& root, const std::string& dotted) {
  const toml::node& node = need(root, dotted);
  if (auto value = node.value<bool>()) return *value;
  throw ConfigError("config: key " + dotted + " is not true or false");
}

std::vector<double> numbers(const toml::table& root, const std::string& dotted) {
  const toml::array* array = need(root, dotted).as_array();
  if (!array) throw ConfigError("config: key " + dotted + " is not an array");
  std::vector<double> values;
  for (const auto& element : *array) {
    auto value = element.value<double>();
    if (!value) throw ConfigError("config: key " + dotted + " holds a non-number");
    values.push_back(*value);
  }
  return values;
}

std::vector<std::string> strings(const toml::table& root, const std::string& dotted) {
  const toml::array* array = need(root, dotted).as_array();
  if (!array) throw ConfigError("config: key " + dotted + " is not an array");
  std::vector<std::string> values;
  for (const auto& element : *array) {
    auto value = element.value<std::string>();
    if (!value) throw ConfigError("config: key " + dotted + " holds a non-string");
    values.push_back(*value);
  }
  return values;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Public interface
// ----------------------------------------------------------------------------
std::string expand_variables(const std::string& input) {
  std::string output;
  for (std::size_t i = 0; i < input.size(); ++i) {
    if (input[i] != '$') {
      output += input[i];
      continue;
    }
    std::size_t end = i + 1;
    while (end < input.size() && (std::isalnum(static_cast<unsigned char>(input[end])) || input[end] == '_'))
      ++end;
    const std::string name = input.substr(i + 1, end - i - 1);
    const char*       value = std::getenv(name.c_str());
    std::string       replacement = value ? value : "";
    if (replacement.empty() && name == "PDK_ROOT") replacement = "/opt/pdk";
    if (replacement.empty()) throw ConfigError("config: variable $" + name + " is not set");
    output += replacement;
    i = end - 1;
  }
  return output;
}

Config load(const std::string& path) {
  Config      config;
  toml::table root   = read_chain(fs::path(path), 0, config.files);
  config.source_path = path;
  {
    std::ostringstream stream;
    stream << root;
    config.resolved_text = stream.str();
  }

  config.models_file      = expand_variables(text(root, "models.file"));
  config.corners          = strings(root, "models.corners");
  config.temperature_mode = text(root, "ngspice.temperature");
  if (config.temperature_mode != "temp" && config.temperature_mode != "tnom")
    throw ConfigError("config: ngspice.temperature must be \"temp\" or \"tnom\"");

  const toml::table* options = need(root, "ngspice.options").as_table();
  if (!options) throw ConfigError("config: ngspice.options is not a table");
  for (const auto& [key, node] : *options) {
    auto value = node.value<double>();
    if (!value) throw ConfigError("config: ngspice.options." + std::string(key.str()) + " is not a number");
    config.options.emplace_back(std::string(key.str()), *value);
  }

  config.qualified      = numbers(root, "temperatures.qualified");
  config.probe          = numbers(root, "temperatures.probe");
  config.supply_nominal = number(root, "supply.nominal");

  const double first = number(root, "supply.study.first");
  const double last  = number(root, "supply.study.last");
  const double step  = number(root, "supply.study.step");
  if (step <= 0 || last < first) throw ConfigError("config: supply.study range is empty");
  for (int i = 0; first + i * step <= last + 1e-9; ++i)
    config.study_supplies.push_back(std::round((first + i * step) * 1e6) / 1e6);
  config.study_enabled = flag(root, "study.enabled");

  config.jobs = static_cast<int>(number(root, "jobs"));

  config.slew_first  = number(root, "liberty.slew_first");
  config.slew_last   = number(root, "liberty.slew_last");
  config.slew_points = static_cast<int>(number(root, "liberty.slew_points"));
  config.load_first  = number(root, "liberty.load_first");
  config.load_points = static_cast<int>(number(root, "liberty.load_points"));
  config.exclude     = strings(root, "liberty.exclude");
  config.reference_slew = number(root, "liberty.reference.slew");
  config.reference_load = number(root, "liberty.reference.load");
  config.probe_libraries = flag(root, "liberty.probe_libraries");
  config.comparison_slews = numbers(root, "liberty.comparison.slews");
  config.comparison_loads = numbers(root, "liberty.comparison.loads");
  if (const toml::node* cells = root.at_path("liberty.comparison.cells").node()) {
    if (!cells->as_table()) throw ConfigError("config: liberty.comparison.cells is not a table");
    for (const auto& [cell, node] : *cells->as_table())
      config.comparison_cell_loads[std::string(cell.str())] =
          numbers(root, "liberty.comparison.cells." + std::string(cell.str()));
  }
  auto positive = [](const std::vector<double>& values) {
    return !values.empty() && std::all_of(values.begin(), values.end(), [](double v) { return v > 0; });
  };
  if (!positive(config.comparison_slews) || !positive(config.comparison_loads))
    throw ConfigError("config: liberty.comparison needs positive slews and loads");
  for (const auto& [cell, loads] : config.comparison_cell_loads)
    if (!positive(loads)) throw ConfigError("config: liberty.comparison.cells." + cell + " needs positive loads");
  if (config.slew_points < 2 || config.load_points < 2 || config.slew_first <= 0 ||
      config.slew_last <= config.slew_first || config.load_first <= 0)
    throw ConfigError("config: liberty grid is degenerate");

  for (const std::string& name : strings(root, "liberty.families")) {
    if (name == kit_family) throw ConfigError("config: liberty.families may not name " + name + ", the kit cells' family");
    Family family;
    family.name  = name;
    family.nfet  = text(root, "families." + name + ".nfet");
    family.pfet  = text(root, "families." + name + ".pfet");
    family.cells = strings(root, "families." + name + ".cells");
    family.areas = numbers(root, "families." + name + ".areas");
    if (family.cells.empty() || family.cells.size() != family.areas.size())
      throw ConfigError("config: families." + name + " needs one area per cell");
    config.families.push_back(family);
  }

  const toml::table* devices = need(root, "devices").as_table();
  if (!devices) throw ConfigError("config: devices is not a table");
  for (const auto& [key, node] : *devices) {
    const std::string name(key.str());
    Device device;
    device.name  = name;
    device.model = text(root, "devices." + name + ".model");
    const std::string channel = text(root, "devices." + name + ".channel");
    if (channel != "n" && channel != "p") throw ConfigError("config: devices." + name + ".channel must be n or p");
    device.p_channel = channel == "p";
    device.width     = number(root, "devices." + name + ".w");
    device.length    = number(root, "devices." + name + ".l");
    device.supply    = number(root, "devices." + name + ".vdd");
    if (!(device.width > 0 && device.length > 0 && device.supply > 0))
      throw ConfigError("config: devices." + name + " needs positive w, l and vdd");
    config.devices.push_back(device);
  }

  config.current_floor = number(root, "extraction.current_floor");
  if (!(config.current_floor > 0)) throw ConfigError("config: extraction.current_floor must be positive");

  const toml::table* bounds = need(root, "fit.residual_bound_mv").as_table();
  if (!bounds) throw ConfigError("config: fit.residual_bound_mv is not a table");
  for (const auto& [device, methods] : *bounds) {
    const toml::table* table = methods.as_table();
    if (!table) throw ConfigError("config: fit.residual_bound_mv." + std::string(device.str()) + " is not a table");
    for (const auto& [method, value] : *table) {
      auto millivolts = value.value<double>();
      if (!millivolts || !(*millivolts > 0))
        throw ConfigError("config: fit.residual_bound_mv." + std::string(device.str()) + "." +
                          std::string(method.str()) + " must be a positive number");
      config.residual_bounds[std::string(device.str()) + "/" + std::string(method.str())] = *millivolts * 1e-3;
    }
  }

  config.table_devices      = strings(root, "tables.devices");
  for (const std::string& name : config.table_devices) config.device(name);
  if (root.at_path("tables.temperatures").node()) config.table_temperatures = numbers(root, "tables.temperatures");
  config.table_span         = number(root, "tables.interpolation_span");
  if (!(config.table_span > 0)) throw ConfigError("config: tables.interpolation_span must be positive");
  config.table_check_points = static_cast<int>(number(root, "tables.check_points"));
  config.table_seed         = static_cast<unsigned long>(number(root, "tables.seed"));
  if (config.table_check_points < 1) throw ConfigError("config: tables.check_points must be at least 1");

  config.gate_points = text(root, "gate.points");
  config.gate_subset = text(root, "gate.subset");
  if (config.gate_subset.empty()) throw ConfigError("config: gate.subset is empty");

  config.kit_cells   = strings(root, "kit.cells");
  config.kit_corners = strings(root, "kit.corners");
  for (const char* key : {"kit.cells", "kit.corners"}) {
    const std::vector<std::string>& names = std::string(key) == "kit.cells" ? config.kit_cells : config.kit_corners;
    for (std::size_t i = 0; i < names.size(); ++i) {
      if (names[i].empty()) throw ConfigError(std::string("config: ") + key + " holds an empty name");
      for (std::size_t j = 0; j < i; ++j)
        if (names[j] == names[i]) throw ConfigError(std::string("config: ") + key + " names " + names[i] + " twice");
    }
  }

  config.pdk_root = expand_variables("$PDK_ROOT");
  config.cell_dir = text(root, "cells.directory");
  return config;
}

const Family& Config::family(const std::string& name) const {
  for (const Family& family : families)
    if (family.name == name) return family;
  throw ConfigError("config: no family " + name);
}

const std::vector<std::string>& Config::family_cells(const std::string& name) const {
  return name == kit_family ? kit_cells : family(name).cells;
}

const Device& Config::device(const std::string& name) const {
  for (const Device& device : devices)
    if (device.name == name) return device;
  throw ConfigError("config: no device " + name);
}

bool Config::excluded(const std::string& cell, const std::string& library) const {
  for (const std::string& entry : exclude)
    if (entry == cell || entry == cell + "/" + library) return true;
  return false;
}

const std::vector<double>& Config::comparison_loads_of(const std::string& cell) const {
  const auto found = comparison_cell_loads.find(cell);
  return found == comparison_cell_loads.end() ? comparison_loads : found->second;
}

std::string Config::options_line() const {
  std::ostringstream line;
  line << ".options";
  for (const auto& [key, value] : options) line << ' ' << key << '=' << value;
  return line.str();
}

double Config::gmin() const {
  for (const auto& [key, value] : options)
    if (key == "gmin") return value;
  return 1e-12;
}

std::string corner_name(const std::string& process, double temperature, double supply) {
  char buffer[64];
  const long degrees = std::lround(temperature);
  const long millivolts = std::lround(supply * 100.0);
  if (degrees < 0)
    std::snprintf(buffer, sizeof buffer, "%s_n%02ldC_%ldv%02ld", process.c_str(), -degrees, millivolts / 100,
                  millivolts % 100);
  else
    std::snprintf(buffer, sizeof buffer, "%s_%03ldC_%ldv%02ld", process.c_str(), degrees, millivolts / 100,
                  millivolts % 100);
  return buffer;
}

}  // namespace uftex::config
