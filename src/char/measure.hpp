// ============================================================================
//  measure.hpp  Threshold crossings, delay, slew and energy
// ============================================================================
#pragma once

#include "liberty/header.hpp"

#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::characterise {

struct MeasureError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Waveform {
  const std::vector<double>& time;
  const std::vector<double>& value;
};

// First time after `from` at which the waveform crosses `level` in the given direction,
// interpolated linearly between samples. Throws when there is none before `to`.
double crossing(const Waveform& wave, double level, bool rising, double from, double to);

// Thresholds as fractions of the swing, from the kit header
struct Thresholds {
  double input_rise       = 0.5;
  double input_fall       = 0.5;
  double output_rise      = 0.5;
  double output_fall      = 0.5;
  double slew_lower_rise  = 0.2;
  double slew_upper_rise  = 0.8;
  double slew_lower_fall  = 0.2;
  double slew_upper_fall  = 0.8;
  double slew_derate      = 1.0;
};

Thresholds thresholds_of(const liberty::KitHeader& header);

struct EdgeTiming {
  double delay;        // s
  double transition;   // s, already divided by the slew derate
};

// Delay and output transition of one edge in the window [from, to]
EdgeTiming measure_edge(const Waveform& input, const Waveform& output, double supply, bool input_rises,
                        bool output_rises, const Thresholds& thresholds, double from, double to);

// Full-swing duration of a straight ramp whose lower-to-upper time is the Liberty slew
double ramp_time(double slew, const Thresholds& thresholds, bool rising);

// Integral of a sampled signal over [from, to] by the trapezoidal rule
double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// Value at `at`, interpolated linearly
double sample(const Waveform& wave, double at);

}  // namespace uftex::characterise
