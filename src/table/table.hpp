// ============================================================================
//  table.hpp  Device tables of current and charge, with lookup
// ============================================================================
#pragma once

#include <algorithm>
#include <array>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::table {

struct TableError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Axes of one table, each strictly rising. Values are stored [vbs][vgs][vds], vds fastest.
struct Grid {
  std::vector<double> vgs;
  std::vector<double> vds;
  std::vector<double> vbs;
};

enum Quantity { id = 0, qg = 1, qd = 2, qs = 3, qb = 4 };
constexpr int quantity_count = 5;
extern const char* const quantity_names[quantity_count];

// Current of the drain junction against its reverse voltage Vdb, gmin included, from the
// terminal into the bulk. The source junction is drawn alike and reads the same curve at Vsb.
struct Junction {
  std::vector<double> voltage;   // V, evenly spaced and rising
  std::vector<double> current;   // A
};

// One device at one corner and temperature, in the device's own polarity (a p-channel
// device is stored as its mirror, with every voltage, current and charge negated). Id is the
// channel current from drain to source; the drain terminal current of the model is Id plus the
// junction current at Vds - Vbs.
struct DeviceTable {
  std::string device;        // nfet_01v8
  std::string corner;        // tt
  double      temperature = 0;   // C
  std::string cache_key;     // digest of the cache keys of the sweeps behind it
  Grid        grid;
  std::array<std::vector<double>, quantity_count> values;
  Junction    junction;

  std::size_t index(std::size_t vbs, std::size_t vgs, std::size_t vds) const;
  double      at(Quantity quantity, std::size_t vbs, std::size_t vgs, std::size_t vds) const;
  double&     at(Quantity quantity, std::size_t vbs, std::size_t vgs, std::size_t vds);
};

// Binary file with its own checksum
void write_table(const DeviceTable& table, const std::string& path);

// A truncated, garbled or mismatched file (another device, corner or temperature) throws
// TableError naming the file
DeviceTable read_table(const std::string& path, const std::string& device, const std::string& corner,
                       double temperature);

// Value and exact partial derivatives of the interpolant
struct Lookup {
  double value = 0;
  double d_vgs = 0;
  double d_vds = 0;
  double d_vbs = 0;
};

// One table. Id is interpolated in log10 |Id| along Vgs and between Vbs planes where both
// neighbours are positive, and linearly otherwise; along Vds it is linear. Charges are linear
// in every axis. A negative Vds exchanges drain and source. A point outside the grid throws.
Lookup lookup(const DeviceTable& table, Quantity quantity, double vgs, double vds, double vbs);

// Between two tables of one grid at temperatures low < high, in log for Id as above
Lookup lookup(const DeviceTable& low, const DeviceTable& high, Quantity quantity, double vgs, double vds,
              double vbs, double temperature);

// One table at `temperature` from two tables of one grid at low < high, each grid node blended
// as the pair lookup blends its values (Id in log form where both ends are positive, the charges
// linearly). Its lookup differs from the pair lookup only where the pair lookup's linear Vds
// step and its log blend between temperatures do not commute.
DeviceTable blend_tables(const DeviceTable& low, const DeviceTable& high, double temperature);

// Junction current at a reverse voltage, linear between the samples; a voltage outside them
// throws. Between two tables it is blended as Id is, in log form where both ends are positive.
struct JunctionLookup {
  double value = 0;   // A
  double slope = 0;   // A/V
};
JunctionLookup junction_current(const DeviceTable& table, double voltage);
JunctionLookup junction_current(const DeviceTable& low, const DeviceTable& high, double voltage, double temperature);

// Every quantity at one point, indexed by Quantity, equal to one lookup of each
using Lookups = std::array<Lookup, quantity_count>;
Lookups lookup_all(const DeviceTable& table, double vgs, double vds, double vbs);
Lookups lookup_all(const DeviceTable& low, const DeviceTable& high, double vgs, double vds, double vbs,
                   double temperature);

// Tables of one device and corner over temperature; the bracketing pair serves a point. at_all
// equals lookup_all of the pair to the last bit, from a copy of each table that holds every
// quantity of a grid node together with the log step of Id to the next Vgs point.
class TableSet {
 public:
  void   add(DeviceTable table);
  Lookup  at(Quantity quantity, double vgs, double vds, double vbs, double temperature) const;
  Lookups at_all(double vgs, double vds, double vbs, double temperature) const;
  JunctionLookup junction(double voltage, double temperature) const;
  const std::vector<DeviceTable>& tables() const { return tables_; }

  struct Node {
    std::array<double, quantity_count> value;
    double gate_ratio;   // ln(Id at the next Vgs / Id here) where both are positive
  };

  // Interval of an axis from equal buckets, each holding the interval of its lower end
  struct AxisIndex {
    double                   origin = 0;
    double                   scale  = 0;   // buckets per volt
    std::vector<std::size_t> lower;
    std::vector<double>      slope;        // 1 / width of each interval
  };

 private:
  JunctionLookup junction_of_set(double voltage, double temperature) const;

  // Upper table of the pair that serves a temperature, 0 for a set of one; a temperature
  // outside the tables throws
  std::size_t upper_of(double temperature) const;
  [[noreturn]] __attribute__((noinline, cold)) void refuse_temperature(double temperature) const;

  std::vector<DeviceTable>       tables_;   // sorted by temperature
  std::vector<std::vector<Node>> nodes_;    // one per table, in the same order
  double      junction_scale_ = 0;   // intervals per volt of the junction axis
  double      junction_first_ = 0;   // V, ends of the junction axis
  double      junction_last_  = 0;
  std::size_t junction_lower_ = 0;   // lower end of the last interval
  std::array<AxisIndex, 3>       axes_;     // Vgs, Vds, Vbs
};

// Linear between the samples of an evenly spaced junction curve that starts at `first` with
// `scale` intervals a volt, for a voltage already known to lie on it; `last_lower` is the lower
// end of the last interval. Every junction lookup takes this arithmetic.
inline JunctionLookup junction_between(const double* current, double first, double scale, std::size_t last_lower,
                                       double voltage) {
  const double      position = (voltage - first) * scale;
  const std::size_t lower    = std::min(static_cast<std::size_t>(static_cast<std::int64_t>(position)), last_lower);
  const double      step     = current[lower + 1] - current[lower];
  return {current[lower] + (position - static_cast<double>(lower)) * step, step * scale};
}

// A set of one table at its own temperature, as the solver holds it, is read here; anything
// else takes the checked path
inline JunctionLookup TableSet::junction(double voltage, double temperature) const {
  if (tables_.size() == 1 && temperature == tables_.front().temperature && voltage >= junction_first_ &&
      voltage <= junction_last_)
    return junction_between(tables_.front().junction.current.data(), junction_first_, junction_scale_,
                            junction_lower_, voltage);
  return junction_of_set(voltage, temperature);
}

}  // namespace uftex::table
