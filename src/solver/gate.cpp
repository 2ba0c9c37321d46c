// ============================================================================
//  gate.cpp  Unseen-point gate of the solver against ngspice
// ============================================================================
#include "solver/gate.hpp"

#include "char/bench.hpp"
#include "char/logic.hpp"
#include "liberty/header.hpp"
#include "ngspice/deck.hpp"
#include "solver/cell.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace uftex::solver {

namespace {

const char* const points_header = "cell,input,edge,temperature_c,supply_v,slew_ns,load_pf,subset";
const char* const rows_header =
    "cell,input,arc,edge,side,temperature_c,supply_v,slew_ns,load_pf,subset,extrapolated,solver_delay_ps,"
    "ngspice_delay_ps,delay_error_pct,delay_of_bound_pct,solver_transition_ps,ngspice_transition_ps,"
    "transition_error_pct,transition_of_bound_pct,list_line";

std::string number(double value, const char* format = "%.9g") {
  char buffer[48];
  std::snprintf(buffer, sizeof buffer, format, value);
  return buffer;
}

std::vector<std::string> split(const std::string& line) {
  std::vector<std::string> fields;
  std::string              field;
  std::istringstream       stream(line);
  while (std::getline(stream, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.emplace_back();
  return fields;
}

double parse(const std::string& text, const std::string& where, const std::string& column) {
  char*        end   = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
    throw GateError(where + ": " + column + " '" + text + "' is not a number");
  return value;
}

bool parse_edge(const std::string& text, const std::string& where) {
  if (text == "rise") return true;
  if (text == "fall") return false;
  throw GateError(where + ": edge '" + text + "' is neither rise nor fall");
}

// Lines without their comments, numbered from 1; a missing file throws
std::vector<std::pair<int, std::string>> data_lines(const std::string& path, const char* what) {
  std::ifstream file(path);
  if (!file) throw GateError("cannot read " + std::string(what) + " " + path);
  std::vector<std::pair<int, std::string>> lines;
  int                                      number = 0;
  for (std::string line; std::getline(file, line);) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty() || line[0] == '#') continue;
    lines.emplace_back(number, line);
  }
  return lines;
}

bool same(double a, double b) { return std::abs(a - b) <= 1e-9 * std::max(std::abs(a), std::abs(b)); }

bool same_point(const UnseenPoint& a, const UnseenPoint& b) {
  return a.cell == b.cell && a.input == b.input && a.output_rises == b.output_rises &&
         same(a.temperature, b.temperature) && same(a.supply, b.supply) && same(a.slew, b.slew) &&
         same(a.load, b.load);
}

const char* edge_name(bool output_rises) { return output_rises ? "rise" : "fall"; }

}  // namespace

// ----------------------------------------------------------------------------
//  Point list
// ----------------------------------------------------------------------------
std::vector<UnseenPoint> read_unseen_points(const std::string& path) {
  const auto lines = data_lines(path, "the unseen-point list");
  if (lines.empty() || lines.front().second != points_header)
    throw GateError(path + ": the first line after the comments must be " + std::string(points_header));

  std::vector<UnseenPoint> points;
  for (std::size_t k = 1; k < lines.size(); ++k) {
    const auto& [line_number, line] = lines[k];
    const std::string where  = path + ":" + std::to_string(line_number);
    const auto        fields = split(line);
    if (fields.size() != 8)
      throw GateError(where + ": " + std::to_string(fields.size()) + " fields where the header has 8");

    UnseenPoint point;
    point.cell         = fields[0];
    point.input        = fields[1];
    point.output_rises = parse_edge(fields[2], where);
    point.temperature  = parse(fields[3], where, "temperature_c");
    point.supply       = parse(fields[4], where, "supply_v");
    point.slew         = parse(fields[5], where, "slew_ns");
    point.load         = parse(fields[6], where, "load_pf");
    point.subset       = fields[7];
    point.line         = line_number;
    if (point.cell.empty() || point.input.empty() || point.subset.empty())
      throw GateError(where + ": empty cell, input or subset");
    if (!(point.supply > 0) || !(point.slew > 0) || !(point.load > 0))
      throw GateError(where + ": supply, slew and load must be positive");
    for (const UnseenPoint& earlier : points)
      if (same_point(earlier, point))
        throw GateError(where + ": the point of line " + std::to_string(earlier.line) + " again");
    points.push_back(point);
  }
  if (points.empty()) throw GateError(path + ": no point");
  return points;
}

std::vector<UnseenPoint> select_subset(const std::vector<UnseenPoint>& points, const std::string& subset) {
  if (subset == "full") return points;
  std::vector<UnseenPoint> selected;
  for (const UnseenPoint& point : points)
    if (point.subset == subset) selected.push_back(point);
  return selected;
}

void check_coverage(const std::vector<UnseenPoint>& points, const CellInputs& cells, const std::string& source) {
  std::map<std::string, const std::vector<std::string>*> inputs_of;
  for (const auto& [cell, inputs] : cells) inputs_of[cell] = &inputs;

  std::set<std::string> covered;
  for (const UnseenPoint& point : points) {
    const auto found = inputs_of.find(point.cell);
    if (found == inputs_of.end())
      throw GateError(source + ": line " + std::to_string(point.line) + " names " + point.cell +
                      ", which no configured family holds");
    const auto& inputs = *found->second;
    if (std::find(inputs.begin(), inputs.end(), point.input) == inputs.end())
      throw GateError(source + ": line " + std::to_string(point.line) + " names input " + point.input + ", which " +
                      point.cell + " does not have");
    covered.insert(point.cell + " " + point.input + " " + edge_name(point.output_rises));
  }
  for (const auto& [cell, inputs] : cells)
    for (const std::string& input : inputs)
      for (bool rises : {true, false})
        if (!covered.count(cell + " " + input + " " + edge_name(rises)))
          throw GateError(source + ": no point for " + cell + " input " + input + " with the output " +
                          (rises ? "rising" : "falling"));
}

std::string describe(const UnseenPoint& point) {
  return point.cell + " input " + point.input + " output " + edge_name(point.output_rises) + " at " +
         number(point.temperature, "%g") + " C, " + number(point.supply, "%g") + " V, slew " +
         number(point.slew, "%g") + " ns, load " + number(point.load, "%g") + " pF (list line " +
         std::to_string(point.line) + ")";
}

// ----------------------------------------------------------------------------
//  Comparison
// ----------------------------------------------------------------------------
double allowed_error(double reference) { return std::max(gate_share * std::abs(reference), gate_floor); }

// A value that is not finite is the worst share there is
double bound_share(double value, double reference) {
  if (!std::isfinite(value) || !std::isfinite(reference)) return std::numeric_limits<double>::infinity();
  return std::abs(value - reference) / allowed_error(reference);
}

bool extrapolated(double temperature) { return temperature < -40 || temperature > 125; }

// ----------------------------------------------------------------------------
//  Result files
// ----------------------------------------------------------------------------
void write_gate_csv(const std::string& path, const std::vector<GateRow>& rows, const std::string& source) {
  std::ostringstream text;
  text << "# Written by uftex gate from " << source << "\n" << rows_header << "\n";
  for (const GateRow& row : rows) {
    const UnseenPoint& p = row.point;
    text << p.cell << "," << p.input << "," << row.arc << "," << edge_name(p.output_rises) << "," << row.side << ","
         << number(p.temperature) << "," << number(p.supply) << "," << number(p.slew) << "," << number(p.load) << ","
         << p.subset << "," << (extrapolated(p.temperature) ? "yes" : "no") << ","
         << number(row.solver_delay * 1e12) << "," << number(row.ngspice_delay * 1e12) << ","
         << number(100 * (row.solver_delay - row.ngspice_delay) / std::abs(row.ngspice_delay), "%.4f") << ","
         << number(100 * row.delay_share(), "%.2f") << "," << number(row.solver_transition * 1e12) << ","
         << number(row.ngspice_transition * 1e12) << ","
         << number(100 * (row.solver_transition - row.ngspice_transition) / std::abs(row.ngspice_transition), "%.4f")
         << "," << number(100 * row.transition_share(), "%.2f") << "," << p.line << "\n";
  }
  ngspice::write_text(path, text.str());
}

std::vector<GateRow> read_gate_csv(const std::string& path) {
  const auto lines = data_lines(path, "the gate result");
  if (lines.empty() || lines.front().second != rows_header)
    throw GateError(path + ": the first line after the comments must be the gate result header");

  std::vector<GateRow> rows;
  for (std::size_t k = 1; k < lines.size(); ++k) {
    const auto& [line_number, line] = lines[k];
    const std::string where  = path + ":" + std::to_string(line_number);
    const auto        fields = split(line);
    if (fields.size() != 20)
      throw GateError(where + ": " + std::to_string(fields.size()) + " fields where the header has 20");

    GateRow row;
    row.point.cell         = fields[0];
    row.point.input        = fields[1];
    row.arc                = fields[2];
    row.point.output_rises = parse_edge(fields[3], where);
    row.side               = fields[4];
    row.point.temperature  = parse(fields[5], where, "temperature_c");
    row.point.supply       = parse(fields[6], where, "supply_v");
    row.point.slew         = parse(fields[7], where, "slew_ns");
    row.point.load         = parse(fields[8], where, "load_pf");
    row.point.subset       = fields[9];
    if (fields[10] != (extrapolated(row.point.temperature) ? "yes" : "no"))
      throw GateError(where + ": extrapolated '" + fields[10] + "' does not fit " + fields[5] + " C");
    row.solver_delay       = parse(fields[11], where, "solver_delay_ps") * 1e-12;
    row.ngspice_delay      = parse(fields[12], where, "ngspice_delay_ps") * 1e-12;
    row.solver_transition  = parse(fields[15], where, "solver_transition_ps") * 1e-12;
    row.ngspice_transition = parse(fields[16], where, "ngspice_transition_ps") * 1e-12;
    for (int column : {13, 14, 17, 18}) parse(fields[column], where, "error");
    row.point.line = static_cast<int>(parse(fields[19], where, "list_line"));
    if (row.point.cell.empty() || row.arc.empty() || row.side.empty())
      throw GateError(where + ": empty cell, arc or side");
    rows.push_back(row);
  }
  if (rows.empty()) throw GateError(path + ": no row");
  return rows;
}

// ----------------------------------------------------------------------------
//  Worst rows and misses
// ----------------------------------------------------------------------------
std::vector<ArcWorst> worst_by_arc(const std::vector<GateRow>& rows) {
  std::vector<ArcWorst>                 worst;
  std::vector<std::vector<std::size_t>> members;
  for (std::size_t r = 0; r < rows.size(); ++r) {
    auto found = std::find_if(worst.begin(), worst.end(), [&](const ArcWorst& arc) {
      return arc.cell == rows[r].point.cell && arc.arc == rows[r].arc;
    });
    if (found == worst.end()) {
      worst.push_back({rows[r].point.cell, rows[r].arc, 0, 0, 0});
      members.emplace_back();
      found = worst.end() - 1;
    }
    members[found - worst.begin()].push_back(r);
  }
  for (std::size_t a = 0; a < worst.size(); ++a) {
    std::vector<double> delays, transitions;
    for (std::size_t r : members[a]) {
      delays.push_back(rows[r].delay_share());
      transitions.push_back(rows[r].transition_share());
    }
    worst[a].delay_row      = members[a][characterise::index_of_greatest(delays)];
    worst[a].transition_row = members[a][characterise::index_of_greatest(transitions)];
    worst[a].rows           = static_cast<int>(members[a].size());
  }
  return worst;
}

std::vector<std::string> gate_misses(const std::vector<GateRow>& rows) {
  std::vector<std::size_t> missed;
  for (std::size_t r = 0; r < rows.size(); ++r)
    if (!rows[r].passes()) missed.push_back(r);
  auto worse = [&](std::size_t r) { return std::max(rows[r].delay_share(), rows[r].transition_share()); };
  std::stable_sort(missed.begin(), missed.end(), [&](std::size_t a, std::size_t b) { return worse(a) > worse(b); });

  std::vector<std::string> lines;
  for (std::size_t r : missed) {
    const GateRow&     row = rows[r];
    const UnseenPoint& p = row.point;
    std::string line = p.cell + " " + row.arc + " " + edge_name(p.output_rises) + " side " + row.side + " at " +
                       number(p.temperature, "%g") + " C, " + number(p.supply, "%g") + " V, slew " +
                       number(p.slew, "%g") + " ns, load " + number(p.load, "%g") + " pF (list line " +
                       std::to_string(p.line) + "):";
    auto part = [&](const char* what, double solver, double reference, double share) {
      line += std::string(" ") + what + " solver " + number(solver * 1e12, "%.4g") + " ps, ngspice " +
              number(reference * 1e12, "%.4g") + " ps, error " +
              number(100 * (solver - reference) / std::abs(reference), "%+.2f") + "% (" +
              number(100 * share, "%.0f") + "% of the bound)" + (share > 1 ? " MISS" : "") + ";";
    };
    part("delay", row.solver_delay, row.ngspice_delay, row.delay_share());
    part("transition", row.solver_transition, row.ngspice_transition, row.transition_share());
    line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::vector<std::string> missing_points(const std::vector<UnseenPoint>& points, const std::vector<GateRow>& rows) {
  std::vector<std::string> missing;
  for (const UnseenPoint& point : points)
    if (std::none_of(rows.begin(), rows.end(), [&](const GateRow& row) { return same_point(row.point, point); }))
      missing.push_back(describe(point));
  return missing;
}

// ----------------------------------------------------------------------------
//  Gate of one family and corner
// ----------------------------------------------------------------------------
namespace {

CellInputs configured_cells(const config::Config& config, std::map<std::string, CellNetlist>* netlists = nullptr) {
  CellInputs cells;
  for (const config::Family& family : config.families)
    for (const std::string& cell : family.cells) {
      CellNetlist netlist = read_cell(config.cell_dir + "/" + cell + ".sp", cell, config.devices);
      cells.emplace_back(cell, netlist.inputs);
      if (netlists) netlists->emplace(cell, std::move(netlist));
    }
  return cells;
}

std::vector<UnseenPoint> selected_points(const config::Config& config, const CellInputs& cells) {
  const std::vector<UnseenPoint> points =
      select_subset(read_unseen_points(config.gate_points), config.gate_subset);
  check_coverage(points, cells, config.gate_points + " (subset " + config.gate_subset + ")");
  return points;
}

std::string misses_message(const std::string& name, const std::vector<std::string>& failures,
                           const std::vector<std::string>& misses, std::size_t rows) {
  std::string message = name + ":";
  if (!failures.empty()) {
    message += " the solver or ngspice could not run " + std::to_string(failures.size()) + " points:";
    for (const std::string& failure : failures) message += "\n  " + failure;
    if (!misses.empty()) message += "\n";
  }
  if (!misses.empty()) {
    message += " missed the bound of 5% or 2 ps at " + std::to_string(misses.size()) + " of " +
               std::to_string(rows) + " side states:";
    for (const std::string& miss : misses) message += "\n  " + miss;
  }
  return message;
}

}  // namespace

void run_gate(const config::Config& config, const std::string& family_name, const std::string& corner,
              const characterise::JobPaths& paths, const std::string& output, bool flag_misses) {
  const auto                started = std::chrono::steady_clock::now();
  const config::Family&     family  = config.family(family_name);
  const liberty::KitHeader  header  = liberty::read_corner_header(config.pdk_root, corner);
  const std::string         name    = "gate " + family_name + " " + corner;

  std::map<std::string, CellNetlist> netlists;
  const CellInputs               cells  = configured_cells(config, &netlists);
  const std::vector<UnseenPoint> points = selected_points(config, cells);

  // Points of this family, by temperature, so that each table pair is read once
  std::vector<std::size_t> order;
  for (std::size_t k = 0; k < points.size(); ++k)
    if (std::count(family.cells.begin(), family.cells.end(), points[k].cell)) order.push_back(k);
  std::stable_sort(order.begin(), order.end(),
                   [&](std::size_t a, std::size_t b) { return points[a].temperature < points[b].temperature; });

  characterise::Bench bench = characterise::make_bench(config, family, corner, header, paths);
  std::set<std::string> devices;
  for (std::size_t c = 0; c < family.cells.size(); ++c) {
    const CellNetlist& netlist = netlists.at(family.cells[c]);
    if (bench.cells()[c].inputs != netlist.inputs)
      throw GateError(name + ": the bench and the solver read different inputs of " + netlist.name);
    for (const std::string& device : devices_of(netlist)) devices.insert(device);
  }
  const characterise::Thresholds thresholds = thresholds_of(header);

  std::vector<std::vector<GateRow>> results(points.size());
  std::vector<std::string>          failures;
  double                            solver_seconds = 0;
  int                               edges          = 0;
  for (std::size_t first = 0; first < order.size();) {
    const double temperature = points[order[first]].temperature;
    std::size_t  last        = first;
    while (last < order.size() && points[order[last]].temperature == temperature) ++last;

    DeviceTables tables;
    try {
      tables = load_tables(config, paths.build + "/tables", corner, {devices.begin(), devices.end()}, temperature);
    } catch (const std::exception& error) {
      for (std::size_t k = first; k < last; ++k) failures.push_back(describe(points[order[k]]) + ": " + error.what());
      first = last;
      continue;
    }

    for (std::size_t k = first; k < last; ++k) {
      const UnseenPoint& point = points[order[k]];
      try {
        const std::size_t  c = std::find(family.cells.begin(), family.cells.end(), point.cell) - family.cells.begin();
        const CellSolver   cell(netlists.at(point.cell), tables, thresholds);
        const Point        at{point.slew * 1e-9, point.load * 1e-12, point.supply, point.temperature};

        const auto solver_started = std::chrono::steady_clock::now();
        const auto arcs = characterise::find_arcs(cell.truth_table(point.supply, point.temperature));
        const auto arc  = std::find_if(arcs.begin(), arcs.end(),
                                       [&](const characterise::Arc& a) { return a.related_pin == point.input; });
        if (arc == arcs.end()) throw GateError("input " + point.input + " switches no output");
        const ArcTiming timing = cell.arc_edge(*arc, point.output_rises, at);
        solver_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - solver_started).count();

        for (std::size_t s = 0; s < arc->states.size(); ++s) {
          const EdgeResult& solved      = timing.results[s];
          const bool        input_rises = arc->states[s].output_rises_with_input == point.output_rises;

          // The solver's edge sets the bench window, which doubles until the output settles
          double scale = std::max(solved.delay, 1e-12) + 1.5 * solved.transition;
          const characterise::EdgeResult spice =
              bench.edge(c, arc->input_index, arc->states[s].side_state, at.slew, at.load,
                         {point.temperature, point.supply}, input_rises, scale);
          if (spice.output_rises != point.output_rises)
            throw GateError("ngspice moves the output against the solver with side " + timing.states[s]);
          ++edges;

          GateRow row{point, timing.arc, timing.states[s], solved.delay, spice.delay, solved.transition,
                      spice.transition};
          std::printf("%s %s %s side %s at %g C, %g V, %g ns, %g pF: delay %.4g / %.4g ps (%.0f%% of bound), "
                      "transition %.4g / %.4g ps (%.0f%% of bound)\n",
                      point.cell.c_str(), row.arc.c_str(), edge_name(point.output_rises), row.side.c_str(),
                      point.temperature, point.supply, point.slew, point.load, row.solver_delay * 1e12,
                      row.ngspice_delay * 1e12, 100 * row.delay_share(), row.solver_transition * 1e12,
                      row.ngspice_transition * 1e12, 100 * row.transition_share());
          results[order[k]].push_back(row);
        }
      } catch (const std::exception& error) {
        results[order[k]].clear();
        failures.push_back(describe(point) + ": " + error.what());
      }
    }
    first = last;
  }

  std::vector<GateRow> rows;
  for (const auto& point_rows : results) rows.insert(rows.end(), point_rows.begin(), point_rows.end());
  write_gate_csv(output, rows, config.gate_points + " (subset " + config.gate_subset + ")");

  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::ostringstream summary;
  summary << "job " << name << ": " << order.size() << " points, " << edges << " side states, "
          << number(wall, "%.1f") << " s wall, " << number(solver_seconds, "%.2f") << " s in the solver, "
          << bench.simulations << " ngspice analyses, " << bench.cache_hits << " cache hits, "
          << number(bench.simulation_seconds, "%.1f") << " s in ngspice analyses\n";
  std::cout << summary.str();
  const std::string timing_path = output.substr(0, output.rfind('.')) + ".timing";
  ngspice::write_text(timing_path, summary.str());

  std::vector<std::string> misses = gate_misses(rows);
  if (flag_misses && !misses.empty()) {
    std::cerr << misses_message(name, {}, misses, rows.size()) << "\n(flagged in a diff run)\n";
    misses.clear();
  }
  if (!failures.empty() || !misses.empty()) throw GateError(misses_message(name, failures, misses, rows.size()));
}

// ----------------------------------------------------------------------------
//  Corner result and report
// ----------------------------------------------------------------------------
void run_gate_report(const config::Config& config, const std::string& corner, const std::vector<std::string>& inputs,
                     const std::string& csv, const std::string& report, const std::string& run,
                     const std::string& checks, bool flag_misses) {
  std::vector<GateRow> rows;
  std::string          sources;
  for (const std::string& input : inputs) {
    const std::vector<GateRow> part = read_gate_csv(input);
    rows.insert(rows.end(), part.begin(), part.end());
    sources += (sources.empty() ? "" : ", ") + input;
  }

  const std::vector<UnseenPoint> points = selected_points(config, configured_cells(config));
  const std::vector<std::string> missing = missing_points(points, rows);
  if (!missing.empty()) {
    std::string message = "gate report " + corner + ": " + std::to_string(missing.size()) + " points of " +
                          config.gate_points + " have no result:";
    for (const std::string& point : missing) message += "\n  " + point;
    throw GateError(message);
  }
  for (const GateRow& row : rows)
    if (std::none_of(points.begin(), points.end(), [&](const UnseenPoint& p) { return same_point(p, row.point); }))
      throw GateError("gate report " + corner + ": a result of " + describe(row.point) + " is not a point of " +
                      config.gate_points + " (subset " + config.gate_subset + ")");

  write_gate_csv(csv, rows, sources);
  ngspice::write_text(report, write_gate_report(rows, corner, config.gate_subset, run, config.families));

  const std::vector<std::string> misses = gate_misses(rows);
  std::string                    lines;
  for (const std::string& miss : misses) lines += "unseen-point gate " + corner + ": " + miss + "\n";
  ngspice::write_text(checks, lines);
  if (!misses.empty() && !flag_misses)
    throw GateError(misses_message("gate report " + corner, {}, misses, rows.size()));
}

std::string write_gate_report(const std::vector<GateRow>& rows, const std::string& corner, const std::string& subset,
                              const std::string& run, const std::vector<config::Family>& families) {
  std::set<int> lines;
  int           extrapolated_rows = 0;
  for (const GateRow& row : rows) {
    lines.insert(row.point.line);
    if (extrapolated(row.point.temperature)) ++extrapolated_rows;
  }
  auto at = [](const GateRow& row) {
    return std::string(edge_name(row.point.output_rises)) + ", side " + row.side + ", " +
           number(row.point.temperature, "%g") + " C, " + number(row.point.supply, "%g") + " V, " +
           number(row.point.slew, "%g") + " ns, " + number(row.point.load, "%g") + " pF";
  };
  auto error = [](double solver, double reference, double share) {
    return number(100 * (solver - reference) / std::abs(reference), "%+.2f") + "% (" +
           number((solver - reference) * 1e12, "%+.2f") + " ps), " + number(100 * share, "%.0f") + "% of bound";
  };

  std::ostringstream text;
  text << "# Solver accuracy at unseen points, " << corner << " corner\n\n";
  text << "Written by uftex from run " << run << ". Every point of tests/cases/unseen_points.csv in subset "
       << subset << " (" << lines.size() << " points, " << rows.size()
       << " side states) is run by the table-model solver and by a direct ngspice transient of the "
          "characterisation bench, each edge from the DC state of its own initial input vector. The delay and "
          "the transition of each sensitising side state must agree within 5% or 2 ps, whichever is larger. "
          "The table gives the worst error of each cell and arc over its points, both output edges and every "
          "side state, with the point where it lies. The worst is the error with the greatest share of its bound, "
          "and the error is the solver's value less that of ngspice.\n\n";

  text << "| Cell | Arc | Side states | Worst delay error | At | Worst transition error | At | Extrapolated |\n"
       << "|---|---|---|---|---|---|---|---|\n";
  for (const ArcWorst& arc : worst_by_arc(rows)) {
    const GateRow& delay      = rows[arc.delay_row];
    const GateRow& transition = rows[arc.transition_row];
    const bool     marked     = extrapolated(delay.point.temperature) || extrapolated(transition.point.temperature);
    text << "| " << arc.cell << " | " << arc.arc << " | " << arc.rows << " | "
         << error(delay.solver_delay, delay.ngspice_delay, delay.delay_share()) << " | " << at(delay) << " | "
         << error(transition.solver_transition, transition.ngspice_transition, transition.transition_share())
         << " | " << at(transition) << " | " << (marked ? "extrapolated" : "no") << " |\n";
  }

  // Worst of each family
  std::ostringstream family_text;
  for (const config::Family& family : families) {
    std::vector<std::size_t> members;
    std::vector<double>      delays, transitions;
    for (std::size_t r = 0; r < rows.size(); ++r)
      if (std::count(family.cells.begin(), family.cells.end(), rows[r].point.cell)) {
        members.push_back(r);
        delays.push_back(rows[r].delay_share());
        transitions.push_back(rows[r].transition_share());
      }
    if (members.empty()) continue;
    const GateRow& delay      = rows[members[characterise::index_of_greatest(delays)]];
    const GateRow& transition = rows[members[characterise::index_of_greatest(transitions)]];
    family_text << "| " << family.name << " | " << members.size() << " | "
                << error(delay.solver_delay, delay.ngspice_delay, delay.delay_share()) << " | " << delay.point.cell
                << " " << delay.arc << ", " << at(delay) << " | "
                << error(transition.solver_transition, transition.ngspice_transition, transition.transition_share())
                << " | " << transition.point.cell << " " << transition.arc << ", " << at(transition) << " |\n";
  }
  if (!family_text.str().empty())
    text << "\nThe worst of each family is given in the following table.\n\n"
         << "| Family | Side states | Worst delay error | At | Worst transition error | At |\n"
         << "|---|---|---|---|---|---|\n"
         << family_text.str();

  const std::vector<std::string> misses = gate_misses(rows);
  text << "\n";
  if (misses.empty()) text << "Every side state is within the bound.";
  else text << "The bound is missed at " << misses.size() << " of " << rows.size() << " side states, so the gate fails.";
  if (extrapolated_rows == 0) text << " No point lies outside -40 C to 125 C, so none is extrapolated.\n";
  else text << " " << extrapolated_rows << " of the " << rows.size()
            << " side states lie outside -40 C to 125 C and are marked extrapolated.\n";
  return text.str();
}

}  // namespace uftex::solver
