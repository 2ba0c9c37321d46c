// ============================================================================
//  histogram.hpp  Error histograms, median and percentiles
// ============================================================================
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::kit {

struct HistogramError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Bins of one width from the bin of the least value to the bin of the greatest
struct Histogram {
  double                   width = 0;
  long                     first = 0;   // the first bin's lower edge is first * width
  std::vector<std::size_t> counts;

  double      lower(std::size_t bin) const;
  double      upper(std::size_t bin) const;
  std::size_t total() const;
};

// Bin k holds k * width <= value < (k + 1) * width, so a value on an edge falls in the bin above
// the edge. A value within 1e-9 of a bin width from an edge counts as on it.
long      bin_index(double value, double width);
Histogram bin_values(const std::vector<double>& values, double width);

// Linear interpolation between closest ranks: the sorted values x[0..n-1] are placed at
// percentiles 100 * i / (n - 1), so the 0th is the least value, the 100th the greatest.
double percentile(const std::vector<double>& values, double percent);
double median(const std::vector<double>& values);

// Index of the value farthest from zero, the first of equal magnitudes
std::size_t largest_magnitude(const std::vector<double>& values);

// ----------------------------------------------------------------------------
//  gnuplot
// ----------------------------------------------------------------------------
struct PlotLabels {
  std::string title;
  std::string x_label;
  std::string png_path;
};

std::string histogram_script(const Histogram& histogram, const PlotLabels& labels);
void        write_histogram_script(const Histogram& histogram, const PlotLabels& labels, const std::string& path);

}  // namespace uftex::kit
