// ============================================================================
//  study.cpp  Solver delay and slew over supply and temperature
// ============================================================================
#include "solver/study.hpp"

#include "liberty/header.hpp"
#include "ngspice/deck.hpp"
#include "regress/figures.hpp"
#include "solver/netlist.hpp"
#include "table/sweep.hpp"
#include "report/format.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace uftex::solver {

using report::fixed;

namespace fs = std::filesystem;

namespace {

std::string number(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

const char* const csv_header = "cell,corner,arc,edge,state,supply_v,temperature_c,delay_ns,slew_ns,extrapolated";

}  // namespace

// ----------------------------------------------------------------------------
//  Runs
// ----------------------------------------------------------------------------
std::vector<double> study_temperatures(const config::Config& config) {
  std::vector<double> temperatures = config.qualified;
  temperatures.insert(temperatures.end(), config.probe.begin(), config.probe.end());
  std::sort(temperatures.begin(), temperatures.end());
  temperatures.erase(std::unique(temperatures.begin(), temperatures.end()), temperatures.end());
  return temperatures;
}

std::vector<StudyRow> study_rows(const std::string& corner, const std::string& cell, const ArcTiming& timing,
                                 const Point& point, bool extrapolated) {
  if (timing.states.size() != timing.results.size() || timing.results.empty())
    throw StudyError("cell " + cell + " arc " + timing.arc + ": " + std::to_string(timing.states.size()) +
                     " side states for " + std::to_string(timing.results.size()) + " results");
  StudyRow row;
  row.cell         = cell;
  row.corner       = corner;
  row.arc          = timing.arc;
  row.edge         = timing.output_rises ? "rise" : "fall";
  row.supply       = point.supply;
  row.temperature  = point.temperature;
  row.extrapolated = extrapolated;

  std::vector<StudyRow> rows;
  for (std::size_t k = 0; k < timing.results.size(); ++k) {
    row.state = timing.states[k];
    row.delay = timing.results[k].delay;
    row.slew  = timing.results[k].transition;
    rows.push_back(row);
  }
  row.state = slowest_state;
  row.delay = timing.delay;
  row.slew  = timing.transition;
  rows.push_back(row);
  return rows;
}

std::vector<StudyRow> study_cell(const CellSolver& solver, const std::string& corner,
                                 const std::vector<double>& supplies, const Point& reference, bool extrapolated) {
  std::vector<StudyRow> rows;
  for (double supply : supplies) {
    Point point  = reference;
    point.supply = supply;
    for (const ArcTiming& timing : solver.arcs(point)) {
      const std::vector<StudyRow> found = study_rows(corner, solver.netlist().name, timing, point, extrapolated);
      rows.insert(rows.end(), found.begin(), found.end());
    }
  }
  return rows;
}

std::vector<StudyRow> run_study(const config::Config& config, const std::string& family_name,
                                const std::string& corner, const std::string& tables_dir) {
  if (!config.study_enabled) throw StudyError("study: study.enabled is false in " + config.source_path);
  if (config.study_supplies.empty()) throw StudyError("study: no study supply");
  const config::Family&    family = config.family(family_name);
  const liberty::KitHeader header = liberty::read_corner_header(config.pdk_root, corner);

  std::vector<CellNetlist> netlists;
  std::set<std::string>    devices;
  for (const std::string& cell : family.cells) {
    netlists.push_back(read_cell(config.cell_dir + "/" + cell + ".sp", cell, config.devices));
    for (const std::string& device : devices_of(netlists.back())) devices.insert(device);
  }

  Point reference;
  reference.slew = config.reference_slew * header.time_scale();
  reference.load = config.reference_load * header.capacitance_scale();

  std::vector<StudyRow> rows;
  for (double temperature : study_temperatures(config)) {
    const auto   start  = std::chrono::steady_clock::now();
    const DeviceTables tables =
        load_tables(config, tables_dir, corner, {devices.begin(), devices.end()}, temperature);
    reference.temperature = temperature;
    const bool extrapolated = table::outside_qualified(config, temperature);
    std::size_t before = rows.size();
    for (const CellNetlist& netlist : netlists) {
      const CellSolver solver(netlist, tables, thresholds_of(header));
      const std::vector<StudyRow> found = study_cell(solver, corner, config.study_supplies, reference, extrapolated);
      rows.insert(rows.end(), found.begin(), found.end());
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "study " << family_name << " " << corner << " T=" << number(temperature) << ": "
              << rows.size() - before << " rows in " << fixed(seconds, 2) << " s, tables included\n";
  }
  return rows;
}

// ----------------------------------------------------------------------------
//  CSV and figures
// ----------------------------------------------------------------------------
std::string study_csv(const std::vector<StudyRow>& rows) {
  std::ostringstream text;
  text << csv_header << "\n";
  for (const StudyRow& row : rows)
    text << row.cell << "," << row.corner << "," << row.arc << "," << row.edge << "," << row.state << ","
         << number(row.supply) << "," << number(row.temperature) << "," << number(row.delay * 1e9) << ","
         << number(row.slew * 1e9) << "," << (row.extrapolated ? "yes" : "no") << "\n";
  return text.str();
}

std::vector<StudyRow> read_study_csv(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw StudyError("cannot read " + path);
  std::string line;
  if (!std::getline(file, line) || line != csv_header) throw StudyError(path + ": not a study CSV (header)");

  std::vector<StudyRow> rows;
  for (int number_of_line = 2; std::getline(file, line); ++number_of_line) {
    const std::string where = path + " line " + std::to_string(number_of_line);
    std::vector<std::string> fields;
    std::stringstream        stream(line);
    for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.push_back("");
    if (fields.size() != 10) throw StudyError(where + ": " + std::to_string(fields.size()) + " fields, expected 10");
    for (std::size_t k = 0; k < 5; ++k)
      if (fields[k].empty()) throw StudyError(where + ": empty field " + std::to_string(k + 1));

    auto value = [&](const std::string& field, const char* what) {
      std::size_t used = 0;
      double      parsed = NAN;
      try {
        parsed = std::stod(field, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used == 0 || used != field.size() || !std::isfinite(parsed))
        throw StudyError(where + ": " + what + " \"" + field + "\" is not a number");
      return parsed;
    };
    StudyRow row;
    row.cell        = fields[0];
    row.corner      = fields[1];
    row.arc         = fields[2];
    row.edge        = fields[3];
    row.state       = fields[4];
    row.supply      = value(fields[5], "supply");
    row.temperature = value(fields[6], "temperature");
    row.delay       = value(fields[7], "delay") * 1e-9;
    row.slew        = value(fields[8], "slew") * 1e-9;
    if (row.edge != "rise" && row.edge != "fall") throw StudyError(where + ": edge must be rise or fall");
    if (fields[9] != "yes" && fields[9] != "no") throw StudyError(where + ": extrapolated must be yes or no");
    row.extrapolated = fields[9] == "yes";
    rows.push_back(row);
  }
  if (rows.empty()) throw StudyError(path + ": no rows");
  return rows;
}

std::string study_figures(const std::vector<StudyRow>& rows, const std::string& run) {
  std::vector<regress::Figure> figures;
  for (const StudyRow& row : rows) {
    if (row.state != slowest_state) continue;
    const std::string prefix = "study/" + row.cell + "/" + fixed(row.supply, 2) + "V/T=" + number(row.temperature) +
                               "/" + row.arc + "/" + row.edge + "/";
    figures.push_back(regress::numeric_figure(prefix + "delay", row.corner, row.delay * 1e9, "ns", row.temperature,
                                              row.extrapolated, run));
    figures.push_back(regress::numeric_figure(prefix + "slew", row.corner, row.slew * 1e9, "ns", row.temperature,
                                              row.extrapolated, run));
  }
  return regress::write_figures(figures);
}

// ----------------------------------------------------------------------------
//  Report
// ----------------------------------------------------------------------------
std::vector<double> report_supplies(std::vector<double> supplies) {
  std::sort(supplies.begin(), supplies.end());
  supplies.erase(std::unique(supplies.begin(), supplies.end()), supplies.end());
  if (supplies.empty()) throw StudyError("study report: no supply");
  std::vector<double> picked;
  const std::size_t   last = supplies.size() - 1;
  for (std::size_t k = 0; k < 4; ++k) {
    const double supply = supplies[static_cast<std::size_t>(std::lround(k * last / 3.0))];
    if (picked.empty() || picked.back() != supply) picked.push_back(supply);
  }
  return picked;
}

namespace {

using Key = std::tuple<std::string, std::string, std::string, std::string>;   // corner, cell, arc, edge

struct Curve {
  std::map<double, std::map<double, double>> delay;   // [supply][temperature], s
  std::map<double, bool>                      extrapolated;
};

std::string picoseconds(double seconds) { return fixed(seconds * 1e12, 1); }

}  // namespace

std::vector<std::string> write_study_report(const std::vector<std::string>& inputs, const std::string& study_dir,
                                            const std::string& report_dir, const std::string& run) {
  if (inputs.empty()) throw StudyError("study report: no input");
  std::vector<StudyRow> rows;
  for (const std::string& path : inputs) {
    const std::vector<StudyRow> found = read_study_csv(path);
    rows.insert(rows.end(), found.begin(), found.end());
  }
  std::stable_sort(rows.begin(), rows.end(), [](const StudyRow& a, const StudyRow& b) {
    return std::tie(a.corner, a.cell, a.arc, a.edge, a.state, a.supply, a.temperature) <
           std::tie(b.corner, b.cell, b.arc, b.edge, b.state, b.supply, b.temperature);
  });
  for (std::size_t k = 1; k < rows.size(); ++k) {
    const StudyRow& a = rows[k - 1];
    const StudyRow& b = rows[k];
    if (std::tie(a.corner, a.cell, a.arc, a.edge, a.state, a.supply, a.temperature) ==
        std::tie(b.corner, b.cell, b.arc, b.edge, b.state, b.supply, b.temperature))
      throw StudyError("study report: " + a.cell + " " + a.arc + " " + a.edge + " " + a.state + " at " +
                       number(a.supply) + " V, " + number(a.temperature) + " C appears twice");
  }

  // Slowest delay of every arc and edge
  std::map<Key, Curve>                  curves;
  std::map<std::string, std::set<std::string>> cells;   // corner to cells
  std::set<double>                      supplies, qualified;
  for (const StudyRow& row : rows) {
    cells[row.corner].insert(row.cell);
    if (row.state != slowest_state) continue;
    Curve& curve = curves[Key{row.corner, row.cell, row.arc, row.edge}];
    curve.delay[row.supply][row.temperature] = row.delay;
    curve.extrapolated[row.temperature]     = row.extrapolated;
    supplies.insert(row.supply);
    if (!row.extrapolated) qualified.insert(row.temperature);
  }
  if (curves.empty()) throw StudyError("study report: no slowest row");
  if (qualified.size() < 2) throw StudyError("study report: fewer than two qualified temperatures");
  const double coldest = *qualified.begin(), hottest = *qualified.rbegin();

  // Every arc and edge must hold every supply at every temperature of the study
  std::set<double> temperatures;
  for (const auto& [key, curve] : curves)
    for (const auto& [temperature, mark] : curve.extrapolated) temperatures.insert(temperature);
  for (const auto& [key, curve] : curves)
    for (double supply : supplies)
      for (double temperature : temperatures)
        if (!curve.delay.count(supply) || !curve.delay.at(supply).count(temperature))
          throw StudyError("study report: no delay of " + std::get<1>(key) + " " + std::get<2>(key) + " " +
                           std::get<3>(key) + " at " + number(supply) + " V, " + number(temperature) + " C");

  // Merged CSV of each corner
  fs::create_directories(study_dir);
  fs::create_directories(report_dir);
  std::map<std::string, std::vector<StudyRow>> by_corner;
  for (const StudyRow& row : rows) by_corner[row.corner].push_back(row);
  for (const auto& [corner, corner_rows] : by_corner)
    ngspice::write_text(study_dir + "/" + corner + ".csv", study_csv(corner_rows));

  // Markdown
  const std::vector<double> shown(report_supplies({supplies.begin(), supplies.end()}));
  std::ostringstream        text;
  text << "# Solver study\n\n";
  text << "Written by uftex from run " << run << ". Delay and slew of every cell, arc and output edge come from the "
          "table-model solver at the reference condition, over the study supplies ("
       << fixed(*supplies.begin(), 2) << " V to " << fixed(*supplies.rbegin(), 2) << " V) at every qualified and "
          "probe temperature. Each value is the slowest sensitising side state. Rows outside "
       << number(coldest) << " C to " << number(hottest) << " C come from tables outside the qualified range and "
          "are marked extrapolated. The full grid of every side state is in the study CSV of each corner, and each "
          "cell's delay against temperature is drawn in study.CELL.png beside this report.\n\n";

  text << "## 1. Temperature difference\n\n";
  text << "D is delay(" << number(hottest) << " C) - delay(" << number(coldest)
       << " C) at one supply, and the last column counts the sign changes of D over the study supplies.\n\n";
  text << "| Corner | Cell | Arc | Edge | D at " << fixed(*supplies.begin(), 2) << " V (ps) | D at "
       << fixed(*supplies.rbegin(), 2) << " V (ps) | Sign changes |\n";
  text << "|---|---|---|---|---|---|---|\n";
  for (const auto& [key, curve] : curves) {
    std::vector<double> differences;
    for (const auto& [supply, delays] : curve.delay) differences.push_back(delays.at(hottest) - delays.at(coldest));
    int changes = 0;
    for (std::size_t k = 1; k < differences.size(); ++k)
      if ((differences[k - 1] < 0) != (differences[k] < 0)) ++changes;
    text << "| " << std::get<0>(key) << " | " << std::get<1>(key) << " | " << std::get<2>(key) << " | "
         << std::get<3>(key) << " | " << picoseconds(differences.front()) << " | " << picoseconds(differences.back())
         << " | " << changes << " |\n";
  }

  text << "\n## 2. Delay over temperature\n\n";
  text << "Each table gives the delay in picoseconds at " << shown.size() << " of the study supplies.\n";
  std::vector<std::string> plots;
  std::set<std::string>    all_cells;
  for (const auto& [corner, names] : cells) all_cells.insert(names.begin(), names.end());
  int section = 1;
  for (const auto& [corner, names] : cells) {
    for (const std::string& cell : names) {
      text << "\n### 2." << section++ << " " << cell << ", " << corner << "\n\n";
      text << "The delay of " << cell << " at the " << corner << " corner is given in the following table.\n\n";
      text << "| Arc | Edge | T (C) | Extrapolated |";
      for (double supply : shown) text << " " << fixed(supply, 2) << " V |";
      text << "\n|---|---|---|---|";
      for (std::size_t k = 0; k < shown.size(); ++k) text << "---|";
      text << "\n";
      for (const auto& [key, curve] : curves) {
        if (std::get<0>(key) != corner || std::get<1>(key) != cell) continue;
        for (double temperature : temperatures) {
          text << "| " << std::get<2>(key) << " | " << std::get<3>(key) << " | " << number(temperature) << " | "
               << (curve.extrapolated.at(temperature) ? "extrapolated" : "no") << " |";
          for (double supply : shown) text << " " << picoseconds(curve.delay.at(supply).at(temperature)) << " |";
          text << "\n";
        }
      }
    }
  }
  ngspice::write_text(report_dir + "/study.md", text.str());

  // Delay against temperature, one panel per arc and edge, one curve per supply
  for (const std::string& cell : all_cells) {
    std::vector<Key> keys;
    for (const auto& [key, curve] : curves)
      if (std::get<1>(key) == cell) keys.push_back(key);
    std::ostringstream plot;
    plot << "# Written by uftex study-report from run " << run << "\n";
    plot << "set terminal pngcairo size 1000," << 360 * keys.size() << "\n";
    plot << "set output '" << report_dir << "/study." << cell << ".png'\n";
    plot << "set multiplot layout " << keys.size() << ",1\n";
    plot << "set termoption noenhanced\nset datafile separator ','\n";
    plot << "set xlabel 'T (C)'\nset ylabel 'Delay (ps)'\nset cblabel 'Supply (V)'\n";
    plot << "set cbrange [" << number(*supplies.begin()) << ":" << number(*supplies.rbegin()) << "]\n";
    plot << "set palette defined (0 'dark-blue', 1 'dark-cyan', 2 'dark-yellow', 3 'dark-red')\n";
    plot << "set key off\nset logscale y\n";
    plot << "set xrange [" << number(*temperatures.begin() - 5) << ":" << number(*temperatures.rbegin() + 5) << "]\n";
    plot << "set arrow 1 from " << number(coldest) << ",graph 0 to " << number(coldest) << ",graph 1 nohead dt 2\n";
    plot << "set arrow 2 from " << number(hottest) << ",graph 0 to " << number(hottest) << ",graph 1 nohead dt 2\n";
    for (const Key& key : keys) {
      const std::string data = study_dir + "/" + std::get<0>(key) + ".csv";
      plot << "set title '" << cell << " " << std::get<2>(key) << " " << std::get<3>(key) << " (" << std::get<0>(key)
           << "; one curve a supply; dashed lines bound the qualified range)'\n";
      plot << "plot";
      bool first = true;
      for (double supply : supplies) {
        plot << (first ? " " : ", ") << "'" << data << "' using (strcol(1) eq '" << cell << "' && strcol(3) eq '"
             << std::get<2>(key) << "' && strcol(4) eq '" << std::get<3>(key) << "' && strcol(5) eq '"
             << slowest_state << "' && abs($6 - " << number(supply) << ") < 1e-6 ? $7 : NaN):($8 * 1000) "
             << "with linespoints pt 7 ps 0.5 lc palette cb " << number(supply);
        first = false;
      }
      plot << "\n";
    }
    plot << "unset multiplot\n";
    const std::string path = study_dir + "/study." + cell + ".gp";
    ngspice::write_text(path, plot.str());
    plots.push_back(path);
  }
  return plots;
}

}  // namespace uftex::solver
