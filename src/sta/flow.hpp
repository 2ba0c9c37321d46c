// ============================================================================
//  flow.hpp  Yosys mapping and OpenSTA timing of one design
// ============================================================================
#pragma once

#include "config/config.hpp"
#include "sta/path.hpp"

#include <map>
#include <string>
#include <vector>

namespace uftex::sta {

struct StaRequest {
  std::string library;   // written Liberty file
  std::string family;
  std::string design;    // Verilog; its file name is the top module
  std::string sdc;
  std::string out;       // run folder
  std::string scripts;   // folder of map.ys and time.tcl
};

struct StaResult {
  std::string                family;
  std::string                library;
  std::map<std::string, int> cells;
  std::vector<std::string>   kept_out;   // library cells with an input that no arc times
  std::vector<TimedPath>     paths;   // report order, worst slack first
  double                     sdf_step = 0;
};

// Runs PROGRAM with ARGUMENTS in FOLDER, standard output and error into LOG; returns the exit
// status. A program that cannot start exits with 127 and says so in the log.
int run_program(const std::vector<std::string>& command, const std::string& folder, const std::string& log);

// Maps, times, reads the SDF back and writes mapped.v, path.csv, TOP.sdf and the three logs to
// request.out. Every failed check throws StaError.
StaResult run_sta(const config::Config& config, const StaRequest& request);

}  // namespace uftex::sta
