// ============================================================================
//  test_extract.cpp  Threshold voltage, swing and sampling on synthetic sweeps
// ============================================================================
#include "device/extract.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <vector>

using uftex::device::ConstantCurrent;
using uftex::device::crossing_x;
using uftex::device::current_at;
using uftex::device::ExtractError;
using uftex::device::first_derivative;
using uftex::device::refined_peak;
using uftex::device::second_derivative;
using uftex::device::subthreshold_swing;
using uftex::device::Sweep;
using uftex::device::vth_cc;
using uftex::device::threshold_share;
using uftex::device::vth_cd;
using uftex::device::vth_le;
using uftex::device::vth_sd;

namespace {

constexpr double step_5mv  = 0.005;   // V
constexpr double undefined = std::numeric_limits<double>::quiet_NaN();

Sweep sampled(double from, double step, std::size_t count, const std::function<double(double)>& shape) {
  Sweep s;
  for (std::size_t i = 0; i < count; ++i) {
    const double x = from + static_cast<double>(i) * step;
    s.x.push_back(x);
    s.y.push_back(shape(x));
  }
  return s;
}

// Vgs 0 to 1.8 V in 5 mV steps, as the linear sweep of a 1.8 V device
Sweep linear_sweep(const std::function<double(double)>& shape) { return sampled(0.0, step_5mv, 361, shape); }

double logistic(double u) { return 1.0 / (1.0 + std::exp(-u)); }

double softplus(double u) { return std::log1p(std::exp(u)); }

}  // namespace

// ----------------------------------------------------------------------------
//  Derivatives
// ----------------------------------------------------------------------------
// y = 2x^3 - 3x^2 + 0.5x + 11, so y' = 6x^2 - 6x + 0.5 and y'' = 12x - 6. Both stencils
// are exact up to degree four, so only rounding remains. The constant keeps y positive.
TEST(Extract, DerivativesOfCubicAreExact) {
  const Sweep s = sampled(-1.0, 0.1, 21, [](double x) { return 2 * x * x * x - 3 * x * x + 0.5 * x + 11; });
  const std::vector<double> first  = first_derivative(s);
  const std::vector<double> second = second_derivative(s);
  ASSERT_EQ(first.size(), s.x.size());
  ASSERT_EQ(second.size(), s.x.size());

  for (std::size_t i : {0u, 1u, 19u, 20u}) {
    EXPECT_TRUE(std::isnan(first[i])) << i;
    EXPECT_TRUE(std::isnan(second[i])) << i;
  }
  for (std::size_t i = 2; i < 19; ++i) {
    const double x = s.x[i];
    EXPECT_NEAR(first[i], 6 * x * x - 6 * x + 0.5, 1e-9) << x;
    EXPECT_NEAR(second[i], 12 * x - 6, 1e-9) << x;
  }

  // x = 0 gives 0.5 and -6, x = 0.5 gives 1.5 - 3 + 0.5 = -1 and 0
  EXPECT_NEAR(first[10], 0.5, 1e-9);
  EXPECT_NEAR(second[10], -6.0, 1e-9);
  EXPECT_NEAR(first[15], -1.0, 1e-9);
  EXPECT_NEAR(second[15], 0.0, 1e-9);
}

// ----------------------------------------------------------------------------
//  Peak
// ----------------------------------------------------------------------------
// 3 - 50 (x - 0.123)^2 on a 10 mV grid. The vertex lies between 0.12 and 0.13 and the
// parabola through three samples of a parabola is that parabola.
TEST(Extract, PeakBetweenSamplesIsVertex) {
  const Sweep s = sampled(0.0, 0.01, 31, [](double x) { return 3 - 50 * (x - 0.123) * (x - 0.123); });
  EXPECT_NEAR(refined_peak(s.x, s.y, "parabola"), 0.123, 1e-12);
}

TEST(Extract, PeakOnFirstOrLastSampleThrows) {
  const Sweep falling = sampled(0.0, 0.01, 11, [](double x) { return 1 - x; });
  const Sweep rising  = sampled(0.0, 0.01, 11, [](double x) { return x; });
  EXPECT_THROW(refined_peak(falling.x, falling.y, "falling"), ExtractError);
  EXPECT_THROW(refined_peak(rising.x, rising.y, "rising"), ExtractError);

  // Greatest defined value right after the undefined end samples
  const std::vector<double> x{0, 1, 2, 3, 4, 5, 6};
  const std::vector<double> first_defined{undefined, undefined, 5, 4, 3, undefined, undefined};
  const std::vector<double> last_defined{undefined, undefined, 3, 4, 5, undefined, undefined};
  EXPECT_THROW(refined_peak(x, first_defined, "first defined"), ExtractError);
  EXPECT_THROW(refined_peak(x, last_defined, "last defined"), ExtractError);

  // One sample inside either end is a value: vertex of 4, 5, 4 is x = 3
  const std::vector<double> inside{undefined, undefined, 4, 5, 4, undefined, undefined};
  EXPECT_NEAR(refined_peak(x, inside, "inside"), 3.0, 1e-12);
}

// Bumps 2 - 1000 (x - 0.103)^2 and 1 - 1000 (x - 0.207)^2, each exact on its own samples
TEST(Extract, PeakPicksHigherOfTwoInBothOrders) {
  const auto bumps = [](double first_height, double second_height) {
    return sampled(0.0, 0.01, 31, [=](double x) {
      const double first  = first_height - 1000 * (x - 0.103) * (x - 0.103);
      const double second = second_height - 1000 * (x - 0.207) * (x - 0.207);
      return std::max({first, second, 0.0});
    });
  };
  const Sweep higher_first  = bumps(2, 1);
  const Sweep higher_second = bumps(1, 2);
  EXPECT_NEAR(refined_peak(higher_first.x, higher_first.y, "bumps"), 0.103, 1e-12);
  EXPECT_NEAR(refined_peak(higher_second.x, higher_second.y, "bumps"), 0.207, 1e-12);
}

TEST(Extract, PeakWithGarbledInputThrows) {
  const std::vector<double> x{0, 1, 2, 3, 4};
  EXPECT_THROW(refined_peak(x, {1, 2, 3, 2}, "short"), ExtractError);
  EXPECT_THROW(refined_peak(x, std::vector<double>(5, undefined), "undefined"), ExtractError);
  EXPECT_THROW(refined_peak({}, {}, "empty"), ExtractError);
  EXPECT_THROW(refined_peak({0, 1, 1, 3, 4}, {1, 2, 3, 2, 1}, "repeated x"), ExtractError);
}

// ----------------------------------------------------------------------------
//  Second derivative
// ----------------------------------------------------------------------------
// Id = k s ln(1 + exp((Vgs - Vt) / s)) has Id'' = (k / s) sigma (1 - sigma), which is even
// about Vt. Vt = 0.45 V is sample 90, so the samples are symmetric about it.
TEST(Extract, SecondDerivativeOnSample) {
  const double k = 1e-4, s = 0.03, vt = 0.45;
  const Sweep sweep = linear_sweep([=](double v) { return k * s * softplus((v - vt) / s); });
  EXPECT_NEAR(vth_sd(sweep), vt, 1e-9);
}

// Off the grid the parabola meets a peak of width s = 6 steps, which is not a parabola.
// Its quartic term moves the vertex by under 5 uV at every offset.
TEST(Extract, SecondDerivativeBetweenSamples) {
  const double k = 1e-4, s = 0.03;
  for (double vt : {0.4501, 0.4512, 0.4521}) {
    const Sweep sweep = linear_sweep([=](double v) { return k * s * softplus((v - vt) / s); });
    EXPECT_NEAR(vth_sd(sweep), vt, 1e-5) << vt;
  }
}

// An exponential has its greatest Id'' on the last defined sample
TEST(Extract, SecondDerivativeAtSweepEndThrows) {
  const Sweep sweep = linear_sweep([](double v) { return 1e-12 * std::exp(v / 0.05); });
  EXPECT_THROW(vth_sd(sweep), ExtractError);
}

// ----------------------------------------------------------------------------
//  Capacitance derivative
// ----------------------------------------------------------------------------
// Cgg = C0 + C1 / (1 + exp(-(Vgs - Vt) / s)) gives dCgg/dVgs = (C1 / s) sigma (1 - sigma),
// even about Vt. Vgs -0.5 V to 1.8 V places Vt = 0.52 V on sample 204.
TEST(Extract, CapacitanceDerivative) {
  const double c0 = 0.6e-15, c1 = 0.9e-15, s = 0.04, vt = 0.52;
  const Sweep sweep = sampled(-0.5, step_5mv, 461, [=](double v) { return c0 + c1 * logistic((v - vt) / s); });
  EXPECT_NEAR(vth_cd(sweep), vt, 1e-9);
}

TEST(Extract, CapacitanceDerivativeAtSweepEndThrows) {
  const Sweep sweep = sampled(-0.5, step_5mv, 461, [](double v) { return 1e-15 * (1 + v * v); });
  EXPECT_THROW(vth_cd(sweep), ExtractError);
}

// ----------------------------------------------------------------------------
//  Linear extrapolation
// ----------------------------------------------------------------------------
// Id = g0 w (1 + tanh((Vgs - Vm) / w)) has gm = g0 sech^2((Vgs - Vm) / w), greatest at Vm,
// where Id = g0 w. The tangent g0 (Vgs - Vm) + g0 w is zero at Vm - w = 0.6 - 0.1 = 0.5 V.
// The five-point gm at Vm is low by (h/w)^4 16/30 = 3.3e-6 of g0, moving the intercept by
// 0.33 uV.
TEST(Extract, LinearExtrapolationAtMaximumGm) {
  const double g0 = 1e-4, w = 0.1, vm = 0.6;
  const Sweep sweep = linear_sweep([=](double v) { return g0 * w * (1 + std::tanh((v - vm) / w)); });
  EXPECT_NEAR(vth_le(sweep), 0.5, 1e-6);
}

// Same curve with Vm = 0.6023 V off the grid. The gm parabola is exact to 1e-4 of a step
// and Id is straight at the gm maximum, so the intercept is Vm - w = 0.5023 V.
TEST(Extract, LinearExtrapolationBetweenSamples) {
  const double g0 = 1e-4, w = 0.1, vm = 0.6023;
  const Sweep sweep = linear_sweep([=](double v) { return g0 * w * (1 + std::tanh((v - vm) / w)); });
  EXPECT_NEAR(vth_le(sweep), 0.5023, 1e-5);
}

TEST(Extract, LinearExtrapolationAtSweepEndThrows) {
  const Sweep sweep = linear_sweep([](double v) { return 1e-12 * std::exp(v / 0.05); });
  EXPECT_THROW(vth_le(sweep), ExtractError);
}

// ----------------------------------------------------------------------------
//  Subthreshold swing
// ----------------------------------------------------------------------------
// Id = 1 pA 10^(Vgs / 0.085 V) is straight in log10 Id, so every stencil gives 85 mV/dec
TEST(Extract, SwingOfExponential) {
  const Sweep sweep = linear_sweep([](double v) { return 1e-12 * std::pow(10.0, v / 0.085); });
  EXPECT_NEAR(subthreshold_swing(sweep, 1e-11, 1e-6).swing, 85.0, 1e-9);
}

// log10 Id rises at 1/0.070 dec/V below 0.3 V and 1/0.100 dec/V above, or the other way
// round, blended over w = 20 mV:
//   log10 Id = -13 + Vgs / low + (1 / high - 1 / low) w ln(1 + exp((Vgs - 0.3) / w))
// Its slope moves monotonically between the two, and the steeper one is reached to within
// e^-14 of the difference at the defined end samples, so the least swing is 70 mV/dec, near
// the base in one order and near the top in the other, where the swing is flat.
// A sharp knee would not do, because the five-point stencil overshoots next to it.
TEST(Extract, SwingPicksLeastInBothOrders) {
  const auto knee = [](double low_swing, double high_swing) {
    const double blend = 0.02;
    return linear_sweep([=](double v) {
      const double decades =
          v / low_swing + (1 / high_swing - 1 / low_swing) * blend * softplus((v - 0.3) / blend);
      return 1e-13 * std::pow(10.0, decades);
    });
  };
  const Sweep low = knee(0.070, 0.100);
  const uftex::device::Swing low_first = subthreshold_swing(low, low.y[2], 1.0);
  EXPECT_NEAR(low_first.swing, 70.0, 1e-4);
  const Sweep high = knee(0.100, 0.070);
  const uftex::device::Swing high_first = subthreshold_swing(high, high.y[2], 1.0);
  EXPECT_NEAR(high_first.swing, 70.0, 1e-4);
}

// The least swing of a dip lies inside the window and needs no edge rule
TEST(Extract, SwingInsideTheWindow) {
  const Sweep sweep = linear_sweep([](double v) {
    return 1e-14 * std::pow(10.0, v / 0.1 + 0.5 * std::erf((v - 0.6) / 0.05));
  });
  const uftex::device::Swing swing = subthreshold_swing(sweep, sweep.y[20], sweep.y[300]);
  EXPECT_EQ(swing.edge, 0);
  EXPECT_NEAR(swing.at, 0.6, 0.006);
}

// Base at sample 61 and top at sample 63, both inside, leave three samples; a top at
// sample 62 leaves two
TEST(Extract, SwingNeedsThreeSamples) {
  const Sweep sweep = linear_sweep([](double v) { return 1e-12 * std::pow(10.0, v / 0.085); });
  EXPECT_NEAR(subthreshold_swing(sweep, sweep.y[61], sweep.y[63]).swing, 85.0, 1e-9);
  EXPECT_THROW(subthreshold_swing(sweep, sweep.y[61], sweep.y[62]), ExtractError);
}

TEST(Extract, SwingWithBadWindowOrFlatCurrentThrows) {
  const Sweep sweep = linear_sweep([](double v) { return 1e-12 * std::pow(10.0, v / 0.085); });
  EXPECT_THROW(subthreshold_swing(sweep, 0.0, 1e-6), ExtractError);
  EXPECT_THROW(subthreshold_swing(sweep, 1e-6, 1e-11), ExtractError);
  EXPECT_THROW(subthreshold_swing(sweep, 1e-6, undefined), ExtractError);

  const Sweep flat = linear_sweep([](double) { return 1e-9; });
  EXPECT_THROW(subthreshold_swing(flat, 1e-10, 1e-8), ExtractError);
}

// The sweep holds 1 pA to 1e-12 10^(1.8 / 0.085) A; a window reaching past either end, or
// onto the two end samples where the stencil has no slope, fails
TEST(Extract, SwingWindowLeavingTheSweepThrows) {
  const Sweep sweep = linear_sweep([](double v) { return 1e-12 * std::pow(10.0, v / 0.085); });
  EXPECT_NO_THROW(subthreshold_swing(sweep, sweep.y[2], sweep.y[sweep.y.size() - 3]));
  EXPECT_THROW(subthreshold_swing(sweep, sweep.y[1], 1e-6), ExtractError);
  EXPECT_THROW(subthreshold_swing(sweep, 1e-11, sweep.y[sweep.y.size() - 2]), ExtractError);
  EXPECT_THROW(subthreshold_swing(sweep, 0.5 * sweep.y.front(), 1e-6), ExtractError);
  EXPECT_THROW(subthreshold_swing(sweep, 1e-11, 2 * sweep.y.back()), ExtractError);
}

// The local swing grows linearly from the base sample at Vb = 0.3 V, S = S0 (1 + a (V - Vb)),
// so log10 Id = ln(1 + a (V - Vb)) / (S0 a) and the least value is on the base. S0 is chosen
// so that the decade inside the base ends 82.5 mV above it, half a step past the sample at
// 80 mV, and the swing changes by 0.080 a over the samples of that decade. At a 2.05% change
// the least value is refused, at 1.95% it stands.
namespace {

Sweep growing_swing(double change) {
  const double a        = change / 0.080;
  const double s0       = std::log1p(0.0825 * a) / a;
  const double base_vgs = 0.3;
  return linear_sweep([=](double v) { return 1e-15 * std::pow(10.0, std::log1p(a * (v - base_vgs)) / (s0 * a)); });
}

}  // namespace

TEST(Extract, SwingEdgeRuleJustPastAndInsideTwoPercent) {
  const Sweep inside = growing_swing(0.0195);
  const uftex::device::Swing swing = subthreshold_swing(inside, inside.y[60], inside.y[200]);
  EXPECT_EQ(swing.edge, -1);
  EXPECT_NEAR(swing.edge_change, 0.0195, 1e-4);

  const Sweep past = growing_swing(0.0205);
  try {
    subthreshold_swing(past, past.y[60], past.y[200]);
    FAIL() << "a least swing on a base that is not flat stood";
  } catch (const ExtractError& error) {
    EXPECT_NE(std::string(error.what()).find("base"), std::string::npos) << error.what();
  }
}

// ----------------------------------------------------------------------------
//  Constant current
// ----------------------------------------------------------------------------
// EKV drain current in the linear regime, forward minus reverse:
//   Id = Ispec [F((Vgs - Vt) / (2 n Ut)) - F((Vgs - Vt - n Vds) / (2 n Ut))], F(u) = ln^2(1 + e^u)
// with T = 300 K, Ut = 25.852 mV, n = 1.3, beta = 2 mA/V^2, Vds = 50 mV and Vt = 0.45 V.
//   Ispec = 2 n Ut^2 beta = 2 * 1.3 * 0.025852^2 * 2e-3 = 3.4753 uA
//   SS    = n Ut ln 10 = 1.3 * 25.852 * 2.302585 = 77.384 mV/dec
// In strong inversion Id = beta Vds (Vgs - Vt - n Vds / 2), so Y = sqrt(beta Vds) (Vgs - ...)
// and slope^2 / Vds = beta. The fit starts near 1.14 V, where the u e^-u tail of F is still
// about 1e-4 of Id, which leaves beta a few parts in 10^4 high.
// At Vds / Ut = 0.05 / 0.025852 = 1.93409 the threshold share is 0.608 less the drain end's
// reverse charge: q_s = (sqrt(1 + 4 * 0.608) - 1) / 2 = 0.426283, and
// 2 (q_s - q_d) + ln(q_s / q_d) = 1.93409 gives q_d = 0.114874, so the share is
// 0.608 - (0.114874^2 + 0.114874) = 0.479930. Id = 0.479930 Ispec needs F(a) - F(a - b) = 0.479930
// with b = Vds / (2 Ut) = 0.96704. a = 0.181581 gives F(a) = 0.621028 and F(a - b) = 0.141098,
// so Vth_cc = Vt + 2 n Ut a = 0.45 + 0.012205 = 0.462205 V. The beta error and log
// interpolation between samples move it by 0.02 mV.
TEST(Extract, ConstantCurrentOnEkvCurve) {
  const double temperature = 300.0, ut = 8.617333262e-5 * temperature;
  const double n = 1.3, beta = 2e-3, vds = 0.05, vt = 0.45;
  const double ispec = 2 * n * ut * ut * beta;
  const auto forward = [](double u) { return softplus(u) * softplus(u); };
  const Sweep sweep = linear_sweep([=](double v) {
    return ispec * (forward((v - vt) / (2 * n * ut)) - forward((v - vt - n * vds) / (2 * n * ut)));
  });

  const double swing = n * ut * std::log(10.0) * 1e3;
  EXPECT_NEAR(swing, 77.384, 1e-3);

  const ConstantCurrent result = vth_cc(sweep, vds, swing, temperature);
  EXPECT_NEAR(result.n, 1.3, 1e-12);
  EXPECT_NEAR(result.beta, beta, 1e-3 * beta);
  EXPECT_NEAR(result.ispec, 3.4753e-6, 1e-3 * 3.4753e-6);
  EXPECT_NEAR(result.share, 0.479930, 1e-6);
  EXPECT_NEAR(result.current, result.share * result.ispec, 1e-18);
  EXPECT_NEAR(result.vth, 0.462205, 1e-4);

  // Window from half the top current to the last defined gm sample (1.79 V)
  EXPECT_NEAR(result.fit_to, 1.79, 1e-9);
  EXPECT_GT(result.fit_from, 1.0);
  EXPECT_LT(result.fit_from, 1.2);
}

// Deep in saturation the drain charge vanishes and the share tends to 0.608; it rises with Vds
TEST(Extract, ThresholdShareLimits) {
  EXPECT_NEAR(threshold_share(1.93409), 0.479930, 1e-6);
  EXPECT_NEAR(threshold_share(40.0), 0.608, 1e-9);
  EXPECT_LT(threshold_share(1.0), threshold_share(2.0));
  EXPECT_THROW(threshold_share(0.0), ExtractError);
  EXPECT_THROW(threshold_share(-1.0), ExtractError);
}

TEST(Extract, ConstantCurrentWithBadArgumentsThrows) {
  const Sweep sweep = linear_sweep([](double v) { return 1e-4 * 0.03 * softplus((v - 0.45) / 0.03); });
  EXPECT_THROW(vth_cc(sweep, 0.0, 80, 300), ExtractError);
  EXPECT_THROW(vth_cc(sweep, 0.05, 0.0, 300), ExtractError);
  EXPECT_THROW(vth_cc(sweep, 0.05, 80, 0.0), ExtractError);
  EXPECT_THROW(vth_cc(sweep, 0.05, undefined, 300), ExtractError);
}

// Each 5 mV step of exp(Vgs / 10 mV) multiplies Id by 1.65, so only two samples lie above
// half the top current and the Y-function has no strong inversion to fit
TEST(Extract, ConstantCurrentWithoutStrongInversionThrows) {
  const Sweep sweep = linear_sweep([](double v) { return 1e-90 * std::exp(v / 0.01); });
  EXPECT_THROW(vth_cc(sweep, 0.05, 80, 300), ExtractError);
}

// ----------------------------------------------------------------------------
//  Sampling
// ----------------------------------------------------------------------------
// Between 0.5 (2) and 0.75 (6), 0.6 is 0.4 of the way, so 2 + 0.4 * 4 = 3.6
TEST(Extract, CurrentAtInterpolatesLinearly) {
  const Sweep s{{0, 0.25, 0.5, 0.75, 1.0}, {1, 3, 2, 6, 10}};
  EXPECT_NEAR(current_at(s, 0.6), 3.6, 1e-12);
  EXPECT_NEAR(current_at(s, 0.25), 3.0, 1e-12);
  EXPECT_NEAR(current_at(s, 0.0), 1.0, 1e-12);
  EXPECT_NEAR(current_at(s, 1.0), 10.0, 1e-12);
}

// A rounding error past an end is the end, one part in a thousand of a step is outside
TEST(Extract, CurrentAtOutsideThrows) {
  const Sweep s{{0, 0.25, 0.5, 0.75, 1.0}, {1, 3, 2, 6, 10}};
  EXPECT_NEAR(current_at(s, 1.0 + 1e-12), 10.0, 1e-12);
  EXPECT_NEAR(current_at(s, -1e-12), 1.0, 1e-12);
  EXPECT_THROW(current_at(s, 1.0 + 0.25e-3), ExtractError);
  EXPECT_THROW(current_at(s, -0.25e-3), ExtractError);
  EXPECT_THROW(current_at(s, undefined), ExtractError);
}

// log10 y is -9, -8, -7, -6 at x = 0, 0.1, 0.2, 0.3, so 10^-7.5 is crossed at 0.15
TEST(Extract, CrossingInterpolatesInLog) {
  const Sweep s{{0, 0.1, 0.2, 0.3}, {1e-9, 1e-8, 1e-7, 1e-6}};
  EXPECT_NEAR(crossing_x(s, std::pow(10.0, -7.5)), 0.15, 1e-12);
  EXPECT_NEAR(crossing_x(s, 1e-8), 0.1, 1e-12);
  EXPECT_NEAR(crossing_x(s, 1e-6), 0.3, 1e-12);
  EXPECT_NEAR(crossing_x(s, 1e-9), 0.0, 1e-12);
}

// 1, 10, 1, 10 crosses sqrt(10) rising at 0.05, falling at 0.15 and rising at 0.25
TEST(Extract, CrossingIsTheFirst) {
  const Sweep up_down{{0, 0.1, 0.2, 0.3}, {1, 10, 1, 10}};
  EXPECT_NEAR(crossing_x(up_down, std::sqrt(10.0)), 0.05, 1e-12);

  const Sweep down_up{{0, 0.1, 0.2, 0.3}, {10, 1, 10, 1}};
  EXPECT_NEAR(crossing_x(down_up, std::sqrt(10.0)), 0.05, 1e-12);
}

TEST(Extract, NoCrossingThrows) {
  const Sweep s{{0, 0.1, 0.2, 0.3}, {1e-9, 1e-8, 1e-7, 1e-6}};
  EXPECT_THROW(crossing_x(s, 1.01e-6), ExtractError);
  EXPECT_THROW(crossing_x(s, 0.99e-9), ExtractError);
  EXPECT_THROW(crossing_x(s, 0.0), ExtractError);

  // The level lies between a zero sample and a positive one, where log y is undefined
  const Sweep from_zero{{0, 0.1, 0.2}, {0, 1e-8, 1e-7}};
  EXPECT_THROW(crossing_x(from_zero, 1e-9), ExtractError);
}

// ----------------------------------------------------------------------------
//  Missing and garbled sweeps
// ----------------------------------------------------------------------------
namespace {

// Every public entry point that reads a sweep
void expect_every_extraction_throws(const Sweep& s, const char* label) {
  SCOPED_TRACE(label);
  EXPECT_THROW(first_derivative(s), ExtractError);
  EXPECT_THROW(second_derivative(s), ExtractError);
  EXPECT_THROW(vth_sd(s), ExtractError);
  EXPECT_THROW(vth_cd(s), ExtractError);
  EXPECT_THROW(vth_le(s), ExtractError);
  EXPECT_THROW(subthreshold_swing(s, 1e-12, 1e-3), ExtractError);
  EXPECT_THROW(vth_cc(s, 0.05, 80, 300), ExtractError);
  EXPECT_THROW(current_at(s, 0.5), ExtractError);
  EXPECT_THROW(crossing_x(s, 1e-6), ExtractError);
}

Sweep good_sweep() {
  return linear_sweep([](double v) { return 1e-4 * 0.03 * softplus((v - 0.45) / 0.03); });
}

}  // namespace

TEST(Extract, GoodSweepPasses) {
  const Sweep s = good_sweep();
  EXPECT_NO_THROW(vth_sd(s));
  EXPECT_NO_THROW(vth_le(s));
  EXPECT_NO_THROW(current_at(s, 0.5));
  EXPECT_NO_THROW(crossing_x(s, 1e-6));
}

TEST(Extract, EmptySweepThrows) { expect_every_extraction_throws(Sweep{}, "empty"); }

TEST(Extract, MismatchedLengthsThrow) {
  Sweep s = good_sweep();
  s.y.pop_back();
  expect_every_extraction_throws(s, "one y short");
}

// One step of 6 mV among 5 mV steps
TEST(Extract, NonUniformStepThrows) {
  Sweep s = good_sweep();
  for (std::size_t i = 100; i < s.x.size(); ++i) s.x[i] += 0.001;
  expect_every_extraction_throws(s, "non-uniform");
}

TEST(Extract, FallingOrRepeatedXThrows) {
  Sweep falling = good_sweep();
  for (double& x : falling.x) x = -x;
  expect_every_extraction_throws(falling, "falling");

  Sweep repeated = good_sweep();
  repeated.x[50] = repeated.x[49];
  expect_every_extraction_throws(repeated, "repeated");
}

TEST(Extract, UndefinedOrNegativeYThrows) {
  Sweep undefined_y = good_sweep();
  undefined_y.y[120] = undefined;
  expect_every_extraction_throws(undefined_y, "NaN y");

  Sweep infinite = good_sweep();
  infinite.y[120] = std::numeric_limits<double>::infinity();
  expect_every_extraction_throws(infinite, "infinite y");

  // A signed p-channel current that was not made a magnitude
  Sweep negative = good_sweep();
  for (double& y : negative.y) y = -y;
  expect_every_extraction_throws(negative, "negative y");

  Sweep undefined_x = good_sweep();
  undefined_x.x[7] = undefined;
  expect_every_extraction_throws(undefined_x, "NaN x");
}

// Five samples are the least a five-point stencil can use
TEST(Extract, TooFewSamplesThrow) {
  const Sweep four = sampled(0.0, step_5mv, 4, [](double v) { return 1e-6 * (1 + v); });
  EXPECT_THROW(first_derivative(four), ExtractError);
  EXPECT_THROW(second_derivative(four), ExtractError);

  const Sweep five = sampled(0.0, step_5mv, 5, [](double v) { return 1e-6 * (1 + v); });
  EXPECT_EQ(first_derivative(five).size(), 5u);
  EXPECT_NEAR(first_derivative(five)[2], 1e-6, 1e-15);

  const Sweep one{{0.5}, {1e-6}};
  EXPECT_THROW(current_at(one, 0.5), ExtractError);
}

// One sample of an 85 mV/dec exponential raised by 1% steepens the stencil at the sample
// below it and flattens it above; a least swing held over three samples ignores it
TEST(Extract, SwingIgnoresOneSampleStep) {
  Sweep sweep = linear_sweep([](double v) { return 1e-12 * std::pow(10.0, v / 0.085); });
  sweep.y[100] *= 1.01;
  EXPECT_NEAR(subthreshold_swing(sweep, sweep.y[20], sweep.y[200]).swing, 85.0, 0.05);
  Sweep lowered = linear_sweep([](double v) { return 1e-12 * std::pow(10.0, v / 0.085); });
  lowered.y[100] *= 0.99;
  EXPECT_NEAR(subthreshold_swing(lowered, lowered.y[20], lowered.y[200]).swing, 85.0, 0.05);
}
