// ============================================================================
//  test_paths_report.cpp  Timed-path report
// ============================================================================
#include "paths/report.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace uftex::paths;

namespace {

PathResult result(const std::string& family, const std::string& library, double sta, double spice) {
  PathResult r;
  r.family      = family;
  r.library     = library;
  r.path        = "b[0] fall -> s[3] rise";
  r.cells       = "uftex__nand2_" + family;
  r.sta_delay   = sta * 1e-9;
  r.spice_delay = spice * 1e-9;
  r.error       = (sta - spice) / spice;
  r.vector      = "a=1110 b=0001 cin=1";
  r.longest_sta = 0.7e-9;
  return r;
}

}  // namespace

TEST(PathsReport, WorstOfEachFamilyInEitherOrder) {
  const PathResult small = result("svt", "uftex__tt_025C_1v80", 0.66, 0.65);
  const PathResult large = result("svt", "uftex__tt_125C_1v80", 0.60, 0.66);
  const PathResult other = result("lvt", "uftex__tt_025C_1v80", 0.59, 0.58);
  for (const auto& results : {std::vector<PathResult>{small, large, other}, std::vector<PathResult>{other, large, small}}) {
    const std::string text = paths_report(results, "test run");
    EXPECT_NE(text.find("| svt | uftex__tt_125C_1v80 | b[0] fall -> s[3] rise | 0.60000 | 0.66000 | -9.09 | pass |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| lvt | uftex__tt_025C_1v80 |"), std::string::npos);
  }
}

TEST(PathsReport, JustPastTheBoundIsMarkedFail) {
  const std::string inside  = paths_report({result("svt", "uftex__tt_025C_1v80", 1.09999, 1.0)}, "run");
  const std::string outside = paths_report({result("svt", "uftex__tt_025C_1v80", 1.10001, 1.0)}, "run");
  EXPECT_NE(inside.find("| +10.00 | pass |"), std::string::npos) << inside;
  EXPECT_NE(outside.find("| +10.00 | fail |"), std::string::npos) << outside;
  EXPECT_THROW(paths_report({}, "run"), PathError);
}

TEST(PathsReport, KitCornersAreOneFamilyBesideTheProjectFamilies) {
  const PathResult project = result("svt", "uftex__tt_025C_1v80", 0.66, 0.65);
  const PathResult typical = result("kit", "uftex_hd__tt_025C_1v80", 0.81, 0.79);
  const PathResult slow    = result("kit", "uftex_hd__ss_n40C_1v60", 1.52, 1.60);
  for (const auto& results : {std::vector<PathResult>{project, typical, slow}, std::vector<PathResult>{slow, typical, project}}) {
    const std::string text = paths_report(results, "test run");
    EXPECT_NE(text.find("| kit | uftex_hd__ss_n40C_1v60 | b[0] fall -> s[3] rise | 1.52000 | 1.60000 | -5.00 | pass |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("Family kit holds the sky130_fd_sc_hd cells"), std::string::npos) << text;
  }
  EXPECT_EQ(paths_report({project}, "run").find("Family kit"), std::string::npos);
}
