// ============================================================================
//  test_solver_netlist.cpp  Cell netlist reader of the solver
// ============================================================================
#include "solver/netlist.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using uftex::solver::CellNetlist;
using uftex::solver::NetlistError;
using uftex::solver::read_cell;

namespace {

std::vector<uftex::config::Device> devices() {
  return {{"nfet_01v8", "sky130_fd_pr__nfet_01v8", false, 0.65, 0.15, 1.8},
          {"nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", false, 0.65, 0.15, 1.8},
          {"pfet_01v8", "sky130_fd_pr__pfet_01v8", true, 1.00, 0.15, 1.8}};
}

std::string case_path(const std::string& cell) { return UFTEX_SOURCE_DIR "/tests/cases/cells/" + cell + ".sp"; }

// The message of the error that reading `cell` throws
std::string failure(const std::string& cell) {
  try {
    read_cell(case_path(cell), cell, devices());
  } catch (const NetlistError& error) {
    return error.what();
  }
  return "no error";
}

}  // namespace

// ----------------------------------------------------------------------------
//  Project cells
// ----------------------------------------------------------------------------
TEST(SolverNetlist, ReadsTheNor2) {
  const CellNetlist cell =
      read_cell(UFTEX_SOURCE_DIR "/cells/uftex__nor2_svt.sp", "uftex__nor2_svt", devices());
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "B"}));
  EXPECT_EQ(cell.output, "Y");
  ASSERT_EQ(cell.transistors.size(), 4u);

  const auto& pa = cell.transistors[2];
  EXPECT_EQ(pa.name, "XMPA");
  EXPECT_EQ(pa.nodes, (std::array<std::string, 4>{"Y", "A", "mid", "VPB"}));
  EXPECT_EQ(pa.device, "pfet_01v8");
  EXPECT_TRUE(pa.p_channel);
  EXPECT_EQ(pa.multiplier, 1);
  EXPECT_EQ(pa.line, 8);
  EXPECT_EQ(cell.transistors[0].device, "nfet_01v8");
  EXPECT_FALSE(cell.transistors[0].p_channel);
}

TEST(SolverNetlist, ContinuationCommentAndMultiplier) {
  const CellNetlist cell = read_cell(case_path("uftex__solver_nand2_m2"), "uftex__solver_nand2_m2", devices());
  ASSERT_EQ(cell.transistors.size(), 4u);
  EXPECT_EQ(cell.transistors[0].multiplier, 2);
  EXPECT_EQ(cell.transistors[0].line, 5);
  EXPECT_EQ(cell.transistors[1].multiplier, 2);
  EXPECT_EQ(cell.transistors[2].multiplier, 1);
  EXPECT_EQ(cell.transistors[1].nodes[0], "mid");
}

// ----------------------------------------------------------------------------
//  Failures name the file and line
// ----------------------------------------------------------------------------
TEST(SolverNetlist, UnknownModelFails) {
  const std::string message = failure("uftex__solver_unknown_model");
  EXPECT_NE(message.find("uftex__solver_unknown_model.sp:5:"), std::string::npos) << message;
  EXPECT_NE(message.find("unknown model sky130_fd_pr__nfet_01v8_xyz"), std::string::npos) << message;
}

TEST(SolverNetlist, MissingPortFails) {
  const std::string message = failure("uftex__solver_missing_port");
  EXPECT_NE(message.find("uftex__solver_missing_port.sp:6:"), std::string::npos) << message;
  EXPECT_NE(message.find("XMP has 3 ports"), std::string::npos) << message;
}

TEST(SolverNetlist, GarbledLineFails) {
  const std::string message = failure("uftex__solver_garbled");
  EXPECT_NE(message.find("uftex__solver_garbled.sp:5:"), std::string::npos) << message;
  EXPECT_NE(message.find("'0.1.5' is not a plain number"), std::string::npos) << message;
}

TEST(SolverNetlist, GeometryWithoutTableFails) {
  const std::string message = failure("uftex__solver_no_table");
  EXPECT_NE(message.find("uftex__solver_no_table.sp:6:"), std::string::npos) << message;
  EXPECT_NE(message.find("no table has sky130_fd_pr__pfet_01v8 w = 1.26"), std::string::npos) << message;
}

TEST(SolverNetlist, MissingSupplyPortFails) {
  const std::string message = failure("uftex__solver_no_ground");
  EXPECT_NE(message.find("uftex__solver_no_ground.sp:4:"), std::string::npos) << message;
  EXPECT_NE(message.find("no supply port VNB"), std::string::npos) << message;
}

TEST(SolverNetlist, MissingSubcircuitOrFileFails) {
  EXPECT_THROW(read_cell(case_path("uftex__solver_garbled"), "uftex__other", devices()), NetlistError);
  EXPECT_THROW(read_cell(case_path("uftex__absent"), "uftex__absent", devices()), NetlistError);
}

// The divider has resistors, which the solver does not take
TEST(SolverNetlist, OtherElementFails) {
  try {
    read_cell(case_path("uftex__divider"), "uftex__divider", devices());
    FAIL() << "no error";
  } catch (const NetlistError& error) {
    EXPECT_NE(std::string(error.what()).find("uftex__divider.sp:5: unsupported line 'RUP"), std::string::npos)
        << error.what();
  }
}
