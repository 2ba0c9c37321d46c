// ============================================================================
//  diff.hpp  Tolerances, corner pairing and figure diff
// ============================================================================
#pragma once

#include "regress/figures.hpp"

#include <map>
#include <string>
#include <vector>

namespace uftex::regress {

// ----------------------------------------------------------------------------
//  Tolerances
// ----------------------------------------------------------------------------
// A figure moves when |B - A| > max(relative |A|, absolute). The first kind whose pattern
// matches the name holds; * matches within one path segment and ** across segments.
struct Tolerance {
  std::string kind;
  std::string pattern;
  std::string unit;
  double      relative = 0;
  double      absolute = 0;
  std::string measured;   // the spread that sets it, and the runs that gave it
};

bool glob_match(const std::string& pattern, const std::string& name);

// [[kind]] tables with name, pattern, unit, relative, absolute and measured. A missing or unknown
// key, a negative or non-numeric tolerance and a kind named twice throw with the source.
std::vector<Tolerance> parse_tolerances(const std::string& text, const std::string& source);
std::vector<Tolerance> read_tolerances(const std::string& path);

// The kind of a figure; no kind, or a unit other than the kind's, throws naming the figure
const Tolerance& tolerance_for(const std::vector<Tolerance>& tolerances, const Figure& figure);

// Largest change that does not move a figure of value a
double allowed_change(const Tolerance& tolerance, double a);

// ----------------------------------------------------------------------------
//  Corner pairing
// ----------------------------------------------------------------------------
// Corners of A to corners of B. Given pairs come first and must name corners that the runs
// hold; a corner in both runs pairs with itself; one corner left on each side pairs with the
// other. More than one left on both sides throws, and names them.
std::map<std::string, std::string> pair_corners(const std::vector<Figure>& a, const std::vector<Figure>& b,
                                                const std::map<std::string, std::string>& given = {});

// ----------------------------------------------------------------------------
//  Diff
// ----------------------------------------------------------------------------
enum class Change { moved, added, removed, flagged };

struct DiffLine {
  Change      change = Change::moved;
  std::string name;
  std::string kind;
  std::string unit;
  std::string corner_a, corner_b;   // empty on the side that lacks the figure
  std::string value_a, value_b;
  double      delta    = 0;   // B - A, NaN when a value is a token
  double      allowed  = 0;   // largest change that does not move it
  bool        extrapolated = false;
  std::string flagged_in;     // "A", "B" or "A and B" on a flagged line

  // |delta| / allowed, infinite for a token or a zero allowance
  double over() const;
};

struct DiffResult {
  std::map<std::string, std::string> pairs;
  std::size_t                        compared = 0;
  std::vector<DiffLine>              lines;   // moved, added, removed and flagged, by name
};

DiffResult diff_figures(const std::vector<Figure>& a, const std::vector<Figure>& b,
                        const std::vector<Tolerance>& tolerances, const std::map<std::string, std::string>& given = {});

const char* change_name(Change change);

// One line a change: what, name, both corners, both values, the change and the tolerance
std::string diff_text(const DiffResult& result);

// Section of reports/diff.md: the pairing, a count per kind and the largest moves of each kind
std::string diff_markdown(const DiffResult& result, const std::string& title, const std::string& run_a,
                          const std::string& run_b, std::size_t largest);

// ----------------------------------------------------------------------------
//  Measured spread
// ----------------------------------------------------------------------------
// Spread of one kind between two runs that differ only in a solver setting. Figures whose |A| is
// under a tenth of the kind's median |A| set the absolute part, the rest the relative part, so
// that a delay near zero does not set the relative tolerance of every delay.
constexpr double spread_floor = 0.1;   // of the median |A|

struct Spread {
  std::string kind;
  std::size_t count        = 0;
  double      relative     = 0;   // largest |B - A| / |A| over the figures above the floor
  std::string relative_at;
  double      absolute     = 0;   // largest |B - A| over the figures under the floor
  std::string absolute_at;
  double      floor        = 0;   // |A| under which a figure counts to the absolute part
  std::size_t tokens_moved = 0;   // token against number, or two different tokens
};

std::vector<Spread> measure_spread(const std::vector<Figure>& a, const std::vector<Figure>& b,
                                   const std::vector<Tolerance>& kinds,
                                   const std::map<std::string, std::string>& given = {});

}  // namespace uftex::regress
