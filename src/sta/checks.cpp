// ============================================================================
//  checks.cpp  Tool logs, mapped netlist and constraint file
// ============================================================================
#include "sta/checks.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace uftex::sta {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string trimmed(const std::string& text) {
  const std::size_t first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

// ----------------------------------------------------------------------------
//  Verilog tokens
// ----------------------------------------------------------------------------
// Identifiers (escaped ones without their backslash) and single punctuation characters;
// comments and attributes are dropped
std::vector<std::string> verilog_tokens(const std::string& text) {
  std::vector<std::string> tokens;
  std::size_t              at = 0;
  while (at < text.size()) {
    const char c = text[at];
    if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
    } else if (text.compare(at, 2, "//") == 0) {
      at = text.find('\n', at);
      if (at == std::string::npos) at = text.size();
    } else if (text.compare(at, 2, "/*") == 0 || text.compare(at, 2, "(*") == 0) {
      const std::size_t close = text.find(c == '/' ? "*/" : "*)", at + 2);
      at = close == std::string::npos ? text.size() : close + 2;
    } else if (c == '\\') {
      std::size_t end = at + 1;
      while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end]))) ++end;
      tokens.push_back(text.substr(at + 1, end - at - 1));
      at = end;
    } else if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$') {
      std::size_t end = at;
      while (end < text.size() &&
             (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_' || text[end] == '$'))
        ++end;
      tokens.push_back(text.substr(at, end - at));
      at = end;
    } else {
      tokens.push_back(std::string(1, c));
      ++at;
    }
  }
  return tokens;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Logs
// ----------------------------------------------------------------------------
void check_log(const std::string& file, const std::string& label, const std::vector<std::string>& tolerated) {
  std::ifstream in(file);
  if (!in) throw StaError(label + ": log " + file + " is missing");
  int  number  = 0;
  bool content = false;
  for (std::string line; std::getline(in, line);) {
    ++number;
    std::string text = trimmed(line);
    if (!text.empty()) content = true;
    if (std::find(tolerated.begin(), tolerated.end(), text) != tolerated.end()) continue;
    if (text.rfind("ABC: ", 0) == 0) text = trimmed(text.substr(5));
    const std::string head = lower(text.substr(0, 7));
    if (head.rfind("warning", 0) == 0 || head.rfind("error", 0) == 0)
      throw StaError(label + ": " + file + ":" + std::to_string(number) + ": " + trimmed(line));
  }
  if (!content) throw StaError(label + ": log " + file + " is empty");
}

// ----------------------------------------------------------------------------
//  Mapped netlist
// ----------------------------------------------------------------------------
std::map<std::string, int> check_netlist(const std::string& text, const std::vector<std::string>& cells,
                                         const std::string& design, const std::string& library) {
  static const std::set<std::string> declarations = {"input",   "output",  "inout",     "wire",
                                                     "reg",     "supply0", "supply1",   "parameter",
                                                     "localparam"};
  static const std::set<std::string> behaviour    = {"always", "always_comb", "initial", "generate",
                                                     "function", "task"};
  const std::string where = "mapping of " + design + " to " + library;

  const auto tokens = verilog_tokens(text);
  std::map<std::string, int> counts;
  int                        modules = 0;
  for (std::size_t at = 0; at < tokens.size();) {
    const std::string& head = tokens[at];
    if (head == "endmodule") {
      ++at;
      continue;
    }
    if (behaviour.count(head)) throw StaError(where + ": behavioural code (" + head + ") is left");
    if (head == "module") {
      if (++modules > 1) throw StaError(where + ": more than one module");
    } else if (head == "assign") {
      // Aliases, bit selects, concatenations and constants only; an operator is unmapped logic
      bool right = false;
      for (std::size_t i = at + 1; i < tokens.size() && tokens[i] != ";"; ++i) {
        const std::string& token = tokens[i];
        if (!right && token == "=") {
          right = true;
        } else if (right && token.size() == 1 && !std::isalnum(static_cast<unsigned char>(token[0])) &&
                   std::string("[]:{},'_$").find(token[0]) == std::string::npos) {
          throw StaError(where + ": logic left in an assign (" + token + ")");
        }
      }
    } else if (!declarations.count(head)) {
      const std::string instance = at + 1 < tokens.size() ? tokens[at + 1] : "";
      if (std::find(cells.begin(), cells.end(), head) == cells.end()) {
        const std::string kind = head.rfind("$", 0) == 0 ? "a generic gate" : "not a cell of the family";
        throw StaError(where + ": instance " + instance + " is " + head + ", " + kind);
      }
      ++counts[head];
    }
    while (at < tokens.size() && tokens[at] != ";") ++at;
    if (at == tokens.size()) throw StaError(where + ": statement " + head + " has no semicolon");
    ++at;
  }
  if (modules != 1) throw StaError(where + ": the netlist holds no module");
  if (counts.empty()) throw StaError(where + ": the netlist holds no cell");
  return counts;
}

// ----------------------------------------------------------------------------
//  Constraint file
// ----------------------------------------------------------------------------
Condition read_condition(const std::string& text, const std::string& label) {
  std::istringstream stream(text);
  std::vector<double> transitions, loads;
  int                 line_number = 0;
  for (std::string line; std::getline(stream, line);) {
    ++line_number;
    std::istringstream words(line);
    std::string        command, value;
    words >> command >> value;
    if (command != "set_input_transition" && command != "set_load") continue;
    double number_value = 0;
    if (!number(value, number_value) || number_value <= 0)
      throw StaError(label + ":" + std::to_string(line_number) + ": " + command +
                     " must give its value first, without options: " + line);
    (command == "set_load" ? loads : transitions).push_back(number_value);
  }

  const auto single = [&](const std::vector<double>& values, const char* command) {
    if (values.empty()) throw StaError(label + ": no " + command);
    for (double value : values)
      if (value != values.front()) throw StaError(label + ": " + command + " sets two different values");
    return values.front();
  };
  return {single(transitions, "set_input_transition"), single(loads, "set_load")};
}

}  // namespace uftex::sta
