// ============================================================================
//  circuit.cpp  Nodes, elements and charge-based transient integration
// ============================================================================
#include "solver/circuit.hpp"

#include "solver/small_lu.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace uftex::solver {

namespace {

std::string number(double value) {
  std::ostringstream text;
  text.precision(6);
  text << value;
  return text.str();
}

// An element that cannot be evaluated at the trial voltages, for example off a table grid
struct EvaluationError : SolverError {
  using SolverError::SolverError;
};

template <class Values>
double largest(const Eigen::MatrixBase<Values>& values) {
  return values.size() ? values.cwiseAbs().maxCoeff() : 0.0;
}

// Vectors and the factorisation of one Newton iteration, kept over a run to avoid allocations
struct Workspace {
  explicit Workspace(int n) : residual(n), delta(n), jacobian(n, n), lu(n) {}

  // delta = -J^-1 residual, on the small LU where the size allows
  void solve() {
    const int n = static_cast<int>(residual.size());
    if (n > SmallLu::max_size) {
      lu.compute(jacobian);
      delta = lu.solve(-residual);
      return;
    }
    small.compute(jacobian.data(), n);
    delta = -residual;
    small.solve(delta.data(), delta.data());
  }

  Eigen::VectorXd                      residual, delta;
  Eigen::MatrixXd                      jacobian;
  Eigen::PartialPivLU<Eigen::MatrixXd> lu;
  SmallLu                              small;
};

}  // namespace

// ----------------------------------------------------------------------------
//  Linear elements
// ----------------------------------------------------------------------------
void Capacitor::evaluate(const TerminalValues& voltage, Response& response) const {
  response = {};
  const double charge = capacitance_ * (voltage[0] - voltage[1]);
  response.charge[0] = charge;
  response.charge[1] = -charge;
  response.charge_slope[0][0] = capacitance_;
  response.charge_slope[0][1] = -capacitance_;
  response.charge_slope[1][0] = -capacitance_;
  response.charge_slope[1][1] = capacitance_;
}

void Conductance::evaluate(const TerminalValues& voltage, Response& response) const {
  response = {};
  const double current = conductance_ * (voltage[0] - voltage[1]);
  response.current[0] = current;
  response.current[1] = -current;
  response.current_slope[0][0] = conductance_;
  response.current_slope[0][1] = -conductance_;
  response.current_slope[1][0] = -conductance_;
  response.current_slope[1][1] = conductance_;
}

void CurrentSource::evaluate(const TerminalValues&, Response& response) const {
  response = {};
  response.current[0] = current_;
  response.current[1] = -current_;
}

// ----------------------------------------------------------------------------
//  Circuit
// ----------------------------------------------------------------------------
double Drive::at(double time) const {
  if (time <= start) return from;
  if (ramp <= 0 || time >= start + ramp) return to;
  return from + (to - from) * (time - start) / ramp;
}

int Circuit::add(const std::string& name, int unknown, const Drive& drive) {
  for (const Node& node : nodes_)
    if (node.name == name) throw SolverError("circuit: node " + name + " is given twice");
  nodes_.push_back({name, unknown, drive});
  return static_cast<int>(nodes_.size()) - 1;
}

int Circuit::add_node(const std::string& name) { return add(name, unknowns_++, {}); }

int Circuit::add_driven(const std::string& name, const Drive& drive) {
  if (drive.ramp < 0) throw SolverError("circuit: node " + name + " has a negative ramp");
  return add(name, -1, drive);
}

void Circuit::add_element(const std::string& name, std::shared_ptr<const Element> element,
                          const std::vector<int>& nodes) {
  if (!element) throw SolverError("circuit: element " + name + " is empty");
  if (static_cast<int>(nodes.size()) != element->terminals() || nodes.size() > max_terminals)
    throw SolverError("circuit: element " + name + " takes " + std::to_string(element->terminals()) +
                      " nodes, not " + std::to_string(nodes.size()));
  for (int node : nodes)
    if (node < 0 || node >= static_cast<int>(nodes_.size()))
      throw SolverError("circuit: element " + name + " names a node that does not exist");
  Placed placed{name, std::move(element), nodes, {}, {}, 0};
  for (std::size_t k = 0; k < nodes.size(); ++k) {
    placed.unknown[k] = nodes_[nodes[k]].unknown;
    if (placed.unknown[k] >= 0) placed.solved[placed.solved_count++] = static_cast<int>(k);
  }
  elements_.push_back(std::move(placed));
}

int Circuit::find(const std::string& name) const {
  for (std::size_t n = 0; n < nodes_.size(); ++n)
    if (nodes_[n].name == name) return static_cast<int>(n);
  throw SolverError("circuit: no node " + name);
}

std::vector<double> Circuit::breakpoints() const {
  std::vector<double> points;
  for (const Node& node : nodes_)
    if (node.unknown < 0 && node.drive.ramp > 0) {
      points.push_back(node.drive.start);
      points.push_back(node.drive.start + node.drive.ramp);
    }
  std::sort(points.begin(), points.end());
  points.erase(std::unique(points.begin(), points.end()), points.end());
  return points;
}

double Circuit::shortest_ramp() const {
  double shortest = 0;
  for (const Node& node : nodes_)
    if (node.unknown < 0 && node.drive.ramp > 0 && (shortest == 0 || node.drive.ramp < shortest))
      shortest = node.drive.ramp;
  return shortest;
}

bool Circuit::ramping(double time) const { return shortest_active_ramp(time) > 0; }

double Circuit::shortest_active_ramp(double time) const {
  double shortest = 0;
  for (const Node& node : nodes_)
    if (node.unknown < 0 && node.drive.ramping(time) && (shortest == 0 || node.drive.ramp < shortest))
      shortest = node.drive.ramp;
  return shortest;
}

void Circuit::assemble(const Eigen::VectorXd& voltage, double time, System& system) const {
  const int n = unknowns_;
  system.charge.setZero(n);
  system.current.setZero(n);
  system.charge_slope.setZero(n, n);
  system.current_slope.setZero(n, n);

  // Raw storage, because the build keeps Eigen's index checks, which cost more than the sums
  const double* state         = voltage.data();
  double*       charge        = system.charge.data();
  double*       current       = system.current.data();
  double*       charge_slope  = system.charge_slope.data();
  double*       current_slope = system.current_slope.data();

  TerminalValues terminal{};
  Response       response;
  for (const Placed& placed : elements_) {
    const std::size_t count = placed.nodes.size();
    for (std::size_t k = 0; k < count; ++k) {
      const int unknown = placed.unknown[k];
      terminal[k] = unknown >= 0 ? state[unknown] : nodes_[placed.nodes[k]].drive.at(time);
    }

    try {
      placed.element->evaluate(terminal, response);
    } catch (const std::exception& error) {
      throw EvaluationError(placed.name + ": " + error.what());
    }

    // driven terminals have no row or column
    for (int r = 0; r < placed.solved_count; ++r) {
      const int k   = placed.solved[r];
      const int row = placed.unknown[k];
      charge[row] += response.charge[k];
      current[row] += response.current[k];
      for (int c = 0; c < placed.solved_count; ++c) {
        const int j     = placed.solved[c];
        const int entry = row + n * placed.unknown[j];
        charge_slope[entry] += response.charge_slope[k][j];
        current_slope[entry] += response.current_slope[k][j];
      }
    }
  }
}

// ----------------------------------------------------------------------------
//  DC solution
// ----------------------------------------------------------------------------
Eigen::VectorXd solve_dc(const Circuit& circuit, double time, double guess) {
  const int       n = circuit.unknowns();
  Eigen::VectorXd voltage = Eigen::VectorXd::Constant(n, guess);
  Circuit::System system;
  Workspace       work(n);
  double          update = std::numeric_limits<double>::infinity();

  for (int iteration = 0; iteration <= dc_newton_limit; ++iteration) {
    circuit.assemble(voltage, time, system);
    if (update < voltage_tolerance && largest(system.current) < current_tolerance) return voltage;
    if (iteration == dc_newton_limit) break;

    // A node without a DC path leaves the Jacobian singular
    work.lu.compute(system.current_slope);
    work.delta = work.lu.solve(-system.current);
    if (!(work.lu.rcond() > 0) || !work.delta.allFinite())
      throw SolverError("DC solution: singular Jacobian from " + number(guess) + " V");
    const double size = largest(work.delta);
    const double damping = size > dc_update_limit ? dc_update_limit / size : 1.0;
    voltage += damping * work.delta;
    update = damping * size;
  }
  throw SolverError("DC solution from " + number(guess) + " V did not converge in " +
                    std::to_string(dc_newton_limit) + " Newton iterations (last update " + number(update) +
                    " V, residual " + number(largest(system.current)) + " A)");
}

Eigen::VectorXd solve_dc_from_rails(const Circuit& circuit, double time, double low, double high) {
  try {
    return solve_dc(circuit, time, low);
  } catch (const SolverError& first) {
    try {
      return solve_dc(circuit, time, high);
    } catch (const SolverError& second) {
      throw SolverError(std::string(first.what()) + "; " + second.what());
    }
  }
}

// ----------------------------------------------------------------------------
//  Transient
// ----------------------------------------------------------------------------
namespace {

struct Attempt {
  bool            converged = false;
  Eigen::VectorXd voltage;
  std::string     failure;
};

// F(v) = Q(v) - Q_prev + h (a I(v) + (1 - a) I_prev), with a = 1/2 for a trapezoidal step and
// 1 for backward Euler. An iteration converges when its residual is within the charge tolerance
// and the update it gives is within the voltage tolerance. The update is applied, and `system`
// carries the charges and currents moved along it to first order, which saves an evaluation a
// step at an error of C dv^2 (below 1e-27 C here). The loops keep the order of operations of the
// Eigen expressions that they replace, whose per-call overhead outweighs a system of two nodes.
void newton_step(const Circuit& circuit, const Eigen::VectorXd& guess, double time, double step, bool euler,
                 const Circuit::System& previous, Circuit::System& system, Workspace& work, int& iterations,
                 Attempt& attempt) {
  const int    n = circuit.unknowns();
  const double a = euler ? 1.0 : 0.5;
  attempt.converged = false;
  attempt.failure.clear();
  attempt.voltage = guess;
  Eigen::VectorXd& voltage = attempt.voltage;
  double           update  = std::numeric_limits<double>::infinity();

  for (int iteration = 0; iteration < newton_limit; ++iteration) {
    try {
      circuit.assemble(voltage, time, system);
    } catch (const EvaluationError& error) {
      attempt.failure = error.what();
      return;
    }
    const double* charge        = system.charge.data();
    const double* current       = system.current.data();
    const double* charge_slope  = system.charge_slope.data();
    const double* current_slope = system.current_slope.data();
    double*       residual      = work.residual.data();
    double*       jacobian      = work.jacobian.data();
    double*       delta         = work.delta.data();

    double largest_residual = 0;
    for (int i = 0; i < n; ++i) {
      residual[i] = charge[i] - previous.charge.data()[i] +
                    step * (a * current[i] + (1 - a) * previous.current.data()[i]);
      largest_residual = std::max(largest_residual, std::abs(residual[i]));
    }
    const double scale = a * step;
    for (int k = 0; k < n * n; ++k) jacobian[k] = charge_slope[k] + scale * current_slope[k];
    work.solve();
    ++iterations;
    if (!work.delta.allFinite()) {
      attempt.failure = "singular Jacobian";
      return;
    }
    update = 0;
    for (int i = 0; i < n; ++i) {
      voltage.data()[i] += delta[i];
      update = std::max(update, std::abs(delta[i]));
    }

    if (update < voltage_tolerance && largest_residual < charge_tolerance) {
      for (int i = 0; i < n; ++i) {
        double charge_step = 0, current_step = 0;
        for (int j = 0; j < n; ++j) {
          charge_step += charge_slope[i + n * j] * delta[j];
          current_step += current_slope[i + n * j] * delta[j];
        }
        system.charge.data()[i] += charge_step;
        system.current.data()[i] += current_step;
      }
      attempt.converged = true;
      return;
    }
  }
  attempt.failure = "no convergence in " + std::to_string(newton_limit) + " Newton iterations (last update " +
                    number(update) + " V)";
}

void record(Trace& trace, double time, const Eigen::VectorXd& voltage) {
  trace.time.push_back(time);
  for (int k = 0; k < voltage.size(); ++k) trace.voltage[k].push_back(voltage[k]);
}

}  // namespace

Trace run_transient(const Circuit& circuit, const Eigen::VectorXd& initial, const StepRule& rule,
                    const RunLimits& limits) {
  const int n = circuit.unknowns();
  if (initial.size() != n) throw SolverError("transient: initial state has the wrong size");
  if (!(rule.scale > 0) || !(rule.swing_share > 0) || !(rule.swing > 0) || !(rule.growth > 1))
    throw SolverError("transient: bad step rule");
  const int watched = limits.watch >= 0 ? circuit.unknown_of(limits.watch) : -1;
  if (limits.watch >= 0 && watched < 0) throw SolverError("transient: the watched node is driven");

  Trace trace;
  trace.voltage.assign(n, {});
  record(trace, 0, initial);

  Circuit::System previous, system;
  circuit.assemble(initial, 0, previous);

  const std::vector<double> breaks = circuit.breakpoints();
  const double target = rule.scale * rule.swing_share * rule.swing;
  double       step   = rule.scale * (rule.first > 0 ? rule.first : rule.ramp_share * circuit.shortest_ramp());
  if (!(step > 0)) throw SolverError("transient: no first step (no ramp and no first step given)");

  double          time  = 0;
  bool            euler = true;
  Eigen::VectorXd voltage = initial, before = initial, guess = initial;
  double          last_step = 0;
  Workspace       work(n);
  Attempt         attempt;

  while (trace.steps < step_limit && time < limits.end) {
    // bounds of this step
    double bound = step;
    const double active = circuit.shortest_active_ramp(time);
    if (active > 0) bound = std::min(bound, rule.scale * rule.ramp_share * active);
    double next_break = std::numeric_limits<double>::infinity();
    for (double point : breaks)
      if (point > time * (1 + 1e-12) + 1e-30) {
        next_break = point;
        break;
      }
    if (time + bound >= next_break) bound = next_break - time;
    else if (time + 1.5 * bound > next_break) bound = 0.5 * (next_break - time);
    if (time + bound > limits.end) bound = limits.end - time;

    // Newton, halving on failure and shortening a step that moves a node too far
    const double planned = bound;
    for (int halvings = 0;;) {
      guess = voltage;
      if (!euler && last_step > 0) guess += (voltage - before) * (bound / last_step);
      newton_step(circuit, guess, time + bound, bound, euler, previous, system, work, trace.iterations, attempt);
      if (!attempt.converged) {
        if (++halvings > halving_limit)
          throw SolverError("step of " + number(planned) + " s at " + number(time) + " s did not converge after " +
                            std::to_string(halving_limit) + " halvings: " + attempt.failure);
        bound *= 0.5;
        ++trace.halvings;
        continue;
      }
      const double moved = largest(attempt.voltage - voltage);
      if (moved > 2 * target && bound > 1e-6 * step) {
        bound *= std::max(0.25, target / moved);
        continue;
      }
      break;
    }

    // accept
    const double moved = largest(attempt.voltage - voltage);
    const double reached = time + bound;
    euler = false;
    for (double point : breaks)
      if (std::abs(reached - point) <= 1e-12 * std::max(point, 1e-30)) euler = true;
    before    = voltage;
    voltage   = attempt.voltage;
    last_step = bound;
    time      = reached;
    std::swap(previous, system);
    ++trace.steps;
    record(trace, time, voltage);

    step = bound * std::min(rule.growth, target / std::max(moved, 1e-6 * target));
    if (watched >= 0 &&
        (limits.rising ? voltage[watched] >= limits.level : voltage[watched] <= limits.level)) {
      trace.stopped = true;
      break;
    }
  }
  return trace;
}

}  // namespace uftex::solver
