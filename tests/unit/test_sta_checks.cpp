// ============================================================================
//  test_sta_checks.cpp  Tool logs, mapped netlist, constraints, child runs
// ============================================================================
#include "config/config.hpp"
#include "ngspice/deck.hpp"
#include "sta/checks.hpp"
#include "sta/flow.hpp"

#include <gtest/gtest.h>

#include <fstream>

using namespace uftex::sta;

namespace {

std::string case_file(const std::string& name) { return std::string(UFTEX_SOURCE_DIR) + "/tests/cases/sta/" + name; }

std::string scratch(const std::string& name, const std::string& text) {
  const std::string path = ::testing::TempDir() + "uftex_sta_" + name;
  std::ofstream(path) << text;
  return path;
}

const std::vector<std::string> svt_cells = {"uftex__inv_svt", "uftex__nand2_svt", "uftex__nor2_svt"};

std::string message_of(const std::string& netlist) {
  try {
    check_netlist(uftex::ngspice::read_text(case_file(netlist)), svt_cells, "adder4", "uftex__tt_025C_1v80");
  } catch (const StaError& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// ----------------------------------------------------------------------------
//  Logs
// ----------------------------------------------------------------------------
TEST(StaLog, CleanReportPasses) { EXPECT_NO_THROW(check_log(case_file("adder4_svt_025C.rpt"), "clean")); }

// OpenSTA's own warning for a set_load on a port that adder4 lacks; its exit status was 0
TEST(StaLog, WarningLineFails) {
  EXPECT_THROW(check_log(case_file("adder4_svt_025C_warning.rpt"), "warning"), StaError);
}

TEST(StaLog, EmptyLogFails) { EXPECT_THROW(check_log(case_file("empty.txt"), "empty"), StaError); }

TEST(StaLog, BlankLogFails) { EXPECT_THROW(check_log(scratch("blank.log", "\n  \n"), "blank"), StaError); }

TEST(StaLog, MissingLogFails) { EXPECT_THROW(check_log(case_file("absent.log"), "missing"), StaError); }

TEST(StaLog, ErrorLinesInAnyCaseFail) {
  EXPECT_THROW(check_log(scratch("error.log", "ok\nError: cannot read file x.lib.\n"), "error"), StaError);
  EXPECT_THROW(check_log(scratch("yosys.log", "ok\nERROR: ABC failed with status B\n"), "yosys"), StaError);
  EXPECT_THROW(check_log(scratch("indented.log", "ok\n   Warning: x\n"), "indented"), StaError);
  EXPECT_THROW(check_log(scratch("abc.log", "ok\nABC: Warning: The network is combinational.\n"), "abc"), StaError);
}

TEST(StaLog, OnlyTheWholeToleratedLineStands) {
  const std::string notice = "ABC: Warnings: genlib library reader cannot detect the buffer gate.";
  EXPECT_NO_THROW(check_log(scratch("notice.log", "ok\n" + notice + "\n"), "notice", {notice}));
  EXPECT_THROW(check_log(scratch("other.log", "ok\n" + notice + "\nABC: Warning: other\n"), "other", {notice}),
               StaError);
}

TEST(StaLog, WordsInsideALinePass) {
  EXPECT_NO_THROW(check_log(scratch("words.log", "No warnings and no error here.\n"), "words"));
}

// ----------------------------------------------------------------------------
//  Mapped netlist
// ----------------------------------------------------------------------------
TEST(StaNetlist, FamilyNetlistCounts) {
  const auto counts = check_netlist(uftex::ngspice::read_text(case_file("mapped_svt.v")), svt_cells, "adder4",
                                    "uftex__tt_025C_1v80");
  ASSERT_EQ(counts.size(), 3u);
  EXPECT_EQ(counts.at("uftex__inv_svt"), 8);
  EXPECT_EQ(counts.at("uftex__nand2_svt"), 12);
  EXPECT_EQ(counts.at("uftex__nor2_svt"), 16);
}

TEST(StaNetlist, WrongFamilyFails) {
  const std::string message = message_of("mapped_wrong_family.v");
  EXPECT_NE(message.find("uftex__nor2_lvt"), std::string::npos) << message;
  EXPECT_NE(message.find("adder4"), std::string::npos) << message;
  EXPECT_NE(message.find("uftex__tt_025C_1v80"), std::string::npos) << message;
}

TEST(StaNetlist, GenericGateFails) {
  const std::string message = message_of("mapped_generic.v");
  EXPECT_NE(message.find("$_AND_"), std::string::npos) << message;
  EXPECT_NE(message.find("generic"), std::string::npos) << message;
}

TEST(StaNetlist, LogicInAnAssignFails) {
  const std::string message = message_of("mapped_expression.v");
  EXPECT_NE(message.find("assign"), std::string::npos) << message;
}

TEST(StaNetlist, AliasesAndConstantsPass) {
  const std::string text = "module top(a, y, z);\n  input a;\n  output y;\n  output [1:0] z;\n"
                           "  uftex__inv_svt _1_ (.A(a), .Y(y));\n  assign z = { 1'b0, y };\nendmodule\n";
  EXPECT_NO_THROW(check_netlist(text, svt_cells, "top", "lib"));
}

TEST(StaNetlist, EmptyOrDoubleModuleFails) {
  EXPECT_THROW(check_netlist("module top(a);\n  input a;\nendmodule\n", svt_cells, "top", "lib"), StaError);
  EXPECT_THROW(check_netlist("", svt_cells, "top", "lib"), StaError);
  const std::string text = uftex::ngspice::read_text(case_file("mapped_svt.v"));
  EXPECT_THROW(check_netlist(text + text, svt_cells, "adder4", "lib"), StaError);
}

TEST(StaNetlist, BehaviourFails) {
  EXPECT_THROW(check_netlist("module top(a, y);\n  input a;\n  output reg y;\n  always @(*) y = a;\nendmodule\n",
                             svt_cells, "top", "lib"),
               StaError);
}

// ----------------------------------------------------------------------------
//  Constraint file
// ----------------------------------------------------------------------------
TEST(StaConstraints, CommittedFileIsAtTheReference) {
  const auto config    = uftex::config::load(UFTEX_SOURCE_DIR "/config/default.toml");
  const auto condition = read_condition(
      uftex::ngspice::read_text(UFTEX_SOURCE_DIR "/tests/cases/designs/adder4.sdc"), "adder4.sdc");
  EXPECT_EQ(condition.input_transition, config.reference_slew);
  EXPECT_EQ(condition.load, config.reference_load);
}

TEST(StaConstraints, MissingOrConflictingValuesFail) {
  EXPECT_THROW(read_condition("set_input_transition 0.1 [all_inputs]\n", "no load"), StaError);
  EXPECT_THROW(read_condition("set_load 0.005 [all_outputs]\n", "no transition"), StaError);
  EXPECT_THROW(read_condition("set_input_transition -rise 0.1 [all_inputs]\nset_load 0.005 [all_outputs]\n", "option"),
               StaError);
  EXPECT_THROW(read_condition("set_input_transition 0.1 [get_ports a]\nset_input_transition 0.2 [get_ports b]\n"
                              "set_load 0.005 [all_outputs]\n",
                              "two"),
               StaError);
}

// ----------------------------------------------------------------------------
//  Child processes
// ----------------------------------------------------------------------------
TEST(StaProgram, StatusAndBothStreamsReachTheLog) {
  const std::string log = ::testing::TempDir() + "uftex_sta_child.log";
  EXPECT_EQ(run_program({"/bin/sh", "-c", "pwd; echo to-error >&2; exit 3"}, "/", log), 3);
  EXPECT_EQ(uftex::ngspice::read_text(log), "/\nto-error\n");
}

TEST(StaProgram, MissingProgramSaysSo) {
  const std::string log = ::testing::TempDir() + "uftex_sta_missing.log";
  EXPECT_EQ(run_program({"uftex-no-such-program"}, ".", log), 127);
  EXPECT_THROW(check_log(log, "missing program"), StaError);
}
