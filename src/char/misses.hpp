// ============================================================================
//  misses.hpp  Arcs whose interpolation check misses after refinement
// ============================================================================
#pragma once

#include "regress/pending.hpp"

#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::characterise {

struct MissError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Worst of the centre errors of one arc, each over the arcs bound. No value, or a value that is
// negative or not finite, throws.
double worst_ratio(const std::vector<double>& centre_ratios);

// An arc is written to the library only when its worst centre error lies within the bound
bool arc_written(double worst_ratio);

struct ArcError {
  std::string arc;     // B->Y
  double      ratio = 0;
};

// CELL.arcs: one "ARC RATIO" line for every arc of a cell, # starts a comment
std::string write_arc_errors(const std::vector<ArcError>& arcs);

// A garbled line, a repeated arc or a file without arcs throws, naming `where`
std::vector<ArcError> read_arc_errors(const std::string& text, const std::string& where);
std::vector<ArcError> read_arc_errors_file(const std::string& path);

// Key of a missed arc's row in signoff/pending, arc:uftex__nor2_svt:B->Y:tt_025C_1v80. signoff
// reads a key that starts with the name of one of its configurations as its own, and takes a left
// out arc only under a key without that name, so the key starts with "arc".
std::string pending_key(const std::string& cell, const std::string& arc, const std::string& library_corner);

// Header line that names a missed arc with its error
std::string miss_note(const std::string& cell, const ArcError& arc, const std::string& library_corner);

// Missed arcs of one library without a pending row; empty when every one has its row
struct CellArcs {
  std::string           cell;
  std::vector<ArcError> arcs;
};
std::vector<std::string> unlisted_misses(const std::vector<CellArcs>& cells, const std::string& library_corner,
                                         const std::vector<regress::PendingRow>& pending);

}  // namespace uftex::characterise
