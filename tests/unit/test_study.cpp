// ============================================================================
//  test_study.cpp  Solver study rows, files, report and probe tables
// ============================================================================
#include "solver/study.hpp"

#include "config/config.hpp"
#include "table/sweep.hpp"

#include "synthetic_device.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

using uftex::solver::ArcTiming;
using uftex::solver::CellSolver;
using uftex::solver::DeviceTables;
using uftex::solver::EdgeResult;
using uftex::solver::Point;
using uftex::solver::SolverError;
using uftex::solver::StudyError;
using uftex::solver::StudyRow;

namespace {

// ----------------------------------------------------------------------------
//  Synthetic table and scratch files
// ----------------------------------------------------------------------------
// Vgs to +-1.5 V, Vds to 2 V and Vbs to +-1 V, so the DC state of an inverter above 1.5 V is off the grid
uftex::table::DeviceTable synthetic(const std::string& device) {
  uftex::table::DeviceTable table;
  table.device      = device;
  table.corner      = "tt";
  table.temperature = 25;
  for (int k = 0; k <= 30; ++k) table.grid.vgs.push_back(-1.5 + 0.1 * k);
  for (int k = 0; k <= 40; ++k) table.grid.vds.push_back(0.05 * k);
  table.grid.vbs    = {-1.0, -0.4, 0.0, 0.5, 1.0};
  uftex::testing::fill_synthetic(table);
  return table;
}

DeviceTables synthetic_tables() {
  DeviceTables tables;
  for (const char* device : {"nfet_01v8", "pfet_01v8"}) {
    uftex::table::TableSet set;
    set.add(synthetic(device));
    tables.emplace(device, std::move(set));
  }
  return tables;
}

std::vector<uftex::config::Device> devices() { return uftex::testing::unit_devices(); }

uftex::characterise::Thresholds thresholds() {
  uftex::characterise::Thresholds th;
  th.slew_lower_rise = th.slew_lower_fall = 0.2;
  th.slew_upper_rise = th.slew_upper_fall = 0.8;
  th.slew_derate     = 1;
  return th;
}

EdgeResult timed(double delay, double transition) {
  EdgeResult result;
  result.delay      = delay;
  result.transition = transition;
  return result;
}

std::string read(const fs::path& path) {
  std::ifstream      file(path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string case_file(const std::string& name) { return UFTEX_SOURCE_DIR "/tests/cases/study/" + name; }

class Scratch {
 public:
  Scratch() {
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    root_ = fs::temp_directory_path() / ("uftex_study_" + std::string(test->name()) + "_" + std::to_string(::getpid()));
    fs::remove_all(root_);
    fs::create_directories(root_);
  }
  ~Scratch() { fs::remove_all(root_); }
  std::string path(const std::string& name) const { return (root_ / name).string(); }
  std::string write(const std::string& name, const std::string& text) const {
    std::ofstream(root_ / name) << text;
    return path(name);
  }

 private:
  fs::path root_;
};

}  // namespace

// ----------------------------------------------------------------------------
//  Temperatures and probe tables
// ----------------------------------------------------------------------------
TEST(StudyTemperatures, QualifiedAndProbesRising) {
  const auto config = uftex::config::load(UFTEX_SOURCE_DIR "/config/default.toml");
  EXPECT_EQ(uftex::solver::study_temperatures(config),
            (std::vector<double>{-55, -40, -15, 0, 25, 50, 75, 100, 125, 150}));
}

TEST(StudyTables, ProbeTablesOnlyWithTheStudy) {
  auto config = uftex::config::load(UFTEX_SOURCE_DIR "/config/default.toml");
  ASSERT_TRUE(config.study_enabled);
  const auto temperatures = uftex::table::temperatures_of(config);
  ASSERT_EQ(temperatures.size(), 17u);
  EXPECT_EQ(temperatures.front(), -55);
  EXPECT_EQ(temperatures[1], -40);
  EXPECT_EQ(temperatures[15], 125);
  EXPECT_EQ(temperatures.back(), 150);

  config.study_enabled = false;
  EXPECT_EQ(uftex::table::temperatures_of(config).size(), 15u);

  const auto sample = uftex::config::load(UFTEX_SOURCE_DIR "/config/ci.toml");
  EXPECT_FALSE(sample.study_enabled);
  EXPECT_EQ(uftex::table::temperatures_of(sample), (std::vector<double>{-40, 25, 37.5, 125}));
}

// A probe table must never be judged by the bounds of the qualified range
TEST(StudyTables, ChecksLeaveOutTheProbeTables) {
  auto config = uftex::config::load(UFTEX_SOURCE_DIR "/config/default.toml");
  const auto checked = uftex::table::checked_temperatures(config);
  ASSERT_EQ(checked.size(), 15u);
  EXPECT_EQ(checked.front(), -40);
  EXPECT_EQ(checked.back(), 125);
  EXPECT_EQ(uftex::table::unchecked_temperatures(config), (std::vector<double>{-55, 150}));

  EXPECT_FALSE(uftex::table::outside_qualified(config, -40));
  EXPECT_TRUE(uftex::table::outside_qualified(config, -40.001));
  EXPECT_FALSE(uftex::table::outside_qualified(config, 125));
  EXPECT_TRUE(uftex::table::outside_qualified(config, 125.001));

  const auto sample = uftex::config::load(UFTEX_SOURCE_DIR "/config/ci.toml");
  EXPECT_EQ(uftex::table::checked_temperatures(sample), (std::vector<double>{-40, 25, 37.5, 125}));
  EXPECT_TRUE(uftex::table::unchecked_temperatures(sample).empty());

  // Explicit tables with one inside the qualified range leave nothing to check
  config.table_temperatures = {125, 150};
  EXPECT_THROW(uftex::table::checked_temperatures(config), uftex::table::TableError);
}

// The CI sample's tables at -40 C and 125 C lie beyond the interpolation span of their
// neighbours, so they are checked at their own temperature and never interpolated across
TEST(StudyTables, WideIntervalsAreNeitherSampledNorInterpolated) {
  const auto sample  = uftex::config::load(UFTEX_SOURCE_DIR "/config/ci.toml");
  const auto sampled = uftex::table::check_temperatures(sample);
  ASSERT_EQ(sampled.size(), 4u);
  EXPECT_EQ(sampled[0], -40);
  EXPECT_NEAR(sampled[1], 25 + 12.5 / 3, 1e-6);
  EXPECT_NEAR(sampled[2], 25 + 25.0 / 3, 1e-6);
  EXPECT_EQ(sampled[3], 125);

  const auto base = uftex::config::load(UFTEX_SOURCE_DIR "/config/default.toml");
  const auto every = uftex::table::check_temperatures(base);
  EXPECT_EQ(every.size(), 28u);
  EXPECT_NEAR(every.front(), -40 + 12.5 / 3, 1e-6);

  // 24.9 C lies 0.1 C inside the wide interval
  try {
    uftex::solver::load_tables(sample, "no_tables", "tt", {"nfet_01v8"}, 24.9);
    FAIL() << "no throw";
  } catch (const SolverError& error) {
    EXPECT_NE(std::string(error.what()).find("between the tables at -40 C and 25 C"), std::string::npos)
        << error.what();
  }
  auto narrow = sample;
  narrow.table_span = 65;
  EXPECT_THROW(uftex::solver::load_tables(narrow, "no_tables", "tt", {"nfet_01v8"}, 24.9), std::exception);
  try {
    uftex::solver::load_tables(narrow, "no_tables", "tt", {"nfet_01v8"}, 24.9);
  } catch (const std::exception& error) {
    EXPECT_EQ(std::string(error.what()).find("interpolation_span"), std::string::npos) << error.what();
  }
  EXPECT_EQ(uftex::table::check_temperatures(narrow).size(), 5u);
}

TEST(StudyTables, CheckReportNamesTheUncheckedProbeTables) {
  Scratch scratch;
  const std::string summary = scratch.path("check.csv");
  uftex::table::CheckSummary checks;
  checks.device             = "nfet_01v8";
  checks.corner             = "tt";
  checks.worst_id_point     = "Vgs 1 V";
  checks.worst_cgg_point      = "Vgs 1 V";
  checks.worst_playback_point = "Vgs 1 V";
  uftex::table::write_check_summary(checks, summary);

  uftex::table::write_check_report(summary, "tt", "test", scratch.path("with.md"), {-55, 150});
  EXPECT_TRUE(holds(read(scratch.path("with.md")), "The tables at -55 and 150 C lie outside the qualified range"));
  uftex::table::write_check_report(summary, "tt", "test", scratch.path("without.md"));
  EXPECT_FALSE(holds(read(scratch.path("without.md")), "outside the qualified range"));
}

TEST(StudyRun, DisabledStudyRefusesToRun) {
  const auto sample = uftex::config::load(UFTEX_SOURCE_DIR "/config/ci.toml");
  EXPECT_THROW(uftex::solver::run_study(sample, "svt", "tt", "nowhere"), StudyError);
}

// ----------------------------------------------------------------------------
//  Rows
// ----------------------------------------------------------------------------
TEST(StudyRows, EveryStateThenTheSlowest) {
  ArcTiming timing;
  timing.arc          = "A->Y";
  timing.output_rises = false;
  timing.states       = {"B", "!B"};
  timing.results      = {timed(12e-12, 25e-12), timed(10e-12, 30e-12)};
  timing              = uftex::solver::pick_slowest(timing);

  const auto rows = uftex::solver::study_rows("tt", "uftex__nand2_svt", timing, Point{1e-10, 5e-15, 1.2, 150}, true);
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_EQ(rows[0].state, "B");
  EXPECT_EQ(rows[1].state, "!B");
  EXPECT_EQ(rows[2].state, "slowest");
  EXPECT_EQ(rows[2].delay, 12e-12);
  EXPECT_EQ(rows[2].slew, 30e-12);
  for (const StudyRow& row : rows) {
    EXPECT_EQ(row.edge, "fall");
    EXPECT_EQ(row.supply, 1.2);
    EXPECT_EQ(row.temperature, 150);
    EXPECT_TRUE(row.extrapolated);
  }

  timing.states.pop_back();
  EXPECT_THROW(uftex::solver::study_rows("tt", "uftex__nand2_svt", timing, Point{}, false), StudyError);
}

// A supply past the grid of the tables is an error naming the point, never a skipped row
TEST(StudyRows, PointTheSolverCannotRunFailsWithItsName) {
  const DeviceTables tables = synthetic_tables();
  const CellSolver   cell(uftex::solver::read_cell(UFTEX_SOURCE_DIR "/cells/uftex__inv_svt.sp", "uftex__inv_svt",
                                                   devices()),
                          tables, thresholds());
  try {
    uftex::solver::study_cell(cell, "tt", {1.55}, Point{1e-10, 5e-15, 0, 25}, false);
    FAIL() << "no error";
  } catch (const SolverError& error) {
    EXPECT_TRUE(holds(error.what(), "uftex__inv_svt")) << error.what();
    EXPECT_TRUE(holds(error.what(), "1.55 V")) << error.what();
  }
}

// ----------------------------------------------------------------------------
//  CSV and figures
// ----------------------------------------------------------------------------
TEST(StudyFiles, CsvRoundTrip) {
  Scratch  scratch;
  StudyRow row;
  row.cell = "uftex__inv_lvt";
  row.corner = "tt";
  row.arc = "A->Y";
  row.edge = "rise";
  row.state = "slowest";
  row.supply = 0.95;
  row.temperature = -55;
  row.delay = 123.456e-12;
  row.slew = 78.9e-12;
  row.extrapolated = true;
  const auto rows = uftex::solver::read_study_csv(scratch.write("rows.csv", uftex::solver::study_csv({row})));
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].cell, row.cell);
  EXPECT_EQ(rows[0].state, row.state);
  EXPECT_DOUBLE_EQ(rows[0].supply, 0.95);
  EXPECT_DOUBLE_EQ(rows[0].temperature, -55);
  EXPECT_NEAR(rows[0].delay, row.delay, 1e-20);
  EXPECT_NEAR(rows[0].slew, row.slew, 1e-20);
  EXPECT_TRUE(rows[0].extrapolated);
}

TEST(StudyFiles, MissingOrGarbledCsvFails) {
  Scratch           scratch;
  const std::string header = "cell,corner,arc,edge,state,supply_v,temperature_c,delay_ns,slew_ns,extrapolated\n";
  const std::string good   = "uftex__inv_svt,tt,A->Y,rise,-,0.9,25,0.05,0.1,no\n";
  EXPECT_NO_THROW(uftex::solver::read_study_csv(scratch.write("good.csv", header + good)));

  EXPECT_THROW(uftex::solver::read_study_csv(scratch.path("nofile.csv")), StudyError);
  const std::vector<std::pair<std::string, std::string>> garbled{
      {"empty", ""},
      {"header only", header},
      {"other header", "cell,corner\n" + good},
      {"short row", header + "uftex__inv_svt,tt,A->Y,rise,-,0.9,25,0.05,0.1\n"},
      {"long row", header + "uftex__inv_svt,tt,A->Y,rise,-,0.9,25,0.05,0.1,no,x\n"},
      {"trailing comma", header + "uftex__inv_svt,tt,A->Y,rise,-,0.9,25,0.05,0.1,\n"},
      {"bad number", header + "uftex__inv_svt,tt,A->Y,rise,-,0.9,25,0.05ns,0.1,no\n"},
      {"no number", header + "uftex__inv_svt,tt,A->Y,rise,-,,25,0.05,0.1,no\n"},
      {"not finite", header + "uftex__inv_svt,tt,A->Y,rise,-,0.9,25,nan,0.1,no\n"},
      {"bad mark", header + "uftex__inv_svt,tt,A->Y,rise,-,0.9,25,0.05,0.1,maybe\n"},
      {"bad edge", header + "uftex__inv_svt,tt,A->Y,up,-,0.9,25,0.05,0.1,no\n"},
      {"empty cell", header + ",tt,A->Y,rise,-,0.9,25,0.05,0.1,no\n"},
  };
  for (const auto& [what, text] : garbled)
    EXPECT_THROW(uftex::solver::read_study_csv(scratch.write("garbled.csv", text)), StudyError) << what;
}

TEST(StudyFiles, FiguresOfTheSlowestRowsOnly) {
  const auto        rows    = uftex::solver::read_study_csv(case_file("inv.csv"));
  const std::string figures = uftex::solver::study_figures(rows, "make on config/default.toml");
  EXPECT_TRUE(holds(figures, "study/uftex__inv_svt/1.95V/T=150/A->Y/fall/delay,tt,0.0355,ns,150,yes,no,make on "
                             "config/default.toml\n"))
      << figures;
  EXPECT_TRUE(holds(figures, "study/uftex__inv_svt/0.90V/T=-40/A->Y/rise/slew,tt,0.111,ns,-40,no,no,"));
  int lines = 0;
  for (char c : figures) lines += c == '\n';
  EXPECT_EQ(lines, 1 + 2 * 2 * 2 * 4);   // header, then delay and slew of two edges at two supplies and four temperatures
}

// ----------------------------------------------------------------------------
//  Report
// ----------------------------------------------------------------------------
TEST(StudyReport, SuppliesFirstLastAndTwoBetween) {
  std::vector<double> supplies;
  for (int k = 0; k <= 21; ++k) supplies.push_back(0.90 + 0.05 * k);
  const auto shown = uftex::solver::report_supplies(supplies);
  ASSERT_EQ(shown.size(), 4u);
  EXPECT_NEAR(shown[0], 0.90, 1e-9);
  EXPECT_NEAR(shown[1], 1.25, 1e-9);
  EXPECT_NEAR(shown[2], 1.60, 1e-9);
  EXPECT_NEAR(shown[3], 1.95, 1e-9);
  EXPECT_EQ(uftex::solver::report_supplies({1.8}), (std::vector<double>{1.8}));
  EXPECT_EQ(uftex::solver::report_supplies({1.95, 0.9}), (std::vector<double>{0.9, 1.95}));
  EXPECT_THROW(uftex::solver::report_supplies({}), StudyError);
}

TEST(StudyReport, MergedCsvMarkdownAndPlots) {
  Scratch           scratch;
  const std::string study   = scratch.path("study");
  const std::string reports = scratch.path("reports");
  const auto        plots   = uftex::solver::write_study_report({case_file("inv.csv"), case_file("nand2.csv")}, study,
                                                                reports, "make on config/default.toml");
  ASSERT_EQ(plots.size(), 2u);
  EXPECT_EQ(plots[0], study + "/study.uftex__inv_svt.gp");
  EXPECT_TRUE(holds(read(plots[0]), "set output '" + reports + "/study.uftex__inv_svt.png'"));
  EXPECT_TRUE(holds(read(plots[1]), "strcol(3) eq 'B->Y'"));

  const auto merged = uftex::solver::read_study_csv(study + "/tt.csv");
  EXPECT_EQ(merged.size(), 64u);

  const std::string markdown = read(reports + "/study.md");
  EXPECT_TRUE(holds(markdown, "from run make on config/default.toml")) << markdown;
  EXPECT_TRUE(holds(markdown, "| A->Y | fall | -55 | extrapolated | 56.0 | 15.0 |")) << markdown;
  EXPECT_TRUE(holds(markdown, "| A->Y | fall | 150 | extrapolated | 35.5 | 35.5 |")) << markdown;
  EXPECT_TRUE(holds(markdown, "| A->Y | fall | -40 | no | 54.5 | 16.5 |")) << markdown;
  // D = delay(125 C) - delay(-40 C): -16.5 ps at 0.90 V and +16.5 ps at 1.95 V, one sign change
  EXPECT_TRUE(holds(markdown, "| tt | uftex__inv_svt | A->Y | fall | -16.5 | 16.5 | 1 |")) << markdown;
}

TEST(StudyReport, MissingDuplicatedOrIncompleteInputFails) {
  Scratch           scratch;
  const std::string study = scratch.path("study"), reports = scratch.path("reports");
  EXPECT_THROW(uftex::solver::write_study_report({}, study, reports, "test"), StudyError);
  EXPECT_THROW(uftex::solver::write_study_report({scratch.path("nofile.csv")}, study, reports, "test"), StudyError);
  EXPECT_THROW(uftex::solver::write_study_report({case_file("inv.csv"), case_file("inv.csv")}, study, reports, "test"),
               StudyError);

  // One slowest row short of the grid
  std::istringstream lines(read(case_file("inv.csv")));
  std::string        text, line;
  bool               dropped = false;
  while (std::getline(lines, line)) {
    if (!dropped && holds(line, ",slowest,1.95,125,")) {
      dropped = true;
      continue;
    }
    text += line + "\n";
  }
  ASSERT_TRUE(dropped);
  try {
    uftex::solver::write_study_report({scratch.write("short.csv", text)}, study, reports, "test");
    FAIL() << "no error";
  } catch (const StudyError& error) {
    EXPECT_TRUE(holds(error.what(), "at 1.95 V, 125 C")) << error.what();
  }
}
