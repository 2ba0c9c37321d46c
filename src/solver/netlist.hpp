// ============================================================================
//  netlist.hpp  Cell netlist reader for the solver
// ============================================================================
#pragma once

#include "config/config.hpp"

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::solver {

struct NetlistError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum Terminal { drain = 0, gate = 1, source = 2, bulk = 3 };

struct Transistor {
  std::string                name;     // XMNA
  std::array<std::string, 4> nodes;    // drain, gate, source, bulk
  std::string                device;   // nfet_01v8
  bool                       p_channel  = false;
  int                        multiplier = 1;
  int                        line       = 0;
};

struct CellNetlist {
  std::string              name;
  std::string              path;
  std::vector<std::string> ports;    // .subckt order
  std::vector<std::string> inputs;   // ports that are neither supplies nor the output, in order
  std::string              output;   // Y or X
  std::vector<Transistor>  transistors;
};

// VPWR and VPB are held at the supply, VGND and VNB at ground
bool is_supply(const std::string& port);
bool is_high_supply(const std::string& port);

// The .subckt of `cell` in `path`. Every model must be a configured device whose w and l it
// matches, with the diffusion of the device sweeps; anything else throws naming file and line.
CellNetlist read_cell(const std::string& path, const std::string& cell, const std::vector<config::Device>& devices);

}  // namespace uftex::solver
