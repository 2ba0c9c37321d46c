// ============================================================================
//  table.cpp  Device table storage, file format and lookup
// ============================================================================
#include "table/table.hpp"

#include "ngspice/sha256.hpp"

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <random>
#include <sstream>

namespace uftex::table {

namespace fs = std::filesystem;

const char* const quantity_names[quantity_count] = {"id", "qg", "qd", "qs", "qb"};

namespace {

// ----------------------------------------------------------------------------
//  Helpers
// ----------------------------------------------------------------------------
constexpr char          magic[8]       = {'U', 'F', 'T', 'X', 'T', 'A', 'B', 'L'};
constexpr std::uint32_t format_version = 2;
constexpr std::size_t   digest_length  = 64;

std::string number(double value) {
  std::ostringstream text;
  text.precision(12);
  text << value;
  return text.str();
}

std::string describe(const DeviceTable& table) {
  return table.device + " " + table.corner + " " + number(table.temperature) + " C";
}

Quantity checked(Quantity quantity) {
  if (quantity < 0 || quantity >= quantity_count)
    throw TableError("table: quantity " + std::to_string(static_cast<int>(quantity)) + " does not exist");
  return quantity;
}

std::size_t point_count(const Grid& grid) { return grid.vbs.size() * grid.vgs.size() * grid.vds.size(); }

// Structure of a whole table. The message starts with where, which names the file or the table.
void validate(const DeviceTable& table, const std::string& where) {
  if (!std::isfinite(table.temperature)) throw TableError(where + ": temperature is not finite");

  const std::pair<const char*, const std::vector<double>*> axes[] = {
      {"Vgs", &table.grid.vgs}, {"Vds", &table.grid.vds}, {"Vbs", &table.grid.vbs}};
  for (const auto& [name, axis] : axes) {
    if (axis->size() < 2)
      throw TableError(where + ": " + name + " axis has " + std::to_string(axis->size()) +
                       " points, at least 2 are needed");
    for (std::size_t n = 0; n < axis->size(); ++n) {
      if (!std::isfinite((*axis)[n])) throw TableError(where + ": " + name + " axis holds a non-finite value");
      if (n > 0 && !((*axis)[n] > (*axis)[n - 1]))
        throw TableError(where + ": " + name + " axis is not strictly rising at " + number((*axis)[n]));
    }
  }

  const std::size_t expected = point_count(table.grid);
  for (int q = 0; q < quantity_count; ++q) {
    const std::vector<double>& values = table.values[q];
    if (values.size() != expected)
      throw TableError(where + ": " + quantity_names[q] + " holds " + std::to_string(values.size()) +
                       " values, the grid has " + std::to_string(expected));
    for (double value : values)
      if (!std::isfinite(value)) throw TableError(where + ": " + quantity_names[q] + " holds a non-finite value");
  }

  // junction curve on an evenly spaced voltage axis
  const Junction& junction = table.junction;
  if (junction.voltage.size() < 2)
    throw TableError(where + ": junction curve has " + std::to_string(junction.voltage.size()) +
                     " points, at least 2 are needed");
  if (junction.current.size() != junction.voltage.size())
    throw TableError(where + ": junction curve holds " + std::to_string(junction.current.size()) +
                     " currents for " + std::to_string(junction.voltage.size()) + " voltages");
  const double first = junction.voltage.front(), last = junction.voltage.back();
  if (!std::isfinite(first) || !std::isfinite(last) || !(last > first))
    throw TableError(where + ": junction voltages are not rising");
  const double step = (last - first) / static_cast<double>(junction.voltage.size() - 1);
  for (std::size_t n = 0; n < junction.voltage.size(); ++n) {
    const double expected = first + static_cast<double>(n) * step;
    if (!(std::abs(junction.voltage[n] - expected) <= 1e-9 * std::max(1.0, std::abs(expected))))
      throw TableError(where + ": junction voltages are not evenly spaced at " + number(junction.voltage[n]));
    if (!std::isfinite(junction.current[n])) throw TableError(where + ": junction curve holds a non-finite current");
  }
}

// ----------------------------------------------------------------------------
//  Encoding
// ----------------------------------------------------------------------------
// Every number is little-endian. Strings and arrays carry a 64-bit count ahead of their content.
void put_u64(std::string& data, std::uint64_t value) {
  for (int byte = 0; byte < 8; ++byte) data.push_back(static_cast<char>((value >> (8 * byte)) & 0xff));
}

void put_u32(std::string& data, std::uint32_t value) {
  for (int byte = 0; byte < 4; ++byte) data.push_back(static_cast<char>((value >> (8 * byte)) & 0xff));
}

void put_double(std::string& data, double value) {
  std::uint64_t bits = 0;
  std::memcpy(&bits, &value, sizeof bits);
  put_u64(data, bits);
}

void put_string(std::string& data, const std::string& text) {
  put_u64(data, text.size());
  data += text;
}

void put_array(std::string& data, const std::vector<double>& values) {
  put_u64(data, values.size());
  for (double value : values) put_double(data, value);
}

std::string temporary_suffix() {
  std::random_device source;
  std::ostringstream suffix;
  suffix << ".tmp-" << ::getpid() << '-' << std::hex << source() << source();
  return suffix.str();
}

// ----------------------------------------------------------------------------
//  Decoding
// ----------------------------------------------------------------------------
class Reader {
 public:
  Reader(const std::string& data, const std::string& path) : data_(data), path_(path) {}

  std::size_t position() const { return position_; }
  std::size_t remaining() const { return data_.size() - position_; }

  const char* take(std::size_t length) {
    if (length > remaining()) throw TableError("table file " + path_ + ": truncated");
    const char* start = data_.data() + position_;
    position_ += length;
    return start;
  }

  std::uint64_t u64() {
    const auto* bytes = reinterpret_cast<const unsigned char*>(take(8));
    std::uint64_t value = 0;
    for (int byte = 7; byte >= 0; --byte) value = (value << 8) | bytes[byte];
    return value;
  }

  std::uint32_t u32() {
    const auto* bytes = reinterpret_cast<const unsigned char*>(take(4));
    std::uint32_t value = 0;
    for (int byte = 3; byte >= 0; --byte) value = (value << 8) | bytes[byte];
    return value;
  }

  double real() {
    const std::uint64_t bits = u64();
    double value = 0;
    std::memcpy(&value, &bits, sizeof value);
    return value;
  }

  std::string text() {
    const std::uint64_t length = u64();
    if (length > remaining()) throw TableError("table file " + path_ + ": truncated");
    return std::string(take(length), length);
  }

  // The count is checked against the bytes left before anything is allocated
  std::vector<double> array() {
    const std::uint64_t count = u64();
    if (count > remaining() / 8) throw TableError("table file " + path_ + ": truncated");
    std::vector<double> values(count);
    for (double& value : values) value = real();
    return values;
  }

 private:
  const std::string& data_;
  const std::string& path_;
  std::size_t        position_ = 0;
};

// ----------------------------------------------------------------------------
//  Interpolation
// ----------------------------------------------------------------------------
// Bracketing interval of one axis. The weight is 0 on the lower point and 1 on the upper one.
struct Interval {
  std::size_t lower  = 0;
  double      weight = 0;
  double      slope  = 0;   // d weight / d voltage
};

struct Rate {
  double vgs = 0;
  double vds = 0;
  double vbs = 0;
};

using AxisIndex = TableSet::AxisIndex;

[[noreturn]] __attribute__((noinline, cold)) void refuse(const std::vector<double>& axis, double x, const char* name,
                                                        const DeviceTable& table) {
  if (axis.size() < 2)
    throw TableError("table " + describe(table) + ": " + name + " axis has fewer than 2 points");
  throw TableError("table " + describe(table) + ": " + name + " = " + number(x) + " V is outside the grid [" +
                   number(axis.front()) + ", " + number(axis.back()) + "]");
}

// The interval is the last one whose lower end is at or below x, from a binary search
Interval locate(const std::vector<double>& axis, double x, const char* name, const DeviceTable& table) {
  if (axis.size() < 2 || !(x >= axis.front() && x <= axis.back())) refuse(axis, x, name, table);

  // a point on the last grid value stays in the last interval
  const auto        above = std::upper_bound(axis.begin(), axis.end(), x);
  const std::size_t lower = std::min<std::size_t>(std::distance(axis.begin(), above) - 1, axis.size() - 2);
  const double      step  = axis[lower + 1] - axis[lower];

  Interval interval;
  interval.lower  = lower;
  interval.weight = (x - axis[lower]) / step;
  interval.slope  = 1 / step;
  return interval;
}

// The same interval from the bucket of x and a walk to the neighbouring interval, with the
// slope that the index holds
inline Interval locate(const std::vector<double>& axis, double x, const char* name, const DeviceTable& table,
                       const AxisIndex& index) {
  const double*     grid = axis.data();
  const std::size_t last = axis.size() - 1;
  if (!(x >= grid[0] && x <= grid[last])) refuse(axis, x, name, table);

  const double at     = (x - index.origin) * index.scale;
  std::size_t  lower  = index.lower[std::min<std::size_t>(at > 0 ? static_cast<std::size_t>(at) : 0,
                                                          index.lower.size() - 1)];
  while (lower + 1 < last && grid[lower + 1] <= x) ++lower;
  while (lower > 0 && grid[lower] > x) --lower;
  return {lower, (x - grid[lower]) / (grid[lower + 1] - grid[lower]), index.slope[lower]};
}

// a at weight 0, b at weight 1, carrying the gradients of both ends and of the weight
inline Lookup linear_blend(const Lookup& a, const Lookup& b, double weight, const Rate& rate) {
  const double u          = weight;
  const double difference = b.value - a.value;
  Lookup       out;
  out.value = (1 - u) * a.value + u * b.value;
  out.d_vgs = (1 - u) * a.d_vgs + u * b.d_vgs + difference * rate.vgs;
  out.d_vds = (1 - u) * a.d_vds + u * b.d_vds + difference * rate.vds;
  out.d_vbs = (1 - u) * a.d_vbs + u * b.d_vbs + difference * rate.vbs;
  return out;
}

Lookup blend(const Lookup& a, const Lookup& b, double weight, const Rate& rate, bool logarithmic) {
  const double u = weight;
  Lookup out;

  // a^(1-u) b^u as a exp(u ln(b/a)), one exponential in place of two powers, exact at both ends
  if (logarithmic && a.value > 0 && b.value > 0) {
    const double ratio = std::log(b.value / a.value);
    const double value = u == 0 ? a.value : u == 1 ? b.value : a.value * std::exp(u * ratio);
    out.value = value;
    out.d_vgs = value * ((1 - u) * a.d_vgs / a.value + u * b.d_vgs / b.value + ratio * rate.vgs);
    out.d_vds = value * ((1 - u) * a.d_vds / a.value + u * b.d_vds / b.value + ratio * rate.vds);
    out.d_vbs = value * ((1 - u) * a.d_vbs / a.value + u * b.d_vbs / b.value + ratio * rate.vbs);
    return out;
  }

  // Both ends at zero current, as on the Vds = 0 line. Their log blend vanishes there with the
  // log blend of their slopes, which is taken so that the slope at Vds = 0 equals its limit.
  if (logarithmic && a.value == 0 && b.value == 0) {
    const auto slope = [u](double from, double to) {
      return from > 0 && to > 0 ? std::pow(from, 1 - u) * std::pow(to, u) : (1 - u) * from + u * to;
    };
    out.d_vgs = slope(a.d_vgs, b.d_vgs);
    out.d_vds = slope(a.d_vds, b.d_vds);
    out.d_vbs = slope(a.d_vbs, b.d_vbs);
    return out;
  }

  return linear_blend(a, b, weight, rate);
}

struct Place {
  Interval gate, drain, body;
};

Place place(const DeviceTable& table, double vgs, double vds, double vbs) {
  return {locate(table.grid.vgs, vgs, "Vgs", table), locate(table.grid.vds, vds, "Vds", table),
          locate(table.grid.vbs, vbs, "Vbs", table)};
}

inline Place place(const DeviceTable& table, double vgs, double vds, double vbs, const AxisIndex* axes) {
  return {locate(table.grid.vgs, vgs, "Vgs", table, axes[0]), locate(table.grid.vds, vds, "Vds", table, axes[1]),
          locate(table.grid.vbs, vbs, "Vbs", table, axes[2])};
}

// Four buckets per grid interval on average
AxisIndex index_axis(const std::vector<double>& axis) {
  AxisIndex index;
  const std::size_t buckets = 4 * (axis.size() - 1);
  index.origin = axis.front();
  index.scale  = buckets / (axis.back() - axis.front());
  index.lower.resize(buckets);
  for (std::size_t k = 0; k < buckets; ++k) {
    const auto above = std::upper_bound(axis.begin(), axis.end(), index.origin + k / index.scale);
    index.lower[k]   = std::min<std::size_t>(std::max<std::ptrdiff_t>(std::distance(axis.begin(), above) - 1, 0),
                                             axis.size() - 2);
  }
  for (std::size_t k = 0; k + 1 < axis.size(); ++k) index.slope.push_back(1 / (axis[k + 1] - axis[k]));
  return index;
}

// The linear case of the three blends below, with their arithmetic written out, so the
// results are the same to the last bit. `value(k)` is the value k places after the lowest corner
// of the grid cell, in a layout with Vds fastest.
template <class Value>
Lookup trilinear(const Value& value_at, std::size_t gate_step, std::size_t plane_step, const Place& at) {
  const double u = at.gate.weight, v = at.drain.weight, w = at.body.weight;
  double value[2], slope_gate[2], slope_drain[2];
  for (std::size_t p = 0; p < 2; ++p) {
    const std::size_t o         = p * plane_step;
    const double      c0        = value_at(o);
    const double      c1        = value_at(o + 1);
    const double      gate0     = value_at(o + gate_step);
    const double      gate1     = value_at(o + gate_step + 1);
    const double      line_low  = (1 - u) * c0 + u * gate0;
    const double      line_high = (1 - u) * c1 + u * gate1;
    const double      gate_low  = (gate0 - c0) * at.gate.slope;
    const double      gate_high = (gate1 - c1) * at.gate.slope;
    value[p]       = (1 - v) * line_low + v * line_high;
    slope_gate[p]  = (1 - v) * gate_low + v * gate_high;
    slope_drain[p] = (line_high - line_low) * at.drain.slope;
  }
  Lookup out;
  out.value = (1 - w) * value[0] + w * value[1];
  out.d_vgs = (1 - w) * slope_gate[0] + w * slope_gate[1];
  out.d_vds = (1 - w) * slope_drain[0] + w * slope_drain[1];
  out.d_vbs = (value[1] - value[0]) * at.body.slope;
  return out;
}

// Vgs within each Vds line, Vds within each Vbs plane, then between the planes
Lookup forward(const DeviceTable& table, Quantity quantity, const Place& at) {
  const Interval& gate  = at.gate;
  const Interval& drain = at.drain;
  const Interval& body  = at.body;
  const bool logarithmic = quantity == id;

  // The interval indices come from locate, so only the column length is checked here
  const std::vector<double>& column = table.values[checked(quantity)];
  if (column.size() != point_count(table.grid))
    throw TableError("table " + describe(table) + ": " + quantity_names[quantity] + " holds " +
                     std::to_string(column.size()) + " values, the grid has " + std::to_string(point_count(table.grid)));
  const std::size_t gates = table.grid.vgs.size(), drains = table.grid.vds.size();
  if (!logarithmic) {
    const double* corner = column.data() + (body.lower * gates + gate.lower) * drains + drain.lower;
    return trilinear([corner](std::size_t k) { return corner[k]; }, drains, gates * drains, at);
  }

  Lookup planes[2];
  for (std::size_t p = 0; p < 2; ++p) {
    Lookup lines[2];
    for (std::size_t l = 0; l < 2; ++l) {
      const std::size_t n = ((body.lower + p) * gates + gate.lower) * drains + drain.lower + l;
      Lookup low, high;
      low.value  = column[n];
      high.value = column[n + drains];
      lines[l] = blend(low, high, gate.weight, {gate.slope, 0, 0}, logarithmic);
    }
    planes[p] = blend(lines[0], lines[1], drain.weight, {0, drain.slope, 0}, false);
  }
  return blend(planes[0], planes[1], body.weight, {0, 0, body.slope}, logarithmic);
}

Lookup forward(const DeviceTable& table, Quantity quantity, double vgs, double vds, double vbs) {
  return forward(table, quantity, place(table, vgs, vds, vbs));
}

// ----------------------------------------------------------------------------
//  Lookup of every quantity on the nodes of a table set
// ----------------------------------------------------------------------------
using Node = TableSet::Node;

// The functions below give the results of blend() and linear_blend() on the same operands with
// the arithmetic written out. Terms that those multiply by a zero rate or add as a zero slope are
// left out, which can change only the sign of a zero.

// a^(1-u) b^u of two slopes of one sign, else their linear blend, as blend() takes it where both
// currents are zero
inline double slope_blend(double from, double to, double u) {
  return from > 0 && to > 0 ? std::pow(from, 1 - u) * std::pow(to, u) : (1 - u) * from + u * to;
}

// One Vgs line of Id. The log step comes from the node, where it was taken as log(b / a) once.
inline void gate_line(const Node& low, const Node& high, const Interval& gate, double& value, double& slope) {
  const double a = low.value[id], b = high.value[id];
  const double u = gate.weight;
  if (a > 0 && b > 0) {
    const double ratio = low.gate_ratio;
    value = u == 0 ? a : u == 1 ? b : a * std::exp(u * ratio);
    slope = value * (ratio * gate.slope);
  } else if (a == 0 && b == 0) {
    value = 0;
    slope = 0;
  } else {
    value = (1 - u) * a + u * b;
    slope = (b - a) * gate.slope;
  }
}

// Log blend of Id between two points with all three slopes, either across the Vbs planes with
// the weight's slope along Vbs or between temperatures
template <bool across_planes>
inline Lookup current_blend(const Lookup& a, const Lookup& b, double u, double body_slope = 0) {
  Lookup out;
  if (a.value > 0 && b.value > 0) {
    const double ratio = std::log(b.value / a.value);
    const double value = u == 0 ? a.value : u == 1 ? b.value : a.value * std::exp(u * ratio);
    out.value = value;
    out.d_vgs = value * ((1 - u) * a.d_vgs / a.value + u * b.d_vgs / b.value);
    out.d_vds = value * ((1 - u) * a.d_vds / a.value + u * b.d_vds / b.value);
    out.d_vbs = across_planes ? value * (ratio * body_slope)
                              : value * ((1 - u) * a.d_vbs / a.value + u * b.d_vbs / b.value);
    return out;
  }
  if (a.value == 0 && b.value == 0) {
    out.d_vgs = slope_blend(a.d_vgs, b.d_vgs, u);
    out.d_vds = slope_blend(a.d_vds, b.d_vds, u);
    out.d_vbs = slope_blend(a.d_vbs, b.d_vbs, u);
    return out;
  }
  out.value = (1 - u) * a.value + u * b.value;
  out.d_vgs = (1 - u) * a.d_vgs + u * b.d_vgs;
  out.d_vds = (1 - u) * a.d_vds + u * b.d_vds;
  out.d_vbs = across_planes ? (b.value - a.value) * body_slope : (1 - u) * a.d_vbs + u * b.d_vbs;
  return out;
}

// Every quantity of one table, the charges side by side in the order of Quantity
constexpr int charges = quantity_count - 1;

struct Forward {
  Lookup current;
  double value[charges], gate[charges], drain[charges], body[charges];   // charge and its slopes
};

inline void forward_all(const Node* nodes, std::size_t gates, std::size_t drains, const Place& at, Forward& out) {
  const std::size_t plane_step = gates * drains;
  const Node*       corner     = nodes + (at.body.lower * gates + at.gate.lower) * drains + at.drain.lower;
  const double      u = at.gate.weight, v = at.drain.weight, w = at.body.weight;

  // Id: log along Vgs, linear along Vds, log between the Vbs planes
  Lookup planes[2];
  for (std::size_t p = 0; p < 2; ++p) {
    const Node* line = corner + p * plane_step;
    double low, low_slope, high, high_slope;
    gate_line(line[0], line[drains], at.gate, low, low_slope);
    gate_line(line[1], line[drains + 1], at.gate, high, high_slope);
    planes[p].value = (1 - v) * low + v * high;
    planes[p].d_vgs = (1 - v) * low_slope + v * high_slope;
    planes[p].d_vds = (high - low) * at.drain.slope;
  }
  out.current = current_blend<true>(planes[0], planes[1], w, at.body.slope);

  // charges, each in the arithmetic of trilinear()
  double value[2][charges], slope_gate[2][charges], slope_drain[2][charges];
  for (std::size_t p = 0; p < 2; ++p) {
    const Node*   c     = corner + p * plane_step;
    const double* c0    = &c[0].value[qg];
    const double* c1    = &c[1].value[qg];
    const double* gate0 = &c[drains].value[qg];
    const double* gate1 = &c[drains + 1].value[qg];
    for (int q = 0; q < charges; ++q) {
      const double line_low  = (1 - u) * c0[q] + u * gate0[q];
      const double line_high = (1 - u) * c1[q] + u * gate1[q];
      const double gate_low  = (gate0[q] - c0[q]) * at.gate.slope;
      const double gate_high = (gate1[q] - c1[q]) * at.gate.slope;
      value[p][q]       = (1 - v) * line_low + v * line_high;
      slope_gate[p][q]  = (1 - v) * gate_low + v * gate_high;
      slope_drain[p][q] = (line_high - line_low) * at.drain.slope;
    }
  }
  for (int q = 0; q < charges; ++q) {
    out.value[q] = (1 - w) * value[0][q] + w * value[1][q];
    out.gate[q]  = (1 - w) * slope_gate[0][q] + w * slope_gate[1][q];
    out.drain[q] = (1 - w) * slope_drain[0][q] + w * slope_drain[1][q];
    out.body[q]  = (value[1][q] - value[0][q]) * at.body.slope;
  }
}

// Linear blend of the charges between two temperatures
inline void charge_blend(const Forward& a, const Forward& b, double u, Forward& out) {
  for (int q = 0; q < charges; ++q) {
    out.value[q] = (1 - u) * a.value[q] + u * b.value[q];
    out.gate[q]  = (1 - u) * a.gate[q] + u * b.gate[q];
    out.drain[q] = (1 - u) * a.drain[q] + u * b.drain[q];
    out.body[q]  = (1 - u) * a.body[q] + u * b.body[q];
  }
}

// Drain-source exchange
Quantity mirrored(Quantity quantity) {
  if (quantity == qd) return qs;
  if (quantity == qs) return qd;
  return quantity;
}

void check_pair(const DeviceTable& low, const DeviceTable& high, double temperature) {
  if (low.device != high.device || low.corner != high.corner)
    throw TableError("table: cannot blend " + describe(low) + " with " + describe(high));
  if (!(low.grid.vgs == high.grid.vgs && low.grid.vds == high.grid.vds && low.grid.vbs == high.grid.vbs &&
        low.junction.voltage == high.junction.voltage))
    throw TableError("table: " + describe(low) + " and " + describe(high) + " have different grids");
  if (!(low.temperature < high.temperature))
    throw TableError("table: " + describe(low) + " must be below " + describe(high));
  if (!(temperature >= low.temperature && temperature <= high.temperature))
    throw TableError("table " + low.device + " " + low.corner + ": " + number(temperature) +
                     " C is outside the tables at " + number(low.temperature) + " and " +
                     number(high.temperature) + " C");
}

Lookup unmirror(const Lookup& mirror, Quantity quantity) {
  const double sign = quantity == id ? -1.0 : 1.0;
  Lookup out;
  out.value = sign * mirror.value;
  out.d_vgs = sign * mirror.d_vgs;
  out.d_vds = -sign * (mirror.d_vgs + mirror.d_vds + mirror.d_vbs);
  out.d_vbs = sign * mirror.d_vbs;
  return out;
}

}  // namespace

// ----------------------------------------------------------------------------
//  DeviceTable
// ----------------------------------------------------------------------------
std::size_t DeviceTable::index(std::size_t vbs, std::size_t vgs, std::size_t vds) const {
  if (vbs >= grid.vbs.size() || vgs >= grid.vgs.size() || vds >= grid.vds.size())
    throw TableError("table " + describe(*this) + ": point [" + std::to_string(vbs) + "][" + std::to_string(vgs) +
                     "][" + std::to_string(vds) + "] is outside a grid of " + std::to_string(grid.vbs.size()) +
                     " x " + std::to_string(grid.vgs.size()) + " x " + std::to_string(grid.vds.size()));
  return (vbs * grid.vgs.size() + vgs) * grid.vds.size() + vds;
}

double DeviceTable::at(Quantity quantity, std::size_t vbs, std::size_t vgs, std::size_t vds) const {
  const std::vector<double>& column = values[checked(quantity)];
  const std::size_t n = index(vbs, vgs, vds);
  if (n >= column.size())
    throw TableError("table " + describe(*this) + ": " + quantity_names[quantity] + " holds " +
                     std::to_string(column.size()) + " values, the grid has " + std::to_string(point_count(grid)));
  return column[n];
}

double& DeviceTable::at(Quantity quantity, std::size_t vbs, std::size_t vgs, std::size_t vds) {
  const DeviceTable& self = *this;
  self.at(quantity, vbs, vgs, vds);
  return values[quantity][index(vbs, vgs, vds)];
}

// ----------------------------------------------------------------------------
//  File
// ----------------------------------------------------------------------------
void write_table(const DeviceTable& table, const std::string& path) {
  validate(table, "table file " + path);

  // content
  std::string data(magic, sizeof magic);
  put_u32(data, format_version);
  put_string(data, table.device);
  put_string(data, table.corner);
  put_double(data, table.temperature);
  put_string(data, table.cache_key);
  put_array(data, table.grid.vgs);
  put_array(data, table.grid.vds);
  put_array(data, table.grid.vbs);
  for (const std::vector<double>& values : table.values) put_array(data, values);
  put_array(data, table.junction.voltage);
  put_array(data, table.junction.current);
  data += ngspice::sha256_hex(data);

  // write and rename
  std::error_code error;
  const fs::path target(path);
  if (target.has_parent_path()) fs::create_directories(target.parent_path(), error);
  if (error) throw TableError("table file " + path + ": cannot create its directory");

  const std::string temporary = path + temporary_suffix();
  {
    std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
    stream.write(data.data(), static_cast<std::streamsize>(data.size()));
    stream.close();
    if (!stream) {
      fs::remove(temporary, error);
      throw TableError("table file " + path + ": cannot write " + temporary);
    }
  }

  fs::rename(temporary, target, error);
  if (error) {
    fs::remove(temporary, error);
    throw TableError("table file " + path + ": cannot rename " + temporary + " to it");
  }
}

DeviceTable read_table(const std::string& path, const std::string& device, const std::string& corner,
                       double temperature) {
  const std::string where = "table file " + path;

  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw TableError(where + ": cannot be opened");
  const std::string data((std::istreambuf_iterator<char>(stream)), std::istreambuf_iterator<char>());
  if (stream.bad()) throw TableError(where + ": cannot be read");

  // header
  const std::size_t head = std::min(data.size(), sizeof magic);
  if (data.compare(0, head, magic, head) != 0) throw TableError(where + ": bad magic, not a device table");
  if (data.size() < sizeof magic) throw TableError(where + ": truncated");

  Reader reader(data, path);
  reader.take(sizeof magic);
  const std::uint32_t version = reader.u32();
  if (version != format_version)
    throw TableError(where + ": format version " + std::to_string(version) + ", expected " +
                     std::to_string(format_version));

  // content
  DeviceTable table;
  table.device      = reader.text();
  table.corner      = reader.text();
  table.temperature = reader.real();
  table.cache_key   = reader.text();
  table.grid.vgs    = reader.array();
  table.grid.vds    = reader.array();
  table.grid.vbs    = reader.array();
  for (std::vector<double>& values : table.values) values = reader.array();
  table.junction.voltage = reader.array();
  table.junction.current = reader.array();

  // checksum
  const std::size_t body = reader.position();
  if (reader.remaining() < digest_length) throw TableError(where + ": truncated");
  if (reader.remaining() > digest_length)
    throw TableError(where + ": " + std::to_string(reader.remaining() - digest_length) + " bytes after the checksum");
  if (ngspice::sha256_hex(data.substr(0, body)) != data.substr(body))
    throw TableError(where + ": checksum mismatch");

  validate(table, where);

  // identity, with the temperature compared exactly as stored
  if (table.device != device || table.corner != corner || table.temperature != temperature)
    throw TableError(where + ": holds " + describe(table) + ", expected " + device + " " + corner + " " +
                     number(temperature) + " C");
  return table;
}

// ----------------------------------------------------------------------------
//  Lookup
// ----------------------------------------------------------------------------
Lookup lookup(const DeviceTable& table, Quantity quantity, double vgs, double vds, double vbs) {
  checked(quantity);
  if (vds < 0) return unmirror(forward(table, mirrored(quantity), vgs - vds, -vds, vbs - vds), quantity);
  return forward(table, quantity, vgs, vds, vbs);
}

// Both tables are read in the frame with Vds >= 0, so a reversed current is also blended in log form
Lookup lookup(const DeviceTable& low, const DeviceTable& high, Quantity quantity, double vgs, double vds,
              double vbs, double temperature) {
  checked(quantity);
  check_pair(low, high, temperature);

  const double weight = (temperature - low.temperature) / (high.temperature - low.temperature);
  if (vds < 0) {
    const Quantity other = mirrored(quantity);
    const Lookup a = forward(low, other, vgs - vds, -vds, vbs - vds);
    const Lookup b = forward(high, other, vgs - vds, -vds, vbs - vds);
    return unmirror(blend(a, b, weight, {}, other == id), quantity);
  }
  const Lookup a = forward(low, quantity, vgs, vds, vbs);
  const Lookup b = forward(high, quantity, vgs, vds, vbs);
  return blend(a, b, weight, {}, quantity == id);
}

// ----------------------------------------------------------------------------
//  Junction
// ----------------------------------------------------------------------------
namespace {

// Intervals a volt of the evenly spaced junction axis
double junction_scale(const DeviceTable& table) {
  const std::vector<double>& axis = table.junction.voltage;
  return static_cast<double>(axis.size() - 1) / (axis.back() - axis.front());
}

inline JunctionLookup junction_on(const DeviceTable& table, double scale, double voltage) {
  const std::vector<double>& axis = table.junction.voltage;
  if (!(voltage >= axis.front() && voltage <= axis.back())) refuse(axis, voltage, "junction voltage", table);
  return junction_between(table.junction.current.data(), axis.front(), scale, axis.size() - 2, voltage);
}

}  // namespace

JunctionLookup junction_current(const DeviceTable& table, double voltage) {
  const std::vector<double>& axis = table.junction.voltage;
  if (axis.size() < 2 || table.junction.current.size() != axis.size())
    throw TableError("table " + describe(table) + ": no junction curve");
  return junction_on(table, junction_scale(table), voltage);
}

JunctionLookup junction_current(const DeviceTable& low, const DeviceTable& high, double voltage, double temperature) {
  check_pair(low, high, temperature);
  const double   u = (temperature - low.temperature) / (high.temperature - low.temperature);
  const JunctionLookup a = junction_current(low, voltage), b = junction_current(high, voltage);
  const Lookup   blended = blend({a.value, 0, a.slope, 0}, {b.value, 0, b.slope, 0}, u, {}, true);
  return {blended.value, blended.d_vds};
}

// The grid is located once for every quantity and both tables
namespace {

// As lookup_all_unchecked below, on the nodes of a table set
Lookups lookup_all_nodes(const DeviceTable& low, const Node* low_nodes, const Node* high_nodes,
                         const AxisIndex* axes, double vgs, double vds, double vbs, double weight) {
  const bool  reversed = vds < 0;
  const Place at = reversed ? place(low, vgs - vds, -vds, vbs - vds, axes) : place(low, vgs, vds, vbs, axes);
  const std::size_t gates = low.grid.vgs.size(), drains = low.grid.vds.size();

  Forward first;
  forward_all(low_nodes, gates, drains, at, first);
  if (high_nodes) {
    Forward second;
    forward_all(high_nodes, gates, drains, at, second);
    first.current = current_blend<false>(first.current, second.current, weight);
    charge_blend(first, second, weight, first);
  }

  // a reversed device reads the exchanged drain and source charges and returns the caller's slopes
  const auto charge = [&](Quantity quantity) {
    const int    read = (reversed ? mirrored(quantity) : quantity) - qg;
    const Lookup value{first.value[read], first.gate[read], first.drain[read], first.body[read]};
    return reversed ? unmirror(value, quantity) : value;
  };
  static_assert(id == 0 && qg == 1 && qd == 2 && qs == 3 && qb == 4, "Lookups in the order of Quantity");
  return {reversed ? unmirror(first.current, id) : first.current, charge(qg), charge(qd), charge(qs), charge(qb)};
}

Lookups lookup_all_unchecked(const DeviceTable& low, const DeviceTable* high, double vgs, double vds, double vbs,
                             double weight) {
  const bool  reversed = vds < 0;
  const Place at       = reversed ? place(low, vgs - vds, -vds, vbs - vds) : place(low, vgs, vds, vbs);
  Lookups     out;
  for (int q = 0; q < quantity_count; ++q) {
    const Quantity quantity = static_cast<Quantity>(q);
    const Quantity read     = reversed ? mirrored(quantity) : quantity;
    Lookup         value    = forward(low, read, at);
    if (high) value = blend(value, forward(*high, read, at), weight, {}, read == id);
    out[q] = reversed ? unmirror(value, quantity) : value;
  }
  return out;
}

}  // namespace

Lookups lookup_all(const DeviceTable& table, double vgs, double vds, double vbs) {
  return lookup_all_unchecked(table, nullptr, vgs, vds, vbs, 0);
}

Lookups lookup_all(const DeviceTable& low, const DeviceTable& high, double vgs, double vds, double vbs,
                   double temperature) {
  check_pair(low, high, temperature);
  return lookup_all_unchecked(low, &high, vgs, vds, vbs,
                              (temperature - low.temperature) / (high.temperature - low.temperature));
}

DeviceTable blend_tables(const DeviceTable& low, const DeviceTable& high, double temperature) {
  check_pair(low, high, temperature);
  const double weight = (temperature - low.temperature) / (high.temperature - low.temperature);

  DeviceTable table;
  table.device      = low.device;
  table.corner      = low.corner;
  table.temperature = temperature;
  table.cache_key   = ngspice::sha256_hex(low.cache_key + " " + high.cache_key + " " + number(temperature));
  table.grid        = low.grid;
  for (int q = 0; q < quantity_count; ++q) {
    const std::vector<double>& a = low.values[q];
    const std::vector<double>& b = high.values[q];
    std::vector<double>&       blended = table.values[q];
    blended.resize(a.size());
    for (std::size_t n = 0; n < a.size(); ++n) {
      const Lookup at_low{a[n]}, at_high{b[n]};
      blended[n] = blend(at_low, at_high, weight, {}, q == id).value;
    }
  }
  table.junction.voltage = low.junction.voltage;
  table.junction.current.resize(low.junction.current.size());
  for (std::size_t n = 0; n < low.junction.current.size(); ++n) {
    const Lookup at_low{low.junction.current[n]}, at_high{high.junction.current[n]};
    table.junction.current[n] = blend(at_low, at_high, weight, {}, true).value;
  }
  return table;
}

// ----------------------------------------------------------------------------
//  TableSet
// ----------------------------------------------------------------------------
void TableSet::add(DeviceTable table) {
  validate(table, "table " + describe(table));

  if (!tables_.empty()) {
    const DeviceTable& first = tables_.front();
    if (table.device != first.device || table.corner != first.corner)
      throw TableError("table set of " + first.device + " " + first.corner + ": cannot take " + describe(table));
    if (!(table.grid.vgs == first.grid.vgs && table.grid.vds == first.grid.vds && table.grid.vbs == first.grid.vbs &&
          table.junction.voltage == first.junction.voltage))
      throw TableError("table set of " + first.device + " " + first.corner + ": " + describe(table) +
                       " has another grid");
    for (const DeviceTable& held : tables_)
      if (held.temperature == table.temperature)
        throw TableError("table set of " + first.device + " " + first.corner + ": " + describe(table) +
                         " is already held");
  }

  // every quantity of a node together, with the log step of Id along Vgs
  const std::size_t gates = table.grid.vgs.size(), drains = table.grid.vds.size();
  const std::vector<double>& current = table.values[id];
  std::vector<Node>          nodes(current.size());
  for (std::size_t n = 0; n < nodes.size(); ++n) {
    for (int q = 0; q < quantity_count; ++q) nodes[n].value[q] = table.values[q][n];
    const bool   inside = (n / drains) % gates + 1 < gates;
    const double a = current[n], b = inside ? current[n + drains] : 0;
    nodes[n].gate_ratio = inside && a > 0 && b > 0 ? std::log(b / a) : 0;
  }

  const auto place = std::upper_bound(tables_.begin(), tables_.end(), table.temperature,
                                      [](double t, const DeviceTable& held) { return t < held.temperature; });
  nodes_.insert(nodes_.begin() + (place - tables_.begin()), std::move(nodes));
  junction_scale_ = junction_scale(table);
  junction_first_ = table.junction.voltage.front();
  junction_last_  = table.junction.voltage.back();
  junction_lower_ = table.junction.voltage.size() - 2;
  if (tables_.empty()) axes_ = {index_axis(table.grid.vgs), index_axis(table.grid.vds), index_axis(table.grid.vbs)};
  tables_.insert(place, std::move(table));
}

void TableSet::refuse_temperature(double temperature) const {
  if (tables_.empty()) throw TableError("table set: no tables");
  const DeviceTable& first = tables_.front();
  throw TableError("table set of " + first.device + " " + first.corner + ": " + number(temperature) +
                   " C is outside the tables from " + number(first.temperature) + " to " +
                   number(tables_.back().temperature) + " C");
}

inline std::size_t TableSet::upper_of(double temperature) const {
  if (tables_.empty() || !(temperature >= tables_.front().temperature && temperature <= tables_.back().temperature))
    refuse_temperature(temperature);
  if (tables_.size() == 1) return 0;

  // a point on an inner table temperature takes the pair above it
  const auto above = std::upper_bound(tables_.begin(), tables_.end(), temperature,
                                      [](double t, const DeviceTable& held) { return t < held.temperature; });
  return std::min<std::size_t>(std::distance(tables_.begin(), above), tables_.size() - 1);
}

// The tables of a set share their grid, device and corner, which add() checks once
Lookups TableSet::at_all(double vgs, double vds, double vbs, double temperature) const {
  const std::size_t upper = upper_of(temperature);
  if (upper == 0)
    return lookup_all_nodes(tables_.front(), nodes_[0].data(), nullptr, axes_.data(), vgs, vds, vbs, 0);

  const DeviceTable& low   = tables_[upper - 1];
  const DeviceTable& high  = tables_[upper];
  return lookup_all_nodes(low, nodes_[upper - 1].data(), nodes_[upper].data(), axes_.data(), vgs, vds, vbs,
                          (temperature - low.temperature) / (high.temperature - low.temperature));
}

JunctionLookup TableSet::junction_of_set(double voltage, double temperature) const {
  const std::size_t upper = upper_of(temperature);
  if (upper == 0) return junction_on(tables_.front(), junction_scale_, voltage);
  return junction_current(tables_[upper - 1], tables_[upper], voltage, temperature);
}

Lookup TableSet::at(Quantity quantity, double vgs, double vds, double vbs, double temperature) const {
  const std::size_t upper = upper_of(temperature);
  if (upper == 0) return lookup(tables_.front(), quantity, vgs, vds, vbs);
  return lookup(tables_[upper - 1], tables_[upper], quantity, vgs, vds, vbs, temperature);
}

}  // namespace uftex::table
