// ============================================================================
//  extract.cpp  Threshold voltage, swing and currents from sweeps
// ============================================================================
#include "device/extract.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

namespace uftex::device {

namespace {

constexpr double undefined        = std::numeric_limits<double>::quiet_NaN();
constexpr double boltzmann_over_q = 8.617333262e-5;   // V/K
constexpr double spacing_tolerance = 1e-6;            // of the step
constexpr double second_derivative_spacing = 0.005;   // V, of the Vth_sd stencil

// Id at the weak to strong inversion transition, in units of Ispec
constexpr double ekv_threshold_current = 0.608;

// Y-function fit window, as a fraction of the current at the top of the sweep
constexpr double strong_inversion_fraction = 0.5;

// ----------------------------------------------------------------------------
//  Sweep checks
// ----------------------------------------------------------------------------
std::string number(double value) {
  std::ostringstream text;
  text.precision(6);
  text << value;
  return text.str();
}

void check_sweep(const Sweep& s, std::size_t minimum_samples) {
  if (s.x.empty() && s.y.empty()) throw ExtractError("sweep is empty");
  if (s.x.size() != s.y.size())
    throw ExtractError("sweep has " + std::to_string(s.x.size()) + " x values and " +
                       std::to_string(s.y.size()) + " y values");
  if (s.x.size() < minimum_samples)
    throw ExtractError("sweep has " + std::to_string(s.x.size()) + " samples, " +
                       std::to_string(minimum_samples) + " needed");

  for (std::size_t i = 0; i < s.x.size(); ++i) {
    if (!std::isfinite(s.x[i])) throw ExtractError("sweep x is not finite at sample " + std::to_string(i));
    if (!std::isfinite(s.y[i])) throw ExtractError("sweep y is not finite at sample " + std::to_string(i));
    if (s.y[i] < 0)
      throw ExtractError("sweep y is negative at sample " + std::to_string(i) + " (" + number(s.y[i]) + ")");
  }

  if (s.x.size() < 2) return;
  const double step = (s.x.back() - s.x.front()) / static_cast<double>(s.x.size() - 1);
  if (!(step > 0)) throw ExtractError("sweep x is not rising");
  for (std::size_t i = 1; i < s.x.size(); ++i) {
    const double gap = s.x[i] - s.x[i - 1];
    if (!(gap > 0)) throw ExtractError("sweep x is not strictly rising at sample " + std::to_string(i));
    if (std::fabs(gap - step) > spacing_tolerance * step)
      throw ExtractError("sweep x is not uniformly spaced at sample " + std::to_string(i) + " (step " +
                         number(gap) + " against " + number(step) + ")");
  }
}

double step_of(const Sweep& s) {
  return (s.x.back() - s.x.front()) / static_cast<double>(s.x.size() - 1);
}

// ----------------------------------------------------------------------------
//  Stencils
// ----------------------------------------------------------------------------
// NaN in any of the five samples gives NaN, so a log of a zero current stays undefined
std::vector<double> five_point_first(const std::vector<double>& values, double step) {
  std::vector<double> result(values.size(), undefined);
  for (std::size_t i = 2; i + 2 < values.size(); ++i)
    result[i] = (values[i - 2] - 8 * values[i - 1] + 8 * values[i + 1] - values[i + 2]) / (12 * step);
  return result;
}

std::vector<double> five_point_second(const std::vector<double>& values, double step) {
  std::vector<double> result(values.size(), undefined);
  for (std::size_t i = 2; i + 2 < values.size(); ++i)
    result[i] = (-values[i - 2] + 16 * values[i - 1] - 30 * values[i] + 16 * values[i + 1] - values[i + 2]) /
                (12 * step * step);
  return result;
}

// ----------------------------------------------------------------------------
//  Peak
// ----------------------------------------------------------------------------
struct Peak {
  double x;
  double value;
};

Peak locate_peak(const std::vector<double>& x, const std::vector<double>& values, const std::string& what) {
  if (x.size() != values.size())
    throw ExtractError(what + ": " + std::to_string(x.size()) + " x values and " + std::to_string(values.size()) +
                       " values");
  for (std::size_t i = 0; i < x.size(); ++i) {
    if (!std::isfinite(x[i])) throw ExtractError(what + ": x is not finite at sample " + std::to_string(i));
    if (i > 0 && !(x[i] > x[i - 1]))
      throw ExtractError(what + ": x is not strictly rising at sample " + std::to_string(i));
  }

  // Greatest defined sample, the first of equal ones
  std::size_t best = values.size();
  for (std::size_t i = 0; i < values.size(); ++i)
    if (std::isfinite(values[i]) && (best == values.size() || values[i] > values[best])) best = i;
  if (best == values.size()) throw ExtractError(what + ": no defined sample");

  const bool lower_defined = best > 0 && std::isfinite(values[best - 1]);
  const bool upper_defined = best + 1 < values.size() && std::isfinite(values[best + 1]);
  if (!lower_defined || !upper_defined)
    throw ExtractError(what + ": maximum on the " + (lower_defined ? "last" : "first") +
                       " defined sample (x = " + number(x[best]) + ")");

  // Parabola through the maximum and its neighbours, in divided differences
  const double x0 = x[best - 1], x1 = x[best], x2 = x[best + 1];
  const double y0 = values[best - 1], y1 = values[best], y2 = values[best + 1];
  const double slope_low  = (y1 - y0) / (x1 - x0);
  const double slope_high = (y2 - y1) / (x2 - x1);
  const double curvature  = (slope_high - slope_low) / (x2 - x0);
  if (!(curvature < 0)) return {x1, y1};

  const double vertex = 0.5 * (x0 + x1) - slope_low / (2 * curvature);
  const double height = y0 + slope_low * (vertex - x0) + curvature * (vertex - x0) * (vertex - x1);
  return {vertex, height};
}

// Least-squares slope of values against x over [first, last]
double fitted_slope(const std::vector<double>& x, const std::vector<double>& values, std::size_t first,
                    std::size_t last) {
  const double count = static_cast<double>(last - first + 1);
  double mean_x = 0, mean_y = 0;
  for (std::size_t i = first; i <= last; ++i) {
    mean_x += x[i];
    mean_y += values[i];
  }
  mean_x /= count;
  mean_y /= count;

  double sxy = 0, sxx = 0;
  for (std::size_t i = first; i <= last; ++i) {
    sxy += (x[i] - mean_x) * (values[i] - mean_y);
    sxx += (x[i] - mean_x) * (x[i] - mean_x);
  }
  return sxy / sxx;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Derivatives
// ----------------------------------------------------------------------------
std::vector<double> first_derivative(const Sweep& s) {
  check_sweep(s, 5);
  return five_point_first(s.y, step_of(s));
}

std::vector<double> second_derivative(const Sweep& s) {
  check_sweep(s, 5);
  return five_point_second(s.y, step_of(s));
}

double refined_peak(const std::vector<double>& x, const std::vector<double>& values, const std::string& what) {
  return locate_peak(x, values, what).x;
}

// ----------------------------------------------------------------------------
//  Threshold voltage
// ----------------------------------------------------------------------------
// Second derivative method, Advanced DC and RF electrical characterisation of passive
// and active components in 28nm-FDSOI technology at cryogenic temperature, section 4.2.2.1
// The stencil spans 5 mV samples whatever the sweep's step. On a 1 mV step it would divide
// by 1e-6 V^2, and one sample's convergence error of 1e-5 would outweigh the peak.
double vth_sd(const Sweep& linear_id_vgs) {
  check_sweep(linear_id_vgs, 5);
  const double      step    = step_of(linear_id_vgs);
  const std::size_t spacing = std::max<long>(1, std::lround(second_derivative_spacing / step));
  const std::vector<double>& y = linear_id_vgs.y;
  const double h = spacing * step;

  std::vector<double> curvature(y.size(), undefined);
  for (std::size_t i = 2 * spacing; i + 2 * spacing < y.size(); ++i)
    curvature[i] = (-y[i - 2 * spacing] + 16 * y[i - spacing] - 30 * y[i] + 16 * y[i + spacing] - y[i + 2 * spacing]) /
                   (12 * h * h);
  return refined_peak(linear_id_vgs.x, curvature, "d2Id/dVgs2");
}

// Capacitance derivative method, same thesis, section 4.2.2.2 (equation 4.7)
double vth_cd(const Sweep& cgg_vgs) {
  return refined_peak(cgg_vgs.x, first_derivative(cgg_vgs), "dCgg/dVgs");
}

// Extrapolation in the linear regime, Hot-carrier stress and scalable cryogenic SPICE
// models of 32 nm SOI nFETs, section 3.4. That method takes the intercept itself as VT.
double vth_le(const Sweep& linear_id_vgs) {
  const Peak gm = locate_peak(linear_id_vgs.x, first_derivative(linear_id_vgs), "gm");
  if (!(gm.value > 0)) throw ExtractError("gm: maximum is not positive (" + number(gm.value) + " S)");

  // Id'' is zero at the gm maximum, so linear interpolation of Id there is second-order exact
  return gm.x - current_at(linear_id_vgs, gm.x) / gm.value;
}

Swing subthreshold_swing(const Sweep& linear_id_vgs, double base, double top) {
  check_sweep(linear_id_vgs, 5);
  const std::string window = number(base) + " to " + number(top) + " A";
  if (!(base > 0) || !std::isfinite(top) || !(top > base))
    throw ExtractError("subthreshold swing: window " + window + " is not valid");

  const std::vector<double>& current = linear_id_vgs.y;
  const double least_current = *std::min_element(current.begin(), current.end());
  const double most_current  = *std::max_element(current.begin(), current.end());
  if (base < least_current || top > most_current)
    throw ExtractError("subthreshold swing: window " + window + " leaves the sweep (" + number(least_current) +
                       " to " + number(most_current) + " A)");

  std::vector<double> decades(current.size(), undefined);
  for (std::size_t i = 0; i < decades.size(); ++i)
    if (current[i] > 0) decades[i] = std::log10(current[i]);
  const std::vector<double> slope = five_point_first(decades, step_of(linear_id_vgs));

  // Samples of the window, which runs upward from the last sample under the base
  std::size_t first = 0;
  for (std::size_t i = 0; i < current.size(); ++i)
    if (current[i] < base) first = i + 1;
  std::size_t last = first;
  while (last < current.size() && current[last] <= top) ++last;
  if (last - first < 3)
    throw ExtractError("subthreshold swing: " + std::to_string(last - first) + " samples in the window " + window +
                       ", 3 needed");
  --last;

  // Least swing that holds over three adjacent samples. One sample's convergence error at
  // reltol 1e-3 can pull the stencil's slope at two samples by 3%, which a lone least value
  // would report.
  for (std::size_t i = first; i <= last; ++i)
    if (!std::isfinite(slope[i]))
      throw ExtractError("subthreshold swing: no defined slope at Vgs = " + number(linear_id_vgs.x[i]) + " V");
  auto held = [&](std::size_t i) {
    double least_slope = slope[i];
    if (i > 0 && std::isfinite(slope[i - 1])) least_slope = std::min(least_slope, slope[i - 1]);
    if (i + 1 < slope.size() && std::isfinite(slope[i + 1])) least_slope = std::min(least_slope, slope[i + 1]);
    return least_slope;
  };
  std::size_t steepest = first;
  for (std::size_t i = first + 1; i <= last; ++i)
    if (held(i) > held(steepest)) steepest = i;
  if (!(held(steepest) > 0))
    throw ExtractError("subthreshold swing: Id does not rise in the window " + window);

  Swing result;
  result.swing = 1e3 / held(steepest);
  result.at    = linear_id_vgs.x[steepest];
  if (steepest != first && steepest != last) return result;

  // Least value on an edge: the swing must be flat over the decade inside it
  result.edge = steepest == first ? -1 : +1;
  const double low  = result.edge < 0 ? base : top / 10;
  const double high = result.edge < 0 ? 10 * base : top;
  double least = undefined, most = undefined;
  int    count = 0;
  for (std::size_t i = first; i <= last; ++i) {
    if (current[i] < low || current[i] > high) continue;
    const double local = 1e3 / held(i);
    if (!(local > 0))
      throw ExtractError("subthreshold swing: Id does not rise at Vgs = " + number(linear_id_vgs.x[i]) + " V");
    least = count ? std::min(least, local) : local;
    most  = count ? std::max(most, local) : local;
    ++count;
  }
  const std::string where = std::string(result.edge < 0 ? "base" : "top") + " of the window " + window;
  if (count < 3)
    throw ExtractError("subthreshold swing: " + std::to_string(count) + " samples in the decade at the " + where +
                       ", 3 needed");
  result.edge_change = (most - least) / least;
  if (!(result.edge_change < flat_edge_change))
    throw ExtractError("subthreshold swing: least value " + number(result.swing) + " mV/dec lies on the " + where +
                       ", where the swing changes by " + number(100 * result.edge_change) +
                       "% over the decade (2% allowed)");
  return result;
}

// Share of Ispec at the threshold condition for a drain bias of vds thermal voltages. The
// 0.608 of equation 4.6 holds in saturation; at low drain voltage, where the thesis notes that
// it must be adapted, the reverse current of the drain end is taken off. The source charge q_s
// gives q_s^2 + q_s = 0.608, and the drain charge q_d follows from the charge-based EKV
// relation 2 (q_s - q_d) + ln(q_s / q_d) = Vds / Ut.
double threshold_share(double vds_over_ut) {
  if (!(vds_over_ut > 0) || !std::isfinite(vds_over_ut))
    throw ExtractError("constant current: Vds / Ut " + number(vds_over_ut) + " is not positive");
  const double source = 0.5 * (std::sqrt(1 + 4 * ekv_threshold_current) - 1);
  double       drain  = source;
  for (int step = 0; step < 100; ++step) {
    const double residual   = 2 * (source - drain) + std::log(source / drain) - vds_over_ut;
    const double derivative = -2 - 1 / drain;
    const double next       = std::max(drain - residual / derivative, 0.01 * drain);
    if (std::abs(next - drain) < 1e-14 * source) return ekv_threshold_current - (next * next + next);
    drain = next;
  }
  throw ExtractError("constant current: drain charge did not converge for Vds / Ut " + number(vds_over_ut));
}

// Constant current method on the EKV model, Advanced DC and RF electrical characterisation
// of passive and active components in 28nm-FDSOI technology at cryogenic temperature,
// section 4.2.2 (equations 4.4 to 4.6)
ConstantCurrent vth_cc(const Sweep& linear_id_vgs, double vds, double swing_mv_per_decade,
                       double temperature_kelvin) {
  if (!(vds > 0) || !std::isfinite(vds)) throw ExtractError("constant current: Vds " + number(vds) + " V");
  if (!(swing_mv_per_decade > 0) || !std::isfinite(swing_mv_per_decade))
    throw ExtractError("constant current: swing " + number(swing_mv_per_decade) + " mV/dec");
  if (!(temperature_kelvin > 0) || !std::isfinite(temperature_kelvin))
    throw ExtractError("constant current: temperature " + number(temperature_kelvin) + " K");

  const std::vector<double>& vgs = linear_id_vgs.x;
  const std::vector<double>& id  = linear_id_vgs.y;
  const std::vector<double> gm   = first_derivative(linear_id_vgs);

  // Y-function fit window
  // Y = Id / sqrt(gm) is linear in Vgs only in strong inversion, so the fit runs from the
  // top of the sweep down to the last sample with half the top current. Id rises about
  // linearly with Vgs - Vth there, which puts the lower end near halfway between Vth and
  // the top, clear of the curved weak-inversion part of Y. Note that the sky130 models
  // bend Y slightly upward even there, so beta moves by several percent with the window.
  const std::size_t last = id.size() - 3;
  const double top       = id[last];
  std::size_t first      = last;
  while (first > 2 && id[first - 1] >= strong_inversion_fraction * top) --first;
  if (last - first + 1 < 5)
    throw ExtractError("constant current: " + std::to_string(last - first + 1) +
                       " samples in strong inversion for the Y-function, 5 needed");

  std::vector<double> y_function(id.size(), undefined);
  for (std::size_t i = first; i <= last; ++i) {
    if (!(gm[i] > 0))
      throw ExtractError("constant current: gm is not positive at Vgs = " + number(vgs[i]) + " V");
    y_function[i] = id[i] / std::sqrt(gm[i]);
  }

  // Y = sqrt(beta Vds) (Vgs - Vth) in the linear regime, hence beta = slope^2 / Vds
  const double slope = fitted_slope(vgs, y_function, first, last);
  if (!(slope > 0)) throw ExtractError("constant current: Y-function slope " + number(slope) + " is not positive");

  ConstantCurrent result{};
  const double thermal = boltzmann_over_q * temperature_kelvin;
  result.beta     = slope * slope / vds;
  result.n        = swing_mv_per_decade * 1e-3 / (thermal * std::log(10.0));
  result.ispec    = 2 * result.n * thermal * thermal * result.beta;
  result.share    = threshold_share(vds / thermal);
  result.current  = result.share * result.ispec;
  result.fit_from = vgs[first];
  result.fit_to   = vgs[last];
  result.vth      = crossing_x(linear_id_vgs, result.current);
  return result;
}

// ----------------------------------------------------------------------------
//  Sampling
// ----------------------------------------------------------------------------
// A point within a millionth of a step outside the sweep is taken as its end, because
// an accumulated sweep value can miss the nominal end by a rounding error.
double current_at(const Sweep& s, double x) {
  check_sweep(s, 2);
  const double step  = step_of(s);
  const double slack = spacing_tolerance * step;
  if (!std::isfinite(x) || x < s.x.front() - slack || x > s.x.back() + slack)
    throw ExtractError("sample at " + number(x) + " is outside the sweep " + number(s.x.front()) + " to " +
                       number(s.x.back()));

  if (x <= s.x.front()) return s.y.front();
  if (x >= s.x.back()) return s.y.back();

  std::size_t i = static_cast<std::size_t>((x - s.x.front()) / step);
  if (i + 1 >= s.x.size()) i = s.x.size() - 2;
  while (i > 0 && x < s.x[i]) --i;
  while (i + 2 < s.x.size() && x > s.x[i + 1]) ++i;

  const double fraction = (x - s.x[i]) / (s.x[i + 1] - s.x[i]);
  return s.y[i] + fraction * (s.y[i + 1] - s.y[i]);
}

double crossing_x(const Sweep& s, double y) {
  check_sweep(s, 2);
  if (!(y > 0) || !std::isfinite(y)) throw ExtractError("crossing of level " + number(y) + ": not positive");

  for (std::size_t i = 0; i + 1 < s.y.size(); ++i) {
    const double low = s.y[i], high = s.y[i + 1];
    if (low == y) return s.x[i];
    if ((low < y) == (high < y) || high == y) continue;

    if (!(low > 0) || !(high > 0))
      throw ExtractError("crossing of " + number(y) + " between x = " + number(s.x[i]) + " and " +
                         number(s.x[i + 1]) + " has a zero sample");
    const double fraction = (std::log(y) - std::log(low)) / (std::log(high) - std::log(low));
    return s.x[i] + fraction * (s.x[i + 1] - s.x[i]);
  }
  if (s.y.back() == y) return s.x.back();
  throw ExtractError("no crossing of " + number(y) + " between x = " + number(s.x.front()) + " and " +
                     number(s.x.back()));
}

}  // namespace uftex::device
