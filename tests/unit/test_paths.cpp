// ============================================================================
//  test_paths.cpp  Mapped netlist, path file, vector search and path error
// ============================================================================
#include "config/config.hpp"
#include "paths/simulate.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <map>
#include <string>
#include <vector>

namespace fs = std::filesystem;

using uftex::paths::CellModel;
using uftex::paths::Logic;
using uftex::paths::PathError;
using uftex::paths::PathResult;

namespace {

std::string source(const std::string& relative) { return std::string(UFTEX_SOURCE_DIR) + "/" + relative; }
std::string case_file(const std::string& name) { return source("tests/cases/paths/" + name); }

std::map<std::string, CellModel> svt_models() {
  std::map<std::string, CellModel> models;
  for (const char* cell : {"uftex__inv_svt", "uftex__nand2_svt", "uftex__nor2_svt"})
    models.emplace(cell, uftex::paths::read_cell_model(source(std::string("cells/") + cell + ".v"), cell));
  return models;
}

// Runs `body`, expects a PathError and returns its message
template <typename Body>
std::string failure(Body body) {
  try {
    body();
  } catch (const PathError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no PathError";
  return "";
}

void expect_mentions(const std::string& message, std::initializer_list<const char*> parts) {
  for (const char* part : parts)
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
}

PathResult result(const std::string& library, double error) {
  PathResult row;
  row.family      = "svt";
  row.library     = library;
  row.path        = "a[0] rise -> s[3] fall";
  row.cells       = "uftex__nand2_svt uftex__inv_svt";
  row.spice_delay = 0.5e-9;
  row.sta_delay   = 0.5e-9 * (1 + error);
  row.error       = error;
  row.vector      = "a=1110 b=0000 cin=1";
  return row;
}

class Scratch {
 public:
  Scratch() {
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    root_ = fs::temp_directory_path() / ("uftex_paths_" + std::string(test->name()) + "_" + std::to_string(::getpid()));
    fs::remove_all(root_);
    fs::create_directories(root_);
  }
  ~Scratch() { fs::remove_all(root_); }

  std::string file(const std::string& name, const std::string& text) const {
    std::ofstream(root_ / name) << text;
    return (root_ / name).string();
  }

 private:
  fs::path root_;
};

}  // namespace

// ----------------------------------------------------------------------------
//  Netlist and cell models
// ----------------------------------------------------------------------------
TEST(PathNetlist, ReadsPortsInstancesAndAliases) {
  const auto netlist = uftex::paths::read_netlist(case_file("sensitise.v"));
  EXPECT_EQ(netlist.module, "sensitise");
  EXPECT_EQ(netlist.inputs, (std::vector<std::string>{"a", "b", "c"}));
  EXPECT_EQ(netlist.outputs, (std::vector<std::string>{"y", "z"}));
  ASSERT_EQ(netlist.instances.size(), 5u);
  EXPECT_EQ(netlist.instance("u3").cell, "uftex__nor2_svt");
  EXPECT_EQ(netlist.instance("u3").pins.at("Y"), "n3");
  EXPECT_EQ(netlist.net("n3"), netlist.net("y"));
  EXPECT_EQ(netlist.net("y"), "y");   // the port bit stands for the net
}

TEST(PathNetlist, BusesConstantsAndConcatenation) {
  Scratch scratch;
  const std::string path = scratch.file("bus.v",
                                        "module bus(a, s, t);\n"
                                        "  input [1:0] a;\n"
                                        "  output [1:0] s;\n"
                                        "  output t;\n"
                                        "  wire [1:0] a;\n"
                                        "  uftex__inv_svt g (.A(a[1]), .Y(s[0]));\n"
                                        "  assign {s[1], t} = {a[0], 1'b1};\n"
                                        "endmodule\n");
  const auto netlist = uftex::paths::read_netlist(path);
  EXPECT_EQ(netlist.inputs, (std::vector<std::string>{"a[0]", "a[1]"}));
  EXPECT_EQ(netlist.outputs, (std::vector<std::string>{"s[0]", "s[1]", "t"}));
  EXPECT_EQ(netlist.net("s[1]"), "a[0]");
  EXPECT_EQ(netlist.net("t"), "1'b1");

  const Logic logic(netlist, svt_models());
  const auto levels = logic.evaluate(0b01);   // a[0] = 1, a[1] = 0
  EXPECT_EQ(levels.at(netlist.net("s[0]")), 1);
  EXPECT_EQ(levels.at(netlist.net("s[1]")), 1);
  EXPECT_EQ(levels.at(netlist.net("t")), 1);
  EXPECT_EQ(uftex::paths::describe_vector(netlist, 0b01), "a=01");
}

TEST(PathNetlist, GarbledNetlistFailsWithFileAndLine) {
  expect_mentions(failure([] { uftex::paths::read_netlist(case_file("garbled_netlist.v")); }),
                  {"garbled_netlist.v:30:", "u3"});
}

TEST(PathNetlist, RefusesWhatAMappedNetlistDoesNotHold) {
  Scratch scratch;
  const std::string head = "module m(a, y);\n  input a;\n  output y;\n";
  const std::map<std::string, std::string> cases{
      {"always", head + "  always @(a) y = a;\nendmodule\n"},
      {"unconnected", head + "  uftex__inv_svt g (.A(), .Y(y));\nendmodule\n"},
      {"undeclared", head + "  uftex__inv_svt g (.A(q), .Y(y));\nendmodule\n"},
      {"width", head + "  assign y = 2'b01;\nendmodule\n"},
      {"second module", head + "endmodule\nmodule n();\nendmodule\n"},
      {"no endmodule", head}};
  for (const auto& [name, text] : cases) {
    const std::string path = scratch.file("case.v", text);
    const std::string message = failure([&] { uftex::paths::read_netlist(path); });
    EXPECT_NE(message.find("case.v:"), std::string::npos) << name << ": " << message;
  }
}

TEST(PathNetlist, DriversAndLoopsAreChecked) {
  Scratch scratch;
  const std::string head = "module m(a, y);\n  input a;\n  output y;\n  wire n;\n";
  const std::string two_drivers =
      scratch.file("two.v", head + "  uftex__inv_svt g (.A(a), .Y(y));\n  uftex__inv_svt h (.A(a), .Y(y));\nendmodule\n");
  const std::string loop =
      scratch.file("loop.v", head + "  uftex__nand2_svt g (.A(a), .B(y), .Y(n));\n  uftex__inv_svt h (.A(n), .Y(y));\nendmodule\n");
  const std::string floating = scratch.file("float.v", head + "  uftex__inv_svt g (.A(n), .Y(y));\nendmodule\n");
  const std::string unknown_pin =
      scratch.file("pin.v", head + "  uftex__inv_svt g (.A(a), .C(a), .Y(y));\nendmodule\n");

  const auto netlist_two = uftex::paths::read_netlist(two_drivers);
  expect_mentions(failure([&] { Logic(netlist_two, svt_models()); }), {"two.v:6:", "second driver"});
  const auto netlist_loop = uftex::paths::read_netlist(loop);
  expect_mentions(failure([&] { Logic(netlist_loop, svt_models()); }), {"loop.v:", "loop"});
  const auto netlist_float = uftex::paths::read_netlist(floating);
  expect_mentions(failure([&] { Logic(netlist_float, svt_models()); }), {"float.v:5:", "no driver"});
  const auto netlist_pin = uftex::paths::read_netlist(unknown_pin);
  expect_mentions(failure([&] { Logic(netlist_pin, svt_models()); }), {"pin.v:5:", "no pin C"});
}

TEST(PathNetlist, CellFunctionsComeFromTheVerilogModels) {
  const auto models = svt_models();
  const CellModel& nand2 = models.at("uftex__nand2_svt");
  const CellModel& nor2  = models.at("uftex__nor2_svt");
  EXPECT_EQ(nand2.inputs, (std::vector<std::string>{"A", "B"}));
  EXPECT_EQ(nand2.output, "Y");
  const int nand_table[4] = {1, 1, 1, 0}, nor_table[4] = {1, 0, 0, 0};
  for (int v = 0; v < 4; ++v) {
    const std::map<std::string, int> levels{{"A", v & 1}, {"B", v >> 1}};
    EXPECT_EQ(nand2.evaluate(levels), nand_table[v]) << v;
    EXPECT_EQ(nor2.evaluate(levels), nor_table[v]) << v;
  }
  expect_mentions(failure([] { uftex::paths::read_cell_model(case_file("uftex__bad_model.v"), "uftex__bad_model"); }),
                  {"uftex__bad_model.v:9", "C is not an input"});
}

TEST(PathNetlist, KitCellFunctionsComeFromTheLibrary) {
  const std::vector<std::string> cells{"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1",
                                       "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2i_1"};
  const auto models = uftex::paths::read_liberty_models(case_file("uftex_hd__tt_025C_1v80_cells.lib"), cells);
  ASSERT_EQ(models.size(), 4u);
  const CellModel& a21oi = models.at("sky130_fd_sc_hd__a21oi_1");
  const CellModel& mux2i = models.at("sky130_fd_sc_hd__mux2i_1");
  EXPECT_EQ(a21oi.inputs, (std::vector<std::string>{"A1", "A2", "B1"}));
  EXPECT_EQ(a21oi.output, "Y");
  EXPECT_EQ(mux2i.inputs, (std::vector<std::string>{"A0", "A1", "S"}));
  EXPECT_EQ(models.at("sky130_fd_sc_hd__nand3_1").inputs, (std::vector<std::string>{"A", "B", "C"}));

  // Y = !((A1 & A2) | B1) and Y = S ? !A1 : !A0, every input vector
  for (int v = 0; v < 8; ++v) {
    const int a = v & 1, b = (v >> 1) & 1, c = v >> 2;
    EXPECT_EQ(a21oi.evaluate({{"A1", a}, {"A2", b}, {"B1", c}}), 1 - ((a & b) | c)) << v;
    EXPECT_EQ(mux2i.evaluate({{"A0", a}, {"A1", b}, {"S", c}}), 1 - (c ? b : a)) << v;
    EXPECT_EQ(models.at("sky130_fd_sc_hd__nand3_1").evaluate({{"A", a}, {"B", b}, {"C", c}}), 1 - (a & b & c)) << v;
  }
  EXPECT_EQ(models.at("sky130_fd_sc_hd__inv_2").evaluate({{"A", 0}}), 1);
  EXPECT_EQ(models.at("sky130_fd_sc_hd__inv_2").evaluate({{"A", 1}}), 0);
}

TEST(PathNetlist, GarbledOrIncompleteLibraryFails) {
  Scratch scratch;
  const std::string head = "library (\"uftex_hd__tt_025C_1v80\") {\n  nom_voltage : 1.8;\n";
  const std::string a21oi =
      "  cell (\"sky130_fd_sc_hd__a21oi_1\") {\n"
      "    pin (\"A1\") { direction : \"input\"; }\n"
      "    pin (\"A2\") { direction : \"input\"; }\n"
      "    pin (\"B1\") { direction : \"input\"; }\n"
      "    pin (\"Y\") { direction : \"output\"; function : \"(!A2&!B1) | (!A1&!B1)\"; }\n"
      "  }\n";
  const std::string good = head + a21oi + "}\n";
  const std::vector<std::string> cell{"sky130_fd_sc_hd__a21oi_1"};
  EXPECT_NO_THROW(uftex::paths::read_liberty_models(scratch.file("good.lib", good), cell));

  const auto edit = [&](const std::string& from, const std::string& to) {
    std::string text = good;
    const std::size_t at = text.find(from);
    if (at == std::string::npos) ADD_FAILURE() << from;
    return text.replace(at, from.size(), to);
  };
  const std::map<std::string, std::pair<std::string, std::string>> cases{
      {"missing cell", {head + "}\n", "holds no cell sky130_fd_sc_hd__a21oi_1"}},
      {"cell twice", {head + a21oi + a21oi + "}\n", ":9: cell sky130_fd_sc_hd__a21oi_1 is given twice"}},
      {"no function", {edit(" function : \"(!A2&!B1) | (!A1&!B1)\";", ""), ":7: output Y"}},
      {"unknown input", {edit("(!A2&!B1)", "(!A3&!B1)"), "A3 is not an input"}},
      {"plus operator", {edit("(!A2&!B1) | (!A1&!B1)", "(!A2&!B1) + (!A1&!B1)"), "text after the end"}},
      {"inout pin", {edit("pin (\"B1\") { direction : \"input\"", "pin (\"B1\") { direction : \"inout\""),
                     ":6: pin B1 of sky130_fd_sc_hd__a21oi_1 is inout"}},
      {"no direction", {edit("pin (\"A2\") { direction : \"input\"; }", "pin (\"A2\") { }"), ":5: pin A2"}},
      {"second output",
       {edit("pin (\"B1\") { direction : \"input\"; }", "pin (\"B1\") { direction : \"output\"; function : \"A1\"; }"),
        "second output, Y"}},
      {"bus", {edit("pin (\"A1\") {", "bus (\"A1\") {"), ":4: cell sky130_fd_sc_hd__a21oi_1 has a bus"}},
      {"unclosed group", {head + a21oi, ":1: group library is never closed"}},
      {"unclosed comment", {edit("nom_voltage", "/* nom_voltage"), ":2: comment is never closed"}},
      {"no semicolon", {edit("nom_voltage : 1.8;", "nom_voltage : 1.8"), ":3: expected ';'"}},
      {"unclosed string", {edit("\"input\"; }\n    pin (\"A2\")", "\"input; }\n    pin (\"A2\")"),
                           ":4: string is never closed"}},
      {"two libraries", {good + good, "only one library"}},
      {"not a library", {"cell (\"x\") {\n}\n", ":1: the file does not begin with a library group"}},
      {"empty", {"", "expected an attribute or group, found end of file"}}};
  for (const auto& [name, entry] : cases) {
    const std::string path = scratch.file("case.lib", entry.first);
    const std::string message = failure([&] { uftex::paths::read_liberty_models(path, cell); });
    EXPECT_NE(message.find(entry.second), std::string::npos) << name << ": " << message;
    EXPECT_NE(message.find("case.lib"), std::string::npos) << name << ": " << message;
  }
  expect_mentions(failure([&] { uftex::paths::read_liberty_models("/nonexistent/x.lib", cell); }), {"cannot read"});
}

TEST(PathNetlist, CellsWithAnUntimedInputAreFound) {
  // The fixture keeps the timing of inv_2 only
  EXPECT_EQ(uftex::paths::untimed_cells(case_file("uftex_hd__tt_025C_1v80_cells.lib")),
            (std::vector<std::string>{"sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2i_1"}));

  // mux2i_1 without its S arc, as the liberty step leaves a missed arc out; A0 and A1 share a
  // related_pin list
  Scratch scratch;
  const auto library = [](const std::string& timing) {
    return "library (\"uftex_hd__ss_n40C_1v60\") {\n"
           "  cell (\"sky130_fd_sc_hd__inv_2\") {\n"
           "    pin (\"A\") { direction : \"input\"; }\n"
           "    pin (\"Y\") { direction : \"output\"; function : \"(!A)\"; timing () { related_pin : \"A\"; } }\n"
           "  }\n"
           "  cell (\"sky130_fd_sc_hd__mux2i_1\") {\n"
           "    pin (\"A0\") { direction : \"input\"; }\n"
           "    pin (\"A1\") { direction : \"input\"; }\n"
           "    pin (\"S\") { direction : \"input\"; }\n"
           "    pin (\"Y\") { direction : \"output\"; function : \"(!A0&!S) | (!A1&S)\";\n" +
           timing + "    }\n  }\n}\n";
  };
  const std::string all  = "      timing () { related_pin : \"A0 A1\"; }\n      timing () { related_pin : \"S\"; }\n";
  const std::string no_s = "      timing () { related_pin : \"A0 A1\"; }\n";
  EXPECT_TRUE(uftex::paths::untimed_cells(scratch.file("all.lib", library(all))).empty());
  EXPECT_EQ(uftex::paths::untimed_cells(scratch.file("no_s.lib", library(no_s))),
            (std::vector<std::string>{"sky130_fd_sc_hd__mux2i_1"}));
  expect_mentions(failure([&] {
                    uftex::paths::untimed_cells(scratch.file("related.lib", library("      timing () { }\n")));
                  }),
                  {"related.lib:11:", "without related_pin"});
  expect_mentions(failure([&] {
                    uftex::paths::untimed_cells(
                        scratch.file("other.lib", library("      timing () { related_pin : \"B\"; }\n")));
                  }),
                  {"other.lib:11:", "related_pin B is not an input"});
  expect_mentions(failure([&] { uftex::paths::untimed_cells(scratch.file("cut.lib", library(all).substr(0, 200))); }),
                  {"cut.lib:"});
}

// ----------------------------------------------------------------------------
//  Path file and vector search
// ----------------------------------------------------------------------------
TEST(PathVector, ThreeGatePathHasItsOnlySensitisingVector) {
  // a rises through u1 (nand2, needs b = 1) and u3 (nor2, needs n2 = 0, so c = 1); the only
  // vector before the edge is a = 0, b = 1, c = 1, index 0b110
  const auto netlist = uftex::paths::read_netlist(case_file("sensitise.v"));
  const Logic logic(netlist, svt_models());
  const auto paths = uftex::paths::read_paths(case_file("sensitise_true.csv")).paths;
  ASSERT_EQ(paths.size(), 1u);
  uftex::paths::check_path(paths[0], logic);
  const auto found = uftex::paths::find_vector(logic, paths[0]);
  EXPECT_EQ(found.vector, 0b110u);
  EXPECT_EQ(found.start_input, 0u);
  EXPECT_TRUE(found.start_rises);
  EXPECT_EQ(uftex::paths::describe_vector(netlist, found.vector), "a=0 b=1 c=1");
  EXPECT_EQ(paths[0].name(), "a rise -> y rise");
  EXPECT_EQ(paths[0].cells(), "uftex__nand2_svt uftex__nor2_svt");
  EXPECT_DOUBLE_EQ(paths[0].delay(), 0.13);
}

TEST(PathVector, PathThatNoVectorSensitisesFailsWithItsName) {
  // z = nand2(a, !a) holds 1 whatever a is
  const auto netlist = uftex::paths::read_netlist(case_file("sensitise.v"));
  const Logic logic(netlist, svt_models());
  const auto paths = uftex::paths::read_paths(case_file("sensitise_false.csv")).paths;
  uftex::paths::check_path(paths[0], logic);
  expect_mentions(failure([&] { uftex::paths::find_vector(logic, paths[0]); }),
                  {"no input vector sensitises path a rise -> z rise", "sensitise_false.csv"});
  expect_mentions(failure([&] { uftex::paths::choose_path(logic, paths); }), {"a rise -> z rise"});
}

TEST(PathVector, LongestSensitisedPathIsChosen) {
  // The false path is 0.15 ns and the true one 0.13 ns; the file lists the true one first
  const auto netlist = uftex::paths::read_netlist(case_file("sensitise.v"));
  const Logic logic(netlist, svt_models());
  const auto paths = uftex::paths::read_paths(case_file("sensitise_both.csv")).paths;
  ASSERT_EQ(paths.size(), 2u);
  EXPECT_EQ(paths[0].name(), "a rise -> z rise");
  const auto chosen = uftex::paths::choose_path(logic, paths);
  EXPECT_EQ(chosen.index, 1u);
  EXPECT_EQ(chosen.false_paths, (std::vector<std::string>{"a rise -> z rise"}));
  EXPECT_EQ(chosen.sensitisation.vector, 0b110u);
}

TEST(PathVector, EdgeThatTheLogicCannotGiveIsNotSensitised) {
  Scratch scratch;
  const std::string wrong_edge = scratch.file(
      "edge.csv",
      "# family=svt library=uftex__tt_025C_1v80\n"
      "order,instance,cell,from_pin,to_pin,from_net,to_net,edge,arc_delay_ns,arrival_ns,slew_ns\n"
      "0,-,-,-,-,-,a,rise,0,0,0.1\n"
      "1,u1,uftex__nand2_svt,A,Y,a,n1,rise,0.05,0.05,0.04\n"
      "2,u3,uftex__nor2_svt,A,Y,n1,y,fall,0.08,0.13,0.07\n");
  const auto netlist = uftex::paths::read_netlist(case_file("sensitise.v"));
  const Logic logic(netlist, svt_models());
  const auto paths = uftex::paths::read_paths(wrong_edge).paths;
  expect_mentions(failure([&] { uftex::paths::find_vector(logic, paths[0]); }), {"a rise -> y fall"});
}

TEST(PathFile, GarbledPathFileFailsWithFileAndLine) {
  expect_mentions(failure([] { uftex::paths::read_paths(case_file("garbled_path.csv")); }),
                  {"garbled_path.csv:4:", "10 fields"});

  Scratch scratch;
  const std::string comment = "# family=svt library=uftex__tt_025C_1v80\n";
  const std::string header  = comment + "order,instance,cell,from_pin,to_pin,from_net,to_net,edge,arc_delay_ns,arrival_ns,slew_ns\n";
  const std::map<std::string, std::pair<std::string, std::string>> cases{
      {"edge", {header + "0,-,-,-,-,-,a,up,0,0,0.1\n", ":3:"}},
      {"number", {header + "0,-,-,-,-,-,a,rise,0,0,0.1\n1,u1,uftex__nand2_svt,A,Y,a,n1,fall,0.O5,0.05,0.04\n", ":4:"}},
      {"chain", {header + "0,-,-,-,-,-,a,rise,0,0,0.1\n1,u1,uftex__nand2_svt,A,Y,b,n1,fall,0.05,0.05,0.04\n", ":4:"}},
      {"order", {header + "0,-,-,-,-,-,a,rise,0,0,0.1\n2,u1,uftex__nand2_svt,A,Y,a,n1,fall,0.05,0.05,0.04\n", ":4:"}},
      {"no port", {header + "1,u1,uftex__nand2_svt,A,Y,a,n1,fall,0.05,0.05,0.04\n", ":3:"}},
      {"header", {comment + "order,instance\n", ":2:"}},
      {"no comment", {header.substr(comment.size()) + "0,-,-,-,-,-,a,rise,0,0,0.1\n", ":1:"}},
      {"no library", {"# family=svt\n" + header.substr(comment.size()), ":1:"}},
      {"repeated key", {"# family=svt library=x family=lvt\n" + header.substr(comment.size()), ":1:"}},
      {"late comment", {header + "0,-,-,-,-,-,a,rise,0,0,0.1\n# start a\n", ":4:"}},
      {"no slew", {header + "0,-,-,-,-,-,a,rise,0,0,0\n", ":3:"}},
      {"no arc", {header + "0,-,-,-,-,-,a,rise,0,0,0.1\n", "no cell arc"}},
      {"no path", {header, "no path"}},
      {"empty", {"", "empty"}}};
  for (const auto& [name, entry] : cases) {
    const std::string path = scratch.file("path.csv", entry.first);
    const std::string message = failure([&] { uftex::paths::read_paths(path); });
    EXPECT_NE(message.find(entry.second), std::string::npos) << name << ": " << message;
  }
  expect_mentions(failure([] { uftex::paths::read_paths("/nonexistent/path.csv"); }), {"cannot read"});
}

TEST(PathFile, PathNotInTheNetlistFails) {
  Scratch scratch;
  const std::string header = "# family=svt library=uftex__tt_025C_1v80\n"
                             "order,instance,cell,from_pin,to_pin,from_net,to_net,edge,arc_delay_ns,arrival_ns,slew_ns\n";
  const std::string start  = "0,-,-,-,-,-,a,rise,0,0,0.1\n";
  const std::map<std::string, std::string> cases{
      {"instance", "1,u9,uftex__nand2_svt,A,Y,a,n1,fall,0.05,0.05,0.04\n"},
      {"cell", "1,u1,uftex__nor2_svt,A,Y,a,n1,fall,0.05,0.05,0.04\n"},
      {"pin", "1,u1,uftex__nand2_svt,B,Y,a,n1,fall,0.05,0.05,0.04\n"},
      {"net", "1,u1,uftex__nand2_svt,A,Y,a,n2,fall,0.05,0.05,0.04\n"},
      {"end", "1,u1,uftex__nand2_svt,A,Y,a,n1,fall,0.05,0.05,0.04\n"}};
  const auto netlist = uftex::paths::read_netlist(case_file("sensitise.v"));
  const Logic logic(netlist, svt_models());
  for (const auto& [name, row] : cases) {
    const auto paths = uftex::paths::read_paths(scratch.file("path.csv", header + start + row)).paths;
    const std::string message = failure([&] { uftex::paths::check_path(paths[0], logic); });
    EXPECT_NE(message.find("path.csv:4:"), std::string::npos) << name << ": " << message;
  }
}

TEST(PathFile, PathsOfAnotherLibraryOrFamilyFail) {
  const auto  config = uftex::config::load(source("config/ci.toml"));
  const std::string good = [] {
    std::ifstream input(case_file("sensitise_true.csv"));
    return std::string(std::istreambuf_iterator<char>(input), {});
  }();
  Scratch scratch;
  uftex::paths::PathRun run;
  run.library     = case_file("uftex__tt_025C_1v80_header.lib");
  run.family      = "svt";
  run.netlist     = case_file("sensitise.v");
  run.constraints = case_file("constraints.sdc");
  run.templates   = source("spice");
  const std::map<std::string, std::string> cases{
      {"library", "family=svt library=uftex__tt_125C_1v80"}, {"family", "family=lvt library=uftex__tt_025C_1v80"}};
  for (const auto& [name, header] : cases) {
    std::string text = good;
    text.replace(2, text.find('\n') - 2, header);
    run.path = scratch.file(name + ".csv", text);
    expect_mentions(failure([&] { uftex::paths::simulate_path(config, run); }),
                    {"not of svt on uftex__tt_025C_1v80"});
  }
}

// ----------------------------------------------------------------------------
//  Constraints and library conditions
// ----------------------------------------------------------------------------
TEST(PathConstraints, TransitionAndLoadAreRead) {
  const auto constraints = uftex::paths::read_constraints(case_file("constraints.sdc"));
  EXPECT_DOUBLE_EQ(constraints.input_transition, 0.1);
  EXPECT_DOUBLE_EQ(constraints.load, 0.005);
  expect_mentions(failure([] { uftex::paths::read_constraints(case_file("constraints_no_load.sdc")); }),
                  {"constraints_no_load.sdc", "no set_load"});
  expect_mentions(failure([] { uftex::paths::read_constraints(case_file("constraints_option.sdc")); }),
                  {"constraints_option.sdc:5:", "-rise"});
  expect_mentions(failure([] { uftex::paths::read_constraints("/nonexistent/x.sdc"); }), {"cannot read"});
}

TEST(PathConstraints, LibraryConditionsMatchTheName) {
  const auto conditions = uftex::paths::read_library_conditions(case_file("uftex__tt_025C_1v80_header.lib"));
  EXPECT_EQ(conditions.name, "uftex__tt_025C_1v80");
  EXPECT_EQ(conditions.process, "tt");
  EXPECT_DOUBLE_EQ(conditions.temperature, 25);
  EXPECT_DOUBLE_EQ(conditions.voltage, 1.8);
  expect_mentions(failure([] {
                    uftex::paths::read_library_conditions(case_file("uftex__tt_025C_1v80_wrong_temperature.lib"));
                  }),
                  {"uftex__tt_125C_1v80"});
}

TEST(PathConstraints, KitLibraryConditionsMatchTheName) {
  Scratch scratch;
  const auto header = [](const std::string& name, const std::string& temperature, const std::string& voltage) {
    return "library (\"" + name + "\") {\n    nom_temperature : " + temperature + ";\n    nom_voltage : " + voltage +
           ";\n    cell (\"sky130_fd_sc_hd__inv_2\") {\n    }\n}\n";
  };
  const auto conditions =
      uftex::paths::read_library_conditions(scratch.file("ss.lib", header("uftex_hd__ss_n40C_1v60", "-40", "1.6")));
  EXPECT_TRUE(conditions.kit);
  EXPECT_EQ(conditions.name, "uftex_hd__ss_n40C_1v60");
  EXPECT_EQ(conditions.corner, "ss_n40C_1v60");
  EXPECT_EQ(conditions.process, "ss");
  EXPECT_DOUBLE_EQ(conditions.temperature, -40);
  EXPECT_DOUBLE_EQ(conditions.voltage, 1.6);
  EXPECT_FALSE(uftex::paths::read_library_conditions(case_file("uftex__tt_025C_1v80_header.lib")).kit);

  expect_mentions(failure([&] {
                    uftex::paths::read_library_conditions(
                        scratch.file("voltage.lib", header("uftex_hd__ss_n40C_1v60", "-40", "1.8")));
                  }),
                  {"uftex_hd__ss_n40C_1v80"});
  expect_mentions(failure([&] {
                    uftex::paths::read_library_conditions(
                        scratch.file("name.lib", header("nokit__tt_025C_1v80", "25", "1.8")));
                  }),
                  {"nokit__tt_025C_1v80", "is not named"});
}

TEST(PathConstraints, LibraryMustSuitTheFamilyAndTheRun) {
  const auto ci      = uftex::config::load(source("config/ci.toml"));
  const auto default_run = uftex::config::load(source("config/default.toml"));
  const auto conditions = [](const std::string& name, const std::string& process, double temperature, double voltage,
                             bool kit) {
    uftex::paths::LibraryConditions library;
    library.name        = name;
    library.corner      = uftex::config::corner_name(process, temperature, voltage);
    library.process     = process;
    library.temperature = temperature;
    library.voltage     = voltage;
    library.kit         = kit;
    return library;
  };
  const auto kit_tt     = conditions("uftex_hd__tt_025C_1v80", "tt", 25, 1.8, true);
  const auto kit_ss     = conditions("uftex_hd__ss_n40C_1v60", "ss", -40, 1.6, true);
  const auto project_tt = conditions("uftex__tt_025C_1v80", "tt", 25, 1.8, false);

  EXPECT_NO_THROW(uftex::paths::check_library(ci, kit_tt, "kit"));
  EXPECT_NO_THROW(uftex::paths::check_library(ci, project_tt, "svt"));
  EXPECT_NO_THROW(uftex::paths::check_library(default_run, kit_ss, "kit"));
  expect_mentions(failure([&] { uftex::paths::check_library(ci, kit_tt, "svt"); }), {"a kit library", "svt"});
  expect_mentions(failure([&] { uftex::paths::check_library(ci, project_tt, "kit"); }), {"a project library", "kit"});
  expect_mentions(failure([&] { uftex::paths::check_library(ci, kit_ss, "kit"); }),
                  {"ss_n40C_1v60 is not a kit corner", "ci.toml"});
  expect_mentions(failure([&] {
                    uftex::paths::check_library(ci, conditions("uftex__tt_025C_1v60", "tt", 25, 1.6, false), "svt");
                  }),
                  {"nom_voltage 1.6"});
  expect_mentions(failure([&] {
                    uftex::paths::check_library(ci, conditions("uftex__ff_025C_1v80", "ff", 25, 1.8, false), "lvt");
                  }),
                  {"corner ff is not a corner"});

  // A kit corner of the configuration whose Liberty file the kit does not hold
  auto unshipped = ci;
  unshipped.kit_corners.push_back("tt_050C_1v80");
  expect_mentions(failure([&] {
                    uftex::paths::check_library(unshipped, conditions("uftex_hd__tt_050C_1v80", "tt", 50, 1.8, true),
                                                "kit");
                  }),
                  {"uftex_hd__tt_050C_1v80", "tt_050C_1v80"});
}

// ----------------------------------------------------------------------------
//  Path error and the worst result
// ----------------------------------------------------------------------------
TEST(PathBound, BoundOfTenPercent) {
  EXPECT_TRUE(uftex::paths::within_bound(uftex::paths::path_error(1.0999e-9, 1e-9)));
  EXPECT_FALSE(uftex::paths::within_bound(uftex::paths::path_error(1.1001e-9, 1e-9)));
  EXPECT_TRUE(uftex::paths::within_bound(uftex::paths::path_error(0.9001e-9, 1e-9)));
  EXPECT_FALSE(uftex::paths::within_bound(uftex::paths::path_error(0.8999e-9, 1e-9)));
  EXPECT_NEAR(uftex::paths::path_error(0.55e-9, 0.5e-9), 0.1, 1e-12);
  failure([] { uftex::paths::path_error(0.5e-9, 0); });
  failure([] { uftex::paths::path_error(0.5e-9, -1e-12); });
}

TEST(PathBound, WorstResultInBothOrders) {
  const std::vector<PathResult> first{result("uftex__tt_025C_1v80", 0.03), result("uftex__tt_125C_1v80", -0.08)};
  const std::vector<PathResult> second{result("uftex__tt_125C_1v80", -0.08), result("uftex__tt_025C_1v80", 0.03)};
  EXPECT_EQ(uftex::paths::worst_result(first), 1u);
  EXPECT_EQ(uftex::paths::worst_result(second), 0u);
  failure([] { uftex::paths::worst_result({}); });
}

TEST(PathBound, ResultFileRoundTripAndGarbledRows) {
  Scratch scratch;
  PathResult row = result("uftex__tt_n40C_1v80", 0.0218);
  row.false_paths  = 4;
  row.longest_sta  = 0.62915e-9;
  row.max_step     = 0.97e-12;
  row.halved_delay = 0.4999e-9;
  const std::string text = uftex::paths::result_header() + "\n" + uftex::paths::result_line(row) + "\n";
  const auto back = uftex::paths::read_results(scratch.file("good.csv", text));
  ASSERT_EQ(back.size(), 1u);
  EXPECT_EQ(back[0].library, "uftex__tt_n40C_1v80");
  EXPECT_EQ(back[0].vector, row.vector);
  EXPECT_EQ(back[0].false_paths, 4);
  EXPECT_NEAR(back[0].error, 0.0218, 1e-9);
  EXPECT_NEAR(back[0].spice_delay, 0.5e-9, 1e-18);

  // An error that does not follow from the delays, a short row and an empty file
  std::string edited = uftex::paths::result_line(row);
  edited.replace(edited.find(",0.0218,"), 8, ",0.0118,");
  expect_mentions(failure([&] {
                    uftex::paths::read_results(scratch.file("edited.csv", uftex::paths::result_header() + "\n" + edited + "\n"));
                  }),
                  {"edited.csv:2:", "does not follow"});
  expect_mentions(failure([&] {
                    uftex::paths::read_results(scratch.file("short.csv", uftex::paths::result_header() + "\nsvt,x\n"));
                  }),
                  {"short.csv:2:"});
  expect_mentions(failure([&] { uftex::paths::read_results(scratch.file("empty.csv", "")); }), {"empty"});
}

// ----------------------------------------------------------------------------
//  Deck
// ----------------------------------------------------------------------------
TEST(PathDeck, EveryInstanceInputAndLoadIsPresent) {
  const auto config  = uftex::config::load(source("config/ci.toml"));
  const auto netlist = uftex::paths::read_netlist(case_file("sensitise.v"));
  const Logic logic(netlist, svt_models());
  const auto paths = uftex::paths::read_paths(case_file("sensitise_true.csv")).paths;
  const auto library = uftex::paths::read_library_conditions(case_file("uftex__tt_025C_1v80_header.lib"));
  std::map<std::string, std::string> netlists;
  for (const char* cell : {"uftex__inv_svt", "uftex__nand2_svt", "uftex__nor2_svt"})
    netlists[cell] = source(std::string("cells/") + cell + ".sp");
  const auto deck =
      uftex::paths::path_deck(config, logic, paths[0], library, "svt", netlists, 5e-15, 0b110, source("spice"));

  EXPECT_EQ(deck.text.rfind("* UFTEX timed path a rise -> y rise: svt cells, uftex__tt_025C_1v80\n", 0), 0u);
  expect_mentions(deck.text, {"\n.lib \"", "\" tt\n", "\nVvpwr vpwr 0 1.8\n",
                              "\nVn_a n_a 0 pwl(0 0 1 0)\n", "\nVn_b n_b 0 1.8\n", "\nVn_c n_c 0 1.8\n",
                              "\nC_y_load n_y 0 5e-15\n", "\nC_z_load n_z 0 5e-15\n",
                              "\nXu1 n_a n_b 0 0 vpwr vpwr n_n1 uftex__nand2_svt\n",
                              "\nXu2 n_c 0 0 vpwr vpwr n_n2 uftex__inv_svt\n",
                              "\nXu3 n_n1 n_n2 0 0 vpwr vpwr n_y uftex__nor2_svt\n",
                              "\nXu4 n_a 0 0 vpwr vpwr n_na uftex__inv_svt\n",
                              "\nXu5 n_a n_na 0 0 vpwr vpwr n_z uftex__nand2_svt\n"});
  EXPECT_EQ(deck.start_source, "@vn_a");
  EXPECT_EQ(deck.end_node, "n_y");
  EXPECT_EQ(deck.path_nodes, (std::vector<std::string>{"n_a", "n_n1", "n_y"}));
}

TEST(PathDeck, KitCellsRunAtTheKitCornerSupply) {
  Scratch           scratch;
  const auto        config = uftex::config::load(source("config/ci.toml"));
  const std::string mapped = scratch.file("kit.v",
                                          "module kit(a, b, y);\n"
                                          "  input a;\n"
                                          "  input b;\n"
                                          "  output y;\n"
                                          "  wire n;\n"
                                          "  sky130_fd_sc_hd__nand3_1 u1 (.A(a), .B(b), .C(1'b1), .Y(n));\n"
                                          "  sky130_fd_sc_hd__inv_2 u2 (.A(n), .Y(y));\n"
                                          "endmodule\n");
  const std::string path_file = scratch.file(
      "path.csv",
      "# family=kit library=uftex_hd__ss_n40C_1v60\n"
      "order,instance,cell,from_pin,to_pin,from_net,to_net,edge,arc_delay_ns,arrival_ns,slew_ns\n"
      "0,-,-,-,-,-,a,rise,0,0,0.1\n"
      "1,u1,sky130_fd_sc_hd__nand3_1,A,Y,a,n,fall,0.05,0.05,0.04\n"
      "2,u2,sky130_fd_sc_hd__inv_2,A,Y,n,y,rise,0.03,0.08,0.03\n");
  std::map<std::string, std::string> netlists{
      {"sky130_fd_sc_hd__nand3_1",
       scratch.file("nand3.sp", ".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y\n.ends\n")},
      {"sky130_fd_sc_hd__inv_2", scratch.file("inv.sp", ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n")}};

  const auto netlist = uftex::paths::read_netlist(mapped);
  const Logic logic(netlist, uftex::paths::read_liberty_models(case_file("uftex_hd__tt_025C_1v80_cells.lib"),
                                                                {"sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_2"}));
  const auto paths = uftex::paths::read_paths(path_file).paths;
  uftex::paths::check_path(paths[0], logic);
  const auto found = uftex::paths::find_vector(logic, paths[0]);
  EXPECT_EQ(found.vector, 0b10u);

  uftex::paths::LibraryConditions library;
  library.name        = "uftex_hd__ss_n40C_1v60";
  library.corner      = "ss_n40C_1v60";
  library.process     = "ss";
  library.temperature = -40;
  library.voltage     = 1.6;
  library.kit         = true;
  const auto deck =
      uftex::paths::path_deck(config, logic, paths[0], library, "kit", netlists, 5e-15, found.vector, source("spice"));
  EXPECT_EQ(deck.text.rfind("* UFTEX timed path a rise -> y rise: kit cells, uftex_hd__ss_n40C_1v60\n", 0), 0u);
  expect_mentions(deck.text, {"\" ss\n", "\nVvpwr vpwr 0 1.6\n", "\nVn_a n_a 0 pwl(0 0 1 0)\n", "\nVn_b n_b 0 1.6\n",
                              "\nXu1 n_a n_b vpwr 0 0 vpwr vpwr n_n sky130_fd_sc_hd__nand3_1\n",
                              "\nXu2 n_n 0 0 vpwr vpwr n_y sky130_fd_sc_hd__inv_2\n", "nand3.sp\"\n",
                              "\nC_y_load n_y 0 5e-15\n"});
  EXPECT_EQ(deck.text.find("1.8"), std::string::npos);

  netlists.erase("sky130_fd_sc_hd__inv_2");
  expect_mentions(failure([&] {
                    uftex::paths::path_deck(config, logic, paths[0], library, "kit", netlists, 5e-15, found.vector,
                                            source("spice"));
                  }),
                  {"sky130_fd_sc_hd__inv_2", "no netlist"});
}
