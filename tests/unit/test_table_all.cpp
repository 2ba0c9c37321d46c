// ============================================================================
//  test_table_all.cpp  Lookup of every quantity at once
// ============================================================================
#include "table/table.hpp"

#include <gtest/gtest.h>

#include <cmath>

using uftex::table::DeviceTable;
using uftex::table::Lookup;
using uftex::table::Lookups;
using uftex::table::Quantity;
using uftex::table::TableError;
using uftex::table::TableSet;

namespace {

// Unequal steps, a positive current that is zero at Vds = 0, and charges that differ by quantity
DeviceTable sample(double temperature, double scale) {
  DeviceTable table;
  table.device      = "nfet_01v8";
  table.corner      = "tt";
  table.temperature = temperature;
  table.grid.vgs    = {-1.0, -0.2, 0.3, 0.9, 1.6};
  table.grid.vds    = {0.0, 0.2, 0.7, 1.6};
  table.grid.vbs    = {-1.0, -0.3, 0.0, 0.4};
  const std::size_t size = table.grid.vgs.size() * table.grid.vds.size() * table.grid.vbs.size();
  for (auto& values : table.values) values.assign(size, 0);
  for (std::size_t k = 0; k < table.grid.vbs.size(); ++k)
    for (std::size_t i = 0; i < table.grid.vgs.size(); ++i)
      for (std::size_t j = 0; j < table.grid.vds.size(); ++j) {
        const double vgs = table.grid.vgs[i], vds = table.grid.vds[j], vbs = table.grid.vbs[k];
        table.at(uftex::table::id, k, i, j) = scale * 1e-6 * std::exp(3 * vgs + 0.5 * vbs) * std::tanh(4 * vds);
        table.at(uftex::table::qg, k, i, j) = scale * 1e-15 * (vgs * vgs + 0.3 * vds + 0.1 * vbs);
        table.at(uftex::table::qd, k, i, j) = -scale * 1e-15 * (0.4 * vgs - 0.2 * vds * vds);
        table.at(uftex::table::qs, k, i, j) = -scale * 1e-15 * (0.5 * vgs + 0.1 * vds - 0.3 * vbs);
        table.at(uftex::table::qb, k, i, j) = scale * 1e-15 * (0.2 * vbs * vbs - 0.1 * vgs);
      }
  return table;
}

void expect_same(const Lookup& all, const Lookup& one) {
  EXPECT_DOUBLE_EQ(all.value, one.value);
  EXPECT_DOUBLE_EQ(all.d_vgs, one.d_vgs);
  EXPECT_DOUBLE_EQ(all.d_vds, one.d_vds);
  EXPECT_DOUBLE_EQ(all.d_vbs, one.d_vbs);
}

constexpr double points[][3] = {{0.41, 0.33, -0.52}, {1.2, 1.1, 0.1}, {-0.7, 0.05, -0.9}, {0.6, -0.45, -0.2}};

}  // namespace

TEST(TableLookupAll, EqualsOneLookupOfEachQuantity) {
  const DeviceTable table = sample(25, 1);
  for (const auto& point : points) {
    const Lookups all = uftex::table::lookup_all(table, point[0], point[1], point[2]);
    for (int q = 0; q < uftex::table::quantity_count; ++q)
      expect_same(all[q], uftex::table::lookup(table, static_cast<Quantity>(q), point[0], point[1], point[2]));
  }
}

TEST(TableLookupAll, EqualsOneLookupBetweenTemperatures) {
  const DeviceTable low = sample(25, 1), high = sample(37.5, 1.3);
  TableSet          set;
  set.add(high);
  set.add(low);
  for (const auto& point : points) {
    const Lookups pair = uftex::table::lookup_all(low, high, point[0], point[1], point[2], 31);
    const Lookups held = set.at_all(point[0], point[1], point[2], 31);
    for (int q = 0; q < uftex::table::quantity_count; ++q) {
      const Lookup one = uftex::table::lookup(low, high, static_cast<Quantity>(q), point[0], point[1], point[2], 31);
      expect_same(pair[q], one);
      expect_same(held[q], one);
    }
  }
}

TEST(TableLookupAll, OutsideTheGridOrTheTemperaturesFails) {
  const DeviceTable low = sample(25, 1), high = sample(37.5, 1.3);
  TableSet          set;
  set.add(low);
  set.add(high);
  EXPECT_THROW(set.at_all(1.61, 0.3, -0.5, 31), TableError);
  EXPECT_THROW(set.at_all(0.3, -0.5, 0.1, 31), TableError);   // Vbs - Vds = 0.6 V after the exchange
  EXPECT_THROW(set.at_all(0.3, 0.3, -0.5, 37.6), TableError);
  EXPECT_THROW(uftex::table::lookup_all(low, high, 0.3, 0.3, -0.5, 24.9), TableError);
}
