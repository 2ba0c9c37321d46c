// ============================================================================
//  path.hpp  Timed path, constraints and sensitising vector
// ============================================================================
#pragma once

#include "paths/netlist.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace uftex::paths {

// Whole field read as a finite number
bool parse_number(const std::string& text, double& value);

// ----------------------------------------------------------------------------
//  Path file
// ----------------------------------------------------------------------------
// One arc of the path; the first row is the start port. Times in the library's unit.
struct PathRow {
  int         order = 0;
  std::string instance;
  std::string cell;
  std::string from_pin;
  std::string to_pin;
  std::string from_net;
  std::string to_net;
  bool        rises      = false;   // edge at to_pin
  double      arc_delay  = 0;
  double      arrival    = 0;
  double      slew       = 0;
  int         line       = 0;
};

struct TimedPath {
  std::string          file;
  std::vector<PathRow> rows;

  const std::string& start() const { return rows.front().to_net; }
  const std::string& end() const { return rows.back().to_net; }
  double             delay() const { return rows.back().arrival; }
  std::string        name() const;    // "b[0] fall -> s[3] fall"
  std::string        cells() const;   // cell of every arc, in path order
};

// "# family=svt library=uftex__tt_025C_1v80", the column header, then the rows of every path,
// each path from its start port row (order 0)
struct PathFile {
  std::string            family;
  std::string            library;
  std::vector<TimedPath> paths;
};

// Paths in the order given, times with six decimals. An empty name or one holding a comma or
// blank, or a path without a cell arc, throws.
std::string write_paths(const std::string& family, const std::string& library, const std::vector<TimedPath>& paths);

// A missing file, a wrong header comment or column header, any other comment, a short row, a bad
// number or edge, or a row out of order throws with the file and line. The paths are returned
// longest first, in file order on a tie.
PathFile read_paths(const std::string& file);

// Every arc must be a pin pair of its instance in the netlist, on the nets that the path gives,
// from a primary input to a primary output
void check_path(const TimedPath& path, const Logic& logic);

// ----------------------------------------------------------------------------
//  Constraints
// ----------------------------------------------------------------------------
// set_input_transition and set_load of the constraint file, in the library's units. A command
// given twice with another value throws, since the bench applies one value to every port.
struct Constraints {
  double input_transition = 0;
  double load             = 0;
};

Constraints read_constraints(const std::string& file);

// ----------------------------------------------------------------------------
//  Sensitising vector
// ----------------------------------------------------------------------------
struct Sensitisation {
  std::uint64_t vector      = 0;   // primary inputs before the start edge, bit k is netlist input k
  std::size_t   start_input = 0;
  bool          start_rises = false;
  int           vectors_tried = 0;
};

// First vector, in rising order of its index, at which the start edge moves every net of the path
// with the path's own edge. None throws with the path's name.
Sensitisation find_vector(const Logic& logic, const TimedPath& path);

// The longest path that a vector sensitises, and the longer paths that none does
struct Chosen {
  std::size_t              index = 0;
  Sensitisation            sensitisation;
  std::vector<std::string> false_paths;
};

// Paths in the order given; when no path is sensitised, throws with the name of each
Chosen choose_path(const Logic& logic, const std::vector<TimedPath>& paths);

// "a=1010 b=0011 cin=1", each bus from its most significant bit
std::string describe_vector(const Netlist& netlist, std::uint64_t vector);

}  // namespace uftex::paths
