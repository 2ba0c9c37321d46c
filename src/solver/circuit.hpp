// ============================================================================
//  circuit.hpp  Nodes, elements and charge-based transient integration
// ============================================================================
#pragma once

#include <Eigen/Dense>

#include <array>
#include <limits>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::solver {

struct SolverError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
//  Elements
// ----------------------------------------------------------------------------
constexpr int max_terminals = 4;
using TerminalValues = std::array<double, max_terminals>;
using TerminalSlopes = std::array<TerminalValues, max_terminals>;   // [terminal][by terminal voltage]

// Current from the node into each terminal and charge held on it, with exact derivatives
struct Response {
  TerminalValues current{};
  TerminalValues charge{};
  TerminalSlopes current_slope{};
  TerminalSlopes charge_slope{};
};

// evaluate() sets every value of the response, so that one response can serve every element
class Element {
 public:
  virtual ~Element() = default;
  virtual int  terminals() const = 0;
  virtual void evaluate(const TerminalValues& voltage, Response& response) const = 0;
};

// Linear elements between terminal 0 and terminal 1
class Capacitor : public Element {
 public:
  explicit Capacitor(double capacitance) : capacitance_(capacitance) {}
  int  terminals() const override { return 2; }
  void evaluate(const TerminalValues& voltage, Response& response) const override;

 private:
  double capacitance_;
};

class Conductance : public Element {
 public:
  explicit Conductance(double conductance) : conductance_(conductance) {}
  int  terminals() const override { return 2; }
  void evaluate(const TerminalValues& voltage, Response& response) const override;

 private:
  double conductance_;
};

// Constant current through the element from terminal 0 to terminal 1
class CurrentSource : public Element {
 public:
  explicit CurrentSource(double current) : current_(current) {}
  int  terminals() const override { return 2; }
  void evaluate(const TerminalValues& voltage, Response& response) const override;

 private:
  double current_;
};

// ----------------------------------------------------------------------------
//  Circuit
// ----------------------------------------------------------------------------
// Known node voltage: `from` until `start`, a straight ramp over `ramp`, then `to`
struct Drive {
  double from  = 0;
  double to    = 0;
  double start = 0;
  double ramp  = 0;

  double at(double time) const;
  bool   ramping(double time) const { return ramp > 0 && time >= start && time < start + ramp; }
};

class Circuit {
 public:
  int add_node(const std::string& name);
  int add_driven(const std::string& name, const Drive& drive);
  void add_element(const std::string& name, std::shared_ptr<const Element> element, const std::vector<int>& nodes);

  int                find(const std::string& name) const;
  const std::string& node_name(int node) const { return nodes_.at(node).name; }
  int                unknown_of(int node) const { return nodes_.at(node).unknown; }
  int                unknowns() const { return unknowns_; }
  int                nodes() const { return static_cast<int>(nodes_.size()); }

  std::vector<double> breakpoints() const;          // ends of every ramp, rising
  double              shortest_ramp() const;        // 0 without a ramp
  bool                ramping(double time) const;
  double              shortest_active_ramp(double time) const;

  // Charges, currents and their Jacobians of every unknown node
  struct System {
    Eigen::VectorXd charge;
    Eigen::VectorXd current;
    Eigen::MatrixXd charge_slope;
    Eigen::MatrixXd current_slope;
  };
  void assemble(const Eigen::VectorXd& voltage, double time, System& system) const;

 private:
  struct Node {
    std::string name;
    int         unknown = -1;
    Drive       drive;
  };
  struct Placed {
    std::string                    name;
    std::shared_ptr<const Element> element;
    std::vector<int>               nodes;
    std::array<int, max_terminals> unknown;     // of each terminal, -1 where driven
    std::array<int, max_terminals> solved{};    // terminals with an unknown, in order
    int                            solved_count = 0;
  };

  int add(const std::string& name, int unknown, const Drive& drive);

  std::vector<Node>   nodes_;
  std::vector<Placed> elements_;
  int                 unknowns_ = 0;
};

// ----------------------------------------------------------------------------
//  Integration
// ----------------------------------------------------------------------------
constexpr double voltage_tolerance = 1e-6;    // V, every Newton update
constexpr double charge_tolerance  = 1e-18;   // C, every node residual of a step
constexpr double current_tolerance = 1e-15;   // A, every node residual of the DC solution
constexpr int    newton_limit      = 40;      // iterations before a step is halved
constexpr int    halving_limit     = 12;      // halvings of one step before the run fails
constexpr int    step_limit        = 20000;
constexpr int    dc_newton_limit   = 200;
constexpr double dc_update_limit   = 0.1;     // V, damping of the DC Newton update

// The step is the smaller of a share of the active input ramp and the step that moves no unknown
// node by more than a share of the swing; it grows by at most `growth` a step. `scale` multiplies
// every step, so 0.5 halves them all.
struct StepRule {
  double ramp_share  = 1.0 / 60;
  double swing_share = 0.015;
  double growth      = 2;
  double scale       = 1;
  double swing       = 1;   // V
  double first       = 0;   // s, first step; 0 takes ramp_share of the shortest ramp
};

// Ends at `end` or when node `watch` has passed `level` in the given direction
struct RunLimits {
  double end    = std::numeric_limits<double>::infinity();
  int    watch  = -1;   // circuit node, -1 for none
  double level  = 0;
  bool   rising = true;
};

struct Trace {
  std::vector<double>              time;
  std::vector<std::vector<double>> voltage;   // [unknown][time point]
  int  steps      = 0;
  int  iterations = 0;   // Newton iterations of every accepted and rejected attempt
  int  halvings   = 0;
  bool stopped    = false;   // the watched node passed its level
};

// Newton on I(v) = 0 at `time`, from every unknown at `guess`; throws when it does not converge
Eigen::VectorXd solve_dc(const Circuit& circuit, double time, double guess);

// DC from every unknown at low, then at high when that fails
Eigen::VectorXd solve_dc_from_rails(const Circuit& circuit, double time, double low, double high);

// Trapezoidal steps with a backward Euler step after t = 0 and after each ramp end
Trace run_transient(const Circuit& circuit, const Eigen::VectorXd& initial, const StepRule& rule,
                    const RunLimits& limits);

}  // namespace uftex::solver
