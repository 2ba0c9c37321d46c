// ============================================================================
//  simulate.cpp  Path deck, ngspice run and path error
// ============================================================================
#include "paths/simulate.hpp"

#include "char/bench.hpp"
#include "char/job.hpp"
#include "char/logic.hpp"
#include "char/measure.hpp"
#include "kit/corner.hpp"
#include "liberty/header.hpp"
#include "ngspice/deck.hpp"
#include "ngspice/runner.hpp"

#include <algorithm>
#include <charconv>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>

namespace uftex::paths {

namespace fs = std::filesystem;
using characterise::format_number;

// ----------------------------------------------------------------------------
//  Path error and the worst result
// ----------------------------------------------------------------------------
double path_error(double sta_delay, double spice_delay) {
  if (!(spice_delay > 0) || !std::isfinite(sta_delay))
    throw PathError("path error: delays " + format_number(sta_delay) + " and " + format_number(spice_delay) +
                    " s cannot be compared");
  return (sta_delay - spice_delay) / spice_delay;
}

bool within_bound(double error) { return std::abs(error) <= path_bound; }

std::size_t worst_result(const std::vector<PathResult>& results) {
  if (results.empty()) throw PathError("worst path error of no results");
  std::vector<double> sizes;
  for (const PathResult& result : results) sizes.push_back(std::abs(result.error));
  return characterise::index_of_greatest(sizes);
}

// ----------------------------------------------------------------------------
//  Result file
// ----------------------------------------------------------------------------
std::string result_header() {
  return "family,library,path,cells,sta_delay_ns,ngspice_delay_ns,error,vector,false_paths,longest_sta_ns,"
         "max_step_ps,halved_step_delay_ns";
}

std::string result_line(const PathResult& result) {
  return result.family + "," + result.library + "," + result.path + "," + result.cells + "," +
         format_number(result.sta_delay * 1e9) + "," + format_number(result.spice_delay * 1e9) + "," +
         format_number(result.error) + "," + result.vector + "," + std::to_string(result.false_paths) + "," +
         format_number(result.longest_sta * 1e9) + "," + format_number(result.max_step * 1e12) + "," +
         format_number(result.halved_delay * 1e9);
}

std::vector<PathResult> read_results(const std::string& file) {
  std::ifstream input(file, std::ios::binary);
  if (!input) throw PathError(file + ": cannot read the path results");
  std::vector<PathResult> results;
  int                     line_number = 0;
  for (std::string line; std::getline(input, line);) {
    ++line_number;
    const auto fail = [&](const std::string& message) {
      throw PathError(file + ":" + std::to_string(line_number) + ": " + message);
    };
    line = trim(line);
    if (line_number == 1) {
      if (line != result_header()) fail("expected the header " + result_header());
      continue;
    }
    if (line.empty()) continue;
    std::vector<std::string> fields;
    std::stringstream        split(line);
    for (std::string field; std::getline(split, field, ',');) fields.push_back(field);
    if (line.back() == ',') fields.push_back("");
    if (fields.size() != 12) fail(std::to_string(fields.size()) + " fields where 12 are expected");

    PathResult result;
    result.family  = fields[0];
    result.library = fields[1];
    result.path    = fields[2];
    result.cells   = fields[3];
    result.vector  = fields[7];
    double numbers[7];
    const int columns[7] = {4, 5, 6, 8, 9, 10, 11};
    for (int k = 0; k < 7; ++k)
      if (!parse_number(fields[columns[k]], numbers[k])) fail("field " + fields[columns[k]] + " is not a number");
    result.sta_delay    = numbers[0] * 1e-9;
    result.spice_delay  = numbers[1] * 1e-9;
    result.error        = numbers[2];
    result.false_paths  = static_cast<int>(numbers[3]);
    result.longest_sta  = numbers[4] * 1e-9;
    result.max_step     = numbers[5] * 1e-12;
    result.halved_delay = numbers[6] * 1e-9;
    if (numbers[3] != result.false_paths || result.false_paths < 0) fail("false_paths " + fields[8] + " is not a count");
    if (result.family.empty() || result.library.empty()) fail("empty family or library");

    // The error is recomputed, so a row whose error disagrees with its two delays cannot pass
    if (std::abs(path_error(result.sta_delay, result.spice_delay) - result.error) > 1e-6)
      fail("error " + fields[6] + " does not follow from the two delays");
    results.push_back(result);
  }
  if (line_number == 0) throw PathError(file + ": empty path results");
  if (results.empty()) throw PathError(file + ": no path result");
  return results;
}

// ----------------------------------------------------------------------------
//  Library conditions
// ----------------------------------------------------------------------------
namespace {

const std::string project_prefix = "uftex__";
const std::string kit_prefix     = "uftex_hd__";

}  // namespace

LibraryConditions read_library_conditions(const std::string& file) {
  std::ifstream input(file, std::ios::binary);
  if (!input) throw PathError(file + ": cannot read the library");

  LibraryConditions conditions;
  conditions.temperature = NAN;
  conditions.voltage     = NAN;
  bool        in_comment = false;
  int         line_number = 0;
  for (std::string line; std::getline(input, line);) {
    ++line_number;
    std::string kept;
    for (std::size_t i = 0; i < line.size(); ++i) {
      if (in_comment) {
        if (line.compare(i, 2, "*/") == 0) in_comment = false, ++i;
      } else if (line.compare(i, 2, "/*") == 0) {
        in_comment = true;
        ++i;
      } else {
        kept += line[i];
      }
    }
    kept = trim(kept);
    const auto fail = [&](const std::string& message) {
      throw PathError(file + ":" + std::to_string(line_number) + ": " + message);
    };
    if (kept.rfind("cell", 0) == 0 && trim(kept.substr(4)).rfind('(', 0) == 0) break;

    if (kept.rfind("library", 0) == 0 && conditions.name.empty()) {
      const auto open = kept.find('"'), close = kept.rfind('"');
      if (open == std::string::npos || close <= open) fail("library name is not quoted");
      conditions.name = kept.substr(open + 1, close - open - 1);
      continue;
    }
    for (const char* attribute : {"nom_temperature", "nom_voltage"}) {
      const std::string name = attribute;
      if (kept.rfind(name, 0) != 0) continue;
      const std::string rest = trim(kept.substr(name.size()));
      if (rest.empty() || rest[0] != ':' || rest.back() != ';') fail(name + " must be written as '" + name + " : value ;'");
      double value = 0;
      if (!parse_number(trim(rest.substr(1, rest.size() - 2)), value)) fail(name + " is not a number");
      double& target = name == "nom_voltage" ? conditions.voltage : conditions.temperature;
      if (!std::isnan(target)) fail(name + " is given twice");
      target = value;
    }
  }
  if (conditions.name.empty()) throw PathError(file + ": no library name");
  if (std::isnan(conditions.temperature)) throw PathError(file + ": no nom_temperature before the first cell");
  if (std::isnan(conditions.voltage)) throw PathError(file + ": no nom_voltage before the first cell");

  conditions.kit           = conditions.name.rfind(kit_prefix, 0) == 0;
  const std::string prefix = conditions.kit ? kit_prefix : project_prefix;
  const std::size_t mark   = conditions.name.find('_', prefix.size());
  if (conditions.name.rfind(prefix, 0) != 0 || mark == std::string::npos)
    throw PathError(file + ": library " + conditions.name + " is not named uftex__CORNER or uftex_hd__CORNER");
  conditions.process = conditions.name.substr(prefix.size(), mark - prefix.size());
  conditions.corner  = config::corner_name(conditions.process, conditions.temperature, conditions.voltage);
  const std::string expected = prefix + conditions.corner;
  if (expected != conditions.name)
    throw PathError(file + ": library " + conditions.name + " holds nom_temperature " +
                    format_number(conditions.temperature) + " and nom_voltage " + format_number(conditions.voltage) +
                    ", which name " + expected);
  return conditions;
}

void check_library(const config::Config& config, const LibraryConditions& library, const std::string& family) {
  const bool kit_family = family == config::kit_family;
  if (library.kit != kit_family)
    throw PathError("library " + library.name + " is " + (library.kit ? "a kit" : "a project") +
                    " library, so family " + family + " cannot be mapped to it");
  if (kit_family) {
    if (std::find(config.kit_corners.begin(), config.kit_corners.end(), library.corner) == config.kit_corners.end())
      throw PathError("library " + library.name + ": corner " + library.corner + " is not a kit corner of " +
                      config.source_path);
    try {
      kit::shipped_corner(config.pdk_root, library.corner);
    } catch (const std::exception& error) {
      throw PathError("library " + library.name + ": " + error.what());
    }
    return;
  }
  config.family(family);
  if (std::find(config.corners.begin(), config.corners.end(), library.process) == config.corners.end())
    throw PathError("library " + library.name + ": corner " + library.process + " is not a corner of " +
                    config.source_path);
  if (std::abs(library.voltage - config.supply_nominal) > 1e-9)
    throw PathError("library " + library.name + ": nom_voltage " + format_number(library.voltage) +
                    " is not the supply " + format_number(config.supply_nominal) + " of " + config.source_path);
}

// ----------------------------------------------------------------------------
//  Deck
// ----------------------------------------------------------------------------
namespace {

std::string node_name(const std::string& net) {
  std::string name = "n_";
  for (char c : net)
    name += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(static_cast<unsigned char>(c))) : '_';
  return name;
}

bool is_supply(const std::string& port) {
  return port == "VPWR" || port == "VPB" || port == "VGND" || port == "VNB";
}

}  // namespace

PathDeck path_deck(const config::Config& config, const Logic& logic, const TimedPath& path,
                   const LibraryConditions& library, const std::string& family,
                   const std::map<std::string, std::string>& netlists, double load, std::uint64_t vector,
                   const std::string& templates) {
  const Netlist& netlist = logic.netlist();

  // Nodes; ngspice folds case, so names that differ only in case get a suffix
  std::map<std::string, std::string> nodes{{"1'b0", "0"}, {"1'b1", "vpwr"}};
  std::set<std::string>              taken{"0", "vpwr"};
  for (const auto& [bit, net] : netlist.representative) {
    if (nodes.count(net)) continue;
    std::string name = node_name(net);
    for (int k = 1; taken.count(name); ++k) name = node_name(net) + "_" + std::to_string(k);
    taken.insert(name);
    nodes[net] = name;
  }
  const auto node = [&](const std::string& bit) { return nodes.at(netlist.net(bit)); };

  // Cells
  std::string includes;
  std::map<std::string, characterise::CellPorts> cells;
  for (const Instance& instance : netlist.instances) {
    if (cells.count(instance.cell)) continue;
    const auto netlist_file = netlists.find(instance.cell);
    if (netlist_file == netlists.end()) throw PathError("cell " + instance.cell + ": no netlist is given");
    const characterise::CellPorts ports = characterise::read_cell_ports(netlist_file->second, instance.cell);
    const CellModel& model = logic.models().at(instance.cell);
    std::vector<std::string> spice_inputs = ports.inputs, model_inputs = model.inputs;
    std::sort(spice_inputs.begin(), spice_inputs.end());
    std::sort(model_inputs.begin(), model_inputs.end());
    if (spice_inputs != model_inputs || ports.output != model.output)
      throw PathError("cell " + instance.cell + ": the pins of its subcircuit and of its Verilog model differ");
    includes += ".include \"" + ports.netlist + "\"\n";
    cells.emplace(instance.cell, ports);
  }

  std::string instances;
  for (const Instance& instance : netlist.instances) {
    instances += "X" + node_name(instance.name).substr(2);
    for (const std::string& port : cells.at(instance.cell).ports) {
      if (port == "VPWR" || port == "VPB") instances += " vpwr";
      else if (is_supply(port)) instances += " 0";
      else instances += " " + node(instance.pins.at(port));
    }
    instances += " " + instance.cell + "\n";
  }

  // Inputs and loads
  PathDeck deck;
  const std::string supply = format_number(library.voltage);
  std::string       sources;
  for (std::size_t k = 0; k < netlist.inputs.size(); ++k) {
    const std::string& name = node(netlist.inputs[k]);
    if (netlist.inputs[k] == path.start()) {
      sources += "V" + name + " " + name + " 0 pwl(0 0 1 0)\n";
      deck.start_source = "@v" + name;
      deck.start_node   = name;
    } else {
      sources += "V" + name + " " + name + " 0 " + (((vector >> k) & 1u) ? supply : "0") + "\n";
    }
  }
  std::string loads;
  for (const std::string& bit : netlist.outputs)
    loads += "C" + node_name(bit).substr(1) + "_load " + node(bit) + " 0 " + format_number(load) + "\n";
  deck.end_node = node(path.end());
  for (const PathRow& row : path.rows) deck.path_nodes.push_back(node(row.to_net));

  const auto chomp = [](std::string text) {
    if (!text.empty() && text.back() == '\n') text.pop_back();
    return text;
  };
  deck.text = ngspice::render(ngspice::read_text(templates + "/path_bench.sp"),
                              {{"path", path.name()},
                               {"family", family},
                               {"library", library.name},
                               {"models", config.models_file},
                               {"corner", library.process},
                               {"options", config.options_line()},
                               {"includes", chomp(includes)},
                               {"supply", supply},
                               {"instances", chomp(instances)},
                               {"sources", chomp(sources)},
                               {"loads", chomp(loads)}},
                              "path_bench.sp");
  return deck;
}

// ----------------------------------------------------------------------------
//  Run
// ----------------------------------------------------------------------------
namespace {

// Time of the last crossing of `level` in the given direction, because a reconvergent side
// branch can leave an early glitch through the level before the output settles
double last_crossing(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising,
                     int& count) {
  count = 0;
  double at = NAN;
  for (std::size_t i = 1; i < time.size(); ++i) {
    const double a = value[i - 1] - level, b = value[i] - level;
    if (rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0)) {
      at = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
      ++count;
    }
  }
  return at;
}

struct Transient {
  double delay    = 0;
  int    crossings = 0;
};

}  // namespace

PathResult simulate_path(const config::Config& config, const PathRun& run) {
  // Library and family
  const LibraryConditions library = read_library_conditions(run.library);
  check_library(config, library, run.family);

  // Path file of this library and family
  const PathFile file = read_paths(run.path);
  if (file.family != run.family || file.library != library.name)
    throw PathError(run.path + ": paths of " + file.family + " on " + file.library + ", not of " + run.family +
                    " on " + library.name);

  // Thresholds and cells
  const liberty::KitHeader        header     = liberty::read_kit_header(run.library);
  const characterise::Thresholds  thresholds = characterise::thresholds_of(header);
  const std::vector<std::string>& family     = config.family_cells(run.family);

  // Netlist and the cells it uses. A project cell brings its netlist and Verilog model from
  // cells/, a kit cell its netlist from its kit-cell job and its function from the library.
  const Netlist                      netlist = read_netlist(run.netlist);
  std::vector<std::string>           used;
  std::map<std::string, std::string> netlists;
  for (const Instance& instance : netlist.instances) {
    if (std::find(family.begin(), family.end(), instance.cell) == family.end())
      throw PathError(run.netlist + ":" + std::to_string(instance.line) + ": " + instance.cell + " of " +
                      instance.name + " is not a cell of family " + run.family);
    if (netlists.count(instance.cell)) continue;
    used.push_back(instance.cell);
    netlists[instance.cell] =
        library.kit ? characterise::kit_run_dir(run.build, instance.cell, library.corner) + "/" + instance.cell + ".sp"
                    : config.cell_dir + "/" + instance.cell + ".sp";
  }
  std::map<std::string, CellModel> models;
  if (library.kit) {
    models = read_liberty_models(run.library, used);
  } else {
    for (const std::string& cell : used) models.emplace(cell, read_cell_model(config.cell_dir + "/" + cell + ".v", cell));
  }

  // Path and vector
  const Logic     logic(netlist, models);
  const std::vector<TimedPath>& paths = file.paths;
  for (const TimedPath& listed : paths) check_path(listed, logic);
  const Chosen         chosen     = choose_path(logic, paths);
  const TimedPath&     path       = paths[chosen.index];
  const Sensitisation& sensitised = chosen.sensitisation;
  for (const std::string& name : chosen.false_paths)
    std::cerr << "uftex path-sim: no input vector sensitises the longer path " << name << "\n";
  const auto before = logic.evaluate(sensitised.vector);
  const auto after  = logic.evaluate(sensitised.vector ^ (std::uint64_t{1} << sensitised.start_input));

  // Stimulus in SI units
  const Constraints constraints = read_constraints(run.constraints);
  const double      load        = constraints.load * header.capacitance_scale();
  const double      slew        = constraints.input_transition * header.time_scale();
  const bool        start_rises = sensitised.start_rises;
  const bool        end_rises   = path.rows.back().rises;
  const double      ramp        = characterise::ramp_time(slew, thresholds, start_rises);
  const double      supply      = library.voltage;

  const PathDeck deck =
      path_deck(config, logic, path, library, run.family, netlists, load, sensitised.vector, run.templates);
  if (!run.deck_copy.empty()) ngspice::write_text(run.deck_copy, deck.text);
  ngspice::Runner runner(deck.text, "path " + run.family + " " + library.name, run.cache_dir,
                         fs::current_path().string());

  // The step resolves the fastest edge on the path
  double fastest = ramp;
  for (const PathRow& row : path.rows)
    if (row.slew > 0) fastest = std::min(fastest, row.slew * header.time_scale());
  const double max_step = std::max(0.05e-12, fastest / 25);
  const double begin    = 20e-12;
  double       expected = path.delay() * header.time_scale() + 1.5 * path.rows.back().slew * header.time_scale();

  const std::string temperature_command =
      (config.temperature_mode == "tnom" ? "option tnom=" : "option temp=") + format_number(library.temperature);
  const std::string in_name  = "v(" + deck.start_node + ")";
  const std::string out_name = "v(" + deck.end_node + ")";
  std::vector<std::string> names{"time"};
  for (const std::string& node : deck.path_nodes)
    if (node != "0" && node != "vpwr" && std::find(names.begin(), names.end(), "v(" + node + ")") == names.end())
      names.push_back("v(" + node + ")");

  const auto transient = [&](double step, double stop) -> std::optional<Transient> {
    const std::vector<std::string> commands{
        temperature_command,
        characterise::input_wave(deck.start_source, start_rises ? 0.0 : supply, start_rises ? supply : 0.0, begin,
                                 ramp, stop),
        "tran " + format_number(step) + " " + format_number(stop) + " 0 " + format_number(step)};
    ngspice::Vectors v = runner.run(commands, names);
    const auto& time = v.at("time");
    if (std::abs(time.back() - stop) > 1e-3 * step)
      throw PathError("path " + path.name() + ": analysis ended at " + format_number(time.back()) + " s, not at " +
                      format_number(stop));

    // Every path net must start and end at the levels that the logic gives, within 10% of the supply
    const characterise::Waveform output{time, v.at(out_name)};
    if (std::abs(characterise::sample(output, stop) - (end_rises ? supply : 0.0)) >= 0.02 * supply)
      return std::nullopt;
    for (std::size_t k = 0; k < path.rows.size(); ++k) {
      const std::string& node = deck.path_nodes[k];
      if (node == "0" || node == "vpwr") continue;
      const characterise::Waveform wave{time, v.at("v(" + node + ")")};
      const std::string& net = netlist.net(path.rows[k].to_net);
      for (const auto& [at, level] : {std::pair{0.0, before.at(net)}, std::pair{stop, after.at(net)}})
        if (std::abs(characterise::sample(wave, at) - level * supply) > 0.1 * supply)
          throw PathError("path " + path.name() + ": net " + path.rows[k].to_net + " is at " +
                          format_number(characterise::sample(wave, at)) + " V at " + format_number(at) +
                          " s where the logic gives " + std::to_string(level));
    }

    const double in_time =
        characterise::crossing({time, v.at(in_name)},
                               (start_rises ? thresholds.input_rise : thresholds.input_fall) * supply, start_rises,
                               0, stop);
    Transient result;
    const double out_time = last_crossing(time, v.at(out_name),
                                          (end_rises ? thresholds.output_rise : thresholds.output_fall) * supply,
                                          end_rises, result.crossings);
    if (result.crossings == 0) throw PathError("path " + path.name() + ": the end output never crosses its threshold");
    result.delay = out_time - in_time;
    return result;
  };

  // An output that has not settled doubles the window, at most four times
  std::optional<Transient> measured;
  double                   stop = 0;
  for (int attempt = 0; attempt < 5 && !measured; ++attempt, expected *= 2) {
    stop     = begin + ramp + 2 * expected + 20e-12;
    measured = transient(max_step, stop);
  }
  if (!measured) throw PathError("path " + path.name() + ": the end output did not settle within four window doublings");
  if (measured->crossings > 1)
    std::cerr << "uftex path-sim: " << path.name() << " crosses its output threshold " << measured->crossings
              << " times; the last crossing is taken\n";

  PathResult result;
  result.family      = run.family;
  result.library     = library.name;
  result.path        = path.name();
  result.cells       = path.cells();
  result.sta_delay   = path.delay() * header.time_scale();
  result.spice_delay = measured->delay;
  result.error       = path_error(result.sta_delay, result.spice_delay);
  result.vector      = describe_vector(netlist, sensitised.vector);
  result.false_paths = static_cast<int>(chosen.false_paths.size());
  result.longest_sta = paths.front().delay() * header.time_scale();
  result.max_step    = max_step;

  if (run.step_check) {
    const std::optional<Transient> halved = transient(max_step / 2, stop);
    if (!halved) throw PathError("path " + path.name() + ": the end output did not settle with half the step");
    result.halved_delay = halved->delay;
  }
  std::cerr << "uftex path-sim: " << run.family << " " << library.name << ": " << runner.simulations
            << " ngspice transients, " << runner.cache_hits << " cache hits, "
            << format_number(runner.simulation_seconds) << " s in ngspice, " << sensitised.vectors_tried
            << " vectors tried\n";
  return result;
}

}  // namespace uftex::paths
