// ============================================================================
//  report.hpp  Kit-cell error statistics, histograms and reports/kit.md
// ============================================================================
#pragma once

#include <cstddef>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::kit {

struct ReportError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class Quantity { delay, slew };

const char* quantity_name(Quantity quantity);

// cell_rise and cell_fall are delays, rise_transition and fall_transition slews; any other table
// throws
Quantity quantity_of_table(const std::string& table);

// ----------------------------------------------------------------------------
//  Inputs from the signoff run
// ----------------------------------------------------------------------------
// One row of models/reference.CORNER.csv
struct ReferencePoint {
  std::string cell;
  std::string arc;
  std::string table;
  std::string index;
  Quantity    quantity = Quantity::delay;
  double      own_ps   = 0;
  double      kit_ps   = 0;
  std::size_t line     = 0;
};

// One delay or slew item of the arcs check. ngspice_ps holds the least and the greatest value over
// the side states that signoff ran.
struct ArcsPoint {
  std::string name;
  std::string cell;
  std::string corner;
  Quantity    quantity         = Quantity::delay;
  double      table_ps         = 0;
  double      ngspice_least    = 0;
  double      ngspice_greatest = 0;
  std::size_t line             = 0;
};

struct SignoffReport {
  std::string                        path;
  std::string                        name;
  std::string                        version;
  std::string                        verdict;
  std::map<std::string, std::string> inputs;    // file and its sha256
  std::map<std::string, double>      figures;
  std::vector<ArcsPoint>             arcs;
};

// Every failure names the file and line. A csv with no data rows fails.
std::vector<ReferencePoint> read_reference(const std::string& path);
SignoffReport               read_signoff_report(const std::string& path);

// ----------------------------------------------------------------------------
//  Errors and their statistics
// ----------------------------------------------------------------------------
// (own - kit) / |kit|, the definition whose median over a corner's rows gives signoff's
// kit_median_error figure. A kit value of zero throws.
double kit_error(double own_ps, double kit_ps);

// (table - slowest side state) / slowest side state
double arcs_error(double table_ps, double ngspice_greatest_ps);

// Median and percentile of the magnitudes; worst is the index of the largest magnitude, the first
// of equal ones
struct ErrorStatistics {
  std::size_t count         = 0;
  double      median        = 0;
  double      signed_median = 0;
  double      percentile_90 = 0;
  std::size_t worst         = 0;
  double      worst_error   = 0;
};

ErrorStatistics error_statistics(const std::vector<double>& errors);

// ----------------------------------------------------------------------------
//  Report
// ----------------------------------------------------------------------------
struct CornerData {
  std::string                 name;
  std::string                 reference_path;
  std::vector<ReferencePoint> reference;
  std::vector<ArcsPoint>      arcs;
  double                      signoff_median = 0;    // kit_median_error figure, in percent
  std::string                 signoff_figure;
};

struct KitReportData {
  std::string             signoff_dir;
  SignoffReport           signoff;
  std::vector<CornerData> corners;
};

// Reads models/reference.CORNER.csv and report.json of the signoff folder for each corner. A
// corner that is not a kit-cell corner, or has no reference row or no arcs item, throws, as does
// an arcs item of a corner that is not given.
KitReportData read_kit_run(const std::string& signoff_dir, const std::vector<std::string>& corners);

// Histogram files under reports/kit/, relative to the reports folder
std::string histogram_stem(const std::string& corner, const std::string& cell, const std::string& kind,
                           Quantity quantity);

std::string kit_report(const KitReportData& data, const std::string& run);

// Writes reports/kit.md and a gnuplot script per histogram under reports/kit/, runs gnuplot on
// each and fails unless every PNG is written. Returns a summary of each corner for the log.
std::string write_kit_report(const KitReportData& data, const std::string& reports_dir, const std::string& run);

}  // namespace uftex::kit
