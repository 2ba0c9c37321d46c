// ============================================================================
//  writer.hpp  NLDM Liberty text for characterised cells
// ============================================================================
#pragma once

#include "liberty/header.hpp"
#include "liberty/model.hpp"

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace uftex::liberty {

struct WriterError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One cell group. A missing (NaN) or ragged table, or a cell without arcs, throws.
std::string write_cell(const CellModel& cell, double max_transition);

// Cell group as write_cell writes it, less the timing and internal_power groups whose related_pin
// is the given pin. A cell group without a timing group of that pin, or with unbalanced braces,
// throws.
std::string without_arc(const std::string& cell_group, const std::string& related_pin);

// Number of timing groups in a cell group
int timing_groups(const std::string& cell_group);

struct LibraryInfo {
  std::string name;               // uftex__tt_025C_1v80
  std::string process_corner;     // tt
  double      temperature = 0;
  double      voltage     = 0;
  bool        extrapolated = false;
  std::vector<std::string> notes; // header comment lines
  std::string subject = "the project cells";   // whose ngspice runs the values come from

  // More operating_conditions groups (name, temperature) at the library's process and voltage,
  // and library-level groups (scaling_factors) written ahead of the cells
  std::vector<std::pair<std::string, double>> other_conditions;
  std::vector<std::string>                    library_groups;
};

// Header, templates and the given cell groups
std::string write_library(const LibraryInfo& info, const KitHeader& header,
                          const std::vector<std::string>& cell_groups);

}  // namespace uftex::liberty
