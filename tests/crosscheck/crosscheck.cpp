// ============================================================================
//  crosscheck.cpp  Liberty figures against a second ngspice deck
// ============================================================================
#include "common.hpp"
#include "config/config.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <future>
#include <iostream>
#include <map>
#include <memory>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <string_view>
#include <tuple>
#include <utility>
#include <vector>

namespace {

using namespace uftex_crosscheck;

// ----------------------------------------------------------------------------
//  Liberty reader
// ----------------------------------------------------------------------------
struct Group {
  std::string kind;
  std::string name;
  std::string label;
  std::vector<std::pair<std::string, std::string>>              simple;
  std::vector<std::pair<std::string, std::vector<std::string>>> complex;
  std::vector<Group>                                            groups;
};

class LibertyParser {
 public:
  LibertyParser(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  Group library() {
    const Token keyword = next();
    if (keyword.kind != Token::Word || keyword.text != "library") fail(keyword, "no library group");
    Group root = group_after(keyword, source_);
    const Token end = next();
    if (end.kind != Token::End) fail(end, "text after the library group");
    return root;
  }

 private:
  struct Token {
    enum Kind { Word, String, Punct, End } kind;
    std::string text;
    int         line;
  };

  [[noreturn]] void fail(const Token& token, const std::string& what) const {
    throw CrosscheckError(source_ + ":" + std::to_string(token.line) + ": " + what +
                          (token.kind == Token::End ? " at the end of the file" : " near '" + token.text + "'"));
  }

  static bool is_punct(char c) { return std::string_view("(){}:;,").find(c) != std::string_view::npos; }

  Token next() {
    while (position_ < text_.size()) {
      const char c = text_[position_];
      if (c == '\n') {
        ++line_, ++position_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++position_;
      } else if (text_.compare(position_, 2, "/*") == 0) {
        const std::size_t end = text_.find("*/", position_ + 2);
        if (end == std::string::npos) fail({Token::End, "", line_}, "unterminated comment");
        line_ += static_cast<int>(std::count(text_.begin() + position_, text_.begin() + end, '\n'));
        position_ = end + 2;
      } else if (c == '\\') {
        std::size_t after = position_ + 1;
        while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r')) ++after;
        if (after >= text_.size() || text_[after] != '\n') fail({Token::Punct, "\\", line_}, "stray backslash");
        position_ = after;
      } else {
        break;
      }
    }
    if (position_ >= text_.size()) return {Token::End, "", line_};

    const char c = text_[position_];
    if (is_punct(c)) {
      ++position_;
      return {Token::Punct, std::string(1, c), line_};
    }
    if (c == '"') {
      const std::size_t end = text_.find_first_of("\"\n", position_ + 1);
      if (end == std::string::npos || text_[end] != '"') fail({Token::Punct, "\"", line_}, "unterminated string");
      Token token{Token::String, text_.substr(position_ + 1, end - position_ - 1), line_};
      position_ = end + 1;
      return token;
    }
    const std::size_t begin = position_;
    while (position_ < text_.size()) {
      const char d = text_[position_];
      if (std::isspace(static_cast<unsigned char>(d)) || is_punct(d) || d == '"' || d == '\\' ||
          text_.compare(position_, 2, "/*") == 0)
        break;
      ++position_;
    }
    return {Token::Word, text_.substr(begin, position_ - begin), line_};
  }

  void expect(const std::string& punct) {
    const Token token = next();
    if (token.kind != Token::Punct || token.text != punct) fail(token, "expected '" + punct + "'");
  }

  // Arguments after an opening parenthesis, up to and including the closing one
  std::vector<std::string> arguments() {
    std::vector<std::string> values;
    Token token = next();
    if (token.kind == Token::Punct && token.text == ")") return values;
    while (true) {
      if (token.kind != Token::Word && token.kind != Token::String) fail(token, "expected an argument");
      values.push_back(token.text);
      token = next();
      if (token.kind == Token::Punct && token.text == ")") return values;
      if (token.kind != Token::Punct || token.text != ",") fail(token, "expected ',' or ')'");
      token = next();
    }
  }

  Group group_after(const Token& keyword, const std::string& parent_label) {
    expect("(");
    const std::vector<std::string> names = arguments();
    expect("{");
    Group group;
    group.kind  = keyword.text;
    group.name  = names.empty() ? "" : names.front();
    group.label = parent_label + " / " + group.kind + (group.name.empty() ? "" : " " + group.name);
    body(group);
    return group;
  }

  void body(Group& group) {
    while (true) {
      const Token name = next();
      if (name.kind == Token::Punct && name.text == "}") return;
      if (name.kind != Token::Word) fail(name, "expected a statement in " + group.label);

      const Token after = next();
      if (after.kind == Token::Punct && after.text == ":") {
        const Token value = next();
        if (value.kind != Token::Word && value.kind != Token::String) fail(value, "expected a value");
        expect(";");
        group.simple.emplace_back(name.text, value.text);
      } else if (after.kind == Token::Punct && after.text == "(") {
        std::vector<std::string> values = arguments();
        const Token              close  = next();
        if (close.kind == Token::Punct && close.text == ";") {
          group.complex.emplace_back(name.text, std::move(values));
        } else if (close.kind == Token::Punct && close.text == "{") {
          Group child;
          child.kind  = name.text;
          child.name  = values.empty() ? "" : values.front();
          child.label = group.label + " / " + child.kind + (child.name.empty() ? "" : " " + child.name);
          body(child);
          group.groups.push_back(std::move(child));
        } else {
          fail(close, "expected ';' or '{'");
        }
      } else {
        fail(after, "expected ':' or '('");
      }
    }
  }

  const std::string& text_;
  std::string        source_;
  std::size_t        position_ = 0;
  int                line_     = 1;
};

Group parse_liberty(const std::string& text, const std::string& source) {
  return LibertyParser(text, source).library();
}

Group read_liberty(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw CrosscheckError("cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return parse_liberty(text.str(), path);
}

// ----------------------------------------------------------------------------
//  Liberty lookups, each requiring exactly one match
// ----------------------------------------------------------------------------

std::vector<double> parse_list(const std::string& text, const std::string& where) {
  std::vector<double> values;
  std::size_t         begin = 0;
  while (true) {
    const std::size_t comma = text.find(',', begin);
    values.push_back(parse_number(text.substr(begin, comma - begin), where));
    if (comma == std::string::npos) return values;
    begin = comma + 1;
  }
}

const Group& child(const Group& parent, const std::string& kind, const std::string& name) {
  const Group* found = nullptr;
  for (const Group& group : parent.groups) {
    if (group.kind != kind || group.name != name) continue;
    if (found) throw CrosscheckError(parent.label + ": more than one " + kind + " " + name);
    found = &group;
  }
  if (!found) throw CrosscheckError(parent.label + ": no " + kind + (name.empty() ? "" : " " + name));
  return *found;
}

std::string simple(const Group& group, const std::string& name) {
  const std::string* found = nullptr;
  for (const auto& [key, value] : group.simple) {
    if (key != name) continue;
    if (found) throw CrosscheckError(group.label + ": more than one " + name);
    found = &value;
  }
  if (!found) throw CrosscheckError(group.label + ": no attribute " + name);
  return *found;
}

double number(const Group& group, const std::string& name) {
  return parse_number(simple(group, name), group.label + " / " + name);
}

const std::vector<std::string>& complex(const Group& group, const std::string& name) {
  const std::vector<std::string>* found = nullptr;
  for (const auto& [key, values] : group.complex) {
    if (key != name) continue;
    if (found) throw CrosscheckError(group.label + ": more than one " + name);
    found = &values;
  }
  if (!found) throw CrosscheckError(group.label + ": no attribute " + name);
  return *found;
}

// Child group of a kind whose simple attribute has the given value, for example timing () by related_pin
const Group& child_where(const Group& parent, const std::string& kind, const std::string& attribute,
                         const std::string& value) {
  const Group* found = nullptr;
  for (const Group& group : parent.groups) {
    if (group.kind != kind) continue;
    bool matches = false;
    for (const auto& [key, text] : group.simple) matches = matches || (key == attribute && text == value);
    if (!matches) continue;
    if (found) throw CrosscheckError(parent.label + ": more than one " + kind + " with " + attribute + " " + value);
    found = &group;
  }
  if (!found) throw CrosscheckError(parent.label + ": no " + kind + " with " + attribute + " " + value);
  return *found;
}

struct Table {
  std::vector<double>              index_1;
  std::vector<double>              index_2;
  std::vector<std::vector<double>> values;
};

Table table(const Group& parent, const std::string& kind) {
  Table table;
  const Group* found = nullptr;
  for (const Group& group : parent.groups) {
    if (group.kind != kind) continue;
    if (found) throw CrosscheckError(parent.label + ": more than one " + kind);
    found = &group;
  }
  if (!found) throw CrosscheckError(parent.label + ": no table " + kind);
  const Group& group = *found;

  const auto& index_1 = complex(group, "index_1");
  const auto& index_2 = complex(group, "index_2");
  const auto& rows    = complex(group, "values");
  if (index_1.size() != 1 || index_2.size() != 1) throw CrosscheckError(group.label + ": index is not one string");
  table.index_1 = parse_list(index_1.front(), group.label + " / index_1");
  table.index_2 = parse_list(index_2.front(), group.label + " / index_2");
  if (rows.size() != table.index_1.size())
    throw CrosscheckError(group.label + ": " + std::to_string(rows.size()) + " rows for " +
                          std::to_string(table.index_1.size()) + " slews");
  for (const std::string& row : rows) {
    table.values.push_back(parse_list(row, group.label + " / values"));
    if (table.values.back().size() != table.index_2.size())
      throw CrosscheckError(group.label + ": a row of " + std::to_string(table.values.back().size()) +
                            " values for " + std::to_string(table.index_2.size()) + " loads");
  }
  return table;
}

// ----------------------------------------------------------------------------
//  Comparison
// ----------------------------------------------------------------------------

testing::AssertionResult agrees(double library, double simulated, double tolerance) {
  if (!std::isfinite(library) || !std::isfinite(simulated) || simulated == 0)
    return testing::AssertionFailure() << "library " << library << " against " << simulated << " cannot be compared";
  const double difference = relative_difference(library, simulated);
  if (std::abs(difference) <= tolerance) return testing::AssertionSuccess();
  return testing::AssertionFailure() << "library " << library << " against second simulation " << simulated
                                     << " differs by " << 100 * difference << " %, limit " << 100 * tolerance << " %";
}

void report(const std::string& what, double library, double simulated, const char* unit) {
  char line[256];
  std::snprintf(line, sizeof line, "[ crosscheck ] %s: library %.10g %s, second simulation %.6g %s, %+.4f %%\n",
                what.c_str(), library, unit, simulated, unit, 100 * relative_difference(library, simulated));
  std::cout << line;
}

// Same rule as the bench: least distance on a log scale, the lower index on a tie
std::size_t nearest_index(const std::vector<double>& values, double target) {
  if (values.empty()) throw CrosscheckError("nearest of no values");
  std::size_t best = 0;
  for (std::size_t i = 0; i < values.size(); ++i)
    if (std::abs(std::log(values[i] / target)) < std::abs(std::log(values[best] / target))) best = i;
  return best;
}

// ----------------------------------------------------------------------------
//  Second simulation deck
// ----------------------------------------------------------------------------
// The bench runs each edge from the DC state of its own initial input vector. The inverter has no
// internal node, so both of its edges share one run here and the second one starts from that same
// state. The settled window after each ramp is far longer than the bench's 3 * scale + 20 ps, so
// its extra charge is leakage only and is measured as a tail.
constexpr double edge_start  = 20e-12;
constexpr double settle_long = 1e-9;
constexpr double max_step    = 0.5e-12;

constexpr double capacitance_tolerance = 0.03;
constexpr double leakage_tolerance     = 0.02;
constexpr double energy_tolerance      = 0.05;
constexpr double delay_tolerance       = 0.02;

// The deck wires ports by position, so the netlist must keep the order it was written for
void check_ports(const std::string& netlist, const std::string& cell, const std::vector<std::string>& expected) {
  std::ifstream file(netlist);
  if (!file) throw CrosscheckError("cannot read " + netlist);
  for (std::string line; std::getline(file, line);) {
    std::istringstream words(line);
    std::string        keyword, name;
    words >> keyword >> name;
    std::transform(keyword.begin(), keyword.end(), keyword.begin(), [](unsigned char c) { return std::tolower(c); });
    if (keyword != ".subckt" || name != cell) continue;
    std::vector<std::string> ports;
    for (std::string port; words >> port;) ports.push_back(port);
    if (ports != expected) throw CrosscheckError(netlist + ": ports of " + cell + " are not in the expected order");
    return;
  }
  throw CrosscheckError(netlist + ": no .subckt line for " + cell);
}

struct Edges {
  double ramp_rise = 0;
  double ramp_fall = 0;
  double middle    = 0;
  double stop      = 0;
};

Edges edges_for(double rise_ramp, double fall_ramp) {
  Edges edges;
  edges.ramp_rise = rise_ramp;
  edges.ramp_fall = fall_ramp;
  edges.middle    = edge_start + rise_ramp + settle_long;
  edges.stop      = edges.middle + fall_ramp + settle_long;
  return edges;
}

class Deck {
 public:
  explicit Deck(double stop, std::string analysis = "tran") : stop_(stop), analysis_(std::move(analysis)) {}

  void line(const std::string& text) { body_ += text + "\n"; }

  void integral(const std::string& name, const std::string& source, double from, double to) {
    window(name, from, to);
    measure(name, "integ i(" + source + ") from=" + spice_number(from) + " to=" + spice_number(to));
  }

  void value_at(const std::string& name, const std::string& signal, double at) {
    window(name, at, at);
    measure(name, "find " + signal + " at=" + spice_number(at));
  }

  void delay(const std::string& name, const std::string& input, double input_level, bool input_rises,
             const std::string& output, double output_level, bool output_rises) {
    const std::string trig = input + " val=" + spice_number(input_level) + (input_rises ? " rise=1" : " fall=1");
    const std::string targ = output + " val=" + spice_number(output_level) + (output_rises ? " rise=1" : " fall=1");
    measure(name, "trig " + trig + " targ " + targ);
  }

  void extreme(const std::string& name, const std::string& kind, const std::string& signal) {
    measure(name, kind + " " + signal);
  }

  std::string text() const { return body_; }
  const std::vector<std::string>& names() const { return names_; }
  double stop() const { return stop_; }

 private:
  // ngspice clamps a .meas window to the simulated time without a word, so a window past the stop is refused here
  void window(const std::string& name, double from, double to) const {
    if (!(from >= 0 && to >= from && to <= stop_))
      throw CrosscheckError("measurement " + name + ": window " + spice_number(from) + " to " + spice_number(to) +
                            " s is outside the run of " + spice_number(stop_) + " s");
  }

  void measure(const std::string& name, const std::string& text) {
    names_.push_back(name);
    body_ += ".meas " + analysis_ + " " + name + " " + text + "\n";
  }

  double                   stop_;
  std::string              analysis_;
  std::string              body_;
  std::vector<std::string> names_;
};

// ----------------------------------------------------------------------------
//  Bilinear lookup
// ----------------------------------------------------------------------------
// Lower end of the interval holding x. A point on an inner grid line takes the interval below it,
// which gives the same value as the one above.
std::size_t interval_index(const std::vector<double>& axis, double x, const std::string& where) {
  if (axis.size() < 2) throw CrosscheckError(where + ": fewer than two grid points");
  for (std::size_t k = 0; k + 1 < axis.size(); ++k)
    if (!(axis[k] < axis[k + 1])) throw CrosscheckError(where + ": grid points do not increase");
  if (!(x >= axis.front() && x <= axis.back()))
    throw CrosscheckError(where + ": " + spice_number(x) + " lies outside " + spice_number(axis.front()) + " to " +
                          spice_number(axis.back()));
  std::size_t k = 0;
  while (k + 2 < axis.size() && x > axis[k + 1]) ++k;
  return k;
}

double bilinear(const Table& grid, double slew, double load, const std::string& where) {
  if (grid.values.size() != grid.index_1.size()) throw CrosscheckError(where + ": rows do not match index_1");
  for (const std::vector<double>& row : grid.values)
    if (row.size() != grid.index_2.size()) throw CrosscheckError(where + ": a row does not match index_2");
  const std::size_t i = interval_index(grid.index_1, slew, where + " / index_1");
  const std::size_t j = interval_index(grid.index_2, load, where + " / index_2");
  const double      u = (slew - grid.index_1[i]) / (grid.index_1[i + 1] - grid.index_1[i]);
  const double      v = (load - grid.index_2[j]) / (grid.index_2[j + 1] - grid.index_2[j]);
  return (1 - u) * (1 - v) * grid.values[i][j] + (1 - u) * v * grid.values[i][j + 1] +
         u * (1 - v) * grid.values[i + 1][j] + u * v * grid.values[i + 1][j + 1];
}

// ----------------------------------------------------------------------------
//  Specify blocks of the Verilog models
// ----------------------------------------------------------------------------
constexpr double specify_absolute = 1e-6;   // ns
constexpr double specify_relative = 1e-6;

struct PathDelay {
  std::string related;
  std::string output;
  double      rise = 0;   // ns
  double      fall = 0;
};

std::string trimmed(const std::string& text) {
  const std::size_t begin = text.find_first_not_of(" \t\r");
  if (begin == std::string::npos) return "";
  return text.substr(begin, text.find_last_not_of(" \t\r") - begin + 1);
}

// Paths of the one specify block. A line in the block that is not a parallel path delay fails,
// as do a second block and a path given twice.
std::vector<PathDelay> parse_specify(const std::string& text, const std::string& source) {
  static const std::regex path(R"(\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([^,()\s]+)\s*,\s*([^,()\s]+)\s*\)\s*;)");
  std::vector<PathDelay> delays;
  std::istringstream     lines(text);
  int                    number = 0;
  int                    blocks = 0;
  bool                   inside = false;
  for (std::string line; std::getline(lines, line);) {
    ++number;
    const std::string where     = source + ":" + std::to_string(number);
    const std::string statement = trimmed(line);
    if (statement == "specify") {
      if (blocks > 0) throw CrosscheckError(where + ": a second specify block");
      inside = true;
      ++blocks;
      continue;
    }
    if (statement == "endspecify") {
      if (!inside) throw CrosscheckError(where + ": endspecify outside a specify block");
      inside = false;
      continue;
    }
    if (!inside || statement.empty()) continue;

    std::smatch match;
    if (!std::regex_match(statement, match, path))
      throw CrosscheckError(where + ": unparsed line '" + statement + "'");
    PathDelay delay{match[1].str(), match[2].str(), parse_number(match[3].str(), where),
                    parse_number(match[4].str(), where)};
    for (const PathDelay& earlier : delays)
      if (earlier.related == delay.related && earlier.output == delay.output)
        throw CrosscheckError(where + ": a second delay for (" + delay.related + " => " + delay.output + ")");
    delays.push_back(delay);
  }
  if (inside) throw CrosscheckError(source + ": the specify block is not closed");
  if (blocks == 0) throw CrosscheckError(source + ": no specify block");
  if (delays.empty()) throw CrosscheckError(source + ": the specify block holds no delay");
  return delays;
}

// cell_rise and cell_fall of every timing arc of the output pins, interpolated at one condition
std::vector<PathDelay> liberty_delays(const Group& cell, double slew, double load) {
  std::vector<PathDelay> delays;
  for (const Group& pin : cell.groups) {
    if (pin.kind != "pin" || simple(pin, "direction") != "output") continue;
    for (const Group& timing : pin.groups) {
      if (timing.kind != "timing") continue;
      PathDelay delay{simple(timing, "related_pin"), pin.name,
                      bilinear(table(timing, "cell_rise"), slew, load, timing.label + " / cell_rise"),
                      bilinear(table(timing, "cell_fall"), slew, load, timing.label + " / cell_fall")};
      for (const PathDelay& earlier : delays)
        if (earlier.related == delay.related && earlier.output == delay.output)
          throw CrosscheckError(cell.label + ": two timing arcs from " + delay.related + " to " + delay.output);
      delays.push_back(delay);
    }
  }
  if (delays.empty()) throw CrosscheckError(cell.label + ": no timing arc");
  return delays;
}

bool delay_matches(double written, double expected) {
  const double difference = std::abs(written - expected);
  return std::isfinite(written) && std::isfinite(expected) && difference <= specify_absolute &&
         difference <= specify_relative * std::abs(expected);
}

bool same_path(const PathDelay& a, const PathDelay& b) { return a.related == b.related && a.output == b.output; }

std::vector<std::string> specify_problems(const std::vector<PathDelay>& written,
                                          const std::vector<PathDelay>& expected) {
  using Edge = std::tuple<const char*, double, double>;
  std::vector<std::string> problems;
  for (const PathDelay& arc : expected) {
    const std::string name  = "(" + arc.related + " => " + arc.output + ")";
    const auto        found = std::find_if(written.begin(), written.end(),
                                           [&](const PathDelay& delay) { return same_path(delay, arc); });
    if (found == written.end()) {
      problems.push_back("no specify entry for " + name);
      continue;
    }
    for (const auto& [edge, value, reference] :
         {Edge{"rise", found->rise, arc.rise}, Edge{"fall", found->fall, arc.fall}})
      if (!delay_matches(value, reference)) {
        char line[160];
        std::snprintf(line, sizeof line, "%s %s: specify %.10g ns, Liberty %.10g ns, difference %.3g ns", name.c_str(),
                      edge, value, reference, value - reference);
        problems.push_back(line);
      }
  }
  for (const PathDelay& delay : written)
    if (std::none_of(expected.begin(), expected.end(), [&](const PathDelay& arc) { return same_path(delay, arc); }))
      problems.push_back("specify entry (" + delay.related + " => " + delay.output + ") has no Liberty arc");
  return problems;
}

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const std::string& line : lines) text += "\n  " + line;
  return text;
}

// ----------------------------------------------------------------------------
//  Transition limit over temperatures
// ----------------------------------------------------------------------------
constexpr double transition_tolerance = 0.01;

std::size_t index_of_greatest(const std::vector<double>& values) {
  if (values.empty()) throw CrosscheckError("greatest of no values");
  std::size_t best = 0;
  for (std::size_t i = 0; i < values.size(); ++i) {
    if (std::isnan(values[i])) throw CrosscheckError("greatest of a value that is not a number");
    if (values[i] > values[best]) best = i;
  }
  return best;
}

// Slowest transition at each temperature with the written max_capacitance as load. The greatest
// must meet the target, because the least load over temperatures is written, and none may pass it.
std::vector<std::string> transition_problems(const std::vector<double>& temperatures,
                                             const std::vector<double>& slowest, double target, double tolerance) {
  if (slowest.empty() || slowest.size() != temperatures.size()) return {"no transition for each temperature"};
  if (!(target > 0)) return {"the target transition is not positive"};
  for (double value : slowest)
    if (!std::isfinite(value) || !(value > 0)) return {"a transition is not a positive number"};

  std::vector<std::string> problems;
  const std::size_t        worst = index_of_greatest(slowest);
  char                     line[160];
  if (std::abs(slowest[worst] - target) > tolerance * target) {
    std::snprintf(line, sizeof line, "largest transition %.6g ns at %g C differs from %.6g ns by %+.3f %%",
                  slowest[worst], temperatures[worst], target, 100 * (slowest[worst] / target - 1));
    problems.push_back(line);
  }
  for (std::size_t k = 0; k < slowest.size(); ++k)
    if (k != worst && slowest[k] > (1 + tolerance) * target) {
      std::snprintf(line, sizeof line, "transition %.6g ns at %g C is above %.6g ns by %+.3f %%", slowest[k],
                    temperatures[k], target, 100 * (slowest[k] / target - 1));
      problems.push_back(line);
    }
  return problems;
}

// ----------------------------------------------------------------------------
//  Sample: library figures and second-simulation results
// ----------------------------------------------------------------------------
struct Header {
  double supply      = 0;
  double temperature = 0;
  double input_rise = 0, input_fall = 0, output_rise = 0, output_fall = 0;
  double lower_rise = 0, upper_rise = 0, lower_fall = 0, upper_fall = 0, derate = 0;

  double ramp(double slew_ns, bool rising) const {
    return slew_ns * 1e-9 * derate / (rising ? upper_rise - lower_rise : upper_fall - lower_fall);
  }
};

struct Point {
  std::size_t slew_index = 0;
  std::size_t load_index = 0;
  double      slew       = 0;   // ns
  double      load       = 0;   // pF

  std::string text() const {
    char buffer[96];
    std::snprintf(buffer, sizeof buffer, " at %.10g ns, %.10g pF", slew, load);
    return buffer;
  }
};

struct Sample {
  std::string library_path;
  Group       library;
  Header      header;

  Point  capacitance_point;
  Point  energy_point;
  Point  delay_point;
  Edges  capacitance_edges;
  Edges  energy_edges;
  double capacitance_settle = 0;   // s, estimate of the bench's window after the ramp
  double energy_settle      = 0;

  std::map<std::string, double> measured;
  std::string                   scratch;
};

Header read_header(const Group& library) {
  const auto require = [&](const std::string& name, const std::string& expected) {
    std::string value = simple(library, name);
    std::transform(value.begin(), value.end(), value.begin(), [](unsigned char c) { return std::tolower(c); });
    if (value != expected) throw CrosscheckError(library.label + ": " + name + " is " + value + ", not " + expected);
  };
  require("time_unit", "1ns");
  require("voltage_unit", "1v");
  require("leakage_power_unit", "1nw");
  const auto& load_unit = complex(library, "capacitive_load_unit");
  if (load_unit.size() != 2 || parse_number(load_unit[0], library.label + " / capacitive_load_unit") != 1.0 ||
      (load_unit[1] != "pf" && load_unit[1] != "pF"))
    throw CrosscheckError(library.label + ": capacitive_load_unit is not 1 pF");

  Header header;
  header.supply      = number(library, "nom_voltage");
  header.temperature = number(library, "nom_temperature");
  header.input_rise  = number(library, "input_threshold_pct_rise") / 100;
  header.input_fall  = number(library, "input_threshold_pct_fall") / 100;
  header.output_rise = number(library, "output_threshold_pct_rise") / 100;
  header.output_fall = number(library, "output_threshold_pct_fall") / 100;
  header.lower_rise  = number(library, "slew_lower_threshold_pct_rise") / 100;
  header.upper_rise  = number(library, "slew_upper_threshold_pct_rise") / 100;
  header.lower_fall  = number(library, "slew_lower_threshold_pct_fall") / 100;
  header.upper_fall  = number(library, "slew_upper_threshold_pct_fall") / 100;
  header.derate      = number(library, "slew_derate_from_library");
  if (!(header.supply > 0) || !(header.derate > 0) || !(header.upper_rise > header.lower_rise) ||
      !(header.upper_fall > header.lower_fall))
    throw CrosscheckError(library.label + ": supply, slew thresholds or derate out of range");
  return header;
}

Point point_of(const Table& grid, std::size_t slew_index, std::size_t load_index, const std::string& where) {
  if (slew_index >= grid.index_1.size() || load_index >= grid.index_2.size())
    throw CrosscheckError(where + ": the grid has no point (" + std::to_string(slew_index + 1) + ", " +
                          std::to_string(load_index + 1) + ")");
  return {slew_index, load_index, grid.index_1[slew_index], grid.index_2[load_index]};
}

// The bench's window after a ramp is 3 * scale + 20 ps, where scale is the delay plus 1.5 slews of a
// neighbouring point. The figures of the point itself stand in for it here.
double settle_estimate(const Group& timing, const Point& point) {
  const std::size_t i = point.slew_index, j = point.load_index;
  const double delay = std::max(table(timing, "cell_rise").values[i][j], table(timing, "cell_fall").values[i][j]);
  const double slew  = std::max(table(timing, "rise_transition").values[i][j],
                                table(timing, "fall_transition").values[i][j]);
  return 3 * (delay + 1.5 * slew) * 1e-9 + 20e-12;
}

std::string pwl_pulse(const Edges& edges, double supply) {
  return "pwl(0 0 " + spice_number(edge_start) + " 0 " + spice_number(edge_start + edges.ramp_rise) + " " +
         spice_number(supply) + " " + spice_number(edges.middle) + " " + spice_number(supply) + " " +
         spice_number(edges.middle + edges.ramp_fall) + " 0 " + spice_number(edges.stop) + " 0)";
}

Sample make_sample() {
  Sample sample;
  const std::string build = build_dir();
  sample.library_path     = build + "/lib/uftex__tt_025C_1v80.lib";
  sample.library          = read_liberty(sample.library_path);
  sample.header           = read_header(sample.library);
  const Header& header    = sample.header;
  const double  supply    = header.supply;

  const uftex::config::Config config = uftex::config::load(build + "/config.resolved.toml");
  const std::string           cells  = fs::absolute(config.cell_dir).lexically_normal().string();

  // Grid points
  const Group& inv        = child(sample.library, "cell", "uftex__inv_svt");
  const Group& inv_timing = child_where(child(inv, "pin", "Y"), "timing", "related_pin", "A");
  const Table  inv_grid   = table(inv_timing, "cell_rise");
  sample.capacitance_point = point_of(inv_grid, nearest_index(inv_grid.index_1, 0.1), 0, inv_timing.label);
  sample.energy_point      = point_of(inv_grid, 3, 2, inv_timing.label);

  const Group& nor2        = child(sample.library, "cell", "uftex__nor2_svt");
  const Group& nor2_timing = child_where(child(nor2, "pin", "Y"), "timing", "related_pin", "B");
  sample.delay_point       = point_of(table(nor2_timing, "cell_fall"), 4, 4, nor2_timing.label);

  sample.capacitance_settle = settle_estimate(inv_timing, sample.capacitance_point);
  sample.energy_settle      = settle_estimate(inv_timing, sample.energy_point);
  if (sample.capacitance_settle > settle_long / 2 || sample.energy_settle > settle_long / 2)
    throw CrosscheckError("the settled window of " + spice_number(settle_long) + " s is too short for the bench's");

  // Timing of each instance
  const Point& cp = sample.capacitance_point;
  const Point& ep = sample.energy_point;
  const Point& dp = sample.delay_point;
  sample.capacitance_edges = edges_for(header.ramp(cp.slew, true), header.ramp(cp.slew, false));
  sample.energy_edges      = edges_for(header.ramp(ep.slew, true), header.ramp(ep.slew, false));
  const double delay_ramp  = header.ramp(dp.slew, true);
  const Edges& ce          = sample.capacitance_edges;
  const Edges& ee          = sample.energy_edges;
  const double stop        = std::max({ce.stop, ee.stop, edge_start + delay_ramp + settle_long});

  // Circuit
  const std::vector<std::string> two_inputs{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  check_ports(cells + "/uftex__inv_svt.sp", "uftex__inv_svt", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
  check_ports(cells + "/uftex__nand2_svt.sp", "uftex__nand2_svt", two_inputs);
  check_ports(cells + "/uftex__nor2_svt.sp", "uftex__nor2_svt", two_inputs);

  Deck deck(stop);
  deck.line("* UFTEX cross-check: inv_svt, nand2_svt and nor2_svt at " + spice_number(header.temperature) + " C");
  deck.line(".lib \"" + config.models_file + "\" tt");
  deck.line(".include \"" + cells + "/uftex__inv_svt.sp\"");
  deck.line(".include \"" + cells + "/uftex__nand2_svt.sp\"");
  deck.line(".include \"" + cells + "/uftex__nor2_svt.sp\"");
  deck.line(config.options_line());
  deck.line(config.temperature_mode == "tnom" ? ".options tnom=" + spice_number(header.temperature)
                                              : ".temp " + spice_number(header.temperature));
  deck.line("");

  deck.line("* pin capacitance, inv_svt A");
  deck.line("vcap_vdd cap_vpwr 0 " + spice_number(supply));
  deck.line("vcap_a cap_a 0 " + pwl_pulse(ce, supply));
  deck.line("xcap cap_a 0 0 cap_vpwr cap_vpwr cap_y uftex__inv_svt");
  deck.line("ccap_load cap_y 0 " + spice_number(cp.load * 1e-12));
  deck.line("");

  deck.line("* internal energy, inv_svt A to Y");
  deck.line("venergy_vdd energy_vpwr 0 " + spice_number(supply));
  deck.line("venergy_a energy_a 0 " + pwl_pulse(ee, supply));
  deck.line("xenergy energy_a 0 0 energy_vpwr energy_vpwr energy_y uftex__inv_svt");
  deck.line("cenergy_load energy_y 0 " + spice_number(ep.load * 1e-12));
  deck.line("");

  deck.line("* leakage, nand2_svt with A and B high");
  deck.line("vleak_vdd leak_vpwr 0 " + spice_number(supply));
  deck.line("vleak_a leak_a 0 " + spice_number(supply));
  deck.line("vleak_b leak_b 0 " + spice_number(supply));
  deck.line("xleak leak_a leak_b 0 0 leak_vpwr leak_vpwr leak_y uftex__nand2_svt");
  deck.line("");

  deck.line("* fall delay, nor2_svt B to Y with A low");
  deck.line("vdelay_vdd delay_vpwr 0 " + spice_number(supply));
  deck.line("vdelay_a delay_a 0 0");
  deck.line("vdelay_b delay_b 0 pwl(0 0 " + spice_number(edge_start) + " 0 " + spice_number(edge_start + delay_ramp) +
            " " + spice_number(supply) + ")");
  deck.line("xdelay delay_a delay_b 0 0 delay_vpwr delay_vpwr delay_y uftex__nor2_svt");
  deck.line("cdelay_load delay_y 0 " + spice_number(dp.load * 1e-12));
  deck.line("");

  // Measurements
  deck.line(".tran " + spice_number(max_step) + " " + spice_number(stop) + " 0 " + spice_number(max_step));
  deck.integral("cap_charge_rise", "vcap_a", edge_start, ce.middle);
  deck.integral("cap_charge_fall", "vcap_a", ce.middle, ce.stop);
  deck.integral("cap_tail_rise", "vcap_a", edge_start + ce.ramp_rise + sample.capacitance_settle, ce.middle);
  deck.integral("cap_tail_fall", "vcap_a", ce.middle + ce.ramp_fall + sample.capacitance_settle, ce.stop);
  deck.value_at("cap_out_middle", "v(cap_y)", ce.middle);
  deck.value_at("cap_out_stop", "v(cap_y)", ce.stop);

  deck.integral("energy_charge_first", "venergy_vdd", edge_start, ee.middle);
  deck.integral("energy_charge_second", "venergy_vdd", ee.middle, ee.stop);
  deck.integral("energy_tail_first", "venergy_vdd", edge_start + ee.ramp_rise + sample.energy_settle, ee.middle);
  deck.integral("energy_tail_second", "venergy_vdd", ee.middle + ee.ramp_fall + sample.energy_settle, ee.stop);
  deck.value_at("energy_leak_first", "i(venergy_vdd)", ee.middle);
  deck.value_at("energy_leak_second", "i(venergy_vdd)", ee.stop);
  deck.value_at("energy_out_middle", "v(energy_y)", ee.middle);
  deck.value_at("energy_out_stop", "v(energy_y)", ee.stop);

  // ngspice 45 in batch mode drops or misplaces .meas results when a .dc shares the deck with the .tran,
  // so the operating point is read at t = 0 of the transient, which is that same DC solution
  deck.value_at("leak_current", "i(vleak_vdd)", 0);

  deck.delay("delay_fall", "v(delay_b)", header.input_rise * supply, true, "v(delay_y)", header.output_fall * supply,
             false);
  deck.line(".end");

  // Run in a scratch directory that is kept only when something fails
  std::string pattern = (fs::temp_directory_path() / "uftex_crosscheck.XXXXXX").string();
  if (!mkdtemp(pattern.data()))
    throw CrosscheckError("cannot make a scratch directory in " + fs::temp_directory_path().string());
  sample.scratch              = pattern;
  const std::string deck_path = sample.scratch + "/crosscheck.sp";
  const std::string log_path  = sample.scratch + "/crosscheck.log";
  std::ofstream     deck_file(deck_path);
  deck_file << deck.text();
  deck_file.close();
  if (!deck_file) throw CrosscheckError("cannot write " + deck_path);
  run_ngspice(deck_path, log_path);
  sample.measured = read_measurements(log_path, deck.names());
  fs::remove_all(sample.scratch);
  return sample;
}

#define REQUIRE_SAMPLE(name) REQUIRE_ONCE(Sample, make_sample, name)

// ----------------------------------------------------------------------------
//  Libraries of the run
// ----------------------------------------------------------------------------
struct Library {
  std::string path;
  std::string corner;
  double      temperature = 0;
  Group       group;
};

// One library per corner and qualified temperature, and no other .lib in the directory
std::vector<Library> run_libraries(const std::string& build, const uftex::config::Config& config) {
  std::vector<Library> libraries;
  for (const std::string& corner : config.corners) {
    for (double temperature : config.qualified) {
      const std::string name = "uftex__" + uftex::config::corner_name(corner, temperature, config.supply_nominal);
      Library           library{build + "/lib/" + name + ".lib", corner, temperature, {}};
      library.group = read_liberty(library.path);
      if (library.group.name != name) throw CrosscheckError(library.path + ": library is named " + library.group.name);
      if (number(library.group, "nom_temperature") != temperature)
        throw CrosscheckError(library.path + ": nom_temperature is not " + spice_number(temperature));
      libraries.push_back(std::move(library));
    }
  }
  if (libraries.empty()) throw CrosscheckError("the configuration names no corner or temperature");

  for (const auto& entry : fs::directory_iterator(build + "/lib")) {
    if (entry.path().extension() != ".lib") continue;
    const bool known = std::any_of(libraries.begin(), libraries.end(), [&](const Library& library) {
      return fs::equivalent(library.path, entry.path());
    });
    if (!known) throw CrosscheckError(entry.path().string() + " is not a library of the configured run");
  }
  return libraries;
}

// ----------------------------------------------------------------------------
//  Transitions at the written max_capacitance
// ----------------------------------------------------------------------------
// At the heaviest load the output is within 0.1 % of a rail well inside 10 ns after the end of
// a 2.5 ns ramp, so both edges are complete before the next one starts.
constexpr double transition_settle   = 10e-9;
constexpr double transition_max_step = 1e-12;

// ngspice refuses a find at the very last time point, so the run goes on a little past it
constexpr double transition_run_after = 0.1e-9;

struct TransitionArc {
  std::string              tag;     // node prefix and measurement names
  std::string              cell;
  std::string              pin;
  std::string              function;
  std::vector<std::string> ports;
};

// A NOR2 arc is sensitised only with the other input low, which ties it to ground here
const std::vector<TransitionArc>& transition_arcs() {
  static const std::vector<TransitionArc> arcs = {
      {"inv_a", "uftex__inv_svt", "A", "(!A)", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}},
      {"nor2_a", "uftex__nor2_svt", "A", "(!A&!B)", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}},
      {"nor2_b", "uftex__nor2_svt", "B", "(!A&!B)", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}},
  };
  return arcs;
}

std::vector<std::string> transition_cells() {
  std::vector<std::string> cells;
  for (const TransitionArc& arc : transition_arcs())
    if (std::find(cells.begin(), cells.end(), arc.cell) == cells.end()) cells.push_back(arc.cell);
  return cells;
}

struct TransitionRun {
  std::size_t                   library = 0;   // index in TransitionSample::libraries
  std::map<std::string, double> loads;         // pF, pin Y max_capacitance of that library
  std::map<std::string, double> measured;
};

struct TransitionSample {
  Header                     header;
  double                     target = 0;   // ns
  double                     slew   = 0;   // ns
  Edges                      edges;
  std::vector<Library>       libraries;
  std::vector<TransitionRun> runs;
};

std::map<std::string, double> run_transition_deck(const TransitionSample& sample, const TransitionRun& run,
                                                  const uftex::config::Config& config, const std::string& cells) {
  const Header&  header      = sample.header;
  const double   supply      = header.supply;
  const Edges&   edges       = sample.edges;
  const Library& library     = sample.libraries.at(run.library);
  const double   temperature = library.temperature;
  const double   stop        = edges.stop + transition_run_after;

  Deck deck(stop);
  deck.line("* UFTEX cross-check: transitions at max_capacitance, " + library.corner + " " +
            spice_number(temperature) + " C");
  deck.line(".lib \"" + config.models_file + "\" " + library.corner);
  for (const std::string& cell : transition_cells()) deck.line(".include \"" + cells + "/" + cell + ".sp\"");
  deck.line(config.options_line());
  deck.line(config.temperature_mode == "tnom" ? ".options tnom=" + spice_number(temperature)
                                              : ".temp " + spice_number(temperature));
  deck.line("");

  for (const TransitionArc& arc : transition_arcs()) {
    const std::string& tag = arc.tag;
    std::string        instance = "x" + tag;
    for (const std::string& port : arc.ports) {
      if (port == arc.pin) instance += " " + tag + "_in";
      else if (port == "VPWR" || port == "VPB") instance += " " + tag + "_vpwr";
      else if (port == "Y") instance += " " + tag + "_y";
      else instance += " 0";
    }
    deck.line("* " + arc.cell + " " + arc.pin + " to Y");
    deck.line("v" + tag + "_vdd " + tag + "_vpwr 0 " + spice_number(supply));
    deck.line("v" + tag + "_in " + tag + "_in 0 " + pwl_pulse(edges, supply));
    deck.line(instance + " " + arc.cell);
    deck.line("c" + tag + "_load " + tag + "_y 0 " + spice_number(run.loads.at(arc.cell) * 1e-12));
    deck.line("");
  }

  deck.line(".tran " + spice_number(transition_max_step) + " " + spice_number(stop) + " 0 " +
            spice_number(transition_max_step));
  for (const TransitionArc& arc : transition_arcs()) {
    const std::string output = "v(" + arc.tag + "_y)";
    deck.delay(arc.tag + "_fall", output, header.upper_fall * supply, false, output, header.lower_fall * supply, false);
    deck.delay(arc.tag + "_rise", output, header.lower_rise * supply, true, output, header.upper_rise * supply, true);
    deck.value_at(arc.tag + "_middle", output, edges.middle);
    deck.value_at(arc.tag + "_stop", output, edges.stop);
  }
  deck.line(".end");

  std::string pattern = (fs::temp_directory_path() / "uftex_crosscheck.XXXXXX").string();
  if (!mkdtemp(pattern.data()))
    throw CrosscheckError("cannot make a scratch directory in " + fs::temp_directory_path().string());
  const std::string deck_path = pattern + "/transition.sp";
  const std::string log_path  = pattern + "/transition.log";
  std::ofstream     deck_file(deck_path);
  deck_file << deck.text();
  deck_file.close();
  if (!deck_file) throw CrosscheckError("cannot write " + deck_path);
  run_ngspice(deck_path, log_path);
  std::map<std::string, double> measured = read_measurements(log_path, deck.names());
  fs::remove_all(pattern);
  return measured;
}

TransitionSample make_transition_sample() {
  TransitionSample            sample;
  const std::string           build  = build_dir();
  const uftex::config::Config config = uftex::config::load(build + "/config.resolved.toml");
  const std::string           cells  = fs::absolute(config.cell_dir).lexically_normal().string();
  sample.libraries                   = run_libraries(build, config);

  // Header, target, slew and arcs, the same in every library
  sample.header = read_header(sample.libraries.front().group);
  sample.target = number(sample.libraries.front().group, "default_max_transition");
  sample.slew   = config.slew_last;
  if (!(sample.target > 0) || !(sample.slew > 0))
    throw CrosscheckError("default_max_transition or the last slew is not positive");
  for (const Library& library : sample.libraries) {
    if (number(library.group, "default_max_transition") != sample.target)
      throw CrosscheckError(library.path + ": default_max_transition differs from " + sample.libraries.front().path);
    for (const TransitionArc& arc : transition_arcs()) {
      const Group& pin = child(child(library.group, "cell", arc.cell), "pin", "Y");
      if (simple(pin, "function") != arc.function)
        throw CrosscheckError(pin.label + ": function is " + simple(pin, "function") + ", not " + arc.function);
      const Group& timing = child_where(pin, "timing", "related_pin", arc.pin);
      for (const char* kind : {"rise_transition", "fall_transition"})
        if (table(timing, kind).index_1.back() != sample.slew)
          throw CrosscheckError(timing.label + " / " + kind + ": the last slew is not " + spice_number(sample.slew));
    }
    for (const std::string& cell : transition_cells()) {
      std::vector<std::string> liberty_pins, deck_pins;
      for (const Group& timing : child(child(library.group, "cell", cell), "pin", "Y").groups)
        if (timing.kind == "timing") liberty_pins.push_back(simple(timing, "related_pin"));
      for (const TransitionArc& arc : transition_arcs())
        if (arc.cell == cell) deck_pins.push_back(arc.pin);
      std::sort(liberty_pins.begin(), liberty_pins.end());
      std::sort(deck_pins.begin(), deck_pins.end());
      if (liberty_pins != deck_pins)
        throw CrosscheckError(library.path + ": the arcs of " + cell + " are not those of the deck");
    }
  }
  for (const TransitionArc& arc : transition_arcs()) check_ports(cells + "/" + arc.cell + ".sp", arc.cell, arc.ports);

  // Input edges
  const Header& header = sample.header;
  sample.edges.ramp_rise = header.ramp(sample.slew, true);
  sample.edges.ramp_fall = header.ramp(sample.slew, false);
  sample.edges.middle    = edge_start + sample.edges.ramp_rise + transition_settle;
  sample.edges.stop      = sample.edges.middle + sample.edges.ramp_fall + transition_settle;

  // One deck per library, run side by side because each spends about 10 s loading the models
  for (std::size_t k = 0; k < sample.libraries.size(); ++k) {
    const Library& library = sample.libraries[k];
    TransitionRun  run;
    run.library = k;
    for (const std::string& cell : transition_cells())
      run.loads[cell] = number(child(child(library.group, "cell", cell), "pin", "Y"), "max_capacitance");
    sample.runs.push_back(std::move(run));
  }
  std::vector<std::future<std::map<std::string, double>>> pending;
  for (const TransitionRun& run : sample.runs)
    pending.push_back(std::async(std::launch::async, run_transition_deck, std::cref(sample), std::cref(run),
                                 std::cref(config), std::cref(cells)));
  std::string failure;
  for (std::size_t k = 0; k < pending.size(); ++k) {
    try {
      sample.runs[k].measured = pending[k].get();
    } catch (const std::exception& caught) {
      if (failure.empty()) failure = caught.what();
    }
  }
  if (!failure.empty()) throw CrosscheckError(failure);
  return sample;
}

#define REQUIRE_TRANSITIONS(name) REQUIRE_ONCE(TransitionSample, make_transition_sample, name)

// ----------------------------------------------------------------------------
//  Reader and comparison checks
// ----------------------------------------------------------------------------
const char* const small_library = R"(library ("small") {
    /* comment */
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    cell ("uftex__inv_svt") {
        pin ("A") {
            rise_capacitance : 0.0021;
        }
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_fall ("delay_2x3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.002, 0.004");
                    values ("1, 2, 3", \
                            "4, 5, 6");
                }
            }
        }
    }
}
)";

std::string failure_of(const std::string& text) {
  try {
    const Group library = parse_liberty(text, "case.lib");
    const Group& pin = child(child(library, "cell", "uftex__inv_svt"), "pin", "A");
    number(pin, "rise_capacitance");
    table(child_where(child(child(library, "cell", "uftex__inv_svt"), "pin", "Y"), "timing", "related_pin", "A"),
          "cell_fall");
  } catch (const CrosscheckError& error) {
    return error.what();
  }
  return "";
}

TEST(CrosscheckReader, ReadsAttributesAndTables) {
  const Group  library = parse_liberty(small_library, "small.lib");
  const Group& cell    = child(library, "cell", "uftex__inv_svt");
  EXPECT_DOUBLE_EQ(number(child(cell, "pin", "A"), "rise_capacitance"), 0.0021);
  const Table fall = table(child_where(child(cell, "pin", "Y"), "timing", "related_pin", "A"), "cell_fall");
  ASSERT_EQ(fall.values.size(), 2u);
  EXPECT_DOUBLE_EQ(fall.values[1][2], 6);
  EXPECT_DOUBLE_EQ(fall.index_2[1], 0.002);
  EXPECT_EQ(failure_of(small_library), "");
}

TEST(CrosscheckReader, MissingFileFails) {
  EXPECT_THROW(read_liberty(std::string(UFTEX_SOURCE_DIR) + "/tests/crosscheck/nokit.lib"), CrosscheckError);
}

TEST(CrosscheckReader, MissingPartsFail) {
  EXPECT_NE(failure_of(replaced(small_library, "uftex__inv_svt", "uftex__nand2_svt")).find("no cell uftex__inv_svt"),
            std::string::npos);
  EXPECT_NE(failure_of(replaced(small_library, "pin (\"A\")", "pin (\"B\")")).find("no pin A"), std::string::npos);
  EXPECT_NE(failure_of(replaced(small_library, "rise_capacitance", "fall_capacitance")).find("no attribute"),
            std::string::npos);
  EXPECT_NE(failure_of(replaced(small_library, "related_pin : \"A\"", "related_pin : \"B\"")).find("no timing"),
            std::string::npos);
  EXPECT_NE(failure_of(replaced(small_library, "cell_fall", "cell_rise")).find("no table cell_fall"),
            std::string::npos);
}

TEST(CrosscheckReader, GarbledTextFails) {
  EXPECT_NE(failure_of(replaced(small_library, "0.0021;", "0.0021x;")).find("not a number"), std::string::npos);
  EXPECT_NE(failure_of(replaced(small_library, "\"4, 5, 6\"", "\"4, 5\"")).find("a row of 2"), std::string::npos);
  EXPECT_NE(failure_of(replaced(small_library, "0.0021;", "0.0021")).find("expected ';'"), std::string::npos);
  EXPECT_NE(failure_of(small_library + std::string("}\n")).find("text after the library"), std::string::npos);
  const std::string whole = small_library;
  EXPECT_NE(failure_of(whole.substr(0, whole.size() - 3)).find("end of the file"), std::string::npos);
  EXPECT_NE(failure_of(replaced(small_library, "/* comment */", "/* comment")).find("unterminated"), std::string::npos);
}

TEST(CrosscheckReader, DuplicateGroupFails) {
  EXPECT_NE(failure_of(replaced(small_library, "pin (\"Y\")", "pin (\"A\") { }\n        pin (\"Y\")"))
                .find("more than one pin A"),
            std::string::npos);
}

TEST(CrosscheckCompare, LimitsBothWays) {
  EXPECT_TRUE(agrees(1.0299, 1.0, 0.03));
  EXPECT_FALSE(agrees(1.0301, 1.0, 0.03));
  EXPECT_TRUE(agrees(0.9701, 1.0, 0.03));
  EXPECT_FALSE(agrees(0.9699, 1.0, 0.03));
  EXPECT_TRUE(agrees(-1.0299, -1.0, 0.03));
  EXPECT_FALSE(agrees(-1.0301, -1.0, 0.03));
  EXPECT_FALSE(agrees(1.0, -1.0, 0.03));
  EXPECT_FALSE(agrees(NAN, 1.0, 0.03));
  EXPECT_FALSE(agrees(1.0, 0.0, 0.03));
}

TEST(CrosscheckCompare, NearestSlewEitherSide) {
  EXPECT_EQ(nearest_index({0.01, 0.09, 0.13, 1.5}, 0.1), 1u);
  EXPECT_EQ(nearest_index({0.01, 0.08, 0.11, 1.5}, 0.1), 2u);
  EXPECT_EQ(nearest_index({0.05, 0.2}, 0.1), 0u);
  EXPECT_THROW(nearest_index({}, 0.1), CrosscheckError);
}

// ----------------------------------------------------------------------------
//  Pin capacitance, inv_svt A
// ----------------------------------------------------------------------------
// Over settled windows both edges move the same gate charge, so rise_capacitance and
// fall_capacitance differ only by gate leakage over unequal windows (about 0.02 % in the
// 25 C sample). A swap of the two is beyond any tolerance of a second simulation, while a
// factor of 2 or a lost edge is caught at 3 %.
TEST(Crosscheck, InverterPinCapacitance) {
  REQUIRE_SAMPLE(sample);
  const auto&   m      = sample->measured;
  const double  supply = sample->header.supply;
  const Group&  pin    = child(child(sample->library, "cell", "uftex__inv_svt"), "pin", "A");
  const double  rise   = -m.at("cap_charge_rise") / supply * 1e12;
  const double  fall   = m.at("cap_charge_fall") / supply * 1e12;

  // Output settled at both window ends
  EXPECT_NEAR(m.at("cap_out_middle"), 0.0, 1e-3 * supply);
  EXPECT_NEAR(m.at("cap_out_stop"), supply, 1e-3 * supply);

  // Charge beyond the bench's window
  for (const char* edge : {"rise", "fall"}) {
    const double tail  = m.at(std::string("cap_tail_") + edge);
    const double total = m.at(std::string("cap_charge_") + edge);
    std::cout << "[ crosscheck ] inv A " << edge << " charge after the bench's window " << tail << " C of " << total
              << " C (" << 100 * tail / std::abs(total) << " %)\n";
    EXPECT_LT(std::abs(tail), 0.1 * capacitance_tolerance * std::abs(total)) << edge;
  }

  const double library_rise = number(pin, "rise_capacitance");
  const double library_fall = number(pin, "fall_capacitance");
  const double library_mean = number(pin, "capacitance");
  const std::string at = sample->capacitance_point.text();
  report("inv_svt A rise_capacitance" + at, library_rise, rise, "pF");
  report("inv_svt A fall_capacitance" + at, library_fall, fall, "pF");
  report("inv_svt A capacitance" + at, library_mean, 0.5 * (rise + fall), "pF");
  std::cout << "[ crosscheck ] inv A rise and fall capacitance differ by "
            << 100 * relative_difference(library_rise, library_fall) << " % in the library, "
            << 100 * relative_difference(rise, fall) << " % in the second simulation\n";
  EXPECT_TRUE(agrees(library_rise, rise, capacitance_tolerance));
  EXPECT_TRUE(agrees(library_fall, fall, capacitance_tolerance));
  EXPECT_TRUE(agrees(library_mean, 0.5 * (rise + fall), capacitance_tolerance));
}

// ----------------------------------------------------------------------------
//  Leakage, nand2_svt A&B
// ----------------------------------------------------------------------------
TEST(Crosscheck, Nand2Leakage) {
  REQUIRE_SAMPLE(sample);
  const Group& cell    = child(sample->library, "cell", "uftex__nand2_svt");
  const double library = number(child_where(cell, "leakage_power", "when", "A&B"), "value");
  const double power   = -sample->header.supply * sample->measured.at("leak_current") * 1e9;
  report("nand2_svt leakage_power A&B", library, power, "nW");
  EXPECT_TRUE(agrees(library, power, leakage_tolerance));
}

// ----------------------------------------------------------------------------
//  Internal energy, inv_svt A to Y
// ----------------------------------------------------------------------------
// At the 25 C sample point (0.0654687761 ns, 0.0021411365 pF) rise_power is 0.00579 pJ and
// fall_power -0.00135 pJ. They differ by 0.0071 pJ, about 25 times the 5 % tolerance on rise_power
// and over 100 times that on fall_power, so a swap fails both comparisons.
TEST(Crosscheck, InverterInternalEnergy) {
  REQUIRE_SAMPLE(sample);
  const auto&  m      = sample->measured;
  const double supply = sample->header.supply;
  const Point& point  = sample->energy_point;
  const Group& power  = child_where(child(child(sample->library, "cell", "uftex__inv_svt"), "pin", "Y"),
                                    "internal_power", "related_pin", "A");
  const Table rise_table = table(power, "rise_power");
  const Table fall_table = table(power, "fall_power");
  ASSERT_EQ(rise_table.index_1[point.slew_index], point.slew);
  ASSERT_EQ(rise_table.index_2[point.load_index], point.load);
  ASSERT_EQ(fall_table.index_1, rise_table.index_1);
  ASSERT_EQ(fall_table.index_2, rise_table.index_2);
  const double library_rise = rise_table.values[point.slew_index][point.load_index];
  const double library_fall = fall_table.values[point.slew_index][point.load_index];

  // The output falls on the first edge and rises on the second, which also charges the load
  const double load_energy = point.load * 1e-12 * supply * supply;
  const double fall        = -supply * m.at("energy_charge_first") * 1e12;
  const double rise        = (-supply * m.at("energy_charge_second") - load_energy) * 1e12;

  EXPECT_NEAR(m.at("energy_out_middle"), 0.0, 1e-3 * supply);
  EXPECT_NEAR(m.at("energy_out_stop"), supply, 1e-3 * supply);

  // Energy beyond the bench's window, and leakage energy inside it, which the bench keeps
  const double settle = sample->energy_settle;
  const Edges& edges  = sample->energy_edges;
  const struct {
    const char* edge;
    double      figure, ramp;
  } edge_list[] = {{"first", fall, edges.ramp_rise}, {"second", rise, edges.ramp_fall}};
  for (const auto& [edge, figure, ramp] : edge_list) {
    const double tail    = -supply * m.at(std::string("energy_tail_") + edge) * 1e12;
    const double leakage = -supply * m.at(std::string("energy_leak_") + edge) * (ramp + settle) * 1e12;
    std::cout << "[ crosscheck ] inv A->Y " << edge << " edge: energy after the bench's window " << tail
              << " pJ, leakage energy inside it " << leakage << " pJ, of " << figure << " pJ ("
              << 100 * tail / std::abs(figure) << " %, " << 100 * leakage / std::abs(figure) << " %)\n";
    EXPECT_LT(std::abs(tail), 0.1 * energy_tolerance * std::abs(figure)) << edge;
  }

  report("inv_svt A->Y rise_power" + point.text(), library_rise, rise, "pJ");
  report("inv_svt A->Y fall_power" + point.text(), library_fall, fall, "pJ");
  const double larger = std::max(std::abs(library_rise), std::abs(library_fall));
  EXPECT_GT(std::abs(library_rise - library_fall), 2 * energy_tolerance * larger)
      << "rise_power and fall_power are too close for a swap to be seen";
  EXPECT_TRUE(agrees(library_rise, rise, energy_tolerance));
  EXPECT_TRUE(agrees(library_fall, fall, energy_tolerance));
}

// ----------------------------------------------------------------------------
//  Fall delay, nor2_svt B to Y
// ----------------------------------------------------------------------------
// Sign-off re-simulates delays itself, so this one checks the bench's own crossing and
// interpolation code against ngspice trig/targ rather than the table.
TEST(Crosscheck, Nor2FallDelay) {
  REQUIRE_SAMPLE(sample);
  const Point& point   = sample->delay_point;
  const Group& timing  = child_where(child(child(sample->library, "cell", "uftex__nor2_svt"), "pin", "Y"), "timing",
                                     "related_pin", "B");
  const double library = table(timing, "cell_fall").values[point.slew_index][point.load_index];
  const double delay   = sample->measured.at("delay_fall") * 1e9;
  report("nor2_svt B->Y cell_fall" + point.text(), library, delay, "ns");
  EXPECT_TRUE(agrees(library, delay, delay_tolerance));
}

// ----------------------------------------------------------------------------
//  Lookup, specify and transition limit checks
// ----------------------------------------------------------------------------
Table small_grid() { return {{0.1, 0.3, 0.7}, {1, 2, 5}, {{1, 2, 4}, {3, 7, 11}, {6, 13, 23}}}; }

// At (0.5, 4) both axes lie in their last interval with weights u = 0.2 / 0.4 and v = 2 / 3:
// (7 * 1/3 + 11 * 2/3 + 13 * 1/3 + 23 * 2/3) / 2 = 88 / 6
TEST(CrosscheckLookup, HandComputedThreeByThree) {
  const Table grid = small_grid();
  EXPECT_NEAR(bilinear(grid, 0.5, 4, "grid"), 88.0 / 6, 1e-12);
  EXPECT_NEAR(bilinear(grid, 0.6, 1.25, "grid"), 6.8125, 1e-12);
  EXPECT_NEAR(bilinear(grid, 0.2, 1.5, "grid"), 3.25, 1e-12);
  EXPECT_NEAR(bilinear(grid, 0.3, 2, "grid"), 7, 1e-12);
  EXPECT_NEAR(bilinear(grid, 0.7, 5, "grid"), 23, 1e-12);
  EXPECT_NEAR(bilinear(grid, 0.1, 5, "grid"), 4, 1e-12);
}

TEST(CrosscheckLookup, OutsideOrGarbledGridFails) {
  const Table grid = small_grid();
  EXPECT_THROW(bilinear(grid, 0.099, 2, "grid"), CrosscheckError);
  EXPECT_THROW(bilinear(grid, 0.3, 5.001, "grid"), CrosscheckError);
  EXPECT_THROW(bilinear(grid, NAN, 2, "grid"), CrosscheckError);

  Table descending = grid;
  std::swap(descending.index_2[1], descending.index_2[2]);
  EXPECT_THROW(bilinear(descending, 0.3, 2, "grid"), CrosscheckError);
  Table short_row = grid;
  short_row.values[2].pop_back();
  EXPECT_THROW(bilinear(short_row, 0.3, 2, "grid"), CrosscheckError);
  Table one_point{{0.1}, {1, 2, 5}, {{1, 2, 4}}};
  EXPECT_THROW(bilinear(one_point, 0.1, 2, "grid"), CrosscheckError);
}

const char* const small_model = R"(module uftex__nor2_svt (Y, A, B);
  assign Y = ~(A | B);

  // Written by uftex verilog
  specify
    (A => Y) = (0.116348022, 0.0584836717);
    (B => Y) = (0.130243696, 0.065741139);
  endspecify
endmodule
)";

std::string specify_failure(const std::string& text) {
  try {
    parse_specify(text, "case.v");
  } catch (const CrosscheckError& error) {
    return error.what();
  }
  return "";
}

TEST(CrosscheckSpecify, ReadsPaths) {
  const std::vector<PathDelay> delays = parse_specify(small_model, "case.v");
  ASSERT_EQ(delays.size(), 2u);
  EXPECT_EQ(delays[1].related, "B");
  EXPECT_EQ(delays[1].output, "Y");
  EXPECT_DOUBLE_EQ(delays[1].rise, 0.130243696);
  EXPECT_DOUBLE_EQ(delays[1].fall, 0.065741139);
}

TEST(CrosscheckSpecify, MissingOrGarbledBlockFails) {
  const std::string no_block = replaced(replaced(small_model, "  specify\n", ""), "  endspecify\n", "");
  EXPECT_NE(specify_failure(no_block).find("no specify block"), std::string::npos);
  const std::string unclosed     = replaced(small_model, "  endspecify\nendmodule\n", "");
  const std::string second_block = replaced(small_model, "endmodule", "specify\nendspecify\nendmodule");
  EXPECT_NE(specify_failure(unclosed).find("not closed"), std::string::npos);
  EXPECT_NE(specify_failure(second_block).find("second specify"), std::string::npos);
  EXPECT_NE(specify_failure(replaced(small_model, "0.0584836717);", "0.0584836717;")).find("unparsed line"),
            std::string::npos);
  EXPECT_NE(specify_failure(replaced(small_model, "(A => Y)", "(A *> Y)")).find("unparsed line"), std::string::npos);
  EXPECT_NE(specify_failure(replaced(small_model, "0.116348022", "0.116x")).find("not a number"), std::string::npos);
  EXPECT_NE(specify_failure(replaced(small_model, "(B => Y)", "(A => Y)")).find("a second delay"), std::string::npos);
  const std::string empty_block =
      replaced(replaced(small_model, "    (A => Y) = (0.116348022, 0.0584836717);\n", ""),
               "    (B => Y) = (0.130243696, 0.065741139);\n", "");
  EXPECT_NE(specify_failure(empty_block).find("holds no delay"), std::string::npos);
}

const char* const delay_library = R"(library ("small") {
    cell ("uftex__nor2_svt") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.08", "0.04, 0.12");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.001, 0.01");
                    values ("0.01, 0.05", "0.03, 0.09");
                }
            }
        }
    }
}
)";

std::vector<PathDelay> delays_of(const std::string& text) {
  const Group library = parse_liberty(text, "delay.lib");
  return liberty_delays(child(library, "cell", "uftex__nor2_svt"), 0.1, 0.005);
}

// u = 0.05 / 0.15 and v = 0.004 / 0.009, which gives 1.52 / 27 ns rise and 1.01 / 27 ns fall
TEST(CrosscheckSpecify, LibertyDelaysAtReference) {
  const std::vector<PathDelay> delays = delays_of(delay_library);
  ASSERT_EQ(delays.size(), 1u);
  EXPECT_EQ(delays[0].related, "A");
  EXPECT_EQ(delays[0].output, "Y");
  EXPECT_NEAR(delays[0].rise, 1.52 / 27, 1e-14);
  EXPECT_NEAR(delays[0].fall, 1.01 / 27, 1e-14);

  EXPECT_THROW(delays_of(replaced(delay_library, "cell_rise", "rise_transition")), CrosscheckError);
  EXPECT_THROW(delays_of(replaced(delay_library, "direction : \"output\";", "")), CrosscheckError);
  EXPECT_THROW(delays_of(replaced(delay_library, "0.001, 0.01\");\n                    values (\"0.02",
                                  "0.001, 0.004\");\n                    values (\"0.02")),
               CrosscheckError);
  const std::string timing_text = "            timing () {\n                related_pin : \"A\";";
  const std::string second_arc  = "            timing () { related_pin : \"A\"; }\n" + timing_text;
  EXPECT_THROW(delays_of(replaced(delay_library, timing_text, second_arc)), CrosscheckError);
}

TEST(CrosscheckSpecify, ComparedWithLiberty) {
  const std::vector<PathDelay> liberty = {{"A", "Y", 0.1, 0.05}, {"B", "Y", 0.12, 0.06}};
  EXPECT_TRUE(specify_problems(liberty, liberty).empty());

  const std::vector<PathDelay> missing = {liberty[0]};
  ASSERT_EQ(specify_problems(missing, liberty).size(), 1u);
  EXPECT_NE(specify_problems(missing, liberty)[0].find("no specify entry for (B => Y)"), std::string::npos);
  std::vector<PathDelay> extra = liberty;
  extra.push_back({"C", "Y", 0.1, 0.05});
  ASSERT_EQ(specify_problems(extra, liberty).size(), 1u);
  EXPECT_NE(specify_problems(extra, liberty)[0].find("no Liberty arc"), std::string::npos);
  std::vector<PathDelay> swapped = liberty;
  std::swap(swapped[0].rise, swapped[0].fall);
  EXPECT_EQ(specify_problems(swapped, liberty).size(), 2u);
  std::vector<PathDelay> renamed = liberty;
  renamed[1].output = "X";
  EXPECT_EQ(specify_problems(renamed, liberty).size(), 2u);
}

TEST(CrosscheckSpecify, LimitsBothWays) {
  // Relative limit at 0.1 ns, absolute limit at 10 ns
  EXPECT_TRUE(delay_matches(0.1 * (1 + 0.9e-6), 0.1));
  EXPECT_FALSE(delay_matches(0.1 * (1 + 1.1e-6), 0.1));
  EXPECT_TRUE(delay_matches(0.1 * (1 - 0.9e-6), 0.1));
  EXPECT_FALSE(delay_matches(0.1 * (1 - 1.1e-6), 0.1));
  EXPECT_TRUE(delay_matches(10 + 0.9e-6, 10));
  EXPECT_FALSE(delay_matches(10 + 1.1e-6, 10));
  EXPECT_FALSE(delay_matches(10 - 1.1e-6, 10));
  EXPECT_FALSE(delay_matches(NAN, 0.1));
  EXPECT_FALSE(delay_matches(0.1, NAN));
}

TEST(CrosscheckTransitionLimit, LargestPickedInEitherOrder) {
  EXPECT_EQ(index_of_greatest({1.2, 1.5}), 1u);
  EXPECT_EQ(index_of_greatest({1.5, 1.2}), 0u);
  EXPECT_EQ(index_of_greatest({1.2, 1.5, 1.4}), 1u);
  EXPECT_THROW(index_of_greatest({}), CrosscheckError);
  EXPECT_THROW(index_of_greatest({1.2, NAN}), CrosscheckError);

  // A pick of the least would compare 1.2 ns with the target and fail
  EXPECT_TRUE(transition_problems({-40, 125}, {1.2, 1.5}, 1.5, 0.01).empty());
  EXPECT_TRUE(transition_problems({-40, 125}, {1.5, 1.2}, 1.5, 0.01).empty());
}

TEST(CrosscheckTransitionLimit, JustPastEachLimit) {
  EXPECT_TRUE(transition_problems({25}, {1.5 * 1.0099}, 1.5, 0.01).empty());
  EXPECT_EQ(transition_problems({25}, {1.5 * 1.0101}, 1.5, 0.01).size(), 1u);
  EXPECT_TRUE(transition_problems({25}, {1.5 * 0.9901}, 1.5, 0.01).empty());
  EXPECT_EQ(transition_problems({25}, {1.5 * 0.9899}, 1.5, 0.01).size(), 1u);
  EXPECT_EQ(transition_problems({-40, 25, 125}, {1.5 * 1.02, 1.5 * 1.0101, 1.5}, 1.5, 0.01).size(), 2u);
  EXPECT_EQ(transition_problems({-40, 25, 125}, {1.5, 1.5 * 1.0099, 1.4}, 1.5, 0.01).size(), 0u);
}

TEST(CrosscheckTransitionLimit, MissingOrGarbledFiguresFail) {
  EXPECT_FALSE(transition_problems({}, {}, 1.5, 0.01).empty());
  EXPECT_FALSE(transition_problems({-40, 25}, {1.5}, 1.5, 0.01).empty());
  EXPECT_FALSE(transition_problems({-40, 25}, {1.5, NAN}, 1.5, 0.01).empty());
  EXPECT_FALSE(transition_problems({-40, 25}, {1.5, 0}, 1.5, 0.01).empty());
  EXPECT_FALSE(transition_problems({25}, {1.5}, 0, 0.01).empty());
}

// ----------------------------------------------------------------------------
//  max_capacitance, the same in every library of a corner
// ----------------------------------------------------------------------------
TEST(Crosscheck, MaxCapacitanceSameInEveryLibrary) {
  const std::string           build     = build_dir();
  const uftex::config::Config config    = uftex::config::load(build + "/config.resolved.toml");
  const std::vector<Library>  libraries = run_libraries(build, config);
  ASSERT_EQ(libraries.size(), config.corners.size() * config.qualified.size());

  for (const std::string& corner : config.corners) {
    for (const uftex::config::Family& family : config.families) {
      for (const std::string& cell : family.cells) {
        std::vector<double> values;
        std::string         line = "[ crosscheck ] " + cell + " Y max_capacitance, " + corner + ":";
        for (const Library& library : libraries) {
          if (library.corner != corner || config.excluded(cell, library.group.name)) continue;
          values.push_back(number(child(child(library.group, "cell", cell), "pin", "Y"), "max_capacitance"));
          line += " " + spice_number(library.temperature) + " C " + spice_number(values.back()) + " pF";
        }
        std::cout << line << "\n";
        ASSERT_FALSE(values.empty()) << cell;
        for (double value : values) EXPECT_EQ(value, values.front()) << cell << " " << corner;
      }
    }
  }
}

// ----------------------------------------------------------------------------
//  max_capacitance, transitions at the written load
// ----------------------------------------------------------------------------
TEST(Crosscheck, MaxCapacitanceTransition) {
  REQUIRE_TRANSITIONS(sample);
  const Header& header = sample->header;
  const double  supply = header.supply;

  std::vector<std::string> corners;
  for (const Library& library : sample->libraries)
    if (std::find(corners.begin(), corners.end(), library.corner) == corners.end()) corners.push_back(library.corner);

  for (const std::string& corner : corners) {
    for (const std::string& cell : transition_cells()) {
      std::vector<double> temperatures, slowest;
      for (const TransitionRun& run : sample->runs) {
        const Library& library = sample->libraries[run.library];
        if (library.corner != corner) continue;
        const auto&  m    = run.measured;
        const double load = run.loads.at(cell);
        double       worst = 0;
        for (const TransitionArc& arc : transition_arcs()) {
          if (arc.cell != cell) continue;
          const double rise = m.at(arc.tag + "_rise") * 1e9 / header.derate;
          const double fall = m.at(arc.tag + "_fall") * 1e9 / header.derate;
          worst = std::max({worst, rise, fall});
          EXPECT_NEAR(m.at(arc.tag + "_middle"), 0.0, 1e-3 * supply) << arc.tag << " at " << library.temperature;
          EXPECT_NEAR(m.at(arc.tag + "_stop"), supply, 1e-3 * supply) << arc.tag << " at " << library.temperature;

          // The library's own corner of the transition tables, for comparison only
          const Group& timing = child_where(child(child(library.group, "cell", cell), "pin", "Y"), "timing",
                                            "related_pin", arc.pin);
          const Table rise_table = table(timing, "rise_transition");
          const Table fall_table = table(timing, "fall_transition");
          std::string table_text;
          if (rise_table.index_2.back() == load && fall_table.index_2.back() == load)
            table_text = ", library table " + spice_number(rise_table.values.back().back()) + " and " +
                         spice_number(fall_table.values.back().back()) + " ns";
          char line[256];
          std::snprintf(line, sizeof line,
                        "[ crosscheck ] %s %s->Y %s %g C at %.10g pF, %g ns slew: "
                        "rise transition %.6g ns, fall %.6g ns%s\n",
                        cell.c_str(), arc.pin.c_str(), corner.c_str(), library.temperature, load, sample->slew, rise,
                        fall, table_text.c_str());
          std::cout << line;
        }
        temperatures.push_back(library.temperature);
        slowest.push_back(worst);
      }

      std::string summary = "[ crosscheck ] " + cell + " " + corner + " slowest transition at max_capacitance:";
      for (std::size_t k = 0; k < slowest.size(); ++k)
        summary += " " + spice_number(temperatures[k]) + " C " + spice_number(slowest[k]) + " ns";
      if (!slowest.empty()) {
        const std::size_t worst = index_of_greatest(slowest);
        char              tail[128];
        std::snprintf(tail, sizeof tail, "; largest at %g C, %+.4f %% from %g ns", temperatures[worst],
                      100 * (slowest[worst] / sample->target - 1), sample->target);
        summary += tail;
      }
      std::cout << summary << "\n";
      const std::vector<std::string> problems =
          transition_problems(temperatures, slowest, sample->target, transition_tolerance);
      EXPECT_TRUE(problems.empty()) << cell << " " << corner << joined(problems);
    }
  }
}

// ----------------------------------------------------------------------------
//  Verilog specify delays against the 25 C library
// ----------------------------------------------------------------------------
TEST(Crosscheck, VerilogSpecifyDelays) {
  const std::string           build  = build_dir();
  const uftex::config::Config config = uftex::config::load(build + "/config.resolved.toml");
  ASSERT_FALSE(config.corners.empty());
  const std::string name = "uftex__" + uftex::config::corner_name(config.corners.front(), 25, config.supply_nominal);
  const Group       library = read_liberty(build + "/lib/" + name + ".lib");
  const double      slew    = config.reference_slew;
  const double      load    = config.reference_load;
  ASSERT_GT(slew, 0);
  ASSERT_GT(load, 0);

  std::vector<std::string> cells, library_cells;
  for (const uftex::config::Family& family : config.families)
    for (const std::string& cell : family.cells)
      if (!config.excluded(cell, name)) cells.push_back(cell);
  for (const Group& group : library.groups)
    if (group.kind == "cell") library_cells.push_back(group.name);
  EXPECT_EQ(library_cells, cells) << name << " does not hold the configured cells";

  for (const std::string& cell : cells) {
    const std::string path = build + "/verilog/" + cell + ".v";
    try {
      std::ifstream file(path);
      if (!file) throw CrosscheckError("cannot read " + path);
      std::ostringstream text;
      text << file.rdbuf();
      const std::vector<PathDelay> written  = parse_specify(text.str(), path);
      const std::vector<PathDelay> expected = liberty_delays(child(library, "cell", cell), slew, load);
      for (const PathDelay& arc : expected) {
        const auto found = std::find_if(written.begin(), written.end(),
                                        [&](const PathDelay& delay) { return same_path(delay, arc); });
        if (found == written.end()) continue;
        char line[256];
        std::snprintf(line, sizeof line,
                      "[ crosscheck ] %s (%s => %s) at %g ns, %g pF: specify %.10g, %.10g ns, Liberty %.10g, %.10g ns, "
                      "difference %.2g, %.2g ns\n",
                      cell.c_str(), arc.related.c_str(), arc.output.c_str(), slew, load, found->rise, found->fall,
                      arc.rise, arc.fall, found->rise - arc.rise, found->fall - arc.fall);
        std::cout << line;
      }
      const std::vector<std::string> problems = specify_problems(written, expected);
      EXPECT_TRUE(problems.empty()) << path << joined(problems);
    } catch (const CrosscheckError& error) {
      ADD_FAILURE() << cell << ": " << error.what();
    }
  }
}

// ----------------------------------------------------------------------------
//  Extrapolation mark
// ----------------------------------------------------------------------------
constexpr double qualified_lowest  = -40;   // C
constexpr double qualified_highest = 125;   // C

std::vector<std::string> extrapolation_problems(const CsvTable& table) {
  std::vector<std::string> problems;
  for (std::size_t row = 0; row < table.rows.size(); ++row) {
    const double      temperature = csv_number(table, row, "temperature_c");
    const std::string mark        = csv_text(table, row, "extrapolated");
    const std::string expected =
        temperature < qualified_lowest || temperature > qualified_highest ? "yes" : "no";
    if (mark != expected)
      problems.push_back(table.source + ":" + std::to_string(table.lines[row]) + ": " +
                         csv_text(table, row, "device") + " at " + spice_number(temperature) +
                         " C is marked extrapolated = '" + mark + "', expected " + expected);
  }
  return problems;
}

// ----------------------------------------------------------------------------
//  Device decks
// ----------------------------------------------------------------------------
constexpr double device_temperature = 25;      // C
constexpr double diffusion_length   = 0.29;    // um, ad = as = 0.29 W and pd = ps = 2 (W + 0.29)
constexpr double gate_half_step     = 0.02;    // V either side of VDD
constexpr double gate_hold          = 2e-9;    // s before and after the ramp
constexpr double gate_ramp          = 10e-9;   // s
constexpr double gate_max_step      = 10e-12;  // s

constexpr double gate_capacitance_tolerance = 0.03;

std::string device_instance(const uftex::config::Device& device) {
  const double width     = device.width;
  const double area      = diffusion_length * width;
  const double perimeter = 2 * (width + diffusion_length);
  return "xdut drain gate 0 0 " + device.model + " w=" + spice_number(width) + " l=" + spice_number(device.length) +
         " ad=" + spice_number(area) + " as=" + spice_number(area) + " pd=" + spice_number(perimeter) +
         " ps=" + spice_number(perimeter);
}

Deck device_deck(const uftex::config::Config& config, const uftex::config::Device& device, const std::string& corner,
                 const std::string& what, double stop, const std::string& analysis) {
  Deck deck(stop, analysis);
  deck.line("* UFTEX cross-check: " + device.name + " " + what + ", " + corner + " " +
            spice_number(device_temperature) + " C");
  deck.line(".lib \"" + config.models_file + "\" " + corner);
  deck.line(config.options_line());
  deck.line(config.temperature_mode == "tnom" ? ".options tnom=" + spice_number(device_temperature)
                                              : ".temp " + spice_number(device_temperature));
  deck.line("");
  return deck;
}

std::map<std::string, double> run_deck(const Deck& deck, const std::string& stem) {
  std::string pattern = (fs::temp_directory_path() / "uftex_crosscheck.XXXXXX").string();
  if (!mkdtemp(pattern.data()))
    throw CrosscheckError("cannot make a scratch directory in " + fs::temp_directory_path().string());
  const std::string deck_path = pattern + "/" + stem + ".sp";
  const std::string log_path  = pattern + "/" + stem + ".log";
  std::ofstream     deck_file(deck_path);
  deck_file << deck.text();
  deck_file.close();
  if (!deck_file) throw CrosscheckError("cannot write " + deck_path);
  run_ngspice(deck_path, log_path);
  std::map<std::string, double> measured = read_measurements(log_path, deck.names());
  fs::remove_all(pattern);
  return measured;
}

// Gate charge over a slow ramp of the gate around VDD with drain, source and bulk at 0
std::map<std::string, double> run_gate_charge_deck(const uftex::config::Config& config,
                                                   const uftex::config::Device& device, const std::string& corner) {
  const double sign  = device.p_channel ? -1.0 : 1.0;
  const double low   = sign * (device.supply - gate_half_step);
  const double high  = sign * (device.supply + gate_half_step);
  const double start = gate_hold;
  const double end   = start + gate_ramp;
  const double stop  = end + gate_hold;
  const double before = start / 2;
  const double after  = end + gate_hold / 2;

  Deck deck = device_deck(config, device, corner, "gate charge", stop, "tran");
  deck.line("vdrain drain 0 0");
  deck.line("vgate gate 0 pwl(0 " + spice_number(low) + " " + spice_number(start) + " " + spice_number(low) + " " +
            spice_number(end) + " " + spice_number(high) + " " + spice_number(stop) + " " + spice_number(high) + ")");
  deck.line(device_instance(device));
  deck.line(".tran " + spice_number(gate_max_step) + " " + spice_number(stop) + " 0 " + spice_number(gate_max_step));
  deck.integral("gate_charge", "vgate", before, after);
  deck.value_at("gate_before", "v(gate)", before);
  deck.value_at("gate_after", "v(gate)", after);
  deck.value_at("gate_leak_before", "i(vgate)", before);
  deck.value_at("gate_leak_after", "i(vgate)", after);
  deck.line(".end");
  return run_deck(deck, "gate_charge");
}

struct DeviceSample {
  std::string                   corner;
  uftex::config::Device         gate_device;
  std::map<std::string, double> gate;
};

DeviceSample make_device_sample() {
  const std::string           build  = build_dir();
  const uftex::config::Config config = uftex::config::load(build + "/config.resolved.toml");
  if (config.corners.empty()) throw CrosscheckError("the configuration names no corner");

  DeviceSample sample;
  sample.corner      = config.corners.front();
  sample.gate_device = config.device("nfet_01v8");
  sample.gate        = run_gate_charge_deck(config, sample.gate_device, sample.corner);
  return sample;
}

#define REQUIRE_DEVICES(name) REQUIRE_ONCE(DeviceSample, make_device_sample, name)

// ----------------------------------------------------------------------------
//  Device table checks
// ----------------------------------------------------------------------------
const char* const small_device_table =
    "device,corner,temperature_c,extrapolated,vth_sd_v,ion_a\n"
    "nfet_01v8,tt,-55,yes,0.52,1.1e-4\n"
    "nfet_01v8,tt,-40,no,0.5,1.05e-4\n"
    "nfet_01v8,tt,125,no,0.335,0.8e-4\n"
    "nfet_01v8,tt,150,yes,0.31,0.75e-4\n";

std::string table_failure(const std::string& text) {
  try {
    const CsvTable table = parse_csv(text, "case.csv");
    csv_number(table, device_row(table, "nfet_01v8", -40), "vth_sd_v");
    csv_number(table, device_row(table, "nfet_01v8", 125), "vth_sd_v");
    csv_number(table, device_row(table, "nfet_01v8", 150), "ion_a");
    if (!extrapolation_problems(table).empty()) return "extrapolation mark";
  } catch (const CrosscheckError& error) {
    return error.what();
  }
  return "";
}

TEST(CrosscheckDeviceTable, ReadsColumnsByName) {
  const CsvTable table = parse_csv(small_device_table, "case.csv");
  ASSERT_EQ(table.rows.size(), 4u);
  EXPECT_EQ(table.lines[3], 5);
  EXPECT_DOUBLE_EQ(csv_number(table, device_row(table, "nfet_01v8", 125), "ion_a"), 0.8e-4);
  EXPECT_EQ(csv_row(table, {{"device", "nfet_01v8"}, {"temperature_c", "-40"}}), 1u);
  EXPECT_EQ(table_failure(small_device_table), "");

  // The same rows with the columns in another order
  const std::string moved = "temperature_c,vth_sd_v,extrapolated,device,ion_a,corner\n"
                            "-40,0.5,no,nfet_01v8,1.05e-4,tt\n"
                            "125,0.335,no,nfet_01v8,0.8e-4,tt\n"
                            "150,0.31,yes,nfet_01v8,0.75e-4,tt\n";
  EXPECT_EQ(table_failure(moved), "");
}

TEST(CrosscheckDeviceTable, MissingOrGarbledTableFails) {
  EXPECT_THROW(read_csv(std::string(UFTEX_SOURCE_DIR) + "/tests/crosscheck/nokit.csv"), CrosscheckError);
  EXPECT_NE(table_failure("").find("no header"), std::string::npos);
  EXPECT_NE(table_failure("device,corner,temperature_c,extrapolated,vth_sd_v,ion_a\n").find("no rows"),
            std::string::npos);
  EXPECT_NE(table_failure(replaced(small_device_table, "150,yes,0.31,", "150,yes,")).find("5 fields for 6"),
            std::string::npos);
  EXPECT_NE(table_failure(replaced(small_device_table, "0.335", "0.335x")).find("not a number"), std::string::npos);
  EXPECT_NE(table_failure(replaced(small_device_table, "0.335", "")).find("empty number"), std::string::npos);
  EXPECT_NE(table_failure(replaced(small_device_table, "0.335", "nan")).find("not a number"), std::string::npos);
  EXPECT_NE(table_failure(replaced(small_device_table, "ion_a\n", "ion_a\n\n")).find("1 fields for 6"),
            std::string::npos);
  EXPECT_NE(table_failure(replaced(small_device_table, "vth_sd_v", "vth_le_v")).find("no column vth_sd_v"),
            std::string::npos);
  EXPECT_NE(table_failure(replaced(small_device_table, "ion_a", "vth_sd_v")).find("given twice"), std::string::npos);
  EXPECT_NE(table_failure(replaced(small_device_table, ",125,", ",25,")).find("no row for nfet_01v8 at 125"),
            std::string::npos);
  EXPECT_NE(table_failure(replaced(small_device_table, ",-55,", ",150,")).find("more than one row"),
            std::string::npos);
  EXPECT_THROW(csv_row(parse_csv(small_device_table, "case.csv"), {{"device", "pfet_01v8"}}), CrosscheckError);
  EXPECT_THROW(csv_row(parse_csv(small_device_table, "case.csv"), {{"device", "nfet_01v8"}}), CrosscheckError);
}

TEST(CrosscheckDeviceTable, ExtrapolationMarkJustPastEachLimit) {
  const std::string header = "device,temperature_c,extrapolated\n";
  const auto problems = [&](const std::string& rows) {
    return extrapolation_problems(parse_csv(header + rows, "case.csv")).size();
  };
  EXPECT_EQ(problems("a,-40.001,yes\na,-40,no\na,-39.999,no\na,124.999,no\na,125,no\na,125.001,yes\n"), 0u);
  EXPECT_EQ(problems("a,-40.001,no\n"), 1u);
  EXPECT_EQ(problems("a,-40,yes\n"), 1u);
  EXPECT_EQ(problems("a,125,yes\n"), 1u);
  EXPECT_EQ(problems("a,125.001,no\n"), 1u);
  EXPECT_EQ(problems("a,25,No\na,150,true\na,-55,\n"), 3u);
  EXPECT_NE(table_failure(replaced(small_device_table, "-55,yes", "-55,no")).find("extrapolation mark"),
            std::string::npos);
  EXPECT_THROW(problems("a,1e3x,yes\n"), CrosscheckError);
}

TEST(CrosscheckCompare, DeviceLimitsBothWays) {
  EXPECT_TRUE(agrees(1.0299, 1.0, gate_capacitance_tolerance));
  EXPECT_FALSE(agrees(1.0301, 1.0, gate_capacitance_tolerance));
  EXPECT_TRUE(agrees(0.9701, 1.0, gate_capacitance_tolerance));
  EXPECT_FALSE(agrees(0.9699, 1.0, gate_capacitance_tolerance));
  EXPECT_FALSE(agrees(-1.0, 1.0, gate_capacitance_tolerance));
  EXPECT_FALSE(agrees(2.0, 1.0, gate_capacitance_tolerance));
  EXPECT_FALSE(agrees(0.5, 1.0, gate_capacitance_tolerance));
}

// ----------------------------------------------------------------------------
//  Gate capacitance, nfet_01v8 at VDD
// ----------------------------------------------------------------------------
// The device step takes Cgg from the imaginary gate current of a 100 MHz AC analysis, and this
// deck takes dQ/dV over a 40 mV gate ramp centred on VDD. The two agree within 0.001 % in the
// tt 25 C sample, and 3 % still fails a factor of 2 (50 % or 100 % off) or a negative value
// (200 % off) by far.
TEST(Crosscheck, DeviceGateCapacitance) {
  REQUIRE_DEVICES(sample);
  const uftex::config::Device& device = sample->gate_device;
  const auto&                  m      = sample->gate;
  const double                 step   = m.at("gate_after") - m.at("gate_before");
  ASSERT_NEAR(std::abs(step), 2 * gate_half_step, 1e-6) << "the gate did not ramp across VDD";
  const double simulated = -m.at("gate_charge") / step;

  // Gate leakage over the window, which the charge keeps
  const double window  = gate_ramp + gate_hold;
  const double leakage = std::max(std::abs(m.at("gate_leak_before")), std::abs(m.at("gate_leak_after"))) * window;
  std::cout << "[ crosscheck ] " << device.name << " gate leakage charge at most " << leakage << " C of "
            << std::abs(m.at("gate_charge")) << " C (" << 100 * leakage / std::abs(m.at("gate_charge")) << " %)\n";
  EXPECT_LT(leakage, 0.1 * gate_capacitance_tolerance * std::abs(m.at("gate_charge")));

  const CsvTable table = read_csv(device_table_path(build_dir(), sample->corner, device.name));
  const std::size_t row = device_row(table, device.name, device_temperature);
  ASSERT_EQ(csv_text(table, row, "corner"), sample->corner);
  const double written = csv_number(table, row, "cgg_f");
  report_device(device.name + " cgg_f at |Vgs| = " + spice_number(device.supply) + " V, Vds = 0, " + sample->corner +
                    " " + spice_number(device_temperature) + " C",
                written * 1e15, "gate charge ramp", simulated * 1e15, "fF");
  EXPECT_TRUE(agrees(written, simulated, gate_capacitance_tolerance));
}

// ----------------------------------------------------------------------------
//  Extrapolation mark of every device table
// ----------------------------------------------------------------------------
TEST(Crosscheck, DeviceExtrapolationMark) {
  const std::string           build  = build_dir();
  const uftex::config::Config config = uftex::config::load(build + "/config.resolved.toml");
  ASSERT_FALSE(config.corners.empty());
  ASSERT_FALSE(config.devices.empty());
  std::vector<double> expected = config.qualified;
  expected.insert(expected.end(), config.probe.begin(), config.probe.end());
  std::sort(expected.begin(), expected.end());

  // Rows of each device, and no row of another device or corner
  const auto check_table = [&](const std::string& path, const std::string& corner,
                               const std::vector<std::string>& devices, bool print) {
    try {
      const CsvTable                             table = read_csv(path);
      std::map<std::string, std::vector<double>> temperatures;
      std::map<std::string, std::string>         marks;
      for (std::size_t row = 0; row < table.rows.size(); ++row) {
        const std::string& device = csv_text(table, row, "device");
        const std::string  where  = path + ":" + std::to_string(table.lines[row]);
        EXPECT_NE(std::find(devices.begin(), devices.end(), device), devices.end()) << where << ": device " << device;
        EXPECT_EQ(csv_text(table, row, "corner"), corner) << where;
        temperatures[device].push_back(csv_number(table, row, "temperature_c"));
        marks[device] += " " + spice_number(temperatures[device].back()) + " C " + csv_text(table, row, "extrapolated");
      }
      for (const std::string& device : devices) {
        if (print)
          std::cout << "[ crosscheck ] " << device << " " << corner << " extrapolated:" << marks[device] << "\n";
        std::sort(temperatures[device].begin(), temperatures[device].end());
        EXPECT_EQ(temperatures[device], expected) << path << " " << device;
      }
      const std::vector<std::string> problems = extrapolation_problems(table);
      EXPECT_TRUE(problems.empty()) << path << joined(problems);
    } catch (const CrosscheckError& error) {
      ADD_FAILURE() << error.what();
    }
  };

  for (const std::string& corner : config.corners) {
    std::vector<std::string> names;
    for (const uftex::config::Device& device : config.devices) {
      names.push_back(device.name);
      check_table(device_table_path(build, corner, device.name), corner, {device.name}, true);
    }
    check_table(build + "/devices/" + corner + ".csv", corner, names, false);
  }
}

}  // namespace
