// ============================================================================
//  test_kit_corner.cpp  Shipped kit corners
// ============================================================================
#include "config/config.hpp"
#include "kit/corner.hpp"
#include "kit/netlist.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

namespace fs = std::filesystem;
using uftex::kit::KitCorner;
using uftex::kit::KitError;
using uftex::kit::kit_corners;
using uftex::kit::kit_liberty_path;
using uftex::kit::parse_corner;
using uftex::kit::pdk_root;
using uftex::kit::shipped_corner;

namespace {

// Expects a KitError and returns its message
std::string failure(const std::string& root, const std::string& name) {
  try {
    shipped_corner(root, name);
  } catch (const KitError& error) {
    return error.what();
  }
  ADD_FAILURE() << name << " was taken as a shipped corner";
  return "";
}

}  // namespace

// ----------------------------------------------------------------------------
//  Names
// ----------------------------------------------------------------------------
TEST(KitCorner, SixCornersOfTheKitCells) {
  const struct {
    const char* name;
    const char* process;
    double      temperature;
    double      supply;
  } table[] = {
      {"tt_025C_1v80", "tt", 25,  1.80}, {"tt_100C_1v80", "tt", 100, 1.80}, {"ss_n40C_1v60", "ss", -40, 1.60},
      {"ss_100C_1v60", "ss", 100, 1.60}, {"ff_n40C_1v95", "ff", -40, 1.95}, {"ff_100C_1v95", "ff", 100, 1.95},
  };
  ASSERT_EQ(kit_corners().size(), std::size(table));
  for (std::size_t k = 0; k < std::size(table); ++k) {
    SCOPED_TRACE(table[k].name);
    EXPECT_EQ(kit_corners()[k], table[k].name);
    const KitCorner corner = shipped_corner(pdk_root(), table[k].name);
    EXPECT_EQ(corner.name, table[k].name);
    EXPECT_EQ(corner.process, table[k].process);
    EXPECT_DOUBLE_EQ(corner.temperature, table[k].temperature);
    EXPECT_DOUBLE_EQ(corner.supply, table[k].supply);
  }
}

TEST(KitCorner, NamesRoundTripThroughConfig) {
  for (const char* name : {"tt_025C_1v80", "ss_n40C_1v28", "ff_150C_1v95", "sf_000C_1v80", "fs_n05C_0v90"}) {
    const KitCorner corner = parse_corner(name);
    EXPECT_EQ(uftex::config::corner_name(corner.process, corner.temperature, corner.supply), name);
  }
  EXPECT_DOUBLE_EQ(parse_corner("fs_n05C_0v90").temperature, -5);
  EXPECT_DOUBLE_EQ(parse_corner("fs_n05C_0v90").supply, 0.9);
}

TEST(KitCorner, GarbledNamesFail) {
  for (const char* name : {"", "tt", "tt_025C", "tt_025C_1v80_x", "tt_25C_1v80", "tt_025_1v80", "tt_025C_1v8",
                           "tt_025C_180", "tt_025C_1.80", "tt_m40C_1v80", "tt_n040C_1v80", "tt_0250C_1v80",
                           "TT_025C_1v80", "tt_025c_1v80", "nokit_025C_1v80", "xx_025C_1v80", "tt_025C_1v80 "})
    EXPECT_THROW(parse_corner(name), KitError) << "'" << name << "'";
}

// ----------------------------------------------------------------------------
//  Shipped files
// ----------------------------------------------------------------------------
TEST(KitCorner, LibertyPath) {
  EXPECT_EQ(kit_liberty_path("/opt/pdk/", "ss_n40C_1v60"),
            "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib");
  EXPECT_THROW(kit_liberty_path("", "tt_025C_1v80"), KitError);
}

TEST(KitCorner, UnshippedCornerFails) {
  const std::string message = failure(pdk_root(), "tt_050C_1v80");
  EXPECT_NE(message.find("tt_050C_1v80 is not a kit-cell corner"), std::string::npos) << message;
  EXPECT_NE(failure(pdk_root(), "nokit_025C_1v80").find("nokit"), std::string::npos);
  EXPECT_NE(failure(pdk_root(), "sf_025C_1v80").find("sf_025C_1v80"), std::string::npos);
}

// The kit holds ff_100C_1v65, but the kit cells are run at the six corners only
TEST(KitCorner, ShippedCornerOutsideTheSixFails) {
  ASSERT_TRUE(fs::exists(kit_liberty_path(pdk_root(), "ff_100C_1v65")));
  EXPECT_NE(failure(pdk_root(), "ff_100C_1v65").find("not a kit-cell corner"), std::string::npos);
}

// A listed corner whose file is missing fails rather than taking the tt file
TEST(KitCorner, MissingLibertyFileFails) {
  const fs::path root = fs::temp_directory_path() / ("uftex_kit_corner_" + std::to_string(::getpid()));
  fs::remove_all(root);
  const fs::path lib = root / "sky130A/libs.ref/sky130_fd_sc_hd/lib";
  fs::create_directories(lib);
  std::ofstream(lib / "sky130_fd_sc_hd__tt_025C_1v80.lib") << "library (\"sky130_fd_sc_hd__tt_025C_1v80\") { }\n";
  fs::create_directories(lib / "sky130_fd_sc_hd__ss_100C_1v60.lib");

  EXPECT_EQ(shipped_corner(root.string(), "tt_025C_1v80").name, "tt_025C_1v80");
  const std::string missing = failure(root.string(), "ss_n40C_1v60");
  EXPECT_NE(missing.find("ships no Liberty file " + kit_liberty_path(root.string(), "ss_n40C_1v60")), std::string::npos)
      << missing;
  EXPECT_NE(failure(root.string(), "ss_100C_1v60").find("ships no Liberty file"), std::string::npos);
  fs::remove_all(root);
}
