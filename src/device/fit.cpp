// ============================================================================
//  fit.cpp  Straight-line and Fermi-potential temperature fits
// ============================================================================
#include "device/fit.hpp"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <iomanip>
#include <sstream>

namespace uftex::device {

namespace {

// ----------------------------------------------------------------------------
//  Constants
// ----------------------------------------------------------------------------
constexpr double boltzmann_ev = 8.617333262e-5;   // eV/K
constexpr double zero_celsius = 273.15;           // K
constexpr double room_kelvin  = 298.15;           // 25 C

// Silicon band gap Eg(T) = Eg(0) - alpha T^2 / (T + beta) with the constants
// tabulated in Sze, Physics of Semiconductor Devices. Nc and Nv are the 300 K
// values of Green (J. Appl. Phys. 67, 1990) scaled as T^1.5. Together they
// give ni(300 K) = 1.07e10 cm^-3.
constexpr double gap_zero_ev    = 1.170;      // eV
constexpr double varshni_alpha  = 4.73e-4;    // eV/K
constexpr double varshni_beta   = 636.0;      // K
constexpr double conduction_300 = 2.86e19;    // cm^-3
constexpr double valence_300    = 3.10e19;    // cm^-3

// Neff search window, log10 cm^-3
constexpr double log10_neff_lowest  = 10.0;
constexpr double log10_neff_highest = 24.0;

// Trend window, cm^-3
constexpr double neff_lowest  = 1e15;
constexpr double neff_highest = 1e20;

// ----------------------------------------------------------------------------
//  Helpers
// ----------------------------------------------------------------------------
double band_gap(double kelvin) {
  return gap_zero_ev - varshni_alpha * kelvin * kelvin / (kelvin + varshni_beta);
}

double band_gap_slope(double kelvin) {
  const double sum = kelvin + varshni_beta;
  return -varshni_alpha * kelvin * (kelvin + 2.0 * varshni_beta) / (sum * sum);
}

// d/dT of 2 (kT/q) ln(Neff / ni) with ln ni = const + 1.5 ln T - Eg / 2kT,
// which is 2 (k/q) ln(Neff / ni) - 3 k/q - Eg / qT + (dEg/dT) / q
double fermi_slope(double neff, double kelvin) {
  return 2.0 * boltzmann_ev * std::log(neff / intrinsic_density(kelvin)) - 3.0 * boltzmann_ev -
         band_gap(kelvin) / kelvin + band_gap_slope(kelvin);
}

void require_finite(const std::vector<double>& values, const std::string& what) {
  for (std::size_t i = 0; i < values.size(); ++i)
    if (!std::isfinite(values[i]))
      throw FitError(what + " " + std::to_string(i) + " is not a finite number");
}

std::string scientific(double value) {
  std::ostringstream text;
  text << std::scientific << std::setprecision(3) << value;
  return text.str();
}

std::string millivolts_per_kelvin(double volts_per_kelvin) {
  std::ostringstream text;
  text << std::showpos << std::setprecision(4) << volts_per_kelvin * 1e3 << " mV/K";
  return text.str();
}

}  // namespace

// ----------------------------------------------------------------------------
//  Intrinsic density
// ----------------------------------------------------------------------------
double intrinsic_density(double kelvin) {
  if (!(std::isfinite(kelvin) && kelvin > 0))
    throw FitError("intrinsic density: temperature " + std::to_string(kelvin) + " K");

  const double scale = std::pow(kelvin / 300.0, 1.5);
  const double states = std::sqrt(conduction_300 * valence_300) * scale;
  return states * std::exp(-band_gap(kelvin) / (2.0 * boltzmann_ev * kelvin));
}

// ----------------------------------------------------------------------------
//  Straight line
// ----------------------------------------------------------------------------
LineFit fit_line(const std::vector<double>& x, const std::vector<double>& y) {
  if (x.size() != y.size())
    throw FitError("line fit: " + std::to_string(x.size()) + " x values against " +
                   std::to_string(y.size()) + " y values");
  if (x.size() < 2)
    throw FitError("line fit: needs 2 points, got " + std::to_string(x.size()));
  require_finite(x, "line fit: x");
  require_finite(y, "line fit: y");

  // Centred sums
  const double count = static_cast<double>(x.size());
  double mean_x = 0, mean_y = 0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    mean_x += x[i];
    mean_y += y[i];
  }
  mean_x /= count;
  mean_y /= count;

  double sxx = 0, sxy = 0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    sxx += (x[i] - mean_x) * (x[i] - mean_x);
    sxy += (x[i] - mean_x) * (y[i] - mean_y);
  }
  if (!(sxx > 0)) throw FitError("line fit: every x value is equal");

  LineFit fit{};
  fit.slope = sxy / sxx;
  fit.intercept = mean_y - fit.slope * mean_x;

  // Residual
  for (std::size_t i = 0; i < x.size(); ++i)
    fit.max_residual = std::max(fit.max_residual, std::fabs(y[i] - (fit.intercept + fit.slope * x[i])));
  return fit;
}

// ----------------------------------------------------------------------------
//  Fermi-potential form
// ----------------------------------------------------------------------------
FermiFit fit_fermi(const std::vector<double>& celsius, const std::vector<double>& vth_magnitude) {
  if (celsius.size() != vth_magnitude.size())
    throw FitError("Fermi fit: " + std::to_string(celsius.size()) + " temperatures against " +
                   std::to_string(vth_magnitude.size()) + " values");
  if (celsius.size() < 3)
    throw FitError("Fermi fit: needs 3 temperatures, got " + std::to_string(celsius.size()));
  require_finite(celsius, "Fermi fit: temperature");
  require_finite(vth_magnitude, "Fermi fit: value");

  // Linear form
  // ln Neff is the coefficient of 2kT/q, so Vth + (2kT/q) ln ni against 2kT/q is a
  // straight line with slope ln Neff and intercept V0. Its least-squares solution
  // is the exact minimum that a search over Neff would approach.
  std::vector<double> thermal, shifted;
  for (std::size_t i = 0; i < celsius.size(); ++i) {
    const double kelvin = celsius[i] + zero_celsius;
    if (!(kelvin > 0))
      throw FitError("Fermi fit: temperature " + std::to_string(celsius[i]) + " C is at or below 0 K");
    if (vth_magnitude[i] < 0)
      throw FitError("Fermi fit: value " + std::to_string(i) + " is negative (" +
                     std::to_string(vth_magnitude[i]) + " V), expected |Vth|");

    const double potential = 2.0 * boltzmann_ev * kelvin;
    thermal.push_back(potential);
    shifted.push_back(vth_magnitude[i] + potential * std::log(intrinsic_density(kelvin)));
  }
  const LineFit line = fit_line(thermal, shifted);

  // Search window
  // The squared error is a parabola in ln Neff, so a minimum beyond the window would
  // leave a bounded search sitting on its edge. Both count as failures.
  const double log10_neff = line.slope / std::log(10.0);
  if (!(log10_neff > log10_neff_lowest && log10_neff < log10_neff_highest))
    throw FitError("Fermi fit: minimum at Neff " + scientific(std::exp(line.slope)) +
                   " cm^-3 lies on the search bound (1e10 to 1e24 cm^-3)");

  FermiFit fit{};
  fit.v0 = line.intercept;
  fit.neff_cm3 = std::exp(line.slope);
  fit.slope_25c = fermi_slope(fit.neff_cm3, room_kelvin);
  fit.max_residual = line.max_residual;
  return fit;
}

// ----------------------------------------------------------------------------
//  Trend checks
// ----------------------------------------------------------------------------
void check_trend(const FermiFit& fit, const LineFit& line, const std::string& device,
                 const std::string& method) {
  check_slope_sign(fit, line, device, method);
  check_neff(fit, device, method);
}

void check_slope_sign(const FermiFit& fit, const LineFit& line, const std::string& device, const std::string& method) {
  const std::string where = device + " " + method + ": ";
  if (!(fit.slope_25c < 0))
    throw FitError(where + "Fermi-fit dVth/dT at 25 C is " + millivolts_per_kelvin(fit.slope_25c) +
                   ", |Vth| must fall with temperature");
  if (!(line.slope < 0))
    throw FitError(where + "straight-line dVth/dT is " + millivolts_per_kelvin(line.slope) +
                   ", |Vth| must fall with temperature");
}

void check_neff(const FermiFit& fit, const std::string& device, const std::string& method) {
  const std::string where = device + " " + method + ": ";
  if (!(fit.neff_cm3 >= neff_lowest && fit.neff_cm3 <= neff_highest))
    throw FitError(where + "Neff " + scientific(fit.neff_cm3) +
                   " cm^-3 lies outside 1e15 to 1e20 cm^-3");
}

// ----------------------------------------------------------------------------
//  Residual bound
// ----------------------------------------------------------------------------
void check_residual(const FermiFit& fit, double bound, const std::string& device, const std::string& method) {
  if (!(bound > 0) || !std::isfinite(bound))
    throw FitError(device + " " + method + ": residual bound " + std::to_string(bound) + " V is not positive");
  if (!(fit.max_residual <= bound))
    throw FitError(device + " " + method + ": largest residual of the equation 1.7 fit " +
                   std::to_string(1e3 * fit.max_residual) + " mV is over its bound " + std::to_string(1e3 * bound) +
                   " mV");
}

}  // namespace uftex::device
