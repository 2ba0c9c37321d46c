// ============================================================================
//  test_gate.cpp  Unseen-point list, gate bound, worst rows and results
// ============================================================================
#include "config/config.hpp"
#include "solver/gate.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

using uftex::solver::allowed_error;
using uftex::solver::bound_share;
using uftex::solver::CellInputs;
using uftex::solver::check_coverage;
using uftex::solver::GateError;
using uftex::solver::GateRow;
using uftex::solver::UnseenPoint;

namespace {

constexpr double ps = 1e-12;

std::string source(const std::string& relative) { return std::string(UFTEX_SOURCE_DIR) + "/" + relative; }

std::string read(const fs::path& path) {
  std::ifstream      file(path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

class Scratch {
 public:
  Scratch() {
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    root_ = fs::temp_directory_path() / ("uftex_gate_" + std::string(test->name()) + "_" + std::to_string(::getpid()));
    fs::remove_all(root_);
    fs::create_directories(root_);
  }
  ~Scratch() { fs::remove_all(root_); }

  std::string file(const std::string& name, const std::string& text) const {
    std::ofstream(root_ / name) << text;
    return (root_ / name).string();
  }
  std::string path(const std::string& name) const { return (root_ / name).string(); }

 private:
  fs::path root_;
};

const char* const header = "cell,input,edge,temperature_c,supply_v,slew_ns,load_pf,subset\n";

const CellInputs project_cells{
    {"uftex__inv_svt", {"A"}},   {"uftex__nand2_svt", {"A", "B"}}, {"uftex__nor2_svt", {"A", "B"}},
    {"uftex__inv_lvt", {"A"}},   {"uftex__nand2_lvt", {"A", "B"}}, {"uftex__nor2_lvt", {"A", "B"}}};

GateRow row(const std::string& cell, double delay, double reference_delay, double transition = 50 * ps,
            double reference_transition = 50 * ps) {
  GateRow result;
  result.point.cell        = cell;
  result.point.input       = "A";
  result.point.temperature = 31;
  result.point.supply      = 1.8;
  result.point.slew        = 0.0895;
  result.point.load        = 0.00149;
  result.point.subset      = "ci";
  result.point.line        = 5;
  result.arc               = "A->Y";
  result.side              = "-";
  result.solver_delay       = delay;
  result.ngspice_delay      = reference_delay;
  result.solver_transition  = transition;
  result.ngspice_transition = reference_transition;
  return result;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Bound of 5% or 2 ps
// ----------------------------------------------------------------------------
TEST(GateBound, FivePercentSideJustPastAndJustInside) {
  EXPECT_DOUBLE_EQ(allowed_error(100 * ps), 5 * ps);
  EXPECT_GT(bound_share(105.01 * ps, 100 * ps), 1);
  EXPECT_GT(bound_share(94.99 * ps, 100 * ps), 1);
  EXPECT_LE(bound_share(104.99 * ps, 100 * ps), 1);
  EXPECT_LE(bound_share(95.01 * ps, 100 * ps), 1);
  EXPECT_FALSE(row("c", 105.01 * ps, 100 * ps).passes());
  EXPECT_TRUE(row("c", 104.99 * ps, 100 * ps).passes());
}

TEST(GateBound, TwoPicosecondSideJustPastAndJustInside) {
  EXPECT_DOUBLE_EQ(allowed_error(10 * ps), 2 * ps);
  EXPECT_DOUBLE_EQ(allowed_error(-10 * ps), 2 * ps);
  EXPECT_GT(bound_share(12.01 * ps, 10 * ps), 1);
  EXPECT_GT(bound_share(7.99 * ps, 10 * ps), 1);
  EXPECT_LE(bound_share(11.99 * ps, 10 * ps), 1);
  EXPECT_LE(bound_share(8.01 * ps, 10 * ps), 1);
}

TEST(GateBound, TransitionMissAloneFailsTheRow) {
  EXPECT_FALSE(row("c", 100 * ps, 100 * ps, 52.6 * ps, 50 * ps).passes());
  EXPECT_TRUE(row("c", 100 * ps, 100 * ps, 52.4 * ps, 50 * ps).passes());
}

TEST(GateBound, ValueThatIsNotFiniteFails) {
  EXPECT_FALSE(row("c", NAN, 100 * ps).passes());
  EXPECT_FALSE(row("c", 100 * ps, INFINITY).passes());
}

// ----------------------------------------------------------------------------
//  Worst rows
// ----------------------------------------------------------------------------
TEST(GateWorst, GreatestShareOfEachArcInBothOrders) {
  // delay shares 0.4 and 0.8, transition shares 0.6 and 0.2
  const GateRow small = row("uftex__inv_svt", 102 * ps, 100 * ps, 51.5 * ps, 50 * ps);
  const GateRow large = row("uftex__inv_svt", 96 * ps, 100 * ps, 49.5 * ps, 50 * ps);
  const GateRow other = row("uftex__nand2_svt", 100 * ps, 100 * ps);

  for (bool swapped : {false, true}) {
    const std::vector<GateRow> rows = swapped ? std::vector<GateRow>{large, other, small}
                                              : std::vector<GateRow>{small, other, large};
    const auto worst = uftex::solver::worst_by_arc(rows);
    ASSERT_EQ(worst.size(), 2u);
    EXPECT_EQ(worst[0].cell, "uftex__inv_svt");
    EXPECT_EQ(worst[0].rows, 2);
    EXPECT_EQ(worst[0].delay_row, swapped ? 0u : 2u);
    EXPECT_EQ(worst[0].transition_row, swapped ? 2u : 0u);
    EXPECT_EQ(worst[1].cell, "uftex__nand2_svt");
    EXPECT_EQ(worst[1].delay_row, 1u);
  }
}

TEST(GateWorst, ArcsOfOneCellAreKeptApart) {
  GateRow a = row("uftex__nand2_svt", 103 * ps, 100 * ps);
  GateRow b = row("uftex__nand2_svt", 101 * ps, 100 * ps);
  b.arc     = "B->Y";
  const auto worst = uftex::solver::worst_by_arc({a, b});
  ASSERT_EQ(worst.size(), 2u);
  EXPECT_EQ(worst[1].arc, "B->Y");
  EXPECT_EQ(worst[1].delay_row, 1u);
}

TEST(GateWorst, MissesAreListedWorstFirstInBothOrders) {
  const GateRow passing = row("uftex__inv_svt", 104 * ps, 100 * ps);
  const GateRow near    = row("uftex__inv_svt", 106 * ps, 100 * ps);
  const GateRow far     = row("uftex__inv_lvt", 80 * ps, 100 * ps);
  for (bool swapped : {false, true}) {
    const auto misses = uftex::solver::gate_misses(swapped ? std::vector<GateRow>{far, passing, near}
                                                           : std::vector<GateRow>{near, passing, far});
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_NE(misses[0].find("uftex__inv_lvt"), std::string::npos) << misses[0];
    EXPECT_NE(misses[0].find("-20.00%"), std::string::npos) << misses[0];
    EXPECT_NE(misses[0].find("MISS"), std::string::npos) << misses[0];
    EXPECT_NE(misses[1].find("+6.00%"), std::string::npos) << misses[1];
  }
}

// ----------------------------------------------------------------------------
//  Point list
// ----------------------------------------------------------------------------
TEST(GatePoints, CommittedListCoversEveryCellArcAndEdge) {
  const auto points = uftex::solver::read_unseen_points(source("tests/cases/unseen_points.csv"));
  EXPECT_NO_THROW(check_coverage(points, project_cells, "full"));
  EXPECT_GE(points.size(), 200u);

  std::set<double> temperatures, supplies;
  for (const UnseenPoint& point : points) {
    temperatures.insert(point.temperature);
    supplies.insert(point.supply);
    EXPECT_FALSE(uftex::solver::extrapolated(point.temperature)) << uftex::solver::describe(point);
  }
  EXPECT_EQ(temperatures, (std::set<double>{-33, -20, 6, 31, 57, 81, 106, 119}));
  EXPECT_EQ(supplies, (std::set<double>{1.03, 1.37, 1.62, 1.8, 1.89, 1.95}));

  // The CI sample's tables bracket 31 C only
  const auto ci = uftex::solver::select_subset(points, "ci");
  EXPECT_NO_THROW(check_coverage(ci, project_cells, "ci"));
  EXPECT_EQ(ci.size(), 20u);
  for (const UnseenPoint& point : ci) EXPECT_EQ(point.temperature, 31);
}

TEST(GatePoints, ConfigurationsSelectTheirSubset) {
  EXPECT_EQ(uftex::config::load(source("config/default.toml")).gate_subset, "full");
  EXPECT_EQ(uftex::config::load(source("config/ci.toml")).gate_subset, "ci");
  EXPECT_EQ(uftex::config::load(source("config/ci.toml")).gate_points, "tests/cases/unseen_points.csv");
}

TEST(GatePoints, MissingOrGarbledListFails) {
  Scratch scratch;
  const std::string good = "uftex__inv_svt,A,rise,31,1.8,0.0895,0.00149,ci\n";
  EXPECT_THROW(uftex::solver::read_unseen_points(scratch.path("nofile.csv")), GateError);
  EXPECT_NO_THROW(uftex::solver::read_unseen_points(scratch.file("good.csv", std::string("# list\n") + header + good)));

  const std::map<std::string, std::string> garbled{
      {"no header", good},
      {"header only", header},
      {"empty", ""},
      {"short line", std::string(header) + "uftex__inv_svt,A,rise,31,1.8,0.0895,ci\n"},
      {"long line", std::string(header) + "uftex__inv_svt,A,rise,31,1.8,0.0895,0.00149,ci,x\n"},
      {"empty subset", std::string(header) + "uftex__inv_svt,A,rise,31,1.8,0.0895,0.00149,\n"},
      {"bad number", std::string(header) + "uftex__inv_svt,A,rise,31C,1.8,0.0895,0.00149,ci\n"},
      {"bad edge", std::string(header) + "uftex__inv_svt,A,up,31,1.8,0.0895,0.00149,ci\n"},
      {"zero load", std::string(header) + "uftex__inv_svt,A,rise,31,1.8,0.0895,0,ci\n"},
      {"twice", std::string(header) + good + good},
  };
  for (const auto& [what, text] : garbled)
    EXPECT_THROW(uftex::solver::read_unseen_points(scratch.file("garbled.csv", text)), GateError) << what;
}

TEST(GatePoints, ShortListFailsNamingWhatIsMissing) {
  auto points = uftex::solver::select_subset(
      uftex::solver::read_unseen_points(source("tests/cases/unseen_points.csv")), "ci");
  std::vector<UnseenPoint> short_list;
  for (const UnseenPoint& point : points)
    if (!(point.cell == "uftex__nor2_lvt" && point.input == "B" && !point.output_rises)) short_list.push_back(point);
  ASSERT_EQ(short_list.size(), points.size() - 1);
  try {
    check_coverage(short_list, project_cells, "list");
    FAIL() << "a short list passed";
  } catch (const GateError& error) {
    EXPECT_NE(std::string(error.what()).find("uftex__nor2_lvt input B with the output falling"), std::string::npos)
        << error.what();
  }

  EXPECT_THROW(check_coverage({}, project_cells, "list"), GateError);
  EXPECT_THROW(check_coverage(uftex::solver::select_subset(points, "nosubset"), project_cells, "list"), GateError);

  points.front().cell = "uftex__nand3_svt";
  EXPECT_THROW(check_coverage(points, project_cells, "list"), GateError);
  points.front().cell  = "uftex__inv_svt";
  points.front().input = "B";
  EXPECT_THROW(check_coverage(points, project_cells, "list"), GateError);
}

// ----------------------------------------------------------------------------
//  Result files and the corner report
// ----------------------------------------------------------------------------
TEST(GateResult, WrittenRowsReadBackAndGarbledOnesFail) {
  Scratch scratch;
  const std::vector<GateRow> rows{row("uftex__inv_svt", 101.25 * ps, 100 * ps), row("uftex__inv_lvt", 7 * ps, 6 * ps)};
  const std::string path = scratch.path("result.csv");
  uftex::solver::write_gate_csv(path, rows, "test");
  const auto back = uftex::solver::read_gate_csv(path);
  ASSERT_EQ(back.size(), 2u);
  EXPECT_EQ(back[1].point.cell, "uftex__inv_lvt");
  EXPECT_DOUBLE_EQ(back[0].solver_delay, 101.25 * ps);
  EXPECT_DOUBLE_EQ(back[1].delay_share(), rows[1].delay_share());
  EXPECT_EQ(back[0].point.line, 5);

  EXPECT_THROW(uftex::solver::read_gate_csv(scratch.path("nofile.csv")), GateError);
  const std::string text = read(path);
  const std::string last = text.substr(text.rfind("uftex__inv_lvt"));
  const std::string head = text.substr(0, text.rfind("uftex__inv_lvt"));
  auto garbled = [&](const std::string& from, const std::string& to) {
    std::string changed = last;
    changed.replace(changed.find(from), from.size(), to);
    return head + changed;
  };
  const std::map<std::string, std::string> cases{
      {"no rows", text.substr(0, text.find("uftex__inv_svt"))},
      {"cut line", text.substr(0, text.size() - 20)},
      {"bad number", garbled(",7,", ",7ps,")},
      {"bad edge", garbled(",fall,", ",up,")},
      {"wrong mark", garbled(",no,", ",yes,")},
      {"no header", text.substr(text.find("uftex__inv_svt"))},
  };
  for (const auto& [what, changed] : cases)
    EXPECT_THROW(uftex::solver::read_gate_csv(scratch.file("garbled.csv", changed)), GateError) << what;
}

namespace {

// Rows for every point of the CI subset, all at `error` of their ngspice delay
std::vector<GateRow> ci_rows(double error) {
  std::vector<GateRow> rows;
  for (const UnseenPoint& point : uftex::solver::select_subset(
           uftex::solver::read_unseen_points(source("tests/cases/unseen_points.csv")), "ci")) {
    GateRow result      = row(point.cell, 200 * ps * (1 + error), 200 * ps);
    result.point        = point;
    result.arc          = point.input + "->Y";
    rows.push_back(result);
  }
  return rows;
}

}  // namespace

TEST(GateReport, CompleteResultPassesAndNamesEveryArc) {
  Scratch scratch;
  const auto config = uftex::config::load(source("config/ci.toml"));
  const auto rows   = ci_rows(0.01);
  uftex::solver::write_gate_csv(scratch.path("svt.csv"), {rows.begin(), rows.begin() + 10}, "test");
  uftex::solver::write_gate_csv(scratch.path("lvt.csv"), {rows.begin() + 10, rows.end()}, "test");

  ASSERT_NO_THROW(uftex::solver::run_gate_report(config, "tt", {scratch.path("svt.csv"), scratch.path("lvt.csv")},
                                                 scratch.path("tt.csv"), scratch.path("solver.md"), "test run",
                                              scratch.path("checks.tt.txt")));
  EXPECT_EQ(uftex::solver::read_gate_csv(scratch.path("tt.csv")).size(), 20u);
  const std::string report = read(scratch.path("solver.md"));
  EXPECT_NE(report.find("test run"), std::string::npos);
  EXPECT_NE(report.find("| uftex__nor2_lvt | B->Y | 2 | +1.00%"), std::string::npos) << report;
  EXPECT_NE(report.find("none is extrapolated"), std::string::npos);
}

TEST(GateReport, ShortOrForeignResultFails) {
  Scratch scratch;
  const auto config = uftex::config::load(source("config/ci.toml"));
  auto       rows   = ci_rows(0.01);
  rows.pop_back();
  uftex::solver::write_gate_csv(scratch.path("short.csv"), rows, "test");
  EXPECT_THROW(uftex::solver::run_gate_report(config, "tt", {scratch.path("short.csv")}, scratch.path("tt.csv"),
                                              scratch.path("solver.md"), "test run",
                                              scratch.path("checks.tt.txt")),
               GateError);

  rows = ci_rows(0.01);
  rows.back().point.temperature = 57;
  uftex::solver::write_gate_csv(scratch.path("foreign.csv"), rows, "test");
  EXPECT_THROW(uftex::solver::run_gate_report(config, "tt", {scratch.path("foreign.csv")}, scratch.path("tt.csv"),
                                              scratch.path("solver.md"), "test run",
                                              scratch.path("checks.tt.txt")),
               GateError);

  EXPECT_THROW(uftex::solver::run_gate_report(config, "tt", {scratch.path("nofile.csv")}, scratch.path("tt.csv"),
                                              scratch.path("solver.md"), "test run",
                                              scratch.path("checks.tt.txt")),
               GateError);
}

TEST(GateReport, MissFailsAndIsReported) {
  Scratch scratch;
  const auto config = uftex::config::load(source("config/ci.toml"));
  auto       rows   = ci_rows(0.01);
  rows[4].solver_delay = rows[4].ngspice_delay * 1.0501;
  uftex::solver::write_gate_csv(scratch.path("missed.csv"), rows, "test");
  try {
    uftex::solver::run_gate_report(config, "tt", {scratch.path("missed.csv")}, scratch.path("tt.csv"),
                                   scratch.path("solver.md"), "test run",
                                              scratch.path("checks.tt.txt"));
    FAIL() << "a miss passed";
  } catch (const GateError& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("missed the bound of 5% or 2 ps at 1 of 20 side states"), std::string::npos) << message;
    EXPECT_NE(message.find(rows[4].point.cell), std::string::npos) << message;
    EXPECT_NE(message.find("+5.01%"), std::string::npos) << message;
  }
  EXPECT_NE(read(scratch.path("solver.md")).find("The bound is missed at 1 of 20 side states"), std::string::npos);
  EXPECT_NE(read(scratch.path("checks.tt.txt")).find(rows[4].point.cell), std::string::npos);

  // A diff run writes the same miss down and goes on
  std::remove(scratch.path("checks.tt.txt").c_str());
  EXPECT_NO_THROW(uftex::solver::run_gate_report(config, "tt", {scratch.path("missed.csv")}, scratch.path("tt.csv"),
                                                 scratch.path("solver.md"), "test run", scratch.path("checks.tt.txt"),
                                                 true));
  EXPECT_NE(read(scratch.path("checks.tt.txt")).find("+5.01%"), std::string::npos);
}

TEST(GateReport, ExtrapolatedTemperatureIsMarked) {
  GateRow hot = row("uftex__inv_svt", 101 * ps, 100 * ps);
  hot.point.temperature = 140;
  const std::string report = uftex::solver::write_gate_report({hot, row("uftex__inv_lvt", 100 * ps, 100 * ps)}, "tt",
                                                              "full", "test run");
  EXPECT_NE(report.find("| uftex__inv_svt | A->Y | 1 | +1.00% (+1.00 ps), 20% of bound | fall, side -, 140 C"),
            std::string::npos)
      << report;
  EXPECT_NE(report.find("| extrapolated |"), std::string::npos) << report;
  EXPECT_NE(report.find("1 of the 2 side states lie outside -40 C to 125 C"), std::string::npos) << report;
}

TEST(GateReport, WorstOfEachFamilyInBothOrders) {
  const auto config = uftex::config::load(source("config/ci.toml"));
  const GateRow small = row("uftex__inv_lvt", 101 * ps, 100 * ps, 51 * ps, 50 * ps);
  const GateRow large = row("uftex__nor2_lvt", 103 * ps, 100 * ps, 50.5 * ps, 50 * ps);
  const GateRow svt   = row("uftex__inv_svt", 100 * ps, 100 * ps);
  for (bool swapped : {false, true}) {
    const std::string report = uftex::solver::write_gate_report(
        swapped ? std::vector<GateRow>{large, svt, small} : std::vector<GateRow>{small, svt, large}, "tt", "ci",
        "test run", config.families);
    EXPECT_NE(report.find("| lvt | 2 | +3.00% (+3.00 ps), 60% of bound | uftex__nor2_lvt A->Y, fall"),
              std::string::npos)
        << report;
    EXPECT_NE(report.find("| +2.00% (+1.00 ps), 40% of bound | uftex__inv_lvt A->Y, fall"), std::string::npos)
        << report;
    EXPECT_NE(report.find("| svt | 1 | +0.00% (+0.00 ps), 0% of bound |"), std::string::npos) << report;
  }
}

// ----------------------------------------------------------------------------
//  Points that cannot run
// ----------------------------------------------------------------------------
// Without tables no point can run; each must fail the job by name rather than drop out
TEST(GateRun, PointWithoutTablesFailsByName) {
  Scratch scratch;
  const auto config = uftex::config::load(source("config/ci.toml"));
  try {
    uftex::solver::run_gate(config, "lvt", "tt", {scratch.path("build"), source("spice")}, scratch.path("lvt.csv"));
    FAIL() << "the gate passed without tables";
  } catch (const GateError& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("the solver or ngspice could not run 10 points"), std::string::npos) << message;
    EXPECT_NE(message.find("uftex__inv_lvt input A output rise at 31 C"), std::string::npos) << message;
    EXPECT_EQ(message.find("missed the bound"), std::string::npos) << message;
  }
}
