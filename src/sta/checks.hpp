// ============================================================================
//  checks.hpp  Tool logs, mapped netlist and constraint file
// ============================================================================
#pragma once

#include "sta/path.hpp"

#include <map>
#include <string>
#include <vector>

namespace uftex::sta {

// A missing or empty log, or a line that starts with Warning or Error in any case (also after
// ABC's "ABC: " prefix), throws with the line; `tolerated` lists whole lines that may stand
void check_log(const std::string& file, const std::string& label, const std::vector<std::string>& tolerated = {});

// Cell count of each instance type. A cell outside `cells` (another family, a generic $_AND_,
// an unmapped module), an assign with an operator, a second module or a netlist without
// instances throws, naming the design and the library.
std::map<std::string, int> check_netlist(const std::string& text, const std::vector<std::string>& cells,
                                         const std::string& design, const std::string& library);

struct Condition {
  double input_transition = 0;   // ns
  double load             = 0;   // pF
};

// set_input_transition and set_load of a constraint file; a missing command, an unreadable value
// or two different values throw
Condition read_condition(const std::string& text, const std::string& label);

}  // namespace uftex::sta
