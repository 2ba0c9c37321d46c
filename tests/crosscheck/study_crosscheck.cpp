// ============================================================================
//  study_crosscheck.cpp  Study rows on the tables of the sample
// ============================================================================
#include "common.hpp"

#include "config/config.hpp"
#include "liberty/header.hpp"
#include "solver/cell.hpp"
#include "solver/study.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <string>
#include <vector>

namespace {

using namespace uftex_crosscheck;
namespace solver = uftex::solver;

// The sample holds tables at 25 C and 37.5 C and runs no study of its own, so the rows of
// every cell are taken at 25 C and the two end supplies of the study
constexpr double temperature = 25;

}  // namespace

TEST(StudyCrosscheck, EveryCellAtBothEndSuppliesMatchesItsOwnEdges) {
  const std::string             build  = build_dir();
  const uftex::config::Config   config = uftex::config::load(build + "/config.resolved.toml");
  const uftex::liberty::KitHeader header = uftex::liberty::read_corner_header(config.pdk_root, "tt");
  const solver::DeviceTables    tables =
      solver::load_tables(config, build + "/tables", "tt", {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"}, temperature);
  const std::vector<double> supplies{config.study_supplies.front(), config.study_supplies.back()};
  const solver::Point reference{config.reference_slew * header.time_scale(),
                                config.reference_load * header.capacitance_scale(), 0, temperature};

  for (const uftex::config::Family& family : config.families) {
    for (const std::string& name : family.cells) {
      const solver::CellSolver cell(solver::read_cell(config.cell_dir + "/" + name + ".sp", name, config.devices),
                                    tables, solver::thresholds_of(header));
      std::vector<solver::StudyRow> rows;
      ASSERT_NO_THROW(rows = solver::study_cell(cell, "tt", supplies, reference, false)) << name;

      // An inverter has one arc, a two-input gate two, each with one sensitising side state
      const std::size_t arcs = cell.netlist().inputs.size();
      ASSERT_EQ(rows.size(), supplies.size() * arcs * 2 * 2) << name;
      for (std::size_t k = 0; k < rows.size(); k += 2) {
        const solver::StudyRow& state   = rows[k];
        const solver::StudyRow& slowest = rows[k + 1];
        EXPECT_NE(state.state, solver::slowest_state) << name;
        EXPECT_EQ(slowest.state, solver::slowest_state) << name;
        EXPECT_EQ(slowest.delay, state.delay) << name;
        EXPECT_EQ(slowest.slew, state.slew) << name;
        EXPECT_GT(slowest.delay, 0) << name;
      }

      // The slowest row of the last arc at the highest supply is the solver's own edge there
      const solver::StudyRow& last = rows.back();
      solver::Point           point = reference;
      point.supply                  = last.supply;
      const auto found = solver::study_rows("tt", name, cell.arcs(point).back(), point, false);
      EXPECT_EQ(found.back().delay, last.delay) << name;
      std::printf("[ crosscheck ] %s %s %s at %.2f V, 25 C: delay %.4g ps, slew %.4g ps\n", name.c_str(),
                  last.arc.c_str(), last.edge.c_str(), last.supply, last.delay * 1e12, last.slew * 1e12);
    }
  }
}
