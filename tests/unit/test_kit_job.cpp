// ============================================================================
//  test_kit_job.cpp  Kit-cell jobs, libraries and LEF areas
// ============================================================================
#include "char/job.hpp"
#include "char/misses.hpp"
#include "config/config.hpp"
#include "kit/corner.hpp"
#include "kit/lef.hpp"
#include "kit/netlist.hpp"
#include "liberty/writer.hpp"
#include "ngspice/deck.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>

namespace fs = std::filesystem;
using uftex::characterise::ArcError;
using uftex::characterise::JobPaths;
using uftex::characterise::KitJob;
using uftex::characterise::plan_kit_job;
using uftex::characterise::run_kit_cell;
using uftex::characterise::run_kit_library;
using uftex::config::Config;
using uftex::kit::KitError;
using uftex::kit::macro_area;

namespace {

std::string source(const std::string& relative) { return std::string(UFTEX_SOURCE_DIR) + "/" + relative; }

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Fresh folder of one test, removed at its end
class Scratch {
 public:
  Scratch() {
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    root_ = fs::temp_directory_path() / ("uftex_kit_job_" + std::string(test->name()) + "_" + std::to_string(::getpid()));
    fs::remove_all(root_);
    fs::create_directories(root_);
  }
  ~Scratch() { fs::remove_all(root_); }
  fs::path path(const std::string& relative) const { return root_ / relative; }

 private:
  fs::path root_;
};

// Expects a KitError from planning the job and returns its message
std::string plan_failure(const Config& config, const std::string& cell, const std::string& corner) {
  try {
    plan_kit_job(config, cell, corner);
  } catch (const KitError& error) {
    return error.what();
  }
  ADD_FAILURE() << cell << " at " << corner << " was planned";
  return "";
}

std::string area_failure(const std::string& macro) {
  try {
    macro_area(source("tests/cases/kit/macros.lef"), macro);
  } catch (const KitError& error) {
    return error.what();
  }
  ADD_FAILURE() << macro << " was given an area";
  return "";
}

// ----------------------------------------------------------------------------
//  Cell group of a one-input cell, as the characterise step writes it
// ----------------------------------------------------------------------------
uftex::liberty::Table table(double offset) {
  return {{0.01, 0.1}, {0.0005, 0.05}, {{offset + 0.02, offset + 0.3}, {offset + 0.05, offset + 0.35}}};
}

void write_cell_files(const fs::path& dir, const std::string& cell, double arc_ratio) {
  uftex::liberty::CellModel model;
  model.name    = cell;
  model.area    = 3.7536;
  model.leakage = {{"!A", 0.01}, {"A", 0.02}};
  model.inputs  = {{"A", 0.004, 0.0039, 0.0041}};
  uftex::liberty::OutputPin output;
  output.name            = "Y";
  output.function        = "(!A)";
  output.max_capacitance = 0.3;
  output.timing          = {{"A", "negative_unate", table(0), table(0.1), table(0.2), table(0.3)}};
  output.power           = {{"A", table(1), table(2)}};
  model.outputs          = {output};
  uftex::ngspice::write_text((dir / (cell + ".cell")).string(), uftex::liberty::write_cell(model, 1.5));
  uftex::ngspice::write_text((dir / (cell + ".arcs")).string(),
                             uftex::characterise::write_arc_errors({ArcError{"A->Y", arc_ratio}}));
}

}  // namespace

// ----------------------------------------------------------------------------
//  Conditions of a job
// ----------------------------------------------------------------------------
// The configuration's own supply and temperatures are moved off every corner, so a job that
// took them would be seen
TEST(KitJob, ConditionsComeFromTheCornerName) {
  Config config         = uftex::config::load(source("config/default.toml"));
  config.supply_nominal = 1.7;
  config.qualified      = {0};
  const struct {
    const char* corner;
    const char* process;
    double      temperature;
    double      supply;
  } table[] = {
      {"tt_025C_1v80", "tt", 25,  1.80}, {"tt_100C_1v80", "tt", 100, 1.80}, {"ss_n40C_1v60", "ss", -40, 1.60},
      {"ss_100C_1v60", "ss", 100, 1.60}, {"ff_n40C_1v95", "ff", -40, 1.95}, {"ff_100C_1v95", "ff", 100, 1.95},
  };
  ASSERT_EQ(config.kit_corners.size(), std::size(table));
  for (std::size_t k = 0; k < std::size(table); ++k) {
    SCOPED_TRACE(table[k].corner);
    EXPECT_EQ(config.kit_corners[k], table[k].corner);
    const KitJob job = plan_kit_job(config, "sky130_fd_sc_hd__nand3_1", table[k].corner);
    EXPECT_EQ(job.corner.process, table[k].process);
    EXPECT_DOUBLE_EQ(job.condition.temperature, table[k].temperature);
    EXPECT_DOUBLE_EQ(job.condition.supply, table[k].supply);
    EXPECT_EQ(fs::path(job.header_path).filename().string(), std::string("sky130_fd_sc_hd__") + table[k].corner + ".lib");
    EXPECT_EQ(job.cell.ports, (std::vector<std::string>{"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  }
}

TEST(KitJob, AreaIsTheLefMacroSize) {
  const Config config = uftex::config::load(source("config/default.toml"));
  EXPECT_NEAR(plan_kit_job(config, "sky130_fd_sc_hd__inv_2", "tt_025C_1v80").area, 1.38 * 2.72, 1e-9);
  EXPECT_NEAR(plan_kit_job(config, "sky130_fd_sc_hd__clkinv_8", "ff_100C_1v95").area, 5.98 * 2.72, 1e-9);
}

TEST(KitJob, ConfiguredCellsAndCorners) {
  const Config base = uftex::config::load(source("config/default.toml"));
  EXPECT_EQ(base.kit_cells,
            (std::vector<std::string>{"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nor2_4",
                                      "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2i_1",
                                      "sky130_fd_sc_hd__clkinv_8"}));
  EXPECT_EQ(base.kit_corners, uftex::kit::kit_corners());
  const Config sample = uftex::config::load(source("config/ci.toml"));
  EXPECT_EQ(sample.kit_cells, base.kit_cells);
  EXPECT_EQ(sample.kit_corners, std::vector<std::string>{"tt_025C_1v80"});
}

// ----------------------------------------------------------------------------
//  Refusals
// ----------------------------------------------------------------------------
TEST(KitJob, CellTheKitLacksFails) {
  const Config config = uftex::config::load(source("config/default.toml"));
  EXPECT_TRUE(holds(plan_failure(config, "nokit__inv_2", "tt_025C_1v80"), "nokit__inv_2"));
}

// A corner name of the right form that is no kit-cell corner, one whose library the kit ships
// for other uses, and a process without a kit library
TEST(KitJob, CornerTheKitDoesNotShipFails) {
  const Config config = uftex::config::load(source("config/default.toml"));
  for (const char* corner : {"tt_050C_1v80", "ss_n40C_1v28", "sf_025C_1v80", "tt_025C_1v8"})
    EXPECT_TRUE(holds(plan_failure(config, "sky130_fd_sc_hd__inv_2", corner), corner)) << corner;
}

// Neither refusal writes a netlist or a result, so nothing stands in for the missing job
TEST(KitJob, RefusedJobWritesNothing) {
  Scratch        scratch;
  const Config   config = uftex::config::load(source("config/default.toml"));
  const JobPaths paths{scratch.path("build").string(), source("spice")};
  EXPECT_THROW(run_kit_cell(config, "nokit__inv_2", "tt_025C_1v80", paths, scratch.path("run").string(),
                            scratch.path("kit").string()),
               KitError);
  EXPECT_THROW(run_kit_cell(config, "sky130_fd_sc_hd__inv_2", "tt_050C_1v80", paths, scratch.path("run").string(),
                            scratch.path("kit").string()),
               KitError);
  EXPECT_FALSE(fs::exists(scratch.path("run")));
  EXPECT_FALSE(fs::exists(scratch.path("kit")));
}

// A kit whose cell uses a device outside the bench's flavours, in a stand-in PDK tree
TEST(KitJob, DeviceOutsideTheFlavoursFails) {
  Scratch        scratch;
  const fs::path kit = scratch.path("pdk/sky130A/libs.ref/sky130_fd_sc_hd");
  fs::create_directories(kit / "spice");
  fs::create_directories(kit / "lib");
  fs::create_directories(kit / "lef");
  std::ofstream(kit / "spice/sky130_fd_sc_hd.spice")
      << ".subckt nokit__inv_2 A VGND VNB VPB VPWR Y\n"
         "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u\n"
         "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
         ".ends\n";
  std::ofstream(kit / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib") << "library (\"stand-in\") {\n}\n";
  std::ofstream(kit / "lef/sky130_fd_sc_hd.lef") << "MACRO nokit__inv_2\n  SIZE 1.380 BY 2.720 ;\nEND nokit__inv_2\n";

  Config config   = uftex::config::load(source("config/default.toml"));
  config.pdk_root = scratch.path("pdk").string();
  const std::string message = plan_failure(config, "nokit__inv_2", "tt_025C_1v80");
  EXPECT_TRUE(holds(message, "sky130_fd_pr__nfet_01v8_lvt")) << message;
  EXPECT_TRUE(holds(message, "X0")) << message;
}

// ----------------------------------------------------------------------------
//  Library of a corner
// ----------------------------------------------------------------------------
TEST(KitLibrary, HeaderOfTheCornerAndTheKitNames) {
  Scratch scratch;
  Config  config    = uftex::config::load(source("config/default.toml"));
  config.kit_cells  = {"sky130_fd_sc_hd__inv_2"};
  write_cell_files(scratch.path("char"), "sky130_fd_sc_hd__inv_2", 0.4);
  std::ofstream(scratch.path("pending")) << "# none\n";
  const std::string output = scratch.path("uftex_hd__ss_100C_1v60.lib").string();
  run_kit_library(config, "ss_100C_1v60", scratch.path("char").string(), scratch.path("pending").string(), output);

  const std::string text = uftex::ngspice::read_text(output);
  for (const char* part : {"library (\"uftex_hd__ss_100C_1v60\")", "sky130_fd_sc_hd__ss_100C_1v60",
                           "nom_temperature : 100.0000000000;", "nom_voltage : 1.6000000000;", "operating_conditions (\"ss_100C_1v60\")",
                           "cell (\"sky130_fd_sc_hd__inv_2\")", "sky130_fd_sc_hd.lef"})
    EXPECT_TRUE(holds(text, part)) << part << " not in the library";
  for (const char* part : {"project cells", "scaling_factors", "uftex__"})
    EXPECT_FALSE(holds(text, part)) << part << " in the library";
}

TEST(KitLibrary, MissedArcStopsUntilItsRowStandsOnPending) {
  Scratch scratch;
  Config  config   = uftex::config::load(source("config/default.toml"));
  config.kit_cells = {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkinv_8"};
  write_cell_files(scratch.path("char"), "sky130_fd_sc_hd__inv_2", 0.4);
  write_cell_files(scratch.path("char"), "sky130_fd_sc_hd__clkinv_8", 1.2);
  const std::string output = scratch.path("uftex_hd__tt_025C_1v80.lib").string();
  const std::string key    = "arc:sky130_fd_sc_hd__clkinv_8:A->Y:tt_025C_1v80";

  std::ofstream(scratch.path("pending")) << "# none\n";
  try {
    run_kit_library(config, "tt_025C_1v80", scratch.path("char").string(), scratch.path("pending").string(), output);
    ADD_FAILURE() << "a missed arc without its row was written";
  } catch (const std::runtime_error& error) {
    EXPECT_TRUE(holds(error.what(), key)) << error.what();
  }
  EXPECT_FALSE(fs::exists(output));

  std::ofstream(scratch.path("pending")) << key << "  Its centres miss the arcs bound.\n";
  run_kit_library(config, "tt_025C_1v80", scratch.path("char").string(), scratch.path("pending").string(), output);
  const std::string text = uftex::ngspice::read_text(output);
  EXPECT_TRUE(holds(text, "cell (\"sky130_fd_sc_hd__inv_2\")"));
  EXPECT_FALSE(holds(text, "cell (\"sky130_fd_sc_hd__clkinv_8\")"));
  EXPECT_TRUE(holds(text, "sky130_fd_sc_hd__clkinv_8 is left out: none of its arcs is written."));
  EXPECT_TRUE(holds(text, key));
}

TEST(KitLibrary, MissingCellGroupFails) {
  Scratch scratch;
  Config  config   = uftex::config::load(source("config/default.toml"));
  config.kit_cells = {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1"};
  write_cell_files(scratch.path("char"), "sky130_fd_sc_hd__inv_2", 0.4);
  std::ofstream(scratch.path("pending")) << "# none\n";
  EXPECT_THROW(run_kit_library(config, "tt_025C_1v80", scratch.path("char").string(), scratch.path("pending").string(),
                               scratch.path("out.lib").string()),
               std::runtime_error);
}

TEST(KitLibrary, CornerTheKitDoesNotShipFails) {
  Scratch scratch;
  Config  config   = uftex::config::load(source("config/default.toml"));
  config.kit_cells = {"sky130_fd_sc_hd__inv_2"};
  write_cell_files(scratch.path("char"), "sky130_fd_sc_hd__inv_2", 0.4);
  std::ofstream(scratch.path("pending")) << "# none\n";
  EXPECT_THROW(run_kit_library(config, "tt_050C_1v80", scratch.path("char").string(), scratch.path("pending").string(),
                               scratch.path("out.lib").string()),
               KitError);
}

// ----------------------------------------------------------------------------
//  LEF areas
// ----------------------------------------------------------------------------
TEST(KitLef, AreaIsWidthTimesHeight) {
  EXPECT_NEAR(macro_area(source("tests/cases/kit/macros.lef"), "nokit__inv_1"), 1.38 * 2.72, 1e-12);
  EXPECT_NEAR(macro_area(source("tests/cases/kit/macros.lef"), "nokit__nand2_1"), 1.84 * 2.72, 1e-12);
}

TEST(KitLef, BadMacrosFailWithTheirNames) {
  const struct {
    const char* macro;
    const char* says;
  } cases[] = {
      {"nokit__missing_1",  "no MACRO nokit__missing_1"},
      {"nokit__garbled_1",  "garbled SIZE"},
      {"nokit__negative_1", "garbled SIZE"},
      {"nokit__unsized_1",  "has no SIZE"},
      {"nokit__twice_1",    "defined again"},
      {"nokit__open_1",     "has no END"},
  };
  for (const auto& entry : cases) {
    const std::string message = area_failure(entry.macro);
    EXPECT_TRUE(holds(message, entry.says)) << entry.macro << ": " << message;
    if (std::string(entry.macro) != "nokit__missing_1") EXPECT_TRUE(holds(message, "macros.lef:")) << message;
  }
}

TEST(KitLef, MissingFileFails) {
  EXPECT_THROW(macro_area(source("tests/cases/kit/nofile.lef"), "nokit__inv_1"), KitError);
}
