// ============================================================================
//  test_misses.cpp  Arcs that miss the arcs bound after refinement
// ============================================================================
#include "char/job.hpp"
#include "char/misses.hpp"
#include "liberty/derate.hpp"
#include "liberty/writer.hpp"
#include "ngspice/deck.hpp"
#include "regress/pending.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

#include <unistd.h>

namespace fs = std::filesystem;
using namespace uftex;
using namespace uftex::characterise;

namespace {

// ----------------------------------------------------------------------------
//  Helpers
// ----------------------------------------------------------------------------
liberty::Table table_2x2(double offset) {
  return {{0.01, 0.1}, {0.0005, 0.005}, {{offset + 0.01, offset + 0.02}, {offset + 0.03, offset + 0.04}}};
}

liberty::TimingArc timing_of(const std::string& pin) {
  return {pin, "negative_unate", table_2x2(0.0), table_2x2(0.1), table_2x2(0.2), table_2x2(0.3)};
}

liberty::PowerArc power_of(const std::string& pin) { return {pin, table_2x2(1.0), table_2x2(2.0)}; }

// Cell group of a one- or two-input cell, with the arcs of the listed pins only
liberty::CellModel cell_model(const std::string& name, const std::vector<std::string>& inputs,
                              const std::vector<std::string>& arcs) {
  liberty::CellModel cell;
  cell.name    = name;
  cell.area    = 3.7536;
  cell.leakage = {{"!A", 0.01}, {"A", 0.02}};
  for (const std::string& input : inputs) cell.inputs.push_back({input, 0.002, 0.002, 0.002});
  liberty::OutputPin output;
  output.name            = "Y";
  output.function        = inputs.size() == 1 ? "(!A)" : "(!A&!B)";
  output.max_capacitance = 0.08;
  for (const std::string& pin : arcs) {
    output.timing.push_back(timing_of(pin));
    output.power.push_back(power_of(pin));
  }
  cell.outputs = {output};
  return cell;
}

std::string cell_group(const std::string& name, const std::vector<std::string>& inputs,
                       const std::vector<std::string>& arcs) {
  return liberty::write_cell(cell_model(name, inputs, arcs), 1.5);
}

// Characterisation folder of the svt family with the NOR2's B->Y error given
struct Folder {
  config::Config config = config::load(UFTEX_SOURCE_DIR "/config/default.toml");
  fs::path       path   = fs::temp_directory_path() / ("uftex_misses_" + std::to_string(::getpid()));

  explicit Folder(const std::string& nor2_b_ratio) {
    config.families = {config.family("svt")};
    fs::create_directories(path);
    ngspice::write_text(file("uftex__inv_svt.cell"), cell_group("uftex__inv_svt", {"A"}, {"A"}));
    ngspice::write_text(file("uftex__inv_svt.arcs"), "A->Y 0.2\n");
    ngspice::write_text(file("uftex__nand2_svt.cell"), cell_group("uftex__nand2_svt", {"A", "B"}, {"A", "B"}));
    ngspice::write_text(file("uftex__nand2_svt.arcs"), "A->Y 0.3\nB->Y 0.4\n");
    ngspice::write_text(file("uftex__nor2_svt.cell"), cell_group("uftex__nor2_svt", {"A", "B"}, {"A", "B"}));
    ngspice::write_text(file("uftex__nor2_svt.arcs"), "A->Y 0.5\nB->Y " + nor2_b_ratio + "\n");

    std::vector<liberty::DerateRow> derate;
    for (const std::string cell : {"uftex__inv_svt", "uftex__nand2_svt", "uftex__nor2_svt"})
      for (const char* figure : liberty::derate_figure_names())
        derate.push_back({"tt", "svt", cell, figure, "A->Y", 25, 0.05, 1, 1, 0, 0.001, false, "test"});
    ngspice::write_text(file("derate.csv"), liberty::write_derate_csv(derate));
  }
  ~Folder() { fs::remove_all(path); }

  std::string file(const std::string& name) const { return (path / name).string(); }

  std::string pending(const std::string& rows) const {
    ngspice::write_text(file("pending"), "# rows\nmission:solver  Not built yet.\n" + rows);
    return file("pending");
  }

  // Text of the written library, or the failure
  std::string library(const std::string& pending_path) const {
    try {
      run_library(config, "tt", 25, path.string(), file("derate.csv"), pending_path, file("out.lib"));
      return ngspice::read_text(file("out.lib"));
    } catch (const std::exception& error) {
      return std::string("failed: ") + error.what();
    }
  }
};

const std::string nor2_key = "arc:uftex__nor2_svt:B->Y:tt_025C_1v80";

}  // namespace

// ----------------------------------------------------------------------------
//  Decision
// ----------------------------------------------------------------------------
TEST(Misses, JustPastTheBoundIsLeftOut) {
  EXPECT_FALSE(arc_written(worst_ratio({1.01})));
  EXPECT_TRUE(arc_written(worst_ratio({0.99})));
  EXPECT_TRUE(arc_written(worst_ratio({1.0})));
}

TEST(Misses, WorstCentreTakenInEitherOrder) {
  EXPECT_DOUBLE_EQ(worst_ratio({0.4, 1.3}), 1.3);
  EXPECT_DOUBLE_EQ(worst_ratio({1.3, 0.4}), 1.3);
  EXPECT_FALSE(arc_written(worst_ratio({0.4, 1.3})));
  EXPECT_FALSE(arc_written(worst_ratio({1.3, 0.4})));
  EXPECT_DOUBLE_EQ(worst_ratio({0.2, 0.7, 0.5}), 0.7);
  EXPECT_DOUBLE_EQ(worst_ratio({0.7, 0.2, 0.5}), 0.7);
}

TEST(Misses, NoOrGarbledRatioFails) {
  EXPECT_THROW(worst_ratio({}), MissError);
  EXPECT_THROW(worst_ratio({0.3, std::numeric_limits<double>::quiet_NaN()}), MissError);
  EXPECT_THROW(worst_ratio({0.3, std::numeric_limits<double>::infinity()}), MissError);
  EXPECT_THROW(worst_ratio({-0.1}), MissError);
}

// ----------------------------------------------------------------------------
//  Record per cell
// ----------------------------------------------------------------------------
TEST(Misses, RecordReadsBack) {
  const std::vector<ArcError> arcs = read_arc_errors(write_arc_errors({{"A->Y", 0.25}, {"B->Y", 3.02}}), "x.arcs");
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[1].arc, "B->Y");
  EXPECT_DOUBLE_EQ(arcs[1].ratio, 3.02);
}

TEST(Misses, MissingOrGarbledRecordFails) {
  EXPECT_THROW(read_arc_errors_file("/nonexistent/uftex__nor2_svt.arcs"), MissError);
  for (const char* text : {"B->Y\n", "B->Y abc\n", "B->Y 0.5x\n", "B->Y 0.5 1\n", "BY 0.5\n", "B->Y nan\n",
                           "B->Y -0.5\n", "A->Y 0.2\nA->Y 0.3\n", "# no arc\n", ""})
    EXPECT_THROW(read_arc_errors(text, "x.arcs"), MissError) << text;
}

// ----------------------------------------------------------------------------
//  Pending rows
// ----------------------------------------------------------------------------
TEST(Misses, PendingKeyIsNoGateRow) {
  EXPECT_EQ(pending_key("uftex__nor2_svt", "B->Y", "tt_025C_1v80"), nor2_key);
  const auto rows = regress::read_pending(nor2_key + "  Centres miss by 3.02 times the arcs bound.\n");
  EXPECT_TRUE(regress::gate_rows(rows).empty());
}

TEST(Misses, UnlistedMissNamedWithItsError) {
  const std::vector<CellArcs> cells{{"uftex__nor2_svt", {{"A->Y", 0.99}, {"B->Y", 1.01}}}};
  const auto unlisted = unlisted_misses(cells, "tt_025C_1v80", {});
  ASSERT_EQ(unlisted.size(), 1u);
  EXPECT_NE(unlisted[0].find(nor2_key), std::string::npos);
  EXPECT_NE(unlisted[0].find("1.01"), std::string::npos);
  EXPECT_TRUE(unlisted_misses(cells, "tt_025C_1v80", {{nor2_key, "Centres miss."}}).empty());
  EXPECT_EQ(unlisted_misses(cells, "tt_n40C_1v80", {{nor2_key, "Centres miss."}}).size(), 1u);
}

// ----------------------------------------------------------------------------
//  Cell group less one arc
// ----------------------------------------------------------------------------
TEST(Misses, ArcLeftOutOfCellGroup) {
  const std::string both = cell_group("uftex__nor2_svt", {"A", "B"}, {"A", "B"});
  EXPECT_EQ(liberty::timing_groups(both), 2);
  EXPECT_EQ(liberty::without_arc(both, "B"), cell_group("uftex__nor2_svt", {"A", "B"}, {"A"}));
  EXPECT_EQ(liberty::without_arc(both, "A"), cell_group("uftex__nor2_svt", {"A", "B"}, {"B"}));
  EXPECT_THROW(liberty::without_arc(both, "C"), liberty::WriterError);
  EXPECT_THROW(liberty::without_arc(both.substr(0, both.size() / 2), "B"), liberty::WriterError);
}

// ----------------------------------------------------------------------------
//  Liberty step
// ----------------------------------------------------------------------------
TEST(Misses, LibraryStepStopsOnUnlistedMiss) {
  Folder            folder("3.02");
  const std::string text = folder.library(folder.pending(""));
  EXPECT_EQ(text.rfind("failed: ", 0), 0u) << text;
  EXPECT_NE(text.find(nor2_key), std::string::npos) << text;
  EXPECT_NE(text.find("3.02"), std::string::npos) << text;
}

TEST(Misses, LibraryStepLeavesListedMissOut) {
  Folder            folder("1.01");
  const std::string text = folder.library(folder.pending(nor2_key + "  Centres miss by 1.01 times the arcs bound.\n"));
  ASSERT_EQ(text.rfind("failed: ", 0), std::string::npos) << text;
  EXPECT_NE(text.find("uftex__nor2_svt B->Y is left out: its centres miss by 1.01 times"), std::string::npos);
  const std::size_t nor2 = text.find("cell (\"uftex__nor2_svt\")");
  ASSERT_NE(nor2, std::string::npos);
  EXPECT_EQ(text.find("related_pin : \"B\";", nor2), std::string::npos);
  EXPECT_NE(text.find("related_pin : \"A\";", nor2), std::string::npos);
  EXPECT_NE(text.find("related_pin : \"B\";", text.find("cell (\"uftex__nand2_svt\")")), std::string::npos);
}

TEST(Misses, LibraryStepKeepsArcJustInside) {
  Folder            folder("0.99");
  const std::string text = folder.library(folder.pending(""));
  ASSERT_EQ(text.rfind("failed: ", 0), std::string::npos) << text;
  EXPECT_EQ(text.find("is left out"), std::string::npos);
  EXPECT_NE(text.find("related_pin : \"B\";", text.find("cell (\"uftex__nor2_svt\")")), std::string::npos);
}

TEST(Misses, LibraryStepFailsOnMissingOrGarbledRecord) {
  {
    Folder folder("0.5");
    fs::remove(folder.file("uftex__nor2_svt.arcs"));
    EXPECT_NE(folder.library(folder.pending("")).find("cannot read"), std::string::npos);
  }
  {
    Folder folder("O.5");
    EXPECT_NE(folder.library(folder.pending("")).find("unparsed line"), std::string::npos);
  }
  {
    Folder folder("0.5");
    ngspice::write_text(folder.file("uftex__nor2_svt.arcs"), "A->Y 0.5\n");
    EXPECT_NE(folder.library(folder.pending("")).find("does not list the arcs"), std::string::npos);
  }
  {
    Folder folder("0.5");
    EXPECT_EQ(folder.library(folder.file("no_pending")).rfind("failed: ", 0), 0u);
  }
}

// ----------------------------------------------------------------------------
//  Verilog step
// ----------------------------------------------------------------------------
TEST(Misses, VerilogStepLeavesMissedPathOut) {
  Folder folder("1.01");
  folder.config.cell_dir = UFTEX_SOURCE_DIR "/cells";
  for (const char* cell : {"uftex__inv_svt", "uftex__nand2_svt", "uftex__nor2_svt"})
    ngspice::write_text(folder.file(std::string(cell) + ".specify"),
                        std::string("# related output rise fall (ns)\nA Y 0.1 0.05\n") +
                            (std::string(cell) == "uftex__inv_svt" ? "" : "B Y 0.13 0.06\n"));
  run_verilog(folder.config, folder.path.string(), folder.file("verilog"));
  const std::string nor2  = ngspice::read_text(folder.file("verilog/uftex__nor2_svt.v"));
  const std::string nand2 = ngspice::read_text(folder.file("verilog/uftex__nand2_svt.v"));
  EXPECT_NE(nor2.find("(A => Y) = (0.1, 0.05);"), std::string::npos) << nor2;
  EXPECT_EQ(nor2.find("(B => Y)"), std::string::npos) << nor2;
  EXPECT_NE(nand2.find("(B => Y) = (0.13, 0.06);"), std::string::npos) << nand2;

  fs::remove(folder.file("uftex__nand2_svt.arcs"));
  EXPECT_THROW(run_verilog(folder.config, folder.path.string(), folder.file("verilog")), MissError);
}
