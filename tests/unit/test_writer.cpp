// ============================================================================
//  test_writer.cpp  Liberty cell groups and library text
// ============================================================================
#include "liberty/writer.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <initializer_list>
#include <string>
#include <vector>

using uftex::liberty::CellModel;
using uftex::liberty::KitHeader;
using uftex::liberty::LibraryInfo;
using uftex::liberty::OutputPin;
using uftex::liberty::Table;
using uftex::liberty::write_cell;
using uftex::liberty::write_library;
using uftex::liberty::WriterError;

namespace {

// ----------------------------------------------------------------------------
//  Helpers
// ----------------------------------------------------------------------------
Table table_2x3(double offset) {
  return {{0.01, 0.1},
          {0.0005, 0.005, 0.05},
          {{offset + 0.011, offset + 0.023, offset + 0.141}, {offset + 0.034, offset + 0.052, offset + 0.173}}};
}

CellModel inverter() {
  CellModel cell;
  cell.name    = "uftex__inv_svt";
  cell.area    = 3.7536;
  cell.leakage = {{"!A", 0.0123}, {"A", 0.0456}};
  cell.inputs  = {{"A", 0.0024, 0.0023, 0.0025}};

  OutputPin output;
  output.name            = "Y";
  output.function        = "(!A)";
  output.max_capacitance = 0.2;
  output.timing          = {{"A", "negative_unate", table_2x3(0.0), table_2x3(0.1), table_2x3(0.2), table_2x3(0.3)}};
  output.power           = {{"A", table_2x3(1.0), table_2x3(2.0)}};
  cell.outputs           = {output};
  return cell;
}

KitHeader header() {
  KitHeader kit;
  kit.source_path             = "sky130_fd_sc_hd__tt_025C_1v80.lib";
  kit.source_library          = "sky130_fd_sc_hd__tt_025C_1v80";
  kit.time_unit               = "1ns";
  kit.voltage_unit            = "1V";
  kit.current_unit            = "1mA";
  kit.leakage_power_unit      = "1nW";
  kit.pulling_resistance_unit = "1kohm";
  kit.capacitive_load_scale   = 1.0;
  kit.capacitive_load_unit    = "pf";
  kit.input_threshold_pct_rise      = 50;
  kit.input_threshold_pct_fall      = 50;
  kit.output_threshold_pct_rise     = 50;
  kit.output_threshold_pct_fall     = 50;
  kit.slew_lower_threshold_pct_rise = 20;
  kit.slew_lower_threshold_pct_fall = 20;
  kit.slew_upper_threshold_pct_rise = 80;
  kit.slew_upper_threshold_pct_fall = 80;
  kit.slew_derate_from_library      = 1.0;
  kit.default_max_transition        = 1.5;
  kit.voltage_map               = {{"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}};
  kit.operating_conditions_name = "tt_025C_1v80";
  kit.process                   = 1.0;
  kit.tree_type                 = "balanced_tree";
  return kit;
}

LibraryInfo info() {
  LibraryInfo library;
  library.name           = "uftex__tt_025C_1v80";
  library.process_corner = "tt";
  library.temperature    = 25;
  library.voltage        = 1.8;
  return library;
}

void expect_contains(const std::string& text, std::initializer_list<const char*> parts) {
  for (const char* part : parts)
    EXPECT_NE(text.find(part), std::string::npos) << "'" << part << "' not in:\n" << text;
}

// Writes the cell, expects a WriterError and returns its message
std::string failure(const CellModel& cell) {
  try {
    write_cell(cell, 1.5);
  } catch (const WriterError& error) {
    return error.what();
  }
  ADD_FAILURE() << cell.name << " was written without an error";
  return "";
}

}  // namespace

// ----------------------------------------------------------------------------
//  Cell group
// ----------------------------------------------------------------------------
TEST(Writer, CompleteCell) {
  const std::string text = write_cell(inverter(), 1.5);
  expect_contains(text, {"cell (\"uftex__inv_svt\")", "timing_sense : \"negative_unate\"",
                         "cell_rise (\"delay_2x3\")", "rise_transition (\"delay_2x3\")",
                         "cell_fall (\"delay_2x3\")", "fall_transition (\"delay_2x3\")",
                         "rise_power (\"energy_2x3\")", "fall_power (\"energy_2x3\")", "leakage_power ()",
                         "when : \"!A\"", "pg_pin (\"VPWR\")", "pg_pin (\"VGND\")", "function : \"(!A)\"",
                         "related_pin : \"A\"", "index_2 (\"0.0005000000, 0.0050000000, 0.0500000000\")"});
}

TEST(Writer, MissingTableValueThrows) {
  CellModel cell = inverter();
  cell.outputs[0].timing[0].cell_rise.values[1][2] = NAN;
  const std::string message = failure(cell);
  expect_contains(message, {"uftex__inv_svt", "cell_rise", "[1][2]"});
}

TEST(Writer, MissingPowerValueThrows) {
  CellModel cell = inverter();
  cell.outputs[0].power[0].fall_power.values[0][1] = NAN;
  expect_contains(failure(cell), {"fall_power", "[0][1]"});
}

TEST(Writer, MissingScalarThrows) {
  CellModel leakage = inverter();
  leakage.leakage[1].value = NAN;
  expect_contains(failure(leakage), {"leakage"});

  CellModel capacitance = inverter();
  capacitance.inputs[0].rise_capacitance = NAN;
  expect_contains(failure(capacitance), {"rise_capacitance"});

  EXPECT_THROW(write_cell(inverter(), NAN), WriterError);
}

TEST(Writer, RaggedTableThrows) {
  CellModel cell = inverter();
  cell.outputs[0].timing[0].fall_transition.values[1].pop_back();
  expect_contains(failure(cell), {"fall_transition", "ragged"});

  CellModel missing_row = inverter();
  missing_row.outputs[0].timing[0].cell_fall.values.pop_back();
  expect_contains(failure(missing_row), {"cell_fall"});
}

TEST(Writer, OutputWithoutTimingThrows) {
  CellModel cell = inverter();
  cell.outputs[0].timing.clear();
  expect_contains(failure(cell), {"Y", "no timing arc"});
}

TEST(Writer, CellWithoutOutputOrLeakageThrows) {
  CellModel no_output = inverter();
  no_output.outputs.clear();
  failure(no_output);

  CellModel no_leakage = inverter();
  no_leakage.leakage.clear();
  failure(no_leakage);
}

TEST(Writer, IndexNotRisingThrows) {
  CellModel equal = inverter();
  equal.outputs[0].timing[0].cell_rise.index_2 = {0.0005, 0.005, 0.005};
  expect_contains(failure(equal), {"index_2 not rising"});

  CellModel falling = inverter();
  falling.outputs[0].timing[0].rise_transition.index_1 = {0.1, 0.01};
  expect_contains(failure(falling), {"index_1 not rising"});
}

// ----------------------------------------------------------------------------
//  Library
// ----------------------------------------------------------------------------
TEST(Writer, LibraryWithoutCellsThrows) {
  EXPECT_THROW(write_library(info(), header(), {}), WriterError);
}

TEST(Writer, LibraryWithOneCell) {
  KitHeader kit = header();
  kit.substituted_for = "sf";
  const std::string text = write_library(info(), kit, {write_cell(inverter(), 1.5)});

  expect_contains(text, {"library (\"uftex__tt_025C_1v80\")", "lu_table_template (\"delay_2x3\")",
                         "power_lut_template (\"energy_2x3\")", "index_1 (\"1, 2\")", "index_2 (\"1, 2, 3\")",
                         "time_unit : \"1ns\"", "voltage_unit : \"1V\"", "current_unit : \"1mA\"",
                         "leakage_power_unit : \"1nW\"", "pulling_resistance_unit : \"1kohm\"",
                         "capacitive_load_unit (1.0000000000, \"pf\")", "tree_type : \"balanced_tree\"",
                         "nom_temperature : 25.0000000000", "voltage_map (\"VGND\", 0.0000000000)",
                         "voltage_map (\"VPWR\", 1.8000000000)", "operating_conditions (\"tt_025C_1v80\")",
                         "The kit ships no sf library, so that header stands in.",
                         "cell (\"uftex__inv_svt\")"});
  EXPECT_EQ(text.back(), '\n');
  EXPECT_EQ(text.substr(text.size() - 2), "}\n");
}

TEST(Writer, LibraryWithoutSubstitution) {
  const std::string text = write_library(info(), header(), {write_cell(inverter(), 1.5)});
  EXPECT_EQ(text.find("ships no"), std::string::npos);
  EXPECT_EQ(text.find("extrapolation"), std::string::npos);
}

TEST(Writer, ExtrapolatedLibraryIsMarked) {
  LibraryInfo hot = info();
  hot.name         = "uftex__tt_150C_1v80";
  hot.temperature  = 150;
  hot.extrapolated = true;
  const std::string text = write_library(hot, header(), {write_cell(inverter(), 1.5)});
  expect_contains(text, {"Extrapolated: 150.0000000000 C lies outside", "nom_temperature : 150.0000000000"});
}
