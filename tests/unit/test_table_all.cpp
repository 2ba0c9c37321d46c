// ============================================================================
//  test_table_all.cpp  Lookup of every quantity at once
// ============================================================================
#include "table/table.hpp"

#include "synthetic_device.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstring>
#include <random>
#include <vector>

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
  uftex::testing::add_junction(table, scale);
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

// ----------------------------------------------------------------------------
//  Set lookup to the last bit
// ----------------------------------------------------------------------------
namespace {

// Axes with a coarse and a fine part, as the sweeps lay them out, and a current that is zero on
// the Vds = 0 line, negative in one corner and positive elsewhere
DeviceTable uneven(double temperature, double scale) {
  DeviceTable table;
  table.device      = "nfet_01v8";
  table.corner      = "tt";
  table.temperature = temperature;
  for (double v = -1.0; v < -0.35; v += 0.1) table.grid.vgs.push_back(v);
  for (double v = -0.3; v <= 1.6001; v += 0.02) table.grid.vgs.push_back(v);
  for (double v = 0.0; v <= 0.2001; v += 0.005) table.grid.vds.push_back(v);
  for (double v = 0.22; v <= 1.6001; v += 0.02) table.grid.vds.push_back(v);
  table.grid.vbs = {-1.0, -0.8, -0.6, -0.4, -0.2, 0.0, 0.1, 0.2, 0.3, 0.4};
  const std::size_t size = table.grid.vgs.size() * table.grid.vds.size() * table.grid.vbs.size();
  for (auto& values : table.values) values.assign(size, 0);
  for (std::size_t k = 0; k < table.grid.vbs.size(); ++k)
    for (std::size_t i = 0; i < table.grid.vgs.size(); ++i)
      for (std::size_t j = 0; j < table.grid.vds.size(); ++j) {
        const double vgs = table.grid.vgs[i], vds = table.grid.vds[j], vbs = table.grid.vbs[k];
        const double sign = vgs < -0.9 && vbs > 0.3 ? -1 : 1;
        table.at(uftex::table::id, k, i, j) = sign * scale * 1e-6 * std::exp(3 * vgs + 0.5 * vbs) * std::tanh(4 * vds);
        table.at(uftex::table::qg, k, i, j) = scale * 1e-15 * (vgs * vgs + 0.3 * vds + 0.1 * vbs);
        table.at(uftex::table::qd, k, i, j) = -scale * 1e-15 * (0.4 * vgs - 0.2 * vds * vds);
        table.at(uftex::table::qs, k, i, j) = -scale * 1e-15 * (0.5 * vgs + 0.1 * vds - 0.3 * vbs);
        table.at(uftex::table::qb, k, i, j) = scale * 1e-15 * (0.2 * vbs * vbs - 0.1 * vgs);
      }
  uftex::testing::add_junction(table, scale);
  return table;
}

// Bit by bit, so that the sign of a zero slope counts too
void expect_identical(const Lookups& held, const Lookups& reference) {
  for (int q = 0; q < uftex::table::quantity_count; ++q) {
    const double found[] = {held[q].value, held[q].d_vgs, held[q].d_vds, held[q].d_vbs};
    const double wanted[] = {reference[q].value, reference[q].d_vgs, reference[q].d_vds, reference[q].d_vbs};
    for (int k = 0; k < 4; ++k)
      EXPECT_EQ(std::memcmp(&found[k], &wanted[k], sizeof(double)), 0)
          << uftex::table::quantity_names[q] << " part " << k << ": " << found[k] << " against " << wanted[k];
  }
}

// Random points in both Vds directions, every grid value of each axis and its neighbours one
// unit in the last place away, and the grid edges
std::vector<std::array<double, 3>> probe_points(const DeviceTable& table) {
  std::vector<std::array<double, 3>> points;
  std::mt19937                       random(20240917);
  std::uniform_real_distribution<double> gate(-1.0, 1.6), drain(-0.6, 1.6), body(-1.0, 0.4);
  for (int n = 0; n < 3000; ++n) points.push_back({gate(random), drain(random), body(random)});

  const auto around = [](double x) {
    return std::vector<double>{std::nextafter(x, -10.0), x, std::nextafter(x, 10.0)};
  };
  for (double v : table.grid.vgs)
    for (double x : around(v)) points.push_back({x, 0.37, -0.5});
  for (double v : table.grid.vds)
    for (double x : around(v)) points.push_back({0.8, x, -0.5});
  for (double v : table.grid.vbs)
    for (double x : around(v)) points.push_back({0.8, 0.37, x});
  points.push_back({table.grid.vgs.back(), table.grid.vds.back(), table.grid.vbs.back()});
  points.push_back({table.grid.vgs.front(), table.grid.vds.front(), table.grid.vbs.front()});
  points.push_back({0.5, -0.0, -0.3});
  return points;
}

}  // namespace

TEST(TableLookupAll, SetEqualsThePairToTheLastBit) {
  const DeviceTable low = uneven(25, 1), high = uneven(37.5, 1.3);
  TableSet          set;
  set.add(high);
  set.add(low);

  int compared = 0, refused = 0;
  for (const auto& p : probe_points(low))
    for (double temperature : {25.0, 31.0, 37.5}) {
      Lookups reference;
      try {
        reference = uftex::table::lookup_all(low, high, p[0], p[1], p[2], temperature);
      } catch (const TableError&) {
        EXPECT_THROW(set.at_all(p[0], p[1], p[2], temperature), TableError);
        ++refused;
        continue;
      }
      expect_identical(set.at_all(p[0], p[1], p[2], temperature), reference);
      ++compared;
    }
  EXPECT_GT(compared, 5000);
  EXPECT_GT(refused, 100);
}

TEST(TableLookupAll, SetOfOneEqualsTheTableToTheLastBit) {
  const DeviceTable table = uneven(25, 1);
  TableSet          set;
  set.add(table);

  int compared = 0;
  for (const auto& p : probe_points(table)) {
    Lookups reference;
    try {
      reference = uftex::table::lookup_all(table, p[0], p[1], p[2]);
    } catch (const TableError&) {
      EXPECT_THROW(set.at_all(p[0], p[1], p[2], 25), TableError);
      continue;
    }
    expect_identical(set.at_all(p[0], p[1], p[2], 25), reference);
    ++compared;
  }
  EXPECT_GT(compared, 2000);
}

// ----------------------------------------------------------------------------
//  Tables blended at the nodes
// ----------------------------------------------------------------------------
TEST(TableBlend, NodesEqualThePairLookup) {
  const DeviceTable low = uneven(25, 1), high = uneven(37.5, 1.3);
  const DeviceTable blended = uftex::table::blend_tables(low, high, 31);
  EXPECT_EQ(blended.temperature, 31);
  EXPECT_EQ(blended.grid.vgs, low.grid.vgs);

  int compared = 0;
  for (std::size_t k = 0; k < low.grid.vbs.size(); k += 3)
    for (std::size_t i = 0; i < low.grid.vgs.size(); i += 7)
      for (std::size_t j = 0; j < low.grid.vds.size(); j += 5) {
        const double vgs = low.grid.vgs[i], vds = low.grid.vds[j], vbs = low.grid.vbs[k];
        const Lookups pair = uftex::table::lookup_all(low, high, vgs, vds, vbs, 31);
        for (int q = 0; q < uftex::table::quantity_count; ++q)
          EXPECT_EQ(blended.at(static_cast<Quantity>(q), k, i, j), pair[q].value)
              << uftex::table::quantity_names[q] << " at " << vgs << ", " << vds << ", " << vbs;
        ++compared;
      }
  EXPECT_GT(compared, 100);
}

// Scaling every node by one factor commutes with each interpolation step, so the blended
// table and the pair differ by rounding only. The current is made positive off the Vds = 0
// line, because a cell with nodes of both signs mixes a log and a linear blend.
TEST(TableBlend, UniformTemperatureScalingMatchesThePairOffTheGrid) {
  DeviceTable low = uneven(25, 1), high = uneven(37.5, 1.3);
  for (DeviceTable* table : {&low, &high})
    for (double& current : table->values[uftex::table::id]) current = std::abs(current);
  TableSet blended;
  blended.add(uftex::table::blend_tables(low, high, 31));

  int compared = 0;
  for (const auto& p : probe_points(low)) {
    Lookups pair;
    try {
      pair = uftex::table::lookup_all(low, high, p[0], p[1], p[2], 31);
    } catch (const TableError&) {
      EXPECT_THROW(blended.at_all(p[0], p[1], p[2], 31), TableError);
      continue;
    }
    const Lookups one = blended.at_all(p[0], p[1], p[2], 31);
    for (int q = 0; q < uftex::table::quantity_count; ++q) {
      const double scale = std::abs(pair[q].value) + std::abs(pair[q].d_vgs) + std::abs(pair[q].d_vds) +
                           std::abs(pair[q].d_vbs);
      EXPECT_NEAR(one[q].value, pair[q].value, 1e-12 * scale) << uftex::table::quantity_names[q];
      EXPECT_NEAR(one[q].d_vgs, pair[q].d_vgs, 1e-12 * scale) << uftex::table::quantity_names[q];
      EXPECT_NEAR(one[q].d_vds, pair[q].d_vds, 1e-12 * scale) << uftex::table::quantity_names[q];
      EXPECT_NEAR(one[q].d_vbs, pair[q].d_vbs, 1e-12 * scale) << uftex::table::quantity_names[q];
    }
    ++compared;
  }
  EXPECT_GT(compared, 2000);
}

TEST(TableBlend, EachEndGivesItsOwnTable) {
  const DeviceTable low = uneven(25, 1), high = uneven(37.5, 1.3);
  EXPECT_EQ(uftex::table::blend_tables(low, high, 25).values, low.values);
  EXPECT_EQ(uftex::table::blend_tables(low, high, 37.5).values, high.values);
}

// Log blend where both currents are positive, linear where either is zero or negative
TEST(TableBlend, CurrentOfMixedSignIsLinear) {
  DeviceTable low = uneven(25, 1), high = uneven(37.5, 1.3);
  const std::size_t node = 3 * low.grid.vds.size() + 5;
  low.values[uftex::table::id][node]  = 2e-6;
  high.values[uftex::table::id][node] = -1e-6;
  const DeviceTable blended = uftex::table::blend_tables(low, high, 31);
  EXPECT_DOUBLE_EQ(blended.values[uftex::table::id][node], (1 - 0.48) * 2e-6 + 0.48 * -1e-6);

  low.values[uftex::table::id][node]  = 2e-6;
  high.values[uftex::table::id][node] = 8e-6;
  EXPECT_DOUBLE_EQ(uftex::table::blend_tables(low, high, 31).values[uftex::table::id][node],
                   2e-6 * std::pow(4.0, 0.48));
}

TEST(TableBlend, TemperatureOutsideThePairOrAnotherGridFails) {
  const DeviceTable low = uneven(25, 1), high = uneven(37.5, 1.3);
  EXPECT_THROW(uftex::table::blend_tables(low, high, 24.9), TableError);
  EXPECT_THROW(uftex::table::blend_tables(low, high, 37.6), TableError);
  EXPECT_THROW(uftex::table::blend_tables(high, low, 31), TableError);

  DeviceTable other = high;
  other.grid.vds.back() += 0.1;
  EXPECT_THROW(uftex::table::blend_tables(low, other, 31), TableError);
  other        = high;
  other.device = "pfet_01v8";
  EXPECT_THROW(uftex::table::blend_tables(low, other, 31), TableError);
}
