// ============================================================================
//  corner.hpp  Shipped sky130_fd_sc_hd corners of the kit cells
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace uftex::kit {

struct KitCorner {
  std::string name;          // ss_n40C_1v60
  std::string process;       // ss
  double      temperature = 0;   // C
  double      supply      = 0;   // V
};

// Kit-style name: process tt, ss, ff, sf or fs, temperature 025C or n40C, supply 1v80. A name
// that config::corner_name would not write the same way throws.
KitCorner parse_corner(const std::string& name);

// The six corners at which the kit cells are characterised
const std::vector<std::string>& kit_corners();

std::string kit_liberty_path(const std::string& pdk_root, const std::string& corner);

// One of the six corners whose Liberty file the kit holds. Any other name, or a listed corner
// whose file is missing, throws; no other corner is taken in its place.
KitCorner shipped_corner(const std::string& pdk_root, const std::string& name);

}  // namespace uftex::kit
