// ============================================================================
//  extract.hpp  Threshold voltage, swing and currents from sweeps
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::device {

// A sweep that cannot be read or a figure that cannot be extracted
struct ExtractError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// x is uniformly spaced and strictly rising, y is |Id| (A) or Cgg (F)
struct Sweep {
  std::vector<double> x;
  std::vector<double> y;
};

// ----------------------------------------------------------------------------
//  Derivatives
// ----------------------------------------------------------------------------
// Centred five-point stencils, aligned with x. The two samples at each end are NaN.
std::vector<double> first_derivative(const Sweep& s);
std::vector<double> second_derivative(const Sweep& s);

// x of the greatest finite value, moved to the vertex of the parabola through that
// sample and its two neighbours. A maximum with no defined neighbour on either side
// throws ExtractError naming `what`.
double refined_peak(const std::vector<double>& x, const std::vector<double>& values, const std::string& what);

// ----------------------------------------------------------------------------
//  Threshold voltage
// ----------------------------------------------------------------------------
// Maximum of d2Id/dVgs2 on the linear sweep, with the stencil's samples about 5 mV apart
// whatever the sweep's step
double vth_sd(const Sweep& linear_id_vgs);

// Maximum of dCgg/dVgs
double vth_cd(const Sweep& cgg_vgs);

// Zero-current intercept of the tangent at maximum gm on the linear sweep. No Vds/2
// term is subtracted.
double vth_le(const Sweep& linear_id_vgs);

// Least local swing dVgs/dlog10(Id) over the samples with base <= Id <= top, each sample
// taking the largest swing of itself and its two neighbours
struct Swing {
  double swing       = 0;   // mV/dec
  double at          = 0;   // Vgs of the least value, V
  int    edge        = 0;   // -1 on the base, +1 on the top, 0 inside
  double edge_change = 0;   // relative change of the local swing over the decade inside that edge
};

// Largest relative change of the local swing over the decade inside an edge for which a least
// value on that edge is accepted
constexpr double flat_edge_change = 0.02;

// A least value on an edge sample stands only where the swing over the decade inside that edge
// changes by less than flat_edge_change. Otherwise, and for a window that leaves the sweep or
// holds fewer than 3 samples, ExtractError names the window.
Swing subthreshold_swing(const Sweep& linear_id_vgs, double base, double top);

struct ConstantCurrent {
  double vth;        // V, where Id = current
  double ispec;      // A
  double n;
  double beta;       // A/V^2, mu0 Cox W/L
  double share;      // of ispec at the threshold condition for this Vds
  double current;    // A, share times ispec
  double fit_from;   // V, first Vgs of the Y-function fit
  double fit_to;     // V, last Vgs of the Y-function fit
};

// Share of Ispec at threshold for Vds / Ut; 0.608 in saturation, less at low drain voltage
double threshold_share(double vds_over_ut);

ConstantCurrent vth_cc(const Sweep& linear_id_vgs, double vds, double swing_mv_per_decade,
                       double temperature_kelvin);

// ----------------------------------------------------------------------------
//  Sampling
// ----------------------------------------------------------------------------
// y at x by linear interpolation. Outside the sweep throws.
double current_at(const Sweep& s, double x);

// First x at which y crosses the level, interpolated in log y. None throws.
double crossing_x(const Sweep& s, double y);

}  // namespace uftex::device
