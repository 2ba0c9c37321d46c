// ============================================================================
//  sdf.cpp  IOPATH delays of an SDF file
// ============================================================================
#include "sta/sdf.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>

namespace uftex::sta {

namespace {

// ----------------------------------------------------------------------------
//  Groups
// ----------------------------------------------------------------------------
// "(IOPATH A Y (0.1::0.1) (0.2::0.2))" gives keyword IOPATH, atoms {A, Y} and two children whose
// keywords are the value triples
struct Group {
  std::string              keyword;
  std::vector<std::string> atoms;
  std::vector<Group>       children;
};

class Reader {
 public:
  Reader(const std::string& text, const std::string& label) : text_(text), label_(label) {}

  std::vector<Group> top() {
    std::vector<Group> groups;
    for (;;) {
      skip_space();
      if (at_ == text_.size()) return groups;
      if (text_[at_] != '(') fail("text outside a group");
      groups.push_back(group());
    }
  }

 private:
  const std::string& text_;
  const std::string& label_;
  std::size_t        at_ = 0;

  [[noreturn]] void fail(const std::string& what) const {
    throw StaError(label_ + ": " + what + " at character " + std::to_string(at_));
  }

  void skip_space() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  // Quoted string or identifier; a backslash keeps the next character ("s\[3\]" is s[3])
  std::string atom() {
    std::string value;
    if (text_[at_] == '"') {
      const std::size_t close = text_.find('"', at_ + 1);
      if (close == std::string::npos) fail("unterminated string");
      value = text_.substr(at_ + 1, close - at_ - 1);
      at_   = close + 1;
      return value;
    }
    while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) && text_[at_] != '(' &&
           text_[at_] != ')') {
      if (text_[at_] == '\\' && at_ + 1 < text_.size()) ++at_;
      value += text_[at_++];
    }
    return value;
  }

  Group group() {
    Group result;
    ++at_;
    bool first = true;
    for (;;) {
      skip_space();
      if (at_ == text_.size()) fail("unbalanced parentheses");
      if (text_[at_] == ')') {
        ++at_;
        return result;
      }
      if (text_[at_] == '(') {
        result.children.push_back(group());
      } else if (first) {
        result.keyword = atom();
      } else {
        result.atoms.push_back(atom());
      }
      first = false;
    }
  }
};

// ----------------------------------------------------------------------------
//  Values
// ----------------------------------------------------------------------------
// "min:typ:max" or one value; the max is taken, as for a max-delay path
void value_of(const Group& triple, const std::string& where, double& value, double& step) {
  const std::string& text  = triple.keyword;
  const std::size_t  colon = text.rfind(':');
  const std::string  max   = colon == std::string::npos ? text : text.substr(colon + 1);
  if (max.empty() || !triple.atoms.empty() || !triple.children.empty())
    throw StaError(where + ": no max value in (" + text + ")");

  std::size_t used = 0;
  try {
    value = std::stod(max, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used != max.size() || max.find_first_of("eE") != std::string::npos || !std::isfinite(value))
    throw StaError(where + ": unreadable value " + max);
  const std::size_t point = max.find('.');
  step = std::pow(10.0, -static_cast<double>(point == std::string::npos ? 0 : max.size() - point - 1));
}

void collect(const Group& group, const std::string& instance, const std::string& label, std::vector<IoPath>& out) {
  for (const Group& child : group.children) {
    if (child.keyword != "IOPATH") {
      collect(child, instance, label, out);
      continue;
    }
    const std::string where = label + ": IOPATH of " + instance;
    if (child.atoms.size() != 2 || child.children.size() < 2)
      throw StaError(where + " lacks its pins or one of its edges");
    IoPath path{instance, child.atoms[0], child.atoms[1], 0, 0, 0};
    double rise_step = 0, fall_step = 0;
    value_of(child.children[0], where, path.rise, rise_step);
    value_of(child.children[1], where, path.fall, fall_step);
    path.step = std::max(rise_step, fall_step);
    out.push_back(path);
  }
}

}  // namespace

std::vector<IoPath> read_iopaths(const std::string& text, const std::string& label) {
  const std::vector<Group> top = Reader(text, label).top();
  if (top.size() != 1 || top[0].keyword != "DELAYFILE") throw StaError(label + ": not one DELAYFILE group");

  std::vector<IoPath> iopaths;
  for (const Group& cell : top[0].children) {
    if (cell.keyword != "CELL") continue;
    std::string instance;
    for (const Group& child : cell.children)
      if (child.keyword == "INSTANCE" && !child.atoms.empty()) instance = child.atoms[0];
    for (const Group& child : cell.children)
      if (child.keyword == "DELAY") collect(child, instance, label, iopaths);
  }
  return iopaths;
}

double printed_step(const std::vector<IoPath>& iopaths) {
  if (iopaths.empty()) throw StaError("SDF holds no IOPATH");
  double step = 0;
  for (const IoPath& path : iopaths) step = std::max(step, path.step);
  return step;
}

void check_iopaths(const TimedPath& path, const std::vector<IoPath>& iopaths) {
  for (std::size_t i = 1; i < path.arcs.size(); ++i) {
    const PathArc& arc   = path.arcs[i];
    const auto     found = std::find_if(iopaths.begin(), iopaths.end(), [&](const IoPath& io) {
      return io.instance == arc.instance && io.from_pin == arc.from_pin && io.to_pin == arc.to_pin;
    });
    const std::string name = arc.instance + " " + arc.from_pin + " to " + arc.to_pin;
    if (found == iopaths.end()) throw StaError("SDF has no IOPATH for " + name);
    const double value = arc.edge == "rise" ? found->rise : found->fall;
    if (std::fabs(value - arc.arc_delay) > found->step * (1 + 1e-9))
      throw StaError("SDF IOPATH " + name + " " + arc.edge + " is " + std::to_string(value) + " ns, OpenSTA reports " +
                     std::to_string(arc.arc_delay) + " ns");
  }
}

}  // namespace uftex::sta
