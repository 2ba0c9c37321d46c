// ============================================================================
//  test_kit_report.cpp  Kit-cell error statistics and reports/kit.md
// ============================================================================
#include "kit/report.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using uftex::kit::ErrorStatistics;
using uftex::kit::KitReportData;
using uftex::kit::Quantity;
using uftex::kit::ReportError;
using uftex::kit::error_statistics;
using uftex::kit::histogram_stem;
using uftex::kit::kit_error;
using uftex::kit::kit_report;
using uftex::kit::read_kit_run;
using uftex::kit::read_reference;
using uftex::kit::read_signoff_report;
using uftex::kit::write_kit_report;

namespace {

const std::string cases  = "tests/cases/kit/";
const std::string run    = cases + "run";
const std::string corner = "tt_025C_1v80";

// Expects a ReportError and returns its message
template <typename Call>
std::string failure(Call call) {
  try {
    call();
  } catch (const ReportError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no ReportError";
  return "";
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// A copy of the case run with the data rows of the reference csv in reverse order
fs::path reversed_run(const std::string& name) {
  const fs::path root = fs::temp_directory_path() / (name + "_" + std::to_string(::getpid()));
  fs::remove_all(root);
  fs::create_directories(root / "models");
  fs::copy_file(run + "/report.json", root / "report.json");

  std::ifstream            in(run + "/models/reference." + corner + ".csv");
  std::string              header;
  std::vector<std::string> lines;
  std::getline(in, header);
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  std::reverse(lines.begin(), lines.end());
  std::ofstream out(root / "models" / ("reference." + corner + ".csv"));
  out << header << "\n";
  for (const auto& line : lines) out << line << "\n";
  return root;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Reading
// ----------------------------------------------------------------------------
TEST(KitReport, ReadsTheReferenceCsv) {
  const auto points = read_reference(run + "/models/reference." + corner + ".csv");
  ASSERT_EQ(points.size(), 9u);
  EXPECT_EQ(points[0].cell, "sky130_fd_sc_hd__inv_2");
  EXPECT_EQ(points[0].arc, "A-Y");
  EXPECT_EQ(points[0].table, "cell_fall");
  EXPECT_EQ(points[0].index, "0 0");
  EXPECT_EQ(points[0].quantity, Quantity::delay);
  EXPECT_DOUBLE_EQ(points[0].own_ps, 110);
  EXPECT_DOUBLE_EQ(points[0].kit_ps, 100);
  EXPECT_EQ(points[0].line, 2u);
  EXPECT_EQ(points[3].quantity, Quantity::slew);
  EXPECT_EQ(points[5].index, "6 0");
  EXPECT_DOUBLE_EQ(points[5].own_ps, -6);
  EXPECT_EQ(points[8].line, 10u);
}

TEST(KitReport, ReadsTheDelayAndSlewItemsOfTheArcsCheck) {
  const auto report = read_signoff_report(run + "/report.json");
  EXPECT_EQ(report.name, "kit");
  EXPECT_EQ(report.version, "1.6c");
  EXPECT_EQ(report.verdict, "PASS");
  EXPECT_DOUBLE_EQ(report.figures.at("kit_median_error_tt_025C_1v80_plain_pct"), 10.0);
  ASSERT_EQ(report.arcs.size(), 4u);    // the leakage item is not a delay or slew
  EXPECT_EQ(report.arcs[0].cell, "sky130_fd_sc_hd__inv_2");
  EXPECT_EQ(report.arcs[0].corner, corner);
  EXPECT_EQ(report.arcs[0].quantity, Quantity::delay);
  EXPECT_EQ(report.arcs[0].line, 15u);
  EXPECT_EQ(report.arcs[1].quantity, Quantity::slew);
  EXPECT_DOUBLE_EQ(report.arcs[2].table_ps, 51);
  EXPECT_DOUBLE_EQ(report.arcs[2].ngspice_least, 40);
  EXPECT_DOUBLE_EQ(report.arcs[2].ngspice_greatest, 50);
}

// ----------------------------------------------------------------------------
//  Statistics
// ----------------------------------------------------------------------------
TEST(KitReport, ErrorIsRelativeToTheKitMagnitude) {
  EXPECT_DOUBLE_EQ(kit_error(110, 100), 0.1);
  EXPECT_DOUBLE_EQ(kit_error(-6, 2), -4);
  EXPECT_DOUBLE_EQ(kit_error(-46.4472, -2.61374), (-46.4472 + 2.61374) / 2.61374);
  EXPECT_THROW(kit_error(1, 0), ReportError);
}

TEST(KitReport, StatisticsOnUnequalValuesInBothOrders) {
  const std::vector<double> forward  = {10, -30, 5, -400, 20};
  const std::vector<double> backward = {20, -400, 5, -30, 10};
  for (const auto& errors : {forward, backward}) {
    const ErrorStatistics statistics = error_statistics(errors);
    EXPECT_EQ(statistics.count, 5u);
    EXPECT_DOUBLE_EQ(statistics.median, 20);
    EXPECT_DOUBLE_EQ(statistics.signed_median, 5);
    EXPECT_NEAR(statistics.percentile_90, 252, 1e-9);
    EXPECT_DOUBLE_EQ(statistics.worst_error, -400);
    EXPECT_DOUBLE_EQ(errors[statistics.worst], -400);
  }
}

TEST(KitReport, WorstOfEqualMagnitudesIsTheFirst) {
  EXPECT_EQ(error_statistics({3, -7, 7}).worst, 1u);
  EXPECT_EQ(error_statistics({7, -7, 3}).worst, 0u);
}

TEST(KitReport, CornerAndCellRows) {
  const KitReportData data = read_kit_run(run, {corner});
  ASSERT_EQ(data.corners.size(), 1u);
  EXPECT_EQ(data.corners[0].arcs.size(), 4u);
  const std::string text = kit_report(data, "the test case");

  EXPECT_TRUE(holds(text, "on the libraries of run the test case."));
  EXPECT_TRUE(holds(text, "nfet_01v8 with pfet_01v8_hvt"));
  EXPECT_TRUE(
      holds(text, "| tt_025C_1v80 | 25 | 1.80 | 9 | 10.00 | kit_median_error_tt_025C_1v80_plain_pct | 10.00 |"));
  EXPECT_TRUE(holds(text, "| tt_025C_1v80 | delay | 5 | 20.00 | 5.00 | 252.00 | -400.00 | sky130_fd_sc_hd__nand3_1 "
                          "A-Y cell_fall [6 0] | -6 | 2 |"));
  EXPECT_TRUE(holds(text, "| tt_025C_1v80 | slew | 4 | 6.50 | -0.50 | 17.00 | 20.00 | sky130_fd_sc_hd__nand3_1 A-Y "
                          "fall_transition [0 0] | 120 | 100 |"));
  EXPECT_TRUE(holds(text, "| tt_025C_1v80 sky130_fd_sc_hd__inv_2 | delay | 3 | 10.00 | 5.00 | 26.00 | -30.00 | "
                          "sky130_fd_sc_hd__inv_2 A-Y cell_fall [0 1] | 70 | 100 |"));
  EXPECT_TRUE(holds(text, "| tt_025C_1v80 sky130_fd_sc_hd__inv_2 | slew | 2 | 6.00 | -4.00 | 9.20 | -10.00 |"));
  EXPECT_TRUE(
      holds(text, "| tt_025C_1v80 sky130_fd_sc_hd__nand3_1 | delay | 2 | 210.00 | -190.00 | 362.00 | -400.00 |"));
  EXPECT_TRUE(holds(text, "| tt_025C_1v80 sky130_fd_sc_hd__nand3_1 | slew | 2 | 11.50 | 8.50 | 18.30 | 20.00 |"));

  // Arcs items against the slowest side state
  EXPECT_TRUE(holds(text, "| tt_025C_1v80 | delay | 2 | 1.50 | 1.50 | 1.90 | 2.00 | "
                          "sky130_fd_sc_hd__nand3_1/tt_025C_1v80/delay/A-Y/fall | 51 | 40 to 50 |"));
  EXPECT_TRUE(holds(text, "| tt_025C_1v80 | slew | 2 | 1.00 | -1.00 | 1.80 | -2.00 | "
                          "sky130_fd_sc_hd__inv_2/tt_025C_1v80/slew/A-Y/fall | 98 | 100 |"));
}

TEST(KitReport, RowsInReverseOrderGiveTheSameStatistics) {
  const fs::path      root = reversed_run("uftex_kit_report_reversed");
  const KitReportData forward  = read_kit_run(run, {corner});
  const KitReportData backward = read_kit_run(root.string(), {corner});
  std::stringstream   forward_text(kit_report(forward, "x"));
  const std::string   backward_text = kit_report(backward, "x");
  std::size_t compared = 0;
  for (std::string line; std::getline(forward_text, line);) {
    if (line.rfind("| tt_025C_1v80", 0) != 0) continue;
    EXPECT_TRUE(holds(backward_text, line + "\n")) << line;
    ++compared;
  }
  EXPECT_EQ(compared, 17u);
  fs::remove_all(root);
}

// ----------------------------------------------------------------------------
//  Failures name the file and line
// ----------------------------------------------------------------------------
TEST(KitReport, GarbledNumberFailsWithFileAndLine) {
  const std::string message = failure([] { read_reference(cases + "garbled_number.csv"); });
  EXPECT_TRUE(holds(message, "garbled_number.csv:3: own_ps \"7O\" is not a number")) << message;
}

TEST(KitReport, ShortLineFailsWithFileAndLine) {
  const std::string message = failure([] { read_reference(cases + "short_line.csv"); });
  EXPECT_TRUE(holds(message, "short_line.csv:3: 6 fields, the header has 7")) << message;
}

TEST(KitReport, MissingColumnFailsWithFileAndLine) {
  const std::string message = failure([] { read_reference(cases + "missing_column.csv"); });
  EXPECT_TRUE(holds(message, "missing_column.csv:1: no column kit_ps")) << message;
}

TEST(KitReport, CornerWithNoRowsFails) {
  const std::string message = failure([] { read_reference(cases + "header_only.csv"); });
  EXPECT_TRUE(holds(message, "header_only.csv:2: no data row")) << message;
}

TEST(KitReport, OtherTableAndZeroKitValueFail) {
  EXPECT_TRUE(holds(failure([] { read_reference(cases + "other_table.csv"); }),
                    "other_table.csv:3: table rise_power is neither a delay nor a slew table"));
  EXPECT_TRUE(holds(failure([] { read_reference(cases + "zero_kit.csv"); }), "zero_kit.csv:2: kit_ps is zero"));
}

TEST(KitReport, MissingFileFails) {
  EXPECT_TRUE(holds(failure([] { read_reference(cases + "nokit.csv"); }), "nokit.csv: cannot be read"));
  EXPECT_TRUE(holds(failure([] { read_kit_run(cases, {corner}); }), "report.json: cannot be read"));
}

TEST(KitReport, GarbledJsonFailsWithFileAndLine) {
  const std::string message = failure([] { read_signoff_report(cases + "garbled.json"); });
  EXPECT_TRUE(holds(message, "garbled.json:8: bad number 1.2.3")) << message;
}

TEST(KitReport, ArcsItemWithoutTablePsFailsWithItsLine) {
  const std::string message = failure([] { read_signoff_report(cases + "no_table_ps.json"); });
  EXPECT_TRUE(holds(message, "no_table_ps.json:9: no member \"table_ps\"")) << message;
}

TEST(KitReport, RunWithoutTheArcsCheckFails) {
  const std::string message = failure([] { read_signoff_report(cases + "reference_only.json"); });
  EXPECT_TRUE(holds(message, "reference_only.json:5: the arcs check was not run")) << message;
}

TEST(KitReport, CornerThatIsNotAKitCornerFails) {
  EXPECT_TRUE(holds(failure([] { read_kit_run(run, {"tt_027C_1v80"}); }), "tt_027C_1v80 is not a kit-cell corner"));
  EXPECT_TRUE(holds(failure([] { read_kit_run(run, {corner, corner}); }), "given twice"));
  EXPECT_TRUE(holds(failure([] { read_kit_run(run, {"ss_n40C_1v60"}); }),
                    "models/reference.ss_n40C_1v60.csv: cannot be read"));
}

// ----------------------------------------------------------------------------
//  Histograms
// ----------------------------------------------------------------------------
TEST(KitReport, HistogramNames) {
  EXPECT_EQ(histogram_stem(corner, "", "kit", Quantity::delay), "kit/tt_025C_1v80.delay");
  EXPECT_EQ(histogram_stem(corner, "sky130_fd_sc_hd__inv_2", "kit", Quantity::slew),
            "kit/tt_025C_1v80.sky130_fd_sc_hd__inv_2.slew");
  EXPECT_EQ(histogram_stem(corner, "", "arcs", Quantity::delay), "kit/tt_025C_1v80.arcs.delay");
}

TEST(KitReport, WritesTheReportAndEveryPng) {
  const fs::path root = fs::temp_directory_path() / ("uftex_kit_report_" + std::to_string(::getpid()));
  fs::remove_all(root);
  const std::string summary = write_kit_report(read_kit_run(run, {corner}), root.string(), "the test case");
  EXPECT_TRUE(holds(summary, "8 histograms")) << summary;
  EXPECT_TRUE(fs::exists(root / "kit.md"));
  for (const char* name : {"tt_025C_1v80.delay", "tt_025C_1v80.slew", "tt_025C_1v80.arcs.delay",
                           "tt_025C_1v80.arcs.slew", "tt_025C_1v80.sky130_fd_sc_hd__inv_2.delay",
                           "tt_025C_1v80.sky130_fd_sc_hd__nand3_1.slew"}) {
    const fs::path png = root / "kit" / (std::string(name) + ".png");
    EXPECT_TRUE(fs::exists(png) && fs::file_size(png) > 0) << png;
  }

  // The -400% entry lies beyond the limit and is counted in the lowest bin
  std::ifstream     script(root / "kit" / "tt_025C_1v80.delay.gp");
  std::stringstream text;
  text << script.rdbuf();
  EXPECT_TRUE(holds(text.str(), "1 beyond 100% in the end bins")) << text.str();
  EXPECT_TRUE(holds(text.str(), "\n-102.5 1\n")) << text.str();
  fs::remove_all(root);
}
