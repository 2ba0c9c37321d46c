// ============================================================================
//  test_vth_sd_step.cpp  Vth_sd on 1 mV and 5 mV sweeps
// ============================================================================
#include "device/extract.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

using uftex::device::Sweep;
using uftex::device::vth_sd;

namespace {

// Same bound as the device cross-check of Vth_sd
constexpr double vth_sd_bound = 2e-3;   // V

// vgs_v,id_a rows of a linear sweep; a short or unreadable row throws
Sweep read_linear(const std::string& name) {
  const std::string path = std::string(UFTEX_SOURCE_DIR) + "/tests/cases/devices/" + name;
  std::ifstream     file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  std::string line;
  if (!std::getline(file, line) || line != "vgs_v,id_a") throw std::runtime_error(path + ": no header");
  Sweep sweep;
  for (int number = 2; std::getline(file, line); ++number) {
    std::istringstream fields(line);
    double             vgs = 0, id = 0;
    char               comma = 0;
    if (!(fields >> vgs >> comma >> id) || comma != ',' || !fields.eof())
      throw std::runtime_error(path + ":" + std::to_string(number) + ": not a vgs_v,id_a row");
    sweep.x.push_back(vgs);
    sweep.y.push_back(id);
  }
  return sweep;
}

}  // namespace

// nfet_01v8 at -40 C, tt, Vds = 50 mV. One independent deck showed a d2Id/dVgs2 spike near
// 0.87 V at a 1 mV step, where the stencil divides by 1e-6 V^2 instead of 2.5e-5 V^2. The
// second difference over 10 mV of the same 1 mV sweep peaks at 0.826 V.
TEST(VthSdStep, OneAndFiveMillivoltStepsAgree) {
  const Sweep fine   = read_linear("nfet_01v8_m40c_linear_1mv.csv");
  const Sweep coarse = read_linear("nfet_01v8_m40c_linear_5mv.csv");
  ASSERT_EQ(fine.x.size(), 251u);
  ASSERT_EQ(coarse.x.size(), 51u);

  const double at_fine   = vth_sd(fine);
  const double at_coarse = vth_sd(coarse);
  EXPECT_NEAR(at_fine, at_coarse, vth_sd_bound);
  EXPECT_NEAR(at_fine, 0.826, vth_sd_bound);
  EXPECT_NEAR(at_coarse, 0.826, vth_sd_bound);
}

TEST(VthSdStep, MissingCaseFails) {
  EXPECT_THROW(read_linear("nokit.csv"), std::runtime_error);
}

// One sample of the 1 mV sweep at 0.870 V lowered by 1e-5 of its current (about 30 pA), as
// a Newton iteration stopped early at reltol 1e-3 can leave it. A stencil over adjacent 1 mV
// samples puts the maximum of d2Id/dVgs2 there, the 5 mV stencil keeps it at 0.826 V.
TEST(VthSdStep, OneSampleErrorOnTheFineStep) {
  Sweep fine = read_linear("nfet_01v8_m40c_linear_1mv.csv");
  std::size_t at = 0;
  while (fine.x[at] < 0.8695) ++at;
  fine.y[at] *= 1 - 1e-5;
  EXPECT_NEAR(vth_sd(fine), 0.826, vth_sd_bound);
}
