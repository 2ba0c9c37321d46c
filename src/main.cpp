// ============================================================================
//  main.cpp  uftex command line
// ============================================================================
#include "char/derate_step.hpp"
#include "char/job.hpp"
#include "config/config.hpp"
#include "config/stamp.hpp"
#include "device/sweep.hpp"
#include "kit/report.hpp"
#include "liberty/derate_check.hpp"
#include "liberty/header.hpp"
#include "ngspice/deck.hpp"
#include "paths/report.hpp"
#include "paths/simulate.hpp"
#include "regress/collect.hpp"
#include "regress/command.hpp"
#include "solver/cell.hpp"
#include "solver/gate.hpp"
#include "solver/inversion.hpp"
#include "solver/study.hpp"
#include "sta/flow.hpp"
#include "table/sweep.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: uftex COMMAND --config FILE --build DIR [options]\n"
    "  diff        A B [--tolerances FILE] [--pair X=Y,...] [--out FILE] [--markdown FILE --title T]\n"
    "              figures of two runs (figures.csv or a configuration that make runs); exit 0 quiet,\n"
    "              1 moved, 2 failed. Without --config.\n"
    "  spread      A B [--tolerances FILE]        measured spread of every figure kind of two figure files\n"
    "  figures     --in FILE[,FILE...] --out FILE --run NAME [--comment TEXT]   one figure file from the\n"
    "              step outputs, without --config\n"
    "  jobs        --tool FILE                    print the make rules of every job\n"
    "  resolve     --out FILE                     write the resolved configuration\n"
    "  stamp       --step S --out FILE            rewrite the stamp of a step if it changed\n"
    "  maxcap      --family F --corner K --out FILE\n"
    "  characterise --family F --cell C --corner K --temp T --maxcap FILE --out DIR\n"
    "  derate      --out FILE --run NAME           temperature derate of every cell\n"
    "  derate-report --in FILE --sta FILE --out FILE   reports/derate.md from derate.csv and derate_sta.csv\n"
    "  liberty     --corner K --temp T --char DIR --derate FILE --out FILE [--pending FILE]\n"
    "  verilog     --char DIR --out DIR\n"
    "  kit-cell    --cell C --corner K --netlist DIR --out DIR   one kit cell at one shipped corner\n"
    "  kit-liberty --corner K --char DIR --out FILE [--pending FILE]\n"
    "  kit-report  --signoff DIR --corners K[,K...] --run NAME   reports/kit.md and the error histograms\n"
    "              of a kit signoff run, without --config\n"
    "  derate-check [--sta FILE]                  OpenSTA read-back of the derate, lib/derate_sta.csv\n"
    "  path-sim    --library FILE --family F --netlist FILE --path FILE --sdc FILE --out FILE [--step-check yes]\n"
    "              timed path in ngspice against its STA delay\n"
    "  path-gate   --in FILE[,FILE...] --out FILE   worst path error of several results\n"
    "  paths-report --in FILE[,FILE...] --out FILE --run NAME\n"
    "  device      --device D --corner K --out FILE\n"
    "  device-report --corner K --in DIR --out DIR --run NAME\n"
    "  device-check --in FILE\n"
    "  checks      --in FILE[,FILE...] --out FILE  stop on the failed checks that steps wrote (value\n"
    "              checks, solver gates), without --config\n"
    "  tables      --device D --corner K [--temp T] --out DIR\n"
    "  table-check --device D --corner K --in DIR --out FILE\n"
    "  table-report --corner K --in FILE[,FILE...] --out FILE --run NAME\n"
    "  solve       --cell C --input A --edge rise|fall --slew NS --load PF --supply V --temp T\n"
    "              [--side S] [--corner K] [--tables DIR]   one output edge from the device tables\n"
    "  study       --family F --corner K --out FILE --run NAME [--tables DIR]\n"
    "  study-report --in FILE[,FILE...] --study DIR --reports DIR --run NAME\n"
    "  gate        --family F --corner K --out FILE   solver against ngspice at the unseen points\n"
    "  gate-report --corner K --in FILE[,FILE...] --csv FILE --out FILE --run NAME\n"
    "  inversion   --engine solver|ngspice --family F --corner K --out FILE\n"
    "  inversion-report --in FILE[,FILE...] --inversion DIR --reports DIR --run NAME\n"
    "  sta         --library LIB --family F --design FILE --sdc FILE --out DIR\n"
    "              map with Yosys, time with OpenSTA, read the SDF back, write path.csv\n";

std::map<std::string, std::string> parse(int argc, char** argv) {
  std::map<std::string, std::string> options;
  for (int i = 2; i < argc; ++i) {
    std::string key = argv[i];
    if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw std::runtime_error("bad argument " + key);
    options[key.substr(2)] = argv[++i];
  }
  return options;
}

const std::string& need(const std::map<std::string, std::string>& options, const std::string& key) {
  auto found = options.find(key);
  if (found == options.end()) throw std::runtime_error("missing --" + key);
  return found->second;
}

// --checks flag (a diff run) lets a step go on past a failed check, which it writes down
bool flag_misses(const std::map<std::string, std::string>& options) {
  const auto found = options.find("checks");
  if (found == options.end() || found->second == "stop") return false;
  if (found->second != "flag") throw std::runtime_error("--checks must be stop or flag, not " + found->second);
  return true;
}

double temperature_of(const std::string& text) {
  std::size_t used = 0;
  double      value = std::stod(text, &used);
  if (used != text.size()) throw std::runtime_error("bad temperature " + text);
  return value;
}

double number_of(const std::map<std::string, std::string>& options, const std::string& key) {
  const std::string& text = need(options, key);
  std::size_t        used = 0;
  double             value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used != text.size() || used == 0) throw std::runtime_error("--" + key + " " + text + " is not a number");
  return value;
}

// ----------------------------------------------------------------------------
//  solve
// ----------------------------------------------------------------------------
// --edge is the output edge, as in cell_rise and cell_fall. Without --side every sensitising
// side state is run and the slowest is printed.
void solve(const uftex::config::Config& config, const std::string& build,
           const std::map<std::string, std::string>& options) {
  namespace solver = uftex::solver;
  const std::string cell   = need(options, "cell");
  const std::string corner = options.count("corner") ? options.at("corner") : config.corners.at(0);
  const std::string tables = options.count("tables") ? options.at("tables") : build + "/tables";
  const std::string edge   = need(options, "edge");
  if (edge != "rise" && edge != "fall") throw std::runtime_error("--edge must be rise or fall");

  solver::Point point;
  point.slew        = number_of(options, "slew") * 1e-9;
  point.load        = number_of(options, "load") * 1e-12;
  point.supply      = number_of(options, "supply");
  point.temperature = number_of(options, "temp");

  const solver::CellNetlist netlist = solver::read_cell(config.cell_dir + "/" + cell + ".sp", cell, config.devices);
  const solver::DeviceTables devices =
      solver::load_tables(config, tables, corner, solver::devices_of(netlist), point.temperature);
  const solver::CellSolver cell_solver(
      netlist, devices, solver::thresholds_of(uftex::liberty::read_corner_header(config.pdk_root, corner)));

  const std::string input = need(options, "input");
  const auto arcs = uftex::characterise::find_arcs(cell_solver.truth_table(point.supply, point.temperature));
  const auto arc  = std::find_if(arcs.begin(), arcs.end(), [&](const auto& a) { return a.related_pin == input; });
  if (arc == arcs.end()) throw std::runtime_error("cell " + cell + " has no arc from input " + input);

  uftex::characterise::Arc chosen = *arc;
  if (options.count("side")) {
    chosen.states.clear();
    for (const auto& state : arc->states)
      if (cell_solver.side_label(arc->input_index, state.side_state) == options.at("side"))
        chosen.states.push_back(state);
    if (chosen.states.empty())
      throw std::runtime_error("side state " + options.at("side") + " does not sensitise " + input + " of " + cell);
  }

  const solver::ArcTiming timing = cell_solver.arc_edge(chosen, edge == "rise", point);
  const auto& slowest = timing.results[timing.delay_state];
  std::printf("%s %s %s side %s input %s at %s: delay %.6g ns, transition %.6g ns (side %s), %d steps, %d Newton "
              "iterations\n",
              cell.c_str(), timing.arc.c_str(), edge.c_str(), timing.states[timing.delay_state].c_str(),
              slowest.input_rises ? "rise" : "fall", solver::describe(point).c_str(), timing.delay * 1e9,
              timing.transition * 1e9, timing.states[timing.transition_state].c_str(), slowest.steps,
              slowest.iterations);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << usage;
    return 2;
  }
  const std::string command = argv[1];
  if (command == "diff" || command == "spread") {
    const std::vector<std::string> arguments(argv + 2, argv + argc);
    return command == "diff" ? uftex::regress::diff_command(arguments) : uftex::regress::spread_command(arguments);
  }
  try {
    const auto options = parse(argc, argv);
    if (command == "checks") {
      std::vector<std::string> failed;
      std::stringstream        list(need(options, "in"));
      for (std::string input; std::getline(list, input, ',');) {
        const auto lines = uftex::regress::read_failed_checks(input);
        failed.insert(failed.end(), lines.begin(), lines.end());
      }
      if (!failed.empty()) {
        std::cerr << "uftex checks: check failed:";
        for (const std::string& line : failed) std::cerr << "\n  " << line;
        std::cerr << "\n";
        return 1;
      }
      uftex::ngspice::write_text(need(options, "out"), "every check passed\n");
      return 0;
    }
    if (command == "figures") {
      std::vector<std::string> inputs;
      std::stringstream        list(need(options, "in"));
      for (std::string input; std::getline(list, input, ',');)
        if (!input.empty()) inputs.push_back(input);
      const auto figures = uftex::regress::collect_figures(inputs, need(options, "run"));
      std::vector<std::string> comments;
      if (options.count("comment")) comments.push_back(options.at("comment"));
      uftex::ngspice::write_text(need(options, "out"), uftex::regress::write_figures(figures, comments));
      return 0;
    }
    if (command == "kit-report") {
      std::vector<std::string> corners;
      std::stringstream        list(need(options, "corners"));
      for (std::string corner; std::getline(list, corner, ',');) corners.push_back(corner);
      const auto data = uftex::kit::read_kit_run(need(options, "signoff"), corners);
      std::cout << uftex::kit::write_kit_report(data, need(options, "build") + "/reports", need(options, "run"));
      return 0;
    }

    const std::string config_path = need(options, "config");
    const uftex::config::Config config = uftex::config::load(config_path);
    const std::string build = options.count("build") ? options.at("build") : "build";
    const uftex::characterise::JobPaths paths{build, UFTEX_SOURCE_DIR "/spice"};

    if (command == "jobs") {
      std::cout << uftex::characterise::job_rules(config, config_path, build, need(options, "tool"));
    } else if (command == "resolve") {
      const std::string out = need(options, "out");
      std::filesystem::create_directories(std::filesystem::path(out).parent_path());
      std::ofstream(out) << "# Resolved from " << config_path << " by uftex resolve\n" << config.resolved_text << "\n";
    } else if (command == "stamp") {
      const std::string out = need(options, "out");
      if (uftex::config::write_stamp(out, uftex::config::stamp_text(config, need(options, "step"))))
        std::cout << "uftex stamp: " << out << " changed\n";
    } else if (command == "maxcap") {
      uftex::characterise::run_max_capacitance(config, need(options, "family"), need(options, "corner"), paths,
                                               need(options, "out"));
    } else if (command == "characterise") {
      uftex::characterise::run_characterise(config, need(options, "family"), need(options, "cell"),
                                            need(options, "corner"), temperature_of(need(options, "temp")),
                                            need(options, "maxcap"), paths, need(options, "out"));
    } else if (command == "liberty") {
      const std::string pending =
          options.count("pending") ? options.at("pending") : UFTEX_SOURCE_DIR "/signoff/pending";
      uftex::characterise::run_library(config, need(options, "corner"), temperature_of(need(options, "temp")),
                                       need(options, "char"), need(options, "derate"), pending, need(options, "out"));
    } else if (command == "kit-cell") {
      uftex::characterise::run_kit_cell(config, need(options, "cell"), need(options, "corner"), paths,
                                        need(options, "netlist"), need(options, "out"));
    } else if (command == "kit-liberty") {
      const std::string pending =
          options.count("pending") ? options.at("pending") : UFTEX_SOURCE_DIR "/signoff/pending";
      uftex::characterise::run_kit_library(config, need(options, "corner"), need(options, "char"), pending,
                                           need(options, "out"));
    } else if (command == "derate") {
      uftex::characterise::run_derate(config, build, need(options, "out"), need(options, "run"));
    } else if (command == "derate-report") {
      uftex::characterise::run_derate_report(config, need(options, "in"), need(options, "sta"), need(options, "out"));
    } else if (command == "device") {
      const auto& device = config.device(need(options, "device"));
      uftex::device::write_device_csv(
          uftex::device::sweep_device(config, device, need(options, "corner"), build, paths.templates),
          need(options, "out"));
    } else if (command == "device-report" || command == "device-check") {
      try {
        if (command == "device-check") {
          uftex::device::fit_device(config, uftex::device::read_device_csv(need(options, "in"), config.current_floor));
        } else {
          std::vector<std::vector<uftex::device::DevicePoint>> devices;
          for (const auto& device : config.devices)
            devices.push_back(uftex::device::read_device_csv(need(options, "in") + "/" + device.name + ".csv", config.current_floor));
          uftex::device::write_device_report(config, need(options, "corner"), devices, need(options, "out"),
                                             need(options, "run"));
        }
      } catch (const uftex::device::FitError& error) {
        std::cerr << "uftex " << command << ": value check failed: " << error.what() << "\n";
        return 1;
      }
    } else if (command == "tables") {
      std::vector<double> temperatures;
      if (options.count("temp")) temperatures.push_back(temperature_of(options.at("temp")));
      uftex::table::run_tables(config, config.device(need(options, "device")), need(options, "corner"), build,
                               paths.templates, need(options, "out"), temperatures);
    } else if (command == "table-check") {
      const auto summary = uftex::table::run_table_checks(config, config.device(need(options, "device")),
                                                          need(options, "corner"), build, paths.templates,
                                                          need(options, "in"));
      uftex::table::write_check_summary(summary, need(options, "out"));
      if (!uftex::table::check_passes(summary)) {
        std::cerr << "uftex table-check: " << uftex::table::check_failure(summary) << "\n";
        return 1;
      }
    } else if (command == "table-report") {
      uftex::table::write_check_report(need(options, "in"), need(options, "corner"), need(options, "run"),
                                       need(options, "out"), uftex::table::unchecked_temperatures(config));
    } else if (command == "solve") {
      solve(config, build, options);
    } else if (command == "study") {
      const std::string out    = need(options, "out");
      const std::string tables = options.count("tables") ? options.at("tables") : build + "/tables";
      const auto rows = uftex::solver::run_study(config, need(options, "family"), need(options, "corner"), tables);
      const std::string figures = std::filesystem::path(out).replace_extension(".figures.csv").string();
      uftex::ngspice::write_text(figures, uftex::solver::study_figures(rows, need(options, "run")));
      uftex::ngspice::write_text(out, uftex::solver::study_csv(rows));
    } else if (command == "study-report") {
      std::vector<std::string> inputs;
      std::stringstream        list(need(options, "in"));
      for (std::string path; std::getline(list, path, ',');) inputs.push_back(path);
      for (const std::string& plot :
           uftex::solver::write_study_report(inputs, need(options, "study"), need(options, "reports"), need(options, "run")))
        std::cout << plot << "\n";
    } else if (command == "gate" || command == "gate-report") {
      try {
        if (command == "gate") {
          uftex::solver::run_gate(config, need(options, "family"), need(options, "corner"), paths, need(options, "out"),
                                  flag_misses(options));
        } else {
          std::vector<std::string> inputs;
          std::stringstream        list(need(options, "in"));
          for (std::string input; std::getline(list, input, ',');) inputs.push_back(input);
          const std::string checks = (std::filesystem::path(need(options, "csv")).parent_path() /
                                      ("checks." + need(options, "corner") + ".txt")).string();
          uftex::solver::run_gate_report(config, need(options, "corner"), inputs, need(options, "csv"),
                                         need(options, "out"), need(options, "run"), checks, flag_misses(options));
        }
      } catch (const uftex::solver::GateError& error) {
        std::cerr << "uftex " << command << ": gate failed: " << error.what() << "\n";
        return 1;
      }
    } else if (command == "inversion" || command == "inversion-report") {
      try {
        if (command == "inversion") {
          uftex::solver::run_inversion(config, need(options, "family"), need(options, "corner"),
                                       need(options, "engine"), paths, need(options, "out"));
        } else {
          std::vector<std::string> inputs;
          std::stringstream        list(need(options, "in"));
          for (std::string input; std::getline(list, input, ',');) inputs.push_back(input);
          for (const std::string& plot :
               uftex::solver::run_inversion_report(config, inputs, need(options, "inversion"), need(options, "reports"),
                                                   need(options, "run"), flag_misses(options)))
            std::cout << plot << "\n";
        }
      } catch (const uftex::solver::InversionError& error) {
        std::cerr << "uftex " << command << ": inversion failed: " << error.what() << "\n";
        return 1;
      }
    } else if (command == "sta") {
      try {
        const uftex::sta::StaResult result = uftex::sta::run_sta(
            config, {need(options, "library"), need(options, "family"), need(options, "design"), need(options, "sdc"),
                     need(options, "out"), UFTEX_SOURCE_DIR "/sta"});
        const uftex::sta::TimedPath& longest = result.paths.front();
        std::cout << "uftex sta: " << result.library << " " << result.family << ":";
        for (const auto& [cell, count] : result.cells) std::cout << " " << count << " " << cell;
        std::cout << "; " << result.paths.size() << " paths, the first " << longest.start << " to " << longest.end
                  << " through " << longest.arcs.size() - 1 << " arcs, " << longest.delay() << " ns\n";
        for (const std::string& cell : result.kept_out)
          std::cout << "uftex sta: " << cell << " is kept out of the mapping: an input has no timing arc\n";
      } catch (const uftex::sta::StaError& error) {
        std::cerr << "uftex sta: step failed: " << error.what() << "\n";
        return 1;
      }
    } else if (command == "derate-check") {
      try {
        uftex::liberty::run_derate_check(config, build, options.count("sta") ? options.at("sta") : "sta", std::cout);
      } catch (const uftex::liberty::DerateCheckError& error) {
        std::cerr << "uftex derate-check: check failed: " << error.what() << "\n";
        return 1;
      }
    } else if (command == "paths-report") {
      std::vector<uftex::paths::PathResult> results;
      std::stringstream                     list(need(options, "in"));
      for (std::string input; std::getline(list, input, ',');)
        for (const auto& result : uftex::paths::read_results(input)) results.push_back(result);
      uftex::ngspice::write_text(need(options, "out"), uftex::paths::paths_report(results, need(options, "run")));
    } else if (command == "path-sim" || command == "path-gate") {
      namespace timed = uftex::paths;
      try {
        std::vector<timed::PathResult> results;
        bool                           step_failed = false;
        if (command == "path-sim") {
          timed::PathRun run;
          run.library     = need(options, "library");
          run.family      = need(options, "family");
          run.build       = build;
          run.netlist     = need(options, "netlist");
          run.path        = need(options, "path");
          run.constraints = need(options, "sdc");
          run.templates   = paths.templates;
          run.cache_dir   = build + "/cache";
          run.deck_copy   = std::filesystem::path(need(options, "out")).replace_extension(".sp").string();
          const std::string step = options.count("step-check") ? options.at("step-check") : "no";
          if (step != "yes" && step != "no") throw std::runtime_error("--step-check must be yes or no");
          run.step_check = step == "yes";
          results.push_back(timed::simulate_path(config, run));
          if (run.step_check) {
            const double change = std::abs(results[0].halved_delay - results[0].spice_delay) / results[0].spice_delay;
            std::printf("half step: %.6g ns against %.6g ns, change %.3g%%\n", results[0].halved_delay * 1e9,
                        results[0].spice_delay * 1e9, 100 * change);
            step_failed = !(change < 0.005);
          }
        } else {
          std::stringstream list(need(options, "in"));
          for (std::string input; std::getline(list, input, ',');)
            for (const auto& result : timed::read_results(input)) results.push_back(result);
        }

        std::string text = timed::result_header() + "\n";
        for (const auto& result : results) text += timed::result_line(result) + "\n";
        uftex::ngspice::write_text(need(options, "out"), text);
        const auto& worst = results.at(timed::worst_result(results));
        std::printf("%s %s %s: STA %.5g ns, ngspice %.5g ns, error %+.2f%% (vector %s)\n", worst.family.c_str(),
                    worst.library.c_str(), worst.path.c_str(), worst.sta_delay * 1e9, worst.spice_delay * 1e9,
                    100 * worst.error, worst.vector.c_str());
        if (step_failed) {
          std::cerr << "uftex " << command << ": half the step moves the path delay by 0.5% or more\n";
          return 1;
        }
        if (!timed::within_bound(worst.error)) {
          std::cerr << "uftex " << command << ": path error " << 100 * worst.error << "% of " << worst.family << " "
                    << worst.library << " exceeds " << 100 * timed::path_bound << "%\n";
          return 1;
        }
      } catch (const timed::PathError& error) {
        std::cerr << "uftex " << command << ": " << error.what() << "\n";
        return 1;
      }
    } else if (command == "verilog") {
      uftex::characterise::run_verilog(config, need(options, "char"), need(options, "out"));
    } else {
      std::cerr << usage;
      return 2;
    }
  } catch (const std::exception& error) {
    std::cerr << "uftex " << command << ": " << error.what() << "\n";
    return 1;
  }
  return 0;
}
