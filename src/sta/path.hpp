// ============================================================================
//  path.hpp  Longest timed path: OpenSTA report and path file
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::sta {

struct StaError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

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
  std::string          family;
  std::string          library;
  std::vector<PathArc> arcs;

  double delay() const;   // arrival at the end port
};

// Reads the one path of `report_checks -format full -fields {fanout cap slew input_pins net}`.
// A second path, a missing column or any line of the path that is not understood throws with
// the label and the line.
TimedPath parse_report(const std::string& text, const std::string& label);

// The same arcs, pins, nets and edges in both, with delays within step and arrivals within
// step per arc so far; a difference throws with the arc
void compare_paths(const TimedPath& written, const TimedPath& annotated, double step);

extern const char* const path_header;

std::string path_csv(const TimedPath& path);

// A missing file, a wrong header, a short row, a bad number or edge, or rows out of order
// throw with the file and line
TimedPath read_path_csv(const std::string& file);

}  // namespace uftex::sta
