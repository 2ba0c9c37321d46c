// ============================================================================
//  test_config.cpp  Run configuration, base chains and corner names
// ============================================================================
#include "config/config.hpp"

#include <gtest/gtest.h>

#include <initializer_list>
#include <map>
#include <string>
#include <vector>

using uftex::config::Config;
using uftex::config::ConfigError;
using uftex::config::corner_name;
using uftex::config::load;

namespace {

// ----------------------------------------------------------------------------
//  Helpers
// ----------------------------------------------------------------------------
std::string project_file(const std::string& name) { return std::string(UFTEX_SOURCE_DIR) + "/config/" + name; }

std::string case_file(const std::string& name) {
  return std::string(UFTEX_SOURCE_DIR) + "/tests/cases/config/" + name;
}

// Loads the file, expects a ConfigError and returns its message
std::string failure(const std::string& path) {
  try {
    load(path);
  } catch (const ConfigError& error) {
    return error.what();
  }
  ADD_FAILURE() << path << " was loaded without an error";
  return "";
}

void expect_mentions(const std::string& message, std::initializer_list<const char*> parts) {
  for (const char* part : parts)
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
}

void expect_numbers(const std::vector<double>& actual, const std::vector<double>& expected) {
  ASSERT_EQ(actual.size(), expected.size());
  for (std::size_t i = 0; i < expected.size(); ++i) EXPECT_DOUBLE_EQ(actual[i], expected[i]) << "at " << i;
}

// Every value of config/default.toml except the qualified temperatures
void expect_default_values(const Config& config) {
  EXPECT_EQ(config.corners, std::vector<std::string>{"tt"});
  EXPECT_EQ(config.temperature_mode, "temp");
  expect_numbers(config.probe, {-55, 150});
  EXPECT_DOUBLE_EQ(config.supply_nominal, 1.8);
  EXPECT_EQ(config.jobs, 0);

  ASSERT_EQ(config.study_supplies.size(), 22u);
  for (std::size_t i = 0; i < config.study_supplies.size(); ++i)
    EXPECT_NEAR(config.study_supplies[i], 0.90 + 0.05 * static_cast<double>(i), 1e-9) << "at " << i;
  EXPECT_DOUBLE_EQ(config.study_supplies.front(), 0.90);
  EXPECT_DOUBLE_EQ(config.study_supplies.back(), 1.95);

  const std::map<std::string, double> options(config.options.begin(), config.options.end());
  EXPECT_EQ(options, (std::map<std::string, double>{{"reltol", 1e-3}, {"abstol", 1e-12}, {"gmin", 1e-12}}));
  expect_mentions(config.options_line(), {".options ", "reltol=0.001", "abstol=1e-12", "gmin=1e-12"});

  EXPECT_DOUBLE_EQ(config.slew_first, 0.010);
  EXPECT_DOUBLE_EQ(config.slew_last, 1.5);
  EXPECT_EQ(config.slew_points, 9);
  EXPECT_DOUBLE_EQ(config.load_first, 0.0005);
  EXPECT_EQ(config.load_points, 9);
  EXPECT_DOUBLE_EQ(config.reference_slew, 0.1);
  EXPECT_DOUBLE_EQ(config.reference_load, 0.005);
  EXPECT_TRUE(config.exclude.empty());

  ASSERT_EQ(config.families.size(), 2u);
  const auto& svt = config.family("svt");
  EXPECT_EQ(svt.nfet, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(svt.pfet, "sky130_fd_pr__pfet_01v8");
  EXPECT_EQ(svt.cells, (std::vector<std::string>{"uftex__inv_svt", "uftex__nand2_svt", "uftex__nor2_svt"}));
  expect_numbers(svt.areas, {3.7536, 3.7536, 3.7536});
  const auto& lvt = config.family("lvt");
  EXPECT_EQ(lvt.nfet, "sky130_fd_pr__nfet_01v8_lvt");
  EXPECT_EQ(lvt.pfet, "sky130_fd_pr__pfet_01v8");
  EXPECT_EQ(lvt.cells, (std::vector<std::string>{"uftex__inv_lvt", "uftex__nand2_lvt", "uftex__nor2_lvt"}));

  EXPECT_EQ(config.cell_dir, "cells");
  EXPECT_NE(config.models_file.find("/sky130A/libs.tech/combined/sky130.lib.spice"), std::string::npos);
  EXPECT_EQ(config.models_file.find('$'), std::string::npos);
}

}  // namespace

// ----------------------------------------------------------------------------
//  Project files
// ----------------------------------------------------------------------------
TEST(Config, DefaultValues) {
  const Config config = load(project_file("default.toml"));
  expect_numbers(config.qualified, {-40, -15, 0, 25, 50, 75, 100, 125});
  expect_default_values(config);
}

TEST(Config, CiOverridesOnlyQualified) {
  const Config config = load(project_file("ci.toml"));
  expect_numbers(config.qualified, {-40, 25, 125});
  expect_default_values(config);
}

TEST(Config, StudyRunsOnTheDefaultAndNotOnTheSample) {
  EXPECT_TRUE(load(project_file("default.toml")).study_enabled);
  EXPECT_FALSE(load(project_file("ci.toml")).study_enabled);
  expect_mentions(failure(case_file("study_flag.toml")), {"study.enabled"});
}

TEST(Config, UnknownFamilyThrows) {
  const Config config = load(project_file("default.toml"));
  EXPECT_THROW(config.family("hvt"), ConfigError);
  EXPECT_THROW(config.family_cells("hvt"), ConfigError);
}

TEST(Config, KitFamilyHoldsTheKitCells) {
  const Config config = load(project_file("ci.toml"));
  EXPECT_EQ(config.family_cells("kit"), config.kit_cells);
  EXPECT_EQ(config.family_cells("svt"), config.family("svt").cells);
  EXPECT_THROW(config.family("kit"), ConfigError);
  expect_mentions(failure(case_file("kit_family.toml")), {"liberty.families", "kit"});
}

// ----------------------------------------------------------------------------
//  Variants
// ----------------------------------------------------------------------------
TEST(Config, TnomVariantResolves) {
  const Config config = load(case_file("tnom.toml"));
  EXPECT_EQ(config.temperature_mode, "tnom");
  expect_numbers(config.qualified, {-40, -15, 0, 25, 50, 75, 100, 125});
  EXPECT_EQ(config.options.size(), 3u);
  EXPECT_EQ(config.resolved_text.find("base"), std::string::npos);
}

TEST(Config, UnknownTemperatureModeThrows) {
  expect_mentions(failure(case_file("kelvin.toml")), {"ngspice.temperature"});
}

TEST(Config, MissingKeyThrows) {
  expect_mentions(failure(case_file("missing_nominal.toml")), {"supply.nominal"});
}

TEST(Config, GarbledFileThrows) {
  expect_mentions(failure(case_file("garbled.toml")), {"garbled.toml"});
}

TEST(Config, MissingFileThrows) {
  expect_mentions(failure(case_file("nofile.toml")), {"nofile.toml"});
}

TEST(Config, MissingBaseThrows) {
  expect_mentions(failure(case_file("missing_base.toml")), {"nofile.toml"});
}

TEST(Config, ZeroStudyStepThrows) {
  expect_mentions(failure(case_file("zero_step.toml")), {"supply.study"});
}

// ----------------------------------------------------------------------------
//  Corner names
// ----------------------------------------------------------------------------
TEST(Config, CornerNames) {
  EXPECT_EQ(corner_name("tt", -40, 1.8), "tt_n40C_1v80");
  EXPECT_EQ(corner_name("tt", 25, 1.8), "tt_025C_1v80");
  EXPECT_EQ(corner_name("ff", 100, 1.95), "ff_100C_1v95");
  EXPECT_EQ(corner_name("ss", 125, 1.6), "ss_125C_1v60");
  EXPECT_EQ(corner_name("tt", 0, 0.9), "tt_000C_0v90");
  EXPECT_EQ(corner_name("tt", -5, 1.05), "tt_n05C_1v05");
}
