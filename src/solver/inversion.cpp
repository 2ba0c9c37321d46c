// ============================================================================
//  inversion.cpp  Temperature-inversion supply of every arc
// ============================================================================
#include "solver/inversion.hpp"

#include "char/bench.hpp"
#include "char/logic.hpp"
#include "liberty/header.hpp"
#include "ngspice/deck.hpp"
#include "regress/figures.hpp"
#include "solver/cell.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <tuple>

namespace uftex::solver {

namespace fs = std::filesystem;

namespace {

std::string format(const char* pattern, double value) {
  char buffer[48];
  std::snprintf(buffer, sizeof buffer, pattern, value);
  return buffer;
}

std::string number(double value) { return format("%.10g", value); }
std::string volts(double value) { return format("%.2f", value) + " V"; }
std::string picoseconds(double seconds) { return format("%+.2f", seconds * 1e12) + " ps"; }

bool opposite(double a, double b) { return (a < 0 && b > 0) || (a > 0 && b < 0); }

const char* const csv_header =
    "engine,cell,corner,arc,edge,kind,supply_v,cold_delay_ps,hot_delay_ps,difference_ps,slope_ps_per_v,low_v,high_v";

}  // namespace

// ----------------------------------------------------------------------------
//  Root search
// ----------------------------------------------------------------------------
RootSearch find_roots(const std::vector<double>& supplies, const Difference& difference, int steps) {
  if (supplies.size() < 2) throw InversionError("root search: fewer than two scan supplies");
  for (std::size_t k = 1; k < supplies.size(); ++k)
    if (!(supplies[k] > supplies[k - 1])) throw InversionError("root search: scan supplies do not rise");

  auto evaluate = [&](double supply) {
    const double value = difference(supply);
    if (!std::isfinite(value)) throw InversionError("D is not finite at " + number(supply) + " V");
    return value;
  };

  RootSearch search;
  search.supplies = supplies;
  for (double supply : supplies) search.values.push_back(evaluate(supply));
  const auto& v = search.supplies;
  const auto& d = search.values;
  const std::size_t last = v.size() - 1;

  for (std::size_t k = 0; k <= last; ++k) {
    // Exact zero on the scan
    if (d[k] == 0) {
      const std::size_t before = k == 0 ? 0 : k - 1, after = k == last ? last : k + 1;
      search.roots.push_back({v[k], v[k], v[k], (d[after] - d[before]) / (v[after] - v[before])});
      continue;
    }
    if (k == last || !opposite(d[k], d[k + 1])) continue;

    // Bisection of a sign change
    double low = v[k], high = v[k + 1], low_value = d[k];
    Root   root{0, 0, 0, (d[k + 1] - d[k]) / (v[k + 1] - v[k])};
    bool   exact = false;
    for (int step = 0; step < steps; ++step) {
      const double middle = 0.5 * (low + high);
      const double value  = evaluate(middle);
      if (value == 0) {
        low = high = middle;
        exact      = true;
        break;
      }
      if (opposite(value, low_value)) {
        high = middle;
      } else {
        low       = middle;
        low_value = value;
      }
    }
    root.low    = low;
    root.high   = high;
    root.supply = exact ? low : 0.5 * (low + high);
    search.roots.push_back(root);
  }
  return search;
}

std::string describe_roots(const RootSearch& search) {
  if (search.values.empty()) return "no scan";
  if (search.roots.empty())
    return "none in " + volts(search.supplies.front()) + " to " + volts(search.supplies.back()) + " (D " +
           picoseconds(search.values.front()) + " at " + volts(search.supplies.front()) + ", " +
           picoseconds(search.values.back()) + " at " + volts(search.supplies.back()) + ")";
  std::string text;
  for (const Root& root : search.roots)
    text += (text.empty() ? "" : ", ") + format("%.4f", root.supply) + " V (" + format("%+.1f", root.slope * 1e12) +
            " ps/V)";
  return text;
}

// ----------------------------------------------------------------------------
//  Arc results
// ----------------------------------------------------------------------------
ArcInversion invert_arc(const std::string& engine, const std::string& cell, const std::string& corner,
                        const std::string& arc, const std::string& edge, const std::vector<double>& supplies,
                        const std::function<ArcDelays(double supply)>& delays) {
  ArcInversion result{engine, cell, corner, arc, edge, {}, {}};
  auto difference = [&](double supply) {
    ArcDelays found;
    try {
      found = delays(supply);
    } catch (const std::exception& error) {
      throw InversionError(engine + " " + result.name() + " at " + number(supply) + " V: " + error.what());
    }
    if (!std::isfinite(found.cold) || !std::isfinite(found.hot) || !(found.cold > 0) || !(found.hot > 0))
      throw InversionError(engine + " " + result.name() + " at " + number(supply) + " V: delay " +
                           number(found.cold) + " s cold, " + number(found.hot) + " s hot");
    result.delays[supply] = found;
    return found.hot - found.cold;
  };
  try {
    result.search = find_roots(supplies, difference);
  } catch (const InversionError& error) {
    const std::string text = error.what();
    if (text.rfind(engine + " " + result.name(), 0) == 0) throw;
    throw InversionError(engine + " " + result.name() + ": " + text);
  }
  return result;
}

std::string inversion_csv(const std::vector<ArcInversion>& arcs) {
  std::ostringstream text;
  text << csv_header << "\n";
  for (const ArcInversion& arc : arcs) {
    const std::string head = arc.engine + "," + arc.cell + "," + arc.corner + "," + arc.arc + "," + arc.edge + ",";
    const std::set<double> scan(arc.search.supplies.begin(), arc.search.supplies.end());
    for (const auto& [supply, delays] : arc.delays)
      text << head << (scan.count(supply) ? "scan" : "bisect") << "," << number(supply) << ","
           << number(delays.cold * 1e12) << "," << number(delays.hot * 1e12) << ","
           << number((delays.hot - delays.cold) * 1e12) << ",,,\n";
    for (const Root& root : arc.search.roots)
      text << head << "root," << number(root.supply) << ",,,," << number(root.slope * 1e12) << ","
           << number(root.low) << "," << number(root.high) << "\n";
  }
  return text.str();
}

std::vector<ArcInversion> read_inversion_csv(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw InversionError("cannot read the inversion result " + path);
  std::string line;
  if (!std::getline(file, line) || line != csv_header) throw InversionError(path + ": not an inversion CSV (header)");

  std::vector<ArcInversion> arcs;
  for (int line_number = 2; std::getline(file, line); ++line_number) {
    const std::string        where = path + ":" + std::to_string(line_number);
    std::vector<std::string> fields;
    std::stringstream        stream(line);
    for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.emplace_back();
    if (fields.size() != 13) throw InversionError(where + ": " + std::to_string(fields.size()) + " fields, expected 13");
    for (std::size_t k = 0; k < 7; ++k)
      if (fields[k].empty()) throw InversionError(where + ": empty field " + std::to_string(k + 1));
    if (fields[0] != "solver" && fields[0] != "ngspice") throw InversionError(where + ": engine " + fields[0]);
    if (fields[4] != "rise" && fields[4] != "fall") throw InversionError(where + ": edge must be rise or fall");

    auto value = [&](std::size_t column) {
      const std::string& field = fields[column];
      char*              end   = nullptr;
      const double       parsed = std::strtod(field.c_str(), &end);
      if (field.empty() || end != field.c_str() + field.size() || !std::isfinite(parsed))
        throw InversionError(where + ": field " + std::to_string(column + 1) + " '" + field + "' is not a number");
      return parsed;
    };

    if (arcs.empty() || arcs.back().engine != fields[0] || arcs.back().cell != fields[1] ||
        arcs.back().corner != fields[2] || arcs.back().arc != fields[3] || arcs.back().edge != fields[4])
      arcs.push_back({fields[0], fields[1], fields[2], fields[3], fields[4], {}, {}});
    ArcInversion& arc    = arcs.back();
    const double  supply = value(6);
    if (fields[5] == "scan" || fields[5] == "bisect") {
      if (arc.delays.count(supply)) throw InversionError(where + ": " + number(supply) + " V again");
      arc.delays[supply] = {value(7) * 1e-12, value(8) * 1e-12};
      if (fields[5] == "scan") arc.search.supplies.push_back(supply);
    } else if (fields[5] == "root") {
      arc.search.roots.push_back({supply, value(11), value(12), value(10) * 1e-12});
    } else {
      throw InversionError(where + ": kind '" + fields[5] + "' is neither scan, bisect nor root");
    }
  }
  if (arcs.empty()) throw InversionError(path + ": no row");

  for (ArcInversion& arc : arcs) {
    std::sort(arc.search.supplies.begin(), arc.search.supplies.end());
    for (double supply : arc.search.supplies) {
      const ArcDelays& delays = arc.delays.at(supply);
      arc.search.values.push_back(delays.hot - delays.cold);
    }
  }
  return arcs;
}

// ----------------------------------------------------------------------------
//  Gates
// ----------------------------------------------------------------------------
ArcComparison compare_arc(const ArcInversion& solver, const ArcInversion& ngspice,
                          const std::vector<double>& supplies, const Bounds& bounds) {
  ArcComparison result{solver.cell, solver.corner, solver.arc, solver.edge, 0, 0, {}, {}, {}};
  const std::string name = result.name();

  // Root count
  const std::size_t solver_roots = solver.search.roots.size(), ngspice_roots = ngspice.search.roots.size();
  if (solver_roots != ngspice_roots)
    result.misses.push_back(name + ": the solver finds " + std::to_string(solver_roots) + " roots (" +
                            describe_roots(solver.search) + "), ngspice " + std::to_string(ngspice_roots) + " (" +
                            describe_roots(ngspice.search) + ")");

  // D at every scan supply
  for (double supply : supplies) {
    auto in_solver = solver.delays.find(supply), in_ngspice = ngspice.delays.find(supply);
    if (in_solver == solver.delays.end() || in_ngspice == ngspice.delays.end()) {
      result.misses.push_back(name + ": no " + (in_solver == solver.delays.end() ? "solver" : "ngspice") +
                              " result at " + volts(supply));
      continue;
    }
    const double error = (in_solver->second.hot - in_solver->second.cold) -
                         (in_ngspice->second.hot - in_ngspice->second.cold);
    if (result.worst_supply == 0 || std::abs(error) > std::abs(result.worst_difference)) {
      result.worst_difference = error;
      result.worst_supply     = supply;
    }
    if (!(std::abs(error) <= bounds.difference))
      result.misses.push_back(name + ": D of the solver " + picoseconds(in_solver->second.hot - in_solver->second.cold) +
                              ", of ngspice " + picoseconds(in_ngspice->second.hot - in_ngspice->second.cold) +
                              " at " + volts(supply) + ", error " + picoseconds(error) + " against the bound of " +
                              format("%.2f", bounds.difference * 1e12) + " ps");
  }

  // Roots, in supply order, when the counts agree
  if (solver_roots == ngspice_roots) {
    for (std::size_t k = 0; k < ngspice_roots; ++k) {
      const Root&  reference = ngspice.search.roots[k];
      const Root&  found     = solver.search.roots[k];
      const double error     = found.supply - reference.supply;
      result.root_errors.push_back(error);
      const std::string root_text = "ngspice root " + format("%.4f", reference.supply) + " V (" +
                                    format("%+.1f", reference.slope * 1e12) + " ps/V), solver " +
                                    format("%.4f", found.supply) + " V";
      if (!(std::abs(reference.slope) >= bounds.steep)) {
        result.shallow.push_back(name + ": " + root_text + ", slope below " + format("%.0f", bounds.steep * 1e12) +
                                 " ps/V");
        continue;
      }
      if (!(std::abs(error) <= bounds.root))
        result.misses.push_back(name + ": " + root_text + ", error " + format("%+.1f", error * 1e3) +
                                " mV against the bound of " + format("%.1f", bounds.root * 1e3) + " mV");
    }
  }
  return result;
}

std::vector<ArcComparison> compare_all(const std::vector<ArcInversion>& arcs, const std::vector<double>& supplies,
                                       const std::vector<std::string>& cells, const Bounds& bounds) {
  using Key = std::tuple<std::string, std::string, std::string, std::string>;
  std::map<Key, const ArcInversion*> solver, ngspice;
  for (const ArcInversion& arc : arcs) {
    auto& side = arc.engine == "solver" ? solver : ngspice;
    const Key key{arc.corner, arc.cell, arc.arc, arc.edge};
    if (side.count(key)) throw InversionError("inversion: " + arc.engine + " " + arc.name() + " appears twice");
    side[key] = &arc;
  }

  std::set<Key> keys;
  for (const auto& [key, arc] : solver) keys.insert(key);
  for (const auto& [key, arc] : ngspice) keys.insert(key);

  std::vector<ArcComparison> result;
  for (const Key& key : keys) {
    const auto in_solver = solver.find(key), in_ngspice = ngspice.find(key);
    if (in_solver == solver.end() || in_ngspice == ngspice.end()) {
      ArcComparison missing{std::get<1>(key), std::get<0>(key), std::get<2>(key), std::get<3>(key), 0, 0, {}, {}, {}};
      missing.misses.push_back(missing.name() + ": no " + (in_solver == solver.end() ? "solver" : "ngspice") +
                               " result");
      result.push_back(missing);
      continue;
    }
    result.push_back(compare_arc(*in_solver->second, *in_ngspice->second, supplies, bounds));
  }
  for (const std::string& cell : cells)
    if (std::none_of(keys.begin(), keys.end(), [&](const Key& key) { return std::get<1>(key) == cell; })) {
      ArcComparison missing{cell, "", "", "", 0, 0, {}, {}, {}};
      missing.misses.push_back(cell + ": no arc from either engine");
      result.push_back(missing);
    }
  return result;
}

// ----------------------------------------------------------------------------
//  Runs
// ----------------------------------------------------------------------------
void run_inversion(const config::Config& config, const std::string& family_name, const std::string& corner,
                   const std::string& engine, const characterise::JobPaths& paths, const std::string& output) {
  const auto started = std::chrono::steady_clock::now();
  if (engine != "solver" && engine != "ngspice") throw InversionError("inversion: no engine \"" + engine + "\"");
  if (config.qualified.size() < 2) throw InversionError("inversion: fewer than two qualified temperatures");
  const config::Family&    family = config.family(family_name);
  const liberty::KitHeader header = liberty::read_corner_header(config.pdk_root, corner);
  const std::string        name   = "inversion " + engine + " " + family_name + " " + corner;
  const double cold = *std::min_element(config.qualified.begin(), config.qualified.end());
  const double hot  = *std::max_element(config.qualified.begin(), config.qualified.end());
  const double slew = config.reference_slew * header.time_scale();
  const double load = config.reference_load * header.capacitance_scale();
  const characterise::Thresholds thresholds = thresholds_of(header);

  std::vector<ArcInversion> results;
  std::vector<std::string>  failures;
  auto each_arc = [&](const std::string& cell, const std::string& output, const std::vector<characterise::Arc>& arcs,
                      const std::function<ArcDelays(const characterise::Arc&, bool, double)>& delays) {
    for (const characterise::Arc& arc : arcs)
      for (bool output_rises : {true, false}) {
        const std::string arc_name = arc.related_pin + "->" + output;
        try {
          results.push_back(invert_arc(engine, cell, corner, arc_name, output_rises ? "rise" : "fall",
                                       config.study_supplies,
                                       [&](double supply) { return delays(arc, output_rises, supply); }));
          std::cout << engine << " " << results.back().name() << ": " << describe_roots(results.back().search)
                    << "\n";
        } catch (const std::exception& error) {
          failures.push_back(error.what());
        }
      }
  };

  double solver_seconds = 0;
  int    analyses = 0, cache_hits = 0;
  double analysis_seconds = 0;
  if (engine == "solver") {
    std::vector<CellNetlist> netlists;
    std::set<std::string>    devices;
    for (const std::string& cell : family.cells) {
      netlists.push_back(read_cell(config.cell_dir + "/" + cell + ".sp", cell, config.devices));
      for (const std::string& device : devices_of(netlists.back())) devices.insert(device);
    }
    const std::vector<std::string> device_list(devices.begin(), devices.end());
    const DeviceTables cold_tables = load_tables(config, paths.build + "/tables", corner, device_list, cold);
    const DeviceTables hot_tables  = load_tables(config, paths.build + "/tables", corner, device_list, hot);

    for (const CellNetlist& netlist : netlists) {
      const CellSolver cold_cell(netlist, cold_tables, thresholds), hot_cell(netlist, hot_tables, thresholds);
      std::vector<characterise::Arc> arcs;
      try {
        arcs = characterise::find_arcs(cold_cell.truth_table(config.supply_nominal, cold));
      } catch (const std::exception& error) {
        failures.push_back(engine + " " + netlist.name + ": truth table: " + error.what());
        continue;
      }
      const auto solver_started = std::chrono::steady_clock::now();
      each_arc(netlist.name, netlist.output, arcs, [&](const characterise::Arc& arc, bool output_rises, double supply) {
        ArcDelays delays;
        delays.cold = cold_cell.arc_edge(arc, output_rises, {slew, load, supply, cold}).delay;
        delays.hot  = hot_cell.arc_edge(arc, output_rises, {slew, load, supply, hot}).delay;
        return delays;
      });
      solver_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - solver_started).count();
    }
  } else {
    characterise::Bench bench = characterise::make_bench(config, family, corner, header, paths);
    for (std::size_t c = 0; c < bench.cells().size(); ++c) {
      const std::string cell = bench.cells()[c].name;
      std::vector<characterise::Arc> arcs;
      try {
        arcs = characterise::find_arcs(characterise::truth_table(bench, c, {cold, config.supply_nominal}));
      } catch (const std::exception& error) {
        failures.push_back(engine + " " + cell + ": truth table: " + error.what());
        continue;
      }

      // The window of each side state and temperature starts from its last edge, and the bench
      // doubles it until the output settles
      std::map<std::tuple<int, bool, std::size_t, double>, double> scales;
      each_arc(cell, bench.cells()[c].output, arcs, [&](const characterise::Arc& arc, bool output_rises, double supply) {
        ArcDelays delays;
        for (double temperature : {cold, hot}) {
          double slowest = 0;
          for (std::size_t s = 0; s < arc.states.size(); ++s) {
            const bool input_rises = arc.states[s].output_rises_with_input == output_rises;
            double&    scale       = scales.try_emplace({arc.input_index, output_rises, s, temperature}, 1e-9)
                                  .first->second;
            const characterise::EdgeResult edge =
                bench.edge(c, arc.input_index, arc.states[s].side_state, slew, load, {temperature, supply},
                           input_rises, scale);
            if (edge.output_rises != output_rises)
              throw InversionError("ngspice moves the output the other way with side state " +
                                   std::to_string(arc.states[s].side_state));
            scale   = std::max(edge.delay, 1e-12) + 1.5 * edge.transition;
            slowest = std::max(slowest, edge.delay);
          }
          (temperature == cold ? delays.cold : delays.hot) = slowest;
        }
        return delays;
      });
    }
    analyses         = bench.simulations;
    cache_hits       = bench.cache_hits;
    analysis_seconds = bench.simulation_seconds;
  }

  ngspice::write_text(output, inversion_csv(results));
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::ostringstream summary;
  summary << "job " << name << ": " << results.size() << " arcs, " << format("%.1f", wall) << " s wall";
  if (engine == "solver") summary << ", " << format("%.2f", solver_seconds) << " s in the solver";
  else
    summary << ", " << analyses << " ngspice analyses, " << cache_hits << " cache hits, "
            << format("%.1f", analysis_seconds) << " s in ngspice analyses";
  summary << "\n";
  std::cout << summary.str();
  ngspice::write_text(output.substr(0, output.rfind('.')) + ".timing", summary.str());

  if (!failures.empty()) {
    std::string message = name + ": " + std::to_string(failures.size()) + " arcs could not run:";
    for (const std::string& failure : failures) message += "\n  " + failure;
    throw InversionError(message);
  }
}

// ----------------------------------------------------------------------------
//  Report
// ----------------------------------------------------------------------------
namespace {

std::string roots_cell(const RootSearch& search) {
  if (search.roots.empty()) return "none";
  std::string text;
  for (const Root& root : search.roots) text += (text.empty() ? "" : ", ") + format("%.4f", root.supply);
  return text;
}

std::string slopes_cell(const RootSearch& search) {
  if (search.roots.empty()) return "-";
  std::string text;
  for (const Root& root : search.roots) text += (text.empty() ? "" : ", ") + format("%+.1f", root.slope * 1e12);
  return text;
}

std::string end_value(const RootSearch& search, bool last) {
  if (search.values.empty()) return "-";
  return format("%+.2f", (last ? search.values.back() : search.values.front()) * 1e12);
}

}  // namespace

std::string write_inversion_report(const std::vector<ArcInversion>& arcs,
                                   const std::vector<ArcComparison>& comparisons,
                                   const std::vector<double>& supplies, const std::string& run,
                                   const Bounds& bounds) {
  using Key = std::tuple<std::string, std::string, std::string, std::string, std::string>;
  std::map<Key, const ArcInversion*> found;
  for (const ArcInversion& arc : arcs) found[Key{arc.engine, arc.corner, arc.cell, arc.arc, arc.edge}] = &arc;
  auto of = [&](const std::string& engine, const ArcComparison& c) -> const ArcInversion* {
    const auto at = found.find(Key{engine, c.corner, c.cell, c.arc, c.edge});
    return at == found.end() ? nullptr : at->second;
  };

  const std::string range = volts(supplies.front()) + " to " + volts(supplies.back());
  std::ostringstream text;
  text << "# Temperature-inversion supply\n\n";
  text << "Written by uftex from run " << run << ". D is the delay at the hot end of the qualified range less "
          "that at the cold end, at the reference condition, of the slowest sensitising side state of each arc "
          "and output edge. It is taken at every study supply from " << range << " in "
       << format("%.0f", 1e3 * (supplies.size() > 1 ? supplies[1] - supplies[0] : 0)) << " mV steps, and each "
          "sign change is refined by " << bisection_steps << " bisection steps, by the table-model solver and by "
          "direct ngspice transients of the characterisation bench. The slope dD/dV is the secant of the ngspice "
          "D over the scan interval that holds the root. The gates are the same number of roots on every arc, D "
          "within " << format("%.2f", bounds.difference * 1e12) << " ps of ngspice at every study supply, and "
          "each ngspice root with |dD/dV| of at least " << format("%.0f", bounds.steep * 1e12) << " ps/V matched "
          "within " << format("%.1f", bounds.root * 1e3) << " mV.\n\n";

  text << "## 1. Arcs\n\n";
  text << "Every arc and output edge is given in the following table. Supplies are in volts and D in "
          "picoseconds, and the error is the solver's value less that of ngspice.\n\n";
  text << "| Cell | Arc | Edge | Solver root | ngspice root | Root error (mV) | dD/dV (ps/V) | D at "
       << volts(supplies.front()) << ", solver / ngspice | D at " << volts(supplies.back())
       << ", solver / ngspice | Worst D error (ps) | Gates |\n";
  text << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  int missed = 0;
  for (const ArcComparison& c : comparisons) {
    if (c.arc.empty()) continue;
    const ArcInversion* solver  = of("solver", c);
    const ArcInversion* ngspice = of("ngspice", c);
    std::string errors;
    for (double error : c.root_errors) errors += (errors.empty() ? "" : ", ") + format("%+.2f", error * 1e3);
    if (errors.empty()) errors = "-";
    text << "| " << c.cell << " | " << c.arc << " | " << c.edge << " | "
         << (solver ? roots_cell(solver->search) : "no result") << " | "
         << (ngspice ? roots_cell(ngspice->search) : "no result") << " | " << errors << " | "
         << (ngspice ? slopes_cell(ngspice->search) : "-") << " | "
         << (solver ? end_value(solver->search, false) : "-") << " / "
         << (ngspice ? end_value(ngspice->search, false) : "-") << " | "
         << (solver ? end_value(solver->search, true) : "-") << " / "
         << (ngspice ? end_value(ngspice->search, true) : "-") << " | " << format("%+.3f", c.worst_difference * 1e12)
         << (c.worst_supply > 0 ? " at " + volts(c.worst_supply) : "") << " | "
         << (c.misses.empty() ? (c.shallow.empty() ? "pass" : "pass, shallow root") : "MISS") << " |\n";
    if (!c.misses.empty()) ++missed;
  }

  // Cell summaries
  text << "\n## 2. Cells\n\n";
  text << "Each cell's arcs with their ngspice inversion supplies, and the arcs that have none, are named "
          "below.\n\n";
  std::vector<std::pair<std::string, std::string>> cells;   // corner, cell
  for (const ArcComparison& c : comparisons)
    if (std::find(cells.begin(), cells.end(), std::make_pair(c.corner, c.cell)) == cells.end())
      cells.emplace_back(c.corner, c.cell);
  for (const auto& [corner, cell] : cells) {
    std::string inverting, none;
    for (const ArcComparison& c : comparisons) {
      if (c.cell != cell || c.corner != corner || c.arc.empty()) continue;
      const ArcInversion* ngspice = of("ngspice", c);
      const ArcInversion* solver  = of("solver", c);
      const std::string   label   = c.arc + " " + c.edge;
      if (!ngspice || !solver) {
        none += (none.empty() ? "" : ", ") + label + " (no result)";
      } else if (ngspice->search.roots.empty()) {
        none += (none.empty() ? "" : ", ") + label;
      } else {
        std::string at;
        for (const Root& root : ngspice->search.roots) at += (at.empty() ? "" : " and ") + format("%.3f", root.supply) + " V";
        inverting += (inverting.empty() ? "" : ", ") + label + " at " + at + " (solver " + roots_cell(solver->search) +
                     " V)";
      }
    }
    text << "- " << cell << " (" << corner << "): " << (inverting.empty() ? "no arc inverts" : "inverts on " + inverting)
         << "; " << (none.empty() ? "every arc inverts" : "none in " + range + " on " + none) << ".\n";
  }

  // Gate lines
  std::vector<std::string> misses, shallow;
  for (const ArcComparison& c : comparisons) {
    misses.insert(misses.end(), c.misses.begin(), c.misses.end());
    shallow.insert(shallow.end(), c.shallow.begin(), c.shallow.end());
  }
  text << "\n## 3. Gates\n\n";
  if (misses.empty()) text << "Every arc passes the three gates.\n";
  else {
    text << "The gates are missed on " << missed << " arcs, so the step fails:\n\n";
    for (const std::string& miss : misses) text << "- " << miss << "\n";
  }
  if (!shallow.empty()) {
    text << "\nThe following roots are shallower than the voltage gate judges, so their position is not "
            "resolved:\n\n";
    for (const std::string& line : shallow) text << "- " << line << "\n";
  }
  text << "\nEach cell's D against supply from both engines is drawn in inversion.CELL.png beside this report.\n";
  return text.str();
}

std::vector<std::string> run_inversion_report(const config::Config& config, const std::vector<std::string>& inputs,
                                              const std::string& inversion_dir, const std::string& report_dir,
                                              const std::string& run, bool flag_misses) {
  if (inputs.empty()) throw InversionError("inversion report: no input");
  std::vector<ArcInversion> arcs;
  for (const std::string& input : inputs) {
    std::vector<ArcInversion> part = read_inversion_csv(input);
    arcs.insert(arcs.end(), part.begin(), part.end());
  }
  std::vector<std::string> cells;
  for (const config::Family& family : config.families) cells.insert(cells.end(), family.cells.begin(), family.cells.end());
  const std::vector<ArcComparison> comparisons = compare_all(arcs, config.study_supplies, cells);

  fs::create_directories(inversion_dir);
  fs::create_directories(report_dir);
  const std::string merged = inversion_dir + "/inversion.csv";
  ngspice::write_text(merged, inversion_csv(arcs));
  ngspice::write_text(report_dir + "/inversion.md", write_inversion_report(arcs, comparisons, config.study_supplies, run));

  // D against supply, one panel per arc and edge, both engines
  std::vector<std::string> plots;
  for (const std::string& cell : cells) {
    std::vector<const ArcComparison*> panels;
    for (const ArcComparison& c : comparisons)
      if (c.cell == cell && !c.arc.empty()) panels.push_back(&c);
    if (panels.empty()) continue;
    std::ostringstream plot;
    plot << "# Written by uftex inversion-report from run " << run << "\n";
    plot << "set terminal pngcairo size 900," << 320 * panels.size() << "\n";
    plot << "set output '" << report_dir << "/inversion." << cell << ".png'\n";
    plot << "set multiplot layout " << panels.size() << ",1\n";
    plot << "set termoption noenhanced\nset datafile separator ','\n";
    plot << "set xlabel 'Supply (V)'\nset ylabel 'D (ps)'\nset key bottom right\nset grid\n";
    plot << "set xrange [" << number(config.study_supplies.front() - 0.02) << ":"
         << number(config.study_supplies.back() + 0.02) << "]\n";
    for (const ArcComparison* c : panels) {
      auto filter = [&](const char* engine) {
        return "'" + merged + "' using (strcol(1) eq '" + engine + "' && strcol(2) eq '" + cell +
               "' && strcol(3) eq '" + c->corner + "' && strcol(4) eq '" + c->arc + "' && strcol(5) eq '" + c->edge +
               "' && strcol(6) ne 'root' ? $7 : NaN):10";
      };
      plot << "set title '" << cell << " " << c->arc << " " << c->edge << " (" << c->corner
           << "), D = delay(hot) - delay(cold)'\n";
      plot << "plot " << filter("ngspice") << " with linespoints pt 7 ps 0.6 lc rgb 'dark-red' title 'ngspice', "
           << filter("solver") << " with linespoints pt 6 ps 0.9 lc rgb 'dark-blue' title 'solver', 0 with lines "
           << "lc rgb 'gray' notitle\n";
    }
    plot << "unset multiplot\n";
    const std::string path = inversion_dir + "/inversion." + cell + ".gp";
    ngspice::write_text(path, plot.str());
    plots.push_back(path);
  }

  // Comparison figures and the misses
  std::vector<regress::Figure> figures;
  std::vector<std::string>     misses;
  for (const ArcComparison& c : comparisons) {
    misses.insert(misses.end(), c.misses.begin(), c.misses.end());
    if (c.arc.empty()) continue;
    const std::string prefix = "inversion/" + c.cell + "/" + c.arc + "/" + c.edge + "/";
    figures.push_back(regress::numeric_figure(prefix + "worst_difference", c.corner, c.worst_difference * 1e9, "ns",
                                              std::nullopt, false, run));
    figures.back().flagged = !c.misses.empty();
    for (std::size_t i = 0; i < c.root_errors.size(); ++i)
      figures.push_back(regress::numeric_figure(prefix + "root_error" + std::to_string(i + 1), c.corner,
                                                c.root_errors[i], "V", std::nullopt, false, run));
  }
  ngspice::write_text(inversion_dir + "/comparison.figures.csv", regress::write_figures(figures));
  std::string lines;
  for (const std::string& miss : misses) lines += "inversion gate: " + miss + "\n";
  ngspice::write_text(inversion_dir + "/checks.txt", lines);
  if (!misses.empty() && flag_misses) {
    std::cerr << "inversion gates: " << misses.size() << " misses, flagged in a diff run:\n" << lines;
  } else if (!misses.empty()) {
    std::string message = "inversion gates: " + std::to_string(misses.size()) + " misses:";
    for (const std::string& miss : misses) message += "\n  " + miss;
    throw InversionError(message);
  }
  return plots;
}

}  // namespace uftex::solver
