// ============================================================================
//  measure.cpp  Waveform measurements on raw ngspice vectors
// ============================================================================
#include "char/measure.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace uftex::characterise {

// ----------------------------------------------------------------------------
//  Crossings
// ----------------------------------------------------------------------------
namespace {

void check_shape(const Waveform& wave) {
  if (wave.time.size() != wave.value.size() || wave.time.size() < 2)
    throw MeasureError("measure: waveform has " + std::to_string(wave.time.size()) + " time and " +
                       std::to_string(wave.value.size()) + " value samples");
}

}  // namespace

double crossing(const Waveform& wave, double level, bool rising, double from, double to) {
  check_shape(wave);
  const auto& t = wave.time;
  const auto& v = wave.value;
  for (std::size_t i = 1; i < t.size(); ++i) {
    if (t[i] < from) continue;
    if (t[i - 1] > to) break;
    const double a = v[i - 1] - level;
    const double b = v[i] - level;
    const bool   crosses = rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
    if (!crosses) continue;
    const double at = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b);
    if (at < from || at > to) continue;
    return at;
  }
  std::ostringstream message;
  message << "measure: no " << (rising ? "rising" : "falling") << " crossing of " << level << " between " << from
          << " and " << to << " s";
  throw MeasureError(message.str());
}

double sample(const Waveform& wave, double at) {
  check_shape(wave);
  const auto& t = wave.time;
  if (at <= t.front()) return wave.value.front();
  if (at >= t.back()) return wave.value.back();
  const std::size_t i = std::upper_bound(t.begin(), t.end(), at) - t.begin();
  const double      fraction = (at - t[i - 1]) / (t[i] - t[i - 1]);
  return wave.value[i - 1] + fraction * (wave.value[i] - wave.value[i - 1]);
}

// ----------------------------------------------------------------------------
//  Edges
// ----------------------------------------------------------------------------
EdgeTiming measure_edge(const Waveform& input, const Waveform& output, double supply, bool input_rises,
                        bool output_rises, const Thresholds& thresholds, double from, double to) {
  if (!(supply > 0)) throw MeasureError("measure: supply must be positive");
  const double input_level  = (input_rises ? thresholds.input_rise : thresholds.input_fall) * supply;
  const double output_level = (output_rises ? thresholds.output_rise : thresholds.output_fall) * supply;
  const double lower = (output_rises ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) * supply;
  const double upper = (output_rises ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) * supply;

  const double input_time  = crossing(input, input_level, input_rises, from, to);
  const double output_time = crossing(output, output_level, output_rises, from, to);

  // The 20% point of a falling output comes after its 80% point
  const double first  = crossing(output, output_rises ? lower : upper, output_rises, from, to);
  const double second = crossing(output, output_rises ? upper : lower, output_rises, first, to);
  if (!(thresholds.slew_derate > 0)) throw MeasureError("measure: slew derate must be positive");

  return {output_time - input_time, (second - first) / thresholds.slew_derate};
}

double ramp_time(double slew, const Thresholds& thresholds, bool rising) {
  const double span = rising ? thresholds.slew_upper_rise - thresholds.slew_lower_rise
                             : thresholds.slew_upper_fall - thresholds.slew_lower_fall;
  if (!(span > 0) || !(slew > 0)) throw MeasureError("measure: bad slew or thresholds");
  return slew * thresholds.slew_derate / span;
}

double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to) {
  check_shape({time, value});
  if (to < from) throw MeasureError("measure: integration window is reversed");
  if (from < time.front() || to > time.back())
    throw MeasureError("measure: integration window lies outside the samples");
  double total = 0;
  for (std::size_t i = 1; i < time.size(); ++i) {
    const double a = std::max(time[i - 1], from);
    const double b = std::min(time[i], to);
    if (b <= a) continue;
    const Waveform wave{time, value};
    total += 0.5 * (sample(wave, a) + sample(wave, b)) * (b - a);
  }
  return total;
}

Thresholds thresholds_of(const liberty::KitHeader& header) {
  Thresholds th;
  th.input_rise      = header.input_threshold_pct_rise / 100;
  th.input_fall      = header.input_threshold_pct_fall / 100;
  th.output_rise     = header.output_threshold_pct_rise / 100;
  th.output_fall     = header.output_threshold_pct_fall / 100;
  th.slew_lower_rise = header.slew_lower_threshold_pct_rise / 100;
  th.slew_upper_rise = header.slew_upper_threshold_pct_rise / 100;
  th.slew_lower_fall = header.slew_lower_threshold_pct_fall / 100;
  th.slew_upper_fall = header.slew_upper_threshold_pct_fall / 100;
  th.slew_derate     = header.slew_derate_from_library;
  return th;
}

}  // namespace uftex::characterise
