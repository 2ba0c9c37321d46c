// ============================================================================
//  device_crosscheck.cpp  Device figures against independent batch decks
// ============================================================================
#include "common.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <future>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

using namespace uftex_crosscheck;

// ----------------------------------------------------------------------------
//  Bounds
// ----------------------------------------------------------------------------
// The decks take Vth_sd as the peak of a 10 mV second difference on a 1 mV grid, so it
// lies within half a step of the product's parabola vertex plus a difference bias of
// under 0.1 mV. The gm peak barely moves Vth_le, whose intercept is flat in Vgs there.
// A doubled gate axis moves either by about 0.77 V.
constexpr double vth_sd_bound = 2e-3;   // V
constexpr double vth_le_bound = 1e-3;   // V

// The product takes the least local swing in its window, which lies on the flat base at
// 25 C, and the deck takes the mean over the decade above 1e-16 A. Both decades must agree
// within swing_flatness, which bounds the gap between the two readings.
constexpr double swing_tolerance = 0.01;
constexpr double swing_flatness  = 0.005;

// Both currents are the same DC solution at the same bias. The devices are symmetric
// (ad = as, pd = ps), so drain and source pins swapped together with their biases give the
// same figures, and a swap shows only as the wrong branch being read. The drain and the
// source current at Vgs = 0 differ 17 times for nfet_01v8 and by 1.1 % for pfet_01v8 at
// 25 C (the drain junction and gmin), which the Ioff bound must still tell apart.
constexpr double on_current_tolerance  = 0.005;
constexpr double off_current_tolerance = 0.002;

constexpr double current_floor = 3e-17;   // A, extraction.current_floor of config/default.toml
const char* const below_floor  = "below_floor";

// Decades of the swing reading, A
constexpr double swing_base = 1e-17;
constexpr double swing_low  = 1e-16;
constexpr double swing_high = 1e-15;

const char* const deck_corner      = "tt";
constexpr double  deck_temperature = 25;   // C

// ----------------------------------------------------------------------------
//  Device kinds and terminal signs
// ----------------------------------------------------------------------------
struct DeviceKind {
  std::string device;
  std::string deck;
  bool        p_channel;
};

const std::vector<DeviceKind>& device_kinds() {
  static const std::vector<DeviceKind> kinds = {{"nfet_01v8", "device_nfet.sp", false},
                                                {"pfet_01v8", "device_pfet.sp", true}};
  return kinds;
}

enum class Terminal { drain, source };

// ngspice gives the current into the positive node of a voltage source, so the drain source of
// an n-channel device, which feeds the channel, reads negative and its source source positive
double branch_sign(bool p_channel, Terminal terminal) {
  const double n_channel = terminal == Terminal::drain ? -1.0 : 1.0;
  return p_channel ? -n_channel : n_channel;
}

// ----------------------------------------------------------------------------
//  Independent figures
// ----------------------------------------------------------------------------
const std::vector<std::string> deck_measurements = {
    "curvature_peak_at", "gm_peak_at",    "gm_peak",      "gm_peak_id", "start_current",
    "swing_base_at",     "swing_low_at",  "swing_high_at", "on_drain",   "on_source",
    "off_drain",         "off_source",    "off_bulk"};

struct Independent {
  double vth_sd      = 0;   // V
  double vth_le      = 0;   // V
  double swing       = 0;   // mV/dec, decade above swing_low
  double swing_below = 0;   // mV/dec, decade above swing_base
  double on_drain    = 0;   // A, signed branch currents at |Vds| = VDD
  double on_source   = 0;
  double off_drain   = 0;
  double off_source  = 0;
  double off_bulk    = 0;
};

Independent independent_figures(const std::map<std::string, double>& measured, bool p_channel,
                                const std::string& where) {
  const auto value = [&](const std::string& name) {
    const auto found = measured.find(name);
    if (found == measured.end()) throw CrosscheckError(where + ": no result for " + name);
    if (!std::isfinite(found->second)) throw CrosscheckError(where + ": " + name + " is not finite");
    return found->second;
  };
  Independent figures;

  // Threshold voltages
  figures.vth_sd = value("curvature_peak_at");
  const double gm = value("gm_peak");
  const double id = value("gm_peak_id") * branch_sign(p_channel, Terminal::source);
  if (!(gm > 0)) throw CrosscheckError(where + ": gm at its peak is " + spice_number(gm) + " A/V");
  if (!(id > 0))
    throw CrosscheckError(where + ": the linear source current at the gm peak has the wrong sign (" +
                          spice_number(value("gm_peak_id")) + " A)");
  figures.vth_le = value("gm_peak_at") - id / gm;

  // Swing over two decades, which must lie above the product's window base
  const double start = std::abs(value("start_current"));
  if (!(10 * start <= swing_base))
    throw CrosscheckError(where + ": ten times the current at Vgs = -0.6 V (" + spice_number(10 * start) +
                          " A) lies above the swing decades");
  figures.swing_below = 1e3 * (value("swing_low_at") - value("swing_base_at")) / std::log10(swing_low / swing_base);
  figures.swing       = 1e3 * (value("swing_high_at") - value("swing_low_at")) / std::log10(swing_high / swing_low);
  if (!(figures.swing > 0) || !(figures.swing_below > 0))
    throw CrosscheckError(where + ": the source current does not rise over the swing decades");
  if (std::abs(figures.swing_below - figures.swing) > swing_flatness * figures.swing)
    throw CrosscheckError(where + ": the swing is not flat, " + spice_number(figures.swing_below) + " and " +
                          spice_number(figures.swing) + " mV/dec over the two decades");

  figures.on_drain   = value("on_drain");
  figures.on_source  = value("on_source");
  figures.off_drain  = value("off_drain");
  figures.off_source = value("off_source");
  figures.off_bulk   = value("off_bulk");
  return figures;
}

// ----------------------------------------------------------------------------
//  Product figures
// ----------------------------------------------------------------------------
struct Product {
  double      vth_sd = 0;   // V
  double      vth_le = 0;   // V
  double      swing  = 0;   // mV/dec
  std::string ion;          // A, magnitude or below_floor
  std::string ioff;
};

Product product_figures(const CsvTable& table, const std::string& device) {
  const std::size_t row = device_row(table, device, deck_temperature);
  if (csv_text(table, row, "corner") != deck_corner)
    throw CrosscheckError(table.source + ": " + device + " is at corner " + csv_text(table, row, "corner") +
                          ", not " + deck_corner);
  Product product;
  product.vth_sd = csv_number(table, row, "vth_sd_v");
  product.vth_le = csv_number(table, row, "vth_le_v");
  product.swing  = csv_number(table, row, "ss_mv_dec");
  product.ion    = csv_text(table, row, "ion_a");
  product.ioff   = csv_text(table, row, "ioff_a");
  return product;
}

// ----------------------------------------------------------------------------
//  Comparison
// ----------------------------------------------------------------------------
testing::AssertionResult volts_agree(double product, double independent, double bound) {
  if (!std::isfinite(product) || !std::isfinite(independent))
    return testing::AssertionFailure() << "product " << product << " V against " << independent
                                       << " V cannot be compared";
  if (std::abs(product - independent) <= bound) return testing::AssertionSuccess();
  return testing::AssertionFailure() << "product " << product << " V against independent " << independent
                                     << " V differs by " << 1e3 * (product - independent) << " mV, limit "
                                     << 1e3 * bound << " mV";
}

testing::AssertionResult ratio_agrees(double product, double independent, double tolerance) {
  if (!std::isfinite(product) || !std::isfinite(independent) || !(independent > 0))
    return testing::AssertionFailure() << "product " << product << " against " << independent
                                       << " cannot be compared";
  const double difference = relative_difference(product, independent);
  if (std::abs(difference) <= tolerance) return testing::AssertionSuccess();
  return testing::AssertionFailure() << "product " << product << " against independent " << independent
                                     << " differs by " << 100 * difference << " %, limit " << 100 * tolerance << " %";
}

// The product writes a magnitude or below_floor. The independent current keeps the sign of
// its branch, which must be the one expected for the channel kind and terminal.
testing::AssertionResult current_agrees(const std::string& product_text, double independent, double expected_sign,
                                        double tolerance) {
  if (!std::isfinite(independent))
    return testing::AssertionFailure() << "independent current " << independent << " A is not finite";
  if (product_text == below_floor) {
    if (std::abs(independent) < current_floor) return testing::AssertionSuccess();
    return testing::AssertionFailure() << "product below_floor against independent " << independent << " A";
  }

  double product = 0;
  try {
    product = parse_number(product_text, "product current");
  } catch (const CrosscheckError& error) {
    return testing::AssertionFailure() << error.what();
  }
  if (product < 0) return testing::AssertionFailure() << "product magnitude " << product << " A is negative";
  if (product < current_floor)
    return testing::AssertionFailure() << "product " << product << " A lies under the floor and is not below_floor";
  if (std::abs(independent) < current_floor)
    return testing::AssertionFailure() << "product " << product << " A against independent " << independent
                                       << " A, which lies under the floor";
  if (independent * expected_sign < 0)
    return testing::AssertionFailure() << "independent " << independent << " A has the wrong sign for this "
                                       << "terminal (expected " << (expected_sign > 0 ? "positive" : "negative")
                                       << ")";

  const double expected   = product * expected_sign;
  const double difference = (expected - independent) / std::abs(independent);
  if (std::abs(difference) <= tolerance) return testing::AssertionSuccess();
  return testing::AssertionFailure() << "product " << expected << " A (signed) against independent " << independent
                                     << " A differs by " << 100 * difference << " %, limit " << 100 * tolerance
                                     << " %";
}

struct Verdict {
  std::string              figure;
  testing::AssertionResult result;
};

std::vector<Verdict> compare_device(const Product& product, const Independent& independent, bool p_channel) {
  std::vector<Verdict> verdicts;
  verdicts.push_back({"vth_sd", volts_agree(product.vth_sd, independent.vth_sd, vth_sd_bound)});
  verdicts.push_back({"vth_le", volts_agree(product.vth_le, independent.vth_le, vth_le_bound)});
  verdicts.push_back({"ss", ratio_agrees(product.swing, independent.swing, swing_tolerance)});
  verdicts.push_back({"ion", current_agrees(product.ion, independent.on_drain, branch_sign(p_channel, Terminal::drain),
                                            on_current_tolerance)});
  verdicts.push_back({"ioff", current_agrees(product.ioff, independent.off_source,
                                             branch_sign(p_channel, Terminal::source), off_current_tolerance)});
  return verdicts;
}

std::vector<std::string> failed_figures(const std::vector<Verdict>& verdicts) {
  std::vector<std::string> failed;
  for (const Verdict& verdict : verdicts)
    if (!verdict.result) failed.push_back(verdict.figure);
  return failed;
}

// ----------------------------------------------------------------------------
//  Decks
// ----------------------------------------------------------------------------
std::string models_file() {
  const char* root = std::getenv("PDK_ROOT");
  const std::string pdk = root && *root ? root : "/opt/pdk";
  return pdk + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

// The templates hold one placeholder, {{models}}. Any other is refused.
std::string filled_deck(const std::string& text, const std::string& models, const std::string& source) {
  const std::string placeholder = "{{models}}";
  std::string       deck        = text;
  std::size_t       count       = 0;
  for (std::size_t at = deck.find(placeholder); at != std::string::npos; at = deck.find(placeholder, at)) {
    deck.replace(at, placeholder.size(), models);
    at += models.size();
    ++count;
  }
  if (count == 0) throw CrosscheckError(source + ": no {{models}} placeholder");
  const std::size_t other = deck.find("{{");
  if (other != std::string::npos)
    throw CrosscheckError(source + ": unknown placeholder " + deck.substr(other, deck.find("}}", other) - other + 2));
  return deck;
}

std::string read_template(const std::string& name) {
  const std::string path = std::string(UFTEX_SOURCE_DIR) + "/tests/crosscheck/" + name;
  std::ifstream     file(path);
  if (!file) throw CrosscheckError("cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// The scratch directory is kept when the run fails
Independent run_device_deck(const DeviceKind& kind) {
  std::string pattern = (fs::temp_directory_path() / "uftex_device_crosscheck.XXXXXX").string();
  if (!mkdtemp(pattern.data()))
    throw CrosscheckError("cannot make a scratch directory in " + fs::temp_directory_path().string());
  const std::string deck_path = pattern + "/" + kind.deck;
  const std::string log_path  = pattern + "/" + fs::path(kind.deck).stem().string() + ".log";
  std::ofstream     deck_file(deck_path);
  deck_file << filled_deck(read_template(kind.deck), models_file(), kind.deck);
  deck_file.close();
  if (!deck_file) throw CrosscheckError("cannot write " + deck_path);
  run_ngspice(deck_path, log_path);
  const Independent figures =
      independent_figures(read_measurements(log_path, deck_measurements), kind.p_channel, log_path);
  fs::remove_all(pattern);
  return figures;
}

struct DeviceRuns {
  std::map<std::string, Independent> figures;
};

// The two decks run side by side, each on one core
DeviceRuns make_device_runs() {
  std::vector<std::future<Independent>> pending;
  for (const DeviceKind& kind : device_kinds())
    pending.push_back(std::async(std::launch::async, run_device_deck, std::cref(kind)));
  DeviceRuns  runs;
  std::string failure;
  for (std::size_t k = 0; k < pending.size(); ++k) {
    try {
      runs.figures[device_kinds()[k].device] = pending[k].get();
    } catch (const std::exception& caught) {
      if (failure.empty()) failure = caught.what();
    }
  }
  if (!failure.empty()) throw CrosscheckError(failure);
  return runs;
}

#define REQUIRE_DEVICE_RUNS(name) REQUIRE_ONCE(DeviceRuns, make_device_runs, name)

void report_figures(const std::string& device, const Product& product, const Independent& independent,
                    bool p_channel) {
  const std::string where = device + ", " + deck_corner + " " + spice_number(deck_temperature) + " C";
  const auto signed_product = [&](const std::string& text, Terminal terminal) {
    return text == below_floor ? 0.0 : parse_number(text, where) * branch_sign(p_channel, terminal);
  };
  report_device(where + " vth_sd_v", 1e3 * product.vth_sd, "independent deck", 1e3 * independent.vth_sd, "mV");
  report_device(where + " vth_le_v", 1e3 * product.vth_le, "independent deck", 1e3 * independent.vth_le, "mV");
  report_device(where + " ss_mv_dec", product.swing, "independent deck", independent.swing, "mV/dec");
  report_device(where + " ion_a, drain branch", 1e6 * signed_product(product.ion, Terminal::drain),
                "independent deck", 1e6 * independent.on_drain, "uA");
  report_device(where + " ioff_a, source branch", 1e12 * signed_product(product.ioff, Terminal::source),
                "independent deck", 1e12 * independent.off_source, "pA");
  std::cout << "[ crosscheck ] " << where << " independent deck: swing " << independent.swing_below
            << " mV/dec from 1e-17 to 1e-16 A, drain current at Vgs = 0 " << independent.off_drain
            << " A, bulk current " << independent.off_bulk << " A\n";
}

void check_device(const std::string& device) {
  REQUIRE_DEVICE_RUNS(runs);
  const DeviceKind* kind = nullptr;
  for (const DeviceKind& candidate : device_kinds())
    if (candidate.device == device) kind = &candidate;
  ASSERT_NE(kind, nullptr) << device;

  try {
    const CsvTable    table       = read_csv(device_table_path(build_dir(), deck_corner, device));
    const Product     product     = product_figures(table, device);
    const Independent independent = runs->figures.at(device);
    report_figures(device, product, independent, kind->p_channel);
    for (const Verdict& verdict : compare_device(product, independent, kind->p_channel))
      EXPECT_TRUE(verdict.result) << device << " " << verdict.figure;
  } catch (const CrosscheckError& error) {
    ADD_FAILURE() << error.what();
  }
}

// ----------------------------------------------------------------------------
//  Comparison on data
// ----------------------------------------------------------------------------
// Results of device_nfet.sp and device_pfet.sp (ngspice 45, tt 25 C), as the log prints them
const std::map<std::string, double> nfet_measured = {
    {"curvature_peak_at", 7.720000e-01}, {"gm_peak_at", 9.61908e-01},     {"gm_peak", 4.390338e-05},
    {"gm_peak_id", 8.696894e-06},        {"start_current", 6.194485e-22}, {"swing_base_at", -2.43549e-01},
    {"swing_low_at", -1.58842e-01},      {"swing_high_at", -7.41354e-02}, {"on_drain", -2.961529e-04},
    {"on_source", 2.961382e-04},         {"off_drain", -1.913867e-12},    {"off_source", 1.131063e-13},
    {"off_bulk", 1.800758e-12}};

const std::map<std::string, double> pfet_measured = {
    {"curvature_peak_at", 7.590000e-01}, {"gm_peak_at", 1.10160e+00},      {"gm_peak", 1.495609e-05},
    {"gm_peak_id", -4.982685e-06},       {"start_current", -1.784167e-19}, {"swing_base_at", -4.50452e-01},
    {"swing_low_at", -3.64909e-01},      {"swing_high_at", -2.79334e-01},  {"on_drain", 1.829590e-04},
    {"on_source", -1.829590e-04},        {"off_drain", 2.820275e-10},      {"off_source", -2.788760e-10},
    {"off_bulk", -3.151535e-12}};

// The product's extraction (uftex::device) on 5 mV linear and saturation sweeps of the same
// circuit, in the columns the device step will write. vth_cd_v, n, beta_a_v2 and cgg_f are not
// compared here and hold rounded figures of the CI sample.
const char* const product_table =
    "device,corner,temperature_c,extrapolated,vth_cc_v,vth_sd_v,vth_cd_v,vth_le_v,ss_mv_dec,ion_a,ioff_a,"
    "ijunction_a,n,beta_a_v2,cgg_f\n"
    "nfet_01v8,tt,-40,no,0.79295391,0.825813299,0.67,0.816247594,66.2390442,0.000326934505,2.83353544e-16,"
    "below_floor,1.48,0.00178,9.88e-16\n"
    "nfet_01v8,tt,25,no,0.754480656,0.771514346,0.629,0.763865521,84.7048874,0.00029615287,1.13106302e-13,"
    "7.6e-16,1.46,0.00136,9.85e-16\n"
    "pfet_01v8,tt,25,no,0.739383372,0.758857657,0.653,0.768470146,85.5330677,0.000182959035,2.78876001e-10,"
    "1.35e-12,2.39,0.00053,1.36e-15\n";

Product product_of(const std::string& device, const std::string& text = product_table) {
  return product_figures(parse_csv(text, "product.csv"), device);
}

Independent nfet_independent() { return independent_figures(nfet_measured, false, "device_nfet.log"); }
Independent pfet_independent() { return independent_figures(pfet_measured, true, "device_pfet.log"); }

std::string scaled(double value, double factor) { return spice_number(value * factor); }

TEST(CrosscheckDeviceCalculation, FiguresFromMeasurements) {
  const Independent n = nfet_independent();
  EXPECT_DOUBLE_EQ(n.vth_sd, 0.772);
  EXPECT_NEAR(n.vth_le, 0.961908 - 8.696894e-06 / 4.390338e-05, 1e-12);
  EXPECT_NEAR(n.swing, 1e3 * (-7.41354e-02 + 1.58842e-01), 1e-9);
  EXPECT_NEAR(n.swing_below, 1e3 * (-1.58842e-01 + 2.43549e-01), 1e-9);

  const Independent p = pfet_independent();
  EXPECT_NEAR(p.vth_le, 1.1016 - 4.982685e-06 / 1.495609e-05, 1e-12);
  EXPECT_NEAR(p.swing, 85.575, 1e-9);
  EXPECT_DOUBLE_EQ(p.on_drain, 1.829590e-04);
  EXPECT_DOUBLE_EQ(p.off_source, -2.788760e-10);
}

TEST(CrosscheckDeviceCalculation, BranchSigns) {
  EXPECT_EQ(branch_sign(false, Terminal::drain), -1.0);
  EXPECT_EQ(branch_sign(false, Terminal::source), 1.0);
  EXPECT_EQ(branch_sign(true, Terminal::drain), 1.0);
  EXPECT_EQ(branch_sign(true, Terminal::source), -1.0);
}

TEST(CrosscheckDeviceCompare, ProductOnSameCircuitPasses) {
  for (const auto& verdict : compare_device(product_of("nfet_01v8"), nfet_independent(), false))
    EXPECT_TRUE(verdict.result) << "nfet_01v8 " << verdict.figure;
  for (const auto& verdict : compare_device(product_of("pfet_01v8"), pfet_independent(), true))
    EXPECT_TRUE(verdict.result) << "pfet_01v8 " << verdict.figure;
}

// ----------------------------------------------------------------------------
//  Planted faults
// ----------------------------------------------------------------------------
// Every gate voltage of the linear sweep doubled: each threshold voltage and the swing double
TEST(CrosscheckDevicePlanted, GateAxisDoubled) {
  for (const auto& [device, p_channel] : {std::pair<std::string, bool>{"nfet_01v8", false}, {"pfet_01v8", true}}) {
    const Independent independent = p_channel ? pfet_independent() : nfet_independent();
    Product           product     = product_of(device);
    product.vth_sd *= 2;
    product.vth_le *= 2;
    product.swing *= 2;
    EXPECT_EQ(failed_figures(compare_device(product, independent, p_channel)),
              (std::vector<std::string>{"vth_sd", "vth_le", "ss"}))
        << device;
  }
}

// An independent current of the opposite sign (a deck driven with the other polarity) and a
// negative product magnitude both fail
TEST(CrosscheckDevicePlanted, SignFlipped) {
  Independent flipped = nfet_independent();
  flipped.on_drain    = -flipped.on_drain;
  flipped.off_source  = -flipped.off_source;
  EXPECT_EQ(failed_figures(compare_device(product_of("nfet_01v8"), flipped, false)),
            (std::vector<std::string>{"ion", "ioff"}));

  // The n-channel figures judged as a p-channel device
  EXPECT_EQ(failed_figures(compare_device(product_of("nfet_01v8"), nfet_independent(), true)),
            (std::vector<std::string>{"ion", "ioff"}));

  Product negative = product_of("pfet_01v8");
  negative.ion     = "-" + negative.ion;
  negative.ioff    = "-" + negative.ioff;
  EXPECT_EQ(failed_figures(compare_device(negative, pfet_independent(), true)),
            (std::vector<std::string>{"ion", "ioff"}));

  std::map<std::string, double> measured = nfet_measured;
  measured["gm_peak_id"]                 = -measured["gm_peak_id"];
  EXPECT_THROW(independent_figures(measured, false, "case.log"), CrosscheckError);
}

TEST(CrosscheckDevicePlanted, OnCurrentFactorOfTwo) {
  for (double factor : {2.0, 0.5}) {
    Product product = product_of("nfet_01v8");
    product.ion     = scaled(parse_number(product.ion, "ion"), factor);
    EXPECT_EQ(failed_figures(compare_device(product, nfet_independent(), false)), (std::vector<std::string>{"ion"}));
    product     = product_of("pfet_01v8");
    product.ion = scaled(parse_number(product.ion, "ion"), factor);
    EXPECT_EQ(failed_figures(compare_device(product, pfet_independent(), true)), (std::vector<std::string>{"ion"}));
  }
}

// Ioff from the drain branch, which holds gmin x 1.8 V across the drain junction. The -40 C
// currents are from the same circuit at -40 C (source 2.83e-16 A, drain 1.80e-12 A).
TEST(CrosscheckDevicePlanted, OffCurrentFromDrain) {
  Product product = product_of("nfet_01v8");
  product.ioff    = spice_number(std::abs(nfet_measured.at("off_drain")));
  EXPECT_EQ(failed_figures(compare_device(product, nfet_independent(), false)), (std::vector<std::string>{"ioff"}));

  product      = product_of("pfet_01v8");
  product.ioff = spice_number(std::abs(pfet_measured.at("off_drain")));
  EXPECT_EQ(failed_figures(compare_device(product, pfet_independent(), true)), (std::vector<std::string>{"ioff"}));

  const double cold_source = 2.83353544e-16, cold_drain = -1.80028562e-12;
  const std::string cold_product = csv_text(parse_csv(product_table, "product.csv"), 0, "ioff_a");
  EXPECT_TRUE(current_agrees(cold_product, cold_source, branch_sign(false, Terminal::source), off_current_tolerance));
  EXPECT_FALSE(current_agrees(spice_number(std::abs(cold_drain)), cold_source, branch_sign(false, Terminal::source),
                              off_current_tolerance));
}

// ----------------------------------------------------------------------------
//  Limits
// ----------------------------------------------------------------------------
TEST(CrosscheckDeviceCompare, VoltsJustPastEachBound) {
  for (double bound : {vth_sd_bound, vth_le_bound}) {
    EXPECT_TRUE(volts_agree(0.8 + 0.99 * bound, 0.8, bound));
    EXPECT_TRUE(volts_agree(0.8, 0.8 + 0.99 * bound, bound));
    EXPECT_FALSE(volts_agree(0.8 + 1.01 * bound, 0.8, bound));
    EXPECT_FALSE(volts_agree(0.8, 0.8 + 1.01 * bound, bound));
  }
  EXPECT_FALSE(volts_agree(NAN, 0.8, vth_sd_bound));
  EXPECT_FALSE(volts_agree(0.8, INFINITY, vth_sd_bound));
}

TEST(CrosscheckDeviceCompare, RatioJustPastTolerance) {
  EXPECT_TRUE(ratio_agrees(85 * (1 + 0.99 * swing_tolerance), 85, swing_tolerance));
  EXPECT_TRUE(ratio_agrees(85 * (1 - 0.99 * swing_tolerance), 85, swing_tolerance));
  EXPECT_FALSE(ratio_agrees(85 * (1 + 1.01 * swing_tolerance), 85, swing_tolerance));
  EXPECT_FALSE(ratio_agrees(85 * (1 - 1.01 * swing_tolerance), 85, swing_tolerance));
  EXPECT_FALSE(ratio_agrees(85, 0, swing_tolerance));
  EXPECT_FALSE(ratio_agrees(85, -85, swing_tolerance));
}

TEST(CrosscheckDeviceCompare, CurrentJustPastTolerance) {
  for (double sign : {1.0, -1.0}) {
    for (double tolerance : {on_current_tolerance, off_current_tolerance}) {
      EXPECT_TRUE(current_agrees(scaled(1e-6, 1 + 0.99 * tolerance), sign * 1e-6, sign, tolerance));
      EXPECT_TRUE(current_agrees(scaled(1e-6, 1 - 0.99 * tolerance), sign * 1e-6, sign, tolerance));
      EXPECT_FALSE(current_agrees(scaled(1e-6, 1 + 1.01 * tolerance), sign * 1e-6, sign, tolerance));
      EXPECT_FALSE(current_agrees(scaled(1e-6, 1 - 1.01 * tolerance), sign * 1e-6, sign, tolerance));
      EXPECT_FALSE(current_agrees("1e-6", -sign * 1e-6, sign, tolerance));
    }
  }
}

TEST(CrosscheckDeviceCompare, CurrentFloor) {
  EXPECT_TRUE(current_agrees(below_floor, 0.99 * current_floor, 1, off_current_tolerance));
  EXPECT_TRUE(current_agrees(below_floor, -0.99 * current_floor, 1, off_current_tolerance));
  EXPECT_FALSE(current_agrees(below_floor, 1.01 * current_floor, 1, off_current_tolerance));
  EXPECT_FALSE(current_agrees(spice_number(0.99 * current_floor), 0.99 * current_floor, 1, off_current_tolerance));
  EXPECT_FALSE(current_agrees(spice_number(1.01 * current_floor), 0.99 * current_floor, 1, off_current_tolerance));
  EXPECT_TRUE(current_agrees(spice_number(1.01 * current_floor), 1.01 * current_floor, 1, off_current_tolerance));
}

// ----------------------------------------------------------------------------
//  Missing or garbled results
// ----------------------------------------------------------------------------
std::string measurement_log(const std::map<std::string, double>& measured) {
  std::ostringstream log;
  log.precision(7);
  log << "  Measurements for DC Analysis\n\n";
  for (const auto& [name, value] : measured) log << name << std::string(20 - name.size(), ' ') << "=  " << value << "\n";
  return log.str();
}

TEST(CrosscheckDeviceResults, LogIsRead) {
  const auto measured = parse_measurements(measurement_log(nfet_measured), "case.log", deck_measurements);
  EXPECT_EQ(measured, nfet_measured);
}

TEST(CrosscheckDeviceResults, MissingOrGarbledResultFails) {
  const std::string log = measurement_log(nfet_measured);
  EXPECT_THROW(read_measurements(std::string(UFTEX_SOURCE_DIR) + "/tests/crosscheck/nokit.log", deck_measurements),
               CrosscheckError);
  EXPECT_THROW(parse_measurements("", "case.log", deck_measurements), CrosscheckError);
  EXPECT_THROW(parse_measurements(replaced(log, "off_source", "off_sourc"), "case.log", deck_measurements),
               CrosscheckError);
  EXPECT_THROW(parse_measurements(replaced(log, "1.131063e-13", "1.131063e-1x"), "case.log", deck_measurements),
               CrosscheckError);
  EXPECT_THROW(parse_measurements(replaced(log, "1.131063e-13", "nan"), "case.log", deck_measurements),
               CrosscheckError);
  EXPECT_THROW(parse_measurements(log + "off_bulk            =  1e-12\n", "case.log", deck_measurements),
               CrosscheckError);
  EXPECT_THROW(parse_measurements(log + " .meas dc gm_peak find v(slope) when v(curvature)=0 fall=last failed!\n",
                                  "case.log", deck_measurements),
               CrosscheckError);

  std::map<std::string, double> missing = nfet_measured;
  missing.erase("swing_high_at");
  EXPECT_THROW(independent_figures(missing, false, "case.log"), CrosscheckError);
  std::map<std::string, double> infinite = nfet_measured;
  infinite["gm_peak"]                    = INFINITY;
  EXPECT_THROW(independent_figures(infinite, false, "case.log"), CrosscheckError);
}

TEST(CrosscheckDeviceResults, ImplausibleResultFails) {
  const auto fails = [](const std::string& name, double value) {
    std::map<std::string, double> measured = nfet_measured;
    measured[name]                         = value;
    try {
      independent_figures(measured, false, "case.log");
    } catch (const CrosscheckError& error) {
      return std::string(error.what());
    }
    return std::string();
  };
  EXPECT_NE(fails("gm_peak", 0).find("gm at its peak"), std::string::npos);
  EXPECT_NE(fails("gm_peak", -4.39e-5).find("gm at its peak"), std::string::npos);
  EXPECT_NE(fails("start_current", 1.01e-18).find("above the swing decades"), std::string::npos);
  EXPECT_EQ(fails("start_current", 0.99e-18), "");
  EXPECT_NE(fails("swing_high_at", -1.58842e-01).find("does not rise"), std::string::npos);

  // The lower decade just inside and just past the flatness limit, on either side
  const double low    = nfet_measured.at("swing_low_at");
  const double decade = nfet_measured.at("swing_high_at") - low;
  EXPECT_EQ(fails("swing_base_at", low - (1 + 0.99 * swing_flatness) * decade), "");
  EXPECT_EQ(fails("swing_base_at", low - (1 - 0.99 * swing_flatness) * decade), "");
  EXPECT_NE(fails("swing_base_at", low - (1 + 1.01 * swing_flatness) * decade).find("not flat"), std::string::npos);
  EXPECT_NE(fails("swing_base_at", low - (1 - 1.01 * swing_flatness) * decade).find("not flat"), std::string::npos);
}

TEST(CrosscheckDeviceResults, GarbledProductTableFails) {
  EXPECT_THROW(product_of("nfet_01v8", replaced(product_table, "0.771514346", "0.77x")), CrosscheckError);
  EXPECT_THROW(product_of("nfet_01v8", replaced(product_table, "ss_mv_dec", "swing")), CrosscheckError);
  EXPECT_THROW(product_of("nfet_01v8", replaced(product_table, "nfet_01v8,tt,25", "nfet_01v8,ss,25")),
               CrosscheckError);
  EXPECT_THROW(product_of("pfet_01v8", replaced(product_table, "pfet_01v8,tt,25", "pfet_01v8,tt,26")),
               CrosscheckError);
  EXPECT_FALSE(current_agrees("2.9615e-4x", -2.961529e-04, -1, on_current_tolerance));
  EXPECT_FALSE(current_agrees("", -2.961529e-04, -1, on_current_tolerance));
  EXPECT_FALSE(current_agrees("below floor", 1e-18, 1, off_current_tolerance));
}

TEST(CrosscheckDeviceDecks, TemplatesFill) {
  for (const DeviceKind& kind : device_kinds()) {
    const std::string text = read_template(kind.deck);
    EXPECT_EQ(text.rfind("* UFTEX device cross-check: sky130_fd_pr__" + kind.device + ", tt, 25 C\n", 0), 0u)
        << kind.deck;
    const std::string deck = filled_deck(text, "/pdk/models.spice", kind.deck);
    EXPECT_NE(deck.find(".lib \"/pdk/models.spice\" tt"), std::string::npos) << kind.deck;
    for (const std::string& name : deck_measurements)
      EXPECT_NE(deck.find(".meas dc " + name + " "), std::string::npos) << kind.deck << " " << name;
  }
  EXPECT_THROW(read_template("nokit.sp"), CrosscheckError);
  EXPECT_THROW(filled_deck("* title\n.end\n", "/pdk/models.spice", "case.sp"), CrosscheckError);
  EXPECT_THROW(filled_deck("* title\n.lib \"{{models}}\" {{corner}}\n", "/pdk/models.spice", "case.sp"),
               CrosscheckError);
}

// ----------------------------------------------------------------------------
//  Product against the decks, tt 25 C
// ----------------------------------------------------------------------------
TEST(Crosscheck, DeviceFiguresNfet01v8) { check_device("nfet_01v8"); }

TEST(Crosscheck, DeviceFiguresPfet01v8) { check_device("pfet_01v8"); }

}  // namespace
