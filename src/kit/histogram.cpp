// ============================================================================
//  histogram.cpp  Error histograms, median and percentiles
// ============================================================================
#include "kit/histogram.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace uftex::kit {

namespace {

constexpr double edge_snap = 1e-9;   // of a bin width
constexpr long   max_bins  = 10000;

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

void check_values(const std::vector<double>& values, const char* what) {
  if (values.empty()) throw HistogramError(std::string(what) + ": no values");
  for (std::size_t k = 0; k < values.size(); ++k)
    if (!std::isfinite(values[k]))
      throw HistogramError(std::string(what) + ": value " + std::to_string(k) + " is " + number(values[k]));
}

std::string quoted(const std::string& text, const char* what) {
  if (text.find('\n') != std::string::npos) throw HistogramError(std::string("plot ") + what + " holds a line break");
  std::string result = "\"";
  for (char c : text) {
    if (c == '"' || c == '\\') result += '\\';
    result += c;
  }
  return result + "\"";
}

}  // namespace

double Histogram::lower(std::size_t bin) const { return static_cast<double>(first + static_cast<long>(bin)) * width; }

double Histogram::upper(std::size_t bin) const { return lower(bin + 1); }

std::size_t Histogram::total() const {
  std::size_t sum = 0;
  for (std::size_t count : counts) sum += count;
  return sum;
}

long bin_index(double value, double width) {
  if (!(width > 0) || !std::isfinite(width)) throw HistogramError("bin width " + number(width) + " is not positive");
  if (!std::isfinite(value)) throw HistogramError("value " + number(value) + " cannot be binned");

  // 0.15 / 0.05 is 2.9999999999999996 in double, so quotients this close to an edge are snapped
  // onto it to keep decimal edges on their documented side
  const double quotient = value / width;
  if (std::abs(quotient) > 1e15) throw HistogramError("value " + number(value) + " is too far from zero for width " + number(width));
  const double nearest = std::nearbyint(quotient);
  if (std::abs(quotient - nearest) <= edge_snap) return static_cast<long>(nearest);
  return static_cast<long>(std::floor(quotient));
}

Histogram bin_values(const std::vector<double>& values, double width) {
  check_values(values, "histogram");
  Histogram histogram;
  histogram.width = width;

  std::vector<long> indices;
  for (double value : values) indices.push_back(bin_index(value, width));
  const auto [least, greatest] = std::minmax_element(indices.begin(), indices.end());
  if (*greatest - *least >= max_bins)
    throw HistogramError("histogram: " + std::to_string(*greatest - *least + 1) + " bins of width " + number(width) +
                         ", the limit is " + std::to_string(max_bins));

  histogram.first = *least;
  histogram.counts.assign(static_cast<std::size_t>(*greatest - *least + 1), 0);
  for (long index : indices) ++histogram.counts[static_cast<std::size_t>(index - histogram.first)];
  return histogram;
}

double percentile(const std::vector<double>& values, double percent) {
  check_values(values, "percentile");
  if (!(percent >= 0 && percent <= 100)) throw HistogramError("percentile " + number(percent) + " is outside 0 to 100");

  std::vector<double> sorted = values;
  std::sort(sorted.begin(), sorted.end());
  const double      rank  = percent / 100 * static_cast<double>(sorted.size() - 1);
  const std::size_t below = static_cast<std::size_t>(std::floor(rank));
  if (below + 1 >= sorted.size()) return sorted.back();
  const double fraction = rank - static_cast<double>(below);
  return sorted[below] + fraction * (sorted[below + 1] - sorted[below]);
}

double median(const std::vector<double>& values) { return percentile(values, 50); }

std::size_t largest_magnitude(const std::vector<double>& values) {
  check_values(values, "largest magnitude");
  std::size_t largest = 0;
  for (std::size_t k = 1; k < values.size(); ++k)
    if (std::abs(values[k]) > std::abs(values[largest])) largest = k;
  return largest;
}

// ----------------------------------------------------------------------------
//  gnuplot
// ----------------------------------------------------------------------------
std::string histogram_script(const Histogram& histogram, const PlotLabels& labels) {
  if (histogram.counts.empty() || !(histogram.width > 0)) throw HistogramError("plot: empty histogram");
  if (labels.png_path.empty()) throw HistogramError("plot: no PNG path");
  if (labels.png_path.find_first_of("'\n") != std::string::npos)
    throw HistogramError("plot: PNG path " + labels.png_path + " holds a quote or a line break");

  const std::size_t bins = histogram.counts.size();
  std::ostringstream script;
  script << "# " << labels.title << "\n";
  // noenhanced keeps the underscores of cell and corner names from turning into subscripts
  script << "set terminal pngcairo noenhanced size 800,480\n";
  script << "set output '" << labels.png_path << "'\n";
  script << "set title " << quoted(labels.title, "title") << "\n";
  script << "set xlabel " << quoted(labels.x_label, "label") << "\n";
  script << "set ylabel \"Points\"\n";
  script << "set style fill solid 0.5 border -1\n";
  script << "set boxwidth " << number(histogram.width) << " absolute\n";
  script << "set xrange [" << number(histogram.lower(0)) << ":" << number(histogram.upper(bins - 1)) << "]\n";
  script << "set yrange [0:*]\n";
  script << "unset key\n";
  script << "$bins << EOD\n";
  for (std::size_t bin = 0; bin < bins; ++bin)
    script << number((histogram.lower(bin) + histogram.upper(bin)) / 2) << " " << histogram.counts[bin] << "\n";
  script << "EOD\n";
  script << "plot $bins using 1:2 with boxes\n";
  return script.str();
}

void write_histogram_script(const Histogram& histogram, const PlotLabels& labels, const std::string& path) {
  const std::string text = histogram_script(histogram, labels);
  std::ofstream     file(path);
  if (!file) throw HistogramError(path + ": cannot be written");
  file << text;
  file.close();
  if (!file) throw HistogramError(path + ": write failed");
}

}  // namespace uftex::kit
