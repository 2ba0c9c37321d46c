// ============================================================================
//  collect.hpp  One figure file from the outputs of every step
// ============================================================================
#pragma once

#include "liberty/derate.hpp"
#include "liberty/model.hpp"
#include "regress/figures.hpp"
#include "solver/gate.hpp"
#include "solver/inversion.hpp"

#include <string>
#include <vector>

namespace uftex::regress {

// ----------------------------------------------------------------------------
//  Cell figures at the comparison points
// ----------------------------------------------------------------------------
// PREFIX{rise,fall}/{delay,slew}@s=S;c=C in ns, read off the arc's tables at every comparison
// slew and load, which must lie on the tables' grid
std::vector<Figure> comparison_figures(const liberty::TimingArc& timing, const std::string& prefix,
                                       const std::string& corner, double temperature, bool extrapolated,
                                       const std::vector<double>& slews, const std::vector<double>& loads);

// ----------------------------------------------------------------------------
//  Steps without figure parts of their own
// ----------------------------------------------------------------------------
// derate/CELL/FIGURE/k_temp in 1/K, one a cell, figure and corner
std::vector<Figure> derate_figures(const std::vector<liberty::DerateRow>& rows);

// inversion/CELL/ARC/EDGE/ENGINE/roots, and root1, root2 ... in V
std::vector<Figure> inversion_figures(const std::vector<solver::ArcInversion>& arcs);

// gate/CELL/SUPPLYV/T=T/ARC/EDGE/SIDE/ENGINE/delay@s=S;c=C and slew@..., in ns; a solver figure
// outside 5% or 2 ps of ngspice is flagged
std::vector<Figure> gate_figures(const std::vector<solver::GateRow>& rows, const std::string& corner);

// ----------------------------------------------------------------------------
//  Collection
// ----------------------------------------------------------------------------
// Every file is told by its first line after the comments: a figure part, derate.csv, an
// inversion result or a gate result (whose corner is the name of its folder). Another header, a
// missing file and a figure that two files hold throw. Every row takes `run`.
std::vector<Figure> collect_figures(const std::vector<std::string>& paths, const std::string& run);

}  // namespace uftex::regress
