// ============================================================================
//  sweep.cpp  Device sweeps, extraction and temperature fits
// ============================================================================
#include "device/sweep.hpp"

#include "device/extract.hpp"
#include "ngspice/deck.hpp"
#include "ngspice/runner.hpp"
#include "ngspice/session.hpp"
#include "regress/figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <map>
#include <sstream>
#include <tuple>

namespace uftex::device {

namespace fs = std::filesystem;
using ngspice::SimulationError;

const char* const method_names[4] = {"vth_cc", "vth_sd", "vth_cd", "vth_le"};

double method_value(const DevicePoint& point, int method) {
  switch (method) {
    case 0: return point.vth_cc;
    case 1: return point.vth_sd;
    case 2: return point.vth_cd;
    case 3: return point.vth_le;
  }
  throw std::out_of_range("no threshold voltage method " + std::to_string(method));
}

// ----------------------------------------------------------------------------
//  Sweep settings
// ----------------------------------------------------------------------------
namespace {

constexpr double linear_drain   = 0.05;    // V
// Start the Id-Vgs sweeps at -1.8 V, because at -0.6 V the swing window of pfet_01v8 at ff
// and fs begins above the flat part of its swing. The first current then lies under a tenth
// of the current floor at every corner up to 150 C.
constexpr double gate_first     = -1.8;    // V
constexpr double gate_step      = 0.005;   // V
constexpr double drain_step     = 0.010;   // V
constexpr double cgg_first      = -0.5;    // V
constexpr double ac_amplitude   = 0.01;    // V
constexpr double ac_frequency   = 1e8;     // Hz
constexpr double swing_top      = 1e-3;    // of Id(Vth_cc), top of the swing window
constexpr double swing_base     = 10;      // times the current at the first gate bias
constexpr int    swing_passes   = 10;
constexpr double zero_celsius   = 273.15;
const double     drive_fractions[] = {1.0 / 3, 1.0 / 2, 2.0 / 3, 5.0 / 6, 1.0};

std::string number(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

// Magnitude sweep from a DC analysis: x is the swept magnitude, y the magnitude of one
// terminal's current
Sweep magnitude_sweep(const ngspice::Vectors& vectors, const std::string& swept, const std::string& current,
                      double sign) {
  Sweep sweep;
  sweep.x = vectors.at(swept);
  sweep.y = vectors.at(current);
  for (double& x : sweep.x) x = std::round(sign * x * 1e6) / 1e6;
  for (double& y : sweep.y) y = std::abs(y);
  return sweep;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Deck of one device
// ----------------------------------------------------------------------------
std::string render_device_deck(const config::Config& config, const config::Device& device, const std::string& corner,
                               const std::string& template_path, double ac_amplitude) {
  return ngspice::render(ngspice::read_text(template_path),
                         {{"model", device.model},
                          {"corner", corner},
                          {"models", config.models_file},
                          {"options", config.options_line()},
                          {"ac", number(ac_amplitude)},
                          {"w", number(device.width)},
                          {"l", number(device.length)},
                          {"ad", number(diffusion * device.width)},
                          {"as", number(diffusion * device.width)},
                          {"pd", number(2 * (device.width + diffusion))},
                          {"ps", number(2 * (device.width + diffusion))}},
                         fs::path(template_path).filename().string());
}

// ----------------------------------------------------------------------------
//  Sweeps and extraction
// ----------------------------------------------------------------------------
std::vector<DevicePoint> sweep_device(const config::Config& config, const config::Device& device,
                                      const std::string& corner, const std::string& build,
                                      const std::string& templates) {
  const double      sign   = device.p_channel ? -1.0 : 1.0;
  const double      supply = device.supply;
  const std::string deck   = render_device_deck(config, device, corner, templates + "/device_sweep.sp", ac_amplitude);
  ngspice::Runner runner(deck, "device_sweep " + device.name + " " + corner, build + "/cache",
                         fs::current_path().string());

  std::vector<double> temperatures = config.qualified;
  temperatures.insert(temperatures.end(), config.probe.begin(), config.probe.end());
  std::sort(temperatures.begin(), temperatures.end());

  std::vector<DevicePoint> points;
  for (double temperature : temperatures) {
    const std::string setting =
        (config.temperature_mode == "tnom" ? "option tnom=" : "option temp=") + number(temperature);
    auto gate_sweep = [&](double drain) {
      return runner.run({setting, "alter @vgate[dc] = 0", "alter @vdrain[dc] = " + number(sign * drain),
                         "dc vgate " + number(sign * gate_first) + " " + number(sign * supply) + " " +
                             number(sign * gate_step)},
                        {"v(gate)", "vdrain#branch", "vsource#branch", "vbulk#branch"});
    };
    const ngspice::Vectors linear_vectors     = gate_sweep(linear_drain);
    const ngspice::Vectors saturation_vectors = gate_sweep(supply);
    const Sweep linear     = magnitude_sweep(linear_vectors, "v(gate)", "vsource#branch", sign);
    const Sweep saturation = magnitude_sweep(saturation_vectors, "v(gate)", "vdrain#branch", sign);
    const Sweep off_source = magnitude_sweep(saturation_vectors, "v(gate)", "vsource#branch", sign);
    const Sweep off_bulk   = magnitude_sweep(saturation_vectors, "v(gate)", "vbulk#branch", sign);

    // Output curves are kept in the cache and the figures
    std::vector<Sweep> output_curves;
    for (double fraction : drive_fractions) {
      const auto vectors = runner.run({setting, "alter @vdrain[dc] = 0", "alter @vgate[dc] = " + number(sign * fraction * supply),
                                       "dc vdrain 0 " + number(sign * supply) + " " + number(sign * drain_step)},
                                      {"v(drain)", "vdrain#branch"});
      output_curves.push_back(magnitude_sweep(vectors, "v(drain)", "vdrain#branch", sign));
    }

    // Cgg from the imaginary gate current at one frequency, one AC analysis a gate bias
    std::vector<std::string> commands{setting, "alter @vdrain[dc] = 0"};
    const int biases = static_cast<int>(std::lround((supply - cgg_first) / gate_step)) + 1;
    std::vector<double> gate_levels;
    for (int k = 0; k < biases; ++k) {
      gate_levels.push_back(std::round((cgg_first + k * gate_step) * 1e6) / 1e6);
      commands.push_back("alter @vgate[dc] = " + number(sign * gate_levels.back()));
      commands.push_back("ac lin 1 " + number(ac_frequency) + " " + number(ac_frequency));
    }
    const auto capacitance = runner.run(commands, {"cgg"}, [&](ngspice::Session& session) {
      ngspice::Vectors vectors;
      std::vector<double>& cgg = vectors["cgg"];
      for (std::size_t c = 0; c < commands.size(); ++c) {
        session.command(commands[c]);
        if (commands[c].rfind("ac ", 0) != 0) continue;
        const auto current = session.complex_vector("vgate#branch");
        cgg.push_back(std::abs(current.at(0).imag()) / (2 * M_PI * ac_frequency * ac_amplitude));
        session.destroy_plots();
      }
      return vectors;
    });
    const Sweep cgg_sweep{gate_levels, capacitance.at("cgg")};

    DevicePoint point;
    point.device       = device.name;
    point.corner       = corner;
    point.temperature  = temperature;
    point.extrapolated = temperature < -40 || temperature > 125;
    try {
      extract_point(point, linear, saturation, cgg_sweep, config.current_floor, temperature + zero_celsius);
      off_currents(point, off_source, off_bulk, config.current_floor, config.gmin() * supply);
    } catch (const ExtractError& error) {
      throw ExtractError(device.name + " at " + corner + ", " + number(temperature) + " C: " + error.what());
    }
    points.push_back(point);
  }
  return points;
}

// ----------------------------------------------------------------------------
//  Extraction of one temperature
// ----------------------------------------------------------------------------
void extract_point(DevicePoint& point, const Sweep& linear, const Sweep& saturation, const Sweep& cgg,
                   double current_floor, double kelvin) {
  point.vth_sd = vth_sd(linear);
  point.vth_le = vth_le(linear);
  point.vth_cd = vth_cd(cgg);

  const Subthreshold weak = settle_swing(linear, linear_drain, current_floor, kelvin,
                                        swing_top * current_at(linear, point.vth_sd));
  point.swing  = weak.swing.swing;
  point.vth_cc = weak.constant.vth;
  point.n      = weak.constant.n;
  point.beta   = weak.constant.beta;
  point.ion = current_at(saturation, saturation.x.back());
  point.cgg = current_at(cgg, cgg.x.back());
}

// The window's top follows Id(Vth_cc), and Vth_cc needs n from the swing, so the two are
// taken again until the top settles
Subthreshold settle_swing(const Sweep& linear, double vds, double current_floor, double kelvin, double first_top) {
  Subthreshold result;
  result.base = std::max(swing_base * linear.y.at(0), current_floor);
  result.top  = first_top;
  for (int pass = 0;; ++pass) {
    result.swing    = subthreshold_swing(linear, result.base, result.top);
    result.constant = vth_cc(linear, vds, result.swing.swing, kelvin);
    const double next = swing_top * result.constant.current;
    if (std::abs(next / result.top - 1) < 1e-3) return result;
    if (pass + 1 == swing_passes)
      throw ExtractError("swing window top did not settle in " + std::to_string(swing_passes) + " passes (" +
                         number(result.top) + " A, then " + number(next) + " A)");
    result.top = next;
  }
}

// Ioff is the source current at Vgs = 0, the channel leakage. The bulk current holds the
// drain junction with gmin across it, which is taken off.
void off_currents(DevicePoint& point, const Sweep& source, const Sweep& bulk, double current_floor,
                  double gmin_current) {
  const double channel  = current_at(source, 0.0);
  const double junction = current_at(bulk, 0.0) - gmin_current;
  if (junction < -current_floor)
    throw ExtractError("bulk current " + number(current_at(bulk, 0.0)) + " A at Vgs = 0 is below the gmin current " +
                       number(gmin_current) + " A");
  point.ioff_below_floor      = channel < current_floor;
  point.ijunction_below_floor = junction < current_floor;
  point.ioff      = point.ioff_below_floor ? current_floor : channel;
  point.ijunction = point.ijunction_below_floor ? current_floor : junction;
}

// ----------------------------------------------------------------------------
//  Device CSV
// ----------------------------------------------------------------------------
namespace {

const char* const csv_header =
    "device,corner,temperature_c,extrapolated,vth_cc_v,vth_sd_v,vth_cd_v,vth_le_v,ss_mv_dec,ion_a,ioff_a,ijunction_a,n,"
    "beta_a_v2,cgg_f";
constexpr std::size_t csv_fields  = 15;
const char* const     below_floor = "below_floor";

std::string current_field(double value, bool under) {
  if (under) return below_floor;
  std::ostringstream text;
  text << std::setprecision(9) << value;
  return text.str();
}

std::string csv_row(const DevicePoint& p) {
  std::ostringstream row;
  row << std::setprecision(9) << p.device << "," << p.corner << "," << p.temperature << ","
      << (p.extrapolated ? "yes" : "no") << "," << p.vth_cc << "," << p.vth_sd << "," << p.vth_cd << "," << p.vth_le
      << "," << p.swing << "," << p.ion << "," << current_field(p.ioff, p.ioff_below_floor) << ","
      << current_field(p.ijunction, p.ijunction_below_floor) << "," << p.n << "," << p.beta << "," << p.cgg << "\n";
  return row.str();
}

}  // namespace

void write_device_csv(const std::vector<DevicePoint>& points, const std::string& path) {
  std::string text = std::string(csv_header) + "\n";
  for (const DevicePoint& p : points) text += csv_row(p);
  ngspice::write_text(path, text);
}

// A current below the floor reads back as the floor with its mark
std::vector<DevicePoint> read_device_csv(const std::string& path, double current_floor) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  std::string line;
  if (!std::getline(file, line) || line != csv_header) throw std::runtime_error(path + ": no device CSV header");

  std::vector<DevicePoint> points;
  for (int number = 2; std::getline(file, line); ++number) {
    std::vector<std::string> fields;
    std::stringstream        stream(line);
    for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.push_back("");
    const std::string where = path + ":" + std::to_string(number);
    if (fields.size() != csv_fields)
      throw std::runtime_error(where + ": expected " + std::to_string(csv_fields) + " fields");
    if (fields[3] != "yes" && fields[3] != "no") throw std::runtime_error(where + ": extrapolated must be yes or no");

    auto value = [&](int index) {
      std::size_t used = 0;
      double      parsed = 0;
      try {
        parsed = std::stod(fields[index], &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used == 0 || used != fields[index].size() || !std::isfinite(parsed))
        throw std::runtime_error(where + ": field " + std::to_string(index + 1) + " is not a number");
      return parsed;
    };
    auto current = [&](int index, bool& under) {
      under = fields[index] == below_floor;
      if (under && !(current_floor > 0))
        throw std::runtime_error(where + ": field " + std::to_string(index + 1) + " is below the floor, and no floor is given");
      return under ? current_floor : value(index);
    };
    DevicePoint p;
    p.device       = fields[0];
    p.corner       = fields[1];
    p.temperature  = value(2);
    p.extrapolated = fields[3] == "yes";
    p.vth_cc = value(4), p.vth_sd = value(5), p.vth_cd = value(6), p.vth_le = value(7);
    p.swing = value(8), p.ion = value(9);
    p.ioff      = current(10, p.ioff_below_floor);
    p.ijunction = current(11, p.ijunction_below_floor);
    p.n = value(12), p.beta = value(13), p.cgg = value(14);
    points.push_back(p);
  }
  if (points.empty()) throw std::runtime_error(path + ": no rows");
  return points;
}

// ----------------------------------------------------------------------------
//  Fits and value checks
// ----------------------------------------------------------------------------
DeviceFits fit_device(const config::Config& config, const std::vector<DevicePoint>& points,
                      std::vector<std::string>* failures) {
  DeviceFits fits;
  fits.device = points.at(0).device;
  fits.corner = points.at(0).corner;

  std::vector<DevicePoint> qualified;
  for (const DevicePoint& p : points)
    if (!p.extrapolated) qualified.push_back(p);
  if (qualified.size() < 3) throw FitError(fits.device + ": fewer than three qualified temperatures");

  std::vector<double> celsius, swing, ion;
  for (const DevicePoint& p : qualified) {
    celsius.push_back(p.temperature);
    swing.push_back(p.swing);
    ion.push_back(p.ion);
  }

  for (int m = 0; m < 4; ++m) {
    std::vector<double> vth;
    for (const DevicePoint& p : qualified) vth.push_back(method_value(p, m));
    MethodFit fit;
    fit.method = method_names[m];
    fit.fermi  = fit_fermi(celsius, vth);
    fit.line   = fit_line(celsius, vth);
    auto bound = config.residual_bounds.find(fits.device + "/" + fit.method);
    if (bound == config.residual_bounds.end())
      throw FitError(fits.device + " " + fit.method + ": no residual bound in the configuration");
    fit.bound = bound->second;
    auto run_check = [&](const char* figure, const std::function<void()>& check) {
      try {
        check();
      } catch (const FitError& error) {
        if (!failures) throw;
        failures->push_back(error.what());
        fit.failed.insert(figure);
      }
    };
    run_check("dvth_dt", [&] { check_slope_sign(fit.fermi, fit.line, fits.device, fit.method); });
    run_check("neff", [&] { check_neff(fit.fermi, fits.device, fit.method); });
    run_check("residual", [&] { check_residual(fit.fermi, fit.bound, fits.device, fit.method); });
    fits.methods.push_back(fit);
  }

  fits.swing = fit_line(celsius, swing);
  const LineFit ion_line = fit_line(celsius, ion);
  const double  ion_25   = ion_line.intercept + 25 * ion_line.slope;
  fits.ion_slope         = 100 * ion_line.slope / ion_25;
  return fits;
}

// ----------------------------------------------------------------------------
//  Report
// ----------------------------------------------------------------------------
void write_device_report(const config::Config& config, const std::string& corner,
                         const std::vector<std::vector<DevicePoint>>& devices, const std::string& output_dir,
                         const std::string& run) {
  fs::create_directories(output_dir);
  std::vector<DeviceFits>  fits;
  std::vector<std::string> failures;
  for (const auto& points : devices) fits.push_back(fit_device(config, points, &failures));

  auto write = [&](const std::string& name, const std::string& text) {
    ngspice::write_text(output_dir + "/" + name, text);
  };

  // Merged per-temperature table and figures
  std::ostringstream slopes, markdown;
  std::vector<regress::Figure> figures;
  std::string        table = std::string(csv_header) + "\n";
  for (const auto& points : devices) {
    for (const DevicePoint& p : points) {
      table += csv_row(p);
      const std::string prefix = "device/" + p.device + "/T=" + number(p.temperature) + "/";
      auto add = [&](const std::string& name, double value, const char* unit) {
        figures.push_back(
            regress::numeric_figure(prefix + name, corner, value, unit, p.temperature, p.extrapolated, run));
      };
      for (int m = 0; m < 4; ++m) add(method_names[m], method_value(p, m), "V");
      add("ss", p.swing, "mV/dec");
      add("ion", p.ion, "A");
      for (const auto& [name, value, under] : {std::tuple{"ioff", p.ioff, p.ioff_below_floor},
                                                std::tuple{"ijunction", p.ijunction, p.ijunction_below_floor}}) {
        add(name, value, "A");
        if (under) {
          figures.back().value = below_floor;
          figures.back().number.reset();
        }
      }
    }
  }

  slopes << "device,corner,method,dvth_dt_fermi_mv_k,dvth_dt_line_mv_k,neff_cm3,v0_v,max_residual_mv,bound_mv,"
            "dss_dt_mv_dec_k,dion_dt_pct_k\n"
         << std::setprecision(6);
  for (const DeviceFits& fit : fits) {
    const std::string prefix = "device/" + fit.device + "/";
    for (const MethodFit& m : fit.methods) {
      slopes << fit.device << "," << corner << "," << m.method << "," << 1e3 * m.fermi.slope_25c << ","
             << 1e3 * m.line.slope << "," << m.fermi.neff_cm3 << "," << m.fermi.v0 << ","
             << 1e3 * m.fermi.max_residual << "," << 1e3 * m.bound << "," << fit.swing.slope << "," << fit.ion_slope
             << "\n";
      const std::pair<const char*, regress::Figure> fitted[] = {
          {"dvth_dt", regress::numeric_figure(prefix + m.method + "/dvth_dt", corner, 1e3 * m.fermi.slope_25c, "mV/K",
                                              25.0, false, run)},
          {"neff", regress::numeric_figure(prefix + m.method + "/neff", corner, m.fermi.neff_cm3, "cm^-3",
                                           std::nullopt, false, run)},
          {"residual", regress::numeric_figure(prefix + m.method + "/residual", corner, 1e3 * m.fermi.max_residual,
                                               "mV", std::nullopt, false, run)}};
      for (auto [check, figure] : fitted) {
        figure.flagged = m.failed.count(check) > 0;
        figures.push_back(figure);
      }
    }
    figures.push_back(
        regress::numeric_figure(prefix + "ss/dss_dt", corner, fit.swing.slope, "mV/dec/K", std::nullopt, false, run));
    figures.push_back(
        regress::numeric_figure(prefix + "ion/dion_dt", corner, fit.ion_slope, "%/K", std::nullopt, false, run));
  }

  // Markdown report
  markdown << "# Device temperature slopes, " << corner << " corner\n\n";
  markdown << "Written by uftex from run " << run << ". Slopes are fitted over the qualified temperatures (";
  for (std::size_t i = 0; i < config.qualified.size(); ++i) markdown << (i ? ", " : "") << number(config.qualified[i]);
  markdown << " C); the probe temperatures are listed but never fitted.\n\n";
  markdown << "## Slopes\n\ndVth/dT is the equation 1.7 fit at 25 C, for |Vth|. The residual is the fit's largest "
              "deviation against its bound, which a residual over it fails.\n\n";
  markdown << "| Device | dVth/dT cc | dVth/dT sd | dVth/dT cd | dVth/dT le (mV/K) | dSS/dT (mV/dec/K) | dIon/dT "
              "(%/K) | Largest residual / bound (mV) |\n";
  markdown << "|---|---|---|---|---|---|---|---|\n" << std::fixed;
  for (const DeviceFits& fit : fits) {
    markdown << "| " << fit.device;
    for (const MethodFit& m : fit.methods) markdown << " | " << std::setprecision(3) << 1e3 * m.fermi.slope_25c;
    markdown << " | " << std::setprecision(4) << fit.swing.slope << " | " << std::setprecision(3) << fit.ion_slope
             << " | ";
    double worst = 0, worst_bound = 0;
    for (const MethodFit& m : fit.methods)
      if (m.fermi.max_residual / m.bound > worst / std::max(worst_bound, 1e-12))
        worst = m.fermi.max_residual, worst_bound = m.bound;
    markdown << std::setprecision(2) << 1e3 * worst << " / " << 1e3 * worst_bound
             << (worst > worst_bound ? " (over)" : "") << " |\n";
  }

  auto current_cell = [&](double value, bool under) {
    std::ostringstream cell;
    cell << std::scientific << std::setprecision(3);
    if (under) cell << "< ";
    cell << value;
    return cell.str();
  };
  markdown << "\n## Values\n\nThreshold voltages in volts, SS in mV/dec, currents in amperes. Ioff is the source "
              "current at Vgs = 0 and Ijunction the drain-bulk current less gmin |Vdb|. A current under the floor of "
           << std::scientific << std::setprecision(0) << config.current_floor << std::fixed
           << " A is given as below it. Rows marked extrapolated lie outside -40 C to 125 C.\n\n";
  markdown << "| Device | T (C) | Extrapolated | Vth_cc | Vth_sd | Vth_cd | Vth_le | SS | Ion | Ioff | Ijunction |\n";
  markdown << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& points : devices)
    for (const DevicePoint& p : points)
      markdown << "| " << p.device << " | " << number(p.temperature) << " | " << (p.extrapolated ? "extrapolated" : "no")
               << " | " << std::setprecision(4) << p.vth_cc << " | " << p.vth_sd << " | " << p.vth_cd << " | "
               << p.vth_le << " | " << std::setprecision(2) << p.swing << " | " << std::scientific
               << std::setprecision(3) << p.ion << std::fixed << " | " << current_cell(p.ioff, p.ioff_below_floor)
               << " | " << current_cell(p.ijunction, p.ijunction_below_floor) << " |\n";

  write(corner + ".csv", table);
  write("slopes." + corner + ".csv", slopes.str());
  write("figures." + corner + ".csv", regress::write_figures(figures));
  std::string checks;
  for (const std::string& failure : failures) checks += failure + "\n";
  write("checks." + corner + ".txt", checks);
  write("devices." + corner + ".md", markdown.str());

  // Vth(T) per device and method, one panel a device
  std::ostringstream plot;
  plot << "# Written by uftex device-report from run " << run << "\n";
  plot << "set terminal pngcairo size 1200," << 320 * devices.size() << "\n";
  const fs::path figure_dir = fs::path(output_dir).parent_path() / "reports";
  fs::create_directories(figure_dir);
  plot << "set output '" << (figure_dir / ("vth." + corner + ".png")).string() << "'\n";
  plot << "set multiplot layout " << devices.size() << ",1\n";
  plot << "set termoption noenhanced\n";
  plot << "set datafile separator ','\nset key outside right\nset xlabel 'T (C)'\nset ylabel '|Vth| (V)'\n";
  plot << "set xrange [-60:155]\nset arrow from -40,graph 0 to -40,graph 1 nohead dt 2\n"
          "set arrow from 125,graph 0 to 125,graph 1 nohead dt 2\n";
  for (const auto& points : devices) {
    const std::string data = output_dir + "/" + corner + ".csv";
    plot << "set title '" << points.front().device << " (" << corner << "; dashed lines bound the qualified range)'\n";
    plot << "plot ";
    for (int m = 0; m < 4; ++m)
      plot << (m ? ", " : "") << "'" << data << "' using (strcol(1) eq '" << points.front().device << "' ? $3 : NaN):"
           << (m + 5) << " with linespoints title '" << method_names[m] << "'";
    plot << "\n";
  }
  plot << "unset multiplot\n";
  write("vth." + corner + ".gp", plot.str());

}

}  // namespace uftex::device
