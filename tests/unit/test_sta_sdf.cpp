// ============================================================================
//  test_sta_sdf.cpp  SDF IOPATH reader and the arc check against it
// ============================================================================
#include "ngspice/deck.hpp"
#include "sta/sdf.hpp"

#include <gtest/gtest.h>

using namespace uftex::sta;

namespace {

// Shape of write_sdf -digits 6; the second cell has an escaped name and unequal min and max
const char* const small_sdf = R"sdf((DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "adder4")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "adder4")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT b[0] _31_/B (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "uftex__nand2_svt")
  (INSTANCE _31_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.074932::0.074932) (0.070121::0.070121))
    (IOPATH B Y (0.084206::0.084206) (0.072524::0.072524))
   )
  )
 )
 (CELL
  (CELLTYPE "uftex__inv_svt")
  (INSTANCE u\[2\])
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.030111::0.033728) (0.031000::0.031500))
   )
  )
 )
)
)sdf";

TimedPath two_arcs() {
  TimedPath path;
  path.start = "b[0]";
  path.end   = "s[3]";
  path.arcs  = {{"-", "-", "-", "b[0]", "-", "b[0]", "fall", 0, 0, 0.1, 0},
                {"_31_", "uftex__nand2_svt", "B", "Y", "b[0]", "_00_", "rise", 0.084206, 0.084206, 0.06, 0},
                {"u[2]", "uftex__inv_svt", "A", "Y", "_00_", "_01_", "fall", 0.031500, 0.115706, 0.02, 0}};
  return path;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Reader
// ----------------------------------------------------------------------------
TEST(StaSdf, ReadsEveryIoPathWithItsMax) {
  const auto iopaths = read_iopaths(small_sdf, "small");
  ASSERT_EQ(iopaths.size(), 3u);
  EXPECT_EQ(iopaths[1].instance, "_31_");
  EXPECT_EQ(iopaths[1].from_pin, "B");
  EXPECT_EQ(iopaths[1].to_pin, "Y");
  EXPECT_DOUBLE_EQ(iopaths[1].rise, 0.084206);
  EXPECT_DOUBLE_EQ(iopaths[1].fall, 0.072524);
  EXPECT_EQ(iopaths[2].instance, "u[2]");
  EXPECT_DOUBLE_EQ(iopaths[2].rise, 0.033728);
  EXPECT_DOUBLE_EQ(iopaths[2].fall, 0.031500);
  EXPECT_DOUBLE_EQ(printed_step(iopaths), 1e-6);
}

TEST(StaSdf, PrintedStepFollowsTheDigits) {
  const auto iopaths = read_iopaths("(DELAYFILE (CELL (INSTANCE x) (DELAY (ABSOLUTE (IOPATH A Y (0.084) (0.070))))))",
                                    "three digits");
  ASSERT_EQ(iopaths.size(), 1u);
  EXPECT_DOUBLE_EQ(iopaths[0].rise, 0.084);
  EXPECT_DOUBLE_EQ(iopaths[0].step, 1e-3);
}

TEST(StaSdf, GarbledTextFails) {
  const std::string text = small_sdf;
  EXPECT_THROW(read_iopaths(text.substr(0, text.size() - 3), "unbalanced"), StaError);
  EXPECT_THROW(read_iopaths("", "empty"), StaError);
  EXPECT_THROW(read_iopaths("(DELAYFILE (CELL (INSTANCE x) (DELAY (ABSOLUTE (IOPATH A Y (0.1::0.1))))))", "one edge"),
               StaError);
  EXPECT_THROW(read_iopaths("(DELAYFILE (CELL (INSTANCE x) (DELAY (ABSOLUTE (IOPATH A Y (0.1::) (0.1::0.1))))))",
                            "no max"),
               StaError);
  EXPECT_THROW(read_iopaths("(DELAYFILE (CELL (INSTANCE x) (DELAY (ABSOLUTE (IOPATH A Y (0.1::0.1x) (0.1))))))",
                            "bad value"),
               StaError);
  EXPECT_THROW(printed_step({}), StaError);
}

// ----------------------------------------------------------------------------
//  Arcs against the SDF
// ----------------------------------------------------------------------------
TEST(StaSdf, PathArcsMatchTheirIoPaths) {
  EXPECT_NO_THROW(check_iopaths(two_arcs(), read_iopaths(small_sdf, "small")));
}

TEST(StaSdf, ArcJustInsideOneStepPasses) {
  const auto iopaths = read_iopaths(small_sdf, "small");
  TimedPath  path    = two_arcs();
  path.arcs[1].arc_delay = 0.084206 + 0.9e-6;
  EXPECT_NO_THROW(check_iopaths(path, iopaths));
  path.arcs[1].arc_delay = 0.084206 - 0.9e-6;
  EXPECT_NO_THROW(check_iopaths(path, iopaths));
}

TEST(StaSdf, ArcJustPastOneStepFails) {
  const auto iopaths = read_iopaths(small_sdf, "small");
  TimedPath  path    = two_arcs();
  path.arcs[1].arc_delay = 0.084206 + 1.1e-6;
  EXPECT_THROW(check_iopaths(path, iopaths), StaError);
  path.arcs[1].arc_delay = 0.084206 - 1.1e-6;
  EXPECT_THROW(check_iopaths(path, iopaths), StaError);
}

TEST(StaSdf, WrongEdgeFails) {
  TimedPath path = two_arcs();
  path.arcs[2].edge = "rise";
  EXPECT_THROW(check_iopaths(path, read_iopaths(small_sdf, "small")), StaError);
}

TEST(StaSdf, MissingIoPathFails) {
  TimedPath path = two_arcs();
  path.arcs[2].from_pin = "B";
  EXPECT_THROW(check_iopaths(path, read_iopaths(small_sdf, "small")), StaError);
}
