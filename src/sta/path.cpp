// ============================================================================
//  path.cpp  Timed paths of an OpenSTA report
// ============================================================================
#include "sta/path.hpp"

#include <cmath>
#include <map>
#include <sstream>

namespace uftex::sta {

double TimedPath::delay() const {
  if (arcs.empty()) throw StaError("path " + start + " to " + end + " has no arcs");
  return arcs.back().arrival;
}

bool number(const std::string& text, double& value) {
  if (text.empty()) return false;
  std::size_t used = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    return false;
  }
  return used == text.size() && std::isfinite(value);
}

namespace {

std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> tokens;
  std::istringstream       stream(line);
  for (std::string token; stream >> token;) tokens.push_back(token);
  return tokens;
}


std::string edge_name(const std::string& mark) { return mark == "^" ? "rise" : "fall"; }

// Name of "Startpoint: b[0] (input port clocked by virtual_clock)"
std::string point_name(const std::string& line, std::size_t colon) {
  const auto tokens = words(line.substr(colon + 1));
  return tokens.empty() ? std::string() : tokens.front();
}

// ----------------------------------------------------------------------------
//  Report rows
// ----------------------------------------------------------------------------
struct Row {
  std::vector<double> numbers;
  std::string         edge;
  std::string         name;
  std::string         kind;   // in, out, net or the cell
};

// "... ^ _31_/Y (uftex__nand2_svt)" and "_00_ (net)"; false for the clock and external delay rows
bool read_row(const std::vector<std::string>& tokens, Row& row, bool& understood) {
  understood = true;
  const std::string& last = tokens.back();
  if (tokens.size() == 2 && last == "(net)") {
    row = {{}, "", tokens[0], "net"};
    return true;
  }
  const std::size_t size = tokens.size();
  if (size >= 5 && last.size() > 2 && last.front() == '(' && last.back() == ')' &&
      (tokens[size - 3] == "^" || tokens[size - 3] == "v")) {
    row.numbers.clear();
    for (std::size_t i = 0; i + 3 < size; ++i) {
      double value = 0;
      if (!number(tokens[i], value)) {
        understood = false;
        return false;
      }
      row.numbers.push_back(value);
    }
    if (row.numbers.size() != 3 && row.numbers.size() != 5) {
      understood = false;
      return false;
    }
    row.edge = edge_name(tokens[size - 3]);
    row.name = tokens[size - 2];
    row.kind = last.substr(1, last.size() - 2);
    return true;
  }

  // Clock edge, ideal clock network and input external delay rows carry no arc
  std::string description;
  std::size_t first = 0;
  double      value = 0;
  while (first < size && (number(tokens[first], value) || tokens[first] == "^" || tokens[first] == "v")) ++first;
  for (std::size_t i = first; i < size; ++i) description += (i > first ? " " : "") + tokens[i];
  understood = description.rfind("clock ", 0) == 0 || description == "input external delay";
  return false;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Report
// ----------------------------------------------------------------------------
std::vector<TimedPath> parse_report(const std::string& text, const std::string& label) {
  std::vector<TimedPath> paths;
  std::istringstream     stream(text);
  int                    line_number = 0;
  int                    start_line  = 0;
  bool                   in_path = false;
  bool                   done = true;
  bool                   open_arc = false;    // input pin row read, output row still to come
  bool                   need_net = false;    // driver row read, its net line still to come
  std::string            net;
  double                 arrival_line = -1;

  auto fail = [&](const std::string& what, const std::string& line) {
    throw StaError(label + ":" + std::to_string(line_number) + ": " + what + ": " + line);
  };

  // Checks of a whole path, when its data arrival time is read
  auto finish = [&]() {
    TimedPath&        path  = paths.back();
    const std::string where = label + ":" + std::to_string(start_line) + ": path " + std::to_string(paths.size());
    if (path.arcs.size() < 3 || !path.arcs.back().to_pin.empty() || path.arcs.back().instance != "-")
      throw StaError(where + " does not run from an input port through a cell to an output port");
    path.arcs.pop_back();
    if (path.arcs.front().to_pin != path.start)
      throw StaError(where + ": first row " + path.arcs.front().to_pin + " is not the startpoint " + path.start);
    if (arrival_line != path.arcs.back().arrival)
      throw StaError(where + ": data arrival time differs from the last arc");
  };

  for (std::string line; std::getline(stream, line);) {
    ++line_number;
    if (line.rfind("Startpoint:", 0) == 0) {
      if (!done) fail("path " + std::to_string(paths.size()) + " has no data arrival time", line);
      paths.emplace_back();
      paths.back().start = point_name(line, 10);
      start_line = line_number;
      in_path = done = open_arc = need_net = false;
      net.clear();
      arrival_line = -1;
      continue;
    }
    if (line.rfind("Endpoint:", 0) == 0) {
      if (paths.empty() || done) fail("endpoint outside a path", line);
      paths.back().end = point_name(line, 8);
      continue;
    }
    if (paths.empty() || done) continue;
    if (!in_path) {
      if (line.rfind("-----", 0) == 0) in_path = true;
      continue;
    }

    TimedPath& path = paths.back();
    const auto tokens = words(line);
    if (tokens.empty()) continue;
    if (line.find("data arrival time") != std::string::npos) {
      if (tokens.size() != 4 || !number(tokens[0], arrival_line)) fail("unreadable arrival", line);
      done = true;
      finish();
      continue;
    }

    Row  row;
    bool understood = true;
    if (!read_row(tokens, row, understood)) {
      if (!understood) fail("line not understood", line);
      continue;
    }
    const double slew  = row.numbers.size() >= 3 ? row.numbers[row.numbers.size() - 3] : 0;
    const double delay = row.numbers.size() >= 3 ? row.numbers[row.numbers.size() - 2] : 0;
    const double time  = row.numbers.size() >= 3 ? row.numbers.back() : 0;

    if (row.kind == "net") {
      if (!need_net) fail("net line without a driver", line);
      path.arcs.back().to_net = row.name;
      net      = row.name;
      need_net = false;
    } else if (row.kind == "in") {
      if (!path.arcs.empty()) fail("second input port on the path", line);
      if (row.numbers.size() != 5) fail("input port row without fanout and load", line);
      PathArc start{"-", "-", "-", row.name, "-", "", row.edge, delay, time, slew, row.numbers[1]};
      path.arcs.push_back(start);
      need_net = true;
    } else if (row.kind == "out") {
      if (path.arcs.empty() || open_arc || need_net) fail("output port before a complete arc", line);
      if (row.name != path.end) fail("output port is not the endpoint " + path.end, line);
      if (row.edge != path.arcs.back().edge) fail("edge changes along net " + net, line);
      // Nets carry no parasitics here, so the port arrival is that of its driver
      if (time != path.arcs.back().arrival) fail("port arrival differs from its driver", line);
      path.arcs.push_back({"-", "-", "", "", "", "", "", 0, 0, 0, 0});
    } else {
      const std::size_t slash = row.name.rfind('/');
      if (slash == std::string::npos || slash == 0 || slash + 1 == row.name.size()) fail("pin without instance", line);
      const std::string instance = row.name.substr(0, slash);
      const std::string pin      = row.name.substr(slash + 1);
      if (row.numbers.size() == 3) {
        if (path.arcs.empty() || open_arc || need_net) fail("input pin before a complete arc", line);
        if (row.edge != path.arcs.back().edge) fail("edge changes along net " + net, line);
        if (delay != 0 || time != path.arcs.back().arrival) fail("wire delay on net " + net, line);
        path.arcs.push_back({instance, row.kind, pin, "", net, "", "", 0, 0, 0, 0});
        open_arc = true;
      } else {
        if (!open_arc || path.arcs.back().instance != instance) fail("output pin without its input pin", line);
        PathArc& arc = path.arcs.back();
        arc.to_pin    = pin;
        arc.edge      = row.edge;
        arc.arc_delay = delay;
        arc.arrival   = time;
        arc.slew      = slew;
        arc.load      = row.numbers[1];
        open_arc      = false;
        need_net      = true;
      }
    }
  }

  if (paths.empty()) throw StaError(label + ": no path in the report");
  if (!done)
    throw StaError(label + ":" + std::to_string(start_line) + ": path " + std::to_string(paths.size()) +
                   " has no data arrival time");
  return paths;
}

void check_complete(const std::vector<TimedPath>& paths, int group_count, int endpoint_count) {
  if (static_cast<int>(paths.size()) >= group_count)
    throw StaError("the report holds " + std::to_string(paths.size()) + " paths, the group_path_count of " +
                   std::to_string(group_count) + ", so it may be cut");
  std::map<std::string, int> per_end;
  for (const TimedPath& path : paths)
    if (++per_end[path.end] >= endpoint_count)
      throw StaError("the report holds " + std::to_string(endpoint_count) + " paths to " + path.end +
                     ", the endpoint_path_count, so it may be cut");
}

// ----------------------------------------------------------------------------
//  SDF read-back
// ----------------------------------------------------------------------------
void compare_paths(const TimedPath& written, const TimedPath& annotated, double step) {
  if (written.start != annotated.start || written.end != annotated.end || written.arcs.size() != annotated.arcs.size())
    throw StaError("path with SDF runs " + annotated.start + " to " + annotated.end + " in " +
                   std::to_string(annotated.arcs.size()) + " rows, not " + written.start + " to " + written.end +
                   " in " + std::to_string(written.arcs.size()));
  for (std::size_t i = 0; i < written.arcs.size(); ++i) {
    const PathArc& a = written.arcs[i];
    const PathArc& b = annotated.arcs[i];
    const std::string where =
        "row " + std::to_string(i) + " (" + a.instance + " " + a.from_pin + " to " + a.to_pin + ")";
    if (a.instance != b.instance || a.cell != b.cell || a.from_pin != b.from_pin || a.to_pin != b.to_pin ||
        a.from_net != b.from_net || a.to_net != b.to_net || a.edge != b.edge)
      throw StaError("path with SDF differs at " + where + ": " + b.instance + " " + b.from_pin + " to " + b.to_pin +
                     " " + b.edge);
    // Each arc is rounded once in the SDF and once in each report
    if (std::fabs(a.arc_delay - b.arc_delay) > step * (1 + 1e-9))
      throw StaError("path with SDF differs at " + where + ": delay " + std::to_string(b.arc_delay) + " ns, not " +
                     std::to_string(a.arc_delay) + " ns");
    if (std::fabs(a.arrival - b.arrival) > step * static_cast<double>(i + 1) * (1 + 1e-9))
      throw StaError("path with SDF differs at " + where + ": arrival " + std::to_string(b.arrival) + " ns, not " +
                     std::to_string(a.arrival) + " ns");
  }
}

namespace {

// Start, end and every pin and edge of the path
std::string signature(const TimedPath& path) {
  std::string key = path.start + " " + path.end;
  for (const PathArc& arc : path.arcs) key += " " + arc.instance + "/" + arc.from_pin + "/" + arc.to_pin + "/" + arc.edge;
  return key;
}

}  // namespace

void compare_reports(const std::vector<TimedPath>& written, const std::vector<TimedPath>& annotated, double step) {
  if (written.size() != annotated.size())
    throw StaError("the report with SDF holds " + std::to_string(annotated.size()) + " paths, not " +
                   std::to_string(written.size()));
  std::map<std::string, const TimedPath*> by_signature;
  for (const TimedPath& path : annotated)
    if (!by_signature.emplace(signature(path), &path).second)
      throw StaError("the report with SDF lists path " + path.start + " to " + path.end + " twice");
  for (std::size_t i = 0; i < written.size(); ++i) {
    const auto found = by_signature.find(signature(written[i]));
    if (found == by_signature.end())
      throw StaError("path " + std::to_string(i + 1) + " (" + written[i].start + " to " + written[i].end +
                     ") is missing from the report with SDF");
    compare_paths(written[i], *found->second, step);
  }
}

// ----------------------------------------------------------------------------
//  Path file rows
// ----------------------------------------------------------------------------
paths::TimedPath file_path(const TimedPath& path) {
  paths::TimedPath rows;
  for (std::size_t i = 0; i < path.arcs.size(); ++i) {
    const PathArc& arc = path.arcs[i];
    paths::PathRow row;
    row.order     = static_cast<int>(i);
    row.instance  = arc.instance;
    row.cell      = arc.cell;
    row.from_pin  = arc.from_pin;
    row.to_pin    = arc.to_pin;
    row.from_net  = arc.from_net;
    row.to_net    = arc.to_net;
    row.rises     = arc.edge == "rise";
    row.arc_delay = arc.arc_delay;
    row.arrival   = arc.arrival;
    row.slew      = arc.slew;
    rows.rows.push_back(row);
  }
  return rows;
}

}  // namespace uftex::sta
