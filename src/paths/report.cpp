// ============================================================================
//  report.cpp  Timed-path report of every library and family
// ============================================================================
#include "paths/report.hpp"
#include "report/format.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

namespace uftex::paths {

using report::fixed;
using report::signed_fixed;

std::string paths_report(const std::vector<PathResult>& results, const std::string& run) {
  if (results.empty()) throw PathError("paths report: no path result");
  std::ostringstream out;
  out << "# Timed paths\n\n";
  out << "Written by uftex from run " << run << ". Yosys mapped tests/cases/designs/adder4.v to the cells of one "
      << "family of each library, and OpenSTA timed it with tests/cases/designs/adder4.sdc (input transition "
      << "0.1 ns, output load 0.005 pF) and listed its paths longest first. The longest path that an input vector "
      << "sensitises was simulated in ngspice with every instance replaced by its transistor netlist, the side "
      << "inputs held at that vector and the start input driven by the constraint file's ramp. The gate holds "
      << "|STA - ngspice| / ngspice within " << fixed(100 * path_bound, 0) << "% on every family and library.";
  for (const PathResult& result : results)
    if (result.family == config::kit_family) {
      out << " Family " << config::kit_family << " holds the sky130_fd_sc_hd cells of a kit-cell library, simulated "
          << "on the kit's own netlists at the process, temperature and supply of the library's kit corner.";
      break;
    }
  out << "\n\n";

  std::map<std::string, std::size_t> worst;
  for (std::size_t i = 0; i < results.size(); ++i) {
    const auto found = worst.find(results[i].family);
    if (found == worst.end() || std::abs(results[i].error) > std::abs(results[found->second].error))
      worst[results[i].family] = i;
  }
  out << "## 1. Worst error of each family\n\n";
  out << "The largest error of each family is given in the following table.\n\n";
  out << "| Family | Library | Path | STA (ns) | ngspice (ns) | Error (%) | Gate |\n|---|---|---|---|---|---|---|\n";
  for (const auto& [family, index] : worst) {
    const PathResult& result = results[index];
    out << "| " << family << " | " << result.library << " | " << result.path << " | "
        << fixed(result.sta_delay * 1e9, 5) << " | " << fixed(result.spice_delay * 1e9, 5) << " | "
        << signed_fixed(100 * result.error, 2) << " | " << (std::abs(result.error) <= path_bound ? "pass" : "fail")
        << " |\n";
  }

  out << "\n## 2. Every library\n\n";
  out << "The simulated path of every family and library is given in the following table. Longer false paths "
      << "counts the listed paths above it that no vector sensitises, and the longest STA delay is that of the "
      << "first of them.\n\n";
  out << "| Family | Library | Path | Cells | STA (ns) | ngspice (ns) | Error (%) | Vector | Longer false paths "
         "| Longest STA (ns) |\n|---|---|---|---|---|---|---|---|---|---|\n";
  for (const PathResult& result : results)
    out << "| " << result.family << " | " << result.library << " | " << result.path << " | " << result.cells
        << " | " << fixed(result.sta_delay * 1e9, 5) << " | " << fixed(result.spice_delay * 1e9, 5) << " | "
        << signed_fixed(100 * result.error, 2) << " | " << result.vector << " | " << result.false_paths << " | "
        << fixed(result.longest_sta * 1e9, 5) << " |\n";
  return out.str();
}

}  // namespace uftex::paths
