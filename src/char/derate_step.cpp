// ============================================================================
//  derate_step.cpp  Temperature derate of every characterised cell
// ============================================================================
#include "char/derate_step.hpp"

#include "char/bench.hpp"
#include "ngspice/deck.hpp"
#include "report/format.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

namespace uftex::characterise {

using report::fixed;
using report::signed_fixed;

namespace {

bool outside_qualified(double temperature) { return temperature < -40 || temperature > 125; }

std::string read_file(const std::string& path, const std::string& cell) {
  std::ifstream file(path);
  if (!file) throw liberty::DerateError("derate: " + cell + ": no reference values " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

}  // namespace

// ----------------------------------------------------------------------------
//  Temperatures
// ----------------------------------------------------------------------------
std::vector<double> library_temperatures(const config::Config& config) {
  std::vector<double> temperatures = config.qualified;
  if (config.probe_libraries) temperatures.insert(temperatures.end(), config.probe.begin(), config.probe.end());
  return temperatures;
}

// ----------------------------------------------------------------------------
//  Fit of every cell
// ----------------------------------------------------------------------------
std::vector<liberty::DerateRow> derate_rows(const config::Config& config, const std::string& build,
                                            const std::string& run) {
  if (std::count(config.qualified.begin(), config.qualified.end(), derate_nominal) == 0)
    throw liberty::DerateError("derate: the qualified temperatures do not hold 25 C");
  const std::vector<double> temperatures = library_temperatures(config);
  const auto&               names        = liberty::derate_figure_names();

  std::vector<liberty::DerateRow> rows;
  for (const std::string& corner : config.corners) {
    for (const config::Family& family : config.families) {
      for (const std::string& cell : family.cells) {
        std::map<double, std::vector<liberty::ReferenceArc>> arcs;
        for (double temperature : temperatures) {
          const std::string name = config::corner_name(corner, temperature, config.supply_nominal);
          const std::string path = build + "/char/" + name + "/" + cell + ".reference";
          arcs[temperature]      = liberty::read_reference(read_file(path, cell), path);
        }

        const std::vector<liberty::ReferenceArc>& nominal = arcs.at(derate_nominal);
        for (std::size_t figure = 0; figure < liberty::derate_figures; ++figure) {
          const std::string arc = nominal[liberty::slowest_arc(nominal, figure)].arc();
          std::vector<liberty::DeratePoint> points;
          for (double temperature : temperatures) {
            const auto& at    = arcs.at(temperature);
            const auto  found = std::find_if(at.begin(), at.end(), [&](const auto& a) { return a.arc() == arc; });
            if (found == at.end())
              throw liberty::DerateError("derate: " + cell + ": no arc " + arc + " at " + format_number(temperature) +
                                         " C");
            liberty::DeratePoint point;
            point.temperature  = temperature;
            point.value        = found->values[figure];
            point.extrapolated = outside_qualified(temperature);
            points.push_back(point);
          }

          const liberty::DerateFit fit = liberty::fit_derate(cell, names[figure], arc, points, derate_nominal);
          for (const liberty::DeratePoint& point : fit.points)
            rows.push_back({corner, family.name, cell, names[figure], arc, point.temperature, point.value,
                            point.ratio, point.fitted, point.residual, fit.k, point.extrapolated, run});
        }
      }
    }
  }
  return rows;
}

// ----------------------------------------------------------------------------
//  Report
// ----------------------------------------------------------------------------
std::string derate_report(const config::Config& config, const std::vector<liberty::DerateRow>& rows,
                          const std::string& sta_section, const std::string& run) {
  std::ostringstream out;
  out << "# Temperature derate\n\n";
  out << "Written by uftex from run " << run << ". The factor k of each cell and table kind is fitted by least "
      << "squares to value(T) / value(25 C) = 1 + k (T - 25 C) over the qualified temperatures, at the reference "
      << "condition (input transition " << format_number(config.reference_slew) << " ns, load "
      << format_number(config.reference_load) << " pF), on the arc that is slowest at 25 C. Each library carries "
      << "the same line about its own nom_temperature T0 as k / (1 + k (T0 - 25 C)). A row at a probe temperature "
      << "is marked extrapolated and does not enter the fit.\n\n";

  // Largest residual of each fit
  struct Summary {
    liberty::DerateRow first;
    double             worst = -1;
    double             at    = 0;
  };
  std::vector<std::string>       order;
  std::map<std::string, Summary> summaries;
  for (const liberty::DerateRow& row : rows) {
    const std::string key = row.corner + "/" + row.cell + "/" + row.figure;
    if (!summaries.count(key)) {
      order.push_back(key);
      summaries[key].first = row;
    }
    if (!row.extrapolated && std::abs(row.residual) > summaries[key].worst) {
      summaries[key].worst = std::abs(row.residual);
      summaries[key].at    = row.temperature;
    }
  }

  out << "## 1. Factors\n\n";
  out << "The factor of every cell and table kind and the largest residual of its line over the qualified "
      << "temperatures are given in the following table. A large residual is the error of a linear derate at that "
      << "temperature, and the cell is kept.\n\n";
  out << "| Corner | Cell | Table | Arc | k_temp (1/C) | Largest residual (%) | At (C) |\n";
  out << "|---|---|---|---|---|---|---|\n";
  for (const std::string& key : order) {
    const Summary& summary = summaries.at(key);
    out << "| " << summary.first.corner << " | " << summary.first.cell << " | " << summary.first.figure << " | "
        << summary.first.arc << " | " << signed_fixed(summary.first.k, 7) << " | " << fixed(100 * summary.worst, 2)
        << " | " << format_number(summary.at) << " |\n";
  }

  out << "\n## 2. Measured ratios\n\n";
  out << "The value at the reference condition, its ratio to the value at 25 C, the fitted ratio and the residual "
      << "are given at every temperature in the following table.\n\n";
  out << "| Corner | Cell | Table | T (C) | Value (ns) | Ratio | Fitted | Residual (%) | Mark |\n";
  out << "|---|---|---|---|---|---|---|---|---|\n";
  for (const liberty::DerateRow& row : rows)
    out << "| " << row.corner << " | " << row.cell << " | " << row.figure << " | " << format_number(row.temperature)
        << " | " << fixed(row.value, 5) << " | " << fixed(row.ratio, 4) << " | " << fixed(row.fitted, 4) << " | "
        << signed_fixed(100 * row.residual, 2) << " | " << (row.extrapolated ? "extrapolated" : "-") << " |\n";

  out << "\n## 3. OpenSTA against the characterised libraries\n\n" << sta_section;
  return out.str();
}

void run_derate(const config::Config& config, const std::string& build, const std::string& output,
                const std::string& run) {
  ngspice::write_text(output, liberty::write_derate_csv(derate_rows(config, build, run)));
}

std::string sta_section(const std::vector<liberty::DerateComparison>& rows) {
  if (rows.empty()) throw liberty::DerateError("derate report: the OpenSTA comparison has no rows");
  std::ostringstream out;
  out << "OpenSTA read the 25 C library of each corner, selected the operating_conditions of each other qualified "
      << "temperature with set_operating_conditions and reported the arc of each fit at the reference condition. "
      << "The same arc was reported from the library characterised at that temperature. The difference is the "
      << "error of the linear derate at that point, a reported figure and not a gate. Every derated value was "
      << "also checked against value(25 C) (1 + k (T - 25 C)) with the factor read from the library, within "
      << "0.1%.\n\n";

  std::map<std::string, const liberty::DerateComparison*> largest;
  for (const auto& row : rows) {
    const double share = std::abs(row.derated / row.characterised - 1);
    auto&        worst = largest[row.family];
    if (!worst || share > std::abs(worst->derated / worst->characterised - 1)) worst = &row;
  }
  out << "The largest difference of each family is given in the following table.\n\n";
  out << "| Family | Cell | Table | T (C) | Difference (ps) | Difference (%) |\n|---|---|---|---|---|---|\n";
  for (const auto& [family, row] : largest)
    out << "| " << family << " | " << row->cell << " | " << row->figure << " | " << format_number(row->temperature)
        << " | " << signed_fixed(1e3 * (row->derated - row->characterised), 2) << " | "
        << signed_fixed(100 * (row->derated / row->characterised - 1), 2) << " |\n";

  out << "\nEvery cell, table kind and temperature is given in the following table.\n\n";
  out << "| Corner | Cell | Table | Arc | T (C) | Derated (ns) | Characterised (ns) | Difference (ps) | Difference (%) "
         "| Mark |\n|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& row : rows)
    out << "| " << row.corner << " | " << row.cell << " | " << row.figure << " | " << row.arc << " | "
        << format_number(row.temperature) << " | " << fixed(row.derated, 5) << " | " << fixed(row.characterised, 5)
        << " | " << signed_fixed(1e3 * (row.derated - row.characterised), 2) << " | "
        << signed_fixed(100 * (row.derated / row.characterised - 1), 2) << " | "
        << (row.extrapolated ? "extrapolated" : "-") << " |\n";
  return out.str();
}

void run_derate_report(const config::Config& config, const std::string& derate_csv, const std::string& sta_csv,
                       const std::string& output) {
  const auto rows = liberty::read_derate_csv(ngspice::read_text(derate_csv), derate_csv);
  const auto sta  = liberty::read_comparison_csv(ngspice::read_text(sta_csv), sta_csv);
  ngspice::write_text(output, derate_report(config, rows, sta_section(sta), rows.front().run));
}

}  // namespace uftex::characterise
