// ============================================================================
//  sweep.hpp  Table sweeps and checks against ngspice
// ============================================================================
#pragma once

#include "config/config.hpp"
#include "table/table.hpp"

#include <string>
#include <vector>

namespace uftex::table {

// Qualified temperatures and the midpoints between them
std::vector<double> table_temperatures(const std::vector<double>& qualified);

// Vds 0 to 2.6 V (5 mV up to 0.2 V, 20 mV above), Vgs -2.6 to 2.6 V (100 mV below -0.3 V,
// 20 mV above), Vbs -2.6 to +0.6 V (0.2 V planes in reverse bias, 0.1 V in forward bias)
Grid table_grid();

// Table temperatures of a configuration: tables.temperatures where given, else the qualified
// temperatures, their midpoints and, when the study is enabled, the probes
std::vector<double> temperatures_of(const config::Config& config);

// Outside the span of the qualified temperatures
bool outside_qualified(const config::Config& config, double temperature);

// Table temperatures inside the qualified span, which the checks judge (two or more), and the others
std::vector<double> checked_temperatures(const config::Config& config);
std::vector<double> unchecked_temperatures(const config::Config& config);

// Temperatures of the check points: a third and two thirds into every interval between adjacent
// checked tables no wider than tables.interpolation_span, and each checked table that ends no
// such interval at its own temperature
std::vector<double> check_temperatures(const config::Config& config);

// Path of one table file
std::string table_path(const std::string& directory, double temperature);

// Tables of one device at one corner, in one session, at the given table temperatures of the
// configuration or at all of them when none is given. A temperature that is not a table
// temperature of the configuration throws TableError before ngspice starts.
void run_tables(const config::Config& config, const config::Device& device, const std::string& corner,
                const std::string& build, const std::string& templates, const std::string& output_dir,
                const std::vector<double>& temperatures = {});

// Worst errors of the table checks of one device
struct CheckSummary {
  std::string device;
  std::string corner;
  int         points                   = 0;   // direct ngspice points
  int         gated_points             = 0;   // of them above the current floor
  double      worst_id_error           = 0;   // relative, above the floor
  std::string worst_id_point;
  int         subthreshold_points      = 0;   // above the subthreshold floor, up to the current floor
  double      worst_subthreshold_error = 0;   // relative, reported and not gated
  std::string worst_subthreshold_point;
  int         cgg_points               = 0;
  double      worst_cgg_error          = 0;   // relative
  std::string worst_cgg_point;
  int         playback_points          = 0;
  double      worst_playback_error     = 0;   // relative, above the floor
  std::string worst_playback_point;
};

constexpr double check_current_floor        = 1e-6;   // A
constexpr double subthreshold_current_floor = 1e-9;   // A
constexpr double check_id_bound             = 0.01;   // relative
constexpr double check_cgg_bound            = 0.02;   // relative

// table3D interpolates linearly, which leaves up to 2.6% along Vgs and 7.6% between 0.2 V
// Vbs planes on this grid (design review DR3), so its playback is held to their sum
constexpr double check_playback_bound = 0.10;   // relative

CheckSummary run_table_checks(const config::Config& config, const config::Device& device, const std::string& corner,
                              const std::string& build, const std::string& templates, const std::string& table_dir);

// Gate of the table checks: Id and Cgg within their bounds
bool        check_passes(const CheckSummary& summary);
std::string check_failure(const CheckSummary& summary);

// One summary a file, then a Markdown report of several (comma-separated paths)
void write_check_summary(const CheckSummary& summary, const std::string& path);
void write_check_report(const std::string& summaries, const std::string& corner, const std::string& run,
                        const std::string& output, const std::vector<double>& unchecked = {});

// Index of the largest value; the first one wins a tie. Empty or NaN throws.
std::size_t worst_of(const std::vector<double>& errors);

// Largest relative error |value - reference| / |reference| over the points whose |reference|
// lies above `lower` and at most `upper`, with their count and the index of the worst one
struct BandError {
  int         points = 0;
  double      error  = 0;
  std::size_t index  = 0;
};

// Lists of unequal length, a value or reference that is not finite, and lower >= upper throw
// TableError. A band without a point returns points = 0.
BandError worst_in_band(const std::vector<double>& reference, const std::vector<double>& value, double lower,
                        double upper);

}  // namespace uftex::table
