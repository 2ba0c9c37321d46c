// ============================================================================
//  path.cpp  Path file, constraint file and vector search
// ============================================================================
#include "paths/path.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace uftex::paths {

bool parse_number(const std::string& text, double& value) {
  const char* first = text.data();
  const char* last  = first + text.size();
  const auto  result = std::from_chars(first, last, value);
  return !text.empty() && result.ec == std::errc() && result.ptr == last && std::isfinite(value);
}

namespace {

const char* const path_header =
    "order,instance,cell,from_pin,to_pin,from_net,to_net,edge,arc_delay_ns,arrival_ns,slew_ns";

}  // namespace

// ----------------------------------------------------------------------------
//  Path file
// ----------------------------------------------------------------------------
std::string TimedPath::name() const {
  const auto edge = [](const PathRow& row) { return row.rises ? " rise" : " fall"; };
  return start() + edge(rows.front()) + " -> " + end() + edge(rows.back());
}

std::string TimedPath::cells() const {
  std::string text;
  for (std::size_t i = 1; i < rows.size(); ++i) text += (i > 1 ? " " : "") + rows[i].cell;
  return text;
}

std::string write_paths(const std::string& family, const std::string& library, const std::vector<TimedPath>& paths) {
  const auto plain = [](const std::string& name) { return !name.empty() && name.find_first_of(", \t\n") == std::string::npos; };
  if (!plain(family) || !plain(library)) throw PathError("path file: family or library name is empty or holds a blank");
  if (paths.empty()) throw PathError("path file: no path to write");

  std::ostringstream out;
  out << "# family=" << family << " library=" << library << "\n" << path_header << "\n";
  for (std::size_t p = 0; p < paths.size(); ++p) {
    const TimedPath& path = paths[p];
    if (path.rows.size() < 2) throw PathError("path file: path " + std::to_string(p + 1) + " has no cell arc");
    for (std::size_t i = 0; i < path.rows.size(); ++i) {
      const PathRow& row = path.rows[i];
      for (const std::string* field : {&row.instance, &row.cell, &row.from_pin, &row.to_pin, &row.from_net, &row.to_net})
        if (!plain(*field))
          throw PathError("path file: path " + std::to_string(p + 1) + " row " + std::to_string(i) +
                          " holds an empty name or one with a comma or blank");
      char numbers[96];
      std::snprintf(numbers, sizeof numbers, "%.6f,%.6f,%.6f", row.arc_delay, row.arrival, row.slew);
      out << i << "," << row.instance << "," << row.cell << "," << row.from_pin << "," << row.to_pin << ","
          << row.from_net << "," << row.to_net << "," << (row.rises ? "rise" : "fall") << "," << numbers << "\n";
    }
  }
  return out.str();
}

PathFile read_paths(const std::string& file) {
  std::ifstream input(file, std::ios::binary);
  if (!input) throw PathError(file + ": cannot read the path file");
  PathFile                result;
  std::vector<TimedPath>& paths = result.paths;

  const auto finish = [&](int line) {
    if (paths.empty()) return;
    const TimedPath& path = paths.back();
    const std::string where = file + ":" + std::to_string(line) + ": path " + std::to_string(paths.size());
    if (path.rows.size() < 2) throw PathError(where + " has no cell arc");
    if (!(path.delay() > 0)) throw PathError(where + " has a delay that is not positive");
  };

  int  line_number = 0;
  bool header_seen = false;
  for (std::string line; std::getline(input, line);) {
    ++line_number;
    const auto fail = [&](const std::string& message) {
      throw PathError(file + ":" + std::to_string(line_number) + ": " + message);
    };
    line = trim(line);

    // Header comment, then the column header
    if (line_number == 1) {
      if (line.rfind("# ", 0) != 0) fail("expected the header comment # family=NAME library=NAME");
      std::istringstream pairs(line.substr(2));
      for (std::string pair; pairs >> pair;) {
        const std::size_t equals = pair.find('=');
        const std::string key    = pair.substr(0, equals);
        std::string*      target = key == "family" ? &result.family : key == "library" ? &result.library : nullptr;
        if (equals == std::string::npos || equals + 1 == pair.size() || !target || !target->empty())
          fail("bad header field " + pair);
        *target = pair.substr(equals + 1);
      }
      if (result.family.empty() || result.library.empty()) fail("the header comment needs family and library");
      continue;
    }
    if (line.empty()) continue;
    if (line[0] == '#') fail("comment after the first line");
    if (!header_seen) {
      if (line != path_header) fail("expected the header " + std::string(path_header));
      header_seen = true;
      continue;
    }

    std::vector<std::string> fields;
    std::stringstream        split(line);
    for (std::string field; std::getline(split, field, ',');) fields.push_back(trim(field));
    if (line.back() == ',') fields.push_back("");
    if (fields.size() != 11) fail(std::to_string(fields.size()) + " fields where 11 are expected");

    PathRow row;
    row.line = line_number;
    row.instance = fields[1];
    row.cell     = fields[2];
    row.from_pin = fields[3];
    row.to_pin   = fields[4];
    row.from_net = fields[5];
    row.to_net   = fields[6];
    for (std::size_t k = 1; k <= 6; ++k)
      if (fields[k].empty()) fail("empty field " + std::to_string(k + 1));
    if (fields[7] != "rise" && fields[7] != "fall") fail("edge " + fields[7] + " is neither rise nor fall");
    row.rises = fields[7] == "rise";
    if (!parse_number(fields[8], row.arc_delay) || !parse_number(fields[9], row.arrival) ||
        !parse_number(fields[10], row.slew))
      fail("arc_delay_ns, arrival_ns or slew_ns is not a number");
    if (row.arrival < 0 || !(row.slew > 0)) fail("negative arrival or a slew that is not positive");

    const bool port = row.instance == "-";
    if (port) {
      finish(line_number);
      paths.push_back({file, {}});
    } else if (paths.empty()) {
      fail("the first row must be the start port (instance -)");
    }
    TimedPath& path = paths.back();
    double     order = 0;
    if (!parse_number(fields[0], order) || order != static_cast<double>(path.rows.size()))
      fail("order " + fields[0] + " where " + std::to_string(path.rows.size()) + " is expected");
    row.order = static_cast<int>(order);
    if (port && (row.cell != "-" || row.arrival != 0))
      fail("the start port row needs cell - and arrival 0, as the input delay is 0");
    if (!port && row.from_net != path.rows.back().to_net)
      fail("arc starts on " + row.from_net + " but the previous row ends on " + path.rows.back().to_net);
    path.rows.push_back(row);
  }
  if (line_number == 0) throw PathError(file + ": empty path file");
  if (!header_seen) throw PathError(file + ": no header line");
  if (paths.empty()) throw PathError(file + ": no path");
  finish(line_number);

  // OpenSTA lists paths by slack, whose rounding can put a path 0.01 ps longer after a shorter
  // one, so they are sorted here by arrival
  std::stable_sort(paths.begin(), paths.end(),
                   [](const TimedPath& a, const TimedPath& b) { return a.delay() > b.delay(); });
  return result;
}

void check_path(const TimedPath& path, const Logic& logic) {
  const Netlist& netlist = logic.netlist();
  const auto     fail = [&](const PathRow& row, const std::string& message) {
    throw PathError(path.file + ":" + std::to_string(row.line) + ": " + message + " in " + netlist.path);
  };

  for (const PathRow& row : path.rows)
    for (const std::string* net : {&row.from_net, &row.to_net})
      if (*net != "-" && !netlist.representative.count(*net)) fail(row, "no net " + *net);

  const PathRow& first = path.rows.front();
  if (std::find(netlist.inputs.begin(), netlist.inputs.end(), first.to_net) == netlist.inputs.end())
    fail(first, "start " + first.to_net + " is not a primary input");
  const PathRow& last = path.rows.back();
  if (std::none_of(netlist.outputs.begin(), netlist.outputs.end(),
                   [&](const std::string& bit) { return netlist.net(bit) == netlist.net(last.to_net); }))
    fail(last, "end " + last.to_net + " is not on a primary output");

  for (std::size_t i = 1; i < path.rows.size(); ++i) {
    const PathRow& row = path.rows[i];
    const Instance* instance = nullptr;
    for (const Instance& candidate : netlist.instances)
      if (candidate.name == row.instance) instance = &candidate;
    if (!instance) fail(row, "no instance " + row.instance);
    if (instance->cell != row.cell) fail(row, row.instance + " is a " + instance->cell + ", not a " + row.cell);
    const CellModel& model = logic.models().at(instance->cell);
    if (std::find(model.inputs.begin(), model.inputs.end(), row.from_pin) == model.inputs.end())
      fail(row, row.from_pin + " is not an input of " + row.cell);
    if (row.to_pin != model.output) fail(row, row.to_pin + " is not the output of " + row.cell);
    if (netlist.net(instance->pins.at(row.from_pin)) != netlist.net(row.from_net))
      fail(row, row.instance + "/" + row.from_pin + " is not on net " + row.from_net);
    if (netlist.net(instance->pins.at(row.to_pin)) != netlist.net(row.to_net))
      fail(row, row.instance + "/" + row.to_pin + " is not on net " + row.to_net);
  }
}

// ----------------------------------------------------------------------------
//  Constraint file
// ----------------------------------------------------------------------------
Constraints read_constraints(const std::string& file) {
  std::ifstream input(file, std::ios::binary);
  if (!input) throw PathError(file + ": cannot read the constraint file");

  double transition = NAN, load = NAN;
  int    line_number = 0;
  std::string command_text;
  int    command_line = 0;
  for (std::string line; std::getline(input, line);) {
    ++line_number;
    if (command_text.empty()) command_line = line_number;
    const std::size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    line = trim(line);
    if (!line.empty() && line.back() == '\\') {
      command_text += line.substr(0, line.size() - 1) + " ";
      continue;
    }
    command_text += line;
    std::istringstream words(command_text);
    command_text.clear();

    const auto fail = [&](const std::string& message) {
      throw PathError(file + ":" + std::to_string(command_line) + ": " + message);
    };
    std::string command;
    words >> command;
    if (command == "set_driving_cell" || command == "set_drive")
      fail(command + " changes the input ramp, which the bench takes from set_input_transition");
    if (command != "set_input_transition" && command != "set_load") continue;

    std::string value_text;
    words >> value_text;
    double value = 0;
    if (!value_text.empty() && value_text[0] == '-') fail(command + " " + value_text + ": options are not read");
    if (!parse_number(value_text, value) || value <= 0) fail(command + " needs a positive value, found " + value_text);
    double& target = command == "set_load" ? load : transition;
    if (!std::isnan(target) && target != value)
      fail(command + " " + value_text + " differs from the value given before");
    target = value;
  }
  if (std::isnan(transition)) throw PathError(file + ": no set_input_transition");
  if (std::isnan(load)) throw PathError(file + ": no set_load");
  return {transition, load};
}

// ----------------------------------------------------------------------------
//  Sensitising vector
// ----------------------------------------------------------------------------
Sensitisation find_vector(const Logic& logic, const TimedPath& path) {
  const Netlist& netlist = logic.netlist();
  Sensitisation  found;
  const auto     start = std::find(netlist.inputs.begin(), netlist.inputs.end(), path.start());
  if (start == netlist.inputs.end())
    throw PathError("path " + path.name() + ": start is not a primary input of " + netlist.path);
  found.start_input = static_cast<std::size_t>(start - netlist.inputs.begin());
  found.start_rises = path.rows.front().rises;

  std::vector<std::string> nets;
  for (const PathRow& row : path.rows) nets.push_back(netlist.net(row.to_net));

  const std::uint64_t bit   = std::uint64_t{1} << found.start_input;
  const std::uint64_t count = std::uint64_t{1} << netlist.inputs.size();
  for (std::uint64_t vector = 0; vector < count; ++vector) {
    if (((vector & bit) != 0) == found.start_rises) continue;
    ++found.vectors_tried;
    const auto before = logic.evaluate(vector);
    const auto after  = logic.evaluate(vector ^ bit);
    bool       moves  = true;
    for (std::size_t k = 0; k < nets.size() && moves; ++k) {
      const int to = path.rows[k].rises ? 1 : 0;
      moves = before.at(nets[k]) == 1 - to && after.at(nets[k]) == to;
    }
    if (moves) {
      found.vector = vector;
      return found;
    }
  }
  throw PathError("no input vector sensitises path " + path.name() + " of " + path.file + " (" +
                  std::to_string(found.vectors_tried) + " vectors tried)");
}

Chosen choose_path(const Logic& logic, const std::vector<TimedPath>& paths) {
  if (paths.empty()) throw PathError("no path to choose from");
  Chosen chosen;
  std::string failures;
  for (std::size_t i = 0; i < paths.size(); ++i) {
    try {
      chosen.sensitisation = find_vector(logic, paths[i]);
      chosen.index         = i;
      return chosen;
    } catch (const PathError& error) {
      chosen.false_paths.push_back(paths[i].name());
      failures += std::string(failures.empty() ? "" : "; ") + error.what();
    }
  }
  if (paths.size() == 1) throw PathError(failures);
  throw PathError("none of the " + std::to_string(paths.size()) + " paths of " + paths.front().file +
                  " is sensitised: " + failures);
}

std::string describe_vector(const Netlist& netlist, std::uint64_t vector) {
  std::vector<std::pair<std::string, std::string>> groups;
  for (std::size_t k = 0; k < netlist.inputs.size(); ++k) {
    const std::string& bit  = netlist.inputs[k];
    const std::string  base = bit.substr(0, bit.find('['));
    const char         level = ((vector >> k) & 1u) ? '1' : '0';
    if (groups.empty() || groups.back().first != base || bit.find('[') == std::string::npos)
      groups.emplace_back(base, "");
    groups.back().second.insert(groups.back().second.begin(), level);
  }
  std::string text;
  for (const auto& [base, levels] : groups) text += (text.empty() ? "" : " ") + base + "=" + levels;
  return text;
}

}  // namespace uftex::paths
