// ============================================================================
//  test_sta_path.cpp  OpenSTA report, path file and one arc by hand
// ============================================================================
#include "liberty/lookup.hpp"
#include "ngspice/deck.hpp"
#include "sta/path.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

using namespace uftex::sta;

namespace {

std::string case_file(const std::string& name) { return std::string(UFTEX_SOURCE_DIR) + "/tests/cases/sta/" + name; }

// report_checks of `uftex sta` on uftex__tt_025C_1v80 of the CI sample, svt family
TimedPath report() {
  return parse_report(uftex::ngspice::read_text(case_file("adder4_svt_025C.rpt")), "adder4_svt_025C.rpt");
}

std::string scratch(const std::string& name, const std::string& text) {
  const std::string path = ::testing::TempDir() + "uftex_sta_" + name;
  std::ofstream(path) << text;
  return path;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("test text lacks " + from);
  return text.replace(at, from.size(), to);
}

}  // namespace

// ----------------------------------------------------------------------------
//  Report
// ----------------------------------------------------------------------------
TEST(StaReport, ReadsTheLongestPath) {
  const TimedPath path = report();
  EXPECT_EQ(path.start, "b[0]");
  EXPECT_EQ(path.end, "s[3]");
  ASSERT_EQ(path.arcs.size(), 12u);

  const PathArc& port = path.arcs[0];
  EXPECT_EQ(port.instance, "-");
  EXPECT_EQ(port.to_pin, "b[0]");
  EXPECT_EQ(port.to_net, "b[0]");
  EXPECT_EQ(port.edge, "fall");
  EXPECT_DOUBLE_EQ(port.slew, 0.1);

  const PathArc& first = path.arcs[1];
  EXPECT_EQ(first.instance, "_31_");
  EXPECT_EQ(first.cell, "uftex__nand2_svt");
  EXPECT_EQ(first.from_pin, "B");
  EXPECT_EQ(first.to_pin, "Y");
  EXPECT_EQ(first.from_net, "b[0]");
  EXPECT_EQ(first.to_net, "_00_");
  EXPECT_EQ(first.edge, "rise");
  EXPECT_DOUBLE_EQ(first.arc_delay, 0.084206);
  EXPECT_DOUBLE_EQ(first.slew, 0.062771);
  EXPECT_DOUBLE_EQ(first.load, 0.004250);

  const PathArc& last = path.arcs.back();
  EXPECT_EQ(last.instance, "_56_");
  EXPECT_EQ(last.from_pin, "B");
  EXPECT_EQ(last.to_net, "s[3]");
  EXPECT_DOUBLE_EQ(path.delay(), 0.702241);
}

TEST(StaReport, ArcDelaysAddUpToTheArrival) {
  const TimedPath path = report();
  double sum = 0;
  for (const PathArc& arc : path.arcs) sum += arc.arc_delay;
  EXPECT_NEAR(sum, path.delay(), 0.5e-6 * static_cast<double>(path.arcs.size()));
}

TEST(StaReport, EmptyOrPathlessReportFails) {
  EXPECT_THROW(parse_report("", "empty"), StaError);
  EXPECT_THROW(parse_report("No paths found.\n", "none"), StaError);
}

TEST(StaReport, GarbledNumberFails) {
  const std::string text = uftex::ngspice::read_text(case_file("adder4_svt_025C.rpt"));
  EXPECT_THROW(parse_report(replaced(text, "0.084206    0.084206 ^", "0.0842O6    0.084206 ^"), "garbled"), StaError);
}

TEST(StaReport, UnknownLineFails) {
  const std::string text = uftex::ngspice::read_text(case_file("adder4_svt_025C.rpt"));
  EXPECT_THROW(parse_report(replaced(text, "                                                         _01_ (net)\n",
                                     "                                                         _01_ (net)\n"
                                     "                                  0.001000    0.118934   wire delay\n"),
                            "unknown"),
               StaError);
}

TEST(StaReport, MissingNetLineFails) {
  const std::string text = uftex::ngspice::read_text(case_file("adder4_svt_025C.rpt"));
  EXPECT_THROW(parse_report(replaced(text, "                                                         _01_ (net)\n", ""),
                            "no net"),
               StaError);
}

TEST(StaReport, SecondPathFails) {
  const std::string text = uftex::ngspice::read_text(case_file("adder4_svt_025C.rpt"));
  EXPECT_THROW(parse_report(text + text, "two"), StaError);
}

TEST(StaReport, CutReportFails) {
  const std::string text = uftex::ngspice::read_text(case_file("adder4_svt_025C.rpt"));
  EXPECT_THROW(parse_report(text.substr(0, text.find("data arrival time")), "cut"), StaError);
}

// ----------------------------------------------------------------------------
//  SDF read-back comparison
// ----------------------------------------------------------------------------
TEST(StaReport, SamePathWithinOneStepPasses) {
  const TimedPath written = report();
  TimedPath       annotated = written;
  annotated.arcs[4].arc_delay += 0.9e-6;
  for (std::size_t i = 4; i < annotated.arcs.size(); ++i) annotated.arcs[i].arrival += 0.9e-6;
  EXPECT_NO_THROW(compare_paths(written, annotated, 1e-6));
  EXPECT_NO_THROW(compare_paths(annotated, written, 1e-6));
}

TEST(StaReport, DelayJustPastOneStepFails) {
  const TimedPath written = report();
  TimedPath       annotated = written;
  annotated.arcs[4].arc_delay += 1.1e-6;
  EXPECT_THROW(compare_paths(written, annotated, 1e-6), StaError);
  EXPECT_THROW(compare_paths(annotated, written, 1e-6), StaError);
}

TEST(StaReport, OtherPathFails) {
  const TimedPath written = report();
  TimedPath       annotated = written;
  annotated.arcs[3].from_pin = "B";
  EXPECT_THROW(compare_paths(written, annotated, 1e-6), StaError);
  annotated = written;
  annotated.arcs.pop_back();
  EXPECT_THROW(compare_paths(written, annotated, 1e-6), StaError);
}

// ----------------------------------------------------------------------------
//  Path file
// ----------------------------------------------------------------------------
TEST(StaPathFile, WritesWhatTheCommandWrote) {
  TimedPath path = report();
  path.family    = "svt";
  path.library   = "uftex__tt_025C_1v80";
  EXPECT_EQ(path_csv(path), uftex::ngspice::read_text(case_file("path_svt_025C.csv")));
}

TEST(StaPathFile, ReadsTheGoodFile) {
  const TimedPath path = read_path_csv(case_file("path_svt_025C.csv"));
  const TimedPath from_report = report();
  EXPECT_EQ(path.family, "svt");
  EXPECT_EQ(path.library, "uftex__tt_025C_1v80");
  EXPECT_EQ(path.start, "b[0]");
  EXPECT_EQ(path.end, "s[3]");
  ASSERT_EQ(path.arcs.size(), from_report.arcs.size());
  for (std::size_t i = 0; i < path.arcs.size(); ++i) {
    EXPECT_EQ(path.arcs[i].instance, from_report.arcs[i].instance);
    EXPECT_EQ(path.arcs[i].from_net, from_report.arcs[i].from_net);
    EXPECT_EQ(path.arcs[i].edge, from_report.arcs[i].edge);
    EXPECT_DOUBLE_EQ(path.arcs[i].arrival, from_report.arcs[i].arrival);
  }
}

TEST(StaPathFile, GarbledFileFailsWithItsLine) {
  try {
    read_path_csv(case_file("path_garbled.csv"));
    FAIL() << "garbled path file was read";
  } catch (const StaError& error) {
    EXPECT_NE(std::string(error.what()).find("path_garbled.csv:8"), std::string::npos) << error.what();
  }
}

TEST(StaPathFile, MissingFileFails) { EXPECT_THROW(read_path_csv(case_file("absent.csv")), StaError); }

TEST(StaPathFile, DefectsFail) {
  const std::string good = uftex::ngspice::read_text(case_file("path_svt_025C.csv"));
  const std::vector<std::pair<std::string, std::string>> defects = {
      {"no_comment", replaced(good, "# start=b[0] end=s[3] family=svt library=uftex__tt_025C_1v80\n", "")},
      {"no_family", replaced(good, " family=svt", "")},
      {"header", replaced(good, "arc_delay_ns,arrival_ns", "delay_ns,arrival_ns")},
      {"short_row", replaced(good, ",0.057900,0.329924,0.056001", ",0.057900,0.329924")},
      {"order", replaced(good, "\n6,_41_", "\n7,_41_")},
      {"edge", replaced(good, "_05_,rise", "_05_,up")},
      {"broken_chain", replaced(good, "6,_41_,uftex__nand2_svt,A,Y,_05_", "6,_41_,uftex__nand2_svt,A,Y,_09_")},
      {"empty_field", replaced(good, "6,_41_,uftex__nand2_svt", "6,,uftex__nand2_svt")},
      {"no_arcs", good.substr(0, good.find("\n1,") + 1)},
  };
  for (const auto& [name, text] : defects)
    EXPECT_THROW(read_path_csv(scratch(name + ".csv", text)), StaError) << name;
}

// ----------------------------------------------------------------------------
//  One arc against its Liberty table
// ----------------------------------------------------------------------------
// Arc _31_ B to Y (uftex__nand2_svt, Y rising) with its input at the port's 0.1 ns slew. The four
// cell_rise values (related_pin B) round the point in uftex__tt_025C_1v80 of the CI sample:
//
//                          load 0.0021325013   0.0044040167 pF
//   slew 0.0654687761 ns       0.0587200609   0.0716272951
//   slew 0.1224744870 ns       0.0783980073   0.0940174299
//
// The load is the rise_capacitance of uftex__inv_svt A and of uftex__nand2_svt B, which _00_
// drives: 0.0021426710 + 0.0021076951 = 0.0042503661 pF.
//   u     = (0.1 - 0.0654687761) / 0.0570057109                = 0.605750
//   v     = (0.0042503661 - 0.0021325013) / 0.0022715154       = 0.932358
//   low   = 0.0587200609 + 0.932358 * 0.0129072342             = 0.0707542
//   high  = 0.0783980073 + 0.932358 * 0.0156194226             = 0.0929609
//   delay = 0.0707542 + 0.605750 * (0.0929609 - 0.0707542)     = 0.0842059 ns
// OpenSTA prints 0.084206 ns, so the two agree within its last digit.
TEST(StaArcByHand, BilinearLookupOfCellRise) {
  const uftex::liberty::Table table{{0.0654687761, 0.1224744870},
                                    {0.0021325013, 0.0044040167},
                                    {{0.0587200609, 0.0716272951}, {0.0783980073, 0.0940174299}}};
  const double load = 0.0021426710 + 0.0021076951;

  const TimedPath path = report();
  const PathArc&  arc  = path.arcs[1];
  ASSERT_EQ(arc.instance, "_31_");
  ASSERT_EQ(arc.from_pin, "B");
  ASSERT_EQ(arc.edge, "rise");
  EXPECT_DOUBLE_EQ(path.arcs[0].slew, 0.1);
  EXPECT_NEAR(arc.load, load, 0.5e-6);

  const double lookup = uftex::liberty::bilinear(table, path.arcs[0].slew, load);
  EXPECT_NEAR(lookup, 0.0842059, 0.5e-7);
  EXPECT_NEAR(arc.arc_delay, lookup, 0.5e-6);
}
