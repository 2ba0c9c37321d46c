// ============================================================================
//  path.cpp  Longest timed path: OpenSTA report and path file
// ============================================================================
#include "sta/path.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace uftex::sta {

const char* const path_header =
    "order,instance,cell,from_pin,to_pin,from_net,to_net,edge,arc_delay_ns,arrival_ns,slew_ns";

double TimedPath::delay() const {
  if (arcs.empty()) throw StaError("path " + start + " to " + end + " has no arcs");
  return arcs.back().arrival;
}

namespace {

std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> tokens;
  std::istringstream       stream(line);
  for (std::string token; stream >> token;) tokens.push_back(token);
  return tokens;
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
TimedPath parse_report(const std::string& text, const std::string& label) {
  TimedPath          path;
  std::istringstream stream(text);
  int                paths = 0;
  int                line_number = 0;
  bool               in_path = false;
  bool               done = false;
  bool               open_arc = false;    // input pin row read, output row still to come
  bool               need_net = false;    // driver row read, its net line still to come
  std::string        net;
  double             arrival_line = -1;

  auto fail = [&](const std::string& what, const std::string& line) {
    throw StaError(label + ":" + std::to_string(line_number) + ": " + what + ": " + line);
  };

  for (std::string line; std::getline(stream, line);) {
    ++line_number;
    if (line.rfind("Startpoint:", 0) == 0) {
      if (++paths > 1) fail("more than one path in the report", line);
      path.start = point_name(line, 10);
      continue;
    }
    if (line.rfind("Endpoint:", 0) == 0) {
      path.end = point_name(line, 8);
      continue;
    }
    if (paths == 0 || done) continue;
    if (!in_path) {
      if (line.rfind("-----", 0) == 0) in_path = true;
      continue;
    }

    const auto tokens = words(line);
    if (tokens.empty()) continue;
    if (line.find("data arrival time") != std::string::npos) {
      if (tokens.size() != 4 || !number(tokens[0], arrival_line)) fail("unreadable arrival", line);
      done = true;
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

  if (paths == 0) throw StaError(label + ": no path in the report");
  if (!done) throw StaError(label + ": the path has no data arrival time");
  if (path.arcs.size() < 3 || !path.arcs.back().to_pin.empty() || path.arcs.back().instance != "-")
    throw StaError(label + ": the path does not run from an input port through a cell to an output port");
  path.arcs.pop_back();
  if (path.arcs.front().to_pin != path.start)
    throw StaError(label + ": first row " + path.arcs.front().to_pin + " is not the startpoint " + path.start);
  if (arrival_line != path.arcs.back().arrival)
    throw StaError(label + ": data arrival time differs from the last arc");
  return path;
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

// ----------------------------------------------------------------------------
//  Path file
// ----------------------------------------------------------------------------
std::string path_csv(const TimedPath& path) {
  std::ostringstream out;
  out << "# start=" << path.start << " end=" << path.end << " family=" << path.family << " library=" << path.library
      << "\n"
      << path_header << "\n";
  for (std::size_t i = 0; i < path.arcs.size(); ++i) {
    const PathArc& arc = path.arcs[i];
    for (const std::string* field : {&arc.instance, &arc.cell, &arc.from_pin, &arc.to_pin, &arc.from_net, &arc.to_net})
      if (field->empty() || field->find_first_of(", \n") != std::string::npos)
        throw StaError("path file: row " + std::to_string(i) + " holds an empty name or one with a comma or blank");
    char numbers[96];
    std::snprintf(numbers, sizeof numbers, "%.6f,%.6f,%.6f", arc.arc_delay, arc.arrival, arc.slew);
    out << i << "," << arc.instance << "," << arc.cell << "," << arc.from_pin << "," << arc.to_pin << ","
        << arc.from_net << "," << arc.to_net << "," << arc.edge << "," << numbers << "\n";
  }
  return out.str();
}

TimedPath read_path_csv(const std::string& file) {
  std::ifstream in(file);
  if (!in) throw StaError(file + ": cannot read the path file");
  TimedPath   path;
  int         line_number = 0;
  std::string line;
  auto fail = [&](const std::string& what) {
    throw StaError(file + ":" + std::to_string(line_number) + ": " + what);
  };

  // Header comment
  ++line_number;
  if (!std::getline(in, line) || line.rfind("# ", 0) != 0) fail("missing the header comment");
  for (const std::string& pair : words(line.substr(2))) {
    const std::size_t equals = pair.find('=');
    if (equals == std::string::npos || equals + 1 == pair.size()) fail("bad header field " + pair);
    const std::string key = pair.substr(0, equals), value = pair.substr(equals + 1);
    if (key == "start") path.start = value;
    else if (key == "end") path.end = value;
    else if (key == "family") path.family = value;
    else if (key == "library") path.library = value;
    else fail("unknown header field " + key);
  }
  if (path.start.empty() || path.end.empty() || path.family.empty() || path.library.empty())
    fail("header comment lacks start, end, family or library");

  ++line_number;
  if (!std::getline(in, line) || line != path_header) fail("column header is not " + std::string(path_header));

  while (std::getline(in, line)) {
    ++line_number;
    std::vector<std::string> fields;
    std::stringstream        row(line);
    for (std::string field; std::getline(row, field, ',');) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.push_back("");
    if (fields.size() != 11) fail("expected 11 fields, found " + std::to_string(fields.size()));
    for (std::size_t i = 1; i < 8; ++i)
      if (fields[i].empty()) fail("empty field " + std::to_string(i + 1));

    double order = 0;
    if (!number(fields[0], order) || order != static_cast<double>(path.arcs.size())) fail("rows out of order");
    PathArc arc{fields[1], fields[2], fields[3], fields[4], fields[5], fields[6], fields[7], 0, 0, 0, 0};
    if (arc.edge != "rise" && arc.edge != "fall") fail("edge " + arc.edge + " is neither rise nor fall");
    if (!number(fields[8], arc.arc_delay) || !number(fields[9], arc.arrival) || !number(fields[10], arc.slew))
      fail("bad number");
    if (arc.slew <= 0 || arc.arrival < 0) fail("negative arrival or slew");
    if (path.arcs.empty() && (arc.instance != "-" || arc.cell != "-" || arc.to_pin != path.start))
      fail("first row is not the start port " + path.start);
    if (!path.arcs.empty() && (arc.instance == "-" || arc.from_net != path.arcs.back().to_net))
      fail("row does not continue from net " + path.arcs.back().to_net);
    path.arcs.push_back(arc);
  }
  if (path.arcs.size() < 2) throw StaError(file + ": the path file holds no arc");
  return path;
}

}  // namespace uftex::sta
