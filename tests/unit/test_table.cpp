// ============================================================================
//  test_table.cpp  Device table lookup, temperature blend and file
// ============================================================================
#include "table/table.hpp"

#include "synthetic_device.hpp"

#include "ngspice/sha256.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdint>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <limits>

using uftex::table::DeviceTable;
using uftex::table::Lookup;
using uftex::table::Quantity;
using uftex::table::read_table;
using uftex::table::TableError;
using uftex::table::TableSet;
using uftex::table::write_table;
namespace fs = std::filesystem;

namespace {

// ----------------------------------------------------------------------------
//  Sample table
// ----------------------------------------------------------------------------
// Vgs 0, 0.4, 1.0 and Vds 0, 0.2, 1.0 on unequal steps, Vbs planes at -1 and 0.
// Id in uA, every value different and no plane:
//
//   Vbs = -1      Vds:  0     0.2    1.0       Vbs = 0       Vds:  0     0.2    1.0
//   Vgs 0.0            0.01  0.02   0.03       Vgs 0.0            0.04  0.18   0.27
//   Vgs 0.4            0.16  0.50   0.81       Vgs 0.4            0.64  2.00   3.24
//   Vgs 1.0            4.00  8.00   9.00       Vgs 1.0           16.00 32.00  36.00
//
// qg, with 1 + 10 i + 100 j + 7 i j on the first plane:
//
//   Vbs = -1      Vds:  0     0.2    1.0       Vbs = 0       Vds:  0     0.2    1.0
//   Vgs 0.0             1    101    201        Vgs 0.0          1001   1121   1241
//   Vgs 0.4            11    118    225        Vgs 0.4          1051   1183   1315
//   Vgs 1.0            21    135    249        Vgs 1.0          1101   1245   1389
constexpr double current_ua[2][3][3] = {{{0.01, 0.02, 0.03}, {0.16, 0.50, 0.81}, {4.00, 8.00, 9.00}},
                                        {{0.04, 0.18, 0.27}, {0.64, 2.00, 3.24}, {16.0, 32.0, 36.0}}};
constexpr double gate_charge[2][3][3] = {{{1, 101, 201}, {11, 118, 225}, {21, 135, 249}},
                                         {{1001, 1121, 1241}, {1051, 1183, 1315}, {1101, 1245, 1389}}};

constexpr double micro     = 1e-6;
constexpr double tolerance = 1e-9;

DeviceTable sample(double temperature = 25) {
  DeviceTable table;
  table.device      = "nfet_01v8";
  table.corner      = "tt";
  table.temperature = temperature;
  table.cache_key   = "5d1c0e9a";
  table.grid        = {{0.0, 0.4, 1.0}, {0.0, 0.2, 1.0}, {-1.0, 0.0}};
  for (auto& values : table.values) values.assign(18, 0.0);

  for (int k = 0; k < 2; ++k)
    for (int i = 0; i < 3; ++i)
      for (int j = 0; j < 3; ++j) {
        const double gate = gate_charge[k][i][j];
        table.at(Quantity::id, k, i, j) = current_ua[k][i][j] * micro;
        table.at(Quantity::qg, k, i, j) = gate;
        table.at(Quantity::qd, k, i, j) = -0.4 * gate + 3 * i * j - k;
        table.at(Quantity::qs, k, i, j) = -0.3 * gate + 2 * j * j + 5 * k * i;
        table.at(Quantity::qb, k, i, j) = -0.3 * gate - i - 7 * j * k;
      }
  uftex::testing::add_junction(table, 1 + (temperature - 25) / 100);
  return table;
}

// Id held at zero on the Vds = 0 line, as the sweep stores it
DeviceTable zero_line() {
  DeviceTable table = sample();
  for (int k = 0; k < 2; ++k)
    for (int i = 0; i < 3; ++i) table.at(Quantity::id, k, i, 0) = 0;
  return table;
}

// Warmer copy: Id scaled by 2 at the far corner and by other factors elsewhere, qg raised by 10
DeviceTable warmer(double temperature) {
  DeviceTable table = sample(temperature);
  for (int k = 0; k < 2; ++k)
    for (int i = 0; i < 3; ++i)
      for (int j = 0; j < 3; ++j) {
        table.at(Quantity::id, k, i, j) *= 2 + 0.1 * (2 - i) + 0.05 * (2 - j) + 0.2 * (1 - k);
        table.at(Quantity::qg, k, i, j) += 10;
        table.at(Quantity::qd, k, i, j) += 0.5 * i - j;
        table.at(Quantity::qb, k, i, j) -= 0.25 * k + j;
      }
  return table;
}

double value(const DeviceTable& table, Quantity quantity, double vgs, double vds, double vbs) {
  return uftex::table::lookup(table, quantity, vgs, vds, vbs).value;
}

// Central difference with a 1e-7 V step in each voltage
void expect_derivatives(const std::function<Lookup(double, double, double)>& evaluate, double vgs, double vds,
                        double vbs) {
  constexpr double step = 1e-7;
  const Lookup exact = evaluate(vgs, vds, vbs);
  const double numeric[3] = {
      (evaluate(vgs + step, vds, vbs).value - evaluate(vgs - step, vds, vbs).value) / (2 * step),
      (evaluate(vgs, vds + step, vbs).value - evaluate(vgs, vds - step, vbs).value) / (2 * step),
      (evaluate(vgs, vds, vbs + step).value - evaluate(vgs, vds, vbs - step).value) / (2 * step)};
  const double analytic[3] = {exact.d_vgs, exact.d_vds, exact.d_vbs};
  const char* const names[3] = {"d_vgs", "d_vds", "d_vbs"};
  for (int n = 0; n < 3; ++n)
    EXPECT_NEAR(analytic[n], numeric[n], 1e-6 * (std::abs(analytic[n]) + std::abs(exact.value)) + 1e-18)
        << names[n] << " at (" << vgs << ", " << vds << ", " << vbs << ")";
}

// ----------------------------------------------------------------------------
//  File helpers
// ----------------------------------------------------------------------------
// One folder per run, removed when the tests end
struct ScratchFolder {
  fs::path path = fs::temp_directory_path() / ("uftex_table_" + std::to_string(::getpid()));
  ScratchFolder() { fs::create_directories(path); }
  ~ScratchFolder() {
    std::error_code error;
    fs::remove_all(path, error);
  }
};

std::string scratch(const std::string& name) {
  static const ScratchFolder folder;
  return (folder.path / name).string();
}

std::string slurp(const std::string& path) {
  std::ifstream stream(path, std::ios::binary);
  return std::string((std::istreambuf_iterator<char>(stream)), std::istreambuf_iterator<char>());
}

void spill(const std::string& path, const std::string& data) {
  std::ofstream stream(path, std::ios::binary | std::ios::trunc);
  stream.write(data.data(), static_cast<std::streamsize>(data.size()));
}

// The file layout written out independently, so that a table the writer refuses can still be stored
void put_u64(std::string& data, std::uint64_t value) {
  for (int byte = 0; byte < 8; ++byte) data.push_back(static_cast<char>((value >> (8 * byte)) & 0xff));
}

void put_double(std::string& data, double value) {
  std::uint64_t bits = 0;
  std::memcpy(&bits, &value, sizeof bits);
  put_u64(data, bits);
}

void put_text(std::string& data, const std::string& text) {
  put_u64(data, text.size());
  data += text;
}

void put_array(std::string& data, const std::vector<double>& values) {
  put_u64(data, values.size());
  for (double value : values) put_double(data, value);
}

std::string encode(const DeviceTable& table, bool with_junction = true) {
  std::string data = "UFTXTABL";
  data += with_junction ? std::string("\x02\x00\x00\x00", 4) : std::string("\x01\x00\x00\x00", 4);
  put_text(data, table.device);
  put_text(data, table.corner);
  put_double(data, table.temperature);
  put_text(data, table.cache_key);
  put_array(data, table.grid.vgs);
  put_array(data, table.grid.vds);
  put_array(data, table.grid.vbs);
  for (const auto& values : table.values) put_array(data, values);
  if (with_junction) {
    put_array(data, table.junction.voltage);
    put_array(data, table.junction.current);
  }
  return data + uftex::ngspice::sha256_hex(data);
}

// Throws TableError whose message names the file
void expect_refused(const std::string& path, const std::string& device = "nfet_01v8",
                    const std::string& corner = "tt", double temperature = 37.5) {
  try {
    read_table(path, device, corner, temperature);
    ADD_FAILURE() << path << " was read";
  } catch (const TableError& error) {
    EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
  }
}

}  // namespace

// ----------------------------------------------------------------------------
//  Storage
// ----------------------------------------------------------------------------
TEST(Table, VdsRunsFastest) {
  const DeviceTable table = sample();
  EXPECT_EQ(table.index(0, 0, 1), 1u);
  EXPECT_EQ(table.index(0, 1, 0), 3u);
  EXPECT_EQ(table.index(1, 0, 0), 9u);
  EXPECT_EQ(table.index(1, 2, 1), 16u);   // (1 * 3 + 2) * 3 + 1
  EXPECT_DOUBLE_EQ(table.at(Quantity::qg, 1, 2, 1), 1245);
  EXPECT_DOUBLE_EQ(table.values[Quantity::qg][16], 1245);
}

TEST(Table, IndexPastEachAxisThrows) {
  DeviceTable table = sample();
  EXPECT_THROW(table.index(2, 0, 0), TableError);
  EXPECT_THROW(table.index(0, 3, 0), TableError);
  EXPECT_THROW(table.index(0, 0, 3), TableError);
  EXPECT_THROW(table.at(Quantity::id, 2, 0, 0), TableError);
  EXPECT_THROW(table.at(Quantity::qb, 0, 0, 3) = 1, TableError);
  EXPECT_NO_THROW(table.at(Quantity::qb, 1, 2, 2));
}

TEST(Table, ShortValueArrayThrows) {
  DeviceTable table = sample();
  table.values[Quantity::qs].pop_back();
  EXPECT_THROW(table.at(Quantity::qs, 1, 2, 2), TableError);
  EXPECT_THROW(uftex::table::lookup(table, Quantity::qs, 0.9, 0.9, -0.1), TableError);
  EXPECT_NO_THROW(table.at(Quantity::qs, 1, 2, 1));
}

TEST(Table, QuantityNames) {
  EXPECT_STREQ(uftex::table::quantity_names[Quantity::id], "id");
  EXPECT_STREQ(uftex::table::quantity_names[Quantity::qb], "qb");
}

// ----------------------------------------------------------------------------
//  Charges, linear in every axis
// ----------------------------------------------------------------------------
// Vgs 0.1 is u = 0.25 in [0, 0.4], Vds 0.05 is v = 0.25 in [0, 0.2], Vbs -1 is the first plane:
// lines 0.75 * 1 + 0.25 * 11 = 3.5 and 0.75 * 101 + 0.25 * 118 = 105.25,
// then 0.75 * 3.5 + 0.25 * 105.25 = 28.9375
TEST(TableLookup, ChargeFirstIntervals) {
  EXPECT_NEAR(value(sample(), Quantity::qg, 0.1, 0.05, -1.0), 28.9375, tolerance);
}

// Vgs 0.85 is u = 0.75 in [0.4, 1.0], Vds 0.8 is v = 0.75 in [0.2, 1.0]:
// lines 0.25 * 118 + 0.75 * 135 = 130.75 and 0.25 * 225 + 0.75 * 249 = 243,
// then 0.25 * 130.75 + 0.75 * 243 = 214.9375
TEST(TableLookup, ChargeLastIntervals) {
  EXPECT_NEAR(value(sample(), Quantity::qg, 0.85, 0.8, -1.0), 214.9375, tolerance);
}

// Second plane at (0.1, 0.05): lines 0.75 * 1001 + 0.25 * 1051 = 1013.5 and
// 0.75 * 1121 + 0.25 * 1183 = 1136.5, then 0.75 * 1013.5 + 0.25 * 1136.5 = 1044.25.
// Vbs -0.5 is halfway: (28.9375 + 1044.25) / 2 = 536.59375.
// Second plane at (0.85, 0.8): 0.25 * (0.25 * 1183 + 0.75 * 1245) + 0.75 * (0.25 * 1315 + 0.75 * 1389)
// = 0.25 * 1229.5 + 0.75 * 1370.5 = 1335.25. Vbs -0.75 is w = 0.25: 0.75 * 214.9375 + 0.25 * 1335.25
// = 495.015625.
TEST(TableLookup, ChargeBetweenPlanes) {
  EXPECT_NEAR(value(sample(), Quantity::qg, 0.1, 0.05, -0.5), 536.59375, tolerance);
  EXPECT_NEAR(value(sample(), Quantity::qg, 0.85, 0.8, -0.75), 495.015625, tolerance);
}

TEST(TableLookup, Corners) {
  const DeviceTable table = sample();
  EXPECT_EQ(value(table, Quantity::qg, 1.0, 1.0, 0.0), 1389);
  EXPECT_EQ(value(table, Quantity::id, 1.0, 1.0, 0.0), 36 * micro);
  EXPECT_EQ(value(table, Quantity::qg, 0.0, 0.0, -1.0), 1);
  EXPECT_EQ(value(table, Quantity::id, 0.0, 0.0, -1.0), 0.01 * micro);
  EXPECT_EQ(value(table, Quantity::qd, 1.0, 1.0, 0.0), table.at(Quantity::qd, 1, 2, 2));
}

// ----------------------------------------------------------------------------
//  Current, log form along Vgs and between planes
// ----------------------------------------------------------------------------
// Vgs 0.7 is u = 0.5 in [0.4, 1.0] on the Vds 0.2 line: 0.5^0.5 * 8^0.5 = 2 uA,
// with slope 2 * ln(8 / 0.5) / 0.6 = 9.241962 uA/V.
// Vgs 0.1 is u = 0.25 in [0, 0.4] on the Vds 0 line: 0.01^0.75 * 0.16^0.25 = 0.01 * 16^0.25 = 0.02 uA.
TEST(TableLookup, CurrentLogAlongVgs) {
  const DeviceTable table = sample();
  const Lookup on_line = uftex::table::lookup(table, Quantity::id, 0.7, 0.2, -1.0);
  EXPECT_NEAR(on_line.value, 2 * micro, tolerance * micro);
  EXPECT_NEAR(on_line.d_vgs, 2 * std::log(16.0) / 0.6 * micro, tolerance * micro);
  EXPECT_NEAR(value(table, Quantity::id, 0.1, 0.0, -1.0), 0.02 * micro, tolerance * micro);
}

// Vds 0.6 is v = 0.5 in [0.2, 1.0]: lines 2 uA and 0.81^0.5 * 9^0.5 = 2.7 uA, then (2 + 2.7) / 2 = 2.35 uA
TEST(TableLookup, CurrentLinearAlongVds) {
  EXPECT_NEAR(value(sample(), Quantity::id, 0.7, 0.6, -1.0), 2.35 * micro, tolerance * micro);
}

// (0.7, 0.2) gives 2 uA on the first plane and 2^0.5 * 32^0.5 = 8 uA on the second, so Vbs -0.5 gives
// 2^0.5 * 8^0.5 = 4 uA. At the far corner Vbs -0.75 is w = 0.25: 9^0.75 * 36^0.25 = 9 * 2^0.5
// = 12.727922 uA.
TEST(TableLookup, CurrentLogBetweenPlanes) {
  const DeviceTable table = sample();
  EXPECT_NEAR(value(table, Quantity::id, 0.7, 0.2, -0.5), 4 * micro, tolerance * micro);
  EXPECT_NEAR(value(table, Quantity::id, 1.0, 1.0, -0.75), 9 * std::sqrt(2.0) * micro, tolerance * micro);
}

// A zero or negative neighbour takes the linear form.
// Along Vgs with 0.5 uA replaced: 0.5 * 0 + 0.5 * 8 = 4 uA, slope 8 / 0.6 uA/V, and 0.5 * -0.5 + 0.5 * 8 = 3.75 uA.
// Between planes with 9 uA replaced: 0.75 * 0 + 0.25 * 36 = 9 uA and 0.75 * -9 + 0.25 * 36 = 2.25 uA.
TEST(TableLookup, CurrentLinearWithZeroOrNegativeNeighbour) {
  DeviceTable table = sample();
  table.at(Quantity::id, 0, 1, 1) = 0;
  const Lookup zero = uftex::table::lookup(table, Quantity::id, 0.7, 0.2, -1.0);
  EXPECT_NEAR(zero.value, 4 * micro, tolerance * micro);
  EXPECT_NEAR(zero.d_vgs, 8 / 0.6 * micro, tolerance * micro);
  table.at(Quantity::id, 0, 1, 1) = -0.5 * micro;
  EXPECT_NEAR(value(table, Quantity::id, 0.7, 0.2, -1.0), 3.75 * micro, tolerance * micro);

  DeviceTable planes = sample();
  planes.at(Quantity::id, 0, 2, 2) = 0;
  EXPECT_NEAR(value(planes, Quantity::id, 1.0, 1.0, -0.75), 9 * micro, tolerance * micro);
  planes.at(Quantity::id, 0, 2, 2) = -9 * micro;
  EXPECT_NEAR(value(planes, Quantity::id, 1.0, 1.0, -0.75), 2.25 * micro, tolerance * micro);
}

TEST(TableLookup, JustOutsideEachEdgeThrows) {
  const DeviceTable table = sample();
  for (Quantity quantity : {Quantity::id, Quantity::qg}) {
    EXPECT_THROW(value(table, quantity, -1e-9, 0.5, -0.5), TableError);
    EXPECT_THROW(value(table, quantity, 1.0 + 1e-9, 0.5, -0.5), TableError);
    EXPECT_THROW(value(table, quantity, 0.5, 1.0 + 1e-9, -0.5), TableError);
    EXPECT_THROW(value(table, quantity, 0.5, 0.5, -1.0 - 1e-9), TableError);
    EXPECT_THROW(value(table, quantity, 0.5, 0.5, 1e-9), TableError);
    EXPECT_THROW(value(table, quantity, NAN, 0.5, -0.5), TableError);
    EXPECT_THROW(value(table, quantity, 0.5, NAN, -0.5), TableError);
  }

  // below Vds = 0 the exchange serves the point, and here it moves Vbs past the top plane
  EXPECT_NO_THROW(value(table, Quantity::id, 0.5, -1e-9, -0.5));
  EXPECT_THROW(value(table, Quantity::id, 0.5, -1e-9, 0.0), TableError);

  EXPECT_NO_THROW(value(table, Quantity::id, 1.0, 1.0, 0.0));
  EXPECT_NO_THROW(value(table, Quantity::id, 0.0, 0.0, -1.0));
}

// ----------------------------------------------------------------------------
//  Vds = 0 line
// ----------------------------------------------------------------------------
// At (0.7, 0.2, -0.5) the current is 4 uA as above. On Vds = 0 it is 0, and in between it is linear:
// Vds 0.05 gives 0.25 * 4 = 1 uA, Vds 0.1 gives 2 uA, slope 4 / 0.2 = 20 uA/V on both sides of 0.
TEST(TableLookup, ZeroCurrentAtVdsZero) {
  const DeviceTable table = zero_line();
  const Lookup origin = uftex::table::lookup(table, Quantity::id, 0.7, 0.0, -0.5);
  EXPECT_EQ(origin.value, 0);
  EXPECT_NEAR(origin.d_vds, 20 * micro, tolerance * micro);
  EXPECT_NEAR(value(table, Quantity::id, 0.7, 0.05, -0.5), 1 * micro, tolerance * micro);
  EXPECT_NEAR(value(table, Quantity::id, 0.7, 0.1, -0.5), 2 * micro, tolerance * micro);
  EXPECT_NEAR(uftex::table::lookup(table, Quantity::id, 0.7, 0.05, -0.5).d_vds, 20 * micro, tolerance * micro);
  EXPECT_EQ(value(table, Quantity::id, 0.1, 0.0, -1.0), 0);

  expect_derivatives([&](double g, double d, double b) { return uftex::table::lookup(table, Quantity::id, g, d, b); },
                     0.7, 0.0, -0.5);
}

// ----------------------------------------------------------------------------
//  Drain-source exchange
// ----------------------------------------------------------------------------
// (0.3, -0.15, -0.6) mirrors to Vgd = 0.45, Vsd = 0.15, Vbd = -0.45. The mirrored point is formed
// as the lookup forms it, so that both sides see the same rounding and compare exactly.
TEST(TableLookup, NegativeVdsExchangesDrainAndSource) {
  const DeviceTable table = sample();
  const double vgs = 0.3, vds = -0.15, vbs = -0.6;
  const double vgd = vgs - vds, vsd = -vds, vbd = vbs - vds;
  const auto reversed = [&](Quantity quantity) { return uftex::table::lookup(table, quantity, vgs, vds, vbs); };
  const auto mirrored = [&](Quantity quantity) { return uftex::table::lookup(table, quantity, vgd, vsd, vbd); };

  const Lookup current = reversed(Quantity::id);
  const Lookup mirror = mirrored(Quantity::id);
  EXPECT_LT(current.value, 0);
  EXPECT_EQ(current.value, -mirror.value);
  EXPECT_EQ(current.d_vgs, -mirror.d_vgs);
  EXPECT_EQ(current.d_vds, mirror.d_vgs + mirror.d_vds + mirror.d_vbs);
  EXPECT_EQ(current.d_vbs, -mirror.d_vbs);
  EXPECT_NEAR(current.value, -value(table, Quantity::id, 0.45, 0.15, -0.45), 1e-12 * micro);

  EXPECT_EQ(reversed(Quantity::qg).value, mirrored(Quantity::qg).value);
  EXPECT_EQ(reversed(Quantity::qd).value, mirrored(Quantity::qs).value);
  EXPECT_EQ(reversed(Quantity::qs).value, mirrored(Quantity::qd).value);
  EXPECT_EQ(reversed(Quantity::qb).value, mirrored(Quantity::qb).value);
  EXPECT_NE(reversed(Quantity::qd).value, mirrored(Quantity::qd).value);

  const Lookup drain = reversed(Quantity::qd);
  const Lookup source = mirrored(Quantity::qs);
  EXPECT_EQ(drain.d_vgs, source.d_vgs);
  EXPECT_EQ(drain.d_vds, -(source.d_vgs + source.d_vds + source.d_vbs));
  EXPECT_EQ(drain.d_vbs, source.d_vbs);
}

// ----------------------------------------------------------------------------
//  Derivatives
// ----------------------------------------------------------------------------
TEST(TableLookup, DerivativesMatchCentralDifferences) {
  const DeviceTable table = sample();
  const double points[][3] = {{0.3, 0.5, -0.3},  {0.7, 0.1, -0.8},    {0.05, 0.9, -0.1},
                              {0.9, 0.15, -0.55}, {0.3, -0.15, -0.6}, {0.6, -0.3, -0.5}};
  for (int q = 0; q < uftex::table::quantity_count; ++q)
    for (const auto& p : points) {
      SCOPED_TRACE(uftex::table::quantity_names[q]);
      expect_derivatives(
          [&](double g, double d, double b) { return uftex::table::lookup(table, Quantity(q), g, d, b); }, p[0],
          p[1], p[2]);
    }
}

// ----------------------------------------------------------------------------
//  Temperature
// ----------------------------------------------------------------------------
// 31 C is t = (31 - 25) / 12.5 = 0.48. At the far corner Id doubles from 36 uA, so the log form gives
// 36 * 2^0.48 = 36 * e^(0.48 * 0.693147) = 36 * 1.394744 = 50.210772 uA, where a straight line would give
// 36 * 1.48 = 53.28 uA. qg rises by 10, so 1389 + 0.48 * 10 = 1393.8.
TEST(TableLookup, TemperatureBlend) {
  const DeviceTable low = sample(25), high = warmer(37.5);
  EXPECT_NEAR(uftex::table::lookup(low, high, Quantity::id, 1.0, 1.0, 0.0, 31).value, 50.210772 * micro,
              1e-6 * micro);
  EXPECT_NEAR(uftex::table::lookup(low, high, Quantity::qg, 1.0, 1.0, 0.0, 31).value, 1393.8, tolerance);
  EXPECT_EQ(uftex::table::lookup(low, high, Quantity::id, 0.7, 0.6, -0.3, 25).value,
            value(low, Quantity::id, 0.7, 0.6, -0.3));
  EXPECT_EQ(uftex::table::lookup(low, high, Quantity::id, 0.7, 0.6, -0.3, 37.5).value,
            value(high, Quantity::id, 0.7, 0.6, -0.3));
}

// The reversed current is blended in log form too: -(a^0.52 b^0.48) of the mirrored currents
TEST(TableLookup, TemperatureBlendOfNegativeVds) {
  const DeviceTable low = sample(25), high = warmer(37.5);
  const double a = value(low, Quantity::id, 0.45, 0.15, -0.45);
  const double b = value(high, Quantity::id, 0.45, 0.15, -0.45);
  EXPECT_NEAR(uftex::table::lookup(low, high, Quantity::id, 0.3, -0.15, -0.6, 31).value,
              -std::pow(a, 0.52) * std::pow(b, 0.48), 1e-12 * std::abs(a));
  EXPECT_NEAR(uftex::table::lookup(low, high, Quantity::qd, 0.3, -0.15, -0.6, 31).value,
              0.52 * value(low, Quantity::qs, 0.45, 0.15, -0.45) + 0.48 * value(high, Quantity::qs, 0.45, 0.15, -0.45),
              tolerance);
}

TEST(TableLookup, TemperatureDerivativesMatchCentralDifferences) {
  const DeviceTable low = sample(25), high = warmer(37.5);
  const double points[][3] = {{0.3, 0.5, -0.3}, {0.9, 0.15, -0.55}, {0.6, -0.3, -0.5}};
  for (Quantity quantity : {Quantity::id, Quantity::qg, Quantity::qd})
    for (const auto& p : points) {
      SCOPED_TRACE(uftex::table::quantity_names[quantity]);
      expect_derivatives(
          [&](double g, double d, double b) { return uftex::table::lookup(low, high, quantity, g, d, b, 31); },
          p[0], p[1], p[2]);
    }
}

TEST(TableLookup, TemperatureOutsideOrMismatchedThrows) {
  const DeviceTable low = sample(25), high = warmer(37.5);
  EXPECT_THROW(uftex::table::lookup(low, high, Quantity::id, 0.5, 0.5, -0.5, 24.9), TableError);
  EXPECT_THROW(uftex::table::lookup(low, high, Quantity::id, 0.5, 0.5, -0.5, 37.6), TableError);
  EXPECT_THROW(uftex::table::lookup(low, high, Quantity::id, 0.5, 0.5, -0.5, NAN), TableError);
  EXPECT_THROW(uftex::table::lookup(high, low, Quantity::id, 0.5, 0.5, -0.5, 31), TableError);

  DeviceTable other = warmer(37.5);
  other.grid.vgs[1] = 0.5;
  EXPECT_THROW(uftex::table::lookup(low, other, Quantity::id, 0.5, 0.5, -0.5, 31), TableError);
  other = warmer(37.5);
  other.grid.vbs[0] = -1.2;
  EXPECT_THROW(uftex::table::lookup(low, other, Quantity::qg, 0.5, 0.5, -0.5, 31), TableError);
}

// ----------------------------------------------------------------------------
//  Table set
// ----------------------------------------------------------------------------
TEST(TableLookup, SetPicksTheBracketingPair) {
  const DeviceTable cold = sample(25), middle = warmer(37.5);
  const DeviceTable hot = [] {
    DeviceTable table = warmer(50);
    for (double& current : table.values[Quantity::id]) current *= 1.7;
    return table;
  }();

  // added in two orders
  TableSet forward_order, reverse_order;
  for (const DeviceTable* table : {&cold, &middle, &hot}) forward_order.add(*table);
  for (const DeviceTable* table : {&hot, &cold, &middle}) reverse_order.add(*table);

  for (const TableSet* set : {&forward_order, &reverse_order}) {
    ASSERT_EQ(set->tables().size(), 3u);
    EXPECT_EQ(set->tables()[0].temperature, 25);
    EXPECT_EQ(set->tables()[1].temperature, 37.5);
    EXPECT_EQ(set->tables()[2].temperature, 50);

    for (Quantity quantity : {Quantity::id, Quantity::qg}) {
      const Lookup at30 = set->at(quantity, 0.7, 0.6, -0.3, 30);
      const Lookup at40 = set->at(quantity, 0.7, 0.6, -0.3, 40);
      EXPECT_EQ(at30.value, uftex::table::lookup(cold, middle, quantity, 0.7, 0.6, -0.3, 30).value);
      EXPECT_EQ(at30.d_vgs, uftex::table::lookup(cold, middle, quantity, 0.7, 0.6, -0.3, 30).d_vgs);
      EXPECT_EQ(at40.value, uftex::table::lookup(middle, hot, quantity, 0.7, 0.6, -0.3, 40).value);
      EXPECT_DOUBLE_EQ(set->at(quantity, 0.7, 0.6, -0.3, 37.5).value, value(middle, quantity, 0.7, 0.6, -0.3));
      EXPECT_DOUBLE_EQ(set->at(quantity, 0.7, 0.6, -0.3, 25).value, value(cold, quantity, 0.7, 0.6, -0.3));
      EXPECT_DOUBLE_EQ(set->at(quantity, 0.7, 0.6, -0.3, 50).value, value(hot, quantity, 0.7, 0.6, -0.3));
    }
    EXPECT_THROW(set->at(Quantity::id, 0.7, 0.6, -0.3, 24.9), TableError);
    EXPECT_THROW(set->at(Quantity::id, 0.7, 0.6, -0.3, 50.1), TableError);
  }
}

TEST(TableLookup, SetOfOneServesItsOwnTemperature) {
  TableSet set;
  EXPECT_THROW(set.at(Quantity::id, 0.7, 0.6, -0.3, 25), TableError);
  set.add(sample(25));
  EXPECT_EQ(set.at(Quantity::id, 0.7, 0.6, -0.3, 25).value, value(sample(25), Quantity::id, 0.7, 0.6, -0.3));
  EXPECT_THROW(set.at(Quantity::id, 0.7, 0.6, -0.3, 25.1), TableError);
  EXPECT_THROW(set.at(Quantity::id, 0.7, 0.6, -0.3, 24.9), TableError);
}

TEST(TableLookup, SetRefusesAnotherDeviceCornerGridOrTemperature) {
  TableSet set;
  set.add(sample(25));

  DeviceTable device = sample(37.5);
  device.device = "pfet_01v8";
  EXPECT_THROW(set.add(device), TableError);

  DeviceTable corner = sample(37.5);
  corner.corner = "ff";
  EXPECT_THROW(set.add(corner), TableError);

  DeviceTable grid = sample(37.5);
  grid.grid.vds[2] = 1.2;
  EXPECT_THROW(set.add(grid), TableError);

  EXPECT_THROW(set.add(warmer(25)), TableError);

  DeviceTable short_array = sample(37.5);
  short_array.values[Quantity::qb].pop_back();
  EXPECT_THROW(set.add(short_array), TableError);

  EXPECT_EQ(set.tables().size(), 1u);
  EXPECT_NO_THROW(set.add(warmer(37.5)));
}

// ----------------------------------------------------------------------------
//  File
// ----------------------------------------------------------------------------
TEST(TableFile, RoundTrip) {
  const std::string path = scratch("round_trip.table");
  const DeviceTable table = warmer(37.5);
  write_table(table, path);

  const DeviceTable back = read_table(path, "nfet_01v8", "tt", 37.5);
  EXPECT_EQ(back.device, table.device);
  EXPECT_EQ(back.corner, table.corner);
  EXPECT_EQ(back.temperature, 37.5);
  EXPECT_EQ(back.cache_key, table.cache_key);
  EXPECT_EQ(back.grid.vgs, table.grid.vgs);
  EXPECT_EQ(back.grid.vds, table.grid.vds);
  EXPECT_EQ(back.grid.vbs, table.grid.vbs);
  for (int q = 0; q < uftex::table::quantity_count; ++q) EXPECT_EQ(back.values[q], table.values[q]);

  // the independent encoding gives the same bytes, and no temporary file is left behind
  EXPECT_EQ(slurp(path), encode(table));
  int files = 0;
  for (const auto& entry : fs::directory_iterator(fs::path(path).parent_path()))
    files += entry.path().filename().string().rfind("round_trip.table", 0) == 0;
  EXPECT_EQ(files, 1);
}

TEST(TableFile, MissingFileThrows) { expect_refused(scratch("absent.table")); }

TEST(TableFile, TruncatedCopyThrows) {
  const std::string path = scratch("truncated_source.table");
  write_table(warmer(37.5), path);
  const std::string data = slurp(path);

  const std::string half = scratch("truncated_half.table");
  spill(half, data.substr(0, data.size() / 2));
  expect_refused(half);

  const std::string last = scratch("truncated_last.table");
  spill(last, data.substr(0, data.size() - 1));
  expect_refused(last);

  const std::string header = scratch("truncated_header.table");
  spill(header, data.substr(0, 5));
  expect_refused(header);

  const std::string empty = scratch("truncated_empty.table");
  spill(empty, "");
  expect_refused(empty);
}

TEST(TableFile, FlippedByteThrows) {
  const std::string path = scratch("flipped_source.table");
  write_table(warmer(37.5), path);
  std::string data = slurp(path);
  data[data.size() / 2] ^= 0x01;

  const std::string flipped = scratch("flipped.table");
  spill(flipped, data);
  expect_refused(flipped);
  try {
    read_table(flipped, "nfet_01v8", "tt", 37.5);
  } catch (const TableError& error) {
    EXPECT_NE(std::string(error.what()).find("checksum"), std::string::npos) << error.what();
  }
}

TEST(TableFile, GarbledMagicThrows) {
  const std::string path = scratch("garbled_source.table");
  write_table(warmer(37.5), path);
  std::string data = slurp(path);
  data[1] = 'X';

  const std::string garbled = scratch("garbled.table");
  spill(garbled, data);
  expect_refused(garbled);
}

TEST(TableFile, AnotherDeviceCornerOrTemperatureThrows) {
  const std::string path = scratch("identity.table");
  write_table(warmer(37.5), path);
  EXPECT_NO_THROW(read_table(path, "nfet_01v8", "tt", 37.5));
  expect_refused(path, "pfet_01v8", "tt", 37.5);
  expect_refused(path, "nfet_01v8", "ff", 37.5);
  expect_refused(path, "nfet_01v8", "tt", 37.6);
  expect_refused(path, "nfet_01v8", "tt", 25);
}

// Tables that the writer refuses, stored through the independent encoding with a valid checksum
TEST(TableFile, MalformedContentThrows) {
  DeviceTable rising = warmer(37.5);
  rising.grid.vgs[1] = 1.0;
  DeviceTable falling = warmer(37.5);
  falling.grid.vbs = {0.0, -1.0};
  DeviceTable sizes = warmer(37.5);
  sizes.values[Quantity::qd].pop_back();
  DeviceTable infinite = warmer(37.5);
  infinite.values[Quantity::qb][4] = std::numeric_limits<double>::infinity();
  DeviceTable missing = warmer(37.5);
  missing.values[Quantity::id][7] = NAN;
  DeviceTable no_junction = warmer(37.5);
  no_junction.junction = {};
  DeviceTable uneven_junction = warmer(37.5);
  uneven_junction.junction.voltage[3] += 1e-4;
  DeviceTable short_junction = warmer(37.5);
  short_junction.junction.current.pop_back();
  DeviceTable garbled_junction = warmer(37.5);
  garbled_junction.junction.current[5] = NAN;

  int n = 0;
  for (const DeviceTable* table : {&rising, &falling, &sizes, &infinite, &missing, &no_junction, &uneven_junction,
                                   &short_junction, &garbled_junction}) {
    const std::string path = scratch("malformed_" + std::to_string(n++) + ".table");
    spill(path, encode(*table));
    expect_refused(path);
    EXPECT_THROW(write_table(*table, scratch("refused.table")), TableError);
  }
  EXPECT_FALSE(fs::exists(scratch("refused.table")));

  // the same encoding of a sound table is read
  const std::string sound = scratch("sound.table");
  spill(sound, encode(warmer(37.5)));
  EXPECT_NO_THROW(read_table(sound, "nfet_01v8", "tt", 37.5));

  // a table of the first format, without its junction curve, is refused by its version
  const std::string old = scratch("version_1.table");
  spill(old, encode(warmer(37.5), false));
  expect_refused(old);
}

// ----------------------------------------------------------------------------
//  Junction current
// ----------------------------------------------------------------------------
namespace {

// Four samples whose currents all differ, and a warmer copy that differs at every sample
DeviceTable junction_table(double temperature, double scale) {
  DeviceTable table = sample(temperature);
  table.junction    = {{-1.0, 0.0, 1.0, 2.0}, {-4e-12 * scale, 1e-13 * scale, 1e-12 * scale, 3e-12 * scale}};
  return table;
}

}  // namespace

TEST(JunctionLookup, LinearBetweenSamplesInEveryInterval) {
  const DeviceTable table = junction_table(25, 1);
  const auto at = [&](double voltage) { return uftex::table::junction_current(table, voltage); };

  // on the samples, in the first and the last interval, and at both ends
  EXPECT_DOUBLE_EQ(at(0.0).value, 1e-13);
  EXPECT_NEAR(at(-0.75).value, 0.75 * -4e-12 + 0.25 * 1e-13, 1e-25);
  EXPECT_NEAR(at(-0.75).slope, (1e-13 + 4e-12) / 1.0, 1e-25);
  EXPECT_NEAR(at(1.3).value, 0.7 * 1e-12 + 0.3 * 3e-12, 1e-25);
  EXPECT_NEAR(at(1.3).slope, 2e-12, 1e-25);
  EXPECT_DOUBLE_EQ(at(2.0).value, 3e-12);
  EXPECT_DOUBLE_EQ(at(-1.0).value, -4e-12);
}

TEST(JunctionLookup, OutsideTheSamplesThrows) {
  const DeviceTable table = junction_table(25, 1);
  EXPECT_THROW(uftex::table::junction_current(table, 2.0 + 1e-9), TableError);
  EXPECT_THROW(uftex::table::junction_current(table, -1.0 - 1e-9), TableError);
  EXPECT_THROW(uftex::table::junction_current(table, NAN), TableError);
}

// Off the samples in voltage, between the temperatures, and in the last voltage interval, on
// corners that all differ (1, 3, 2.5 and 7.5 pA): the log blend of two positive currents and
// the linear blend where one end is negative
TEST(JunctionLookup, TemperatureBlendOffTheGridInBothAxes) {
  const DeviceTable low = junction_table(25, 1), high = junction_table(37.5, 2.5);
  const double      u   = (31 - 25) / 12.5;

  const double a = 0.7 * 1e-12 + 0.3 * 3e-12, b = 2.5 * a;
  const auto   last = uftex::table::junction_current(low, high, 1.3, 31);
  EXPECT_NEAR(last.value, std::pow(a, 1 - u) * std::pow(b, u), 1e-24);
  EXPECT_NEAR(last.slope, last.value * ((1 - u) * 2e-12 / a + u * 5e-12 / b), 1e-24);

  const double c = 0.75 * -4e-12 + 0.25 * 1e-13;
  EXPECT_NEAR(uftex::table::junction_current(low, high, -0.75, 31).value, (1 - u) * c + u * 2.5 * c, 1e-24);

  TableSet set;
  set.add(high);
  set.add(low);
  EXPECT_DOUBLE_EQ(set.junction(1.3, 31).value, last.value);
  EXPECT_DOUBLE_EQ(set.junction(1.3, 25).value, uftex::table::junction_current(low, 1.3).value);
  EXPECT_THROW(set.junction(1.3, 38), TableError);
  EXPECT_THROW(set.junction(1.3, 24.9), TableError);
}

// The node blend of the solver blends each junction sample as the pair lookup blends it
TEST(JunctionLookup, NodeBlendEqualsThePairOnTheSamples) {
  const DeviceTable low = junction_table(25, 1), high = junction_table(37.5, 2.5);
  const DeviceTable blended = uftex::table::blend_tables(low, high, 31);
  for (double voltage : {-1.0, 0.0, 1.0, 2.0})
    EXPECT_DOUBLE_EQ(uftex::table::junction_current(blended, voltage).value,
                     uftex::table::junction_current(low, high, voltage, 31).value);

  DeviceTable other = high;
  other.junction.voltage = {-1.0, 0.0, 1.0, 2.5};
  EXPECT_THROW(uftex::table::blend_tables(low, other, 31), TableError);
}

// The solver reads a junction from a set of one table, whose lookup keeps the scale of the axis
TEST(JunctionLookup, SetOfOneEqualsTheTableToTheLastBit) {
  DeviceTable table = sample(25);
  uftex::testing::add_junction(table, 1.7, 321);
  TableSet set;
  set.add(table);
  const double first = table.junction.voltage.front(), last = table.junction.voltage.back();
  for (int n = 0; n <= 4000; ++n) {
    const double voltage = first + (last - first) * n / 4000;
    const auto   plain   = uftex::table::junction_current(table, voltage);
    ASSERT_EQ(set.junction(voltage, 25).value, plain.value) << voltage;
    ASSERT_EQ(set.junction(voltage, 25).slope, plain.slope) << voltage;
  }
  EXPECT_THROW(set.junction(last + 1e-9, 25), TableError);
  EXPECT_THROW(set.junction(first - 1e-9, 25), TableError);
  EXPECT_THROW(set.junction(0, 26), TableError);
}
