// ============================================================================
//  netlist.cpp  Cell netlist reader for the solver
// ============================================================================
#include "solver/netlist.hpp"

#include "device/sweep.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace uftex::solver {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string number(double value) {
  std::ostringstream text;
  text.precision(9);
  text << value;
  return text.str();
}

struct Line {
  int                      number = 0;
  std::vector<std::string> words;
};

// Logical lines: comments dropped, continuation lines joined to the line they continue
std::vector<Line> logical_lines(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw NetlistError(path + ": cannot be read");
  std::vector<Line> lines;
  int               count = 0;
  for (std::string text; std::getline(file, text);) {
    ++count;
    const std::size_t comment = text.find('$');
    if (comment != std::string::npos) text.erase(comment);
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    if (words.empty() || words.front()[0] == '*') continue;

    if (words.front()[0] == '+') {
      if (lines.empty()) throw NetlistError(path + ":" + std::to_string(count) + ": continuation of nothing");
      words.front().erase(0, 1);
      for (const std::string& word : words)
        if (!word.empty()) lines.back().words.push_back(word);
      continue;
    }
    lines.push_back({count, words});
  }
  return lines;
}

double parse_value(const std::string& text, const std::string& where) {
  char*        end   = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
    throw NetlistError(where + ": '" + text + "' is not a plain number");
  return value;
}

bool same(double value, double expected) { return std::abs(value - expected) <= 1e-9 * std::max(1.0, std::abs(expected)); }

Transistor read_transistor(const Line& line, const std::string& path, const std::vector<config::Device>& devices) {
  const std::string where = path + ":" + std::to_string(line.number);
  Transistor        transistor;
  transistor.name = line.words.front();
  transistor.line = line.number;

  // positional words, then key=value parameters
  std::vector<std::string>      positional;
  std::map<std::string, double> parameters;
  for (std::size_t k = 0; k < line.words.size(); ++k) {
    const std::string& word  = line.words[k];
    const std::size_t  equal = word.find('=');
    if (equal == std::string::npos) {
      if (!parameters.empty())
        throw NetlistError(where + ": " + transistor.name + ": '" + word + "' follows the parameters");
      positional.push_back(word);
      continue;
    }
    const std::string key = lower(word.substr(0, equal));
    if (key.empty() || equal + 1 == word.size())
      throw NetlistError(where + ": " + transistor.name + ": garbled parameter '" + word + "'");
    if (parameters.count(key)) throw NetlistError(where + ": " + transistor.name + ": " + key + " is given twice");
    parameters[key] = parse_value(word.substr(equal + 1), where + ": " + transistor.name + " " + key);
  }
  if (positional.size() < 6)
    throw NetlistError(where + ": " + transistor.name + " has " + std::to_string(positional.size() > 2 ? positional.size() - 2 : 0) +
                       " ports, a transistor needs drain, gate, source and bulk before its model");
  if (positional.size() > 6)
    throw NetlistError(where + ": " + transistor.name + " has " + std::to_string(positional.size() - 2) +
                       " ports, a transistor takes drain, gate, source and bulk");
  for (int k = 0; k < 4; ++k) transistor.nodes[k] = positional[1 + k];

  // model and its table device
  const std::string& model = positional[5];
  const auto found = std::find_if(devices.begin(), devices.end(),
                                  [&](const config::Device& device) { return lower(device.model) == lower(model); });
  if (found == devices.end()) throw NetlistError(where + ": " + transistor.name + ": unknown model " + model);
  transistor.device    = found->name;
  transistor.p_channel = found->p_channel;

  for (const auto& [key, value] : parameters)
    if (key != "w" && key != "l" && key != "ad" && key != "as" && key != "pd" && key != "ps" && key != "m")
      throw NetlistError(where + ": " + transistor.name + ": parameter " + key + " is not supported");
  for (const char* key : {"w", "l", "ad", "as", "pd", "ps"})
    if (!parameters.count(key)) throw NetlistError(where + ": " + transistor.name + ": no " + key);

  // geometry of the table device, with the diffusion of the device sweeps
  const double width = parameters["w"], length = parameters["l"];
  const double area = device::diffusion * found->width, perimeter = 2 * (found->width + device::diffusion);
  if (!same(width, found->width) || !same(length, found->length))
    throw NetlistError(where + ": " + transistor.name + ": no table has " + model + " w = " + number(width) +
                       " l = " + number(length) + " (the " + found->name + " tables are for w = " +
                       number(found->width) + " l = " + number(found->length) + ")");
  if (!same(parameters["ad"], area) || !same(parameters["as"], area) || !same(parameters["pd"], perimeter) ||
      !same(parameters["ps"], perimeter))
    throw NetlistError(where + ": " + transistor.name + ": diffusion differs from the " + found->name +
                       " tables (ad = as = " + number(area) + ", pd = ps = " + number(perimeter) + ")");

  if (parameters.count("m")) {
    const double m = parameters["m"];
    if (!(m >= 1) || m != std::floor(m) || m > 1000)
      throw NetlistError(where + ": " + transistor.name + ": m = " + number(m) + " is not a positive integer");
    transistor.multiplier = static_cast<int>(m);
  }
  return transistor;
}

}  // namespace

bool is_supply(const std::string& port) {
  return port == "VPWR" || port == "VPB" || port == "VGND" || port == "VNB";
}

bool is_high_supply(const std::string& port) { return port == "VPWR" || port == "VPB"; }

CellNetlist read_cell(const std::string& path, const std::string& cell, const std::vector<config::Device>& devices) {
  CellNetlist netlist;
  netlist.name = cell;
  netlist.path = path;

  bool inside = false, ended = false;
  int  opened = 0;
  for (const Line& line : logical_lines(path)) {
    const std::string where   = path + ":" + std::to_string(line.number);
    const std::string keyword = lower(line.words.front());

    if (!inside) {
      if (keyword != ".subckt" || line.words.size() < 2 || lower(line.words[1]) != lower(cell)) continue;
      inside = true;
      opened = line.number;
      for (std::size_t k = 2; k < line.words.size(); ++k) {
        const std::string& port = line.words[k];
        if (port.find('=') != std::string::npos || lower(port) == "params:") break;
        if (std::find(netlist.ports.begin(), netlist.ports.end(), port) != netlist.ports.end())
          throw NetlistError(where + ": port " + port + " is given twice");
        netlist.ports.push_back(port);
        if (is_supply(port)) continue;
        if (port == "Y" || port == "X") {
          if (!netlist.output.empty()) throw NetlistError(where + ": more than one output port");
          netlist.output = port;
        } else {
          netlist.inputs.push_back(port);
        }
      }
      continue;
    }

    if (keyword == ".ends") {
      ended = true;
      break;
    }
    if (keyword[0] != 'x') throw NetlistError(where + ": unsupported line '" + line.words.front() + " ...'");
    netlist.transistors.push_back(read_transistor(line, path, devices));
  }

  if (!inside) throw NetlistError(path + ": no .subckt " + cell);
  const std::string where = path + ":" + std::to_string(opened);
  if (!ended) throw NetlistError(where + ": .subckt " + cell + " has no .ends");
  for (const char* supply : {"VPWR", "VPB", "VGND", "VNB"})
    if (std::find(netlist.ports.begin(), netlist.ports.end(), supply) == netlist.ports.end())
      throw NetlistError(where + ": no supply port " + supply);
  if (netlist.output.empty()) throw NetlistError(where + ": no output port Y or X");
  if (netlist.inputs.empty()) throw NetlistError(where + ": no input port");
  if (netlist.transistors.empty()) throw NetlistError(where + ": no transistor");
  return netlist;
}

}  // namespace uftex::solver
