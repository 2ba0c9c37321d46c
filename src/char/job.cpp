// ============================================================================
//  job.cpp  Characterisation jobs of the project cells
// ============================================================================
#include "char/job.hpp"

#include "char/bench.hpp"
#include "char/derate_step.hpp"
#include "char/misses.hpp"
#include "kit/lef.hpp"
#include "liberty/derate.hpp"
#include "liberty/header.hpp"
#include "liberty/lookup.hpp"
#include "liberty/writer.hpp"
#include "ngspice/deck.hpp"
#include "ngspice/session.hpp"
#include "table/sweep.hpp"
#include "regress/collect.hpp"
#include "regress/pending.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <thread>

namespace uftex::characterise {

namespace fs = std::filesystem;
using ngspice::SimulationError;

// ----------------------------------------------------------------------------
//  Helpers
// ----------------------------------------------------------------------------
std::vector<double> geometric(double first, double last, int points) {
  if (points < 2 || !(first > 0) || !(last > first)) throw std::invalid_argument("geometric: bad range");
  std::vector<double> values(points);
  const double        ratio = std::pow(last / first, 1.0 / (points - 1));
  for (int i = 0; i < points; ++i) values[i] = first * std::pow(ratio, i);
  values.back() = last;
  for (double& value : values) value = std::stod(format_number(value));
  return values;
}

double geometric_middle(double low, double high) {
  if (!(low > 0) || !(high > low)) throw std::invalid_argument("geometric middle: bad interval");
  return std::stod(format_number(std::sqrt(low * high)));
}

std::vector<double> split_axis(const std::vector<double>& axis, const std::set<std::size_t>& intervals,
                               std::size_t limit) {
  std::vector<double> result = axis;
  if (axis.size() + intervals.size() > limit) return result;
  for (std::size_t i : intervals) {
    if (i + 1 >= axis.size()) throw std::invalid_argument("split of an interval past the axis end");
    result.push_back(geometric_middle(axis[i], axis[i + 1]));
  }
  std::sort(result.begin(), result.end());
  return result;
}

liberty::Table greatest_of(const std::vector<liberty::Table>& tables) {
  if (tables.empty()) throw std::invalid_argument("greatest of no tables");
  liberty::Table result = tables.front();
  for (const liberty::Table& table : tables) {
    if (table.index_1 != result.index_1 || table.index_2 != result.index_2 ||
        table.values.size() != result.values.size() || table.values.size() != table.index_1.size())
      throw std::invalid_argument("greatest of tables with different grids");
    for (std::size_t i = 0; i < table.values.size(); ++i)
      if (table.values[i].size() != table.index_2.size() || result.values[i].size() != table.index_2.size())
        throw std::invalid_argument("greatest of tables with different grids");
    for (std::size_t i = 0; i < table.values.size(); ++i)
      for (std::size_t j = 0; j < table.values[i].size(); ++j) {
        std::vector<double> candidates{result.values[i][j], table.values[i][j]};
        result.values[i][j] = candidates[index_of_greatest(candidates)];
      }
  }
  return result;
}

namespace {

struct Measured {
  PointResult point;
  Expected    expected;
};

// Delay, transition and energy tables of one sensitising state, in library units
struct StateTables {
  liberty::Table delay_rise, slew_rise, delay_fall, slew_fall, energy_rise, energy_fall;

  StateTables(const std::vector<double>& slews, const std::vector<double>& loads) {
    const liberty::Table empty{slews, loads,
                               std::vector<std::vector<double>>(slews.size(), std::vector<double>(loads.size(), NAN))};
    delay_rise = slew_rise = delay_fall = slew_fall = energy_rise = energy_fall = empty;
  }

  void set(std::size_t i, std::size_t j, const PointResult& point, double load, double supply, double time_unit,
           double load_unit, double energy_unit) {
    for (const EdgeResult* edge : {&point.first, &point.second}) {
      double energy = edge->energy;
      if (edge->output_rises) energy -= load * load_unit * supply * supply;
      (edge->output_rises ? delay_rise : delay_fall).values[i][j]   = edge->delay / time_unit;
      (edge->output_rises ? slew_rise : slew_fall).values[i][j]     = edge->transition / time_unit;
      (edge->output_rises ? energy_rise : energy_fall).values[i][j] = energy / energy_unit;
    }
  }
};

bool extrapolated(double temperature) { return temperature < -40 || temperature > 125; }

std::string temperature_label(double temperature) { return format_number(temperature); }

}  // namespace

// ----------------------------------------------------------------------------
//  Bench and function
// ----------------------------------------------------------------------------
Bench make_bench(const config::Config& config, const std::string& title, const std::string& process,
                 const std::vector<CellPorts>& cells, const liberty::KitHeader& header, const JobPaths& paths) {
  BenchSetup setup;
  setup.family           = title;
  setup.corner           = process;
  setup.models_file      = config.models_file;
  setup.options_line     = config.options_line();
  setup.temperature_mode = config.temperature_mode;
  setup.template_dir     = paths.templates;
  setup.cache_dir        = paths.build + "/cache";
  setup.thresholds       = thresholds_of(header);
  return Bench(setup, cells);
}

Bench make_bench(const config::Config& config, const config::Family& family, const std::string& corner,
                 const liberty::KitHeader& header, const JobPaths& paths) {
  std::vector<CellPorts> cells;
  for (const std::string& cell : family.cells)
    cells.push_back(read_cell_ports(config.cell_dir + "/" + cell + ".sp", cell));
  return make_bench(config, family.name, corner, cells, header, paths);
}

TruthTable truth_table(Bench& bench, std::size_t cell, const Condition& condition) {
  const CellPorts& ports = bench.cells()[cell];
  TruthTable       table;
  table.inputs = ports.inputs;
  for (std::uint32_t v = 0; v < (1u << ports.inputs.size()); ++v) {
    const DcResult dc = bench.operating_point(cell, v, condition);
    if (dc.output > 0.9 * condition.supply) table.outputs.push_back(1);
    else if (dc.output < 0.1 * condition.supply) table.outputs.push_back(0);
    else
      throw SimulationError("cell " + ports.name + ": output settles at " + format_number(dc.output) +
                            " V for " + table.when(v) + ", not within 10% of a rail");
  }
  return table;
}

// ----------------------------------------------------------------------------
//  max_capacitance
// ----------------------------------------------------------------------------
double least_max_capacitance(Bench& bench, std::size_t cell, const std::vector<Condition>& conditions,
                             double target, double slew, double unit) {
  if (conditions.empty()) throw std::invalid_argument("max_capacitance without a condition");
  double                 least = std::numeric_limits<double>::infinity();
  const std::vector<Arc> arcs  = find_arcs(truth_table(bench, cell, conditions.front()));

  for (const Condition& condition : conditions) {
    for (const Arc& arc : arcs) {
      for (const Sensitisation& state : arc.states) {
        double scale = 1e-9;
        auto   transition_at = [&](double load) {
          const PointResult point = bench.transient(cell, arc.input_index, state.side_state, slew, load, condition, scale);
          return std::max(point.first.transition, point.second.transition) - target;
        };

        // Secant on the load; the transition is close to linear in it
        double a = 0.02 * unit, b = 0.1 * unit;
        double fa = transition_at(a), fb = transition_at(b);
        int    step = 0;
        while (std::abs(fb) > 0.002 * target) {
          if (++step > 12 || fb == fa)
            throw SimulationError("max_capacitance of " + bench.cells()[cell].name + " did not converge");
          const double next = std::clamp(b - fb * (b - a) / (fb - fa), b / 4, b * 4);
          a = b, fa = fb;
          b = next, fb = transition_at(b);
        }
        least = std::min(least, b);
      }
    }
  }
  return least;
}

namespace {

std::string max_capacitance_heading(const config::Config& config, const liberty::KitHeader& header) {
  std::ostringstream text;
  text << "# max_capacitance (" << header.capacitive_load_unit << ") at which the output transition reaches "
       << header.default_max_transition << " with a " << config.slew_last << " input slew\n";
  return text.str();
}

}  // namespace

void run_max_capacitance(const config::Config& config, const std::string& family_name, const std::string& corner,
                         const JobPaths& paths, const std::string& output) {
  const config::Family&     family = config.family(family_name);
  const liberty::KitHeader  header = liberty::read_corner_header(config.pdk_root, corner);
  Bench                     bench  = make_bench(config, family, corner, header, paths);
  const double              target = header.default_max_transition * header.time_scale();
  const double              slew   = config.slew_last * header.time_scale();
  const double              unit   = header.capacitance_scale();

  std::vector<Condition> conditions;
  for (double temperature : config.qualified) conditions.push_back({temperature, config.supply_nominal});

  std::ostringstream text;
  text << max_capacitance_heading(config, header);
  for (std::size_t c = 0; c < bench.cells().size(); ++c) {
    const double least = least_max_capacitance(bench, c, conditions, target, slew, unit);
    text << bench.cells()[c].name << " " << format_number(least / unit) << "\n";
    std::cout << bench.cells()[c].name << " max_capacitance " << format_number(least / unit) << "\n";
  }

  ngspice::write_text(output, text.str());
}

namespace {

std::map<std::string, double> read_max_capacitance(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  std::map<std::string, double> values;
  int                           number = 0;
  for (std::string line; std::getline(file, line);) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    std::string        cell, extra;
    double             value = 0;
    if (!(words >> cell >> value) || (words >> extra) || !(value > 0))
      throw std::runtime_error(path + ":" + std::to_string(number) + ": unparsed line");
    values[cell] = value;
  }
  return values;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Characterisation of one family at one temperature
// ----------------------------------------------------------------------------
config::Family one_cell(const config::Family& family, const std::string& cell) {
  const auto found = std::find(family.cells.begin(), family.cells.end(), cell);
  if (found == family.cells.end()) throw std::runtime_error("family " + family.name + " has no cell " + cell);
  config::Family single = family;
  single.cells          = {cell};
  single.areas          = {family.areas.at(static_cast<std::size_t>(found - family.cells.begin()))};
  return single;
}

namespace {

// Every cell of the bench at one condition; the summary goes to JOB.timing
void characterise_bench(const config::Config& config, Bench& bench, const liberty::KitHeader& header,
                        const std::string& corner, const std::string& figure_corner, const Condition& condition,
                        const std::vector<double>& areas, const std::map<std::string, double>& max_capacitance,
                        const std::string& max_capacitance_file, const std::string& job_name,
                        const std::string& output_dir, std::chrono::steady_clock::time_point started) {
  const double temperature = condition.temperature;
  const double time_unit    = header.time_scale();
  const double load_unit    = header.capacitance_scale();
  const double energy_unit  = header.voltage_scale() * header.voltage_scale() * load_unit;
  const double leakage_unit = header.leakage_power_scale();
  const std::vector<double> slews = geometric(config.slew_first, config.slew_last, config.slew_points);

  // Pin capacitance is taken at the slew nearest 0.1 ns and the smallest load
  std::size_t capacitance_slew = 0;
  for (std::size_t i = 0; i < slews.size(); ++i)
    if (std::abs(std::log(slews[i] / 0.1)) < std::abs(std::log(slews[capacitance_slew] / 0.1))) capacitance_slew = i;

  const std::string library_corner = config::corner_name(corner, temperature, condition.supply);
  fs::create_directories(output_dir);
  int    points              = 0;
  int    missed              = 0;
  double worst_interpolation = 0;

  for (std::size_t c = 0; c < bench.cells().size(); ++c) {
    const CellPorts& ports = bench.cells()[c];
    auto             found = max_capacitance.find(ports.name);
    if (found == max_capacitance.end())
      throw std::runtime_error(max_capacitance_file + ": no max_capacitance for " + ports.name);
    const std::vector<double> loads = geometric(config.load_first, found->second, config.load_points);

    const TruthTable table = truth_table(bench, c, condition);
    liberty::CellModel model;
    model.name = ports.name;
    model.area = areas.at(c);

    std::ostringstream figures;
    std::ostringstream specify;
    specify << "# related output rise fall (ns) at slew " << format_number(config.reference_slew) << ", load "
            << format_number(config.reference_load) << " of " << library_corner << "\n";
    figures << regress::figures_header << "\n";
    const std::string prefix = "cell/" + ports.name + "/" + format_number(condition.supply) + "V/T=" +
                               temperature_label(temperature) + "/";
    auto figure = [&](const std::string& name, double value, const char* unit) {
      figures << regress::figure_line(regress::numeric_figure(prefix + name, figure_corner, value, unit, temperature,
                                                              extrapolated(temperature), ""));
    };

    // Comparison points of the diff, which must lie on this cell's grid
    const std::vector<double>& comparison_loads = config.comparison_loads_of(ports.name);
    for (double load : comparison_loads)
      if (load < loads.front() || load > loads.back())
        throw std::runtime_error("cell " + ports.name + ": comparison load " + format_number(load) +
                                 " pF lies outside its grid, " + format_number(loads.front()) + " to " +
                                 format_number(loads.back()) + " pF");
    for (double slew : config.comparison_slews)
      if (slew < slews.front() || slew > slews.back())
        throw std::runtime_error("cell " + ports.name + ": comparison slew " + format_number(slew) +
                                 " ns lies outside the grid");

    // Leakage per input state
    for (std::uint32_t v = 0; v < table.outputs.size(); ++v) {
      const DcResult dc = bench.operating_point(c, v, condition);
      model.leakage.push_back({table.when(v), condition.supply * dc.supply_current / leakage_unit});
      figure("leakage@" + table.when(v), model.leakage.back().value, "nW");
    }

    liberty::OutputPin output;
    output.name            = ports.output;
    output.function        = liberty_function(table);
    output.max_capacitance = found->second;
    figure("max_capacitance", found->second, "pF");

    std::vector<std::vector<double>> rise_capacitance(ports.inputs.size()), fall_capacitance(ports.inputs.size());
    std::vector<ArcError>            arc_errors;
    std::vector<liberty::ReferenceArc> references;
    for (const Arc& arc : find_arcs(table)) {
      std::vector<double> arc_slews = slews, arc_loads = loads;
      std::vector<std::map<std::pair<double, double>, Measured>> memo(arc.states.size());

      auto measure = [&](std::size_t state, double slew, double load, Expected expected) -> const Measured& {
        auto found = memo[state].find({slew, load});
        if (found != memo[state].end()) return found->second;
        Measured measured;
        measured.point = bench.transient(c, arc.input_index, arc.states[state].side_state, slew * time_unit,
                                         load * load_unit, condition, expected);
        measured.expected = expected;
        ++points;
        return memo[state].emplace(std::make_pair(slew, load), measured).first->second;
      };

      // Grid, then a check at the centre of every grid cell; an interval whose centre misses half
      // the arcs bound is split, so that interpolation between points stays inside it
      std::vector<StateTables> tables;
      std::vector<double>      centre_ratios;
      for (int round = 0;; ++round) {
        tables.clear();
        for (std::size_t state = 0; state < arc.states.size(); ++state) {
          StateTables state_tables(arc_slews, arc_loads);
          Expected    first_expected;
          for (std::size_t i = 0; i < arc_slews.size(); ++i) {
            Expected expected = first_expected;
            for (std::size_t j = 0; j < arc_loads.size(); ++j) {
              if (j > 0) expected = expected.scaled(std::max(1.0, 0.8 * arc_loads[j] / arc_loads[j - 1]));
              const Measured& measured = measure(state, arc_slews[i], arc_loads[j], expected);
              expected = measured.expected;
              if (j == 0) first_expected = expected;
              state_tables.set(i, j, measured.point, arc_loads[j], condition.supply, time_unit, load_unit, energy_unit);
            }
          }
          tables.push_back(state_tables);
        }

        std::set<std::size_t> split_slews, split_loads, missed_slews, missed_loads;
        centre_ratios.clear();
        for (std::size_t state = 0; state < arc.states.size(); ++state) {
          for (std::size_t i = 0; i + 1 < arc_slews.size(); ++i) {
            for (std::size_t j = 0; j + 1 < arc_loads.size(); ++j) {
              const double slew  = geometric_middle(arc_slews[i], arc_slews[i + 1]);
              const double load  = geometric_middle(arc_loads[j], arc_loads[j + 1]);
              const Expected  expected = cautious(memo[state].at({arc_slews[i + 1], arc_loads[j + 1]}).expected,
                                                  memo[state].at({arc_slews[i], arc_loads[j + 1]}).expected);
              const Measured& centre   = measure(state, slew, load, expected);
              for (const EdgeResult* edge : {&centre.point.first, &centre.point.second}) {
                const liberty::Table& delay = edge->output_rises ? tables[state].delay_rise : tables[state].delay_fall;
                const liberty::Table& slope = edge->output_rises ? tables[state].slew_rise : tables[state].slew_fall;
                const double delay_bound = std::max(0.05 * std::abs(edge->delay), 2e-12) / time_unit;
                const double slope_bound = std::max(0.05 * std::abs(edge->transition), 2e-12) / time_unit;
                const double ratio =
                    std::max(std::abs(liberty::bilinear(delay, slew, load) - edge->delay / time_unit) / delay_bound,
                             std::abs(liberty::bilinear(slope, slew, load) - edge->transition / time_unit) / slope_bound);
                centre_ratios.push_back(ratio);
                if (ratio > 0.5) split_slews.insert(i), split_loads.insert(j);
                if (ratio > 1) missed_slews.insert(i), missed_loads.insert(j);
              }
            }
          }
        }
        const bool room = arc_slews.size() < 16 || arc_loads.size() < 16;
        if (!split_slews.empty() && round < 3 && room) {
          arc_slews = split_axis(arc_slews, split_slews, 16);
          arc_loads = split_axis(arc_loads, split_loads, 16);
          continue;
        }

        // An arc that still misses after three rounds splits only its missing intervals, for up
        // to three more rounds and 24 points an axis. The split of every interval over half the
        // bound fills a 16-point axis before it reaches a narrow bend.
        if (missed_slews.empty() || round >= 5) break;
        const std::vector<double> rescue_slews = split_axis(arc_slews, missed_slews, 24);
        const std::vector<double> rescue_loads = split_axis(arc_loads, missed_loads, 24);
        if (rescue_slews == arc_slews && rescue_loads == arc_loads) break;
        arc_slews = rescue_slews;
        arc_loads = rescue_loads;
      }
      // An arc still over the bound is recorded in CELL.arcs and left out by the liberty step
      const double worst = worst_ratio(centre_ratios);
      worst_interpolation = std::max(worst_interpolation, worst);
      arc_errors.push_back({arc.related_pin + "->" + ports.output, worst});
      if (!arc_written(worst)) ++missed;

      std::vector<liberty::Table> cell_rise, rise_transition, cell_fall, fall_transition, rise_power, fall_power;
      for (std::size_t state = 0; state < arc.states.size(); ++state) {
        cell_rise.push_back(tables[state].delay_rise);
        rise_transition.push_back(tables[state].slew_rise);
        cell_fall.push_back(tables[state].delay_fall);
        fall_transition.push_back(tables[state].slew_fall);
        rise_power.push_back(tables[state].energy_rise);
        fall_power.push_back(tables[state].energy_fall);
        const Measured& at = memo[state].at({slews[capacitance_slew], loads.front()});
        rise_capacitance[arc.input_index].push_back(at.point.first.charge / condition.supply / load_unit);
        fall_capacitance[arc.input_index].push_back(at.point.second.charge / condition.supply / load_unit);
      }

      liberty::TimingArc timing;
      timing.related_pin     = arc.related_pin;
      timing.timing_sense    = sense_name(arc.sense);
      timing.cell_rise       = greatest_of(cell_rise);
      timing.rise_transition = greatest_of(rise_transition);
      timing.cell_fall       = greatest_of(cell_fall);
      timing.fall_transition = greatest_of(fall_transition);
      output.timing.push_back(timing);
      liberty::ReferenceArc reference{arc.related_pin, ports.output, {}};
      const liberty::Table* reference_tables[] = {&timing.cell_rise, &timing.rise_transition, &timing.cell_fall,
                                                  &timing.fall_transition};
      for (std::size_t f = 0; f < liberty::derate_figures; ++f)
        reference.values[f] = liberty::bilinear(*reference_tables[f], config.reference_slew, config.reference_load);
      references.push_back(reference);
      specify << arc.related_pin << " " << ports.output << " "
              << format_number(liberty::bilinear(timing.cell_rise, config.reference_slew, config.reference_load)) << " "
              << format_number(liberty::bilinear(timing.cell_fall, config.reference_slew, config.reference_load))
              << "\n";

      // Energy is the mean over the sensitising states
      liberty::PowerArc power{arc.related_pin, rise_power.front(), fall_power.front()};
      for (std::size_t s = 1; s < rise_power.size(); ++s)
        for (std::size_t i = 0; i < arc_slews.size(); ++i)
          for (std::size_t j = 0; j < arc_loads.size(); ++j) {
            power.rise_power.values[i][j] += rise_power[s].values[i][j];
            power.fall_power.values[i][j] += fall_power[s].values[i][j];
          }
      for (auto* table_of : {&power.rise_power, &power.fall_power})
        for (auto& row : table_of->values)
          for (double& value : row) value /= static_cast<double>(rise_power.size());
      output.power.push_back(power);

      const std::string arc_name = arc.related_pin + "->" + ports.output + "/";
      figure(arc_name + "interpolation_error_of_bound", worst, "1");
      for (const regress::Figure& compared :
           regress::comparison_figures(timing, prefix + arc_name, figure_corner, temperature, extrapolated(temperature),
                                       config.comparison_slews, comparison_loads))
        figures << regress::figure_line(compared);
    }

    for (std::size_t k = 0; k < ports.inputs.size(); ++k) {
      if (rise_capacitance[k].empty())
        throw SimulationError("cell " + ports.name + ": input " + ports.inputs[k] + " has no timing arc");
      liberty::InputPin pin;
      pin.name = ports.inputs[k];
      for (double value : rise_capacitance[k]) pin.rise_capacitance += value / rise_capacitance[k].size();
      for (double value : fall_capacitance[k]) pin.fall_capacitance += value / fall_capacitance[k].size();
      pin.capacitance = 0.5 * (pin.rise_capacitance + pin.fall_capacitance);
      model.inputs.push_back(pin);
      figure(pin.name + "/capacitance", pin.capacitance, "pF");
    }
    model.outputs.push_back(output);

    const std::string group = liberty::write_cell(model, header.default_max_transition);
    for (const auto& [suffix, text] : {std::pair<std::string, std::string>{".cell", group},
                                       std::pair<std::string, std::string>{".figures.csv", figures.str()},
                                       std::pair<std::string, std::string>{".arcs", write_arc_errors(arc_errors)},
                                       std::pair<std::string, std::string>{".specify", specify.str()},
                                       std::pair<std::string, std::string>{
                                           ".reference",
                                           liberty::write_reference(
                                               references, "at slew " + format_number(config.reference_slew) +
                                                               " ns, load " + format_number(config.reference_load) +
                                                               " pF of " + library_corner)}}) {
      ngspice::write_text(output_dir + "/" + ports.name + suffix, text);
    }
  }

  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::ostringstream summary;
  summary << "job " << job_name << " " << library_corner << ": " << points << " points, " << bench.simulations
          << " ngspice analyses, " << bench.cache_hits << " cache hits, " << format_number(wall) << " s wall, "
          << format_number(bench.simulation_seconds) << " s in ngspice analyses, worst centre interpolation error "
          << format_number(100 * worst_interpolation) << "% of the arcs bound, " << missed
          << " arcs over it\n";
  std::cout << summary.str();
  ngspice::write_text(output_dir + "/" + job_name + ".timing", summary.str());
}

}  // namespace

void run_characterise(const config::Config& config, const std::string& family_name, const std::string& cell_name,
                      const std::string& corner, double temperature, const std::string& max_capacitance_file,
                      const JobPaths& paths, const std::string& output_dir) {
  const auto                    started = std::chrono::steady_clock::now();
  const config::Family          family  = one_cell(config.family(family_name), cell_name);
  const liberty::KitHeader      header  = liberty::read_corner_header(config.pdk_root, corner);
  const std::map<std::string, double> max_capacitance = read_max_capacitance(max_capacitance_file);
  Bench                         bench   = make_bench(config, family, corner, header, paths);
  const Condition               condition{temperature, config.supply_nominal};
  characterise_bench(config, bench, header, corner, corner, condition, family.areas, max_capacitance, max_capacitance_file,
                     cell_name, output_dir, started);
}

// ----------------------------------------------------------------------------
//  Library
// ----------------------------------------------------------------------------
namespace {

// Cell group of CELL.cell less its missed arcs, each named in the header comment. False when the
// cell is left out because none of its arcs is written.
bool library_group(const std::string& cell, const std::string& char_dir, const std::string& library_corner,
                   liberty::LibraryInfo& info, std::vector<CellArcs>& recorded, std::string& group) {
  const std::string path = char_dir + "/" + cell + ".cell";
  std::ifstream     file(path);
  if (!file) throw std::runtime_error("library " + info.name + ": no cell group " + path);
  std::ostringstream text;
  text << file.rdbuf();
  if (text.str().find("cell (\"" + cell + "\")") == std::string::npos)
    throw std::runtime_error("library " + info.name + ": " + path + " holds no group for " + cell);

  // Missed arcs
  group = text.str();
  CellArcs arcs{cell, read_arc_errors_file(char_dir + "/" + cell + ".arcs")};
  if (liberty::timing_groups(group) != static_cast<int>(arcs.arcs.size()))
    throw std::runtime_error("library " + info.name + ": " + cell + ".arcs does not list the arcs of " + path);
  for (const ArcError& arc : arcs.arcs) {
    if (arc_written(arc.ratio)) continue;
    group = liberty::without_arc(group, arc.arc.substr(0, arc.arc.find("->")));
    info.notes.push_back(miss_note(cell, arc, library_corner));
  }
  recorded.push_back(arcs);
  if (liberty::timing_groups(group) == 0) {
    info.notes.push_back(cell + " is left out: none of its arcs is written.");
    return false;
  }
  return true;
}

// A missed arc stops the step until it stands on the pending list
void stop_on_unlisted_misses(const std::vector<CellArcs>& recorded, const std::string& library_corner,
                             const std::string& library, const std::string& pending_path,
                             const std::vector<regress::PendingRow>& pending) {
  const std::vector<std::string> unlisted = unlisted_misses(recorded, library_corner, pending);
  if (unlisted.empty()) return;
  std::string message = "library " + library + ": arcs miss the arcs bound after refinement and have no row on " +
                        pending_path + ":";
  for (const std::string& miss : unlisted) message += "\n  " + miss;
  throw std::runtime_error(message);
}

}  // namespace

void run_library(const config::Config& config, const std::string& corner, double temperature,
                 const std::string& char_dir, const std::string& derate_path, const std::string& pending_path,
                 const std::string& output) {
  const liberty::KitHeader header = liberty::read_corner_header(config.pdk_root, corner);
  const std::string        library_corner = config::corner_name(corner, temperature, config.supply_nominal);
  const std::vector<regress::PendingRow> pending = regress::read_pending(ngspice::read_text(pending_path));
  liberty::LibraryInfo     info;
  info.name           = "uftex__" + library_corner;
  info.process_corner = corner;
  info.temperature    = temperature;
  info.voltage        = config.supply_nominal;
  info.extrapolated   = extrapolated(temperature);
  for (double other : library_temperatures(config))
    if (other != temperature)
      info.other_conditions.emplace_back(config::corner_name(corner, other, config.supply_nominal), other);
  const std::vector<liberty::DerateRow> derate =
      liberty::read_derate_csv(ngspice::read_text(derate_path), derate_path);

  std::vector<std::string> groups;
  std::vector<CellArcs>    recorded;
  for (const config::Family& family : config.families) {
    for (const std::string& cell : family.cells) {
      if (config.excluded(cell, info.name)) {
        info.notes.push_back(cell + " is left out: its model misses (signoff/pending).");
        continue;
      }
      std::string group;
      if (!library_group(cell, char_dir, library_corner, info, recorded, group)) continue;

      // Temperature derate about this library's own nominal temperature
      std::array<double, liberty::derate_figures> factors = liberty::derate_factors(derate, corner, cell);
      for (double& k : factors) k = liberty::derate_about(k, derate_nominal, temperature);
      const std::string factors_name = cell + "_temperature";
      info.library_groups.push_back(liberty::scaling_factors_group(factors_name, factors));
      groups.push_back(liberty::with_scaling_factors(group, factors_name));
    }
  }

  stop_on_unlisted_misses(recorded, library_corner, info.name, pending_path, pending);
  ngspice::write_text(output, liberty::write_library(info, header, groups));
}

// ----------------------------------------------------------------------------
//  Verilog with specify delays
// ----------------------------------------------------------------------------
void run_verilog(const config::Config& config, const std::string& char_dir, const std::string& output_dir) {
  fs::create_directories(output_dir);
  for (const config::Family& family : config.families) {
    for (const std::string& cell : family.cells) {
      const std::string model_path   = config.cell_dir + "/" + cell + ".v";
      const std::string specify_path = char_dir + "/" + cell + ".specify";
      std::ifstream     model_file(model_path), specify_file(specify_path);
      if (!model_file) throw std::runtime_error("verilog: cannot read " + model_path);
      if (!specify_file) throw std::runtime_error("verilog: cannot read " + specify_path);
      std::ostringstream model;
      model << model_file.rdbuf();
      std::set<std::string> missed;
      for (const ArcError& arc : read_arc_errors_file(char_dir + "/" + cell + ".arcs"))
        if (!arc_written(arc.ratio)) missed.insert(arc.arc);

      std::string block, heading;
      int         number = 0;
      for (std::string line; std::getline(specify_file, line);) {
        ++number;
        if (!line.empty() && line[0] == '#') {
          heading = line.substr(2);
          continue;
        }
        std::istringstream words(line);
        std::string        related, output, extra;
        double             rise = 0, fall = 0;
        if (!(words >> related >> output >> rise >> fall) || (words >> extra))
          throw std::runtime_error(specify_path + ":" + std::to_string(number) + ": unparsed line");
        if (missed.count(related + "->" + output)) continue;
        block += "    (" + related + " => " + output + ") = (" + format_number(rise) + ", " + format_number(fall) + ");\n";
      }
      if (block.empty() && missed.empty()) throw std::runtime_error(specify_path + ": no delay");

      std::string text = model.str();
      const std::size_t end = text.rfind("endmodule");
      if (end == std::string::npos) throw std::runtime_error(model_path + ": no endmodule");
      if (!block.empty())
        text.insert(end, "\n  // Written by uftex verilog: " + heading + "\n  specify\n" + block + "  endspecify\n");

      ngspice::write_text(output_dir + "/" + cell + ".v", text);
    }
  }
}

// ----------------------------------------------------------------------------
//  Kit cells
// ----------------------------------------------------------------------------
KitJob plan_kit_job(const config::Config& config, const std::string& cell, const std::string& corner) {
  KitJob job;
  job.corner      = kit::shipped_corner(config.pdk_root, corner);
  job.cell        = kit::read_kit_cell(kit::kit_spice_path(config.pdk_root), cell);
  kit::kit_flavours(job.cell);
  job.condition   = {job.corner.temperature, job.corner.supply};
  job.header_path = kit::kit_liberty_path(config.pdk_root, corner);
  job.area        = kit::macro_area(kit::kit_lef_path(config.pdk_root), cell);
  return job;
}

void run_kit_cell(const config::Config& config, const std::string& cell, const std::string& corner,
                  const JobPaths& paths, const std::string& netlist_dir, const std::string& output_dir) {
  const auto               started = std::chrono::steady_clock::now();
  const KitJob             job     = plan_kit_job(config, cell, corner);
  const liberty::KitHeader header  = liberty::read_kit_header(job.header_path);

  // The netlist is the kit's own, written out alone so that the bench includes nothing else
  fs::create_directories(netlist_dir);
  const std::string netlist = netlist_dir + "/" + cell + ".sp";
  kit::write_kit_cell(job.cell, netlist);
  Bench bench = make_bench(config, "kit", job.corner.process, {read_cell_ports(netlist, cell)}, header, paths);

  const double unit  = header.capacitance_scale();
  const double least = least_max_capacitance(bench, 0, {job.condition}, header.default_max_transition * header.time_scale(),
                                             config.slew_last * header.time_scale(), unit);
  fs::create_directories(output_dir);
  const std::string maxcap = output_dir + "/" + cell + ".maxcap";
  ngspice::write_text(maxcap, max_capacitance_heading(config, header) + cell + " " + format_number(least / unit) + "\n");
  std::cout << cell << " max_capacitance " << format_number(least / unit) << " after " << bench.simulations
            << " ngspice analyses\n";

  characterise_bench(config, bench, header, job.corner.process, corner, job.condition, {job.area},
                     {{cell, std::stod(format_number(least / unit))}}, maxcap, cell, output_dir, started);
}

std::string kit_library_name(const std::string& corner) { return "uftex_hd__" + corner; }

std::string kit_library_path(const std::string& build, const std::string& corner) {
  return build + "/kit/lib/" + kit_library_name(corner) + ".lib";
}

std::string kit_run_dir(const std::string& build, const std::string& cell, const std::string& corner) {
  return build + "/runs/kit_" + cell + "_" + corner;
}

void run_kit_library(const config::Config& config, const std::string& corner, const std::string& char_dir,
                     const std::string& pending_path, const std::string& output) {
  const kit::KitCorner     kit_corner = kit::shipped_corner(config.pdk_root, corner);
  const liberty::KitHeader header     = liberty::read_kit_header(kit::kit_liberty_path(config.pdk_root, corner));
  const std::vector<regress::PendingRow> pending = regress::read_pending(ngspice::read_text(pending_path));
  liberty::LibraryInfo info;
  info.name           = kit_library_name(corner);
  info.subject        = "sky130_fd_sc_hd cells, on the kit's own netlists";
  info.process_corner = kit_corner.process;
  info.temperature    = kit_corner.temperature;
  info.voltage        = kit_corner.supply;
  info.extrapolated   = extrapolated(kit_corner.temperature);
  info.notes.push_back("Cell names are the kit's. Each area is the SIZE of the cell's macro in sky130_fd_sc_hd.lef,");
  info.notes.push_back("because ngspice gives none.");

  std::vector<std::string> groups;
  std::vector<CellArcs>    recorded;
  for (const std::string& cell : config.kit_cells) {
    if (config.excluded(cell, info.name)) {
      info.notes.push_back(cell + " is left out: its model misses (signoff/pending).");
      continue;
    }
    std::string group;
    if (library_group(cell, char_dir, corner, info, recorded, group)) groups.push_back(group);
  }

  stop_on_unlisted_misses(recorded, corner, info.name, pending_path, pending);
  ngspice::write_text(output, liberty::write_library(info, header, groups));
}

// ----------------------------------------------------------------------------
//  Make rules
// ----------------------------------------------------------------------------
std::string job_rules(const config::Config& config, const std::string& config_path, const std::string& build,
                      const std::string& tool) {
  std::ostringstream rules;
  const std::string  flags = "--config " + config_path + " --build " + build;
  std::vector<std::string> libraries;
  std::vector<std::string> qualified_libraries;
  const std::string        sta_design      = "tests/cases/designs/adder4.v";
  const std::string        sta_constraints = "tests/cases/designs/adder4.sdc";

  rules << "# Written by uftex jobs from " << config_path << "\n";

  // Step outputs that the figure file collects, and the targets that write them
  std::vector<std::string> figure_inputs, figure_targets;

  // Targets that stop make on the checks that a step wrote down, which a diff run (CHECKS=flag)
  // leaves out so that it goes on past them
  std::vector<std::string> check_targets;
  auto check_target = [&](const std::string& target, const std::string& prerequisite, const std::string& checks) {
    rules << target << ": " << prerequisite << "\n\t" << tool << " checks --in " << checks << " --out $@\n\n";
    check_targets.push_back(target);
  };
  const unsigned cores = std::max(1u, std::thread::hardware_concurrency());
  rules << "CONFIG_JOBS := " << (config.jobs > 0 ? static_cast<unsigned>(config.jobs) : cores) << "\n";

  // This fragment and the resolved configuration follow every file of the base chain
  rules << "CONFIG_FILES :=";
  for (const std::string& file : config.files) rules << " " << file;
  rules << "\n" << build << "/jobs.mk: $(CONFIG_FILES)\n\n";

  // Step stamps
  // Every run checks each stamp, which is rewritten only when its keys or model files change.
  // The + prefix runs the check under make -n and make -q as well.
  std::map<std::string, std::string> stamp;
  rules << ".PHONY: FORCE\nFORCE:\n\n";
  for (const std::string& step : config::stamped_steps()) {
    stamp[step] = build + "/stamps/" + step + ".stamp";
    rules << stamp[step] << ": FORCE\n\t@+" << tool << " stamp " << flags << " --step " << step << " --out $@\n\n";
  }

  rules << "CELL_NETLISTS :=";
  for (const config::Family& family : config.families)
    for (const std::string& cell : family.cells) rules << " " << config.cell_dir << "/" << cell << ".sp";
  rules << "\nJOB_INPUTS := " << tool << " " << stamp["characterise"]
        << " $(CELL_NETLISTS) spice/char_bench.sp spice/char_cell.sp\n\n";

  for (const std::string& corner : config.corners) {
    const std::string kit_header = liberty::kit_header_path(config.pdk_root, corner);
    for (const config::Family& family : config.families) {
      const std::string maxcap = build + "/char/" + corner + "/" + family.name + ".maxcap";
      const std::string run    = build + "/runs/maxcap_" + family.name + "_" + corner;
      rules << maxcap << ": $(JOB_INPUTS) " << kit_header << "\n\t@mkdir -p " << run << "\n\t" << tool << " maxcap "
            << flags << " --family " << family.name << " --corner " << corner << " --out $@ > " << run
            << "/log 2>&1 || (tail -n 20 " << run << "/log; exit 1)\n\n";
    }
  }

  // Temperature derate of every cell, on the reference values of every library temperature
  const std::string derate = build + "/lib/derate.csv";
  std::string       all_timings;
  for (const std::string& corner : config.corners)
    for (double temperature : library_temperatures(config))
      for (const config::Family& family : config.families)
        for (const std::string& cell : family.cells)
          all_timings += " " + build + "/char/" + config::corner_name(corner, temperature, config.supply_nominal) +
                         "/" + cell + ".timing";
  rules << derate << ":" << all_timings << " " << stamp["characterise"] << "\n\t" << tool << " derate " << flags
        << " --out $@ --run \"make on " << config_path << " at commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)\"\n\n";

  for (const std::string& corner : config.corners) {
    const std::string kit_header = liberty::kit_header_path(config.pdk_root, corner);
    for (double temperature : library_temperatures(config)) {
      const std::string name   = config::corner_name(corner, temperature, config.supply_nominal);
      const std::string dir    = build + "/char/" + name;
      std::string       timings;
      for (const config::Family& family : config.families) {
        const std::string maxcap = build + "/char/" + corner + "/" + family.name + ".maxcap";
        for (const std::string& cell : family.cells) {
          const std::string timing = dir + "/" + cell + ".timing";
          const std::string run    = build + "/runs/char_" + cell + "_" + name;
          figure_inputs.push_back(dir + "/" + cell + ".figures.csv");
          figure_targets.push_back(timing);
          rules << timing << ": " << maxcap << " $(JOB_INPUTS) " << kit_header << "\n\t@mkdir -p " << run << "\n\t"
                << tool << " characterise " << flags << " --family " << family.name << " --cell " << cell
                << " --corner " << corner << " --temp " << format_number(temperature) << " --maxcap " << maxcap
                << " --out " << dir << " > " << run << "/log 2>&1 || (tail -n 20 " << run << "/log; exit 1)\n\n";
          timings += " " + timing;
        }
      }
      const std::string library = build + "/lib/uftex__" + name + ".lib";
      rules << library << ":" << timings << " " << derate << " " << stamp["characterise"] << " " << kit_header
            << " signoff/pending\n\t" << tool << " liberty " << flags << " --corner " << corner << " --temp "
            << format_number(temperature) << " --char " << dir << " --derate " << derate << " --out $@\n\n";
      libraries.push_back(library);
      if (!extrapolated(temperature)) qualified_libraries.push_back(library);
    }
  }
  // OpenSTA read-back of the derate, then the derate report
  const std::string derate_sta    = build + "/lib/derate_sta.csv";
  const std::string derate_report = build + "/reports/derate.md";
  rules << derate_sta << ":";
  for (const std::string& library : qualified_libraries) rules << " " << library;
  rules << " " << derate << " sta/derate.tcl\n\t" << tool << " derate-check " << flags << "\n\n";
  rules << derate_report << ": " << derate << " " << derate_sta << "\n\t" << tool << " derate-report " << flags
        << " --in " << derate << " --sta " << derate_sta << " --out $@\n\n";
  rules << "DERATE_REPORTS := " << derate_report << "\n";
  figure_inputs.push_back(derate);
  figure_targets.push_back(derate);

  // Mapping of the test design to each family of each qualified library and to the kit cells of
  // each kit library, timed by OpenSTA; then the longest sensitised path of each mapping in
  // ngspice, the gate of each corner and the report. A kit gate is named after its kit corner
  // (paths/tt_025C_1v80.csv), a project gate after its process (paths/tt.csv).
  struct Mapping {
    std::string library;
    std::string family;
    std::string gate;
    std::string inputs;   // of the path simulation besides the path file
  };
  std::vector<Mapping> mappings;
  for (const std::string& corner : config.corners)
    for (const std::string& library : qualified_libraries)
      if (fs::path(library).stem().string().rfind("uftex__" + corner + "_", 0) == 0)
        for (const config::Family& family : config.families)
          mappings.push_back({library, family.name, build + "/paths/" + corner + ".csv", "$(CELL_NETLISTS)"});
  for (const std::string& corner : config.kit_corners)
    mappings.push_back({kit_library_path(build, corner), config::kit_family, build + "/paths/" + corner + ".csv", ""});

  std::vector<std::string>                        sta_paths, path_gates;
  std::map<std::string, std::vector<std::string>> gate_results;
  for (const Mapping& mapping : mappings) {
    const std::string name = fs::path(mapping.library).stem().string();
    const std::string dir  = build + "/sta/" + name + "/" + mapping.family;
    const std::string path = dir + "/path.csv";
    rules << path << ": " << mapping.library << " " << tool << " " << sta_design << " " << sta_constraints
          << " sta/map.ys sta/map.abc sta/time.tcl\n\t@mkdir -p " << dir << "\n\t" << tool << " sta " << flags
          << " --library " << mapping.library << " --family " << mapping.family << " --design " << sta_design
          << " --sdc " << sta_constraints << " --out " << dir << " > " << dir << "/step.log 2>&1 || (tail -n 20 "
          << dir << "/step.log; exit 1)\n\n";
    sta_paths.push_back(path);

    const std::string result = build + "/paths/" + name + "/" + mapping.family + ".csv";
    const std::string log    = build + "/paths/" + name + "/" + mapping.family + ".log";
    rules << result << ": " << path << " " << mapping.library << " " << tool << " " << sta_constraints
          << " spice/path_bench.sp" << (mapping.inputs.empty() ? "" : " " + mapping.inputs) << "\n\t@mkdir -p "
          << build << "/paths/" << name << "\n\t" << tool << " path-sim " << flags << " --library "
          << mapping.library << " --family " << mapping.family << " --netlist " << dir << "/mapped.v --path "
          << path << " --sdc " << sta_constraints << " --out $@ > " << log << " 2>&1 || (tail -n 20 " << log
          << "; exit 1)\n\n";
    if (!gate_results.count(mapping.gate)) path_gates.push_back(mapping.gate);
    gate_results[mapping.gate].push_back(result);
  }
  rules << "STA_PATHS :=";
  for (const std::string& path : sta_paths) rules << " " << path;
  rules << "\n";

  for (const std::string& gate : path_gates) {
    std::string results, prerequisites;
    for (const std::string& result : gate_results.at(gate)) {
      results += (results.empty() ? "" : ",") + result;
      prerequisites += " " + result;
    }
    rules << gate << ":" << prerequisites << "\n\t" << tool << " path-gate " << flags << " --in " << results
          << " --out $@\n\n";
  }
  const std::string paths_report = build + "/reports/paths.md";
  std::string       gates;
  for (const std::string& gate : path_gates) gates += (gates.empty() ? "" : ",") + gate;
  rules << paths_report << ":";
  for (const std::string& gate : path_gates) rules << " " << gate;
  rules << "\n\t" << tool << " paths-report " << flags << " --in " << gates << " --out $@ --run \"make on "
        << config_path << ", commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)\"\n\n";
  rules << "PATH_REPORTS := " << paths_report << "\n";

  // Device sweeps, one job a device and corner, then one report a corner
  std::vector<std::string> reports;
  for (const std::string& corner : config.corners) {
    std::string sweeps;
    for (const config::Device& device : config.devices) {
      const std::string csv = build + "/devices/" + corner + "/" + device.name + ".csv";
      const std::string run = build + "/runs/device_" + device.name + "_" + corner;
      rules << csv << ": " << tool << " " << stamp["devices"] << " spice/device_sweep.sp\n\t@mkdir -p " << run << "\n\t"
            << tool << " device " << flags << " --device " << device.name << " --corner " << corner << " --out $@ > "
            << run << "/log 2>&1 || (tail -n 20 " << run << "/log; exit 1)\n\n";
      sweeps += " " + csv;
    }
    const std::string report = build + "/devices/devices." + corner + ".md";
    rules << report << ":" << sweeps << " " << stamp["devices"] << "\n\t" << tool << " device-report " << flags
          << " --corner " << corner << " --in " << build << "/devices/" << corner << " --out " << build << "/devices --run 'make on "
          << config_path << "'\n\tgnuplot " << build << "/devices/vth." << corner << ".gp\n\n";
    reports.push_back(report);
    figure_inputs.push_back(build + "/devices/figures." + corner + ".csv");
    figure_targets.push_back(report);

    // The report flags a failed value check, and this target stops make on it
    check_target(build + "/devices/checks." + corner + ".ok", report, build + "/devices/checks." + corner + ".txt");
  }
  rules << "DEVICE_REPORTS :=";
  for (const std::string& report : reports) rules << " " << report;
  rules << "\n";

  // Device tables, one job a device, corner and table temperature, then the checks of each
  // device and one report a corner. A stamp name holds no '=', which make would take for an
  // assignment, so it is not the table file itself.
  std::vector<std::string> table_reports;
  for (const std::string& corner : config.corners) {
    std::string checks;
    for (const std::string& name : config.table_devices) {
      const std::string dir   = build + "/tables/" + name + "/" + corner;
      const std::string check = build + "/tables/check." + name + "." + corner + ".csv";
      std::string       written;
      for (double temperature : table::temperatures_of(config)) {
        const std::string label = format_number(temperature);
        const std::string stamp_file = dir + "/.written_T" + label;
        const std::string run        = build + "/runs/tables_" + name + "_" + corner + "_T" + label;
        rules << stamp_file << ": " << tool << " " << stamp["tables"] << " spice/device_table.sp\n\t@mkdir -p " << run
              << "\n\t" << tool << " tables " << flags << " --device " << name << " --corner " << corner << " --temp "
              << label << " --out " << dir << " > " << run << "/log 2>&1 || (tail -n 20 " << run
              << "/log; exit 1)\n\ttouch $@\n\n";
        written += " " + stamp_file;
      }
      rules << check << ":" << written << " " << stamp["tables"] << "\n\t" << tool << " table-check " << flags
            << " --device " << name << " --corner " << corner << " --in " << dir << " --out $@\n\n";
      checks += (checks.empty() ? "" : ",") + check;
    }
    if (checks.empty()) continue;
    const std::string report = build + "/tables/tables." + corner + ".md";
    std::string prerequisites = checks;
    std::replace(prerequisites.begin(), prerequisites.end(), ',', ' ');
    rules << report << ": " << prerequisites << " " << stamp["tables"] << "\n\t" << tool << " table-report " << flags
          << " --corner " << corner << " --in " << checks << " --out $@ --run 'make on " << config_path << "'\n\n";
    table_reports.push_back(report);
  }
  rules << "TABLE_REPORTS :=";
  for (const std::string& report : table_reports) rules << " " << report;
  rules << "\n";

  // Solver study, one job a family and corner on the checked tables, then one report
  std::vector<std::string> study_tables, study_figures;
  if (config.study_enabled) {
    for (const std::string& corner : config.corners) {
      std::string tables;
      for (const std::string& name : config.table_devices)
        tables += " " + build + "/tables/check." + name + "." + corner + ".csv";
      const std::string kit_header = liberty::kit_header_path(config.pdk_root, corner);
      for (const config::Family& family : config.families) {
        const std::string csv = build + "/study/" + corner + "/" + family.name + ".csv";
        const std::string run = build + "/runs/study_" + family.name + "_" + corner;
        rules << csv << ":" << tables << " " << tool << " " << stamp["study"] << " " << kit_header
              << " $(CELL_NETLISTS)\n\t@mkdir -p " << run << "\n\t" << tool << " study " << flags << " --family "
              << family.name << " --corner " << corner << " --out $@ --run 'make on " << config_path << "' > " << run
              << "/log 2>&1 || (tail -n 20 " << run << "/log; exit 1)\n\n";
        study_tables.push_back(csv);
        study_figures.push_back(build + "/study/" + corner + "/" + family.name + ".figures.csv");
        figure_inputs.push_back(study_figures.back());
        figure_targets.push_back(csv);
      }
    }
    std::string inputs;
    for (const std::string& csv : study_tables) inputs += (inputs.empty() ? "" : ",") + csv;
    const std::string report = build + "/reports/study.md";
    rules << report << ":";
    for (const std::string& csv : study_tables) rules << " " << csv;
    rules << " " << stamp["study"] << "\n\t" << tool << " study-report " << flags << " --in " << inputs
          << " --study " << build << "/study --reports " << build << "/reports --run 'make on " << config_path
          << "'\n";
    std::set<std::string> cells;
    for (const config::Family& family : config.families) cells.insert(family.cells.begin(), family.cells.end());
    for (const std::string& cell : cells) rules << "\tgnuplot " << build << "/study/study." << cell << ".gp\n";
    rules << "\nSTUDY_REPORTS := " << report << "\n";
  } else {
    rules << "STUDY_REPORTS :=\n";
  }
  rules << "STUDY_FIGURES :=";
  for (const std::string& figures : study_figures) rules << " " << figures;
  rules << "\n";

  // Unseen-point gate, one job a family and corner, then one report a corner
  std::vector<std::string> gate_reports;
  for (const std::string& corner : config.corners) {
    const std::string kit_header = liberty::kit_header_path(config.pdk_root, corner);
    std::string       tables;
    for (const std::string& name : config.table_devices) tables += " " + build + "/tables/check." + name + "." + corner + ".csv";
    std::string results;
    for (const config::Family& family : config.families) {
      const std::string csv = build + "/gate/" + corner + "/" + family.name + ".csv";
      const std::string run = build + "/runs/gate_" + family.name + "_" + corner;
      rules << csv << ": " << tool << " " << stamp["gate"] << " " << config.gate_points << tables << " " << kit_header
            << " spice/char_bench.sp spice/char_cell.sp";
      for (const std::string& cell : family.cells) rules << " " << config.cell_dir << "/" << cell << ".sp";
      rules << "\n\t@mkdir -p " << run << "\n\t" << tool << " gate " << flags << " --family " << family.name
            << " --corner " << corner << " --checks $(CHECKS) --out $@ > " << run << "/log 2>&1 || (tail -n 40 "
            << run << "/log; exit 1)\n\n";
      results += (results.empty() ? "" : ",") + csv;
      figure_inputs.push_back(csv);
      figure_targets.push_back(csv);
    }
    const std::string report = build + "/gate/solver." + corner + ".md";
    std::string prerequisites = results;
    std::replace(prerequisites.begin(), prerequisites.end(), ',', ' ');
    rules << report << ": " << prerequisites << " " << stamp["gate"] << " " << config.gate_points << "\n\t" << tool
          << " gate-report " << flags << " --corner " << corner << " --in " << results << " --csv " << build
          << "/gate/" << corner << ".csv --checks $(CHECKS) --out $@ --run \"make on " << config_path
          << ", commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)\"\n\n";
    gate_reports.push_back(report);
    check_target(build + "/gate/checks." + corner + ".ok", report, build + "/gate/checks." + corner + ".txt");
  }
  rules << "GATE_REPORTS :=";
  for (const std::string& report : gate_reports) rules << " " << report;
  rules << "\n";

  // Inversion supply, one job an engine, family and corner, then one report of every corner
  std::vector<std::string> inversion_results;
  for (const std::string& corner : config.corners) {
    const std::string kit_header = liberty::kit_header_path(config.pdk_root, corner);
    std::string       tables;
    for (const std::string& name : config.table_devices) tables += " " + build + "/tables/check." + name + "." + corner + ".csv";
    for (const config::Family& family : config.families) {
      std::string netlists;
      for (const std::string& cell : family.cells) netlists += " " + config.cell_dir + "/" + cell + ".sp";
      for (const std::string engine : {"solver", "ngspice"}) {
        const std::string csv = build + "/inversion/" + corner + "/" + engine + "." + family.name + ".csv";
        const std::string run = build + "/runs/inversion_" + engine + "_" + family.name + "_" + corner;
        rules << csv << ": " << tool << " " << stamp["inversion"] << " " << kit_header << netlists
              << (engine == "solver" ? tables : " spice/char_bench.sp spice/char_cell.sp") << "\n\t@mkdir -p " << run
              << "\n\t" << tool << " inversion " << flags << " --engine " << engine << " --family " << family.name
              << " --corner " << corner << " --out $@ > " << run << "/log 2>&1 || (tail -n 40 " << run
              << "/log; exit 1)\n\n";
        inversion_results.push_back(csv);
        figure_inputs.push_back(csv);
        figure_targets.push_back(csv);
      }
    }
  }
  const std::string inversion_report = build + "/reports/inversion.md";
  std::string       inversion_inputs;
  for (const std::string& csv : inversion_results) inversion_inputs += (inversion_inputs.empty() ? "" : ",") + csv;
  rules << inversion_report << ":";
  for (const std::string& csv : inversion_results) rules << " " << csv;
  rules << " " << stamp["inversion"] << "\n\t" << tool << " inversion-report " << flags << " --in " << inversion_inputs
        << " --inversion " << build << "/inversion --reports " << build << "/reports --checks $(CHECKS) --run \"make on "
        << config_path
        << ", commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)\"\n";
  {
    std::vector<std::string> cells;
    for (const config::Family& family : config.families) cells.insert(cells.end(), family.cells.begin(), family.cells.end());
    for (const std::string& cell : cells) rules << "\tgnuplot " << build << "/inversion/inversion." << cell << ".gp\n";
  }
  rules << "\nINVERSION_REPORTS := " << inversion_report << "\n";
  check_target(build + "/inversion/checks.ok", inversion_report, build + "/inversion/checks.txt");
  figure_inputs.push_back(build + "/inversion/comparison.figures.csv");
  figure_targets.push_back(inversion_report);

  // Verilog delays come from the first corner at 25 C, or at its first temperature without one
  const double nominal = std::count(config.qualified.begin(), config.qualified.end(), 25.0) ? 25.0 : config.qualified.front();
  const std::string nominal_dir =
      build + "/char/" + config::corner_name(config.corners.front(), nominal, config.supply_nominal);
  const std::string verilog = build + "/verilog/.written";
  rules << verilog << ":";
  for (const config::Family& family : config.families)
    for (const std::string& cell : family.cells) rules << " " << nominal_dir << "/" << cell << ".timing";
  for (const config::Family& family : config.families)
    for (const std::string& cell : family.cells) rules << " " << config.cell_dir << "/" << cell << ".v";
  rules << " " << stamp["characterise"] << "\n\t" << tool << " verilog " << flags << " --char " << nominal_dir
        << " --out " << build << "/verilog && touch $@\n\n";
  rules << "VERILOG := " << verilog << "\n";

  // Kit cells, one job a cell and corner on the kit's own netlist, then one library a corner
  const std::string        kit_spice = kit::kit_spice_path(config.pdk_root);
  const std::string        kit_lef   = kit::kit_lef_path(config.pdk_root);
  std::vector<std::string> kit_libraries;
  for (const std::string& corner : config.kit_corners) {
    const std::string kit_liberty = kit::kit_liberty_path(config.pdk_root, corner);
    const std::string dir         = build + "/kit/" + corner;
    std::string       timings;
    for (const std::string& cell : config.kit_cells) {
      const std::string timing = dir + "/" + cell + ".timing";
      const std::string run    = kit_run_dir(build, cell, corner);
      rules << timing << ": " << tool << " " << stamp["characterise"] << " " << kit_spice << " " << kit_lef << " "
            << kit_liberty << " spice/char_bench.sp spice/char_cell.sp\n\t@mkdir -p " << run << "\n\t" << tool
            << " kit-cell " << flags << " --cell " << cell << " --corner " << corner << " --netlist " << run
            << " --out " << dir << " > " << run << "/log 2>&1 || (tail -n 20 " << run << "/log; exit 1)\n\n";
      timings += " " + timing;
      figure_inputs.push_back(dir + "/" + cell + ".figures.csv");
      figure_targets.push_back(timing);
    }
    const std::string library = kit_library_path(build, corner);
    rules << library << ":" << timings << " " << tool << " " << stamp["characterise"] << " " << kit_liberty
          << " signoff/pending\n\t" << tool << " kit-liberty " << flags << " --corner " << corner << " --char "
          << dir << " --out $@\n\n";
    kit_libraries.push_back(library);
  }
  rules << "KIT_LIBRARIES :=";
  for (const std::string& library : kit_libraries) rules << " " << library;
  rules << "\n";

  rules << "LIBRARIES :=";
  for (const std::string& library : libraries) rules << " " << library;
  rules << "\n\n";

  // One figure file of the run, which the regression diff reads
  const std::string figures = build + "/figures.csv";
  std::string       inputs;
  for (const std::string& input : figure_inputs) inputs += (inputs.empty() ? "" : ",") + input;
  rules << figures << ":";
  for (const std::string& target : figure_targets) rules << " " << target;
  rules << "\n\t" << tool << " figures --in " << inputs << " --out $@ --run \"make on " << config_path
        << " at commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)\"\n\n";
  rules << "FIGURES := " << figures << "\n";
  rules << "CHECK_TARGETS :=";
  for (const std::string& target : check_targets) rules << " " << target;
  rules << "\n";
  return rules.str();
}

}  // namespace uftex::characterise
