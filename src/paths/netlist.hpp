// ============================================================================
//  netlist.hpp  Mapped structural Verilog and its logic
// ============================================================================
#pragma once

#include <cstdint>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::paths {

struct PathError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Text without its surrounding blanks
std::string trim(const std::string& text);

// Bits are named as the netlist and the timing report name them: "cin", "a[3]"
struct Instance {
  std::string                        name;
  std::string                        cell;
  std::map<std::string, std::string> pins;   // pin -> bit, or "1'b0" / "1'b1"
  int                                line = 0;
};

struct Netlist {
  std::string              path;
  std::string              module;
  std::vector<std::string> inputs;    // declared order, each bus from its least significant bit
  std::vector<std::string> outputs;
  std::vector<Instance>    instances;

  // Every bit names the bit that stands for its whole net, after the assign aliases. A net tied
  // to a constant is represented by "1'b0" or "1'b1".
  std::map<std::string, std::string> representative;

  const std::string& net(const std::string& bit) const;
  const Instance&    instance(const std::string& name) const;
};

// Reads one flat module of cell instances with named connections, wires, ports and assign
// statements between bits or to constants. Anything else throws with the file and line.
Netlist read_netlist(const std::string& path);

// ----------------------------------------------------------------------------
//  Cell functions
// ----------------------------------------------------------------------------
class Expression;

struct CellModel {
  std::string                 name;
  std::vector<std::string>    inputs;
  std::string                 output;
  std::shared_ptr<Expression> function;

  int evaluate(const std::map<std::string, int>& levels) const;
};

// Function over `inputs` in ~ ! & | ^, 1'b0, 1'b1 and parentheses; anything else throws with `where`
std::shared_ptr<Expression> parse_function(const std::string& text, const std::vector<std::string>& inputs,
                                           const std::string& where);

// Reads the assign statement of cells/CELL.v, in ~ ! & | ^ and parentheses
CellModel read_cell_model(const std::string& path, const std::string& cell);

// Pins and output function of each of `cells` in a written Liberty file. A missing or repeated
// cell, a pin that is neither input nor output, a bus, a second output, an output without a
// function, a function outside the operators of parse_function and a garbled file throw with
// the file and line.
std::map<std::string, CellModel> read_liberty_models(const std::string& path, const std::vector<std::string>& cells);

// Cells of a written Liberty file with an input that no timing group of the output names in its
// related_pin, in file order. A timing group without related_pin or naming a pin that is not an
// input throws, as do the faults that read_liberty_models refuses.
std::vector<std::string> untimed_cells(const std::string& path);

// ----------------------------------------------------------------------------
//  Evaluation
// ----------------------------------------------------------------------------
// Every net driven by exactly one primary input, constant or cell output, in an order where
// each instance follows the drivers of its inputs
class Logic {
 public:
  Logic(const Netlist& netlist, std::map<std::string, CellModel> models);

  // Level of every net; bit k of the vector is netlist.inputs[k]
  std::map<std::string, int> evaluate(std::uint64_t vector) const;

  const Netlist& netlist() const { return netlist_; }
  const std::map<std::string, CellModel>& models() const { return models_; }

 private:
  const Netlist&                   netlist_;
  std::map<std::string, CellModel> models_;
  std::vector<std::size_t>         order_;
};

}  // namespace uftex::paths
