// ============================================================================
//  test_bench.cpp  Edge start of the characterisation bench
// ============================================================================
#include "char/job.hpp"
#include "ngspice/deck.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <sys/wait.h>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace uftex;
using namespace uftex::characterise;

namespace {

struct Fixture {
  config::Config     config = config::load(UFTEX_SOURCE_DIR "/config/default.toml");
  liberty::KitHeader header = liberty::read_corner_header(config.pdk_root, "tt");
  fs::path           cache  = fs::temp_directory_path() / ("uftex_bench_" + std::to_string(::getpid()));
  JobPaths           paths{cache.string(), UFTEX_SOURCE_DIR "/spice"};

  Fixture() { config.cell_dir = UFTEX_SOURCE_DIR "/cells"; }
  ~Fixture() { fs::remove_all(cache); }
};

// Value of one .meas line of an ngspice batch log; a missing or repeated one fails
double measured(const std::string& log, const std::string& name) {
  std::istringstream lines(log);
  int                found = 0;
  double             value = 0;
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string        word, equals;
    if (!(words >> word >> equals) || word != name || equals != "=") continue;
    if (!(words >> value)) throw std::runtime_error("unparsed result line: " + line);
    ++found;
  }
  if (found != 1) throw std::runtime_error(name + " is given " + std::to_string(found) + " times in the log");
  return value;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Input wave
// ----------------------------------------------------------------------------
TEST(Bench, InputWaveHoldsItsOwnInitialLevel) {
  EXPECT_EQ(input_wave("@vt2_b", 1.8, 0, 20e-12, 100e-12, 1e-9),
            "alter @vt2_b[pwl] = [ 0 1.8 2e-11 1.8 1.2e-10 0 1e-09 0 ]");
  EXPECT_EQ(input_wave("@vt2_b", 0, 1.8, 20e-12, 100e-12, 1e-9),
            "alter @vt2_b[pwl] = [ 0 0 2e-11 0 1.2e-10 1.8 1e-09 1.8 ]");
}

// ----------------------------------------------------------------------------
//  NOR2 B falling, output rising, from the DC state
// ----------------------------------------------------------------------------
// The node between the series pfets sits near 0.37 V in DC with B high, and near 0.9 V just after
// the output has fallen. A bench that runs this edge after the rising one starts it from the
// latter and measures a delay about 4 % short at this point (122.5 ps, 0.5 fF, 25 C).
TEST(Bench, Nor2RiseDelayStartsFromTheOperatingPoint) {
  Fixture fixture;
  Bench   bench = make_bench(fixture.config, fixture.config.family("svt"), "tt", fixture.header, fixture.paths);
  ASSERT_EQ(bench.cells().at(2).name, "uftex__nor2_svt");

  const double    slew = geometric(0.010, 1.5, 9).at(4) * 1e-9;
  const double    load = 0.5e-15;
  const Condition condition{25, 1.8};
  double          scale = 20e-12;
  const PointResult point = bench.transient(2, 1, 0, slew, load, condition, scale);
  ASSERT_FALSE(point.first.output_rises);
  ASSERT_TRUE(point.second.output_rises);

  // Second run: a plain batch deck with B high at t = 0
  Thresholds th;
  th.slew_lower_fall = fixture.header.slew_lower_threshold_pct_fall / 100;
  th.slew_upper_fall = fixture.header.slew_upper_threshold_pct_fall / 100;
  th.slew_derate     = fixture.header.slew_derate_from_library;
  const double ramp   = ramp_time(slew, th, false);
  const double input  = fixture.header.input_threshold_pct_fall / 100 * condition.supply;
  const double output = fixture.header.output_threshold_pct_rise / 100 * condition.supply;

  fs::create_directories(fixture.cache);
  const std::string deck = (fixture.cache / "nor2_rise.sp").string();
  const std::string log  = (fixture.cache / "nor2_rise.log").string();
  std::ofstream(deck) << "* UFTEX unit test: nor2_svt B falling from the DC state\n"
                      << ".lib \"" << fixture.config.models_file << "\" tt\n"
                      << ".include \"" UFTEX_SOURCE_DIR "/cells/uftex__nor2_svt.sp\"\n"
                      << fixture.config.options_line() << "\n.temp 25\n"
                      << "vvdd vpwr 0 1.8\nva a 0 0\n"
                      << "vb b 0 pwl(0 1.8 20p 1.8 " << format_number(20e-12 + ramp) << " 0)\n"
                      << "x1 a b 0 0 vpwr vpwr y uftex__nor2_svt\n"
                      << "cload y 0 " << format_number(load) << "\n"
                      << ".tran 0.2p 1n\n"
                      << ".meas tran rise_delay trig v(b) val=" << format_number(input)
                      << " fall=1 targ v(y) val=" << format_number(output) << " rise=1\n"
                      << ".end\n";
  const std::string command = "ngspice -n -b -D ngbehavior=hsa '" + deck + "' > '" + log + "' 2>&1";
  const int         status  = std::system(command.c_str());
  ASSERT_TRUE(status != -1 && WIFEXITED(status) && WEXITSTATUS(status) == 0) << "ngspice -b ended with " << status;

  const double reference = measured(ngspice::read_text(log), "rise_delay");
  EXPECT_NEAR(point.second.delay / reference, 1.0, 0.005)
      << "bench " << point.second.delay << " s, DC start " << reference << " s";
}
