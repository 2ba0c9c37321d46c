// ============================================================================
//  test_table_sweep.cpp  Table grid, temperatures and worst picks
// ============================================================================
#include "table/sweep.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

using namespace uftex;
using namespace uftex::table;

// ----------------------------------------------------------------------------
//  Grid
// ----------------------------------------------------------------------------
TEST(TableGrid, CoversTheOvershootOfDr2) {
  const Grid grid = table_grid();
  EXPECT_DOUBLE_EQ(grid.vds.front(), 0.0);
  EXPECT_DOUBLE_EQ(grid.vds.back(), 2.6);
  EXPECT_DOUBLE_EQ(grid.vgs.front(), -2.6);
  EXPECT_DOUBLE_EQ(grid.vgs.back(), 2.6);
  EXPECT_DOUBLE_EQ(grid.vbs.front(), -2.6);
  EXPECT_DOUBLE_EQ(grid.vbs.back(), 0.6);

  // 5 mV up to 0.2 V then 20 mV; 100 mV below -0.3 V then 20 mV; 0.2 V planes then 0.1 V above 0 V
  EXPECT_EQ(grid.vds.size(), 41u + 120u);
  EXPECT_EQ(grid.vgs.size(), 23u + 146u);
  EXPECT_EQ(grid.vbs.size(), 14u + 6u);
  for (const auto* axis : {&grid.vds, &grid.vgs, &grid.vbs})
    for (std::size_t i = 1; i < axis->size(); ++i) EXPECT_GT((*axis)[i], (*axis)[i - 1]);
}

TEST(TableGrid, TemperaturesAreQualifiedAndMidpoints) {
  const auto temperatures = table_temperatures({-40, -15, 0, 25, 50, 75, 100, 125});
  ASSERT_EQ(temperatures.size(), 15u);
  EXPECT_DOUBLE_EQ(temperatures[1], -27.5);
  EXPECT_DOUBLE_EQ(temperatures[14], 125);
  for (std::size_t i = 1; i < temperatures.size(); ++i) EXPECT_LE(temperatures[i] - temperatures[i - 1], 12.5);
}

TEST(TableGrid, ConfiguredTemperaturesNeedTwoDistinct) {
  config::Config config = config::load(UFTEX_SOURCE_DIR "/config/ci.toml");
  EXPECT_EQ(temperatures_of(config), (std::vector<double>{-40, 25, 37.5, 125}));
  config.table_temperatures = {25};
  EXPECT_THROW(temperatures_of(config), TableError);
  config.table_temperatures = {25, 25};
  EXPECT_THROW(temperatures_of(config), TableError);
}

// A job of one table temperature must name one of the configuration, so that a rule with a
// stale temperature stops before ngspice starts
TEST(TableGrid, TablesAtAnotherTemperatureFail) {
  const config::Config config = config::load(UFTEX_SOURCE_DIR "/config/ci.toml");
  const std::string    folder = ::testing::TempDir() + "uftex_tables_temperature";
  for (double temperature : {25.001, 24.999, -27.5})
    EXPECT_THROW(run_tables(config, config.device("nfet_01v8"), "tt", folder, UFTEX_SOURCE_DIR "/spice",
                            folder + "/out", {25, temperature}),
                 TableError)
        << temperature;
}

// ----------------------------------------------------------------------------
//  Worst pick and gate
// ----------------------------------------------------------------------------
TEST(TableChecks, WorstPickInBothOrders) {
  EXPECT_EQ(worst_of({0.002, 0.009}), 1u);
  EXPECT_EQ(worst_of({0.009, 0.002}), 0u);
  EXPECT_EQ(worst_of({0.004, 0.004}), 0u);
  EXPECT_THROW(worst_of({}), TableError);
  EXPECT_THROW(worst_of({0.001, NAN}), TableError);
}

TEST(TableChecks, GateJustInsideAndJustPastEachBound) {
  CheckSummary summary;
  summary.device       = "nfet_01v8";
  summary.corner       = "tt";
  summary.gated_points    = 100;
  summary.cgg_points      = 20;
  summary.playback_points = 100;

  summary.worst_id_error       = 0.0099;
  summary.worst_cgg_error      = 0.0199;
  summary.worst_playback_error = 0.099;
  EXPECT_TRUE(check_passes(summary));

  summary.worst_playback_error = 0.101;
  EXPECT_FALSE(check_passes(summary));
  EXPECT_NE(check_failure(summary).find("playback"), std::string::npos);
  summary.worst_playback_error = 0.099;

  summary.worst_id_error = 0.0101;
  EXPECT_FALSE(check_passes(summary));
  EXPECT_NE(check_failure(summary).find("Id off"), std::string::npos);

  summary.worst_id_error  = 0.0099;
  summary.worst_cgg_error = 0.0201;
  EXPECT_FALSE(check_passes(summary));

  summary.worst_cgg_error = 0.0199;
  summary.gated_points    = 0;
  EXPECT_FALSE(check_passes(summary));

  summary.gated_points    = 100;
  summary.playback_points = 0;
  EXPECT_FALSE(check_passes(summary));
}

TEST(TableChecks, ReportOfAMissingOrGarbledSummaryFails) {
  const std::string folder = ::testing::TempDir();
  EXPECT_THROW(write_check_report(folder + "uftex_nowhere.csv", "tt", "test", folder + "uftex_report.md"), TableError);
  const std::string garbled = folder + "uftex_garbled_summary.csv";
  { std::ofstream(garbled) << "device,corner\nnfet_01v8,tt\n"; }
  EXPECT_THROW(write_check_report(garbled, "tt", "test", folder + "uftex_report.md"), TableError);
  std::remove(garbled.c_str());
}

// ----------------------------------------------------------------------------
//  Errors within a current band
// ----------------------------------------------------------------------------
TEST(TableChecks, BandHoldsPointsJustInsideItsLimits) {
  // 1% error everywhere, so only the band limits decide
  const std::vector<double> reference{0.999e-9, 1e-9, 1.001e-9, 1e-6, 1.001e-6};
  std::vector<double>       value;
  for (double current : reference) value.push_back(1.01 * current);

  const BandError below = worst_in_band(reference, value, subthreshold_current_floor, check_current_floor);
  EXPECT_EQ(below.points, 2);
  const BandError above = worst_in_band(reference, value, check_current_floor, INFINITY);
  EXPECT_EQ(above.points, 1);
  EXPECT_EQ(above.index, 4u);
  EXPECT_NEAR(above.error, 0.01, 1e-12);

  // Negative currents count by magnitude
  const BandError negative = worst_in_band({-2e-9, -2e-6}, {-2.1e-9, -2e-6}, 1e-9, 1e-6);
  EXPECT_EQ(negative.points, 1);
  EXPECT_NEAR(negative.error, 0.05, 1e-12);

  const BandError empty = worst_in_band({1e-12}, {2e-12}, 1e-9, 1e-6);
  EXPECT_EQ(empty.points, 0);
}

TEST(TableChecks, BandWorstPickInBothOrders) {
  const BandError forward = worst_in_band({1e-8, 1e-7}, {1.02e-8, 1.05e-7}, 1e-9, 1e-6);
  EXPECT_EQ(forward.index, 1u);
  EXPECT_NEAR(forward.error, 0.05, 1e-12);
  const BandError backward = worst_in_band({1e-7, 1e-8}, {1.05e-7, 1.02e-8}, 1e-9, 1e-6);
  EXPECT_EQ(backward.index, 0u);
  EXPECT_NEAR(backward.error, 0.05, 1e-12);
}

TEST(TableChecks, BandOfMissingOrGarbledValuesFails) {
  EXPECT_THROW(worst_in_band({1e-8, 1e-7}, {1e-8}, 1e-9, 1e-6), TableError);
  EXPECT_THROW(worst_in_band({1e-8, NAN}, {1e-8, 1e-7}, 1e-9, 1e-6), TableError);
  EXPECT_THROW(worst_in_band({1e-8, 1e-7}, {INFINITY, 1e-7}, 1e-9, 1e-6), TableError);
  EXPECT_THROW(worst_in_band({1e-8}, {1e-8}, 1e-6, 1e-9), TableError);
}

// ----------------------------------------------------------------------------
//  Summary and report
// ----------------------------------------------------------------------------
namespace {

CheckSummary sample_summary() {
  CheckSummary summary;
  summary.device                   = "nfet_01v8";
  summary.corner                   = "tt";
  summary.points                   = 200;
  summary.gated_points             = 136;
  summary.worst_id_error           = 0.0055;
  summary.worst_id_point           = "Vgs 1.61 V; Vds 0.062 V; Vbs 0.54 V; 104.2 C";
  summary.subthreshold_points      = 40;
  summary.worst_subthreshold_error = 0.0123;
  summary.worst_subthreshold_point = "Vgs 0.41 V; Vds 1.2 V; Vbs -0.3 V; -31.7 C";
  summary.cgg_points               = 150;
  summary.worst_cgg_error          = 0.00012;
  summary.worst_cgg_point          = "Vgs 0.63 V; Vds 0.01 V; Vbs -2.4 V; -7.5 C";
  summary.playback_points          = 136;
  summary.worst_playback_error     = 0.0505;
  summary.worst_playback_point     = "Vgs 0.82 V; Vds 0.33 V; Vbs -0.27 V; -40 C";
  return summary;
}

std::string read(const std::string& path) {
  std::ifstream     file(path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

}  // namespace

TEST(TableChecks, ReportStatesTheSubthresholdFigureAndTheCggMethod) {
  const std::string folder  = ::testing::TempDir();
  const std::string summary = folder + "uftex_summary.csv";
  const std::string report  = folder + "uftex_report.md";
  write_check_summary(sample_summary(), summary);
  write_check_report(summary, "tt", "make on config/default.toml", report);
  const std::string text = read(report);

  EXPECT_NE(text.find("run make on config/default.toml"), std::string::npos);
  EXPECT_NE(text.find("| nfet_01v8 | 200 | 136 | 0.550% | Vgs 1.61 V; Vds 0.062 V; Vbs 0.54 V; 104.2 C | 40 | 1.230% | "
                      "Vgs 0.41 V; Vds 1.2 V; Vbs -0.3 V; -31.7 C |"),
            std::string::npos);
  EXPECT_NE(text.find("in the middle of a Vgs interval"), std::string::npos);
  EXPECT_NE(text.find("Cgg from an AC analysis at the gate (10 mV at 100 MHz)"), std::string::npos);
  EXPECT_EQ(text.find("grid nodes"), std::string::npos);
  EXPECT_EQ(text.find("model's cgg"), std::string::npos);
  EXPECT_NE(text.find("| nfet_01v8 | 136 | 5.050% | Vgs 0.82 V; Vds 0.33 V; Vbs -0.27 V; -40 C |"), std::string::npos);
  std::remove(summary.c_str());
  std::remove(report.c_str());
}

TEST(TableChecks, ReportOfAnEmptyBandSaysNone) {
  const std::string folder  = ::testing::TempDir();
  const std::string summary = folder + "uftex_summary_empty.csv";
  const std::string report  = folder + "uftex_report_empty.md";
  CheckSummary      sample  = sample_summary();
  sample.subthreshold_points      = 0;
  sample.worst_subthreshold_error = 0;
  sample.worst_subthreshold_point = "";
  write_check_summary(sample, summary);
  write_check_report(summary, "tt", "test", report);
  EXPECT_NE(read(report).find("| 0 | none | - |"), std::string::npos);
  std::remove(summary.c_str());
  std::remove(report.c_str());
}

TEST(TableChecks, ReportOfAGarbledFieldFails) {
  const std::string folder  = ::testing::TempDir();
  const std::string summary = folder + "uftex_summary_field.csv";
  const std::string report  = folder + "uftex_report_field.md";
  write_check_summary(sample_summary(), summary);
  const std::string good = read(summary);

  auto garble = [&](const std::string& from, const std::string& to) {
    std::string text = good;
    text.replace(text.find(from), from.size(), to);
    std::ofstream(summary) << text;
    return summary;
  };
  EXPECT_THROW(write_check_report(garble(",40,", ",4x,"), "tt", "test", report), TableError);
  EXPECT_THROW(write_check_report(garble(",0.0123,", ",,"), "tt", "test", report), TableError);
  EXPECT_THROW(write_check_report(garble(",0.0123,", ",nan,"), "tt", "test", report), TableError);
  EXPECT_THROW(write_check_report(garble(",0.0123,", ",-0.0123,"), "tt", "test", report), TableError);
  EXPECT_THROW(write_check_report(garble(",0.0123,", ",0.0123,extra,"), "tt", "test", report), TableError);
  { std::ofstream(summary) << good << good.substr(good.find('\n') + 1); }
  EXPECT_THROW(write_check_report(summary, "tt", "test", report), TableError);
  EXPECT_THROW(write_check_report("", "tt", "test", report), TableError);
  std::remove(summary.c_str());
}
