// ============================================================================
//  collect.cpp  One figure file from the outputs of every step
// ============================================================================
#include "regress/collect.hpp"

#include "liberty/lookup.hpp"
#include "ngspice/deck.hpp"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace uftex::regress {

namespace {

std::string label(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

bool outside_range(double temperature) { return temperature < -40 || temperature > 125; }

// First line that is not a comment
std::string header_of(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw FigureError(path + ": cannot be read");
  for (std::string line; std::getline(file, line);) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty() || line[0] == '#') continue;
    return line;
  }
  throw FigureError(path + ": no header");
}

}  // namespace

// ----------------------------------------------------------------------------
//  Cell figures at the comparison points
// ----------------------------------------------------------------------------
std::vector<Figure> comparison_figures(const liberty::TimingArc& timing, const std::string& prefix,
                                       const std::string& corner, double temperature, bool extrapolated,
                                       const std::vector<double>& slews, const std::vector<double>& loads) {
  const std::pair<const char*, const liberty::Table*> tables[] = {{"rise/delay", &timing.cell_rise},
                                                                  {"rise/slew", &timing.rise_transition},
                                                                  {"fall/delay", &timing.cell_fall},
                                                                  {"fall/slew", &timing.fall_transition}};
  std::vector<Figure> figures;
  for (double slew : slews)
    for (double load : loads) {
      const std::string at = "@s=" + label(slew) + ";c=" + label(load);
      for (const auto& [name, table] : tables) {
        if (slew < table->index_1.front() || slew > table->index_1.back() || load < table->index_2.front() ||
            load > table->index_2.back())
          throw FigureError(prefix + name + at + ": the comparison point lies outside the table");
        figures.push_back(numeric_figure(prefix + name + at, corner, liberty::bilinear(*table, slew, load), "ns",
                                         temperature, extrapolated, ""));
      }
    }
  return figures;
}

// ----------------------------------------------------------------------------
//  Steps without figure parts of their own
// ----------------------------------------------------------------------------
std::vector<Figure> derate_figures(const std::vector<liberty::DerateRow>& rows) {
  std::vector<Figure>   figures;
  std::set<std::string> seen;
  for (const liberty::DerateRow& row : rows) {
    const std::string name = "derate/" + row.cell + "/" + row.figure + "/k_temp";
    if (!seen.insert(name + " @ " + row.corner).second) continue;
    figures.push_back(numeric_figure(name, row.corner, row.k, "1/K", std::nullopt, false, ""));
  }
  return figures;
}

std::vector<Figure> inversion_figures(const std::vector<solver::ArcInversion>& arcs) {
  std::vector<Figure> figures;
  for (const solver::ArcInversion& arc : arcs) {
    const std::string prefix = "inversion/" + arc.cell + "/" + arc.arc + "/" + arc.edge + "/" + arc.engine + "/";
    figures.push_back(numeric_figure(prefix + "roots", arc.corner, static_cast<double>(arc.search.roots.size()), "1",
                                     std::nullopt, false, ""));
    for (std::size_t i = 0; i < arc.search.roots.size(); ++i)
      figures.push_back(numeric_figure(prefix + "root" + std::to_string(i + 1), arc.corner,
                                       arc.search.roots[i].supply, "V", std::nullopt, false, ""));
    if (arc.search.supplies.empty()) throw FigureError("inversion " + arc.name() + ": no scan supply");
    for (std::size_t i : {std::size_t{0}, arc.search.supplies.size() - 1})
      figures.push_back(numeric_figure(prefix + "difference@" + label(arc.search.supplies[i]) + "V", arc.corner,
                                       arc.search.values.at(i) * 1e9, "ns", std::nullopt, false, ""));
  }
  return figures;
}

std::vector<Figure> gate_figures(const std::vector<solver::GateRow>& rows, const std::string& corner) {
  std::vector<Figure> figures;
  for (const solver::GateRow& row : rows) {
    const solver::UnseenPoint& p = row.point;
    const std::string prefix = "gate/" + p.cell + "/" + label(p.supply) + "V/T=" + label(p.temperature) + "/" +
                               row.arc + "/" + (p.output_rises ? "rise" : "fall") + "/" + row.side + "/";
    const std::string at = "@s=" + label(p.slew) + ";c=" + label(p.load);
    const bool        mark = outside_range(p.temperature);
    const std::pair<const char*, double> values[] = {{"solver/delay", row.solver_delay},
                                                     {"ngspice/delay", row.ngspice_delay},
                                                     {"solver/slew", row.solver_transition},
                                                     {"ngspice/slew", row.ngspice_transition}};
    for (const auto& [name, value] : values) {
      figures.push_back(numeric_figure(prefix + name + at, corner, value * 1e9, "ns", p.temperature, mark, ""));
      const bool solver = std::string(name).rfind("solver/", 0) == 0;
      const bool delay  = std::string(name).find("delay") != std::string::npos;
      figures.back().flagged = solver && (delay ? row.delay_share() : row.transition_share()) > 1;
    }
  }
  return figures;
}

// ----------------------------------------------------------------------------
//  Collection
// ----------------------------------------------------------------------------
std::vector<Figure> collect_figures(const std::vector<std::string>& paths, const std::string& run) {
  if (paths.empty()) throw FigureError("figures: no step output given");
  std::vector<Figure>                figures;
  std::map<std::string, std::string> source_of;
  for (const std::string& path : paths) {
    const std::string   header = header_of(path);
    std::vector<Figure> part;
    if (header == figures_header) {
      part = read_figures(path);
    } else if (header == liberty::derate_csv_header()) {
      part = derate_figures(liberty::read_derate_csv(ngspice::read_text(path), path));
    } else if (header.rfind("engine,cell,corner,arc,edge,", 0) == 0) {
      part = inversion_figures(solver::read_inversion_csv(path));
    } else if (header.rfind("cell,input,arc,edge,side,", 0) == 0) {
      part = gate_figures(solver::read_gate_csv(path),
                          std::filesystem::path(path).parent_path().filename().string());
    } else {
      throw FigureError(path + ": no step output has the header '" + header + "'");
    }
    for (Figure& figure : part) {
      auto [found, added] = source_of.emplace(figure.key(), path);
      if (!added) throw FigureError("figure " + figure.key() + " is in " + found->second + " and " + path);
      figure.run = run;
      figures.push_back(figure);
    }
  }
  return figures;
}

}  // namespace uftex::regress
