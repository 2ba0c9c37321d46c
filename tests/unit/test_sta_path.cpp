// ============================================================================
//  test_sta_path.cpp  OpenSTA report, path file and one table lookup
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

// report_checks of `uftex sta` on uftex__tt_025C_1v80 of the CI sample, svt family, with its
// longest path only (adder4_svt_025C.rpt) and with the first two paths (adder4_svt_025C_two.rpt)
TimedPath report() {
  const auto paths = parse_report(uftex::ngspice::read_text(case_file("adder4_svt_025C.rpt")), "adder4_svt_025C.rpt");
  if (paths.size() != 1) throw std::runtime_error("adder4_svt_025C.rpt holds more than one path");
  return paths.front();
}

std::vector<TimedPath> two_paths() {
  return parse_report(uftex::ngspice::read_text(case_file("adder4_svt_025C_two.rpt")), "adder4_svt_025C_two.rpt");
}

// Message of the StaError or PathError that `body` throws
template <typename Body>
std::string failure(Body body) {
  try {
    body();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  ADD_FAILURE() << "nothing thrown";
  return "";
}

std::string scratch(const std::string& name, const std::string& text) {
  const std::string path = ::testing::TempDir() + "uftex_sta_" + name;
  std::ofstream(path) << text;
  return path;
}

void expect_line(const std::string& message, const std::string& part) {
  EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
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

TEST(StaReport, RepeatedPathIsReadTwice) {
  const std::string text  = uftex::ngspice::read_text(case_file("adder4_svt_025C.rpt"));
  const auto        paths = parse_report(text + text, "two");
  ASSERT_EQ(paths.size(), 2u);
  EXPECT_EQ(paths[1].arcs.size(), paths[0].arcs.size());
  EXPECT_DOUBLE_EQ(paths[1].delay(), paths[0].delay());
}

TEST(StaReport, CutReportFails) {
  const std::string text = uftex::ngspice::read_text(case_file("adder4_svt_025C.rpt"));
  EXPECT_THROW(parse_report(text.substr(0, text.find("data arrival time")), "cut"), StaError);
}

TEST(StaReport, TwoPathsInOneReport) {
  const auto paths = two_paths();
  ASSERT_EQ(paths.size(), 2u);
  const TimedPath longest = report();
  EXPECT_EQ(paths[0].start, "b[0]");
  ASSERT_EQ(paths[0].arcs.size(), longest.arcs.size());
  EXPECT_DOUBLE_EQ(paths[0].delay(), longest.delay());

  const TimedPath& second = paths[1];
  EXPECT_EQ(second.start, "a[0]");
  EXPECT_EQ(second.end, "s[3]");
  ASSERT_EQ(second.arcs.size(), 12u);
  EXPECT_EQ(second.arcs[0].to_net, "a[0]");
  EXPECT_EQ(second.arcs[1].instance, "_31_");
  EXPECT_EQ(second.arcs[1].from_pin, "A");
  EXPECT_DOUBLE_EQ(second.arcs[1].arc_delay, 0.074932);
  EXPECT_DOUBLE_EQ(second.delay(), 0.692967);
}

TEST(StaReport, GarbledSecondPathFailsWithItsLine) {
  // Line 74 is the output row of _31_ in the second path, line 76 the input row of _32_
  const std::string text = uftex::ngspice::read_text(case_file("adder4_svt_025C_two.rpt"));
  expect_line(failure([&] { parse_report(replaced(text, "0.074932    0.074932 ^", "0.0749E2x   0.074932 ^"), "two"); }),
              "two:74:");
  expect_line(failure([&] {
                parse_report(replaced(text, "                      0.062771    0.000000    0.074932 ^ _32_/A",
                                      "                      0.062771    0.000000    0.074932 ^ _32_/A extra"),
                             "two");
              }),
              "two:76:");
}

TEST(StaReport, PathWithoutArrivalBeforeTheNextFails) {
  const std::string text  = uftex::ngspice::read_text(case_file("adder4_svt_025C_two.rpt"));
  const std::size_t first = text.find("data arrival time");
  const std::string cut   = text.substr(0, text.rfind('\n', first) + 1) + text.substr(text.find("Startpoint: a[0]"));
  expect_line(failure([&] { parse_report(cut, "cut"); }), "has no data arrival time");
  const std::size_t second     = text.find("data arrival time", text.find("Startpoint: a[0]"));
  const std::string second_cut = text.substr(0, text.rfind('\n', second) + 1);
  expect_line(failure([&] { parse_report(second_cut, "cut"); }), "cut:61: path 2 has no data arrival time");
}

// ----------------------------------------------------------------------------
//  Complete report
// ----------------------------------------------------------------------------
namespace {

std::vector<TimedPath> ends(const std::vector<std::string>& names) {
  std::vector<TimedPath> paths;
  for (const std::string& name : names) paths.push_back({"a[0]", name, {}});
  return paths;
}

}  // namespace

TEST(StaComplete, CountsBelowTheLimitsPass) {
  EXPECT_NO_THROW(check_complete(ends({"s[0]", "s[1]", "s[1]"}), 4, 3));
}

TEST(StaComplete, GroupLimitReachedFails) {
  EXPECT_THROW(check_complete(ends({"s[0]", "s[1]", "s[2]", "s[3]"}), 4, 3), StaError);
}

TEST(StaComplete, EndpointLimitReachedFails) {
  expect_line(failure([] { check_complete(ends({"s[1]", "s[0]", "s[1]", "s[1]"}), 10, 3); }), "to s[1]");
  expect_line(failure([] { check_complete(ends({"s[0]", "s[1]", "s[1]", "s[1]"}), 10, 3); }), "to s[1]");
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

TEST(StaReport, SamePathsInAnotherOrderPass) {
  const auto written = two_paths();
  auto       annotated = written;
  std::swap(annotated[0], annotated[1]);
  annotated[1].arcs[4].arc_delay += 0.9e-6;
  EXPECT_NO_THROW(compare_reports(written, annotated, 1e-6));
  EXPECT_NO_THROW(compare_reports(annotated, written, 1e-6));
}

TEST(StaReport, MissingOrChangedPathFails) {
  const auto written = two_paths();
  auto       annotated = written;
  annotated.pop_back();
  EXPECT_THROW(compare_reports(written, annotated, 1e-6), StaError);
  EXPECT_THROW(compare_reports(annotated, written, 1e-6), StaError);

  annotated = written;
  annotated[1].arcs[1].from_pin = "B";
  expect_line(failure([&] { compare_reports(written, annotated, 1e-6); }), "path 2 (a[0] to s[3]) is missing");

  annotated = written;
  annotated[1] = annotated[0];
  EXPECT_THROW(compare_reports(written, annotated, 1e-6), StaError);

  annotated = written;
  annotated[1].arcs[4].arc_delay += 1.1e-6;
  EXPECT_THROW(compare_reports(written, annotated, 1e-6), StaError);
  EXPECT_THROW(compare_reports(annotated, written, 1e-6), StaError);
}

// ----------------------------------------------------------------------------
//  Path file
// ----------------------------------------------------------------------------
using uftex::paths::PathError;
using uftex::paths::read_paths;
using uftex::paths::write_paths;

TEST(StaPathFile, WritesWhatTheCommandWrote) {
  // Both files are the head of path.csv of `uftex sta` on the same library and family
  EXPECT_EQ(write_paths("svt", "uftex__tt_025C_1v80", {file_path(report())}),
            uftex::ngspice::read_text(case_file("path_svt_025C.csv")));
  std::vector<uftex::paths::TimedPath> rows;
  for (const TimedPath& path : two_paths()) rows.push_back(file_path(path));
  EXPECT_EQ(write_paths("svt", "uftex__tt_025C_1v80", rows),
            uftex::ngspice::read_text(case_file("path_svt_025C_two.csv")));
}

TEST(StaPathFile, ReadsTheGoodFile) {
  const auto      file        = read_paths(case_file("path_svt_025C.csv"));
  const TimedPath from_report = report();
  EXPECT_EQ(file.family, "svt");
  EXPECT_EQ(file.library, "uftex__tt_025C_1v80");
  ASSERT_EQ(file.paths.size(), 1u);
  const auto& path = file.paths[0];
  EXPECT_EQ(path.start(), "b[0]");
  EXPECT_EQ(path.end(), "s[3]");
  ASSERT_EQ(path.rows.size(), from_report.arcs.size());
  for (std::size_t i = 0; i < path.rows.size(); ++i) {
    EXPECT_EQ(path.rows[i].instance, from_report.arcs[i].instance);
    EXPECT_EQ(path.rows[i].from_net, from_report.arcs[i].from_net);
    EXPECT_EQ(path.rows[i].rises, from_report.arcs[i].edge == "rise");
    EXPECT_DOUBLE_EQ(path.rows[i].arrival, from_report.arcs[i].arrival);
  }
}

TEST(StaPathFile, SeveralPathsRoundTrip) {
  // The report's order is kept in the file; the reader returns the longest first
  auto paths = two_paths();
  std::swap(paths[0], paths[1]);
  std::vector<uftex::paths::TimedPath> rows;
  for (const TimedPath& path : paths) rows.push_back(file_path(path));
  const std::string text = write_paths("lvt", "uftex__tt_125C_1v80", rows);
  EXPECT_LT(text.find("\n0,-,-,-,a[0]"), text.find("\n0,-,-,-,b[0]"));

  const auto file = read_paths(scratch("round_trip.csv", text));
  EXPECT_EQ(file.family, "lvt");
  EXPECT_EQ(file.library, "uftex__tt_125C_1v80");
  ASSERT_EQ(file.paths.size(), 2u);
  for (std::size_t p = 0; p < 2; ++p) {
    const auto&      read   = file.paths[p];
    const TimedPath& source = paths[1 - p];
    EXPECT_EQ(read.start(), source.start);
    EXPECT_EQ(read.end(), source.end);
    ASSERT_EQ(read.rows.size(), source.arcs.size());
    for (std::size_t i = 0; i < read.rows.size(); ++i) {
      const auto&    row = read.rows[i];
      const PathArc& arc = source.arcs[i];
      EXPECT_EQ(row.order, static_cast<int>(i));
      EXPECT_EQ(row.instance + row.cell + row.from_pin + row.to_pin + row.from_net + row.to_net,
                arc.instance + arc.cell + arc.from_pin + arc.to_pin + arc.from_net + arc.to_net);
      EXPECT_EQ(row.rises, arc.edge == "rise");
      EXPECT_DOUBLE_EQ(row.arc_delay, arc.arc_delay);
      EXPECT_DOUBLE_EQ(row.arrival, arc.arrival);
      EXPECT_DOUBLE_EQ(row.slew, arc.slew);
    }
  }
  EXPECT_EQ(write_paths("lvt", "uftex__tt_125C_1v80", file.paths),
            write_paths("lvt", "uftex__tt_125C_1v80", {rows[1], rows[0]}));
}

TEST(StaPathFile, UnwritablePathFails) {
  auto rows = file_path(report());
  EXPECT_THROW(write_paths("svt", "uftex__tt_025C_1v80", {}), PathError);
  EXPECT_THROW(write_paths("svt", "", {rows}), PathError);
  auto comma = rows;
  comma.rows[3].to_net = "n,1";
  EXPECT_THROW(write_paths("svt", "uftex__tt_025C_1v80", {rows, comma}), PathError);
  auto port_only = rows;
  port_only.rows.resize(1);
  EXPECT_THROW(write_paths("svt", "uftex__tt_025C_1v80", {rows, port_only}), PathError);
}

TEST(StaPathFile, GarbledFileFailsWithItsLine) {
  expect_line(failure([] { read_paths(case_file("path_garbled.csv")); }), "path_garbled.csv:8");
  const std::string two = uftex::ngspice::read_text(case_file("path_svt_025C_two.csv"));
  expect_line(failure([&] { read_paths(scratch("two.csv", replaced(two, "0.057900,0.320650", "0.057900,0.3206S0"))); }),
              "two.csv:20:");
}

TEST(StaPathFile, MissingFileFails) { EXPECT_THROW(read_paths(case_file("absent.csv")), PathError); }

TEST(StaPathFile, DefectsFail) {
  const std::string good = uftex::ngspice::read_text(case_file("path_svt_025C.csv"));
  const std::vector<std::pair<std::string, std::string>> defects = {
      {"no_comment", replaced(good, "# family=svt library=uftex__tt_025C_1v80\n", "")},
      {"no_family", replaced(good, "family=svt ", "")},
      {"header", replaced(good, "arc_delay_ns,arrival_ns", "delay_ns,arrival_ns")},
      {"short_row", replaced(good, ",0.057900,0.329924,0.056001", ",0.057900,0.329924")},
      {"order", replaced(good, "\n6,_41_", "\n7,_41_")},
      {"edge", replaced(good, "_05_,rise", "_05_,up")},
      {"broken_chain", replaced(good, "6,_41_,uftex__nand2_svt,A,Y,_05_", "6,_41_,uftex__nand2_svt,A,Y,_09_")},
      {"empty_field", replaced(good, "6,_41_,uftex__nand2_svt", "6,,uftex__nand2_svt")},
      {"no_arcs", good.substr(0, good.find("\n1,") + 1)},
  };
  for (const auto& [name, text] : defects)
    EXPECT_THROW(read_paths(scratch(name + ".csv", text)), PathError) << name;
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
