// ============================================================================
//  netlist.hpp  Kit cell netlists from the sky130_fd_sc_hd SPICE
// ============================================================================
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace uftex::kit {

struct KitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// w and l stay in the kit's units, which the models' scale option of 1.0u turns into microns
struct KitDevice {
  std::string                                      name;     // X0
  std::array<std::string, 4>                       nodes;    // drain, gate, source, bulk
  std::string                                      model;    // sky130_fd_pr__nfet_01v8, lower case
  std::vector<std::pair<std::string, std::string>> parameters;   // file order, keys in lower case
  double                                           width  = 0;   // 650000u reads as 0.65
  double                                           length = 0;
  int                                              line   = 0;

  const std::string& parameter(const std::string& key) const;
};

struct KitCell {
  std::string              name;
  std::string              path;
  int                      line = 0;   // of the .subckt statement
  std::vector<std::string> ports;      // .subckt order
  std::vector<KitDevice>   devices;    // file order
};

// PDK_ROOT, or /opt/pdk when it is unset or empty
std::string pdk_root();
std::string kit_spice_path(const std::string& pdk_root);

// SPICE number with an optional scale suffix (650000u, 1e+06u, 4.2meg)
double spice_number(const std::string& text);

// The .subckt of `cell` in `path`, matched without regard to case. A missing or repeated cell, a
// .subckt without .ends and a device line that is not a four-terminal transistor with w and l
// throw with the file, the line and the cell.
KitCell read_kit_cell(const std::string& path, const std::string& cell);

// The cell alone as a plain netlist, parameters as the kit writes them
std::string kit_cell_text(const KitCell& cell);
void        write_kit_cell(const KitCell& cell, const std::string& path);

// ----------------------------------------------------------------------------
//  Flavours
// ----------------------------------------------------------------------------
struct KitFlavour {
  std::string model;       // sky130_fd_pr__pfet_01v8_hvt
  std::string device;      // bench device, pfet_01v8_hvt
  bool        p_channel = false;
  int         count     = 0;
};

// Kit models of the cell in order of first use, each with its bench device. The bench's kit
// flavours are nfet_01v8 with pfet_01v8_hvt; any other model throws with its device and line.
std::vector<KitFlavour> kit_flavours(const KitCell& cell);

}  // namespace uftex::kit
