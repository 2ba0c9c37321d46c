// ============================================================================
//  test_derate.cpp  Temperature derate fit, files and Liberty groups
// ============================================================================
#include "char/derate_step.hpp"
#include "config/config.hpp"
#include "liberty/derate.hpp"
#include "liberty/derate_check.hpp"
#include "liberty/writer.hpp"
#include "ngspice/deck.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <unistd.h>

using namespace uftex;
using liberty::DerateError;
using liberty::DeratePoint;
using liberty::ReferenceArc;

namespace fs = std::filesystem;

namespace {

// ----------------------------------------------------------------------------
//  Helpers
// ----------------------------------------------------------------------------
std::vector<DeratePoint> points(const std::vector<std::pair<double, double>>& values) {
  std::vector<DeratePoint> result;
  for (const auto& [temperature, value] : values) {
    DeratePoint point;
    point.temperature  = temperature;
    point.value        = value;
    point.extrapolated = temperature < -40 || temperature > 125;
    result.push_back(point);
  }
  return result;
}

ReferenceArc arc(const std::string& pin, double rise, double rise_slew, double fall, double fall_slew) {
  return {pin, "Y", {rise, rise_slew, fall, fall_slew}};
}

// Characterisation folders of the svt family at -40, 25 and 125 C, every value scaled by the
// factor of its temperature
struct Folders {
  config::Config config = config::load(UFTEX_SOURCE_DIR "/config/default.toml");
  fs::path       build  = fs::temp_directory_path() / ("uftex_derate_" + std::to_string(::getpid()));

  Folders() {
    config.families  = {config.family("svt")};
    config.qualified = {-40, 25, 125};
    config.probe     = {150};
  }
  ~Folders() { fs::remove_all(build); }

  void write(double temperature, double scale, const std::vector<std::string>& cells) {
    const fs::path dir = build / "char" / config::corner_name("tt", temperature, 1.8);
    fs::create_directories(dir);
    for (const std::string& cell : cells) {
      std::vector<ReferenceArc> arcs{arc("A", 0.040 * scale, 0.030 * scale, 0.020 * scale, 0.015 * scale)};
      if (cell != "uftex__inv_svt") arcs.push_back(arc("B", 0.050 * scale, 0.020 * scale, 0.030 * scale, 0.010 * scale));
      ngspice::write_text((dir / (cell + ".reference")).string(), liberty::write_reference(arcs, "test"));
    }
  }

  void write_all(const std::vector<double>& temperatures) {
    for (double temperature : temperatures) write(temperature, 1 + 0.002 * (temperature - 25), config.families[0].cells);
  }
};

}  // namespace

// ----------------------------------------------------------------------------
//  Fit
// ----------------------------------------------------------------------------
TEST(Derate, KnownSlopeHasNoResidual) {
  const auto fit = liberty::fit_derate("cell", "cell_rise", "A->Y",
                                       points({{-40, 1 - 65 * 0.0017}, {25, 1.0}, {125, 1 + 100 * 0.0017}}), 25);
  EXPECT_NEAR(fit.k, 0.0017, 1e-12);
  EXPECT_NEAR(fit.worst_residual, 0, 1e-12);
}

// Ratios 0.8, 1 and 1.5 at -65, 0 and +100 C from 25 C: k = (13 + 50) / (4225 + 10000), so a factor
// of two or a flipped sign is far outside the tolerance
TEST(Derate, FactorAgainstHandCalculation) {
  const auto fit = liberty::fit_derate("cell", "cell_fall", "A->Y", points({{-40, 80}, {25, 100}, {125, 150}}), 25);
  EXPECT_NEAR(fit.k, 63.0 / 14225.0, 1e-12);
  EXPECT_NEAR(fit.k, 0.0044288225, 1e-9);
  EXPECT_NEAR(fit.points[0].residual, 0.8 - (1 - 65 * 63.0 / 14225.0), 1e-12);
  EXPECT_NEAR(fit.points[2].residual, 1.5 - (1 + 100 * 63.0 / 14225.0), 1e-12);
  EXPECT_NEAR(fit.worst_residual, 0.0878734622, 1e-9);
}

TEST(Derate, ExtrapolatedPointIsMarkedAndLeftOutOfTheFit) {
  const auto fit = liberty::fit_derate(
      "cell", "cell_rise", "A->Y", points({{-40, 1 - 65 * 0.001}, {25, 1.0}, {125, 1.1}, {150, 5.0}}), 25);
  EXPECT_NEAR(fit.k, 0.001, 1e-12);
  EXPECT_TRUE(fit.points[3].extrapolated);
  EXPECT_NEAR(fit.points[3].ratio, 5.0, 1e-12);
  EXPECT_NEAR(fit.points[3].residual, 5.0 - 1.125, 1e-12);
  EXPECT_NEAR(fit.worst_residual, 0, 1e-12);
}

TEST(Derate, MissingNominalOrTooFewPointsFails) {
  EXPECT_THROW(liberty::fit_derate("uftex__inv_svt", "cell_rise", "A->Y", points({{-40, 1}, {125, 2}}), 25),
               DerateError);
  EXPECT_THROW(liberty::fit_derate("uftex__inv_svt", "cell_rise", "A->Y", points({{25, 1}, {150, 2}}), 25),
               DerateError);
  EXPECT_THROW(liberty::fit_derate("uftex__inv_svt", "cell_rise", "A->Y", points({{-40, 0}, {25, 1}, {125, 2}}), 25),
               DerateError);
}

TEST(Derate, SameLineAboutAnotherNominal) {
  EXPECT_NEAR(liberty::derate_about(0.004, 25, -40), 0.004 / 0.74, 1e-12);
  EXPECT_NEAR(liberty::derate_about(0.004, 25, 125), 0.004 / 1.4, 1e-12);
  EXPECT_NEAR(liberty::derate_about(0.004, 25, 25), 0.004, 1e-15);
  EXPECT_THROW(liberty::derate_about(0.02, 25, -40), DerateError);
}

// ----------------------------------------------------------------------------
//  Slowest arc
// ----------------------------------------------------------------------------
TEST(Derate, SlowestArcInEitherOrder) {
  const ReferenceArc fast = arc("A", 0.040, 0.030, 0.020, 0.015);
  const ReferenceArc slow = arc("B", 0.050, 0.020, 0.030, 0.010);
  EXPECT_EQ(liberty::slowest_arc({fast, slow}, 0), 1u);
  EXPECT_EQ(liberty::slowest_arc({slow, fast}, 0), 0u);
  EXPECT_EQ(liberty::slowest_arc({fast, slow}, 1), 0u);
  EXPECT_EQ(liberty::slowest_arc({slow, fast}, 1), 1u);
  EXPECT_THROW(liberty::slowest_arc({}, 0), DerateError);
}

// ----------------------------------------------------------------------------
//  Reference values and derate.csv
// ----------------------------------------------------------------------------
TEST(Derate, ReferenceReadsBackAndGarbledFails) {
  const std::string text = liberty::write_reference({arc("A", 0.04, 0.03, 0.02, 0.015)}, "heading");
  const auto        arcs = liberty::read_reference(text, "x.reference");
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].arc(), "A->Y");
  EXPECT_DOUBLE_EQ(arcs[0].values[3], 0.015);
  EXPECT_THROW(liberty::read_reference("A Y 0.04 0.03 0.02\n", "x"), DerateError);
  EXPECT_THROW(liberty::read_reference("A Y 0.04 0.03 0.02 1e\n", "x"), DerateError);
  EXPECT_THROW(liberty::read_reference("A Y 0.04 0.03 0.02 -0.1\n", "x"), DerateError);
  EXPECT_THROW(liberty::read_reference("# only a heading\n", "x"), DerateError);
}

TEST(Derate, CsvReadsBackAndGarbledFailsWithItsLine) {
  const std::vector<liberty::DerateRow> rows{
      {"tt", "svt", "uftex__inv_svt", "cell_rise", "A->Y", -40, 0.03, 0.8, 0.81, -0.01, 0.003, false, "run"},
      {"tt", "svt", "uftex__inv_svt", "cell_rise", "A->Y", 150, 0.05, 1.3, 1.375, -0.075, 0.003, true, "run"}};
  const std::string text = liberty::write_derate_csv(rows);
  const auto        back = liberty::read_derate_csv(text, "derate.csv");
  ASSERT_EQ(back.size(), 2u);
  EXPECT_FALSE(back[0].extrapolated);
  EXPECT_TRUE(back[1].extrapolated);
  EXPECT_NE(text.find(",extrapolated,run"), std::string::npos);

  std::string garbled = text;
  garbled.replace(garbled.find("0.003"), 5, "0.0x3");
  try {
    liberty::read_derate_csv(garbled, "derate.csv");
    FAIL() << "garbled number read";
  } catch (const DerateError& error) {
    EXPECT_NE(std::string(error.what()).find("derate.csv:2"), std::string::npos) << error.what();
  }
  std::string short_row = text.substr(0, text.rfind(",run"));
  EXPECT_THROW(liberty::read_derate_csv(short_row, "derate.csv"), DerateError);
  EXPECT_THROW(liberty::read_derate_csv("", "derate.csv"), DerateError);
}

TEST(Derate, FactorsOfOneCellOrItsNameFails) {
  std::vector<liberty::DerateRow> rows;
  for (const char* figure : liberty::derate_figure_names())
    rows.push_back({"tt", "svt", "uftex__inv_svt", figure, "A->Y", 25, 0.03, 1, 1, 0, 0.001, false, "run"});
  const auto factors = liberty::derate_factors(rows, "tt", "uftex__inv_svt");
  EXPECT_DOUBLE_EQ(factors[2], 0.001);
  try {
    liberty::derate_factors(rows, "tt", "uftex__nand2_svt");
    FAIL() << "missing cell read";
  } catch (const DerateError& error) {
    EXPECT_NE(std::string(error.what()).find("uftex__nand2_svt"), std::string::npos);
  }
}

// ----------------------------------------------------------------------------
//  Step over the characterisation folders
// ----------------------------------------------------------------------------
TEST(DerateStep, EveryCellAndFigureOnItsSlowestArc) {
  Folders folders;
  folders.write_all({-40, 25, 125});
  const auto rows = characterise::derate_rows(folders.config, folders.build.string(), "test run");
  ASSERT_EQ(rows.size(), 3u * 4u * 3u);
  for (const auto& row : rows) {
    EXPECT_NEAR(row.k, 0.002, 1e-12) << row.cell << " " << row.figure;
    EXPECT_NEAR(row.residual, 0, 1e-9);
    if (row.cell == "uftex__nand2_svt" && row.figure == "cell_rise") {
      EXPECT_EQ(row.arc, "B->Y");
    }
    if (row.cell == "uftex__nand2_svt" && row.figure == "rise_transition") {
      EXPECT_EQ(row.arc, "A->Y");
    }
  }
}

TEST(DerateStep, MissingTemperatureFailsWithTheCellName) {
  Folders folders;
  folders.write(-40, 0.9, {"uftex__inv_svt", "uftex__nand2_svt", "uftex__nor2_svt"});
  folders.write(25, 1.0, {"uftex__inv_svt", "uftex__nand2_svt", "uftex__nor2_svt"});
  folders.write(125, 1.2, {"uftex__inv_svt", "uftex__nor2_svt"});
  try {
    characterise::derate_rows(folders.config, folders.build.string(), "test run");
    FAIL() << "missing table read";
  } catch (const DerateError& error) {
    EXPECT_NE(std::string(error.what()).find("uftex__nand2_svt"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("tt_125C_1v80"), std::string::npos) << error.what();
  }
}

// A probe library carries the mark in its header comment, and its derate rows in the CSV and
// the report
TEST(DerateStep, ProbeTemperatureIsMarkedInLibraryCsvAndReport) {
  Folders folders;
  folders.config.probe_libraries = true;
  EXPECT_EQ(characterise::library_temperatures(folders.config), (std::vector<double>{-40, 25, 125, 150}));
  folders.write_all({-40, 25, 125});
  folders.write(150, 2.0, folders.config.families[0].cells);
  const auto rows = characterise::derate_rows(folders.config, folders.build.string(), "test run");
  int marked = 0;
  for (const auto& row : rows) {
    EXPECT_EQ(row.extrapolated, row.temperature == 150);
    marked += row.extrapolated;
    EXPECT_NEAR(row.k, 0.002, 1e-12);
  }
  EXPECT_EQ(marked, 12);
  EXPECT_NE(liberty::write_derate_csv(rows).find(",150,"), std::string::npos);
  const std::string report = characterise::derate_report(folders.config, rows, "none\n", "test run");
  EXPECT_NE(report.find("| 150 | 0.08000 | 2.0000 | 1.2500 | +75.00 | extrapolated |"), std::string::npos) << report;

  liberty::LibraryInfo info;
  info.name         = "uftex__tt_150C_1v80";
  info.temperature  = 150;
  info.voltage      = 1.8;
  info.extrapolated = true;
  liberty::KitHeader header;
  header.source_library = "sky130_fd_sc_hd__tt_025C_1v80";
  header.tree_type      = "balanced_tree";
  header.process        = 1;
  const std::string cell = "    cell (\"uftex__inv_svt\") {\n        area : 1;\n    }\n";
  const std::string text = liberty::write_library(info, header, {cell});
  EXPECT_NE(text.find("Extrapolated: 150"), std::string::npos);

  folders.config.probe_libraries = false;
  EXPECT_EQ(characterise::library_temperatures(folders.config), (std::vector<double>{-40, 25, 125}));
}

// ----------------------------------------------------------------------------
//  Liberty text
// ----------------------------------------------------------------------------
TEST(Derate, ScalingFactorsGroupAndCellAttribute) {
  const std::string group = liberty::scaling_factors_group("uftex__inv_svt_temperature", {0.001, 0.002, -0.003, 0.004});
  EXPECT_NE(group.find("scaling_factors (\"uftex__inv_svt_temperature\") {"), std::string::npos);
  EXPECT_NE(group.find("k_temp_cell_rise : 0.0010000000;"), std::string::npos);
  EXPECT_NE(group.find("k_temp_rise_transition : 0.0020000000;"), std::string::npos);
  EXPECT_NE(group.find("k_temp_cell_fall : -0.0030000000;"), std::string::npos);
  EXPECT_NE(group.find("k_temp_fall_transition : 0.0040000000;"), std::string::npos);

  const std::string cell = "    cell (\"uftex__inv_svt\") {\n        area : 1;\n    }\n";
  const std::string with = liberty::with_scaling_factors(cell, "uftex__inv_svt_temperature");
  EXPECT_EQ(with, "    cell (\"uftex__inv_svt\") {\n        scaling_factors : \"uftex__inv_svt_temperature\";\n"
                  "        area : 1;\n    }\n");
  EXPECT_THROW(liberty::with_scaling_factors(with, "again"), DerateError);
  EXPECT_THROW(liberty::with_scaling_factors("pin (\"A\") {\n", "x"), DerateError);
}

// ----------------------------------------------------------------------------
//  OpenSTA section of the report
// ----------------------------------------------------------------------------
namespace {

liberty::DerateComparison comparison(const std::string& family, const std::string& cell, double derated) {
  return {"tt", family, cell, "cell_rise", "A->Y", -40, derated, 0.100, false, "run"};
}

}  // namespace

TEST(DerateReport, LargestDifferenceOfEachFamilyInEitherOrder) {
  const auto small = comparison("svt", "uftex__inv_svt", 0.101);
  const auto large = comparison("svt", "uftex__nor2_svt", 0.097);
  const auto other = comparison("lvt", "uftex__inv_lvt", 0.1005);
  for (const auto& rows : {std::vector<liberty::DerateComparison>{small, large, other},
                           std::vector<liberty::DerateComparison>{other, large, small}}) {
    const std::string text = characterise::sta_section(rows);
    EXPECT_NE(text.find("| svt | uftex__nor2_svt | cell_rise | -40 | -3.00 | -3.00 |"), std::string::npos) << text;
    EXPECT_NE(text.find("| lvt | uftex__inv_lvt | cell_rise | -40 | +0.50 | +0.50 |"), std::string::npos) << text;
  }
  EXPECT_THROW(characterise::sta_section({}), DerateError);
}

TEST(DerateReport, ComparisonCsvReadsBackAndGarbledFailsWithItsLine) {
  const std::string text = liberty::comparison_csv({comparison("svt", "uftex__inv_svt", 0.101)});
  EXPECT_EQ(liberty::read_comparison_csv(text, "derate_sta.csv").size(), 1u);
  std::string garbled = text;
  garbled.replace(garbled.find("0.101"), 5, "0.1x1");
  try {
    liberty::read_comparison_csv(garbled, "derate_sta.csv");
    FAIL() << "garbled number read";
  } catch (const liberty::DerateCheckError& error) {
    EXPECT_NE(std::string(error.what()).find("derate_sta.csv:2"), std::string::npos) << error.what();
  }
  EXPECT_THROW(liberty::read_comparison_csv(text.substr(0, text.find('\n') + 1), "derate_sta.csv"),
               liberty::DerateCheckError);
  EXPECT_THROW(liberty::read_comparison_csv(text.substr(0, text.rfind(",run")), "derate_sta.csv"),
               liberty::DerateCheckError);
}
