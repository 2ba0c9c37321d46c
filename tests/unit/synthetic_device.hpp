// ============================================================================
//  synthetic_device.hpp  Smooth made-up device tables for solver tests
// ============================================================================
#pragma once

#include "config/config.hpp"
#include "table/table.hpp"

#include <cmath>
#include <vector>

namespace uftex::testing {

// Junction curve over Vds - Vbs of the whole grid: a made-up diode with gmin across it, in
// `points` even steps, scaled by `scale`
inline void add_junction(table::DeviceTable& table, double scale = 1, std::size_t points = 41) {
  const double first = table.grid.vds.front() - table.grid.vbs.back();
  const double last  = table.grid.vds.back() - table.grid.vbs.front();
  table.junction.voltage.clear();
  table.junction.current.clear();
  for (std::size_t n = 0; n < points; ++n) {
    const double voltage = first + (last - first) * static_cast<double>(n) / static_cast<double>(points - 1);
    table.junction.voltage.push_back(voltage);
    table.junction.current.push_back(scale * (1e-14 * (1 - std::exp(-voltage / 0.1)) + 1e-12 * voltage));
  }
}

// Fills every quantity of a table whose grid is set, and its junction curve. Each is smooth and nonlinear, and the
// current is zero on the Vds = 0 line.
inline void fill_synthetic(table::DeviceTable& table) {
  const std::size_t size = table.grid.vgs.size() * table.grid.vds.size() * table.grid.vbs.size();
  for (auto& values : table.values) values.assign(size, 0);

  for (std::size_t k = 0; k < table.grid.vbs.size(); ++k)
    for (std::size_t i = 0; i < table.grid.vgs.size(); ++i)
      for (std::size_t j = 0; j < table.grid.vds.size(); ++j) {
        const double vgs = table.grid.vgs[i], vds = table.grid.vds[j], vbs = table.grid.vbs[k];
        const double drive = std::log1p(std::exp((vgs + 0.2 * vbs - 0.4) / 0.08)) * 0.08;
        table.at(table::id, k, i, j) = 2e-4 * (drive * drive + 1e-9) * std::tanh(vds / 0.3) * (1 + 0.05 * vds);
        const double qg = 1e-15 * (0.8 * vgs + 0.3 * std::tanh(vgs - 0.5 * vds) + 0.1 * vbs);
        const double qd = -1e-15 * (0.2 * vgs - 0.25 * vds + 0.05 * vds * vds);
        const double qb = -1e-15 * (0.1 * vgs + 0.3 * vbs * (1 - 0.1 * vbs));
        table.at(table::qg, k, i, j) = qg;
        table.at(table::qd, k, i, j) = qd;
        table.at(table::qb, k, i, j) = qb;
        table.at(table::qs, k, i, j) = -(qg + qd + qb);
      }
  add_junction(table);
}

// Unit devices of the svt cells
inline std::vector<config::Device> unit_devices() {
  return {{"nfet_01v8", "sky130_fd_pr__nfet_01v8", false, 0.65, 0.15, 1.8},
          {"pfet_01v8", "sky130_fd_pr__pfet_01v8", true, 1.00, 0.15, 1.8}};
}

}  // namespace uftex::testing
