// ============================================================================
//  playback.hpp  Current table played back through XSPICE table3D
// ============================================================================
#pragma once

#include "table/table.hpp"

#include <string>
#include <vector>

namespace uftex::table {

// ----------------------------------------------------------------------------
//  Table file
// ----------------------------------------------------------------------------
// Id of one table in the text format that the table3D code model reads: x is Vds, y is Vgs and
// z is Vbs, so the rows follow the [vbs][vgs][vds] storage order. Every axis needs at least two
// points, because the code model divides by the first and last spacing and its derivative
// stencil needs two points on each axis. A shorter axis, a wrong value count or a value that is
// not finite throws TableError.
void write_table3d(const DeviceTable& table, const std::string& path);

// ----------------------------------------------------------------------------
//  Playback deck
// ----------------------------------------------------------------------------
// The transistor and the table3D element on the same terminals. Voltage followers Ed, Eg and Eb
// copy the bias nodes bd, bg and bb to the terminals. In a p-channel deck they run from node 0
// to the terminal, and the table element reads negated inputs and negates its output, so the
// bias nodes and both currents are in the device's own polarity. as and ps equal ad and pd.
std::string playback_deck(const std::string& table3d_path, const std::string& models_file,
                          const std::string& corner, const std::string& model, bool p_channel, double w,
                          double l, double ad, double pd);

// ----------------------------------------------------------------------------
//  Playback run
// ----------------------------------------------------------------------------
struct PlaybackPoint {
  double vgs, vds, vbs;   // V, own polarity
};

struct PlaybackResult {
  double transistor;   // A, drain current in the device's own polarity
  double table;        // A
};

// Source Vindex and the pwl sources of the bias nodes, which hold point n at index n
std::string bias_sources(const std::vector<PlaybackPoint>& points);

// Largest difference between a bias node and its point that a run accepts
constexpr double playback_bias_tolerance = 1e-9;   // V

// All points in one DC sweep of the index, in one session. The table file named by the deck is
// checked before ngspice sees it, and its digest joins the cache key. A missing or garbled
// file and a point outside the table's grid throw TableError. A failed analysis, a missing
// vector and a bias node off its point throw SimulationError. The temperature is set as the
// tables were swept: through temp, or through tnom alone in a tnom run.
std::vector<PlaybackResult> run_playback(const std::string& deck, const std::vector<PlaybackPoint>& points,
                                         double temperature, const std::string& label,
                                         const std::string& cache_dir, bool through_tnom = false);

}  // namespace uftex::table
