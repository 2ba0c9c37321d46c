// ============================================================================
//  test_playback.cpp  table3D file, playback deck and playback runs
// ============================================================================
#include "table/playback.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace uftex::table;

namespace {

struct Folder {
  fs::path path = fs::temp_directory_path() / ("uftex_playback_" + std::to_string(::getpid()));
  Folder() { fs::create_directories(path); }
  ~Folder() { fs::remove_all(path); }
  std::string file(const std::string& name) const { return (path / name).string(); }
};

// Every corner of the 2 x 2 x 2 grid holds its own current
DeviceTable tiny_table() {
  DeviceTable table;
  table.device      = "nfet_01v8";
  table.corner      = "tt";
  table.temperature = 25;
  table.cache_key   = "0123abcd";
  table.grid.vds    = {0, 0.9};
  table.grid.vgs    = {0.45, 1.8};
  table.grid.vbs    = {-0.9, 0};
  table.values[id]  = {1.5e-9, 2.25e-8, 3e-6, 4.125e-5, 5e-9, 6.5e-8, 7.75e-6, 8e-5};
  table.junction    = {{0, 0.9, 1.8}, {0, 0, 0}};
  return table;
}

const char* const tiny_text =
    "* UFTEX drain current of nfet_01v8, tt corner, 25 C\n"
    "* cache key 0123abcd\n"
    "* x vds, y vgs, z vbs in V, Id in A, in the device's own polarity\n"
    "2\n"
    "2\n"
    "2\n"
    "0 0.9\n"
    "0.45 1.8\n"
    "-0.9 0\n"
    "* vbs -0.9\n"
    "1.5e-09 2.25e-08\n"
    "3e-06 4.125e-05\n"
    "* vbs 0\n"
    "5e-09 6.5e-08\n"
    "7.75e-06 8e-05\n";

// Stand-in for the kit: a 1 kOhm channel, so the transistor current is vds / 1k
const char* const stub_models =
    "* stub transistor for playback tests\n"
    ".lib tt\n"
    ".subckt stub_fet d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0\n"
    "Rchannel d s 1k\n"
    ".ends\n"
    ".endl tt\n";

std::string read(const std::string& path) {
  std::ifstream     file(path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

void write(const std::string& path, const std::string& text) { std::ofstream(path) << text; }

std::string stub_deck(const Folder& folder, const std::string& table, bool p_channel) {
  write(folder.file("stub.lib"), stub_models);
  return playback_deck(table, folder.file("stub.lib"), "tt", "stub_fet", p_channel, 0.65, 0.15, 0.1885, 1.88);
}

std::vector<PlaybackPoint> grid_points(const DeviceTable& table) {
  std::vector<PlaybackPoint> points;
  for (double vbs : table.grid.vbs)
    for (double vgs : table.grid.vgs)
      for (double vds : table.grid.vds) points.push_back({vgs, vds, vbs});
  return points;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Table file
// ----------------------------------------------------------------------------
TEST(Playback, WritesTheTable3dText) {
  Folder folder;
  write_table3d(tiny_table(), folder.file("tiny.tbl"));
  EXPECT_EQ(read(folder.file("tiny.tbl")), tiny_text);
}

TEST(Playback, AxisOfOnePointIsRefused) {
  Folder      folder;
  DeviceTable table = tiny_table();
  table.grid.vbs    = {0};
  table.values[id].resize(4);
  EXPECT_THROW(write_table3d(table, folder.file("short.tbl")), TableError);
  EXPECT_FALSE(fs::exists(folder.file("short.tbl")));
}

TEST(Playback, WrongValueCountIsRefused) {
  Folder      folder;
  DeviceTable table = tiny_table();
  table.values[id].pop_back();
  EXPECT_THROW(write_table3d(table, folder.file("count.tbl")), TableError);
  table.values[id] = tiny_table().values[id];
  table.values[id].push_back(9e-5);
  EXPECT_THROW(write_table3d(table, folder.file("count.tbl")), TableError);
}

// ----------------------------------------------------------------------------
//  Playback deck
// ----------------------------------------------------------------------------
TEST(Playback, DeckHoldsTransistorAndTableOnTheSameTerminals) {
  const std::string deck =
      playback_deck("/tmp/x.tbl", "/models.lib", "tt", "sky130_fd_pr__nfet_01v8", false, 0.65, 0.15, 0.1885, 1.88);
  EXPECT_EQ(deck.rfind("* UFTEX table playback: sky130_fd_pr__nfet_01v8 at the tt corner", 0), 0u);
  EXPECT_NE(deck.find("\nEd d 0 bd 0 1\nEg g 0 bg 0 1\nEb b 0 bb 0 1\n"), std::string::npos);
  EXPECT_NE(deck.find("\nXDUT d g 0 b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88\n"),
            std::string::npos);
  EXPECT_NE(deck.find("\nAtable %vd(d 0) %vd(g 0) %vd(b 0) %id(tout 0) playback\n"), std::string::npos);
  EXPECT_NE(deck.find("file=\"/tmp/x.tbl\" order=2 gain=1)"), std::string::npos);

  const std::string mirrored =
      playback_deck("/tmp/x.tbl", "/models.lib", "tt", "sky130_fd_pr__pfet_01v8", true, 1, 0.15, 0.29, 2.58);
  EXPECT_NE(mirrored.find("\nEd 0 d bd 0 1\n"), std::string::npos);
  EXPECT_NE(mirrored.find("\nVtout 0 tout 0\n"), std::string::npos);
  EXPECT_NE(mirrored.find("\nAtable %vd(0 d) %vd(0 g) %vd(0 b) %id(tout 0) playback\n"), std::string::npos);
  EXPECT_NE(mirrored.find("gain=-1)"), std::string::npos);
}

// Point n sits at index n, and the last value is held one step on
TEST(Playback, BiasSourcesHoldPointNAtIndexN) {
  const std::string text = bias_sources({{1.8, 0.9, 0}, {0.45, 0.125, -0.9}});
  EXPECT_NE(text.find("\nVindex index 0 0\n"), std::string::npos);
  EXPECT_NE(text.find("\nBd bd 0 V = pwl(v(index),\n+ 0, 0.9, 1, 0.125, 2, 0.125)\n"), std::string::npos);
  EXPECT_NE(text.find("\nBg bg 0 V = pwl(v(index),\n+ 0, 1.8, 1, 0.45, 2, 0.45)\n"), std::string::npos);
  EXPECT_NE(text.find("\nBb bb 0 V = pwl(v(index),\n+ 0, 0, 1, -0.9, 2, -0.9)\n"), std::string::npos);
  EXPECT_THROW(bias_sources({}), TableError);
}

// ----------------------------------------------------------------------------
//  Playback runs
// ----------------------------------------------------------------------------
TEST(Playback, GridPointsReturnTheStoredCurrent) {
  Folder            folder;
  const DeviceTable table = tiny_table();
  write_table3d(table, folder.file("tiny.tbl"));
  const auto points  = grid_points(table);
  const auto results = run_playback(stub_deck(folder, folder.file("tiny.tbl"), false), points, 25, "playback n",
                                    folder.file("cache"));
  ASSERT_EQ(results.size(), points.size());
  for (std::size_t i = 0; i < points.size(); ++i) {
    const double stored = table.values[id][i];
    EXPECT_NEAR(results[i].table, stored, 1e-9 * stored) << "point " << i;
    EXPECT_NEAR(results[i].transistor, points[i].vds / 1e3, 1e-12) << "point " << i;
  }
}

TEST(Playback, MirroredDeckReturnsOwnPolarity) {
  Folder            folder;
  const DeviceTable table = tiny_table();
  write_table3d(table, folder.file("tiny.tbl"));
  const auto points  = grid_points(table);
  const auto results = run_playback(stub_deck(folder, folder.file("tiny.tbl"), true), points, 25, "playback p",
                                    folder.file("cache"));
  ASSERT_EQ(results.size(), points.size());
  for (std::size_t i = 0; i < points.size(); ++i) {
    const double stored = table.values[id][i];
    EXPECT_NEAR(results[i].table, stored, 1e-9 * stored) << "point " << i;
    EXPECT_NEAR(results[i].transistor, points[i].vds / 1e3, 1e-12) << "point " << i;
  }
}

// Twenty points span three continuation lines of each pwl source; each result must follow its
// own point when the list is reversed
TEST(Playback, EachResultFollowsItsPointInBothOrders) {
  Folder folder;
  write_table3d(tiny_table(), folder.file("tiny.tbl"));
  std::vector<PlaybackPoint> points;
  for (int n = 0; n < 20; ++n) points.push_back({0.45 + 0.0675 * n, 0.9 - 0.045 * n, -0.045 * n});
  std::vector<PlaybackPoint> reversed(points.rbegin(), points.rend());
  for (bool p_channel : {false, true}) {
    const std::string deck    = stub_deck(folder, folder.file("tiny.tbl"), p_channel);
    const auto        forward = run_playback(deck, points, 25, "playback order", folder.file("cache"));
    const auto        back    = run_playback(deck, reversed, 25, "playback order", folder.file("cache"));
    ASSERT_EQ(forward.size(), points.size());
    ASSERT_EQ(back.size(), points.size());
    for (std::size_t i = 0; i < points.size(); ++i) {
      const auto& other = back[points.size() - 1 - i];
      EXPECT_NEAR(forward[i].transistor, points[i].vds / 1e3, 1e-12) << "point " << i;
      EXPECT_DOUBLE_EQ(other.transistor, forward[i].transistor) << "point " << i;
      EXPECT_DOUBLE_EQ(other.table, forward[i].table) << "point " << i;
    }
    EXPECT_NE(forward.front().table, forward.back().table);
  }
}

// The code model interpolates the current linearly in every axis
TEST(Playback, OffGridPointIsTrilinear) {
  Folder            folder;
  const DeviceTable table = tiny_table();
  write_table3d(table, folder.file("tiny.tbl"));
  const auto results = run_playback(stub_deck(folder, folder.file("tiny.tbl"), false),
                                    {{1.125, 0.45, -0.45}, {1.8, 0.225, 0}}, 25, "playback off", folder.file("cache"));
  double mean = 0;
  for (double value : table.values[id]) mean += value / 8;
  EXPECT_NEAR(results.at(0).table, mean, 1e-9 * mean);
  const double edge = 0.75 * 7.75e-6 + 0.25 * 8e-5;
  EXPECT_NEAR(results.at(1).table, edge, 1e-9 * edge);
}

TEST(Playback, PointJustOutsideTheGridFails) {
  Folder folder;
  write_table3d(tiny_table(), folder.file("tiny.tbl"));
  const std::string deck = stub_deck(folder, folder.file("tiny.tbl"), false);
  EXPECT_THROW(run_playback(deck, {{1.8, 0.9 + 1e-9, 0}}, 25, "playback out", folder.file("cache")), TableError);
  EXPECT_THROW(run_playback(deck, {{0.45, 0, -0.9 - 1e-9}}, 25, "playback out", folder.file("cache")), TableError);
}

TEST(Playback, RewrittenTableMissesTheCache) {
  Folder      folder;
  DeviceTable table = tiny_table();
  write_table3d(table, folder.file("tiny.tbl"));
  const std::string deck  = stub_deck(folder, folder.file("tiny.tbl"), false);
  const auto        first = run_playback(deck, {{1.8, 0.9, 0}}, 25, "playback cache", folder.file("cache"));
  table.values[id].back() = 9e-5;
  write_table3d(table, folder.file("tiny.tbl"));
  const auto second = run_playback(deck, {{1.8, 0.9, 0}}, 25, "playback cache", folder.file("cache"));
  EXPECT_NEAR(first.at(0).table, 8e-5, 1e-9 * 8e-5);
  EXPECT_NEAR(second.at(0).table, 9e-5, 1e-9 * 9e-5);
}

// A missing or garbled file would end the ngspice session, so it must fail before ngspice sees it
TEST(Playback, MissingTableFails) {
  Folder            folder;
  const std::string deck = stub_deck(folder, folder.file("none.tbl"), false);
  EXPECT_THROW(run_playback(deck, {{1.8, 0.9, 0}}, 25, "playback missing", folder.file("cache")), TableError);
}

TEST(Playback, GarbledTableFails) {
  Folder            folder;
  const std::string deck = stub_deck(folder, folder.file("garbled.tbl"), false);
  const std::string text = tiny_text;

  const std::string short_row = text.substr(0, text.rfind(" 8e-05\n")) + "\n";
  write(folder.file("garbled.tbl"), short_row);
  EXPECT_THROW(run_playback(deck, {{1.8, 0.9, 0}}, 25, "playback garbled", folder.file("cache")), TableError);

  write(folder.file("garbled.tbl"), text + "9e-05 1e-04\n");
  EXPECT_THROW(run_playback(deck, {{1.8, 0.9, 0}}, 25, "playback garbled", folder.file("cache")), TableError);

  std::string bad_value = text;
  bad_value.replace(bad_value.find("4.125e-05"), 9, "4.125e-0x");
  write(folder.file("garbled.tbl"), bad_value);
  EXPECT_THROW(run_playback(deck, {{1.8, 0.9, 0}}, 25, "playback garbled", folder.file("cache")), TableError);
}
