// ============================================================================
//  lef.hpp  Cell areas from the sky130_fd_sc_hd LEF
// ============================================================================
#pragma once

#include <string>

namespace uftex::kit {

std::string kit_lef_path(const std::string& pdk_root);

// Width times height of the macro's SIZE statement, in square microns. A missing or repeated
// macro, a macro without SIZE and a garbled SIZE throw with the file and the line.
double macro_area(const std::string& path, const std::string& macro);

}  // namespace uftex::kit
