// ============================================================================
//  test_kit_netlist.cpp  Kit cell netlist reader and flavour mapping
// ============================================================================
#include "kit/netlist.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <array>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using uftex::kit::KitCell;
using uftex::kit::KitDevice;
using uftex::kit::KitError;
using uftex::kit::KitFlavour;
using uftex::kit::kit_cell_text;
using uftex::kit::kit_flavours;
using uftex::kit::kit_spice_path;
using uftex::kit::pdk_root;
using uftex::kit::read_kit_cell;
using uftex::kit::spice_number;
using uftex::kit::write_kit_cell;

namespace {

const char* const nfet     = "sky130_fd_pr__nfet_01v8";
const char* const pfet_hvt = "sky130_fd_pr__pfet_01v8_hvt";

struct ExpectedDevice {
  const char*                name;
  std::array<const char*, 4> nodes;
  const char*                model;
  double                     width;
};

struct ExpectedCell {
  const char*                 name;
  std::vector<std::string>    ports;
  std::vector<ExpectedDevice> devices;
};

// Records of the installed sky130_fd_sc_hd SPICE, read line by line; every l is 150000u
const std::vector<ExpectedCell>& kit_cells() {
  static const std::vector<ExpectedCell> cells = {
  {"sky130_fd_sc_hd__inv_2",
   {"A", "VGND", "VNB", "VPB", "VPWR", "Y"},
   {
    {"X0", {"Y", "A", "VGND", "VNB"}, nfet, 0.65},
    {"X1", {"VPWR", "A", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X2", {"VGND", "A", "Y", "VNB"}, nfet, 0.65},
    {"X3", {"Y", "A", "VPWR", "VPB"}, pfet_hvt, 1.00},
   }},
  {"sky130_fd_sc_hd__nand3_1",
   {"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"},
   {
    {"X0", {"VPWR", "A", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X1", {"a_109_47#", "B", "a_193_47#", "VNB"}, nfet, 0.65},
    {"X2", {"VGND", "C", "a_109_47#", "VNB"}, nfet, 0.65},
    {"X3", {"a_193_47#", "A", "Y", "VNB"}, nfet, 0.65},
    {"X4", {"VPWR", "C", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X5", {"Y", "B", "VPWR", "VPB"}, pfet_hvt, 1.00},
   }},
  {"sky130_fd_sc_hd__nor2_4",
   {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"},
   {
    {"X0", {"a_27_297#", "B", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X1", {"Y", "A", "VGND", "VNB"}, nfet, 0.65},
    {"X2", {"VPWR", "A", "a_27_297#", "VPB"}, pfet_hvt, 1.00},
    {"X3", {"VPWR", "A", "a_27_297#", "VPB"}, pfet_hvt, 1.00},
    {"X4", {"Y", "B", "a_27_297#", "VPB"}, pfet_hvt, 1.00},
    {"X5", {"VGND", "A", "Y", "VNB"}, nfet, 0.65},
    {"X6", {"a_27_297#", "A", "VPWR", "VPB"}, pfet_hvt, 1.00},
    {"X7", {"a_27_297#", "A", "VPWR", "VPB"}, pfet_hvt, 1.00},
    {"X8", {"VGND", "A", "Y", "VNB"}, nfet, 0.65},
    {"X9", {"Y", "B", "VGND", "VNB"}, nfet, 0.65},
    {"X10", {"a_27_297#", "B", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X11", {"Y", "A", "VGND", "VNB"}, nfet, 0.65},
    {"X12", {"Y", "B", "VGND", "VNB"}, nfet, 0.65},
    {"X13", {"Y", "B", "a_27_297#", "VPB"}, pfet_hvt, 1.00},
    {"X14", {"VGND", "B", "Y", "VNB"}, nfet, 0.65},
    {"X15", {"VGND", "B", "Y", "VNB"}, nfet, 0.65},
   }},
  {"sky130_fd_sc_hd__a21oi_1",
   {"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"},
   {
    {"X0", {"a_199_47#", "A2", "VGND", "VNB"}, nfet, 0.65},
    {"X1", {"a_113_297#", "A1", "VPWR", "VPB"}, pfet_hvt, 1.00},
    {"X2", {"Y", "B1", "a_113_297#", "VPB"}, pfet_hvt, 1.00},
    {"X3", {"VGND", "B1", "Y", "VNB"}, nfet, 0.65},
    {"X4", {"VPWR", "A2", "a_113_297#", "VPB"}, pfet_hvt, 1.00},
    {"X5", {"Y", "A1", "a_199_47#", "VNB"}, nfet, 0.65},
   }},
  {"sky130_fd_sc_hd__mux2i_1",
   {"A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"},
   {
    {"X0", {"a_283_205#", "S", "VPWR", "VPB"}, pfet_hvt, 1.00},
    {"X1", {"VPWR", "S", "a_27_297#", "VPB"}, pfet_hvt, 1.00},
    {"X2", {"a_27_297#", "A0", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X3", {"VGND", "S", "a_193_47#", "VNB"}, nfet, 0.65},
    {"X4", {"a_204_297#", "a_283_205#", "VPWR", "VPB"}, pfet_hvt, 1.00},
    {"X5", {"a_27_47#", "a_283_205#", "VGND", "VNB"}, nfet, 0.65},
    {"X6", {"a_283_205#", "S", "VGND", "VNB"}, nfet, 0.65},
    {"X7", {"Y", "A1", "a_204_297#", "VPB"}, pfet_hvt, 1.00},
    {"X8", {"Y", "A1", "a_193_47#", "VNB"}, nfet, 0.65},
    {"X9", {"a_27_47#", "A0", "Y", "VNB"}, nfet, 0.65},
   }},
  {"sky130_fd_sc_hd__clkinv_8",
   {"A", "VGND", "VNB", "VPB", "VPWR", "Y"},
   {
    {"X0", {"Y", "A", "VPWR", "VPB"}, pfet_hvt, 1.00},
    {"X1", {"VGND", "A", "Y", "VNB"}, nfet, 0.42},
    {"X2", {"Y", "A", "VGND", "VNB"}, nfet, 0.42},
    {"X3", {"Y", "A", "VPWR", "VPB"}, pfet_hvt, 1.00},
    {"X4", {"VGND", "A", "Y", "VNB"}, nfet, 0.42},
    {"X5", {"Y", "A", "VGND", "VNB"}, nfet, 0.42},
    {"X6", {"Y", "A", "VPWR", "VPB"}, pfet_hvt, 1.00},
    {"X7", {"Y", "A", "VGND", "VNB"}, nfet, 0.42},
    {"X8", {"Y", "A", "VPWR", "VPB"}, pfet_hvt, 1.00},
    {"X9", {"VGND", "A", "Y", "VNB"}, nfet, 0.42},
    {"X10", {"VPWR", "A", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X11", {"VPWR", "A", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X12", {"VPWR", "A", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X13", {"VPWR", "A", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X14", {"VPWR", "A", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X15", {"VPWR", "A", "Y", "VPB"}, pfet_hvt, 1.00},
    {"X16", {"Y", "A", "VPWR", "VPB"}, pfet_hvt, 1.00},
    {"X17", {"VGND", "A", "Y", "VNB"}, nfet, 0.42},
    {"X18", {"Y", "A", "VGND", "VNB"}, nfet, 0.42},
    {"X19", {"Y", "A", "VPWR", "VPB"}, pfet_hvt, 1.00},
   }},
  };
  return cells;
}

std::string kit_file() { return kit_spice_path(pdk_root()); }

std::string case_file(const std::string& name) {
  return std::string(UFTEX_SOURCE_DIR) + "/tests/cases/kit/" + name;
}

// Reads the cell, expects a KitError and returns its message
std::string failure(const std::string& path, const std::string& cell) {
  try {
    read_kit_cell(path, cell);
  } catch (const KitError& error) {
    return error.what();
  }
  ADD_FAILURE() << cell << " in " << path << " was read without an error";
  return "";
}

void expect_mentions(const std::string& message, std::initializer_list<std::string> parts) {
  for (const std::string& part : parts)
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
}

void expect_device(const KitDevice& device, const ExpectedDevice& expected) {
  EXPECT_EQ(device.name, expected.name);
  for (int k = 0; k < 4; ++k) EXPECT_EQ(device.nodes[k], expected.nodes[k]) << device.name << " node " << k;
  EXPECT_EQ(device.model, expected.model) << device.name;
  EXPECT_NEAR(device.width, expected.width, 1e-12) << device.name;
  EXPECT_NEAR(device.length, 0.15, 1e-12) << device.name;
}

class KitFiles : public ::testing::Test {
 protected:
  void SetUp() override {
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    root_ = fs::temp_directory_path() / ("uftex_kit_" + std::string(test->name()) + "_" + std::to_string(::getpid()));
    fs::remove_all(root_);
    fs::create_directories(root_);
  }
  void TearDown() override { fs::remove_all(root_); }

  fs::path root_;
};

}  // namespace

// ----------------------------------------------------------------------------
//  Installed kit cells
// ----------------------------------------------------------------------------
TEST(KitNetlist, SixCellsPortsDevicesAndModels) {
  for (const ExpectedCell& expected : kit_cells()) {
    SCOPED_TRACE(expected.name);
    const KitCell cell = read_kit_cell(kit_file(), expected.name);
    EXPECT_EQ(cell.name, expected.name);
    EXPECT_EQ(cell.path, kit_file());
    EXPECT_GT(cell.line, 0);
    EXPECT_EQ(cell.ports, expected.ports);
    ASSERT_EQ(cell.devices.size(), expected.devices.size());
    for (std::size_t k = 0; k < expected.devices.size(); ++k) expect_device(cell.devices[k], expected.devices[k]);
  }
}

TEST(KitNetlist, DeviceCounts) {
  const std::pair<const char*, std::size_t> counts[] = {
      {"sky130_fd_sc_hd__inv_2",    4}, {"sky130_fd_sc_hd__nand3_1", 6},  {"sky130_fd_sc_hd__nor2_4",   16},
      {"sky130_fd_sc_hd__a21oi_1",  6}, {"sky130_fd_sc_hd__mux2i_1", 10}, {"sky130_fd_sc_hd__clkinv_8", 20}};
  for (const auto& [name, count] : counts) EXPECT_EQ(read_kit_cell(kit_file(), name).devices.size(), count) << name;
}

TEST(KitNetlist, ParametersKeepTheKitText) {
  const KitCell cell = read_kit_cell(kit_file(), "sky130_fd_sc_hd__inv_2");
  ASSERT_EQ(cell.devices.size(), 4u);
  const KitDevice& pfet = cell.devices[1];
  ASSERT_EQ(pfet.parameters.size(), 2u);
  EXPECT_EQ(pfet.parameters[0].first, "w");
  EXPECT_EQ(pfet.parameters[0].second, "1e+06u");
  EXPECT_EQ(pfet.parameters[1].first, "l");
  EXPECT_EQ(pfet.parameter("l"), "150000u");
  EXPECT_THROW(pfet.parameter("nf"), KitError);
}

TEST(KitNetlist, CellNameIgnoresCase) {
  const KitCell cell = read_kit_cell(kit_file(), "SKY130_FD_SC_HD__NAND3_1");
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(cell.devices.size(), 6u);
}

TEST(KitNetlist, MissingCellFailsWithItsName) {
  expect_mentions(failure(kit_file(), "nokit__inv_2"), {kit_file(), "no .subckt nokit__inv_2"});
}

TEST(KitNetlist, MissingFileFails) {
  const std::string path = case_file("nokit.spice");
  expect_mentions(failure(path, "sky130_fd_sc_hd__inv_2"), {path, "cannot be read"});
  EXPECT_THROW(kit_spice_path(""), KitError);
}

// ----------------------------------------------------------------------------
//  Syntax
// ----------------------------------------------------------------------------
TEST(KitNetlist, ContinuationsCommentsAndCase) {
  const KitCell written = read_kit_cell(case_file("continued.spice"), "sky130_fd_sc_hd__inv_2");
  const KitCell kit     = read_kit_cell(kit_file(), "sky130_fd_sc_hd__inv_2");
  EXPECT_EQ(written.line, 5);
  EXPECT_EQ(written.ports, kit.ports);
  ASSERT_EQ(written.devices.size(), kit.devices.size());
  for (std::size_t k = 0; k < kit.devices.size(); ++k) {
    SCOPED_TRACE(kit.devices[k].name);
    EXPECT_EQ(written.devices[k].nodes, kit.devices[k].nodes);
    EXPECT_EQ(written.devices[k].model, kit.devices[k].model);
    EXPECT_NEAR(written.devices[k].width, kit.devices[k].width, 1e-12);
    EXPECT_NEAR(written.devices[k].length, kit.devices[k].length, 1e-12);
  }
  EXPECT_EQ(written.devices[0].line, 9);
  EXPECT_EQ(written.devices[1].name, "x1");
  EXPECT_EQ(written.devices[1].line, 11);
  EXPECT_EQ(written.devices[0].parameter("l"), "150000U");
}

TEST(KitNetlist, Numbers) {
  EXPECT_NEAR(spice_number("650000u"), 0.65, 1e-15);
  EXPECT_NEAR(spice_number("1e+06u"), 1.0, 1e-15);
  EXPECT_NEAR(spice_number("150000U"), 0.15, 1e-15);
  EXPECT_NEAR(spice_number("4.2meg"), 4.2e6, 1e-6);
  EXPECT_NEAR(spice_number("2MEG"), 2e6, 1e-6);
  EXPECT_NEAR(spice_number("3m"), 3e-3, 1e-18);
  EXPECT_NEAR(spice_number("-.5p"), -0.5e-12, 1e-27);
  EXPECT_DOUBLE_EQ(spice_number("0.15"), 0.15);
  for (const char* bad : {"", "u", ".", "e5", "1q", "0x10", "nan", "inf", "1.5.2", "1e", "--1", "1e999"})
    EXPECT_THROW(spice_number(bad), KitError) << "'" << bad << "'";
}

// ----------------------------------------------------------------------------
//  Garbled netlists
// ----------------------------------------------------------------------------
TEST(KitNetlist, GarbledDevicesFailWithFileLineAndCell) {
  const std::string path = case_file("garbled.spice");
  const struct {
    const char* cell;
    int         line;
    const char* reason;
  } cases[] = {
      {"garbled__three_nodes", 7,  "X1 has 3 nodes"},
      {"garbled__five_nodes",  11, "X0 has 5 nodes"},
      {"garbled__no_width",    15, "X0 has no w"},
      {"garbled__bad_suffix",  19, "unknown suffix 'q'"},
      {"garbled__resistor",    23, "unsupported line 'R0 ...'"},
      {"garbled__wrong_ends",  28, ".ends names another cell"},
      {"garbled__empty",       31, "has no devices"},
      {"garbled__twice_named", 35, "device x0 is given twice"},
      {"garbled__port_twice",  38, "port A is given twice"},
      {"garbled__defined_twice", 51, "defined again (first at line 47)"},
      {"garbled__unterminated",  55, "has no .ends before line 58"},
  };
  for (const auto& expected : cases) {
    SCOPED_TRACE(expected.cell);
    expect_mentions(failure(path, expected.cell),
                    {path + ":" + std::to_string(expected.line) + ": cell " + expected.cell, expected.reason});
  }
}

TEST(KitNetlist, NeighboursOfGarbledCellsStillRead) {
  const KitCell cell = read_kit_cell(case_file("garbled.spice"), "garbled__after");
  ASSERT_EQ(cell.devices.size(), 1u);
  EXPECT_EQ(cell.devices[0].line, 59);
}

TEST(KitNetlist, FileEndingInsideSubcktFails) {
  const std::string path = case_file("unterminated.spice");
  expect_mentions(failure(path, "garbled__at_end"),
                  {path + ":5: cell garbled__at_end", "no .ends before the end of the file"});
}

TEST(KitNetlist, OrphanContinuationFails) {
  const std::string path = case_file("orphan.spice");
  expect_mentions(failure(path, "garbled__orphan"), {path + ":4:", "continues nothing"});
}

// ----------------------------------------------------------------------------
//  Plain netlist of one cell
// ----------------------------------------------------------------------------
TEST(KitNetlist, CellText) {
  const KitCell cell = read_kit_cell(kit_file(), "sky130_fd_sc_hd__inv_2");
  std::ostringstream expected;
  expected << "* sky130_fd_sc_hd__inv_2 from " << kit_file() << " line " << cell.line << "\n"
           << ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n"
           << "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
           << "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
           << "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
           << "X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
           << ".ends sky130_fd_sc_hd__inv_2\n";
  EXPECT_EQ(kit_cell_text(cell), expected.str());
}

TEST_F(KitFiles, WrittenCellReadsBackAlone) {
  for (const ExpectedCell& expected : kit_cells()) {
    SCOPED_TRACE(expected.name);
    const KitCell     cell = read_kit_cell(kit_file(), expected.name);
    const std::string path = (root_ / (std::string(expected.name) + ".sp")).string();
    write_kit_cell(cell, path);
    EXPECT_FALSE(fs::exists(path + ".partial"));

    const KitCell copy = read_kit_cell(path, expected.name);
    EXPECT_EQ(copy.line, 2);
    EXPECT_EQ(copy.ports, cell.ports);
    ASSERT_EQ(copy.devices.size(), cell.devices.size());
    for (std::size_t k = 0; k < cell.devices.size(); ++k) {
      expect_device(copy.devices[k], expected.devices[k]);
      EXPECT_EQ(copy.devices[k].parameters, cell.devices[k].parameters);
    }

    // the subckt alone, nothing of the neighbouring cells
    std::ifstream file(path);
    int           subckts = 0;
    for (std::string line; std::getline(file, line);) subckts += line.rfind(".subckt", 0) == 0;
    EXPECT_EQ(subckts, 1);
  }
}

TEST_F(KitFiles, UnwritableCellFails) {
  const KitCell cell = read_kit_cell(kit_file(), "sky130_fd_sc_hd__inv_2");
  EXPECT_THROW(write_kit_cell(cell, (root_ / "missing" / "inv_2.sp").string()), KitError);
}

// ----------------------------------------------------------------------------
//  Flavours
// ----------------------------------------------------------------------------
TEST(KitFlavours, SixCellsUseNfetWithPfetHvt) {
  for (const ExpectedCell& expected : kit_cells()) {
    SCOPED_TRACE(expected.name);
    int n_count = 0, p_count = 0;
    for (const ExpectedDevice& device : expected.devices) (std::string(device.model) == nfet ? n_count : p_count) += 1;

    const std::vector<KitFlavour> flavours = kit_flavours(read_kit_cell(kit_file(), expected.name));
    ASSERT_EQ(flavours.size(), 2u);
    for (const KitFlavour& flavour : flavours) {
      if (flavour.p_channel) {
        EXPECT_EQ(flavour.model, pfet_hvt);
        EXPECT_EQ(flavour.device, "pfet_01v8_hvt");
        EXPECT_EQ(flavour.count, p_count);
      } else {
        EXPECT_EQ(flavour.model, nfet);
        EXPECT_EQ(flavour.device, "nfet_01v8");
        EXPECT_EQ(flavour.count, n_count);
      }
    }
    EXPECT_EQ(flavours[0].model, expected.devices[0].model);
  }
}

TEST(KitFlavours, OtherModelFails) {
  const std::string path = case_file("garbled.spice");
  const KitCell     cell = read_kit_cell(path, "garbled__lvt_model");
  try {
    kit_flavours(cell);
    ADD_FAILURE() << "sky130_fd_pr__nfet_01v8_lvt was mapped";
  } catch (const KitError& error) {
    expect_mentions(error.what(), {path + ":43: cell garbled__lvt_model", "X0", "sky130_fd_pr__nfet_01v8_lvt"});
  }
}

// The kit's flip-flops hold special_nfet_01v8 devices, which the bench has no flavour for
TEST(KitFlavours, KitCellWithSpecialDevicesFails) {
  const KitCell cell = read_kit_cell(kit_file(), "sky130_fd_sc_hd__dfrtp_1");
  try {
    kit_flavours(cell);
    ADD_FAILURE() << "sky130_fd_sc_hd__dfrtp_1 was mapped";
  } catch (const KitError& error) {
    expect_mentions(error.what(), {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_pr__special_nfet_01v8"});
  }
}

TEST(KitFlavours, CellWithoutDevicesFails) {
  KitCell cell;
  cell.name = "garbled__empty";
  EXPECT_THROW(kit_flavours(cell), KitError);
}
