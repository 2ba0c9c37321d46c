// ============================================================================
//  derate_step.hpp  Temperature derate of every characterised cell
// ============================================================================
#pragma once

#include "config/config.hpp"
#include "liberty/derate.hpp"
#include "liberty/derate_check.hpp"

#include <string>
#include <vector>

namespace uftex::characterise {

// Temperatures that the step writes libraries at: the qualified ones, then the probes when
// [liberty] probe_libraries is set
std::vector<double> library_temperatures(const config::Config& config);

using liberty::derate_nominal;

// Fit of every cell, figure and corner from CELL.reference of each library temperature under
// BUILD/char; a cell without its file at one temperature stops the step with its name
std::vector<liberty::DerateRow> derate_rows(const config::Config& config, const std::string& build,
                                            const std::string& run);

// derate.csv, then the Markdown report with the OpenSTA comparison of derate_sta.csv as its last
// section
void run_derate(const config::Config& config, const std::string& build, const std::string& output,
                const std::string& run);
std::string sta_section(const std::vector<liberty::DerateComparison>& rows);
void run_derate_report(const config::Config& config, const std::string& derate_csv, const std::string& sta_csv,
                       const std::string& output);
std::string derate_report(const config::Config& config, const std::vector<liberty::DerateRow>& rows,
                          const std::string& sta_section, const std::string& run);

}  // namespace uftex::characterise
