// ============================================================================
//  test_derate_check.cpp  OpenSTA output, derate.csv and the factor check
// ============================================================================
#include "liberty/derate_check.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

using uftex::liberty::check_factor;
using uftex::liberty::DerateCheckError;
using uftex::liberty::DerateComparison;
using uftex::liberty::factor_limit;

namespace {

// ----------------------------------------------------------------------------
//  Scratch files
// ----------------------------------------------------------------------------
class DerateFiles : public ::testing::Test {
 protected:
  void SetUp() override {
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    root_ = fs::temp_directory_path() / ("uftex_derate_" + std::string(test->name()) + "_" + std::to_string(::getpid()));
    fs::create_directories(root_);
  }
  void TearDown() override { fs::remove_all(root_); }

  std::string write(const std::string& name, const std::string& text) {
    const fs::path path = root_ / name;
    std::ofstream(path) << text;
    return path.string();
  }

  fs::path root_;
};

// Message of the DerateCheckError that the call throws, or "" when it throws none
template <typename Call>
std::string failure(Call call) {
  try {
    call();
  } catch (const DerateCheckError& error) {
    return error.what();
  }
  return "";
}

const std::string good_log =
    "library uftex__tt_025C_1v80\n"
    "value default uftex__inv_svt A->Y cell_rise 0.0765862443\n"
    "value default uftex__inv_svt A->Y rise_transition 0.0599629513\n"
    "value tt_n40C_1v80 uftex__inv_svt A->Y cell_rise 0.0836533967\n"
    "end 3\n";

const std::string csv_header =
    "corner,family,cell,figure,arc,temperature,value_ns,ratio,fitted_ratio,residual,k_temp,extrapolated,run\n";

const std::string csv_rows =
    "tt,svt,uftex__inv_svt,cell_rise,A->Y,-40,0.0840697065,1.0977129,1.09227704,0.00543586627,-0.00141964671,no,make\n"
    "tt,svt,uftex__inv_svt,cell_rise,A->Y,25,0.0765862425,1,1,0,-0.00141964671,no,make\n";

}  // namespace

// ----------------------------------------------------------------------------
//  OpenSTA output
// ----------------------------------------------------------------------------
TEST(StaLog, ReadsEveryValue) {
  const auto log = uftex::liberty::parse_sta_log(good_log, "derate.log");
  EXPECT_EQ(log.library, "uftex__tt_025C_1v80");
  ASSERT_EQ(log.values.size(), 3u);
  EXPECT_DOUBLE_EQ(uftex::liberty::sta_value(log, "tt_n40C_1v80", "uftex__inv_svt", "A->Y", "cell_rise"), 0.0836533967);
  EXPECT_DOUBLE_EQ(uftex::liberty::sta_value(log, "default", "uftex__inv_svt", "A->Y", "rise_transition"), 0.0599629513);
}

TEST(StaLog, MissingValueFails) {
  const auto log = uftex::liberty::parse_sta_log(good_log, "derate.log");
  EXPECT_NE(failure([&] { uftex::liberty::sta_value(log, "tt_125C_1v80", "uftex__inv_svt", "A->Y", "cell_rise"); })
                .find("no cell_rise of uftex__inv_svt A->Y under tt_125C_1v80"),
            std::string::npos);
}

TEST(StaLog, WarningFails) {
  const std::string text = "library uftex__tt_025C_1v80\n"
                           "Warning 1230: derate.lib line 1366, scaling_factors nosuch not found.\n" +
                           good_log.substr(good_log.find('\n') + 1);
  const std::string message = failure([&] { uftex::liberty::parse_sta_log(text, "derate.log"); });
  EXPECT_NE(message.find("derate.log line 2: OpenSTA warning: Warning 1230"), std::string::npos) << message;
}

TEST(StaLog, ErrorFails) {
  const std::string text = good_log + "Error 475: derate.tcl line 1, operating condition 'tt_n40C_1v80' not found.\n";
  EXPECT_NE(failure([&] { uftex::liberty::parse_sta_log(text, "derate.log"); }).find("OpenSTA error"), std::string::npos);
}

TEST(StaLog, EmptyOutputFails) {
  EXPECT_NE(failure([] { uftex::liberty::parse_sta_log("", "derate.log"); }).find("empty OpenSTA output"),
            std::string::npos);
}

TEST(StaLog, OutputWithoutValuesFails) {
  EXPECT_NE(failure([] { uftex::liberty::parse_sta_log("library uftex__tt_025C_1v80\nend 0\n", "derate.log"); })
                .find("holds no value"),
            std::string::npos);
}

TEST(StaLog, TruncatedOutputFails) {
  const std::string text = good_log.substr(0, good_log.find("end"));
  EXPECT_NE(failure([&] { uftex::liberty::parse_sta_log(text, "derate.log"); }).find("stops before its end line"),
            std::string::npos);
}

TEST(StaLog, EndCountUnequalToValuesFails) {
  std::string text = good_log;
  text.replace(text.find("end 3"), 5, "end 4");
  EXPECT_NE(failure([&] { uftex::liberty::parse_sta_log(text, "derate.log"); }).find("line 5: end line counts 4"),
            std::string::npos);
}

TEST(StaLog, GarbledNumberFails) {
  std::string text = good_log;
  text.replace(text.find("0.0599629513"), 12, "0.05996x9513");
  EXPECT_NE(failure([&] { uftex::liberty::parse_sta_log(text, "derate.log"); })
                .find("derate.log line 3: value \"0.05996x9513\" is not a number"),
            std::string::npos);
}

TEST(StaLog, ShortLineFails) {
  std::string text = good_log;
  text.replace(text.find(" 0.0599629513"), 13, "");
  EXPECT_NE(failure([&] { uftex::liberty::parse_sta_log(text, "derate.log"); }).find("line 3: unexpected line"),
            std::string::npos);
}

TEST(StaLog, OtherLineFails) {
  const std::string text = "OpenSTA 3.1.0\n" + good_log;
  EXPECT_NE(failure([&] { uftex::liberty::parse_sta_log(text, "derate.log"); }).find("line 1: unexpected line"),
            std::string::npos);
}

TEST(StaLog, RepeatedValueFails) {
  std::string text = good_log;
  text.insert(text.find("end"), "value default uftex__inv_svt A->Y cell_rise 0.0765862443\n");
  EXPECT_NE(failure([&] { uftex::liberty::parse_sta_log(text, "derate.log"); }).find("repeated value"),
            std::string::npos);
}

TEST_F(DerateFiles, MissingLogFails) {
  const std::string path = (root_ / "none.log").string();
  EXPECT_NE(failure([&] { uftex::liberty::read_sta_log(path); }).find("cannot read " + path), std::string::npos);
}

TEST_F(DerateFiles, EmptyLogFileFails) {
  const std::string path = write("empty.log", "");
  EXPECT_NE(failure([&] { uftex::liberty::read_sta_log(path); }).find(path + ": empty OpenSTA output"),
            std::string::npos);
}

// ----------------------------------------------------------------------------
//  derate.csv
// ----------------------------------------------------------------------------
TEST_F(DerateFiles, ReadsDerateRows) {
  const auto rows = uftex::liberty::load_derate_csv(write("derate.csv", csv_header + csv_rows));
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].cell, "uftex__inv_svt");
  EXPECT_EQ(rows[0].arc, "A->Y");
  EXPECT_DOUBLE_EQ(rows[0].temperature, -40);
  EXPECT_DOUBLE_EQ(rows[1].value, 0.0765862425);
  EXPECT_DOUBLE_EQ(rows[1].k, -0.00141964671);
}

TEST_F(DerateFiles, MissingColumnFailsWithFileAndLine) {
  std::string header = csv_header;
  header.erase(header.find(",k_temp"), 7);
  const std::string path = write("derate.csv", header + csv_rows);
  EXPECT_NE(failure([&] { uftex::liberty::load_derate_csv(path); }).find(path + ":1:"), std::string::npos);
}

TEST_F(DerateFiles, GarbledNumberFailsWithFileAndLine) {
  std::string rows = csv_rows;
  rows.replace(rows.find("0.0765862425"), 12, "0.07658b2425");
  const std::string path = write("derate.csv", csv_header + rows);
  EXPECT_NE(failure([&] { uftex::liberty::load_derate_csv(path); }).find(path + ":3: '0.07658b2425' is not a number"),
            std::string::npos);
}

TEST_F(DerateFiles, MissingDerateFileFails) {
  const std::string path = (root_ / "derate.csv").string();
  EXPECT_NE(failure([&] { uftex::liberty::load_derate_csv(path); }).find("cannot read " + path), std::string::npos);
}

// ----------------------------------------------------------------------------
//  Library factors
// ----------------------------------------------------------------------------
namespace {

const std::string library_text =
    "library (\"uftex__tt_025C_1v80\") {\n"
    "    nom_temperature : 25.0000000000;\n"
    "    scaling_factors (\"uftex__inv_svt_temperature\") {\n"
    "        k_temp_cell_rise : -0.0014196467;\n"
    "        k_temp_cell_fall : 0.0004556111;\n"
    "        k_temp_rise_transition : 0.0001377550;\n"
    "        k_temp_fall_transition : 0.0009747099;\n"
    "    }\n"
    "    cell (\"uftex__inv_svt\") {\n"
    "        scaling_factors : \"uftex__inv_svt_temperature\";\n"
    "        area : 3.7536000000;\n"
    "    }\n"
    "}\n";

}  // namespace

TEST_F(DerateFiles, ReadsLibraryFactors) {
  const auto factors = uftex::liberty::read_library_factors(write("derate.lib", library_text));
  EXPECT_DOUBLE_EQ(factors.nom_temperature, 25);
  ASSERT_EQ(factors.cells.count("uftex__inv_svt"), 1u);
  EXPECT_DOUBLE_EQ(factors.cells.at("uftex__inv_svt").at("cell_rise"), -0.0014196467);
  EXPECT_DOUBLE_EQ(factors.cells.at("uftex__inv_svt").at("fall_transition"), 0.0009747099);
}

TEST_F(DerateFiles, CellNamingMissingGroupFails) {
  std::string text = library_text;
  text.replace(text.find("\"uftex__inv_svt_temperature\";"), 28, "\"uftex__inv_svt_derate\";");
  const std::string path = write("derate.lib", text);
  EXPECT_NE(failure([&] { uftex::liberty::read_library_factors(path); })
                .find(path + " line 10: cell uftex__inv_svt names scaling_factors \"uftex__inv_svt_derate\""),
            std::string::npos);
}

// OpenSTA reads a misspelled factor as absent, without a warning
TEST_F(DerateFiles, MisspelledFactorFails) {
  std::string text = library_text;
  text.replace(text.find("k_temp_cell_rise"), 16, "k_temp_cell_rize");
  const std::string path = write("derate.lib", text);
  EXPECT_NE(failure([&] { uftex::liberty::read_library_factors(path); }).find(path + " line 4: unknown factor"),
            std::string::npos);
}

TEST_F(DerateFiles, GarbledFactorFails) {
  std::string text = library_text;
  text.replace(text.find("0.0004556111"), 12, "0.00045S6111");
  const std::string path = write("derate.lib", text);
  EXPECT_NE(failure([&] { uftex::liberty::read_library_factors(path); }).find(path + " line 5: garbled line"),
            std::string::npos);
}

TEST_F(DerateFiles, BlankLineInGroupFails) {
  std::string text = library_text;
  text.insert(text.find("        k_temp_cell_fall"), "\n");
  const std::string path = write("derate.lib", text);
  EXPECT_NE(failure([&] { uftex::liberty::read_library_factors(path); }).find(path + " line 5: garbled line"),
            std::string::npos);
}

// The cell line then falls inside the scaling_factors group
TEST_F(DerateFiles, UnclosedGroupFails) {
  std::string text = library_text;
  text.erase(text.find("    }\n    cell"), 6);
  const std::string path = write("derate.lib", text);
  EXPECT_NE(failure([&] { uftex::liberty::read_library_factors(path); }).find(path + " line 8: garbled line"),
            std::string::npos);
}

TEST_F(DerateFiles, LibraryWithoutNominalTemperatureFails) {
  std::string text = library_text;
  text.erase(text.find("    nom_temperature"), 38);
  const std::string path = write("derate.lib", text);
  EXPECT_NE(failure([&] { uftex::liberty::read_library_factors(path); }).find("no nom_temperature"),
            std::string::npos);
}

// ----------------------------------------------------------------------------
//  Hand calculation
// ----------------------------------------------------------------------------
// 0.1 ns at 25 C with k = -0.0014 per C gives 0.1 x (1 + 0.091) = 0.1091 ns at -40 C
TEST(FactorCheck, ExactValuePasses) {
  const auto check = check_factor(0.1091, 0.1, -0.0014, -40, 25);
  EXPECT_NEAR(check.expected, 0.1091, 1e-15);
  EXPECT_NEAR(check.error, 0, 1e-12);
  EXPECT_TRUE(check.passes);
}

TEST(FactorCheck, JustInsideLimitPasses) {
  EXPECT_TRUE(check_factor(0.1091 * (1 + 0.99 * factor_limit), 0.1, -0.0014, -40, 25).passes);
  EXPECT_TRUE(check_factor(0.1091 * (1 - 0.99 * factor_limit), 0.1, -0.0014, -40, 25).passes);
}

TEST(FactorCheck, JustOutsideLimitFails) {
  EXPECT_FALSE(check_factor(0.1091 * (1 + 1.01 * factor_limit), 0.1, -0.0014, -40, 25).passes);
  EXPECT_FALSE(check_factor(0.1091 * (1 - 1.01 * factor_limit), 0.1, -0.0014, -40, 25).passes);
}

TEST(FactorCheck, DoubledFactorFails) {
  EXPECT_FALSE(check_factor(0.1 * (1 + 2 * -0.0014 * -65), 0.1, -0.0014, -40, 25).passes);
}

TEST(FactorCheck, FlippedSignFails) {
  EXPECT_FALSE(check_factor(0.1 * (1 + 0.0014 * -65), 0.1, -0.0014, -40, 25).passes);
}

TEST(FactorCheck, FactorAboutAnotherNominalFails) {
  // k applied about 0 C rather than 25 C
  EXPECT_FALSE(check_factor(0.1 * (1 + -0.0014 * -40), 0.1, -0.0014, -40, 25).passes);
}

TEST(FactorCheck, NonPositiveExpectedValueFails) {
  const auto check = check_factor(0.0, 0.1, -0.02, 125, 25);
  EXPECT_FALSE(check.passes);
  EXPECT_TRUE(std::isnan(check.error));
}

// ----------------------------------------------------------------------------
//  Comparison
// ----------------------------------------------------------------------------
namespace {

DerateComparison compared(const std::string& cell, double derated, double characterised) {
  DerateComparison row;
  row.corner        = "tt";
  row.family        = "svt";
  row.cell          = cell;
  row.figure        = "cell_rise";
  row.arc           = "A->Y";
  row.temperature   = -40;
  row.derated       = derated;
  row.characterised = characterised;
  row.run           = "make on config/ci.toml";
  return row;
}

}  // namespace

TEST(Comparison, WritesDifferenceInPicosecondsAndPercent) {
  const std::string text = uftex::liberty::comparison_csv({compared("uftex__inv_svt", 0.102, 0.1)});
  EXPECT_NE(text.find("tt,svt,uftex__inv_svt,cell_rise,A->Y,-40,0.102,0.1,2.0000,2.0000,no,make on config/ci.toml\n"),
            std::string::npos)
      << text;
}

TEST(Comparison, LargestDifferenceInBothOrders) {
  const auto small = compared("uftex__inv_svt", 0.101, 0.1);
  const auto large = compared("uftex__nand2_svt", 0.097, 0.1);
  EXPECT_EQ(uftex::liberty::largest_difference({small, large})->cell, "uftex__nand2_svt");
  EXPECT_EQ(uftex::liberty::largest_difference({large, small})->cell, "uftex__nand2_svt");
  EXPECT_EQ(uftex::liberty::largest_difference({}), nullptr);
}
