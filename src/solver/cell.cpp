// ============================================================================
//  cell.cpp  Cell transients on device tables, arcs and measurements
// ============================================================================
#include "solver/cell.hpp"

#include "table/sweep.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace uftex::solver {

namespace {

std::string number(double value) {
  std::ostringstream text;
  text.precision(6);
  text << value;
  return text.str();
}

}  // namespace

// ----------------------------------------------------------------------------
//  Table transistor
// ----------------------------------------------------------------------------
TableTransistor::TableTransistor(const table::TableSet& tables, bool p_channel, int multiplier, double temperature,
                                 bool drain_junction, bool source_junction)
    : tables_(&tables),
      sign_(p_channel ? -1.0 : 1.0),
      multiplier_(multiplier),
      temperature_(temperature),
      drain_junction_(drain_junction),
      source_junction_(source_junction) {}

// X(v) = sign T(sign v) has the slopes T'(sign v) in either polarity
void TableTransistor::evaluate(const TerminalValues& voltage, Response& response) const {
  const double vgs = sign_ * (voltage[gate] - voltage[source]);
  const double vds = sign_ * (voltage[drain] - voltage[source]);
  const double vbs = sign_ * (voltage[bulk] - voltage[source]);

  const table::Lookups all   = tables_->at_all(vgs, vds, vbs, temperature_);
  const double         scale = sign_ * multiplier_;

  // value and slopes by terminal voltage, in terminal order
  const auto terminal_slopes = [this](const table::Lookup& found, TerminalValues& slope) {
    slope[drain]  = multiplier_ * found.d_vds;
    slope[gate]   = multiplier_ * found.d_vgs;
    slope[source] = -multiplier_ * (found.d_vgs + found.d_vds + found.d_vbs);
    slope[bulk]   = multiplier_ * found.d_vbs;
  };

  const table::Lookup& current = all[table::id];
  const double         value   = scale * current.value;
  TerminalValues       slope;
  terminal_slopes(current, slope);
  response.current[drain]  = value;
  response.current[gate]   = 0;
  response.current[source] = -value;
  response.current[bulk]   = 0;
  for (int k = 0; k < 4; ++k) {
    response.current_slope[drain][k]  = slope[k];
    response.current_slope[gate][k]   = 0;
    response.current_slope[source][k] = -slope[k];
    response.current_slope[bulk][k]   = 0;
  }

  // Drain and source junctions to the bulk, gmin included, which hold a stack node that only
  // leakage sets
  for (int terminal : {drain, source}) {
    if (!(terminal == drain ? drain_junction_ : source_junction_)) continue;
    const table::JunctionLookup junction = tables_->junction(sign_ * (voltage[terminal] - voltage[bulk]), temperature_);
    const double                current  = scale * junction.value;
    const double                slope    = multiplier_ * junction.slope;
    response.current[terminal] += current;
    response.current[bulk] -= current;
    response.current_slope[terminal][terminal] += slope;
    response.current_slope[terminal][bulk] -= slope;
    response.current_slope[bulk][terminal] -= slope;
    response.current_slope[bulk][bulk] += slope;
  }

  constexpr table::Quantity charges[] = {table::qd, table::qg, table::qs, table::qb};   // terminal order
  for (int terminal = 0; terminal < 4; ++terminal) {
    const table::Lookup& charge = all[charges[terminal]];
    response.charge[terminal] = scale * charge.value;
    terminal_slopes(charge, response.charge_slope[terminal]);
  }
}

// ----------------------------------------------------------------------------
//  Tables and thresholds
// ----------------------------------------------------------------------------
DeviceTables load_tables(const config::Config& config, const std::string& tables_dir, const std::string& corner,
                         const std::vector<std::string>& devices, double temperature) {
  std::vector<double> temperatures = table::temperatures_of(config);
  std::sort(temperatures.begin(), temperatures.end());
  if (!(temperature >= temperatures.front() && temperature <= temperatures.back()))
    throw SolverError("tables: " + number(temperature) + " C is outside the table temperatures " +
                      number(temperatures.front()) + " to " + number(temperatures.back()) + " C");

  std::vector<double> used;
  for (std::size_t k = 0; k < temperatures.size(); ++k) {
    if (temperatures[k] == temperature) {
      used = {temperature};
      break;
    }
    if (k + 1 < temperatures.size() && temperatures[k] < temperature && temperature < temperatures[k + 1]) {
      if (temperatures[k + 1] - temperatures[k] > config.table_span)
        throw SolverError("tables: " + number(temperature) + " C lies between the tables at " +
                          number(temperatures[k]) + " C and " + number(temperatures[k + 1]) +
                          " C, further apart than tables.interpolation_span " + number(config.table_span) + " C");
      used = {temperatures[k], temperatures[k + 1]};
      break;
    }
  }

  // Between two tables every grid node is blended once, so each lookup reads one table
  DeviceTables tables;
  for (const std::string& device : devices) {
    const std::string folder = tables_dir + "/" + device + "/" + corner;
    std::vector<table::DeviceTable> read;
    for (double at : used) read.push_back(table::read_table(table::table_path(folder, at), device, corner, at));
    table::TableSet set;
    set.add(read.size() == 1 ? std::move(read[0]) : table::blend_tables(read[0], read[1], temperature));
    tables.emplace(device, std::move(set));
  }
  return tables;
}

std::vector<std::string> devices_of(const CellNetlist& netlist) {
  std::set<std::string> names;
  for (const Transistor& transistor : netlist.transistors) names.insert(transistor.device);
  return {names.begin(), names.end()};
}

std::string describe(const Point& point) {
  return "slew " + number(point.slew * 1e9) + " ns, load " + number(point.load * 1e12) + " pF, " +
         number(point.supply) + " V, " + number(point.temperature) + " C";
}

// ----------------------------------------------------------------------------
//  Slowest side state
// ----------------------------------------------------------------------------
ArcTiming pick_slowest(ArcTiming timing) {
  std::vector<double> delays, transitions;
  for (const EdgeResult& result : timing.results) {
    delays.push_back(result.delay);
    transitions.push_back(result.transition);
  }
  timing.delay_state      = characterise::index_of_greatest(delays);
  timing.transition_state = characterise::index_of_greatest(transitions);
  timing.delay            = delays[timing.delay_state];
  timing.transition       = transitions[timing.transition_state];
  return timing;
}

// ----------------------------------------------------------------------------
//  Cell solver
// ----------------------------------------------------------------------------
CellSolver::CellSolver(CellNetlist netlist, const DeviceTables& tables, const characterise::Thresholds& thresholds)
    : netlist_(std::move(netlist)), tables_(&tables), thresholds_(thresholds) {
  for (const Transistor& transistor : netlist_.transistors)
    if (!tables_->count(transistor.device))
      throw SolverError("cell " + netlist_.name + ": no tables of " + transistor.device + " for " + transistor.name);
}

std::string CellSolver::side_label(int input, std::uint32_t side_state) const {
  std::string label;
  for (std::size_t k = 0; k < netlist_.inputs.size(); ++k) {
    if (static_cast<int>(k) == input) continue;
    if (!label.empty()) label += "&";
    label += ((side_state >> k) & 1u) ? netlist_.inputs[k] : "!" + netlist_.inputs[k];
  }
  return label.empty() ? "-" : label;
}

// Supplies and side inputs are held, input `input` follows `ramp` (ignored when input < 0), the
// output and every other node are unknowns, and the load goes from the output to ground
Circuit CellSolver::build(int input, std::uint32_t vector, const Drive& ramp, const Point& point) const {
  Circuit circuit;
  std::map<std::string, int> nodes;
  auto node_of = [&](const std::string& name) {
    auto found = nodes.find(name);
    if (found != nodes.end()) return found->second;
    int index;
    const auto port = std::find(netlist_.inputs.begin(), netlist_.inputs.end(), name);
    if (is_supply(name)) {
      const double level = is_high_supply(name) ? point.supply : 0.0;
      index = circuit.add_driven(name, {level, level, 0, 0});
    } else if (port != netlist_.inputs.end()) {
      const int k = static_cast<int>(port - netlist_.inputs.begin());
      const double level = ((vector >> k) & 1u) ? point.supply : 0.0;
      index = circuit.add_driven(name, k == input ? ramp : Drive{level, level, 0, 0});
    } else {
      index = circuit.add_node(name);
    }
    return nodes[name] = index;
  };

  node_of(netlist_.output);
  for (const Transistor& transistor : netlist_.transistors) {
    std::vector<int> terminals;
    for (const std::string& name : transistor.nodes) terminals.push_back(node_of(name));

    // a junction between a rail and the bulk moves no unknown node
    const auto driven = [&](int terminal) { return circuit.unknown_of(terminals[terminal]) < 0; };
    const bool bulk_driven = driven(3);
    circuit.add_element(transistor.name,
                        std::make_shared<TableTransistor>(tables_->at(transistor.device), transistor.p_channel,
                                                          transistor.multiplier, point.temperature,
                                                          !(driven(0) && bulk_driven), !(driven(2) && bulk_driven)),
                        terminals);
  }
  circuit.add_element("load", std::make_shared<Capacitor>(point.load), {node_of(netlist_.output), node_of("VGND")});
  return circuit;
}

characterise::TruthTable CellSolver::truth_table(double supply, double temperature) const {
  characterise::TruthTable table;
  table.inputs = netlist_.inputs;
  const Point point{0, 0, supply, temperature};
  for (std::uint32_t vector = 0; vector < (1u << netlist_.inputs.size()); ++vector) {
    const Circuit circuit = build(-1, vector, {}, point);
    Eigen::VectorXd state;
    try {
      state = solve_dc_from_rails(circuit, 0, 0, supply);
    } catch (const std::exception& error) {
      throw SolverError("cell " + netlist_.name + " at " + table.when(vector) + ", " + number(supply) + " V, " +
                        number(temperature) + " C: " + error.what());
    }
    const double output = state[circuit.unknown_of(circuit.find(netlist_.output))];
    if (output > 0.9 * supply) table.outputs.push_back(1);
    else if (output < 0.1 * supply) table.outputs.push_back(0);
    else
      throw SolverError("cell " + netlist_.name + ": output settles at " + number(output) + " V for " +
                        table.when(vector) + ", not within 10% of a rail");
  }
  return table;
}

EdgeResult CellSolver::edge(int input, std::uint32_t side_state, bool input_rises, const Point& point,
                            const StepRule& rule) const {
  if (input < 0 || input >= static_cast<int>(netlist_.inputs.size()))
    throw SolverError("cell " + netlist_.name + ": no input " + std::to_string(input));
  const std::string name = "cell " + netlist_.name + " arc " + netlist_.inputs[input] + "->" + netlist_.output +
                           " input " + (input_rises ? "rise" : "fall") + " side " + side_label(input, side_state) +
                           " at " + describe(point);

  try {
    if (!(point.supply > 0) || !(point.slew > 0) || !(point.load >= 0))
      throw SolverError("bad supply, slew or load");
    const std::uint32_t vector = side_state & ~(1u << input);
    const double        ramp   = characterise::ramp_time(point.slew, thresholds_, input_rises);
    const Drive         drive{input_rises ? 0.0 : point.supply, input_rises ? point.supply : 0.0, 0, ramp};
    const Circuit       circuit = build(input, vector, drive, point);
    const int           output  = circuit.find(netlist_.output);
    const int           unknown = circuit.unknown_of(output);

    // DC state at the first input level, then the run to 99% of the output swing
    const Eigen::VectorXd initial = solve_dc_from_rails(circuit, 0, 0, point.supply);
    const double          start   = initial[unknown];
    const bool            rises   = start < 0.5 * point.supply;
    const double          final   = rises ? point.supply : 0.0;

    StepRule used = rule;
    used.swing    = point.supply;
    RunLimits limits;
    limits.watch  = output;
    limits.level  = start + 0.99 * (final - start);
    limits.rising = rises;
    const Trace trace = run_transient(circuit, initial, used, limits);

    EdgeResult result;
    result.input_rises  = input_rises;
    result.output_rises = rises;
    result.time         = trace.time;
    result.output       = trace.voltage[unknown];
    result.input.reserve(trace.time.size());
    for (double time : trace.time) result.input.push_back(drive.at(time));
    result.steps      = trace.steps;
    result.iterations = trace.iterations;
    result.halvings   = trace.halvings;
    for (int node = 0; node < circuit.nodes(); ++node)
      if (circuit.unknown_of(node) >= 0) result.initial[circuit.node_name(node)] = initial[circuit.unknown_of(node)];
    result.output_low  = *std::min_element(result.output.begin(), result.output.end());
    result.output_high = *std::max_element(result.output.begin(), result.output.end());

    const characterise::EdgeTiming timing =
        characterise::measure_edge({result.time, result.input}, {result.time, result.output}, point.supply,
                                   input_rises, rises, thresholds_, 0, result.time.back());
    result.delay      = timing.delay;
    result.transition = timing.transition;
    return result;
  } catch (const std::exception& error) {
    throw SolverError(name + ": " + error.what());
  }
}

ArcTiming CellSolver::arc_edge(const characterise::Arc& arc, bool output_rises, const Point& point,
                               const StepRule& rule) const {
  ArcTiming timing;
  timing.arc          = arc.related_pin + "->" + netlist_.output;
  timing.output_rises = output_rises;
  for (const characterise::Sensitisation& state : arc.states) {
    const bool input_rises = state.output_rises_with_input == output_rises;
    timing.states.push_back(side_label(arc.input_index, state.side_state));
    timing.results.push_back(edge(arc.input_index, state.side_state, input_rises, point, rule));
    if (timing.results.back().output_rises != output_rises)
      throw SolverError("cell " + netlist_.name + " arc " + timing.arc + " side " + timing.states.back() + " at " +
                        describe(point) + ": the output moves against the truth table");
  }
  return pick_slowest(timing);
}

std::vector<ArcTiming> CellSolver::arcs(const Point& point, const StepRule& rule) const {
  std::vector<ArcTiming> timings;
  for (const characterise::Arc& arc : characterise::find_arcs(truth_table(point.supply, point.temperature)))
    for (bool output_rises : {true, false}) timings.push_back(arc_edge(arc, output_rises, point, rule));
  return timings;
}

}  // namespace uftex::solver
