// ============================================================================
//  sweep.cpp  Table sweeps and checks against ngspice
// ============================================================================
#include "table/sweep.hpp"

#include "device/sweep.hpp"
#include "ngspice/deck.hpp"
#include "ngspice/runner.hpp"
#include "ngspice/session.hpp"
#include "ngspice/sha256.hpp"
#include "table/playback.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <random>
#include <sstream>

namespace uftex::table {

namespace fs = std::filesystem;
using ngspice::SimulationError;

// ----------------------------------------------------------------------------
//  Grid and temperatures
// ----------------------------------------------------------------------------
namespace {

std::string number(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

std::vector<double> series(double first, double last, double step) {
  std::vector<double> values;
  const int count = static_cast<int>(std::lround((last - first) / step));
  for (int k = 0; k <= count; ++k) values.push_back(std::round((first + k * step) * 1e6) / 1e6);
  return values;
}

constexpr double fine_gate_first = -0.3;   // V, 20 mV steps from here up
constexpr double fine_drain_last = 0.2;    // V, 5 mV steps up to here
constexpr double junction_step   = 0.005;  // V, the lattice of Vds - Vbs on the grid
constexpr double ac_amplitude    = 0.01;   // V
constexpr double ac_frequency    = 1e8;    // Hz
constexpr int    cgg_points_per_table = 10;

}  // namespace

std::vector<double> table_temperatures(const std::vector<double>& qualified) {
  std::vector<double> sorted = qualified;
  std::sort(sorted.begin(), sorted.end());
  std::vector<double> temperatures;
  for (std::size_t i = 0; i < sorted.size(); ++i) {
    if (i > 0) temperatures.push_back(0.5 * (sorted[i - 1] + sorted[i]));
    temperatures.push_back(sorted[i]);
  }
  return temperatures;
}

Grid table_grid() {
  Grid grid;
  grid.vds = series(0.0, fine_drain_last, 0.005);
  const std::vector<double> coarse_drain = series(fine_drain_last + 0.02, 2.6, 0.02);
  grid.vds.insert(grid.vds.end(), coarse_drain.begin(), coarse_drain.end());
  grid.vgs = series(-2.6, -0.4, 0.1);
  const std::vector<double> fine = series(fine_gate_first, 2.6, 0.02);
  grid.vgs.insert(grid.vgs.end(), fine.begin(), fine.end());
  grid.vbs = series(-2.6, 0.0, 0.2);
  const std::vector<double> forward = series(0.1, 0.6, 0.1);
  grid.vbs.insert(grid.vbs.end(), forward.begin(), forward.end());
  return grid;
}

std::vector<double> temperatures_of(const config::Config& config) {
  std::vector<double> temperatures = config.table_temperatures;
  if (temperatures.empty()) {
    temperatures = table_temperatures(config.qualified);
    if (config.study_enabled) temperatures.insert(temperatures.end(), config.probe.begin(), config.probe.end());
    std::sort(temperatures.begin(), temperatures.end());
    temperatures.erase(std::unique(temperatures.begin(), temperatures.end()), temperatures.end());
    return temperatures;
  }
  std::sort(temperatures.begin(), temperatures.end());
  if (temperatures.size() < 2 || std::adjacent_find(temperatures.begin(), temperatures.end()) != temperatures.end())
    throw TableError("config: tables.temperatures needs two or more distinct temperatures");
  return temperatures;
}

bool outside_qualified(const config::Config& config, double temperature) {
  if (config.qualified.empty()) throw TableError("config: no qualified temperature");
  const auto [low, high] = std::minmax_element(config.qualified.begin(), config.qualified.end());
  return temperature < *low || temperature > *high;
}

std::vector<double> checked_temperatures(const config::Config& config) {
  std::vector<double> checked;
  for (double temperature : temperatures_of(config))
    if (!outside_qualified(config, temperature)) checked.push_back(temperature);
  if (checked.size() < 2)
    throw TableError("config: fewer than two table temperatures lie in the qualified range, so none can be checked");
  return checked;
}

std::vector<double> check_temperatures(const config::Config& config) {
  const std::vector<double> checked = checked_temperatures(config);
  std::vector<double>       result;
  std::vector<bool>         covered(checked.size(), false);
  for (std::size_t t = 0; t + 1 < checked.size(); ++t) {
    if (checked[t + 1] - checked[t] > config.table_span) continue;
    covered[t] = covered[t + 1] = true;
    for (double share : {1.0 / 3, 2.0 / 3})
      result.push_back(std::round((checked[t] + share * (checked[t + 1] - checked[t])) * 1e6) / 1e6);
  }
  for (std::size_t t = 0; t < checked.size(); ++t)
    if (!covered[t]) result.push_back(checked[t]);
  std::sort(result.begin(), result.end());
  return result;
}

std::vector<double> unchecked_temperatures(const config::Config& config) {
  std::vector<double> unchecked;
  for (double temperature : temperatures_of(config))
    if (outside_qualified(config, temperature)) unchecked.push_back(temperature);
  return unchecked;
}

std::string table_path(const std::string& directory, double temperature) {
  return directory + "/T=" + number(temperature) + ".bin";
}

// ----------------------------------------------------------------------------
//  Deck
// ----------------------------------------------------------------------------
namespace {

std::string table_deck(const config::Config& config, const config::Device& device, const std::string& corner,
                       const std::string& templates) {
  return device::render_device_deck(config, device, corner, templates + "/device_table.sp", ac_amplitude);
}

std::string temperature_command(const config::Config& config, double temperature) {
  return (config.temperature_mode == "tnom" ? "option tnom=" : "option temp=") + number(temperature);
}

std::string instance(const config::Device& device, const std::string& parameter) {
  return "@m.xdut.m" + device.model + "[" + parameter + "]";
}

// Charge of a two-terminal capacitance that depends on its own voltage only (a junction or
// a gate overlap), by trapezoidal integration of the model's capacitance from 0 V
class ChargeIntegral {
 public:
  ChargeIntegral(const std::map<double, double>& capacitance, const std::string& what) : what_(what) {
    if (capacitance.size() < 2 || !capacitance.count(0.0))
      throw SimulationError(what_ + " charge: capacitance samples do not reach 0 V");
    for (const auto& [voltage, value] : capacitance) {
      voltages_.push_back(voltage);
      capacitance_.push_back(value);
    }
    charge_.assign(voltages_.size(), 0.0);
    const std::size_t zero = std::find(voltages_.begin(), voltages_.end(), 0.0) - voltages_.begin();
    for (std::size_t i = zero + 1; i < voltages_.size(); ++i)
      charge_[i] = charge_[i - 1] + 0.5 * (capacitance_[i] + capacitance_[i - 1]) * (voltages_[i] - voltages_[i - 1]);
    for (std::size_t i = zero; i-- > 0;)
      charge_[i] = charge_[i + 1] - 0.5 * (capacitance_[i] + capacitance_[i + 1]) * (voltages_[i + 1] - voltages_[i]);
  }

  double capacitance(double voltage) const { return interpolate(capacitance_, voltage); }
  double charge(double voltage) const { return interpolate(charge_, voltage); }

 private:
  double interpolate(const std::vector<double>& values, double voltage) const {
    if (voltage < voltages_.front() - 1e-9 || voltage > voltages_.back() + 1e-9)
      throw SimulationError(what_ + " charge: " + number(voltage) + " V lies outside the sampled range");
    const std::size_t upper = std::min<std::size_t>(
        std::max<std::size_t>(std::upper_bound(voltages_.begin(), voltages_.end(), voltage) - voltages_.begin(), 1),
        voltages_.size() - 1);
    const double u = (voltage - voltages_[upper - 1]) / (voltages_[upper] - voltages_[upper - 1]);
    return values[upper - 1] + u * (values[upper] - values[upper - 1]);
  }

  std::string         what_;
  std::vector<double> voltages_, capacitance_, charge_;
};

// Samples of a capacitance against its own voltage. The first sample at a voltage is kept,
// and the largest spread of later ones is recorded for the log: the model's overlap
// capacitances also follow other terminals slightly (1.3% for pfet_01v8 at 25 C). The Cgg
// check of the finished table holds the result.
void add_sample(std::map<double, double>& samples, double& spread, double voltage, double value) {
  const double key = std::round(voltage * 1e6) / 1e6;
  auto [found, inserted] = samples.emplace(key, value);
  if (!inserted) spread = std::max(spread, std::abs(found->second - value) / std::max(std::abs(value), 1e-20));
}

}  // namespace

// ----------------------------------------------------------------------------
//  Sweeps
// ----------------------------------------------------------------------------
void run_tables(const config::Config& config, const config::Device& device, const std::string& corner,
                const std::string& build, const std::string& templates, const std::string& output_dir,
                const std::vector<double>& temperatures) {
  const std::vector<double> configured = temperatures_of(config);
  for (double temperature : temperatures)
    if (std::find(configured.begin(), configured.end(), temperature) == configured.end())
      throw TableError("tables: " + number(temperature) + " C is not a table temperature of the configuration");
  const std::vector<double>& selected = temperatures.empty() ? configured : temperatures;

  const double      sign = device.p_channel ? -1.0 : 1.0;
  const Grid        grid = table_grid();
  const std::string deck = table_deck(config, device, corner, templates);
  ngspice::Runner   runner(deck, "device_table " + device.name + " " + corner, build + "/cache",
                           fs::current_path().string());

  const std::vector<std::string> saved{"vdrain#branch",          instance(device, "qg"),    instance(device, "qd"),
                                       instance(device, "qs"),   instance(device, "qb"),    instance(device, "capbd"),
                                       instance(device, "capbs"), instance(device, "cgso"), instance(device, "cgdo"),
                                       instance(device, "cgbo")};
  std::string save_command = "save";
  for (const std::string& name : saved) save_command += " " + name;

  const std::size_t coarse     = std::find(grid.vgs.begin(), grid.vgs.end(), fine_gate_first) - grid.vgs.begin();
  const std::size_t fine_drain = std::find(grid.vds.begin(), grid.vds.end(), fine_drain_last) - grid.vds.begin() + 1;
  fs::create_directories(output_dir);

  for (double temperature : selected) {
    const std::string setting = temperature_command(config, temperature);
    DeviceTable       table;
    table.device      = device.name;
    table.corner      = corner;
    table.temperature = temperature;
    table.grid        = grid;
    const std::size_t size = grid.vbs.size() * grid.vgs.size() * grid.vds.size();
    for (auto& values : table.values) values.assign(size, NAN);
    std::string keys;

    // The model's qg leaves out the overlap charges, which are integrated here from its
    // overlap capacitances, as the junction charges are from its junction capacitances
    std::map<double, double> drain_junction, source_junction, source_overlap, drain_overlap, bulk_overlap;
    double                   spread = 0;
    for (std::size_t k = 0; k < grid.vbs.size(); ++k) {
      for (int range = 0; range < 2; ++range) {
        for (int drain_range = 0; drain_range < 2; ++drain_range) {
          const std::size_t first = range == 0 ? 0 : coarse;
          const std::size_t last  = range == 0 ? coarse - 1 : grid.vgs.size() - 1;
          const double      step  = range == 0 ? 0.1 : 0.02;
          const std::size_t drain_first = drain_range == 0 ? 0 : fine_drain;
          const std::size_t drain_last  = drain_range == 0 ? fine_drain - 1 : grid.vds.size() - 1;
          const double      drain_step  = drain_range == 0 ? 0.005 : 0.02;
          const std::vector<std::string> commands{
              setting, save_command, "alter @vbulk[dc] = " + number(sign * grid.vbs[k]), "alter @vgate[dc] = 0",
              "alter @vdrain[dc] = 0",
              "dc vdrain " + number(sign * grid.vds[drain_first]) + " " + number(sign * grid.vds[drain_last]) + " " +
                  number(sign * drain_step) + " vgate " + number(sign * grid.vgs[first]) + " " +
                  number(sign * grid.vgs[last]) + " " + number(sign * step)};
          std::vector<std::string> names = saved;
          names.push_back("v-sweep");
          const auto vectors = runner.run(commands, names);
          keys += ngspice::cache_key(runner.deck(), commands, ngspice::Session::instance().version(), "");

          const std::size_t columns = drain_last - drain_first + 1;
          const std::size_t rows    = last - first + 1;
          for (const std::string& name : names)
            if (vectors.at(name).size() != rows * columns)
              throw SimulationError("table " + device.name + ": " + name + " holds " +
                                    std::to_string(vectors.at(name).size()) + " points, expected " +
                                    std::to_string(rows * columns));

          for (std::size_t r = 0; r < rows; ++r) {
            for (std::size_t c = 0; c < columns; ++c) {
              const std::size_t n = r * columns + c;
              const std::size_t i = first + r;
              const std::size_t j = drain_first + c;
              if (std::abs(sign * vectors.at("v-sweep")[n] - grid.vds[j]) > 1e-9)
                throw SimulationError("table " + device.name + ": sweep value " + number(vectors.at("v-sweep")[n]) +
                                      " off the grid");
              // ngspice reports the BSIM4 charges of a p-channel instance in the n-channel sense
              // already, so they take no sign here, unlike the currents and voltages
              const double qg = vectors.at(saved[1])[n], qd = vectors.at(saved[2])[n];
              const double qs = vectors.at(saved[3])[n], qb = vectors.at(saved[4])[n];

              // The intrinsic charges of the model must balance
              const double scale = std::max({std::abs(qg), std::abs(qd), std::abs(qs), std::abs(qb), 1e-18});
              if (std::abs(qg + qd + qs + qb) > 1e-3 * scale)
                throw SimulationError("table " + device.name + ": intrinsic charges do not balance at Vgs = " +
                                      number(grid.vgs[i]) + ", Vds = " + number(grid.vds[j]));

              table.at(id, k, i, j) = j == 0 ? 0.0 : -sign * vectors.at(saved[0])[n];
              table.at(Quantity::qg, k, i, j) = qg;
              table.at(Quantity::qd, k, i, j) = qd;
              table.at(Quantity::qs, k, i, j) = qs;
              table.at(Quantity::qb, k, i, j) = qb;
              // Junction capacitances follow the internal body nodes of the model's body resistor
              // network, so they are taken on the Vgs = -0.3 V row, where almost no current flows
              if (r == 0 && range == 1) {
                add_sample(drain_junction, spread, grid.vds[j] - grid.vbs[k], vectors.at(saved[5])[n]);
                if (j == 0) add_sample(source_junction, spread, -grid.vbs[k], vectors.at(saved[6])[n]);
              }
              add_sample(source_overlap, spread, grid.vgs[i], vectors.at(saved[7])[n]);
              add_sample(drain_overlap, spread, grid.vgs[i] - grid.vds[j], vectors.at(saved[8])[n]);
              add_sample(bulk_overlap, spread, grid.vgs[i] - grid.vbs[k], vectors.at(saved[9])[n]);
            }
          }
        }
      }
    }

    // Junction current with drain, gate and source at 0 and the bulk swept, where the drain
    // terminal carries the drain junction alone. It spans Vds - Vbs of the whole grid, and the
    // channel current is the drain terminal current less it.
    const double first_junction = grid.vds.front() - grid.vbs.back();
    const double last_junction  = grid.vds.back() - grid.vbs.front();
    const auto   junction_points =
        static_cast<std::size_t>(std::lround((last_junction - first_junction) / junction_step)) + 1;
    {
      const std::vector<std::string> commands{
          setting, "save vdrain#branch", "alter @vgate[dc] = 0", "alter @vdrain[dc] = 0",
          "dc vbulk " + number(-sign * last_junction) + " " + number(-sign * first_junction) + " " +
              number(sign * junction_step)};
      const auto vectors = runner.run(commands, {"vdrain#branch", "v-sweep"});
      keys += ngspice::cache_key(runner.deck(), commands, ngspice::Session::instance().version(), "");
      const std::vector<double>& current = vectors.at("vdrain#branch");
      const std::vector<double>& bulk    = vectors.at("v-sweep");
      if (current.size() != junction_points || bulk.size() != junction_points)
        throw SimulationError("table " + device.name + ": the junction sweep holds " + std::to_string(current.size()) +
                              " points, expected " + std::to_string(junction_points));
      table.junction.voltage.assign(junction_points, NAN);
      table.junction.current.assign(junction_points, NAN);
      for (std::size_t n = 0; n < junction_points; ++n) {
        const double      voltage = -sign * bulk[n];
        const std::size_t m = static_cast<std::size_t>(std::lround((voltage - first_junction) / junction_step));
        const double      on_lattice = std::round((first_junction + m * junction_step) * 1e6) / 1e6;
        if (m >= junction_points || std::abs(voltage - on_lattice) > 1e-9)
          throw SimulationError("table " + device.name + ": junction sweep value " + number(bulk[n]) + " off the grid");
        table.junction.voltage[m] = on_lattice;
        table.junction.current[m] = -sign * current[n];
      }
    }
    const auto junction_at = [&](double vds, double vbs) {
      const auto m = static_cast<std::size_t>(std::lround((vds - vbs - first_junction) / junction_step));
      if (m >= junction_points || std::abs(table.junction.voltage[m] - (vds - vbs)) > 1e-9)
        throw SimulationError("table " + device.name + ": Vds - Vbs = " + number(vds - vbs) +
                              " V is off the junction sweep");
      return table.junction.current[m];
    };

    // Both junctions are drawn alike, so the finely sampled drain junction serves the source
    // too; the source samples must agree with it
    const ChargeIntegral drain(drain_junction, "drain junction");
    for (const auto& [voltage, value] : source_junction)
      if (std::abs(drain.capacitance(voltage) - value) > 1e-3 * value)
        throw SimulationError("table " + device.name + ": source and drain junctions differ at " + number(voltage) +
                              " V");
    const ChargeIntegral gate_source(source_overlap, "gate-source overlap");
    const ChargeIntegral gate_drain(drain_overlap, "gate-drain overlap");
    const ChargeIntegral gate_bulk(bulk_overlap, "gate-bulk overlap");
    for (std::size_t k = 0; k < grid.vbs.size(); ++k)
      for (std::size_t i = 0; i < grid.vgs.size(); ++i)
        for (std::size_t j = 0; j < grid.vds.size(); ++j) {
          const double vgs = grid.vgs[i], vds = grid.vds[j], vbs = grid.vbs[k];
          const double overlap_source = gate_source.charge(vgs);
          const double overlap_drain  = gate_drain.charge(vgs - vds);
          const double overlap_bulk   = gate_bulk.charge(vgs - vbs);
          const double junction_drain  = drain.charge(vds - vbs);
          const double junction_source = drain.charge(-vbs);
          table.at(Quantity::qg, k, i, j) += overlap_source + overlap_drain + overlap_bulk;
          table.at(Quantity::qs, k, i, j) += -overlap_source + junction_source;
          table.at(Quantity::qd, k, i, j) += -overlap_drain + junction_drain;
          table.at(Quantity::qb, k, i, j) += -overlap_bulk - junction_drain - junction_source;
          if (j > 0) table.at(id, k, i, j) -= junction_at(vds, vbs);
        }

    for (const auto& values : table.values)
      for (double value : values)
        if (!std::isfinite(value)) throw SimulationError("table " + device.name + ": a grid point was not swept");
    for (double value : table.junction.current)
      if (!std::isfinite(value)) throw SimulationError("table " + device.name + ": a junction point was not swept");
    table.cache_key = ngspice::sha256_hex(keys);
    write_table(table, table_path(output_dir, temperature));
    std::cout << "table " << device.name << " " << corner << " T=" << number(temperature)
              << " written; capacitance samples spread by " << number(100 * spread) << "% at most\n";
  }
}

// ----------------------------------------------------------------------------
//  Checks against direct ngspice runs
// ----------------------------------------------------------------------------
namespace {

struct CheckPoint {
  double vgs, vds, vbs, temperature;
};

std::string describe(const CheckPoint& point) {
  return "Vgs " + number(point.vgs) + " V; Vds " + number(point.vds) + " V; Vbs " + number(point.vbs) + " V; " +
         number(point.temperature) + " C";
}

// A value at least `margin` away from every grid line
double off_grid(std::mt19937& random, double low, double high, const std::vector<double>& lines, double margin) {
  std::uniform_real_distribution<double> draw(low, high);
  for (int attempt = 0; attempt < 1000; ++attempt) {
    const double value = draw(random);
    bool         clear = true;
    for (double line : lines) clear = clear && std::abs(value - line) >= margin;
    if (clear) return std::round(value * 1e6) / 1e6;
  }
  throw TableError("check points: no value off the grid between " + number(low) + " and " + number(high));
}

}  // namespace

CheckSummary run_table_checks(const config::Config& config, const config::Device& device, const std::string& corner,
                              const std::string& build, const std::string& templates, const std::string& table_dir) {
  // Probe tables lie outside the qualified range, where no bound of these checks was set, so
  // they are left out and the study marks every result from them extrapolated
  const double              sign         = device.p_channel ? -1.0 : 1.0;
  const std::vector<double> temperatures = checked_temperatures(config);
  TableSet                  set;
  for (double temperature : temperatures)
    set.add(read_table(table_path(table_dir, temperature), device.name, corner, temperature));
  const Grid& grid = set.tables().front().grid;

  // Fixed points: off the grid in Vgs and Vds, between Vbs planes and between table
  // temperatures. Every ngspice temperature change sets up the whole model library again, so
  // the points share a few temperatures, a third and two thirds into each interval, and are
  // run in temperature order. A table beside no interval of the interpolation span is checked
  // at its own temperature, because no run interpolates away from it.
  const std::vector<double> sampled = check_temperatures(config);

  std::mt19937 random(config.table_seed);
  std::vector<CheckPoint> points;
  for (int n = 0; n < config.table_check_points; ++n) {
    CheckPoint point;
    point.vgs         = off_grid(random, fine_gate_first, grid.vgs.back(), grid.vgs, 0.002);
    point.vds         = off_grid(random, grid.vds.front(), grid.vds.back(), grid.vds, 0.002);
    point.vbs         = off_grid(random, grid.vbs.front(), grid.vbs.back(), grid.vbs, 0.02);
    point.temperature = sampled[static_cast<std::size_t>(n) % sampled.size()];
    points.push_back(point);
  }
  std::stable_sort(points.begin(), points.end(),
                   [](const CheckPoint& a, const CheckPoint& b) { return a.temperature < b.temperature; });

  const std::string deck = table_deck(config, device, corner, templates);
  ngspice::Runner   runner(deck, "table_check " + device.name + " " + corner, build + "/cache",
                           fs::current_path().string());
  std::vector<std::string> commands;
  for (std::size_t n = 0; n < points.size(); ++n) {
    const CheckPoint& point = points[n];
    if (n == 0 || point.temperature != points[n - 1].temperature)
      commands.push_back(temperature_command(config, point.temperature));
    commands.push_back("alter @vbulk[dc] = " + number(sign * point.vbs));
    commands.push_back("alter @vgate[dc] = " + number(sign * point.vgs));
    commands.push_back("alter @vdrain[dc] = " + number(sign * point.vds));
    commands.push_back("op");
  }
  const auto direct = runner.run(commands, {"id"}, [&](ngspice::Session& session) {
    ngspice::Vectors vectors;
    for (const std::string& command : commands) {
      session.command(command);
      if (command != "op") continue;
      vectors["id"].push_back(-sign * session.real_vector("vdrain#branch").at(0));
      session.destroy_plots();
    }
    return vectors;
  });

  CheckSummary summary;
  summary.device = device.name;
  summary.corner = corner;
  summary.points = static_cast<int>(points.size());
  std::vector<double> interpolated;
  // the model's drain terminal current is the channel current and the drain junction
  for (const CheckPoint& p : points)
    interpolated.push_back(set.at(id, p.vgs, p.vds, p.vbs, p.temperature).value +
                           set.junction(p.vds - p.vbs, p.temperature).value);
  const BandError above = worst_in_band(direct.at("id"), interpolated, check_current_floor, INFINITY);
  summary.gated_points  = above.points;
  if (above.points > 0) {
    summary.worst_id_error = above.error;
    summary.worst_id_point = describe(points[above.index]);
  }

  // Subthreshold points are reported, not gated
  const BandError below = worst_in_band(direct.at("id"), interpolated, subthreshold_current_floor, check_current_floor);
  summary.subthreshold_points = below.points;
  if (below.points > 0) {
    summary.worst_subthreshold_error = below.error;
    summary.worst_subthreshold_point = describe(points[below.index]);
  }

  // Gate capacitance: the derivative of the interpolated qg along Vgs, taken in the middle of
  // a Vgs interval where it is defined, against Cgg by AC at the gate. The model's own cgg
  // output is not used, because it holds the internal body nodes of its body resistor network
  // fixed and so reads up to 3% high in saturation.
  std::vector<std::string> cgg_commands;
  std::vector<CheckPoint>  nodes;
  const std::size_t fine = std::find(grid.vgs.begin(), grid.vgs.end(), fine_gate_first) - grid.vgs.begin();
  for (const DeviceTable& table : set.tables()) {
    cgg_commands.push_back(temperature_command(config, table.temperature));
    for (int n = 0; n < cgg_points_per_table; ++n) {
      const std::size_t i = std::uniform_int_distribution<std::size_t>(fine, grid.vgs.size() - 2)(random);
      const std::size_t j = std::uniform_int_distribution<std::size_t>(0, grid.vds.size() - 1)(random);
      const std::size_t k = std::uniform_int_distribution<std::size_t>(0, grid.vbs.size() - 1)(random);
      const double      gate = std::round(0.5 * (grid.vgs[i] + grid.vgs[i + 1]) * 1e6) / 1e6;
      nodes.push_back({gate, grid.vds[j], grid.vbs[k], table.temperature});
      cgg_commands.push_back("alter @vbulk[dc] = " + number(sign * grid.vbs[k]));
      cgg_commands.push_back("alter @vgate[dc] = " + number(sign * gate));
      cgg_commands.push_back("alter @vdrain[dc] = " + number(sign * grid.vds[j]));
      cgg_commands.push_back("ac lin 1 " + number(ac_frequency) + " " + number(ac_frequency));
    }
  }
  const auto model = runner.run(cgg_commands, {"cgg"}, [&](ngspice::Session& session) {
    ngspice::Vectors vectors;
    for (const std::string& command : cgg_commands) {
      session.command(command);
      if (command.rfind("ac ", 0) != 0) continue;
      const auto current = session.complex_vector("vgate#branch").at(0);
      vectors["cgg"].push_back(std::abs(current.imag()) / (2 * M_PI * ac_frequency * ac_amplitude));
      session.destroy_plots();
    }
    return vectors;
  });
  std::vector<double> cgg_errors;
  for (std::size_t n = 0; n < nodes.size(); ++n) {
    const DeviceTable& table = set.tables().at(n / cgg_points_per_table);
    const double slope = lookup(table, Quantity::qg, nodes[n].vgs, nodes[n].vds, nodes[n].vbs).d_vgs;
    const double reference = model.at("cgg").at(n);
    cgg_errors.push_back(std::abs(slope - reference) / std::abs(reference));
  }
  summary.cgg_points = static_cast<int>(cgg_errors.size());
  const std::size_t worst_cgg = worst_of(cgg_errors);
  summary.worst_cgg_error     = cgg_errors[worst_cgg];
  summary.worst_cgg_point     = describe(nodes[worst_cgg]);

  // Playback of the Id table of the first table temperature through table3D, at the same
  // voltages. The code model interpolates linearly, so it is held to its own bound.
  const DeviceTable& first = set.tables().front();
  const std::string  table3d = table_dir + "/T=" + number(first.temperature) + ".table3d";
  write_table3d(first, table3d);
  const std::string deck3d = playback_deck(table3d, config.models_file, corner, device.model, device.p_channel,
                                           device.width, device.length, device::diffusion * device.width,
                                           2 * (device.width + device::diffusion));
  std::vector<PlaybackPoint> voltages;
  for (const CheckPoint& point : points) voltages.push_back({point.vgs, point.vds, point.vbs});
  const auto played = run_playback(deck3d, voltages, first.temperature, "table_playback " + device.name,
                                   build + "/cache", config.temperature_mode == "tnom");
  std::vector<double> transistor, table;
  for (const PlaybackResult& result : played) {
    transistor.push_back(result.transistor);
    table.push_back(result.table);
  }
  const BandError playback = worst_in_band(transistor, table, check_current_floor, INFINITY);
  summary.playback_points  = playback.points;
  if (playback.points > 0) {
    CheckPoint at                = points[playback.index];
    at.temperature               = first.temperature;
    summary.worst_playback_error = playback.error;
    summary.worst_playback_point = describe(at);
  }
  return summary;
}

// ----------------------------------------------------------------------------
//  Gate and report
// ----------------------------------------------------------------------------
bool check_passes(const CheckSummary& summary) {
  return summary.gated_points > 0 && summary.worst_id_error <= check_id_bound && summary.cgg_points > 0 &&
         summary.worst_cgg_error <= check_cgg_bound && summary.playback_points > 0 &&
         summary.worst_playback_error <= check_playback_bound;
}

std::string check_failure(const CheckSummary& summary) {
  std::ostringstream text;
  text << summary.device << " " << summary.corner << ":";
  if (summary.gated_points == 0) text << " no check point lies above the current floor;";
  if (summary.worst_id_error > check_id_bound)
    text << " Id off by " << 100 * summary.worst_id_error << "% at " << summary.worst_id_point << " (bound "
         << 100 * check_id_bound << "%);";
  if (summary.cgg_points == 0) text << " no Cgg point;";
  if (summary.worst_cgg_error > check_cgg_bound)
    text << " dqg/dVgs off by " << 100 * summary.worst_cgg_error << "% at " << summary.worst_cgg_point << " (bound "
         << 100 * check_cgg_bound << "%);";
  if (summary.playback_points == 0) text << " no playback point;";
  if (summary.worst_playback_error > check_playback_bound)
    text << " table3D playback off by " << 100 * summary.worst_playback_error << "% at "
         << summary.worst_playback_point << " (bound " << 100 * check_playback_bound << "%);";
  return text.str();
}

namespace {

const char* const summary_header =
    "device,corner,points,gated_points,worst_id_error,worst_id_point,subthreshold_points,worst_subthreshold_error,"
    "worst_subthreshold_point,cgg_points,worst_cgg_error,worst_cgg_point,playback_points,worst_playback_error,"
    "worst_playback_point";
constexpr std::size_t summary_fields = 15;

void count_field(const std::string& field, const std::string& path) {
  const bool digits = !field.empty() && field.size() < 10 &&
                      std::all_of(field.begin(), field.end(), [](unsigned char c) { return std::isdigit(c); });
  if (!digits) throw TableError(path + ": point count '" + field + "' is not a whole number");
}

void error_field(const std::string& field, const std::string& path) {
  char*        end   = nullptr;
  const double value = std::strtod(field.c_str(), &end);
  if (field.empty() || *end != '\0' || !std::isfinite(value) || value < 0)
    throw TableError(path + ": error '" + field + "' is not a finite number of at least 0");
}

}  // namespace

void write_check_summary(const CheckSummary& summary, const std::string& path) {
  std::ostringstream text;
  text << summary_header << "\n"
       << summary.device << "," << summary.corner << "," << summary.points << "," << summary.gated_points << ","
       << number(summary.worst_id_error) << "," << summary.worst_id_point << "," << summary.subthreshold_points << ","
       << number(summary.worst_subthreshold_error) << "," << summary.worst_subthreshold_point << ","
       << summary.cgg_points << ","
       << number(summary.worst_cgg_error) << "," << summary.worst_cgg_point << "," << summary.playback_points << ","
       << number(summary.worst_playback_error) << "," << summary.worst_playback_point << "\n";
  ngspice::write_text(path, text.str());
}

void write_check_report(const std::string& summaries, const std::string& corner, const std::string& run,
                        const std::string& output, const std::vector<double>& unchecked) {
  // Summaries
  std::vector<std::vector<std::string>> rows;
  std::stringstream list(summaries);
  for (std::string path; std::getline(list, path, ',');) {
    std::ifstream file(path);
    if (!file) throw TableError("cannot read " + path);
    std::string header, row, extra;
    if (!std::getline(file, header) || header != summary_header || !std::getline(file, row))
      throw TableError(path + ": not a table check summary");
    if (std::getline(file, extra) && !extra.empty()) throw TableError(path + ": more than one summary row");
    std::vector<std::string> fields;
    std::stringstream        stream(row);
    for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
    if (!row.empty() && row.back() == ',') fields.push_back("");
    if (fields.size() != summary_fields)
      throw TableError(path + ": " + std::to_string(fields.size()) + " fields, expected " +
                       std::to_string(summary_fields));
    for (std::size_t column : {2, 3, 6, 9, 12}) count_field(fields[column], path);
    for (std::size_t column : {4, 7, 10, 13}) error_field(fields[column], path);
    rows.push_back(fields);
  }
  if (rows.empty()) throw TableError("table report: no summary");

  auto percent = [](const std::string& field, const std::string& count) {
    if (count == "0") return std::string("none");
    std::ostringstream value;
    value.setf(std::ios::fixed);
    value.precision(3);
    value << 100 * std::stod(field) << "%";
    return value.str();
  };
  auto at = [](const std::string& point, const std::string& count) { return count == "0" ? "-" : point; };

  std::ostringstream text;
  text << "# Device table checks, " << corner << " corner\n\n"
       << "Written by uftex from run " << run << ".";
  if (!unchecked.empty()) {
    text << " The tables at";
    for (std::size_t i = 0; i < unchecked.size(); ++i)
      text << (i == 0 ? " " : i + 1 == unchecked.size() ? " and " : ", ") << number(unchecked[i]);
    text << " C lie outside the qualified range and are built for the solver study only. They are not checked, "
            "and every result that uses them is marked extrapolated.";
  }
  text << "\n\n";

  // Id against ngspice
  text << "## Id against ngspice\n\n"
       << "Each device is checked at fixed points off the grid in Vgs and Vds, between Vbs planes and between "
          "table temperatures, against a direct ngspice operating point. Points above "
       << number(check_current_floor * 1e6) << " uA are held to " << number(100 * check_id_bound)
       << "%. Points above " << number(subthreshold_current_floor * 1e9) << " nA up to "
       << number(check_current_floor * 1e6) << " uA are reported and not held to a bound.\n\n"
       << "| Device | Points | Above 1 uA | Worst error | At | 1 nA to 1 uA | Worst error | At |\n"
       << "|---|---|---|---|---|---|---|---|\n";
  for (const auto& f : rows)
    text << "| " << f[0] << " | " << f[2] << " | " << f[3] << " | " << percent(f[4], f[3]) << " | " << at(f[5], f[3])
         << " | " << f[6] << " | " << percent(f[7], f[6]) << " | " << at(f[8], f[6]) << " |\n";

  // Cgg
  text << "\n## Gate capacitance\n\n"
       << "The slope dqg/dVgs of the interpolated gate charge is taken in the middle of a Vgs interval, at "
       << cgg_points_per_table << " random points a table, and compared with Cgg from an AC analysis at the gate ("
       << number(ac_amplitude * 1e3) << " mV at " << number(ac_frequency / 1e6) << " MHz), bound "
       << number(100 * check_cgg_bound) << "%.\n\n"
       << "| Device | Points | Worst error | At |\n"
       << "|---|---|---|---|\n";
  for (const auto& f : rows)
    text << "| " << f[0] << " | " << f[9] << " | " << percent(f[10], f[9]) << " | " << at(f[11], f[9]) << " |\n";

  // Playback
  text << "\n## table3D playback\n\n"
       << "The Id table of the first table temperature is run through the XSPICE table3D code model beside the "
          "transistor, at the voltages of the Id check points and that temperature, in one DC sweep. Points above "
       << number(check_current_floor * 1e6) << " uA are held to " << number(100 * check_playback_bound) << "%.\n\n"
       << "| Device | Above 1 uA | Worst error | At |\n"
       << "|---|---|---|---|\n";
  for (const auto& f : rows)
    text << "| " << f[0] << " | " << f[12] << " | " << percent(f[13], f[12]) << " | " << at(f[14], f[12]) << " |\n";

  ngspice::write_text(output, text.str());
}

// ----------------------------------------------------------------------------
//  Worst pick
// ----------------------------------------------------------------------------
std::size_t worst_of(const std::vector<double>& errors) {
  if (errors.empty()) throw TableError("worst of no errors");
  std::size_t worst = 0;
  for (std::size_t i = 0; i < errors.size(); ++i) {
    if (!std::isfinite(errors[i])) throw TableError("worst of a missing error");
    if (errors[i] > errors[worst]) worst = i;
  }
  return worst;
}

BandError worst_in_band(const std::vector<double>& reference, const std::vector<double>& value, double lower,
                        double upper) {
  if (reference.size() != value.size())
    throw TableError("band error: " + std::to_string(reference.size()) + " references for " +
                     std::to_string(value.size()) + " values");
  if (!(lower < upper)) throw TableError("band error: the lower limit is not below the upper one");

  BandError                band;
  std::vector<double>      errors;
  std::vector<std::size_t> index;
  for (std::size_t n = 0; n < reference.size(); ++n) {
    if (!std::isfinite(reference[n]) || !std::isfinite(value[n]))
      throw TableError("band error: point " + std::to_string(n) + " holds a value that is not finite");
    const double magnitude = std::abs(reference[n]);
    if (magnitude <= lower || magnitude > upper) continue;
    errors.push_back(std::abs(value[n] - reference[n]) / magnitude);
    index.push_back(n);
  }
  band.points = static_cast<int>(errors.size());
  if (errors.empty()) return band;
  const std::size_t worst = worst_of(errors);
  band.error              = errors[worst];
  band.index              = index[worst];
  return band;
}

}  // namespace uftex::table
