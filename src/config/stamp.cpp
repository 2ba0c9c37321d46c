// ============================================================================
//  stamp.cpp  Step stamps of configuration keys and model files
// ============================================================================
#include "config/stamp.hpp"

#include "ngspice/cache.hpp"
#include "ngspice/deck.hpp"

#include <toml++/toml.hpp>

#include <filesystem>
#include <fstream>
#include <sstream>

namespace uftex::config {

namespace fs = std::filesystem;

namespace {

// A corner list picks which jobs exist, and each job is given its own corner, so a new corner
// must not rerun the jobs of the others. The kit cell list stays, because every kit library
// lists its cells.
bool picks_jobs(const std::string& path) { return path == "models.corners" || path == "kit.corners"; }

void flatten(const toml::node& node, const std::string& path, std::ostringstream& out) {
  if (picks_jobs(path)) return;
  if (const toml::table* table = node.as_table()) {
    for (const auto& [key, child] : *table) flatten(child, path + "." + std::string(key.str()), out);
    return;
  }
  out << path << " = ";
  node.visit([&out](const auto& leaf) { out << leaf; });
  out << "\n";
}

}  // namespace

// ----------------------------------------------------------------------------
//  Keys of each step
// ----------------------------------------------------------------------------
const std::vector<std::string>& stamped_steps() {
  static const std::vector<std::string> steps{"devices", "tables", "characterise", "study", "gate",
                                                 "inversion"};
  return steps;
}

std::vector<std::string> keys_read(const Config& config, const std::string& step) {
  if (step == "devices") return {"devices", "extraction", "fit", "models", "ngspice", "temperatures"};

  if (step == "tables") {
    std::vector<std::string> keys{"models", "ngspice", "tables"};
    for (const std::string& name : config.table_devices) keys.push_back("devices." + name);
    if (config.table_temperatures.empty()) {
      keys.push_back("temperatures.qualified");
      keys.push_back("temperatures.probe");
      keys.push_back("study.enabled");
    }
    return keys;
  }

  if (step == "characterise") {
    std::vector<std::string> keys{"cells",   "kit",            "liberty",
                                  "models",  "ngspice",        "supply.nominal",
                                  "temperatures.qualified"};
    if (config.probe_libraries) keys.push_back("temperatures.probe");
    for (const Family& family : config.families) keys.push_back("families." + family.name);
    return keys;
  }

  // The study solves on the tables, so it reads their temperatures and the geometry of their
  // devices, which the netlist reader compares with the cells
  if (step == "study") {
    std::vector<std::string> keys{"cells",        "liberty.reference", "study", "supply.study",
                                  "tables.interpolation_span", "tables.temperatures", "temperatures"};
    for (const Family& family : config.families) keys.push_back("families." + family.name + ".cells");
    for (const std::string& name : config.table_devices) keys.push_back("devices." + name);
    return keys;
  }

  // The gate reads the tables through their files, so only their temperatures and devices count
  if (step == "gate") {
    std::vector<std::string> keys{"cells",  "gate",           "liberty.families",         "models",
                                  "ngspice", "tables.devices", "tables.interpolation_span"};
    for (const Family& family : config.families) keys.push_back("families." + family.name);
    for (const std::string& name : config.table_devices) keys.push_back("devices." + name);
    keys.push_back(config.table_temperatures.empty() ? "temperatures.qualified" : "tables.temperatures");
    return keys;
  }

  // The inversion runs the solver on the tables and ngspice through the bench at the qualified
  // end points and the study supplies
  if (step == "inversion") {
    std::vector<std::string> keys{"cells",          "liberty.families", "liberty.reference", "models",
                                  "ngspice",        "supply.nominal",   "supply.study",      "tables.devices",
                                  "tables.interpolation_span", "tables.temperatures", "temperatures.qualified"};
    for (const Family& family : config.families) keys.push_back("families." + family.name);
    for (const std::string& name : config.table_devices) keys.push_back("devices." + name);
    return keys;
  }

  throw ConfigError("stamp: no step \"" + step + "\"");
}

// ----------------------------------------------------------------------------
//  Stamp text
// ----------------------------------------------------------------------------
std::string stamp_text(const Config& config, const std::string& step) {
  const std::vector<std::string> keys = keys_read(config, step);

  toml::table root;
  try {
    root = toml::parse(config.resolved_text);
  } catch (const toml::parse_error& error) {
    throw ConfigError("stamp: resolved configuration of " + config.source_path + " does not parse: " +
                      std::string(error.description()));
  }

  std::ostringstream text;
  text << "# uftex stamp of the " << step << " step\n";
  for (const std::string& key : keys) {
    const toml::node* node = root.at_path(key).node();
    if (node) flatten(*node, key, text);
  }

  // Sections that are never loaded still count, as in the cache key
  const std::string library_line = ".lib \"" + config.models_file + "\" stamp\n";
  text << "model_library.file = \"" << config.models_file << "\"\n";
  text << "model_library.digest = \"" << ngspice::include_digest(library_line, fs::current_path().string())
       << "\"\n";
  return text.str();
}

bool write_stamp(const std::string& path, const std::string& text) {
  {
    std::ifstream file(path, std::ios::binary);
    if (file) {
      std::ostringstream stored;
      stored << file.rdbuf();
      if (stored.str() == text) return false;
    }
  }
  ngspice::write_text(path, text);
  return true;
}

}  // namespace uftex::config
