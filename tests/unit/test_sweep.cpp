// ============================================================================
//  test_sweep.cpp  Device CSV reader, fits and value checks
// ============================================================================
#include "device/sweep.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>

using namespace uftex;
using namespace uftex::device;

namespace {

const std::string cases = UFTEX_SOURCE_DIR "/tests/cases/devices/";
constexpr double    current_floor = 1e-17;   // A

config::Config default_config() { return config::load(UFTEX_SOURCE_DIR "/config/default.toml"); }

}  // namespace

// ----------------------------------------------------------------------------
//  Reader
// ----------------------------------------------------------------------------
TEST(DeviceCsv, ReadsEveryRowWithItsMark) {
  const auto points = read_device_csv(cases + "nfet_01v8.csv", current_floor);
  ASSERT_EQ(points.size(), 10u);
  EXPECT_EQ(points.front().device, "nfet_01v8");
  EXPECT_DOUBLE_EQ(points.front().temperature, -55);
  EXPECT_TRUE(points.front().extrapolated);
  EXPECT_FALSE(points[1].extrapolated);
  EXPECT_TRUE(points.back().extrapolated);
}

TEST(DeviceCsv, MissingFileFails) { EXPECT_THROW(read_device_csv(cases + "nowhere.csv", current_floor), std::runtime_error); }

TEST(DeviceCsv, GarbledFieldFails) {
  EXPECT_THROW(read_device_csv(cases + "nfet_01v8_garbled.csv", current_floor), std::runtime_error);
}

TEST(DeviceCsv, ShortRowFails) { EXPECT_THROW(read_device_csv(cases + "nfet_01v8_short_row.csv", current_floor), std::runtime_error); }

TEST(DeviceCsv, WrittenRowsReadBack) {
  const auto points = read_device_csv(cases + "nfet_01v8.csv", current_floor);
  const std::string path = ::testing::TempDir() + "uftex_device_roundtrip.csv";
  write_device_csv(points, path);
  const auto again = read_device_csv(path, current_floor);
  ASSERT_EQ(again.size(), points.size());
  for (std::size_t i = 0; i < points.size(); ++i) {
    EXPECT_NEAR(again[i].vth_le, points[i].vth_le, 1e-9);
    EXPECT_NEAR(again[i].ion, points[i].ion, 1e-9 * points[i].ion);
  }
  std::remove(path.c_str());
}

// ----------------------------------------------------------------------------
//  Fits and value checks
// ----------------------------------------------------------------------------
TEST(DeviceFit, CleanDevicePassesAndExcludesProbes) {
  const auto fits = fit_device(default_config(), read_device_csv(cases + "nfet_01v8.csv", current_floor));
  ASSERT_EQ(fits.methods.size(), 4u);
  for (const MethodFit& method : fits.methods) {
    EXPECT_LT(method.fermi.slope_25c, 0) << method.method;
    EXPECT_LE(method.fermi.max_residual, method.bound) << method.method;
  }
  EXPECT_GT(fits.swing.slope, 0);
  EXPECT_LT(fits.ion_slope, 0);
}

TEST(DeviceFit, MirroredTrendFailsTheSignCheck) {
  try {
    fit_device(default_config(), read_device_csv(cases + "nfet_01v8_mirrored.csv", current_floor));
    FAIL() << "a mirrored trend passed";
  } catch (const FitError& error) {
    EXPECT_NE(std::string(error.what()).find("nfet_01v8"), std::string::npos);
  }
}

TEST(DeviceFit, FailuresAreCollectedWhenAsked) {
  std::vector<std::string> failures;
  const DeviceFits fits =
      fit_device(default_config(), read_device_csv(cases + "nfet_01v8_mirrored.csv", current_floor), &failures);
  std::size_t flagged = 0;
  for (const MethodFit& method : fits.methods) {
    EXPECT_TRUE(method.failed.count("dvth_dt")) << method.method;
    flagged += method.failed.size();
  }
  EXPECT_EQ(failures.size(), flagged);
  EXPECT_GE(failures.size(), 4u);
}

TEST(DeviceFit, CleanDeviceFlagsNothing) {
  std::vector<std::string> failures;
  const DeviceFits fits = fit_device(default_config(), read_device_csv(cases + "nfet_01v8.csv", current_floor), &failures);
  EXPECT_TRUE(failures.empty());
  for (const MethodFit& method : fits.methods) EXPECT_TRUE(method.failed.empty()) << method.method;
}

TEST(DeviceFit, MissingBoundFails) {
  config::Config config = default_config();
  config.residual_bounds.erase("nfet_01v8/vth_le");
  EXPECT_THROW(fit_device(config, read_device_csv(cases + "nfet_01v8.csv", current_floor)), FitError);
}

TEST(DeviceFit, FewerThanThreeQualifiedTemperaturesFail) {
  auto points = read_device_csv(cases + "nfet_01v8.csv", current_floor);
  for (std::size_t i = 3; i < points.size(); ++i) points[i].extrapolated = true;
  EXPECT_THROW(fit_device(default_config(), points), FitError);
}

TEST(DeviceFit, ResidualJustOverItsBoundFails) {
  const auto    points   = read_device_csv(cases + "nfet_01v8.csv", current_floor);
  const auto    clean    = fit_device(default_config(), points);
  const double  residual = clean.methods.at(1).fermi.max_residual;
  config::Config config  = default_config();

  config.residual_bounds["nfet_01v8/vth_sd"] = residual / 0.99;
  EXPECT_NO_THROW(fit_device(config, points));

  config.residual_bounds["nfet_01v8/vth_sd"] = residual / 1.01;
  try {
    fit_device(config, points);
    FAIL() << "a residual over its bound passed";
  } catch (const FitError& error) {
    EXPECT_NE(std::string(error.what()).find("nfet_01v8 vth_sd"), std::string::npos) << error.what();
  }
  std::vector<std::string> failures;
  fit_device(config, points, &failures);
  EXPECT_EQ(failures.size(), 1u);
}

TEST(DeviceFit, ResidualCheckAtTheBound) {
  FermiFit fit{};
  fit.max_residual = 10.5e-3;
  EXPECT_THROW(check_residual(fit, 10.0e-3, "nfet_01v8", "vth_sd"), FitError);
  EXPECT_NO_THROW(check_residual(fit, 10.5e-3, "nfet_01v8", "vth_sd"));
  EXPECT_THROW(check_residual(fit, 0.0, "nfet_01v8", "vth_sd"), FitError);
  EXPECT_THROW(check_residual(fit, std::nan(""), "nfet_01v8", "vth_sd"), FitError);
}

// ----------------------------------------------------------------------------
//  Currents under the floor
// ----------------------------------------------------------------------------
TEST(DeviceCsv, BelowFloorReadsBackWithItsMark) {
  auto points = read_device_csv(cases + "nfet_01v8.csv", current_floor);
  points[7].ioff_below_floor      = true;
  points[7].ioff                  = current_floor;
  points[8].ijunction_below_floor = true;
  points[8].ijunction             = current_floor;
  const std::string path = ::testing::TempDir() + "uftex_device_floor.csv";
  write_device_csv(points, path);
  const auto again = read_device_csv(path, current_floor);
  EXPECT_TRUE(again[7].ioff_below_floor);
  EXPECT_FALSE(again[7].ijunction_below_floor);
  EXPECT_TRUE(again[8].ijunction_below_floor);
  EXPECT_FALSE(again[8].ioff_below_floor);
  EXPECT_THROW(read_device_csv(path, 0.0), std::runtime_error);
  std::remove(path.c_str());
}

namespace {

Sweep flat_sweep(double value) { return Sweep{{0.0, 0.005, 0.010}, {value, value, value}}; }

}  // namespace

// gmin 1e-12 S across 1.8 V gives 1.8 pA in the bulk; the source current is the channel's
TEST(DeviceCurrents, IoffIsTheSourceCurrentAndJunctionLessGmin) {
  DevicePoint point;
  off_currents(point, flat_sweep(2.8e-16), flat_sweep(1.8e-12 + 5e-15), current_floor, 1.8e-12);
  EXPECT_DOUBLE_EQ(point.ioff, 2.8e-16);
  EXPECT_FALSE(point.ioff_below_floor);
  EXPECT_NEAR(point.ijunction, 5e-15, 1e-20);
  EXPECT_FALSE(point.ijunction_below_floor);
}

TEST(DeviceCurrents, JustUnderAndOverTheFloor) {
  DevicePoint under, over;
  off_currents(under, flat_sweep(0.99 * current_floor), flat_sweep(1.8e-12), current_floor, 1.8e-12);
  EXPECT_TRUE(under.ioff_below_floor);
  EXPECT_TRUE(under.ijunction_below_floor);
  EXPECT_DOUBLE_EQ(under.ioff, current_floor);
  off_currents(over, flat_sweep(1.01 * current_floor), flat_sweep(1.8e-12 + 1.01 * current_floor), current_floor,
               1.8e-12);
  EXPECT_FALSE(over.ioff_below_floor);
  EXPECT_FALSE(over.ijunction_below_floor);
}

// A bulk current smaller than the gmin current alone cannot come from the deck
TEST(DeviceCurrents, BulkUnderTheGminCurrentFails) {
  DevicePoint point;
  EXPECT_THROW(off_currents(point, flat_sweep(1e-15), flat_sweep(1.0e-12), current_floor, 1.8e-12), ExtractError);
}

// ----------------------------------------------------------------------------
//  Swing window on kit sweeps
// ----------------------------------------------------------------------------
namespace {

Sweep linear_case(const std::string& name) {
  std::ifstream file(cases + name);
  std::string   line;
  if (!std::getline(file, line) || line != "vgs_v,source_current_a")
    throw std::runtime_error(name + ": no sweep header");
  Sweep sweep;
  while (std::getline(file, line)) {
    std::istringstream fields(line);
    std::string        vgs, current;
    std::getline(fields, vgs, ',');
    std::getline(fields, current);
    sweep.x.push_back(std::stod(vgs));
    sweep.y.push_back(std::stod(current));
  }
  return sweep;
}

Subthreshold settle(const Sweep& sweep, double celsius) {
  return settle_swing(sweep, 0.05, 3e-17, celsius + 273.15, 1e-3 * current_at(sweep, vth_sd(sweep)));
}

}  // namespace

// pfet_01v8 at 25 C is flat at 85.1 to 85.8 mV/dec from 1e-19 A to 1e-14 A, so its least
// value lies on the base of the window and stands there
TEST(DeviceSwing, Pfet25CLeastOnTheFlatBase) {
  const Subthreshold weak = settle(linear_case("linear_pfet_01v8_25C.csv"), 25);
  EXPECT_EQ(weak.swing.edge, -1);
  EXPECT_NEAR(weak.swing.swing, 85.5, 0.5);
  EXPECT_LT(weak.swing.edge_change, 0.02);
  EXPECT_NEAR(weak.constant.n, 85.5e-3 / (8.617333262e-5 * 298.15 * std::log(10.0)), 0.01);
}

// nfet_g5v0d10v5 at -40 C holds about 110.4 mV/dec up to 1e-10 A, which a window ending
// at Id(Vth_cc) / 10 cut on its top edge; ending at Id(Vth_cc) / 1000 it is taken inside.
// This sweep has a convergence step at 0.565 V that gives 107.3 mV/dec at two samples.
TEST(DeviceSwing, HighVoltageNfetMinus40CFlatUpToTheTop) {
  const Subthreshold weak = settle(linear_case("linear_nfet_g5v0d10v5_n40C.csv"), -40);
  EXPECT_NEAR(weak.swing.swing, 110.4, 0.5);
  EXPECT_LT(weak.top, 1e-9);
  if (weak.swing.edge != 0) {
    EXPECT_LT(weak.swing.edge_change, 0.02);
  }
}

// ----------------------------------------------------------------------------
//  Swing window at the fast p corners
// ----------------------------------------------------------------------------
namespace {

Sweep from_gate(const Sweep& sweep, double first) {
  Sweep cut;
  for (std::size_t i = 0; i < sweep.x.size(); ++i)
    if (sweep.x[i] >= first - 1e-9) {
      cut.x.push_back(sweep.x[i]);
      cut.y.push_back(sweep.y[i]);
    }
  return cut;
}

}  // namespace

// pfet_01v8 at ff and 150 C carries 5.5e-13 A at -0.6 V, and its swing falls from 126.2 mV/dec
// there to 124.1 mV/dec at 2e-15 A. From -1.8 V the window starts at the floor and holds that
// least value inside.
TEST(DeviceSwing, PfetFf150CFromMinus1p8VLeastInside) {
  const Subthreshold weak = settle(linear_case("linear_pfet_01v8_ff_150C.csv"), 150);
  EXPECT_DOUBLE_EQ(weak.base, 3e-17);
  EXPECT_EQ(weak.swing.edge, 0);
  EXPECT_NEAR(weak.swing.swing, 124.1, 0.2);
  EXPECT_NEAR(weak.swing.at, -0.9, 0.05);
}

TEST(DeviceSwing, PfetFf150CFromMinus0p6VStopsOnTheBase) {
  const Sweep sweep = from_gate(linear_case("linear_pfet_01v8_ff_150C.csv"), -0.6);
  ASSERT_NEAR(sweep.x.front(), -0.6, 1e-9);
  try {
    settle(sweep, 150);
    FAIL() << "a least swing on a base that is not flat stood";
  } catch (const ExtractError& error) {
    EXPECT_NE(std::string(error.what()).find("lies on the base"), std::string::npos) << error.what();
  }
}

// fs at 125 C is just past the edge rule from -0.6 V (2.2% over the base decade)
TEST(DeviceSwing, PfetFs125CFromMinus1p8VLeastInside) {
  const Subthreshold weak = settle(linear_case("linear_pfet_01v8_fs_125C.csv"), 125);
  EXPECT_DOUBLE_EQ(weak.base, 3e-17);
  EXPECT_EQ(weak.swing.edge, 0);
  EXPECT_NEAR(weak.swing.swing, 114.2, 0.2);
}

TEST(DeviceSwing, PfetFs125CFromMinus0p6VStopsOnTheBase) {
  const Sweep sweep = from_gate(linear_case("linear_pfet_01v8_fs_125C.csv"), -0.6);
  try {
    settle(sweep, 125);
    FAIL() << "a least swing on a base that is not flat stood";
  } catch (const ExtractError& error) {
    EXPECT_NE(std::string(error.what()).find("lies on the base"), std::string::npos) << error.what();
  }
}
