// ============================================================================
//  test_inversion.cpp  Root search, inversion gates and result files
// ============================================================================
#include "solver/inversion.hpp"

#include "config/config.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;

using uftex::solver::ArcComparison;
using uftex::solver::ArcDelays;
using uftex::solver::ArcInversion;
using uftex::solver::Bounds;
using uftex::solver::compare_all;
using uftex::solver::compare_arc;
using uftex::solver::describe_roots;
using uftex::solver::find_roots;
using uftex::solver::invert_arc;
using uftex::solver::InversionError;
using uftex::solver::RootSearch;

namespace {

constexpr double ps = 1e-12;

// Study supplies, 0.90 V to 1.95 V in 50 mV
std::vector<double> study_supplies() {
  std::vector<double> supplies;
  for (int k = 0; k <= 21; ++k) supplies.push_back(std::round((0.90 + 0.05 * k) * 1e6) / 1e6);
  return supplies;
}

// An arc whose D is linear in the supply, with hot and cold delays around 100 ps
ArcInversion linear_arc(const std::string& engine, double root, double slope, double offset = 0) {
  return invert_arc(engine, "uftex__inv_svt", "tt", "A->Y", "fall", study_supplies(), [=](double supply) {
    return ArcDelays{100 * ps, 100 * ps + slope * (supply - root) + offset};
  });
}

bool holds(const std::vector<std::string>& lines, const std::string& part) {
  for (const std::string& line : lines)
    if (line.find(part) != std::string::npos) return true;
  return false;
}

class Scratch {
 public:
  Scratch() {
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    root_ = fs::temp_directory_path() / ("uftex_inversion_" + std::string(test->name()) + "_" +
                                         std::to_string(::getpid()));
    fs::remove_all(root_);
    fs::create_directories(root_);
  }
  ~Scratch() { fs::remove_all(root_); }

  std::string file(const std::string& name, const std::string& text) const {
    std::ofstream(root_ / name) << text;
    return (root_ / name).string();
  }
  std::string path(const std::string& name) const { return (root_ / name).string(); }
  std::string read(const std::string& name) const {
    std::ifstream      in(root_ / name);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
  }

 private:
  fs::path root_;
};

}  // namespace

// ----------------------------------------------------------------------------
//  Bisection
// ----------------------------------------------------------------------------
TEST(InversionRoots, AnalyticRootWithinTheLastBracket) {
  const double root   = 1.2345678;
  const auto   search = find_roots(study_supplies(), [&](double v) { return std::tanh(3 * (v - root)) * 1e-11; });
  ASSERT_EQ(search.roots.size(), 1u);
  EXPECT_LE(search.roots[0].low, root);
  EXPECT_GE(search.roots[0].high, root);
  EXPECT_NEAR(search.roots[0].high - search.roots[0].low, 0.05 / 4096, 1e-9);
  EXPECT_NEAR(search.roots[0].supply, root, 0.05 / 8192 + 1e-12);
  EXPECT_GT(search.roots[0].slope, 0);
  EXPECT_EQ(search.values.size(), 22u);
}

TEST(InversionRoots, TwelveStepsEvaluateTwelveMidpoints) {
  int        calls  = 0;
  const auto search = find_roots(study_supplies(), [&](double v) {
    ++calls;
    return v - 1.41;
  });
  EXPECT_EQ(calls, 22 + 12);
  ASSERT_EQ(search.roots.size(), 1u);
  EXPECT_NEAR(search.roots[0].slope, 1.0, 1e-9);
}

TEST(InversionRoots, RootOnAScanSupplyIsOneRoot) {
  const auto search = find_roots(study_supplies(), [](double v) { return std::round((v - 1.25) * 1e6) * 1e-18; });
  ASSERT_EQ(search.roots.size(), 1u);
  EXPECT_DOUBLE_EQ(search.roots[0].supply, 1.25);
  EXPECT_DOUBLE_EQ(search.roots[0].low, 1.25);
  EXPECT_DOUBLE_EQ(search.roots[0].high, 1.25);
  EXPECT_NEAR(search.roots[0].slope, 1e-12, 1e-15);
}

TEST(InversionRoots, TwoRootsEachWithItsSlope) {
  const auto search = find_roots(study_supplies(), [](double v) { return (v - 1.03) * (v - 1.61) * 1e-10; });
  ASSERT_EQ(search.roots.size(), 2u);
  EXPECT_NEAR(search.roots[0].supply, 1.03, 2e-5);
  EXPECT_NEAR(search.roots[1].supply, 1.61, 2e-5);
  EXPECT_LT(search.roots[0].slope, 0);
  EXPECT_GT(search.roots[1].slope, 0);
  EXPECT_NE(describe_roots(search).find(", "), std::string::npos);
}

TEST(InversionRoots, NoneReportsBothEndValues) {
  const auto search = find_roots(study_supplies(), [](double v) { return -(2.0 - v) * 1e-11; });
  EXPECT_TRUE(search.roots.empty());
  EXPECT_EQ(describe_roots(search), "none in 0.90 V to 1.95 V (D -11.00 ps at 0.90 V, -0.50 ps at 1.95 V)");
}

TEST(InversionRoots, DifferenceThatIsNotFiniteThrows) {
  EXPECT_THROW(find_roots(study_supplies(), [](double v) { return v > 1.5 ? NAN : -1.0; }), InversionError);
  EXPECT_THROW(find_roots({1.0}, [](double) { return 1.0; }), InversionError);
  EXPECT_THROW(find_roots({1.0, 1.0}, [](double) { return 1.0; }), InversionError);
}

// ----------------------------------------------------------------------------
//  Failed runs
// ----------------------------------------------------------------------------
TEST(InversionArc, FailedTransientAtOneSupplyNamesTheArc) {
  try {
    invert_arc("ngspice", "uftex__nor2_svt", "tt", "B->Y", "rise", study_supplies(), [](double supply) {
      if (std::abs(supply - 1.35) < 1e-9) throw std::runtime_error("transient uftex__nor2_svt: analysis ended early");
      return ArcDelays{200 * ps, 180 * ps};
    });
    FAIL() << "no throw";
  } catch (const InversionError& error) {
    const std::string text = error.what();
    EXPECT_NE(text.find("ngspice uftex__nor2_svt B->Y rise at 1.35 V"), std::string::npos) << text;
    EXPECT_NE(text.find("analysis ended early"), std::string::npos) << text;
  }
}

TEST(InversionArc, FailedBisectionRunNamesTheArc) {
  try {
    invert_arc("solver", "uftex__inv_svt", "tt", "A->Y", "fall", study_supplies(), [](double supply) {
      if (supply > 1.20 && supply < 1.25) throw std::runtime_error("no convergence");
      return ArcDelays{100 * ps, 100 * ps + (supply - 1.22) * 20 * ps};
    });
    FAIL() << "no throw";
  } catch (const InversionError& error) {
    EXPECT_NE(std::string(error.what()).find("solver uftex__inv_svt A->Y fall at 1.225 V"), std::string::npos)
        << error.what();
  }
}

TEST(InversionArc, ZeroDelayIsNotAResult) {
  EXPECT_THROW(invert_arc("solver", "uftex__inv_svt", "tt", "A->Y", "fall", study_supplies(),
                          [](double) { return ArcDelays{0, 10 * ps}; }),
               InversionError);
}

TEST(InversionGates, MissingNgspiceResultAtOneSupplyFailsTheArc) {
  const ArcInversion solver  = linear_arc("solver", 1.2, 20 * ps);
  ArcInversion       ngspice = linear_arc("ngspice", 1.2, 20 * ps);
  ngspice.delays.erase(ngspice.delays.find(ngspice.search.supplies[7]));
  const ArcComparison result = compare_arc(solver, ngspice, study_supplies());
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("uftex__inv_svt A->Y fall: no ngspice result at 1.25 V"), std::string::npos)
      << result.misses[0];
}

TEST(InversionGates, MissingNgspiceArcFailsByName) {
  const std::vector<ArcInversion> arcs{linear_arc("solver", 1.2, 20 * ps)};
  const auto result = compare_all(arcs, study_supplies(), {"uftex__inv_svt", "uftex__nor2_svt"});
  ASSERT_EQ(result.size(), 2u);
  EXPECT_TRUE(holds(result[0].misses, "uftex__inv_svt A->Y fall: no ngspice result"));
  EXPECT_TRUE(holds(result[1].misses, "uftex__nor2_svt: no arc"));
}

TEST(InversionGates, SameArcTwiceThrows) {
  const std::vector<ArcInversion> arcs{linear_arc("solver", 1.2, 20 * ps), linear_arc("solver", 1.3, 20 * ps)};
  EXPECT_THROW(compare_all(arcs, study_supplies(), {}), InversionError);
}

// ----------------------------------------------------------------------------
//  Gates
// ----------------------------------------------------------------------------
TEST(InversionGates, RootCountsThatDifferFailInBothOrders) {
  const ArcInversion one  = linear_arc("solver", 1.2, 20 * ps);
  const ArcInversion none = linear_arc("ngspice", 2.5, 20 * ps);
  Bounds             wide;
  wide.difference = 1;

  const ArcComparison solver_more = compare_arc(one, none, study_supplies(), wide);
  ASSERT_EQ(solver_more.misses.size(), 1u);
  EXPECT_NE(solver_more.misses[0].find("the solver finds 1 roots"), std::string::npos) << solver_more.misses[0];
  EXPECT_NE(solver_more.misses[0].find("ngspice 0 (none in 0.90 V to 1.95 V"), std::string::npos);

  const ArcComparison ngspice_more = compare_arc(none, one, study_supplies(), wide);
  ASSERT_EQ(ngspice_more.misses.size(), 1u);
  EXPECT_NE(ngspice_more.misses[0].find("the solver finds 0 roots"), std::string::npos) << ngspice_more.misses[0];
  EXPECT_TRUE(ngspice_more.root_errors.empty());
}

TEST(InversionGates, DifferenceBoundJustInsideAndJustOutside) {
  Bounds bounds;
  bounds.difference = 1 * ps;
  bounds.root       = 1;
  const ArcInversion ngspice = linear_arc("ngspice", 1.2, 200 * ps);

  const ArcComparison inside = compare_arc(linear_arc("solver", 1.2, 200 * ps, 0.999 * ps), ngspice, study_supplies(), bounds);
  EXPECT_TRUE(inside.misses.empty());
  EXPECT_NEAR(inside.worst_difference, 0.999 * ps, 1e-16);

  const ArcComparison outside = compare_arc(linear_arc("solver", 1.2, 200 * ps, 1.001 * ps), ngspice, study_supplies(), bounds);
  EXPECT_EQ(outside.misses.size(), 22u);
  const ArcComparison below = compare_arc(linear_arc("solver", 1.2, 200 * ps, -1.001 * ps), ngspice, study_supplies(), bounds);
  EXPECT_EQ(below.misses.size(), 22u);
  EXPECT_NEAR(below.worst_difference, -1.001 * ps, 1e-16);
}

TEST(InversionGates, WorstDifferenceIsTheGreatestInEitherOrder) {
  auto shaped = [](const std::string& engine, double low_end, double high_end) {
    return invert_arc(engine, "uftex__inv_svt", "tt", "A->Y", "rise", study_supplies(), [=](double supply) {
      const double extra = supply < 0.91 ? low_end : (supply > 1.94 ? high_end : 0);
      return ArcDelays{500 * ps, 400 * ps + extra};
    });
  };
  const ArcInversion reference = shaped("ngspice", 0, 0);
  EXPECT_DOUBLE_EQ(compare_arc(shaped("solver", 2 * ps, -3 * ps), reference, study_supplies()).worst_supply, 1.95);
  EXPECT_DOUBLE_EQ(compare_arc(shaped("solver", -3 * ps, 2 * ps), reference, study_supplies()).worst_supply, 0.90);
}

TEST(InversionGates, RootBoundJustInsideAndJustOutside) {
  Bounds bounds;
  bounds.difference = 1;
  bounds.root       = 0.010;
  const ArcInversion ngspice = linear_arc("ngspice", 1.20, 50 * ps);

  const ArcComparison inside = compare_arc(linear_arc("solver", 1.2095, 50 * ps), ngspice, study_supplies(), bounds);
  EXPECT_TRUE(inside.misses.empty());
  ASSERT_EQ(inside.root_errors.size(), 1u);
  EXPECT_NEAR(inside.root_errors[0], 0.0095, 2e-5);

  const ArcComparison outside = compare_arc(linear_arc("solver", 1.2105, 50 * ps), ngspice, study_supplies(), bounds);
  ASSERT_EQ(outside.misses.size(), 1u);
  EXPECT_NE(outside.misses[0].find("mV against the bound of 10.0 mV"), std::string::npos) << outside.misses[0];

  const ArcComparison early = compare_arc(linear_arc("solver", 1.1895, 50 * ps), ngspice, study_supplies(), bounds);
  EXPECT_EQ(early.misses.size(), 1u);
}

// The bound of the project: 5 mV, judged in both senses
TEST(InversionGates, DefaultRootBoundJustInsideAndJustOutside) {
  Bounds bounds;
  bounds.difference = 1;
  EXPECT_DOUBLE_EQ(bounds.root, 0.005);
  const ArcInversion ngspice = linear_arc("ngspice", 1.20, 50 * ps);

  EXPECT_TRUE(compare_arc(linear_arc("solver", 1.2048, 50 * ps), ngspice, study_supplies(), bounds).misses.empty());
  EXPECT_TRUE(compare_arc(linear_arc("solver", 1.1952, 50 * ps), ngspice, study_supplies(), bounds).misses.empty());

  const ArcComparison late = compare_arc(linear_arc("solver", 1.2052, 50 * ps), ngspice, study_supplies(), bounds);
  ASSERT_EQ(late.misses.size(), 1u);
  EXPECT_NE(late.misses[0].find("mV against the bound of 5.0 mV"), std::string::npos) << late.misses[0];
  EXPECT_EQ(compare_arc(linear_arc("solver", 1.1948, 50 * ps), ngspice, study_supplies(), bounds).misses.size(), 1u);
}

TEST(InversionGates, ShallowRootIsListedNotJudged) {
  Bounds bounds;
  bounds.difference = 1;
  bounds.root       = 0.010;
  const ArcComparison shallow =
      compare_arc(linear_arc("solver", 1.30, 9.9 * ps), linear_arc("ngspice", 1.20, 9.9 * ps), study_supplies(), bounds);
  EXPECT_TRUE(shallow.misses.empty());
  ASSERT_EQ(shallow.shallow.size(), 1u);
  EXPECT_NE(shallow.shallow[0].find("+9.9 ps/V"), std::string::npos) << shallow.shallow[0];

  const ArcComparison steep =
      compare_arc(linear_arc("solver", 1.30, 10.1 * ps), linear_arc("ngspice", 1.20, 10.1 * ps), study_supplies(), bounds);
  EXPECT_EQ(steep.misses.size(), 1u);
  EXPECT_TRUE(steep.shallow.empty());
}

// ----------------------------------------------------------------------------
//  Result files
// ----------------------------------------------------------------------------
TEST(InversionFiles, CsvRoundTrip) {
  Scratch                         scratch;
  const std::vector<ArcInversion> arcs{linear_arc("solver", 1.2123, 20 * ps), linear_arc("ngspice", 1.3456, 30 * ps)};
  const auto                      read = uftex::solver::read_inversion_csv(
      scratch.file("result.csv", uftex::solver::inversion_csv(arcs)));
  ASSERT_EQ(read.size(), 2u);
  for (std::size_t k = 0; k < 2; ++k) {
    EXPECT_EQ(read[k].engine, arcs[k].engine);
    EXPECT_EQ(read[k].delays.size(), 22u + 12u);
    EXPECT_EQ(read[k].search.supplies, arcs[k].search.supplies);
    ASSERT_EQ(read[k].search.roots.size(), 1u);
    EXPECT_NEAR(read[k].search.roots[0].supply, arcs[k].search.roots[0].supply, 1e-9);
    EXPECT_NEAR(read[k].search.roots[0].slope, arcs[k].search.roots[0].slope, 1e-20);
    for (std::size_t s = 0; s < 22; ++s) EXPECT_NEAR(read[k].search.values[s], arcs[k].search.values[s], 1e-20);
  }
}

TEST(InversionFiles, GarbledOrMissingResultThrows) {
  Scratch           scratch;
  const std::string good = uftex::solver::inversion_csv({linear_arc("solver", 1.2, 20 * ps)});
  EXPECT_THROW(uftex::solver::read_inversion_csv(scratch.file("none.csv", "")), InversionError);
  EXPECT_THROW(uftex::solver::read_inversion_csv(scratch.file("nofile/x.csv", good)), InversionError);

  std::string bad_number = good;
  bad_number.replace(bad_number.find(",scan,0.9,") + 10, 3, "1.x");
  EXPECT_THROW(uftex::solver::read_inversion_csv(scratch.file("number.csv", bad_number)), InversionError);

  std::string short_row = good;
  short_row.replace(short_row.find(",,,\n"), 4, ",,\n");
  EXPECT_THROW(uftex::solver::read_inversion_csv(scratch.file("short.csv", short_row)), InversionError);

  std::string bad_kind = good;
  bad_kind.replace(bad_kind.find(",scan,"), 6, ",scam,");
  EXPECT_THROW(uftex::solver::read_inversion_csv(scratch.file("kind.csv", bad_kind)), InversionError);

  EXPECT_THROW(uftex::solver::read_inversion_csv(scratch.file("header.csv", "engine,cell\n")), InversionError);
}

TEST(InversionReport, NamesTheMissAndEveryArc) {
  const std::vector<ArcInversion> arcs{linear_arc("solver", 1.2, 20 * ps), linear_arc("ngspice", 2.5, 20 * ps)};
  const auto comparisons = compare_all(arcs, study_supplies(), {"uftex__inv_svt"});
  const std::string text = uftex::solver::write_inversion_report(arcs, comparisons, study_supplies(), "test");
  EXPECT_NE(text.find("| uftex__inv_svt | A->Y | fall | 1.2000 | none |"), std::string::npos) << text;
  EXPECT_NE(text.find("so the step fails"), std::string::npos);
  EXPECT_NE(text.find("- uftex__inv_svt (tt): no arc inverts; none in 0.90 V to 1.95 V on A->Y fall."),
            std::string::npos)
      << text;
}

// A miss stops the report; a diff run writes it down, flags the arc's figure and goes on
TEST(InversionReport, MissStopsMakeAndIsFlaggedInADiffRun) {
  Scratch           scratch;
  const auto        config = uftex::config::load(UFTEX_SOURCE_DIR "/config/ci.toml");
  const std::string input  = scratch.file(
      "results.csv", uftex::solver::inversion_csv({linear_arc("solver", 1.2, 20 * ps), linear_arc("ngspice", 2.5, 20 * ps)}));
  EXPECT_THROW(uftex::solver::run_inversion_report(config, {input}, scratch.path("inversion"), scratch.path("reports"),
                                                   "test"),
               InversionError);
  EXPECT_NE(scratch.read("inversion/checks.txt").find("uftex__inv_svt"), std::string::npos);

  EXPECT_NO_THROW(uftex::solver::run_inversion_report(config, {input}, scratch.path("inversion"),
                                                      scratch.path("reports"), "test", true));
  const std::string figures = scratch.read("inversion/comparison.figures.csv");
  EXPECT_NE(figures.find("inversion/uftex__inv_svt/A->Y/fall/worst_difference,tt,"), std::string::npos) << figures;
  EXPECT_NE(figures.find(",yes,test\n"), std::string::npos) << figures;
  EXPECT_FALSE(scratch.read("inversion/checks.txt").empty());
}
