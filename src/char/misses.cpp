// ============================================================================
//  misses.cpp  Missed arcs: decision, record and pending rows
// ============================================================================
#include "char/misses.hpp"

#include "char/bench.hpp"
#include "ngspice/deck.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace uftex::characterise {

// ----------------------------------------------------------------------------
//  Decision
// ----------------------------------------------------------------------------
double worst_ratio(const std::vector<double>& centre_ratios) {
  if (centre_ratios.empty()) throw MissError("interpolation check: an arc without centre points");
  double worst = 0;
  for (double ratio : centre_ratios) {
    if (!std::isfinite(ratio) || ratio < 0)
      throw MissError("interpolation check: centre error " + format_number(ratio) + " of the bound is not a measure");
    worst = std::max(worst, ratio);
  }
  return worst;
}

bool arc_written(double worst_ratio) { return worst_ratio <= 1.0; }

// ----------------------------------------------------------------------------
//  Record per cell
// ----------------------------------------------------------------------------
std::string write_arc_errors(const std::vector<ArcError>& arcs) {
  std::ostringstream text;
  text << "# arc, worst centre interpolation error over the arcs bound after refinement\n";
  for (const ArcError& arc : arcs) text << arc.arc << " " << format_number(arc.ratio) << "\n";
  return text.str();
}

std::vector<ArcError> read_arc_errors(const std::string& text, const std::string& where) {
  std::vector<ArcError> arcs;
  std::istringstream    lines(text);
  int                   number = 0;
  for (std::string line; std::getline(lines, line);) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    ArcError           arc;
    std::string        value, extra;
    std::size_t        used = 0;
    bool               parsed = static_cast<bool>(words >> arc.arc >> value) && !(words >> extra) &&
                  arc.arc.find("->") != std::string::npos;
    if (parsed) {
      try {
        arc.ratio = std::stod(value, &used);
      } catch (const std::exception&) {
        parsed = false;
      }
    }
    if (!parsed || used != value.size() || !std::isfinite(arc.ratio) || arc.ratio < 0)
      throw MissError(where + ":" + std::to_string(number) + ": unparsed line");
    for (const ArcError& seen : arcs)
      if (seen.arc == arc.arc) throw MissError(where + ":" + std::to_string(number) + ": " + arc.arc + " is given twice");
    arcs.push_back(arc);
  }
  if (arcs.empty()) throw MissError(where + ": no arc");
  return arcs;
}

std::vector<ArcError> read_arc_errors_file(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw MissError("cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return read_arc_errors(text.str(), path);
}

// ----------------------------------------------------------------------------
//  Pending rows
// ----------------------------------------------------------------------------
std::string pending_key(const std::string& cell, const std::string& arc, const std::string& library_corner) {
  return "arc:" + cell + ":" + arc + ":" + library_corner;
}

std::string miss_note(const std::string& cell, const ArcError& arc, const std::string& library_corner) {
  return cell + " " + arc.arc + " is left out: its centres miss by " + format_number(arc.ratio) +
         " times the arcs bound after refinement (" + pending_key(cell, arc.arc, library_corner) + ").";
}

std::vector<std::string> unlisted_misses(const std::vector<CellArcs>& cells, const std::string& library_corner,
                                         const std::vector<regress::PendingRow>& pending) {
  std::vector<std::string> unlisted;
  for (const CellArcs& cell : cells)
    for (const ArcError& arc : cell.arcs) {
      if (arc_written(arc.ratio)) continue;
      const std::string key = pending_key(cell.cell, arc.arc, library_corner);
      const bool listed = std::any_of(pending.begin(), pending.end(), [&](const regress::PendingRow& row) {
        return row.key == key;
      });
      if (!listed)
        unlisted.push_back(key + " (centres miss by " + format_number(arc.ratio) + " times the arcs bound)");
    }
  return unlisted;
}

}  // namespace uftex::characterise
