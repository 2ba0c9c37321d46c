// ============================================================================
//  playback.cpp  Current table played back through XSPICE table3D
// ============================================================================
#include "table/playback.hpp"

#include "ngspice/deck.hpp"

#include "ngspice/runner.hpp"
#include "ngspice/session.hpp"
#include "ngspice/sha256.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace uftex::table {

namespace fs = std::filesystem;

namespace {

// ----------------------------------------------------------------------------
//  Numbers
// ----------------------------------------------------------------------------
// Shortest text that reads back as the same double, so grid points stay on the grid
std::string exact(double value) {
  if (value == 0) return "0";
  char buffer[32];
  for (int digits = 15; digits <= 17; ++digits) {
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    if (std::strtod(buffer, nullptr) == value) break;
  }
  return buffer;
}

bool read_number(const std::string& token, double& value) {
  if (token.find_first_of("xXpP") != std::string::npos) return false;
  char* end = nullptr;
  value = std::strtod(token.c_str(), &end);
  return end && *end == '\0' && end != token.c_str() && std::isfinite(value);
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

// ----------------------------------------------------------------------------
//  Table file checks
// ----------------------------------------------------------------------------
void check_axis(const std::vector<double>& axis, const std::string& name, const std::string& where) {
  if (axis.size() < 2)
    throw TableError(where + ": the " + name + " axis has " + std::to_string(axis.size()) +
                     " points, table3D needs at least 2");
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i])) throw TableError(where + ": the " + name + " axis holds a value that is not finite");
    if (i > 0 && !(axis[i] > axis[i - 1])) throw TableError(where + ": the " + name + " axis does not rise");
  }
}

void check_label(const std::string& text, const std::string& name, const std::string& where) {
  if (text.find_first_of("\r\n") != std::string::npos)
    throw TableError(where + ": the " + name + " holds a line break");
}

struct Table3dFile {
  std::vector<double> vds, vgs, vbs;
  std::string         digest;
};

// Parses the file the way the code model does, but strictly: a garbled file reaching ngspice
// ends the shared library's session for the rest of the process, so it is refused here
Table3dFile read_table3d(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw TableError("table3D file " + path + ": cannot be read");
  std::ostringstream buffer;
  buffer << file.rdbuf();
  const std::string text = buffer.str();

  // Data lines with their line numbers
  std::vector<std::pair<int, std::vector<std::string>>> lines;
  std::istringstream stream(text);
  int number = 0;
  for (std::string line; std::getline(stream, line);) {
    ++number;
    if (line.empty() || line[0] == '*') continue;
    std::istringstream  words(line);
    std::vector<std::string> tokens;
    for (std::string token; words >> token;) tokens.push_back(token);
    lines.emplace_back(number, tokens);
  }

  std::size_t next = 0;
  auto fail = [&](const std::string& what) -> TableError {
    const std::string where = next < lines.size() ? ": line " + std::to_string(lines[next].first) : "";
    return TableError("table3D file " + path + where + ": " + what);
  };
  auto values = [&](std::size_t count, const std::string& what) {
    if (next >= lines.size()) throw fail("ends before the " + what);
    const auto& tokens = lines[next].second;
    if (tokens.size() != count)
      throw fail("the " + what + " holds " + std::to_string(tokens.size()) + " values, not " + std::to_string(count));
    std::vector<double> result(count);
    for (std::size_t i = 0; i < count; ++i)
      if (!read_number(tokens[i], result[i])) throw fail("unreadable value '" + tokens[i] + "' in the " + what);
    ++next;
    return result;
  };
  auto size = [&](const std::string& what) {
    const double value = values(1, what).front();
    if (value < 2 || value != std::floor(value) || value > 1e6) {
      --next;
      throw fail("the " + what + " is not a whole number of at least 2");
    }
    return static_cast<std::size_t>(value);
  };

  // Sizes, axes and planes
  const std::size_t x_size = size("vds size");
  const std::size_t y_size = size("vgs size");
  const std::size_t z_size = size("vbs size");
  Table3dFile       table;
  table.vds = values(x_size, "vds axis");
  table.vgs = values(y_size, "vgs axis");
  table.vbs = values(z_size, "vbs axis");
  check_axis(table.vds, "vds", "table3D file " + path);
  check_axis(table.vgs, "vgs", "table3D file " + path);
  check_axis(table.vbs, "vbs", "table3D file " + path);
  for (std::size_t row = 0; row < y_size * z_size; ++row) values(x_size, "current row " + std::to_string(row + 1));
  if (next != lines.size()) throw fail("data after the last current row");

  table.digest = ngspice::sha256_hex(text);
  return table;
}

// Every `file="..."` of a table3d model in the deck
std::vector<std::string> table3d_files(const std::string& deck) {
  std::vector<std::string> files;
  std::istringstream       stream(deck);
  for (std::string line; std::getline(stream, line);) {
    const std::string text = lower(line);
    if (text.rfind(".model", 0) != 0 || text.find("table3d") == std::string::npos) continue;
    const std::size_t key = text.find("file=\"");
    const std::size_t end = key == std::string::npos ? key : line.find('"', key + 6);
    if (end == std::string::npos) throw TableError("playback deck: a table3d model line names no file: " + line);
    files.push_back(line.substr(key + 6, end - key - 6));
  }
  if (files.empty()) throw TableError("playback deck: no table3d model");
  return files;
}

void check_inside(const std::vector<double>& axis, double value, const std::string& name, const std::string& path) {
  if (value < axis.front() || value > axis.back())
    throw TableError("table3D file " + path + ": " + name + " = " + exact(value) + " V lies outside the grid [" +
                     exact(axis.front()) + ", " + exact(axis.back()) + "]");
}

}  // namespace

// ----------------------------------------------------------------------------
//  Table file
// ----------------------------------------------------------------------------
void write_table3d(const DeviceTable& table, const std::string& path) {
  const Grid&       grid  = table.grid;
  const std::string where = "table3D file " + path;
  check_axis(grid.vds, "vds", where);
  check_axis(grid.vgs, "vgs", where);
  check_axis(grid.vbs, "vbs", where);
  check_label(table.device, "device name", where);
  check_label(table.corner, "corner", where);
  check_label(table.cache_key, "cache key", where);

  const std::vector<double>& current = table.values[id];
  const std::size_t          count   = grid.vbs.size() * grid.vgs.size() * grid.vds.size();
  if (current.size() != count)
    throw TableError(where + ": " + std::to_string(current.size()) + " current values for a grid of " +
                     std::to_string(count));
  for (double value : current)
    if (!std::isfinite(value)) throw TableError(where + ": a current value is not finite");

  // The code model stands in for the drain terminal, so it carries the drain junction as well
  std::vector<double> terminal(count);
  for (std::size_t b = 0; b < grid.vbs.size(); ++b)
    for (std::size_t g = 0; g < grid.vgs.size(); ++g)
      for (std::size_t d = 0; d < grid.vds.size(); ++d) {
        const std::size_t n = (b * grid.vgs.size() + g) * grid.vds.size() + d;
        terminal[n]         = current[n] + junction_current(table, grid.vds[d] - grid.vbs[b]).value;
      }

  auto row = [](const double* first, std::size_t size) {
    std::string line;
    for (std::size_t i = 0; i < size; ++i) line += (i ? " " : "") + exact(first[i]);
    return line + "\n";
  };

  // Header
  std::ostringstream text;
  text << "* UFTEX drain current of " << table.device << ", " << table.corner << " corner, "
       << exact(table.temperature) << " C\n";
  if (!table.cache_key.empty()) text << "* cache key " << table.cache_key << "\n";
  text << "* x vds, y vgs, z vbs in V, Id in A, in the device's own polarity\n"
       << grid.vds.size() << "\n"
       << grid.vgs.size() << "\n"
       << grid.vbs.size() << "\n"
       << row(grid.vds.data(), grid.vds.size()) << row(grid.vgs.data(), grid.vgs.size())
       << row(grid.vbs.data(), grid.vbs.size());

  // One plane per vbs, one row per vgs
  const std::size_t plane = grid.vgs.size() * grid.vds.size();
  for (std::size_t b = 0; b < grid.vbs.size(); ++b) {
    text << "* vbs " << exact(grid.vbs[b]) << "\n";
    for (std::size_t g = 0; g < grid.vgs.size(); ++g)
      text << row(terminal.data() + b * plane + g * grid.vds.size(), grid.vds.size());
  }

  ngspice::write_text(path, text.str());
}

// ----------------------------------------------------------------------------
//  Playback deck
// ----------------------------------------------------------------------------
std::string playback_deck(const std::string& table3d_path, const std::string& models_file,
                          const std::string& corner, const std::string& model, bool p_channel, double w,
                          double l, double ad, double pd) {
  // The code model opens the file from the working directory of the run, so the path is made absolute
  const std::string table = fs::absolute(table3d_path).lexically_normal().string();
  if (table.find_first_of("\" \t\r\n") != std::string::npos)
    throw TableError("table3D file " + table + ": the path holds a quote or white space");

  auto follower = [&](const std::string& name, const std::string& node, const std::string& bias) {
    return (p_channel ? name + " 0 " + node : name + " " + node + " 0") + " " + bias + " 0 1\n";
  };
  auto source = [&](const std::string& name, const std::string& node) {
    return p_channel ? name + " 0 " + node + " 0\n" : name + " " + node + " 0 0\n";
  };
  auto input = [&](const std::string& node) { return p_channel ? "%vd(0 " + node + ")" : "%vd(" + node + " 0)"; };

  std::ostringstream deck;
  deck << "* UFTEX table playback: " << model << " at the " << corner
       << " corner beside its table3D current table\n"
       << ".lib \"" << models_file << "\" " << corner << "\n";

  // Transistor, its terminals following the bias nodes bd, bg and bb of the point list
  deck << "\n* transistor\n";
  if (p_channel) deck << "* Followers run from node 0 to the terminal, so terminal voltages and currents are mirrored\n";
  deck << follower("Ed", "d", "bd") << follower("Eg", "g", "bg") << follower("Eb", "b", "bb") << "XDUT d g 0 b "
       << model << " w=" << exact(w) << " l=" << exact(l) << " ad=" << exact(ad) << " as=" << exact(ad)
       << " pd=" << exact(pd) << " ps=" << exact(pd) << "\n";

  // Table element on the transistor's own terminals. Order 2 is the smallest the code model
  // takes. It shapes only the derivative stencil, and from 3 up the model crashes on an axis of
  // fewer than 2 * order - 2 points.
  deck << "\n* table3D element, x vds, y vgs, z vbs\n"
       << source("Vtout", "tout") << "Atable " << input("d") << " " << input("g") << " " << input("b")
       << " %id(tout 0) playback\n"
       << ".model playback table3d (file=\"" << table << "\" order=2 gain=" << (p_channel ? "-1" : "1")
       << ")\n"
       << ".end\n";
  return deck.str();
}

// ----------------------------------------------------------------------------
//  Bias sources
// ----------------------------------------------------------------------------
std::string bias_sources(const std::vector<PlaybackPoint>& points) {
  if (points.empty()) throw TableError("playback: no point to bias");

  // The sweep index steps by exactly 1, and pwl returns the value of a breakpoint exactly at the
  // left end of its segment. The last value is repeated at index N, so that the last point is
  // read at the left end of a segment too.
  auto source = [&](const std::string& name, const std::string& node, double PlaybackPoint::*voltage) {
    std::ostringstream line;
    line << name << " " << node << " 0 V = pwl(v(index),";
    for (std::size_t n = 0; n <= points.size(); ++n) {
      if (n % 8 == 0) line << "\n+";
      line << " " << n << ", " << exact(points[std::min(n, points.size() - 1)].*voltage) << ",";
    }
    std::string text = line.str();
    text.back() = ')';
    return text + "\n";
  };

  return "\n* bias of every point, selected by the sweep index\nVindex index 0 0\n" +
         source("Bd", "bd", &PlaybackPoint::vds) + source("Bg", "bg", &PlaybackPoint::vgs) +
         source("Bb", "bb", &PlaybackPoint::vbs);
}

// ----------------------------------------------------------------------------
//  Playback run
// ----------------------------------------------------------------------------
std::vector<PlaybackResult> run_playback(const std::string& deck, const std::vector<PlaybackPoint>& points,
                                         double temperature, const std::string& label,
                                         const std::string& cache_dir, bool through_tnom) {
  // Table files and grid limits. The code model clamps a point outside its grid without a word.
  std::string digests;
  for (const std::string& path : table3d_files(deck)) {
    const Table3dFile file = read_table3d(path);
    for (const PlaybackPoint& point : points) {
      check_inside(file.vgs, point.vgs, "vgs", path);
      check_inside(file.vds, point.vds, "vds", path);
      check_inside(file.vbs, point.vbs, "vbs", path);
    }
    digests += "* table3D digest " + file.digest + "\n";
  }
  if (points.empty()) return {};

  // The file is read by the code model, not by the deck, so its digest goes into the deck text
  std::string keyed = deck;
  const std::size_t title_end = keyed.find('\n');
  keyed.insert(title_end == std::string::npos ? keyed.size() : title_end + 1, digests);
  const std::size_t end = lower(keyed).rfind("\n.end");
  if (end == std::string::npos) throw TableError("playback deck: no .end line");
  keyed.insert(end + 1, bias_sources(points).substr(1) + "\n");

  // The code model reads its whole file again at the start of every analysis, about 0.6 s for
  // a table of 544,000 points, so all points run in one DC sweep of the index
  const std::vector<std::string> commands{(through_tnom ? "option tnom=" : "option temp=") + exact(temperature),
                                          "dc vindex 0 " + std::to_string(points.size() - 1) + " 1"};
  const std::vector<std::string> names{"v(bd)", "v(bg)", "v(bb)", "ed#branch", "vtout#branch"};
  ngspice::Runner                runner(keyed, label, cache_dir, fs::current_path().string());
  const ngspice::Vectors         vectors = runner.run(commands, names);

  for (const std::string& name : names)
    if (vectors.at(name).size() != points.size())
      throw ngspice::SimulationError("ngspice: " + label + ": " + std::to_string(vectors.at(name).size()) +
                                     " values of " + name + " for " + std::to_string(points.size()) + " points");

  // Both currents into the terminal in own polarity are -i(source), as the sources are written
  std::vector<PlaybackResult> results(points.size());
  for (std::size_t i = 0; i < points.size(); ++i) {
    const PlaybackPoint& point = points[i];
    if (std::abs(vectors.at("v(bd)")[i] - point.vds) > playback_bias_tolerance ||
        std::abs(vectors.at("v(bg)")[i] - point.vgs) > playback_bias_tolerance ||
        std::abs(vectors.at("v(bb)")[i] - point.vbs) > playback_bias_tolerance)
      throw ngspice::SimulationError("ngspice: " + label + ": point " + std::to_string(i) + " ran at Vgs " +
                                     exact(vectors.at("v(bg)")[i]) + " V, Vds " + exact(vectors.at("v(bd)")[i]) +
                                     " V, Vbs " + exact(vectors.at("v(bb)")[i]) + " V");
    results[i] = {-vectors.at("ed#branch")[i], -vectors.at("vtout#branch")[i]};
  }
  return results;
}

}  // namespace uftex::table
