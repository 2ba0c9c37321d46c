// ============================================================================
//  test_kit_histogram.cpp  Error histograms, median, percentile, gnuplot
// ============================================================================
#include "kit/histogram.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using uftex::kit::Histogram;
using uftex::kit::HistogramError;
using uftex::kit::PlotLabels;
using uftex::kit::bin_index;
using uftex::kit::bin_values;
using uftex::kit::histogram_script;
using uftex::kit::largest_magnitude;
using uftex::kit::median;
using uftex::kit::percentile;
using uftex::kit::write_histogram_script;

namespace {

std::vector<double> reversed(std::vector<double> values) {
  std::reverse(values.begin(), values.end());
  return values;
}

const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const double infinity     = std::numeric_limits<double>::infinity();

}  // namespace

// ----------------------------------------------------------------------------
//  Binning
// ----------------------------------------------------------------------------
TEST(KitHistogram, ValueOnAnEdgeGoesToTheBinAbove) {
  EXPECT_EQ(bin_index(0.0, 0.05), 0);
  EXPECT_EQ(bin_index(0.05, 0.05), 1);
  EXPECT_EQ(bin_index(0.15, 0.05), 3);    // 0.15 / 0.05 is 2.9999999999999996 in double
  EXPECT_EQ(bin_index(0.25, 0.05), 5);
  EXPECT_EQ(bin_index(-0.05, 0.05), -1);
  EXPECT_EQ(bin_index(-0.15, 0.05), -3);
  EXPECT_EQ(bin_index(0.5, 0.25), 2);
  EXPECT_EQ(bin_index(-0.5, 0.25), -2);
}

TEST(KitHistogram, ValuesJustOffAnEdge) {
  EXPECT_EQ(bin_index(0.15 - 1e-6, 0.05), 2);
  EXPECT_EQ(bin_index(0.15 + 1e-6, 0.05), 3);
  EXPECT_EQ(bin_index(-1e-6, 0.05), -1);
  EXPECT_EQ(bin_index(1e-6, 0.05), 0);
  EXPECT_EQ(bin_index(0.0499999, 0.05), 0);
  EXPECT_EQ(bin_index(-0.0500001, 0.05), -2);
}

TEST(KitHistogram, BinsCoverTheValues) {
  const std::vector<double> values = {0.12, -0.03, 0.0, 0.05, 0.149, 0.15, -0.05, 0.31};
  for (const auto& input : {values, reversed(values)}) {
    const Histogram histogram = bin_values(input, 0.05);
    EXPECT_EQ(histogram.first, -1);
    EXPECT_DOUBLE_EQ(histogram.lower(0), -0.05);
    EXPECT_NEAR(histogram.upper(7), 0.35, 1e-15);
    const std::vector<std::size_t> counts = {2, 1, 1, 2, 1, 0, 0, 1};
    EXPECT_EQ(histogram.counts, counts);
    EXPECT_EQ(histogram.total(), values.size());
  }
}

TEST(KitHistogram, SingleValue) {
  const Histogram histogram = bin_values({0.2}, 0.05);
  EXPECT_EQ(histogram.first, 4);
  EXPECT_EQ(histogram.counts, std::vector<std::size_t>{1});
}

TEST(KitHistogram, BadInputFails) {
  EXPECT_THROW(bin_values({}, 0.05), HistogramError);
  EXPECT_THROW(bin_values({0.1, not_a_number}, 0.05), HistogramError);
  EXPECT_THROW(bin_values({infinity}, 0.05), HistogramError);
  EXPECT_THROW(bin_values({-infinity, 0.1}, 0.05), HistogramError);
  for (double width : {0.0, -0.05, not_a_number, infinity}) EXPECT_THROW(bin_values({0.1}, width), HistogramError);
}

TEST(KitHistogram, BinCountLimit) {
  EXPECT_EQ(bin_values({0.0, 9999.5}, 1.0).counts.size(), 10000u);
  EXPECT_THROW(bin_values({0.0, 10000.0}, 1.0), HistogramError);
}

// ----------------------------------------------------------------------------
//  Median, percentile, worst point
// ----------------------------------------------------------------------------
TEST(KitHistogram, MedianOfOddAndEvenCounts) {
  const std::vector<double> odd = {0.30, 0.02, 0.11, 0.07, 0.19};
  const std::vector<double> even = {0.30, 0.02, 0.11, 0.07};
  EXPECT_DOUBLE_EQ(median(odd), 0.11);
  EXPECT_DOUBLE_EQ(median(reversed(odd)), 0.11);
  EXPECT_DOUBLE_EQ(median(even), 0.09);
  EXPECT_DOUBLE_EQ(median(reversed(even)), 0.09);
  EXPECT_DOUBLE_EQ(median({-0.4}), -0.4);
}

// Ranks at 100 * i / (n - 1): with 11 values the 90th percentile is the 10th value, with 6 it
// lies halfway between the 5th and the 6th
TEST(KitHistogram, NinetiethPercentile) {
  std::vector<double> eleven;
  for (int k = 0; k <= 10; ++k) eleven.push_back(0.01 * k * k);
  EXPECT_DOUBLE_EQ(percentile(eleven, 90), 0.81);
  EXPECT_DOUBLE_EQ(percentile(reversed(eleven), 90), 0.81);

  const std::vector<double> six = {0.5, 0.1, 0.4, 0.2, 0.9, 0.3};
  EXPECT_DOUBLE_EQ(percentile(six, 90), 0.7);
  EXPECT_DOUBLE_EQ(percentile(reversed(six), 90), 0.7);

  EXPECT_DOUBLE_EQ(percentile(six, 0), 0.1);
  EXPECT_DOUBLE_EQ(percentile(six, 100), 0.9);
  EXPECT_DOUBLE_EQ(percentile({0.2, 0.6}, 75), 0.5);
  EXPECT_DOUBLE_EQ(percentile({0.6, 0.2}, 75), 0.5);
}

TEST(KitHistogram, PercentileBadInputFails) {
  EXPECT_THROW(percentile({}, 90), HistogramError);
  EXPECT_THROW(median({}), HistogramError);
  EXPECT_THROW(median({0.1, not_a_number, 0.3}), HistogramError);
  EXPECT_THROW(percentile({0.1, infinity}, 90), HistogramError);
  for (double percent : {-0.001, 100.001, not_a_number}) EXPECT_THROW(percentile({0.1, 0.2}, percent), HistogramError);
}

TEST(KitHistogram, LargestMagnitude) {
  const std::vector<double> values = {0.1, -0.35, 0.3, -0.02};
  EXPECT_EQ(largest_magnitude(values), 1u);
  EXPECT_EQ(largest_magnitude(reversed(values)), 2u);
  EXPECT_EQ(largest_magnitude({0.2, -0.2}), 0u);
  EXPECT_THROW(largest_magnitude({}), HistogramError);
  EXPECT_THROW(largest_magnitude({0.1, not_a_number}), HistogramError);
}

// ----------------------------------------------------------------------------
//  gnuplot script
// ----------------------------------------------------------------------------
TEST(KitHistogram, ScriptText) {
  const Histogram  histogram = bin_values({-0.03, 0.0, 0.05, 0.06, 0.149}, 0.05);
  const PlotLabels labels    = {"Delay error, tt_025C_1v80, sky130_fd_sc_hd__inv_2", "Relative error of delay",
                                "build/ci/reports/kit/delay.tt_025C_1v80.png"};
  const std::string expected =
      "# Delay error, tt_025C_1v80, sky130_fd_sc_hd__inv_2\n"
      "set terminal pngcairo noenhanced size 800,480\n"
      "set output 'build/ci/reports/kit/delay.tt_025C_1v80.png'\n"
      "set title \"Delay error, tt_025C_1v80, sky130_fd_sc_hd__inv_2\"\n"
      "set xlabel \"Relative error of delay\"\n"
      "set ylabel \"Points\"\n"
      "set style fill solid 0.5 border -1\n"
      "set boxwidth 0.05 absolute\n"
      "set xrange [-0.05:0.15]\n"
      "set yrange [0:*]\n"
      "unset key\n"
      "$bins << EOD\n"
      "-0.025 1\n"
      "0.025 1\n"
      "0.075 2\n"
      "0.125 1\n"
      "EOD\n"
      "plot $bins using 1:2 with boxes\n";
  EXPECT_EQ(histogram_script(histogram, labels), expected);
}

TEST(KitHistogram, ScriptQuotesLabels) {
  const Histogram   histogram = bin_values({0.1}, 0.1);
  const std::string script    = histogram_script(histogram, {"slew \"fall\" a\\b", "x", "out.png"});
  EXPECT_NE(script.find("set title \"slew \\\"fall\\\" a\\\\b\"\n"), std::string::npos) << script;
}

TEST(KitHistogram, ScriptBadInputFails) {
  const Histogram histogram = bin_values({0.1}, 0.1);
  EXPECT_THROW(histogram_script(Histogram{}, {"t", "x", "out.png"}), HistogramError);
  EXPECT_THROW(histogram_script(histogram, {"t", "x", ""}), HistogramError);
  EXPECT_THROW(histogram_script(histogram, {"t", "x", "it's.png"}), HistogramError);
  EXPECT_THROW(histogram_script(histogram, {"two\nlines", "x", "out.png"}), HistogramError);
}

TEST(KitHistogram, ScriptFile) {
  const fs::path root = fs::temp_directory_path() / ("uftex_kit_plot_" + std::to_string(::getpid()));
  fs::remove_all(root);
  fs::create_directories(root);
  const Histogram  histogram = bin_values({0.1, 0.12}, 0.05);
  const PlotLabels labels    = {"t", "x", (root / "h.png").string()};
  write_histogram_script(histogram, labels, (root / "h.gp").string());
  std::ifstream      file(root / "h.gp");
  std::ostringstream text;
  text << file.rdbuf();
  EXPECT_EQ(text.str(), histogram_script(histogram, labels));
  EXPECT_THROW(write_histogram_script(histogram, labels, (root / "missing" / "h.gp").string()), HistogramError);
  fs::remove_all(root);
}
