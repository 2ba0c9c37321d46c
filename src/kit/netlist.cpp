// ============================================================================
//  netlist.cpp  Kit cell netlists from the sky130_fd_sc_hd SPICE
// ============================================================================
#include "kit/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace uftex::kit {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

// Comments dropped and continuations appended; the words are split only where needed
struct Line {
  int         number = 0;
  std::string text;
};

// Inline comments start at ';' or at a '$' that opens a word
std::string strip_comment(const std::string& text) {
  for (std::size_t k = 0; k < text.size(); ++k) {
    if (text[k] == ';') return text.substr(0, k);
    if (text[k] == '$' && (k == 0 || std::isspace(static_cast<unsigned char>(text[k - 1])))) return text.substr(0, k);
  }
  return text;
}

std::vector<std::string> split(const std::string& text) {
  std::vector<std::string> words;
  std::size_t              k = 0;
  while (k < text.size()) {
    while (k < text.size() && std::isspace(static_cast<unsigned char>(text[k]))) ++k;
    const std::size_t from = k;
    while (k < text.size() && !std::isspace(static_cast<unsigned char>(text[k]))) ++k;
    if (k > from) words.push_back(text.substr(from, k - from));
  }
  return words;
}

// "w = 1", "w= 1" and "w =1" become "w=1"
std::vector<std::string> join_assignments(const std::vector<std::string>& words) {
  std::vector<std::string> joined;
  for (std::size_t k = 0; k < words.size(); ++k) {
    std::string word = words[k];
    if (word == "=" && !joined.empty() && k + 1 < words.size()) {
      joined.back() += "=" + words[++k];
      continue;
    }
    if (word.size() > 1 && word.front() == '=' && !joined.empty()) {
      joined.back() += word;
      continue;
    }
    if (word.size() > 1 && word.back() == '=' && k + 1 < words.size()) word += words[++k];
    joined.push_back(word);
  }
  return joined;
}

std::size_t first_word(const std::string& text) {
  std::size_t k = 0;
  while (k < text.size() && std::isspace(static_cast<unsigned char>(text[k]))) ++k;
  return k;
}

std::vector<Line> logical_lines(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw KitError(path + ": cannot be read");

  std::vector<Line> lines;
  int               count = 0;
  for (std::string text; std::getline(file, text);) {
    ++count;
    const std::size_t first = first_word(text);
    if (first == text.size() || text[first] == '*') continue;
    text = strip_comment(text);
    if (first_word(text) == text.size()) continue;

    if (text[first] == '+') {
      if (lines.empty()) throw KitError(path + ":" + std::to_string(count) + ": continuation line continues nothing");
      lines.back().text += " " + text.substr(first + 1);
      continue;
    }
    lines.push_back({count, std::move(text)});
  }
  if (file.bad()) throw KitError(path + ": read error after line " + std::to_string(count));
  return lines;
}

std::vector<std::string> words_of(const Line& line) {
  std::vector<std::string> words = split(line.text);
  if (std::any_of(words.begin(), words.end(), [](const std::string& word) { return word.front() == '=' || word.back() == '='; }))
    words = join_assignments(words);
  return words;
}

KitDevice read_device(const std::vector<std::string>& words, int line, const std::string& where) {
  KitDevice device;
  device.name = words.front();
  device.line = line;

  std::vector<std::string> positional;
  std::set<std::string>    keys;
  for (const std::string& word : words) {
    const std::size_t equal = word.find('=');
    if (equal == std::string::npos) {
      if (!device.parameters.empty())
        throw KitError(where + ": device " + device.name + ": '" + word + "' follows the parameters");
      positional.push_back(word);
      continue;
    }
    const std::string key = lower(word.substr(0, equal)), value = word.substr(equal + 1);
    if (key.empty() || value.empty() || value.find('=') != std::string::npos)
      throw KitError(where + ": device " + device.name + ": garbled parameter '" + word + "'");
    if (!keys.insert(key).second) throw KitError(where + ": device " + device.name + ": " + key + " is given twice");
    device.parameters.emplace_back(key, value);
  }

  // name, drain, gate, source, bulk, model
  const std::size_t nodes = positional.size() >= 2 ? positional.size() - 2 : 0;
  if (nodes != 4)
    throw KitError(where + ": device " + device.name + " has " + std::to_string(nodes) +
                   " nodes before its model, a transistor has drain, gate, source and bulk");
  for (int k = 0; k < 4; ++k) device.nodes[k] = positional[1 + k];
  device.model = lower(positional[5]);

  for (const char* key : {"w", "l"}) {
    if (!keys.count(key)) throw KitError(where + ": device " + device.name + " has no " + key);
    double value = 0;
    try {
      value = spice_number(device.parameter(key));
    } catch (const KitError& error) {
      throw KitError(where + ": device " + device.name + " " + key + ": " + error.what());
    }
    if (!(value > 0)) throw KitError(where + ": device " + device.name + ": " + key + " must be positive");
    (key[0] == 'w' ? device.width : device.length) = value;
  }
  return device;
}

}  // namespace

const std::string& KitDevice::parameter(const std::string& key) const {
  for (const auto& [known, value] : parameters)
    if (known == key) return value;
  throw KitError("device " + name + " has no parameter " + key);
}

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  return root && *root ? root : "/opt/pdk";
}

std::string kit_spice_path(const std::string& pdk_root) {
  if (pdk_root.empty()) throw KitError("PDK root is empty");
  std::string root = pdk_root;
  while (root.size() > 1 && root.back() == '/') root.pop_back();
  return root + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

double spice_number(const std::string& text) {
  // mantissa and exponent
  std::size_t k = 0;
  if (k < text.size() && (text[k] == '+' || text[k] == '-')) ++k;
  const std::size_t digits_from = k;
  while (k < text.size() && std::isdigit(static_cast<unsigned char>(text[k]))) ++k;
  if (k < text.size() && text[k] == '.') ++k;
  while (k < text.size() && std::isdigit(static_cast<unsigned char>(text[k]))) ++k;
  const std::string mantissa = text.substr(digits_from, k - digits_from);
  if (mantissa.empty() || mantissa == ".") throw KitError("'" + text + "' is not a number");
  if (k < text.size() && (text[k] == 'e' || text[k] == 'E')) {
    std::size_t exponent = k + 1;
    if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-')) ++exponent;
    if (exponent < text.size() && std::isdigit(static_cast<unsigned char>(text[exponent]))) {
      k = exponent;
      while (k < text.size() && std::isdigit(static_cast<unsigned char>(text[k]))) ++k;
    }
  }
  const double value = std::strtod(text.substr(0, k).c_str(), nullptr);

  // scale suffix
  const std::string suffix = lower(text.substr(k));
  double            scale  = 1;
  if (suffix.empty())        scale = 1;
  else if (suffix == "t")    scale = 1e12;
  else if (suffix == "g")    scale = 1e9;
  else if (suffix == "meg")  scale = 1e6;
  else if (suffix == "k")    scale = 1e3;
  else if (suffix == "mil")  scale = 25.4e-6;
  else if (suffix == "m")    scale = 1e-3;
  else if (suffix == "u")    scale = 1e-6;
  else if (suffix == "n")    scale = 1e-9;
  else if (suffix == "p")    scale = 1e-12;
  else if (suffix == "f")    scale = 1e-15;
  else if (suffix == "a")    scale = 1e-18;
  else throw KitError("'" + text + "' has an unknown suffix '" + text.substr(k) + "'");

  if (!std::isfinite(value * scale)) throw KitError("'" + text + "' is not a finite number");
  return value * scale;
}

KitCell read_kit_cell(const std::string& path, const std::string& cell) {
  KitCell result;
  result.name = cell;
  result.path = path;

  const std::string wanted = lower(cell);
  bool              inside = false, ended = false;
  std::set<std::string> names;
  for (const Line& line : logical_lines(path)) {
    // other cells are passed over, but a second definition of this one is an error
    if (!inside && line.text[first_word(line.text)] != '.') continue;
    const std::vector<std::string> words   = words_of(line);
    const std::string              where   = path + ":" + std::to_string(line.number) + ": cell " + cell;
    const std::string              keyword = lower(words.front());

    if (!inside) {
      if (keyword != ".subckt" || words.size() < 2 || lower(words[1]) != wanted) continue;
      if (ended)
        throw KitError(where + ": defined again (first at line " + std::to_string(result.line) + ")");
      inside      = true;
      result.line = line.number;
      for (std::size_t k = 2; k < words.size(); ++k) {
        const std::string& port = words[k];
        if (port.find('=') != std::string::npos || lower(port) == "params:")
          throw KitError(where + ": .subckt parameters are not supported ('" + port + "')");
        for (const std::string& known : result.ports)
          if (lower(known) == lower(port)) throw KitError(where + ": port " + port + " is given twice");
        result.ports.push_back(port);
      }
      if (result.ports.empty()) throw KitError(where + ": .subckt has no ports");
      continue;
    }

    if (keyword == ".ends") {
      if (words.size() > 2 || (words.size() == 2 && lower(words[1]) != wanted))
        throw KitError(where + ": .ends names another cell");
      if (result.devices.empty()) throw KitError(where + ": .subckt has no devices");
      inside = false;
      ended  = true;
      continue;
    }
    if (keyword == ".subckt")
      throw KitError(path + ":" + std::to_string(result.line) + ": cell " + cell + ": .subckt has no .ends before line " +
                     std::to_string(line.number));
    if (keyword[0] != 'x' && keyword[0] != 'm')
      throw KitError(where + ": unsupported line '" + words.front() + " ...'");

    KitDevice device = read_device(words, line.number, where);
    if (!names.insert(lower(device.name)).second) throw KitError(where + ": device " + device.name + " is given twice");
    result.devices.push_back(std::move(device));
  }

  if (inside)
    throw KitError(path + ":" + std::to_string(result.line) + ": cell " + cell + ": .subckt has no .ends before the end of the file");
  if (!ended) throw KitError(path + ": no .subckt " + cell);
  return result;
}

std::string kit_cell_text(const KitCell& cell) {
  std::ostringstream text;
  text << "* " << cell.name << " from " << cell.path << " line " << cell.line << "\n";
  text << ".subckt " << cell.name;
  for (const std::string& port : cell.ports) text << " " << port;
  text << "\n";
  for (const KitDevice& device : cell.devices) {
    text << device.name;
    for (const std::string& node : device.nodes) text << " " << node;
    text << " " << device.model;
    for (const auto& [key, value] : device.parameters) text << " " << key << "=" << value;
    text << "\n";
  }
  text << ".ends " << cell.name << "\n";
  return text.str();
}

void write_kit_cell(const KitCell& cell, const std::string& path) {
  // written beside the target and renamed, so that a failed write leaves no partial netlist
  const std::string partial = path + ".partial";
  {
    std::ofstream file(partial);
    if (!file) throw KitError(path + ": cannot be written");
    file << kit_cell_text(cell);
    file.close();
    if (!file) {
      std::remove(partial.c_str());
      throw KitError(path + ": write failed");
    }
  }
  if (std::rename(partial.c_str(), path.c_str()) != 0) {
    std::remove(partial.c_str());
    throw KitError(path + ": cannot be renamed into place");
  }
}

// ----------------------------------------------------------------------------
//  Flavours
// ----------------------------------------------------------------------------
std::vector<KitFlavour> kit_flavours(const KitCell& cell) {
  struct Mapping {
    const char* model;
    const char* device;
    bool        p_channel;
  };
  static const Mapping mappings[] = {
      {"sky130_fd_pr__nfet_01v8",     "nfet_01v8",     false},
      {"sky130_fd_pr__pfet_01v8_hvt", "pfet_01v8_hvt", true },
  };

  if (cell.devices.empty()) throw KitError(cell.path + ": cell " + cell.name + " has no devices");
  std::vector<KitFlavour> flavours;
  for (const KitDevice& device : cell.devices) {
    const Mapping* mapping = nullptr;
    for (const Mapping& candidate : mappings)
      if (device.model == candidate.model) mapping = &candidate;
    if (!mapping)
      throw KitError(cell.path + ":" + std::to_string(device.line) + ": cell " + cell.name + ": device " + device.name +
                     " is a " + device.model + ", the bench's kit flavours are nfet_01v8 with pfet_01v8_hvt");

    auto known = std::find_if(flavours.begin(), flavours.end(),
                              [&](const KitFlavour& flavour) { return flavour.model == device.model; });
    if (known == flavours.end()) known = flavours.insert(flavours.end(), {mapping->model, mapping->device, mapping->p_channel, 0});
    ++known->count;
  }
  return flavours;
}

}  // namespace uftex::kit
