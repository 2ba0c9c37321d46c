// ============================================================================
//  test_regress.cpp  Figure files, tolerances, corner pairing and diff
// ============================================================================
#include "device/sweep.hpp"
#include "regress/collect.hpp"
#include "regress/command.hpp"
#include "regress/diff.hpp"
#include "regress/figures.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>

using namespace uftex;
using namespace uftex::regress;
namespace fs = std::filesystem;

namespace {

const std::string cases      = UFTEX_SOURCE_DIR "/tests/cases/";
const std::string tolerances = UFTEX_SOURCE_DIR "/config/tolerances.toml";

std::string header() { return std::string(figures_header) + "\n"; }

Figure figure(const std::string& name, const std::string& corner, double value, const std::string& unit = "ns") {
  return numeric_figure(name, corner, value, unit, 25.0, false, "test");
}

// A figure whose value keeps every digit, for changes under the ten digits of a figure file
Figure exact_figure(const std::string& name, double value, const std::string& unit) {
  Figure f = figure(name, "tt", value, unit);
  char   text[40];
  std::snprintf(text, sizeof text, "%.17g", value);
  f.value  = text;
  f.number = value;
  return f;
}

Tolerance kind(const std::string& name, const std::string& pattern, const std::string& unit, double relative,
               double absolute) {
  return {name, pattern, unit, relative, absolute, "test"};
}

const std::vector<Tolerance> delay_only = {kind("cell_delay", "cell/**/delay@*", "ns", 0.01, 0.001)};

std::size_t count(const DiffResult& result, Change change) {
  std::size_t n = 0;
  for (const DiffLine& line : result.lines) n += line.change == change;
  return n;
}

// A name that the pattern matches: ** stands for two segments, * for one word
std::string name_for(const std::string& pattern) {
  std::string name;
  for (std::size_t i = 0; i < pattern.size(); ++i) {
    if (pattern.compare(i, 2, "**") == 0) {
      name += "a/b";
      ++i;
    } else if (pattern[i] == '*') {
      name += "x";
    } else {
      name += pattern[i];
    }
  }
  return name;
}

struct Scratch {
  fs::path path;
  explicit Scratch(const std::string& name)
      : path(fs::temp_directory_path() / ("uftex_regress_" + name + "_" + std::to_string(::getpid()))) {
    fs::remove_all(path);
    fs::create_directories(path);
  }
  ~Scratch() { fs::remove_all(path); }
  std::string write(const std::string& file, const std::string& text) const {
    std::ofstream(path / file) << text;
    return (path / file).string();
  }
};

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// ----------------------------------------------------------------------------
//  Figure files
// ----------------------------------------------------------------------------
TEST(FigureFile, WrittenFileReadsBack) {
  std::vector<Figure> figures = {figure("cell/x/1.8V/T=25/A->Y/rise/delay@s=0.1;c=0.005", "tt", 0.0123),
                                 numeric_figure("device/n/vth_sd/neff", "ff", 2.5e17, "cm^-3", std::nullopt, false,
                                                "make on config/ci.toml, commit abc")};
  figures[1].flagged = true;
  const auto read    = parse_figures(write_figures(figures, {"Written by a test"}), "mem");
  ASSERT_EQ(read.size(), 2u);
  EXPECT_EQ(read[0].name, "cell/x/1.8V/T=25/A->Y/rise/delay@s=0.1;c=0.005");
  EXPECT_DOUBLE_EQ(*read[0].number, 0.0123);
  EXPECT_EQ(read[1].corner, "ff");
  EXPECT_FALSE(read[1].temperature.has_value());
  EXPECT_TRUE(read[1].flagged);
  EXPECT_EQ(read[1].run, "make on config/ci.toml, commit abc");
}

TEST(FigureFile, TokenValueReadsAsToken) {
  const auto read = parse_figures(header() + "device/n/T=25/ioff,tt,below_floor,A,25,no,no,r\n", "mem");
  ASSERT_EQ(read.size(), 1u);
  EXPECT_FALSE(read[0].number.has_value());
  EXPECT_EQ(read[0].value, "below_floor");
}

TEST(FigureFile, GarbledRowFailsWithFileAndLine) {
  const std::string good = "cell/x/delay@s=1;c=1,tt,0.1,ns,25,no,no,r\n";
  const std::pair<std::string, std::string> garbled[] = {
      {header() + good + "cell/y/delay@s=1;c=1,tt,0.1x,ns,25,no,no,r\n", "mem:3: value"},
      {header() + good + "cell/y/delay@s=1;c=1,tt,0.1,ns,hot,no,no,r\n", "mem:3: temperature"},
      {header() + good + "cell/y/delay@s=1;c=1,tt,0.1,ns,25,maybe,no,r\n", "mem:3: extrapolated"},
      {header() + good + "cell/y/delay@s=1;c=1,tt,0.1,ns,25,no,perhaps,r\n", "mem:3: flagged"},
      {header() + good + ",tt,0.1,ns,25,no,no,r\n", "mem:3: empty name"},
      {header() + good + "\n", "mem:3: empty line"}};
  for (const auto& [text, expected] : garbled) {
    try {
      parse_figures(text, "mem");
      ADD_FAILURE() << "no throw for " << expected;
    } catch (const FigureError& error) {
      EXPECT_TRUE(holds(error.what(), expected)) << error.what();
    }
  }
}

TEST(FigureFile, MissingColumnFailsWithFileAndLine) {
  try {
    parse_figures(header() + "cell/x/delay@s=1;c=1,tt,0.1,ns,25,no\n", "mem");
    FAIL();
  } catch (const FigureError& error) {
    EXPECT_TRUE(holds(error.what(), "mem:2: short row")) << error.what();
  }
  EXPECT_THROW(parse_figures("name,corner,value,unit,temperature,extrapolated,run\n", "mem"), FigureError);
  EXPECT_THROW(parse_figures("# only a comment\n", "mem"), FigureError);
}

TEST(FigureFile, DuplicateNameFailsWithFileAndLine) {
  const std::string row = "cell/x/delay@s=1;c=1,tt,0.1,ns,25,no,no,r\n";
  try {
    parse_figures(header() + row + row, "mem");
    FAIL();
  } catch (const FigureError& error) {
    EXPECT_TRUE(holds(error.what(), "mem:3: figure cell/x/delay@s=1;c=1 @ tt occurs twice")) << error.what();
  }
  // The same name at two corners is two figures
  EXPECT_NO_THROW(parse_figures(header() + row + "cell/x/delay@s=1;c=1,ff,0.1,ns,25,no,no,r\n", "mem"));
  EXPECT_THROW(write_figures({figure("cell/x/delay@1", "tt", 1), figure("cell/x/delay@1", "tt", 2)}), FigureError);
}

TEST(FigureFile, MissingFileFails) {
  EXPECT_THROW(read_figures(cases + "diff/no_such_file.csv"), FigureError);
}

TEST(FigureFile, CommaInANameFails) {
  EXPECT_THROW(figure_line(figure("cell/x/delay@s=1,c=1", "tt", 1)), FigureError);
}

// ----------------------------------------------------------------------------
//  Tolerances
// ----------------------------------------------------------------------------
TEST(Tolerances, GlobStarStaysInOneSegment) {
  EXPECT_TRUE(glob_match("device/*/T=*/vth_*", "device/nfet_01v8/T=-40/vth_sd"));
  EXPECT_FALSE(glob_match("device/*/T=*/vth_*", "device/a/b/T=-40/vth_sd"));
  EXPECT_TRUE(glob_match("cell/**/delay@*", "cell/x/1.8V/T=25/A->Y/rise/delay@s=0.1;c=0.005"));
  EXPECT_FALSE(glob_match("cell/**/capacitance", "cell/x/1.8V/T=25/max_capacitance"));
  EXPECT_TRUE(glob_match("cell/**/capacitance", "cell/x/1.8V/T=25/A/capacitance"));
}

TEST(Tolerances, EveryKindOfTheShippedFileHasAMeasuredReason) {
  const auto kinds = read_tolerances(tolerances);
  ASSERT_FALSE(kinds.empty());
  for (const Tolerance& tolerance : kinds) {
    EXPECT_FALSE(holds(tolerance.measured, "kind only")) << tolerance.kind;
    EXPECT_TRUE(holds(tolerance.measured, "reltol")) << tolerance.kind;
  }
}

// A change just past each kind's tolerance moves, one just inside does not, in both directions
TEST(Tolerances, JustPastEachKindMovesAndJustInsideDoesNot) {
  const auto kinds = read_tolerances(tolerances);
  for (const Tolerance& tolerance : kinds) {
    const std::string name = name_for(tolerance.pattern);
    const Figure      a    = exact_figure(name, 0.5, tolerance.unit);
    ASSERT_EQ(tolerance_for(kinds, a).kind, tolerance.kind) << name;
    const double allowed = allowed_change(tolerance, 0.5);
    for (double sign : {1.0, -1.0}) {
      const Figure past   = exact_figure(name, 0.5 + sign * (allowed * 1.01 + 1e-12), tolerance.unit);
      const Figure inside = exact_figure(name, 0.5 + sign * allowed * 0.99, tolerance.unit);
      EXPECT_EQ(count(diff_figures({a}, {past}, kinds), Change::moved), 1u) << tolerance.kind;
      EXPECT_EQ(count(diff_figures({a}, {inside}, kinds), Change::moved), 0u) << tolerance.kind;
    }
  }
}

TEST(Tolerances, RelativeOrAbsoluteWhicheverIsLarger) {
  const Tolerance tolerance = kind("k", "*", "ns", 0.01, 0.001);
  EXPECT_DOUBLE_EQ(allowed_change(tolerance, 1.0), 0.01);
  EXPECT_DOUBLE_EQ(allowed_change(tolerance, -1.0), 0.01);
  EXPECT_DOUBLE_EQ(allowed_change(tolerance, 0.05), 0.001);
}

TEST(Tolerances, UnknownKeyNegativeValueAndTwiceNamedFail) {
  const std::string good = "[[kind]]\nname = \"a\"\npattern = \"*\"\nunit = \"ns\"\nrelative = 0.01\nabsolute = 0\n"
                           "measured = \"reltol\"\n";
  EXPECT_NO_THROW(parse_tolerances(good, "mem"));
  EXPECT_THROW(parse_tolerances(good + "colour = 1\n", "mem"), FigureError);
  EXPECT_THROW(parse_tolerances(good + good, "mem"), FigureError);
  std::string negative = good;
  negative.replace(negative.find("0.01"), 4, "-0.1");
  EXPECT_THROW(parse_tolerances(negative, "mem"), FigureError);
  std::string missing = good;
  missing.erase(missing.find("measured"));
  EXPECT_THROW(parse_tolerances(missing, "mem"), FigureError);
  EXPECT_THROW(parse_tolerances("[[kind]\n", "mem"), FigureError);
  EXPECT_THROW(read_tolerances(cases + "diff/no_such_file.toml"), FigureError);
}

TEST(Tolerances, FigureOfNoKindOrAnotherUnitFails) {
  EXPECT_THROW(diff_figures({figure("other/x", "tt", 1)}, {figure("other/x", "tt", 1)}, delay_only), FigureError);
  EXPECT_THROW(diff_figures({figure("cell/x/delay@1", "tt", 1, "ps")}, {figure("cell/x/delay@1", "tt", 1, "ps")},
                            delay_only),
               FigureError);
}

// ----------------------------------------------------------------------------
//  Diff
// ----------------------------------------------------------------------------
TEST(Diff, AddedAndRemovedFigures) {
  const auto result = diff_figures({figure("cell/x/delay@1", "tt", 1), figure("cell/x/delay@2", "tt", 1)},
                                   {figure("cell/x/delay@2", "tt", 1), figure("cell/x/delay@3", "tt", 1)}, delay_only);
  ASSERT_EQ(result.lines.size(), 2u);
  EXPECT_EQ(result.lines[0].change, Change::removed);
  EXPECT_EQ(result.lines[0].name, "cell/x/delay@1");
  EXPECT_EQ(result.lines[1].change, Change::added);
  EXPECT_EQ(result.lines[1].name, "cell/x/delay@3");
  EXPECT_EQ(result.compared, 1u);
}

TEST(Diff, TokenAgainstNumberMoves) {
  const std::vector<Tolerance> kinds = {kind("ioff", "device/*/T=*/ioff", "A", 0.5, 1e-12)};
  Figure below = figure("device/n/T=25/ioff", "tt", 0, "A");
  below.value  = "below_floor";
  below.number.reset();
  EXPECT_EQ(count(diff_figures({below}, {below}, kinds), Change::moved), 0u);
  EXPECT_EQ(count(diff_figures({below}, {figure("device/n/T=25/ioff", "tt", 1e-15, "A")}, kinds), Change::moved), 1u);
  EXPECT_EQ(count(diff_figures({figure("device/n/T=25/ioff", "tt", 1e-15, "A")}, {below}, kinds), Change::moved), 1u);
}

TEST(Diff, LineNamesBothCornersValuesChangeAndTolerance) {
  Figure hot        = figure("cell/x/delay@1", "tt", 1.0);
  hot.extrapolated  = true;
  const auto result = diff_figures({hot}, {figure("cell/x/delay@1", "ff", 0.9)}, delay_only);
  const std::string text = diff_text(result);
  EXPECT_TRUE(holds(text, "moved cell/x/delay@1 [tt -> ff] 1 -> 0.9 ns, change -0.1, tolerance 0.01 ns (cell_delay), "
                          "extrapolated"))
      << text;
}

TEST(Diff, FlaggedFigureIsPrintedEvenWhenItHoldsStill) {
  const std::vector<Tolerance> kinds = {kind("dvth", "device/*/*/dvth_dt", "mV/K", 0.1, 0.01)};
  Figure a = figure("device/n/vth_sd/dvth_dt", "tt", -1.0, "mV/K");
  Figure b = a;
  b.flagged = true;
  const auto result = diff_figures({a}, {b}, kinds);
  ASSERT_EQ(result.lines.size(), 1u);
  EXPECT_EQ(result.lines[0].change, Change::flagged);
  EXPECT_EQ(result.lines[0].flagged_in, "B");
  EXPECT_TRUE(holds(diff_text(result), "check failed in run B"));
}

// ----------------------------------------------------------------------------
//  Corner pairing
// ----------------------------------------------------------------------------
TEST(CornerPairing, TtAgainstFfPairsTheFigureThatDiffersOnlyByCorner) {
  const std::vector<Figure> a = {figure("cell/x/delay@1", "tt", 1.0), figure("cell/k/delay@1", "tt_025C_1v80", 2.0)};
  const std::vector<Figure> b = {figure("cell/x/delay@1", "ff", 0.8), figure("cell/k/delay@1", "tt_025C_1v80", 2.0)};
  const auto result = diff_figures(a, b, delay_only);
  EXPECT_EQ(result.pairs.at("tt"), "ff");
  EXPECT_EQ(result.pairs.at("tt_025C_1v80"), "tt_025C_1v80");
  EXPECT_EQ(result.compared, 2u);
  ASSERT_EQ(result.lines.size(), 1u);
  EXPECT_EQ(result.lines[0].change, Change::moved);
  EXPECT_EQ(result.lines[0].corner_a, "tt");
  EXPECT_EQ(result.lines[0].corner_b, "ff");
}

TEST(CornerPairing, SeveralCornersLeftNeedGivenPairs) {
  const std::vector<Figure> a = {figure("cell/x/delay@1", "tt", 1), figure("cell/x/delay@1", "ss", 1)};
  const std::vector<Figure> b = {figure("cell/x/delay@1", "ff", 1), figure("cell/x/delay@1", "fs", 1)};
  EXPECT_THROW(pair_corners(a, b), FigureError);
  const auto pairs = pair_corners(a, b, {{"tt", "ff"}});
  EXPECT_EQ(pairs.at("tt"), "ff");
  EXPECT_EQ(pairs.at("ss"), "fs");
  EXPECT_THROW(pair_corners(a, b, {{"nokit", "ff"}}), FigureError);
  EXPECT_THROW(pair_corners(a, b, {{"tt", "ff"}, {"ss", "ff"}}), FigureError);
}

// ----------------------------------------------------------------------------
//  Comparison points
// ----------------------------------------------------------------------------
namespace {

// Delay d(s, c) = 0.01 + 0.2 s + k c on a load axis that ends at max_capacitance
liberty::TimingArc arc_to(double max_capacitance, double strength) {
  liberty::TimingArc arc;
  liberty::Table     table;
  table.index_1 = {0.01, 0.1, 1.5};
  table.index_2 = {0.0005, 0.004, 0.03, max_capacitance};
  for (double s : table.index_1) {
    std::vector<double> row;
    for (double c : table.index_2) row.push_back(0.01 + 0.2 * s + (3.0 + s) * c / strength);
    table.values.push_back(row);
  }
  arc.cell_rise = arc.rise_transition = arc.cell_fall = arc.fall_transition = table;
  return arc;
}

}  // namespace

TEST(ComparisonPoints, DelayAtAFixedLoadMovesWhenMaxCapacitanceChanges) {
  // A drive 5% weaker lowers max_capacitance and every grid load; the comparison points stay
  const auto a = comparison_figures(arc_to(0.348, 1.0), "cell/x/1.8V/T=25/A->Y/", "tt", 25, false, {0.1}, {0.005});
  const auto b = comparison_figures(arc_to(0.331, 0.95), "cell/x/1.8V/T=25/A->Y/", "tt", 25, false, {0.1}, {0.005});
  ASSERT_EQ(a.size(), 4u);
  EXPECT_EQ(a[0].name, "cell/x/1.8V/T=25/A->Y/rise/delay@s=0.1;c=0.005");
  const std::vector<Tolerance> kinds = {kind("cell_delay", "cell/**/delay@*", "ns", 0.01, 1e-4),
                                        kind("cell_slew", "cell/**/slew@*", "ns", 0.01, 1e-4)};
  const auto result = diff_figures(a, b, kinds);
  EXPECT_EQ(result.compared, 4u);
  EXPECT_EQ(count(result, Change::moved), 4u);
  EXPECT_EQ(count(result, Change::added), 0u);
  // Hand calculation of the rise delay at s = 0.1 ns, c = 0.005 pF on the first table
  EXPECT_NEAR(*a[0].number, 0.01 + 0.02 + 3.1 * 0.005, 1e-12);
}

TEST(ComparisonPoints, PointOffTheTableFails) {
  EXPECT_THROW(comparison_figures(arc_to(0.348, 1.0), "p/", "tt", 25, false, {0.1}, {0.5}), FigureError);
  EXPECT_THROW(comparison_figures(arc_to(0.348, 1.0), "p/", "tt", 25, false, {2.0}, {0.005}), FigureError);
}

// ----------------------------------------------------------------------------
//  Collection
// ----------------------------------------------------------------------------
TEST(Collect, PartsJoinAndEveryRowTakesTheRun) {
  Scratch scratch("collect");
  const std::string one = scratch.write("one.csv", write_figures({figure("cell/x/delay@1", "tt", 1)}));
  const std::string two = scratch.write("two.csv", write_figures({figure("cell/y/delay@1", "tt", 2)}));
  const auto figures = collect_figures({one, two}, "make on config/ci.toml");
  ASSERT_EQ(figures.size(), 2u);
  EXPECT_EQ(figures[1].run, "make on config/ci.toml");
}

TEST(Collect, FigureInTwoPartsOrAnUnknownFileFails) {
  Scratch scratch("collect_twice");
  const std::string one = scratch.write("one.csv", write_figures({figure("cell/x/delay@1", "tt", 1)}));
  const std::string two = scratch.write("two.csv", write_figures({figure("cell/x/delay@1", "tt", 2)}));
  EXPECT_THROW(collect_figures({one, two}, "r"), FigureError);
  EXPECT_THROW(collect_figures({scratch.write("other.csv", "a,b,c\n1,2,3\n")}, "r"), FigureError);
  EXPECT_THROW(collect_figures({(scratch.path / "missing.csv").string()}, "r"), FigureError);
  EXPECT_THROW(collect_figures({}, "r"), FigureError);
}

// ----------------------------------------------------------------------------
//  Spread
// ----------------------------------------------------------------------------
TEST(Spread, SmallValuesSetTheAbsolutePartAndTheRestTheRelative) {
  // Median |A| is 1.0, so the floor is 0.1: the 0.001 ns figure counts to the absolute part
  const std::vector<Figure> a = {figure("cell/a/delay@1", "tt", 1.0), figure("cell/b/delay@1", "tt", 2.0),
                                 figure("cell/c/delay@1", "tt", 0.001)};
  const std::vector<Figure> b = {figure("cell/a/delay@1", "tt", 1.003), figure("cell/b/delay@1", "tt", 2.002),
                                 figure("cell/c/delay@1", "tt", 0.0015)};
  const auto spread = measure_spread(a, b, delay_only);
  ASSERT_EQ(spread.size(), 1u);
  EXPECT_EQ(spread[0].count, 3u);
  EXPECT_NEAR(spread[0].relative, 0.003, 1e-12);
  EXPECT_EQ(spread[0].relative_at, "cell/a/delay@1 @ tt");
  EXPECT_NEAR(spread[0].absolute, 0.0005, 1e-12);
  EXPECT_NEAR(spread[0].floor, 0.1, 1e-12);
  // The same figures in the other order give the same greatest
  const auto swapped = measure_spread({a[1], a[0], a[2]}, {b[1], b[0], b[2]}, delay_only);
  EXPECT_EQ(swapped[0].relative_at, "cell/a/delay@1 @ tt");
}

// ----------------------------------------------------------------------------
//  Command
// ----------------------------------------------------------------------------
TEST(DiffCommand, ExitStatusQuietMovedAndFailed) {
  Scratch scratch("command");
  const std::string kinds = scratch.write("kinds.toml", "[[kind]]\nname = \"cell_delay\"\npattern = \"cell/**/delay@*\"\n"
                                                        "unit = \"ns\"\nrelative = 0.01\nabsolute = 0\n"
                                                        "measured = \"reltol\"\n");
  const std::string a = scratch.write("a.csv", write_figures({figure("cell/x/delay@1", "tt", 1.0)}));
  const std::string b = scratch.write("b.csv", write_figures({figure("cell/x/delay@1", "tt", 1.02)}));
  testing::internal::CaptureStdout();
  EXPECT_EQ(diff_command({a, a, "--tolerances", kinds}), diff_quiet);
  const std::string quiet = testing::internal::GetCapturedStdout();
  testing::internal::CaptureStdout();
  EXPECT_EQ(diff_command({a, b, "--tolerances", kinds}), diff_moved);
  const std::string moved = testing::internal::GetCapturedStdout();
  // The planted faults look for "the runs differ", which a quiet diff never prints
  EXPECT_FALSE(holds(quiet, "the runs differ")) << quiet;
  EXPECT_TRUE(holds(moved, "the runs differ")) << moved;
  EXPECT_TRUE(holds(moved, "moved cell/x/delay@1 [tt -> tt] 1 -> 1.02 ns")) << moved;
  EXPECT_EQ(diff_command({a, (scratch.path / "missing.csv").string(), "--tolerances", kinds}), diff_failed);
  EXPECT_EQ(diff_command({a, scratch.write("bad.csv", "garbage\n"), "--tolerances", kinds}), diff_failed);
  EXPECT_EQ(diff_command({a}), diff_failed);
}

// make on a configuration that cannot be read fails, and the diff returns 2
TEST(DiffCommand, FailedRunReturnsTwo) {
  Scratch scratch("failed_run");
  const std::string a = scratch.write("a.csv", write_figures({figure("cell/x/delay@1", "tt", 1.0)}));
  const std::string config = cases + "diff/garbled.toml";
  ASSERT_TRUE(fs::exists(config));
  const fs::path previous = fs::current_path();
  fs::current_path(UFTEX_SOURCE_DIR);
  const int status = diff_command({a, config});
  fs::current_path(previous);
  EXPECT_EQ(status, diff_failed);
  fs::remove_all(fs::path(UFTEX_SOURCE_DIR) / "build" / "garbled");
}

// ----------------------------------------------------------------------------
//  Flagged value checks
// ----------------------------------------------------------------------------
TEST(FlaggedChecks, ReportFlagsTheFigureAndTheCheckTargetStops) {
  Scratch        scratch("flagged");
  config::Config config = config::load(UFTEX_SOURCE_DIR "/config/default.toml");
  config.devices        = {config.device("nfet_01v8")};
  const auto points = device::read_device_csv(cases + "devices/nfet_01v8_mirrored.csv", 1e-17);
  ASSERT_NO_THROW(device::write_device_report(config, "tt", {points}, scratch.path.string(), "test"));

  const auto figures = read_figures((scratch.path / "figures.tt.csv").string());
  bool       slope_flagged = false, vth_flagged = false;
  for (const Figure& f : figures) {
    if (f.name == "device/nfet_01v8/vth_sd/dvth_dt") slope_flagged = f.flagged;
    if (f.name == "device/nfet_01v8/T=25/vth_sd") vth_flagged = f.flagged;
  }
  EXPECT_TRUE(slope_flagged);
  EXPECT_FALSE(vth_flagged);
  EXPECT_FALSE(read_failed_checks((scratch.path / "checks.tt.txt").string()).empty());
  EXPECT_THROW(read_failed_checks((scratch.path / "missing.txt").string()), FigureError);

  const auto clean = device::read_device_csv(cases + "devices/nfet_01v8.csv", 1e-17);
  device::write_device_report(config, "tt", {clean}, scratch.path.string(), "test");
  EXPECT_TRUE(read_failed_checks((scratch.path / "checks.tt.txt").string()).empty());
}

// ----------------------------------------------------------------------------
//  Report section
// ----------------------------------------------------------------------------
// The largest move of a kind leads its rows, whichever order the figures come in
TEST(DiffReport, LargestMoveFirstInBothOrders) {
  const std::vector<Figure> a = {figure("cell/x/delay@1", "tt", 1.0), figure("cell/y/delay@1", "tt", 1.0)};
  const std::vector<Figure> small_first = {figure("cell/x/delay@1", "ff", 1.1), figure("cell/y/delay@1", "ff", 1.3)};
  const std::vector<Figure> large_first = {figure("cell/x/delay@1", "ff", 1.3), figure("cell/y/delay@1", "ff", 1.1)};
  for (const auto& [b, largest] : {std::pair{small_first, "cell/y/delay@1"}, std::pair{large_first, "cell/x/delay@1"}}) {
    const std::string text = diff_markdown(diff_figures(a, b, delay_only), "ff", "run a", "run b", 1);
    EXPECT_TRUE(holds(text, "| " + std::string(largest) + " | tt to ff |")) << text;
    EXPECT_TRUE(holds(text, "| cell_delay | 2 | 0 | 0 | 0 |")) << text;
    EXPECT_TRUE(holds(text, "paired as tt with ff")) << text;
  }
  const std::string quiet = diff_markdown(diff_figures(a, a, delay_only), "tt", "run a", "run a", 3);
  EXPECT_TRUE(holds(quiet, "No figure moved beyond its tolerance")) << quiet;
}
