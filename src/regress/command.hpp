// ============================================================================
//  command.hpp  uftex diff, spread and figures commands
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace uftex::regress {

// Exit status of uftex diff: nothing moved, something moved, a run or an input failed
constexpr int diff_quiet  = 0;
constexpr int diff_moved  = 1;
constexpr int diff_failed = 2;

// uftex diff A B [--tolerances FILE] [--pair X=Y,...] [--out FILE] [--markdown FILE --title T
// --largest N]. A and B are figure files (.csv) or configurations (.toml), which make runs
// into build/STEM with the value checks flagged. Returns one of the statuses above.
int diff_command(const std::vector<std::string>& arguments);

// uftex spread A B [--tolerances FILE] [--pair X=Y,...]: the measured spread of every kind
int spread_command(const std::vector<std::string>& arguments);

// make on a configuration into `build` with the value checks flagged; false when make fails
bool run_configuration(const std::string& config_path, const std::string& build);

}  // namespace uftex::regress
