// ============================================================================
//  bench.cpp  Characterisation bench on one libngspice session
// ============================================================================
#include "char/bench.hpp"

#include "ngspice/deck.hpp"
#include "ngspice/session.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace uftex::characterise {

namespace fs = std::filesystem;
using ngspice::SimulationError;

// ----------------------------------------------------------------------------
//  Cell ports
// ----------------------------------------------------------------------------
namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

bool is_supply(const std::string& port) {
  return port == "VPWR" || port == "VPB" || port == "VGND" || port == "VNB";
}

}  // namespace

CellPorts read_cell_ports(const std::string& netlist, const std::string& cell) {
  std::ifstream file(netlist);
  if (!file) throw SimulationError("cell " + cell + ": cannot read " + netlist);
  CellPorts ports;
  ports.name    = cell;
  ports.netlist = fs::absolute(netlist).lexically_normal().string();
  for (std::string line; std::getline(file, line);) {
    std::istringstream words(line);
    std::string        keyword, name;
    words >> keyword >> name;
    if (lower(keyword) != ".subckt" || lower(name) != lower(cell)) continue;
    for (std::string port; words >> port;) {
      if (port.find('=') != std::string::npos) break;
      ports.ports.push_back(port);
      if (is_supply(port)) continue;
      if (port == "Y" || port == "X") {
        if (!ports.output.empty()) throw SimulationError("cell " + cell + ": more than one output port");
        ports.output = port;
      } else {
        ports.inputs.push_back(port);
      }
    }
    break;
  }
  if (ports.ports.empty()) throw SimulationError("cell " + cell + ": no .subckt line in " + netlist);
  if (ports.output.empty()) throw SimulationError("cell " + cell + ": no output port Y or X");
  if (ports.inputs.empty()) throw SimulationError("cell " + cell + ": no input port");
  for (const char* supply : {"VPWR", "VPB", "VGND", "VNB"})
    if (std::find(ports.ports.begin(), ports.ports.end(), supply) == ports.ports.end())
      throw SimulationError("cell " + cell + ": no supply port " + supply);
  return ports;
}

std::string format_number(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

// ----------------------------------------------------------------------------
//  Bench deck
// ----------------------------------------------------------------------------
Bench::Bench(const BenchSetup& setup, std::vector<CellPorts> cells)
    : setup_(setup), cells_(std::move(cells)) {
  const std::string bench_template = ngspice::read_text(setup_.template_dir + "/char_bench.sp");
  const std::string cell_template  = ngspice::read_text(setup_.template_dir + "/char_cell.sp");

  std::string cell_text;
  for (std::size_t c = 0; c < cells_.size(); ++c) {
    const CellPorts& cell = cells_[c];
    const std::string prefix = tag(c);
    std::string ports, sources;
    for (const std::string& port : cell.ports) {
      if (port == "VPWR" || port == "VPB") ports += prefix + "_vpwr ";
      else if (port == "VGND" || port == "VNB") ports += "0 ";
      else ports += prefix + "_" + lower(port) + " ";
    }
    for (const std::string& input : cell.inputs)
      sources += "V" + prefix + "_" + lower(input) + " " + prefix + "_" + lower(input) + " 0 pwl(0 0 1 0)\n";
    if (!sources.empty()) sources.pop_back();
    cell_text += ngspice::render(cell_template,
                                 {{"cell", cell.name},
                                  {"netlist", cell.netlist},
                                  {"tag", prefix},
                                  {"supply", "1.8"},
                                  {"ports", ports},
                                  {"sources", sources},
                                  {"output", lower(cell.output)},
                                  {"load", "1f"}},
                                 cell.name);
  }
  deck_ = ngspice::render(bench_template,
                          {{"family", setup_.family},
                           {"corner", setup_.corner},
                           {"models", setup_.models_file},
                           {"options", setup_.options_line},
                           {"cells", cell_text}},
                          "char_bench.sp");
  runner_.emplace(deck_, "char_bench " + setup_.family + " " + setup_.corner, setup_.cache_dir,
                  fs::current_path().string());
}

std::string Bench::tag(std::size_t cell) const { return "t" + std::to_string(cell); }

// ----------------------------------------------------------------------------
//  Runs through the cache
// ----------------------------------------------------------------------------
ngspice::Vectors Bench::run(std::vector<std::string> commands, const std::vector<std::string>& names) {
  ngspice::Vectors vectors = runner_->run(commands, names);
  simulation_seconds = runner_->simulation_seconds;
  simulations        = runner_->simulations;
  cache_hits         = runner_->cache_hits;
  return vectors;
}

// Every source and load of the bench is set before each analysis, so that the command sequence
// alone fixes the state that the cache key stands for
std::vector<std::string> Bench::state(std::size_t cell, std::uint32_t vector, const Condition& condition,
                                      double load) const {
  std::vector<std::string> commands;
  if (setup_.temperature_mode == "tnom") commands.push_back("option tnom=" + format_number(condition.temperature));
  else commands.push_back("option temp=" + format_number(condition.temperature));

  for (std::size_t c = 0; c < cells_.size(); ++c) {
    const std::string prefix = tag(c);
    commands.push_back("alter @v" + prefix + "_vdd[dc] = " + format_number(condition.supply));
    for (std::size_t k = 0; k < cells_[c].inputs.size(); ++k) {
      const double level = (c == cell && ((vector >> k) & 1u)) ? condition.supply : 0.0;
      commands.push_back("alter @v" + prefix + "_" + lower(cells_[c].inputs[k]) + "[pwl] = [ 0 " +
                         format_number(level) + " 1 " + format_number(level) + " ]");
    }
    commands.push_back("alter c" + prefix + "_load = " + format_number(c == cell ? load : 1e-15));
  }
  return commands;
}

DcResult Bench::operating_point(std::size_t cell, std::uint32_t vector, const Condition& condition) {
  std::vector<std::string> commands = state(cell, vector, condition, 1e-15);
  commands.push_back("op");
  const std::string output  = "v(" + tag(cell) + "_" + lower(cells_[cell].output) + ")";
  const std::string current = "v" + tag(cell) + "_vdd#branch";

  // Every cell's vectors are kept, because the all-low vector of one cell is the same
  // command sequence as that of another
  std::vector<std::string> names;
  for (std::size_t c = 0; c < cells_.size(); ++c) {
    names.push_back("v(" + tag(c) + "_" + lower(cells_[c].output) + ")");
    names.push_back("v" + tag(c) + "_vdd#branch");
  }
  ngspice::Vectors vectors = run(commands, names);
  return {vectors[output].at(0), -vectors[current].at(0)};
}

// ----------------------------------------------------------------------------
//  Transients of one point, one per edge
// ----------------------------------------------------------------------------
std::string input_wave(const std::string& source, double from_level, double to_level, double start, double ramp,
                       double stop, int segments) {
  if (segments < 1) throw SimulationError("input wave: a ramp needs at least one segment");
  std::string command = "alter " + source + "[pwl] = [ 0 " + format_number(from_level);
  for (int k = 0; k <= segments; ++k) {
    const double level = k == segments ? to_level : from_level + (to_level - from_level) * k / segments;
    command += " " + format_number(start + ramp * k / segments) + " " + format_number(level);
  }
  command += " " + format_number(stop) + " " + format_number(to_level) + " ]";

  // ngspice drops the end of a longer command line without an error, which cuts the ramp short
  if (command.size() >= 1000) throw SimulationError("input wave: command of " + std::to_string(command.size()) +
                                                    " characters, over ngspice's line length");
  return command;
}

// ----------------------------------------------------------------------------
//  Edge window
// ----------------------------------------------------------------------------
// A ramp shorter than half the output transition takes the step from the output and is cut
// into 40 straight pieces instead. ngspice places a time point at every corner and shortens
// the step after it, so the ramp keeps a fine step and the long settling window does not. The
// supply energy needs the fine ramp: without the pieces the falling-output energy of inv_lvt
// at 10 ps and 0.17 pF moves by 6%.
EdgeWindow edge_window(double slew, double scale, double transition, const Thresholds& thresholds,
                       bool input_rises) {
  if (!(scale > 0)) throw SimulationError("edge window: expected time must be positive");
  if (!(transition >= 0)) throw SimulationError("edge window: expected transition must not be negative");
  EdgeWindow window;
  window.start = 20e-12;
  window.ramp  = ramp_time(slew, thresholds, input_rises);
  window.stop  = window.start + window.ramp + 3 * scale + 20e-12;

  const double step_ramp = std::min(ramp_time(slew, thresholds, true), ramp_time(slew, thresholds, false));
  if (transition >= 2 * step_ramp) {
    window.max_step      = std::min(scale, transition) / 50;
    window.ramp_segments = 40;
  } else {
    window.max_step = std::min(step_ramp, scale) / 50;
  }
  window.max_step = std::max(0.05e-12, window.max_step);
  return window;
}

// ----------------------------------------------------------------------------
//  Expected times
// ----------------------------------------------------------------------------
Expected Expected::scaled(double factor) const {
  return {settle * factor, rise_input_output * factor, fall_input_output * factor};
}

Expected cautious(const Expected& a, const Expected& b) {
  return {std::max(a.settle, b.settle), std::min(a.rise_input_output, b.rise_input_output),
          std::min(a.fall_input_output, b.fall_input_output)};
}

// The analysis runs without uic, so it starts from the operating point at t = 0, where the pwl
// holds the edge's own initial level. A stack node then starts from its DC value rather than
// from whatever an earlier edge left on it.
EdgeResult Bench::edge(std::size_t cell, int input, std::uint32_t side_state, double slew, double load,
                       const Condition& condition, bool input_rises, double scale, double transition) {
  const CellPorts&  ports  = cells_.at(cell);
  const std::string prefix = tag(cell);
  const std::string pin    = lower(ports.inputs.at(input));
  const std::string source = "@v" + prefix + "_" + pin;
  const Thresholds& th     = setup_.thresholds;
  const double      supply = condition.supply;

  const double from = input_rises ? 0.0 : supply;
  const double to   = input_rises ? supply : 0.0;

  for (int attempt = 0; attempt < 8; ++attempt, scale *= 2) {
    const EdgeWindow window = edge_window(slew, scale, transition, th, input_rises);
    const double     start  = window.start;
    const double     stop   = window.stop;

    std::vector<std::string> commands = state(cell, side_state, condition, load);
    for (std::string& command : commands)
      if (command.rfind("alter " + source + "[pwl]", 0) == 0)
        command = input_wave(source, from, to, start, window.ramp, stop, window.ramp_segments);
    commands.push_back("tran " + format_number(window.max_step) + " " + format_number(stop) + " 0 " +
                       format_number(window.max_step));

    const std::string in_name     = "v(" + prefix + "_" + pin + ")";
    const std::string out_name    = "v(" + prefix + "_" + lower(ports.output) + ")";
    const std::string supply_name = "v" + prefix + "_vdd#branch";
    const std::string pin_name    = "v" + prefix + "_" + pin + "#branch";
    ngspice::Vectors  v = run(commands, {"time", in_name, out_name, supply_name, pin_name});

    const auto& time = v["time"];
    if (time.empty() || std::abs(time.back() - stop) > 1e-3 * window.max_step)
      throw SimulationError("transient " + ports.name + ": analysis ended at " +
                            format_number(time.empty() ? 0.0 : time.back()) + " s, not at " + format_number(stop));
    const double end = time.back();
    const Waveform in{time, v[in_name]};
    const Waveform out{time, v[out_name]};

    // Output level before the edge tells its direction
    const bool output_rises = sample(out, start) < 0.5 * supply;
    if (std::abs(sample(out, stop) - (output_rises ? supply : 0.0)) >= 0.02 * supply) continue;

    std::vector<double> supply_current(v[supply_name].size()), pin_current(v[pin_name].size());
    for (std::size_t i = 0; i < supply_current.size(); ++i) supply_current[i] = -v[supply_name][i];
    for (std::size_t i = 0; i < pin_current.size(); ++i) pin_current[i] = -v[pin_name][i];

    const EdgeTiming timing = measure_edge(in, out, supply, input_rises, output_rises, th, start, end);
    const double     charge = integrate(time, pin_current, start, end);
    return {output_rises, timing.delay, timing.transition, supply * integrate(time, supply_current, start, end),
            input_rises ? charge : -charge, end - start};
  }
  throw SimulationError("transient " + ports.name + " pin " + ports.inputs.at(input) +
                        ": output did not settle within eight window doublings");
}

PointResult Bench::transient(std::size_t cell, int input, std::uint32_t side_state, double slew, double load,
                             const Condition& condition, double& scale) {
  Expected          expected{scale, 0, 0};
  const PointResult result = transient(cell, input, side_state, slew, load, condition, expected);
  scale                    = expected.settle;
  return result;
}

PointResult Bench::transient(std::size_t cell, int input, std::uint32_t side_state, double slew, double load,
                             const Condition& condition, Expected& expected) {
  PointResult result;
  result.first  = edge(cell, input, side_state, slew, load, condition, true, expected.settle,
                       expected.rise_input_output);
  result.second = edge(cell, input, side_state, slew, load, condition, false, expected.settle,
                       expected.fall_input_output);
  if (result.first.output_rises == result.second.output_rises)
    throw SimulationError("transient " + cells_.at(cell).name + " pin " + cells_.at(cell).inputs.at(input) +
                          ": both input edges move the output the same way");

  expected.settle = std::max({result.first.delay, result.second.delay, 1e-12}) +
                    1.5 * std::max(result.first.transition, result.second.transition);
  expected.rise_input_output = result.first.transition;
  expected.fall_input_output = result.second.transition;
  return result;
}

}  // namespace uftex::characterise
