// ============================================================================
//  diff.cpp  Tolerances, corner pairing and figure diff
// ============================================================================
#include "regress/diff.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <limits>
#include <set>
#include <sstream>

namespace uftex::regress {

namespace {

std::string number(double value, int digits = 6) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
  return buffer;
}

std::string join(const std::set<std::string>& items) {
  std::string text;
  for (const std::string& item : items) text += (text.empty() ? "" : ", ") + item;
  return text;
}

// Size of a change for the order of the report; a token change comes first
double magnitude(const DiffLine& line) {
  return std::isfinite(line.delta) ? std::abs(line.delta) : std::numeric_limits<double>::infinity();
}

std::string relative_text(const DiffLine& line) {
  const double a = std::stod(line.value_a);
  if (a == 0) return "";
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%+.3g%%", 100 * line.delta / std::abs(a));
  return buffer;
}

std::set<std::string> corners_of(const std::vector<Figure>& figures) {
  std::set<std::string> corners;
  for (const Figure& figure : figures) corners.insert(figure.corner);
  return corners;
}

// Both values are numbers and their change stays inside the allowance
bool holds(const Tolerance& tolerance, const Figure& a, const Figure& b) {
  if (!a.number || !b.number) return a.value == b.value;
  return std::abs(*b.number - *a.number) <= allowed_change(tolerance, *a.number);
}

}  // namespace

// ----------------------------------------------------------------------------
//  Tolerances
// ----------------------------------------------------------------------------
bool glob_match(const std::string& pattern, const std::string& name) {
  if (pattern.empty()) return name.empty();
  if (pattern.rfind("**", 0) == 0) {
    for (std::size_t i = 0; i <= name.size(); ++i)
      if (glob_match(pattern.substr(2), name.substr(i))) return true;
    return false;
  }
  if (pattern[0] == '*') {
    for (std::size_t i = 0; i <= name.size(); ++i) {
      if (glob_match(pattern.substr(1), name.substr(i))) return true;
      if (i < name.size() && name[i] == '/') break;
    }
    return false;
  }
  return !name.empty() && pattern[0] == name[0] && glob_match(pattern.substr(1), name.substr(1));
}

std::vector<Tolerance> parse_tolerances(const std::string& text, const std::string& source) {
  toml::table root;
  try {
    root = toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    std::ostringstream message;
    message << source << ":" << error.source().begin.line << ": " << error.description();
    throw FigureError(message.str());
  }
  for (const auto& [key, node] : root)
    if (key.str() != "kind") throw FigureError(source + ": unknown key " + std::string(key.str()));
  const toml::array* kinds = root["kind"].as_array();
  if (!kinds || kinds->empty()) throw FigureError(source + ": no [[kind]] table");

  std::vector<Tolerance> tolerances;
  std::set<std::string>  names;
  for (const toml::node& node : *kinds) {
    const toml::table* table = node.as_table();
    const std::string  where = source + ":" + std::to_string(node.source().begin.line) + ": ";
    if (!table) throw FigureError(where + "kind is not a table");
    static const std::set<std::string> keys{"name", "pattern", "unit", "relative", "absolute", "measured"};
    for (const auto& [key, value] : *table)
      if (!keys.count(std::string(key.str()))) throw FigureError(where + "unknown key " + std::string(key.str()));
    Tolerance tolerance;
    auto text_of = [&](const char* key) {
      auto value = (*table)[key].value<std::string>();
      if (!value || value->empty()) throw FigureError(where + "kind needs a text " + key);
      return *value;
    };
    auto number_of = [&](const char* key) {
      auto value = (*table)[key].value<double>();
      if (!value || !std::isfinite(*value) || *value < 0)
        throw FigureError(where + "kind " + tolerance.kind + " needs a number " + key + " of at least 0");
      return *value;
    };
    tolerance.kind     = text_of("name");
    tolerance.pattern  = text_of("pattern");
    tolerance.unit     = text_of("unit");
    tolerance.measured = text_of("measured");
    tolerance.relative = number_of("relative");
    tolerance.absolute = number_of("absolute");
    if (!names.insert(tolerance.kind).second) throw FigureError(where + "kind " + tolerance.kind + " is named twice");
    tolerances.push_back(tolerance);
  }
  return tolerances;
}

std::vector<Tolerance> read_tolerances(const std::string& path) { return parse_tolerances(read_source(path), path); }

const Tolerance& tolerance_for(const std::vector<Tolerance>& tolerances, const Figure& figure) {
  for (const Tolerance& tolerance : tolerances)
    if (glob_match(tolerance.pattern, figure.name)) {
      if (tolerance.unit != figure.unit)
        throw FigureError("figure " + figure.key() + " is in " + figure.unit + ", its kind " + tolerance.kind +
                          " in " + tolerance.unit);
      return tolerance;
    }
  throw FigureError("figure " + figure.key() + " matches no kind of the tolerances");
}

double allowed_change(const Tolerance& tolerance, double a) {
  return std::max(tolerance.relative * std::abs(a), tolerance.absolute);
}

// ----------------------------------------------------------------------------
//  Corner pairing
// ----------------------------------------------------------------------------
std::map<std::string, std::string> pair_corners(const std::vector<Figure>& a, const std::vector<Figure>& b,
                                                const std::map<std::string, std::string>& given) {
  const std::set<std::string> corners_a = corners_of(a), corners_b = corners_of(b);
  std::map<std::string, std::string> pairs;
  std::set<std::string>              taken_b;
  for (const auto& [from, to] : given) {
    if (!corners_a.count(from)) throw FigureError("corner pair " + from + "=" + to + ": run A has no corner " + from);
    if (!corners_b.count(to)) throw FigureError("corner pair " + from + "=" + to + ": run B has no corner " + to);
    if (!taken_b.insert(to).second) throw FigureError("corner " + to + " of run B is paired twice");
    pairs[from] = to;
  }
  for (const std::string& corner : corners_a)
    if (!pairs.count(corner) && corners_b.count(corner) && !taken_b.count(corner)) {
      pairs[corner] = corner;
      taken_b.insert(corner);
    }

  std::set<std::string> left_a, left_b;
  for (const std::string& corner : corners_a)
    if (!pairs.count(corner)) left_a.insert(corner);
  for (const std::string& corner : corners_b)
    if (!taken_b.count(corner)) left_b.insert(corner);
  if (left_a.size() == 1 && left_b.size() == 1) {
    pairs[*left_a.begin()] = *left_b.begin();
  } else if (!left_a.empty() && !left_b.empty()) {
    throw FigureError("corners " + join(left_a) + " of run A and " + join(left_b) +
                      " of run B cannot be paired alone; name each pair");
  }
  return pairs;
}

// ----------------------------------------------------------------------------
//  Diff
// ----------------------------------------------------------------------------
double DiffLine::over() const {
  if (!std::isfinite(delta) || !(allowed > 0)) return std::numeric_limits<double>::infinity();
  return std::abs(delta) / allowed;
}

const char* change_name(Change change) {
  switch (change) {
    case Change::moved: return "moved";
    case Change::added: return "added";
    case Change::removed: return "removed";
    case Change::flagged: return "flagged";
  }
  return "";
}

DiffResult diff_figures(const std::vector<Figure>& a, const std::vector<Figure>& b,
                        const std::vector<Tolerance>& tolerances, const std::map<std::string, std::string>& given) {
  DiffResult result;
  result.pairs = pair_corners(a, b, given);

  std::map<std::pair<std::string, std::string>, const Figure*> in_b;
  for (const Figure& figure : b) in_b[{figure.name, figure.corner}] = &figure;
  std::set<const Figure*> matched;

  auto line_of = [&](Change change, const Figure* from, const Figure* to) {
    const Figure&    known     = from ? *from : *to;
    const Tolerance& tolerance = tolerance_for(tolerances, known);
    DiffLine line;
    line.change       = change;
    line.name         = known.name;
    line.kind         = tolerance.kind;
    line.unit         = known.unit;
    line.delta        = std::numeric_limits<double>::quiet_NaN();
    line.extrapolated = (from && from->extrapolated) || (to && to->extrapolated);
    if (from) {
      line.corner_a = from->corner;
      line.value_a  = from->value;
    }
    if (to) {
      line.corner_b = to->corner;
      line.value_b  = to->value;
    }
    if (from && to && from->number && to->number) line.delta = *to->number - *from->number;
    line.allowed = from && from->number ? allowed_change(tolerance, *from->number) : tolerance.absolute;
    return line;
  };

  for (const Figure& figure : a) {
    const auto    pair  = result.pairs.find(figure.corner);
    const Figure* other = nullptr;
    if (pair != result.pairs.end()) {
      const auto found = in_b.find({figure.name, pair->second});
      if (found != in_b.end()) other = found->second;
    }
    if (!other) {
      result.lines.push_back(line_of(Change::removed, &figure, nullptr));
      if (figure.flagged) {
        DiffLine line   = line_of(Change::flagged, &figure, nullptr);
        line.flagged_in = "A";
        result.lines.push_back(line);
      }
      continue;
    }
    matched.insert(other);
    ++result.compared;
    if (figure.unit != other->unit)
      throw FigureError("figure " + figure.name + " is in " + figure.unit + " in run A and " + other->unit +
                        " in run B");
    const Tolerance& tolerance = tolerance_for(tolerances, figure);
    if (!holds(tolerance, figure, *other)) result.lines.push_back(line_of(Change::moved, &figure, other));
    if (figure.flagged || other->flagged) {
      DiffLine line   = line_of(Change::flagged, &figure, other);
      line.flagged_in = figure.flagged && other->flagged ? "A and B" : figure.flagged ? "A" : "B";
      result.lines.push_back(line);
    }
  }
  for (const Figure& figure : b) {
    if (matched.count(&figure)) continue;
    result.lines.push_back(line_of(Change::added, nullptr, &figure));
    if (figure.flagged) {
      DiffLine line   = line_of(Change::flagged, nullptr, &figure);
      line.flagged_in = "B";
      result.lines.push_back(line);
    }
  }

  std::stable_sort(result.lines.begin(), result.lines.end(), [](const DiffLine& x, const DiffLine& y) {
    return x.name != y.name ? x.name < y.name : x.change < y.change;
  });
  return result;
}

std::string diff_text(const DiffResult& result) {
  std::ostringstream text;
  for (const DiffLine& line : result.lines) {
    text << change_name(line.change) << " " << line.name << " [" << (line.corner_a.empty() ? "-" : line.corner_a)
         << " -> " << (line.corner_b.empty() ? "-" : line.corner_b) << "] "
         << (line.value_a.empty() ? "-" : line.value_a) << " -> " << (line.value_b.empty() ? "-" : line.value_b) << " "
         << line.unit;
    if (line.change == Change::moved) {
      text << ", change " << (std::isfinite(line.delta) ? number(line.delta, 4) : std::string("not a number"));
      text << ", tolerance " << number(line.allowed, 3) << " " << line.unit << " (" << line.kind << ")";
    }
    if (line.change == Change::flagged) text << ", check failed in run " << line.flagged_in;
    if (line.extrapolated) text << ", extrapolated";
    text << "\n";
  }
  return text.str();
}

std::string diff_markdown(const DiffResult& result, const std::string& title, const std::string& run_a,
                          const std::string& run_b, std::size_t largest) {
  std::ostringstream text;
  text << "## " << title << "\n\n";
  text << "Run A is " << run_a << ". Run B is " << run_b << ". The corners are paired as ";
  std::string pairs;
  for (const auto& [from, to] : result.pairs) pairs += (pairs.empty() ? "" : ", ") + from + " with " + to;
  text << (pairs.empty() ? "none" : pairs) << ". " << result.compared << " figures are in both runs.\n\n";

  std::map<std::string, std::array<std::size_t, 4>> counts;
  for (const DiffLine& line : result.lines) ++counts[line.kind][static_cast<std::size_t>(line.change)];
  if (counts.empty()) {
    text << "No figure moved beyond its tolerance, and none was added, removed or flagged.\n\n";
    return text.str();
  }
  text << "The count of changes of each figure kind is given in the following table.\n\n";
  text << "| Kind | Moved | Added | Removed | Flagged |\n|---|---|---|---|---|\n";
  for (const auto& [kind, count] : counts)
    text << "| " << kind << " | " << count[0] << " | " << count[1] << " | " << count[2] << " | " << count[3] << " |\n";

  std::vector<const DiffLine*> moved;
  for (const DiffLine& line : result.lines)
    if (line.change == Change::moved || line.change == Change::flagged) moved.push_back(&line);
  if (!moved.empty()) {
    std::stable_sort(moved.begin(), moved.end(), [](const DiffLine* x, const DiffLine* y) {
      if (x->kind != y->kind) return x->kind < y->kind;
      if ((x->change == Change::flagged) != (y->change == Change::flagged)) return x->change == Change::flagged;
      return magnitude(*x) > magnitude(*y);
    });
    text << "\nThe flagged figures and the largest moves of each kind (at most " << largest
         << " a kind, by the size of the change) are listed in the following table.\n\n";
    text << "| Figure | Corners | A | B | Change | Relative | Tolerance | Mark |\n|---|---|---|---|---|---|---|---|\n";
    std::map<std::string, std::size_t> shown;
    for (const DiffLine* line : moved) {
      if (line->change == Change::moved && shown[line->kind]++ >= largest) continue;
      const std::string unit = line->unit == "1" ? "" : " " + line->unit;
      text << "| " << line->name << " | " << line->corner_a << " to " << line->corner_b << " | " << line->value_a
           << unit << " | " << line->value_b << unit << " | ";
      if (line->change == Change::flagged)
        text << "check failed in run " << line->flagged_in << " | ";
      else if (!std::isfinite(line->delta))
        text << "not a number | | ";
      else
        text << number(line->delta, 4) << " | " << relative_text(*line) << " | ";
      text << number(line->allowed, 3) << " | " << (line->extrapolated ? "extrapolated" : "") << " |\n";
    }
  }
  text << "\n";
  return text.str();
}

// ----------------------------------------------------------------------------
//  Measured spread
// ----------------------------------------------------------------------------
std::vector<Spread> measure_spread(const std::vector<Figure>& a, const std::vector<Figure>& b,
                                   const std::vector<Tolerance>& kinds, const std::map<std::string, std::string>& given) {
  const std::map<std::string, std::string> pairs = pair_corners(a, b, given);
  std::map<std::pair<std::string, std::string>, const Figure*> in_b;
  for (const Figure& figure : b) in_b[{figure.name, figure.corner}] = &figure;

  std::map<std::string, std::vector<std::pair<const Figure*, const Figure*>>> by_kind;
  for (const Figure& figure : a) {
    const auto pair = pairs.find(figure.corner);
    if (pair == pairs.end()) continue;
    const auto found = in_b.find({figure.name, pair->second});
    if (found == in_b.end()) continue;
    by_kind[tolerance_for(kinds, figure).kind].emplace_back(&figure, found->second);
  }

  std::vector<Spread> spreads;
  for (const Tolerance& kind : kinds) {
    Spread spread;
    spread.kind = kind.kind;
    const auto found = by_kind.find(kind.kind);
    if (found != by_kind.end()) {
      std::vector<double> sizes;
      for (const auto& [from, to] : found->second)
        if (from->number) sizes.push_back(std::abs(*from->number));
      if (!sizes.empty()) {
        std::nth_element(sizes.begin(), sizes.begin() + sizes.size() / 2, sizes.end());
        spread.floor = spread_floor * sizes[sizes.size() / 2];
      }
      for (const auto& [from, to] : found->second) {
        ++spread.count;
        if (!from->number || !to->number) {
          if (from->value != to->value) ++spread.tokens_moved;
          continue;
        }
        const double change = std::abs(*to->number - *from->number);
        const double size   = std::abs(*from->number);
        if (size >= spread.floor && size > 0) {
          if (change / size > spread.relative) {
            spread.relative    = change / size;
            spread.relative_at = from->key();
          }
        } else if (change > spread.absolute) {
          spread.absolute    = change;
          spread.absolute_at = from->key();
        }
      }
    }
    spreads.push_back(spread);
  }
  return spreads;
}

}  // namespace uftex::regress
