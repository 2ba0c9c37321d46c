// ============================================================================
//  cell.hpp  Cell transients on device tables, arcs and measurements
// ============================================================================
#pragma once

#include "char/logic.hpp"
#include "char/measure.hpp"
#include "config/config.hpp"
#include "liberty/header.hpp"
#include "solver/circuit.hpp"
#include "solver/netlist.hpp"
#include "table/table.hpp"

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace uftex::solver {

// ----------------------------------------------------------------------------
//  Devices
// ----------------------------------------------------------------------------
// Id, the drain and source junction currents and the four terminal charges of one transistor
// from its device's tables. A p-channel table holds the mirror of the device, so voltages go in
// and values come out negated. A junction between two driven nodes moves no unknown, so the
// circuit builder may leave it out.
class TableTransistor : public Element {
 public:
  TableTransistor(const table::TableSet& tables, bool p_channel, int multiplier, double temperature,
                  bool drain_junction = true, bool source_junction = true);
  int  terminals() const override { return 4; }
  void evaluate(const TerminalValues& voltage, Response& response) const override;

 private:
  const table::TableSet* tables_;
  double                 sign_;
  double                 multiplier_;
  double                 temperature_;
  bool                   drain_junction_;
  bool                   source_junction_;
};

using DeviceTables = std::map<std::string, table::TableSet>;

// Tables of the named devices under tables_dir/DEVICE/CORNER, only those at or next to the
// temperature; a temperature outside the configuration's table temperatures throws
DeviceTables load_tables(const config::Config& config, const std::string& tables_dir, const std::string& corner,
                         const std::vector<std::string>& devices, double temperature);

std::vector<std::string> devices_of(const CellNetlist& netlist);

using characterise::thresholds_of;

// ----------------------------------------------------------------------------
//  Cell runs
// ----------------------------------------------------------------------------
struct Point {
  double slew        = 0;   // s, lower to upper threshold before the slew derate
  double load        = 0;   // F
  double supply      = 0;   // V
  double temperature = 0;   // C
};

struct EdgeResult {
  bool   input_rises  = false;
  bool   output_rises = false;
  double delay        = 0;   // s
  double transition   = 0;   // s, divided by the slew derate
  double output_low   = 0;   // V, extremes over the run
  double output_high  = 0;
  int    steps        = 0;
  int    iterations   = 0;
  int    halvings     = 0;
  std::map<std::string, double> initial;   // DC state of every unknown node, V
  std::vector<double> time, input, output;
};

// Slowest sensitising side state of one arc and output edge; delay and transition are the
// greatest over the states, each from its own state, as the Liberty tables take them
struct ArcTiming {
  std::string             arc;   // A->Y
  bool                    output_rises = false;
  std::vector<std::string> states;
  std::vector<EdgeResult> results;   // one per state
  std::size_t             delay_state      = 0;
  std::size_t             transition_state = 0;
  double                  delay      = 0;
  double                  transition = 0;
};

// Indices of the greatest delay and of the greatest transition
ArcTiming pick_slowest(ArcTiming timing);

class CellSolver {
 public:
  CellSolver(CellNetlist netlist, const DeviceTables& tables, const characterise::Thresholds& thresholds);

  const CellNetlist& netlist() const { return netlist_; }

  // Output level at every input vector from the DC solution
  characterise::TruthTable truth_table(double supply, double temperature) const;

  // One edge of `input` from the DC state at its first level, the other inputs held at
  // side_state (whose bit of the switching input is ignored)
  EdgeResult edge(int input, std::uint32_t side_state, bool input_rises, const Point& point,
                  const StepRule& rule = {}) const;

  // Every sensitising side state of an arc for one output edge
  ArcTiming arc_edge(const characterise::Arc& arc, bool output_rises, const Point& point,
                     const StepRule& rule = {}) const;

  // Every arc and output edge, from the truth table at the point
  std::vector<ArcTiming> arcs(const Point& point, const StepRule& rule = {}) const;

  std::string side_label(int input, std::uint32_t side_state) const;   // "!B", "-" with no side input

 private:
  Circuit build(int input, std::uint32_t vector, const Drive& ramp, const Point& point) const;

  CellNetlist              netlist_;
  const DeviceTables*      tables_;
  characterise::Thresholds thresholds_;
};

std::string describe(const Point& point);

}  // namespace uftex::solver
