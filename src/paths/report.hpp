// ============================================================================
//  report.hpp  Timed-path report of every library and family
// ============================================================================
#pragma once

#include "paths/simulate.hpp"

#include <string>
#include <vector>

namespace uftex::paths {

// Markdown with one row a family and library, the worst error of each family and the bound.
// No result throws.
std::string paths_report(const std::vector<PathResult>& results, const std::string& run);

}  // namespace uftex::paths
