// ============================================================================
//  path.hpp  Timed paths of an OpenSTA report
// ============================================================================
#pragma once

#include "paths/path.hpp"

#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::sta {

struct StaError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Whole field read as a finite number
bool number(const std::string& text, double& value);

// One cell arc of the path, or the start port in the first row (instance and cell "-").
// edge is the transition at to_pin; times in ns as OpenSTA prints them.
struct PathArc {
  std::string instance;
  std::string cell;
  std::string from_pin;
  std::string to_pin;
  std::string from_net;
  std::string to_net;
  std::string edge;
  double      arc_delay = 0;
  double      arrival   = 0;
  double      slew      = 0;
  double      load      = 0;   // pF on to_net, from the report only; not in the path file
};

struct TimedPath {
  std::string          start;
  std::string          end;
  std::vector<PathArc> arcs;

  double delay() const;   // arrival at the end port
};

// Reads every path of `report_checks -format full -fields {fanout cap slew input_pins net}`, in
// the report's order. A missing column, a path without its data arrival time or any line of a
// path that is not understood throws with the label and the line.
std::vector<TimedPath> parse_report(const std::string& text, const std::string& label);

// Fewer than `group_count` paths in all and fewer than `endpoint_count` to every endpoint, so
// that report_checks cut no list; otherwise throws with the endpoint
void check_complete(const std::vector<TimedPath>& paths, int group_count, int endpoint_count);

// The same arcs, pins, nets and edges in both, with delays within step and arrivals within
// step per arc so far; a difference throws with the arc
void compare_paths(const TimedPath& written, const TimedPath& annotated, double step);

// Every path of the first run has exactly one path of the second with its pins and edges, and
// compare_paths holds for each pair; the order of the two reports may differ on a tie
void compare_reports(const std::vector<TimedPath>& written, const std::vector<TimedPath>& annotated, double step);

// The rows of the path file
paths::TimedPath file_path(const TimedPath& path);

}  // namespace uftex::sta
