// ============================================================================
//  test_stamp.cpp  Step stamps and the make rules that use them
// ============================================================================
#include "char/job.hpp"
#include "config/config.hpp"
#include "config/stamp.hpp"
#include "kit/corner.hpp"
#include "ngspice/cache.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

using uftex::config::Config;
using uftex::config::ConfigError;
using uftex::config::keys_read;
using uftex::config::load;
using uftex::config::stamp_text;
using uftex::config::stamped_steps;
using uftex::config::write_stamp;

namespace {

// ----------------------------------------------------------------------------
//  Scratch copy of the CI sample with a stand-in model tree
// ----------------------------------------------------------------------------
std::string source(const std::string& relative) { return std::string(UFTEX_SOURCE_DIR) + "/" + relative; }

std::string read(const fs::path& path) {
  std::ifstream      file(path, std::ios::binary);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

void write(const fs::path& path, const std::string& text) { std::ofstream(path, std::ios::binary) << text; }

// Replaces the one line that matches pattern; any other count fails the test
void replace_line(const fs::path& path, const std::string& pattern, const std::string& line) {
  std::istringstream lines(read(path));
  std::string        text;
  int                matches = 0;
  for (std::string current; std::getline(lines, current);) {
    if (std::regex_search(current, std::regex(pattern))) {
      current = line;
      ++matches;
    }
    text += current + "\n";
  }
  ASSERT_EQ(matches, 1) << pattern << " in " << path;
  write(path, text);
}

class Scratch {
 public:
  Scratch() {
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    root_ = fs::temp_directory_path() /
            ("uftex_stamp_" + std::string(test->name()) + "_" + std::to_string(::getpid()));
    fs::remove_all(root_);
    fs::create_directories(root_ / "config");
    fs::copy(source("tests/cases/stamps/models"), root_ / "models", fs::copy_options::recursive);
    fs::copy_file(source("config/default.toml"), base());
    fs::copy_file(source("config/ci.toml"), sample());
    replace_line(base(), "^file *=", "file = \"" + (root_ / "models/fake.lib.spice").string() + "\"");
  }
  ~Scratch() { fs::remove_all(root_); }

  fs::path base() const { return root_ / "config/default.toml"; }
  fs::path sample() const { return root_ / "config/ci.toml"; }
  fs::path models() const { return root_ / "models"; }

  // Stamp of every step for the sample
  std::map<std::string, std::string> stamps() const {
    const Config config = load(sample().string());
    std::map<std::string, std::string> texts;
    for (const std::string& step : stamped_steps()) texts[step] = stamp_text(config, step);
    return texts;
  }

 private:
  fs::path root_;
};

std::set<std::string> changed_steps(const std::map<std::string, std::string>& before,
                                    const std::map<std::string, std::string>& after) {
  std::set<std::string> steps;
  for (const auto& [step, text] : before)
    if (after.at(step) != text) steps.insert(step);
  return steps;
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// ----------------------------------------------------------------------------
//  Keys of each step
// ----------------------------------------------------------------------------
TEST(Stamp, DeviceStepHoldsItsKeysAndNoOthers) {
  Scratch scratch;
  const std::string text = scratch.stamps().at("devices");
  for (const char* part : {"ngspice.options.reltol = 0.001", "ngspice.temperature = 'temp'",
                           "temperatures.probe = [ -55, 150 ]", "temperatures.qualified = [ -40, 25, 125 ]",
                           "devices.pfet_01v8_hvt.w = 1.0", "fit.residual_bound_mv.nfet_01v8.vth_sd = 11.5",
                           "model_library.digest = "})
    EXPECT_TRUE(holds(text, part)) << part << " not in\n" << text;
  for (const char* part : {"models.corners", "liberty.", "supply.", "tables.", "families.", "cells.", "jobs"})
    EXPECT_FALSE(holds(text, part)) << part << " in\n" << text;
}

TEST(Stamp, TableStepHoldsOnlyTheTableDevices) {
  Scratch scratch;
  const std::string text = scratch.stamps().at("tables");
  for (const char* part : {"tables.seed = 130", "tables.temperatures = [ -40, 25, 37.5, 125 ]", "devices.nfet_01v8.w",
                           "devices.nfet_01v8_lvt.w", "devices.pfet_01v8.w", "ngspice.options.gmin"})
    EXPECT_TRUE(holds(text, part)) << part << " not in\n" << text;
  for (const char* part : {"devices.pfet_01v8_hvt", "devices.nfet_g5v0d10v5", "temperatures.", "fit.", "liberty."})
    EXPECT_FALSE(holds(text, part)) << part << " in\n" << text;
}

TEST(Stamp, TableStepHoldsQualifiedTemperaturesOnlyWithoutTableTemperatures) {
  Scratch scratch;
  const auto has_qualified = [](const Config& config) {
    return holds(stamp_text(config, "tables"), "temperatures.qualified");
  };
  EXPECT_FALSE(has_qualified(load(scratch.sample().string())));
  EXPECT_TRUE(has_qualified(load(scratch.base().string())));

  replace_line(scratch.sample(), "^temperatures = \\[-40, 25, 37.5, 125\\]", "temperatures = []");
  EXPECT_TRUE(has_qualified(load(scratch.sample().string())));
}

TEST(Stamp, CharacteriseStepHoldsItsKeysAndNoOthers) {
  Scratch scratch;
  const std::string text = scratch.stamps().at("characterise");
  for (const char* part : {"liberty.slew_points = 9", "liberty.reference.slew = 0.1", "supply.nominal = 1.8",
                           "families.svt.cells", "cells.directory = 'cells'", "temperatures.qualified",
                           "ngspice.options.abstol", "kit.cells = [\n    'sky130_fd_sc_hd__inv_2'"})
    EXPECT_TRUE(holds(text, part)) << part << " not in\n" << text;
  for (const char* part : {"supply.study", "temperatures.probe", "devices.", "fit.", "tables.", "models.corners",
                           "kit.corners"})
    EXPECT_FALSE(holds(text, part)) << part << " in\n" << text;
}

// Probe libraries make the characterisation read the probe temperatures
TEST(Stamp, CharacteriseStepHoldsTheProbesOnlyWithProbeLibraries) {
  Scratch scratch;
  Config  config = load(scratch.sample().string());
  EXPECT_FALSE(holds(stamp_text(config, "characterise"), "temperatures.probe"));
  config.probe_libraries = true;
  EXPECT_TRUE(holds(stamp_text(config, "characterise"), "temperatures.probe"));
}

TEST(Stamp, StudyStepHoldsItsKeysAndNoOthers) {
  Scratch scratch;
  const std::string text = scratch.stamps().at("study");
  for (const char* part : {"study.enabled = false", "supply.study.step", "liberty.reference.slew = 0.1",
                           "liberty.reference.load", "temperatures.probe = [ -55, 150 ]", "temperatures.qualified",
                           "tables.temperatures = [ -40, 25, 37.5, 125 ]", "families.svt.cells", "families.lvt.cells",
                           "devices.nfet_01v8_lvt.w", "cells.directory", "model_library.digest = "})
    EXPECT_TRUE(holds(text, part)) << part << " not in\n" << text;
  for (const char* part : {"ngspice.", "supply.nominal", "liberty.slew", "families.svt.areas", "families.svt.nfet",
                           "devices.pfet_01v8_hvt", "tables.seed", "fit.", "extraction.", "models.corners", "jobs"})
    EXPECT_FALSE(holds(text, part)) << part << " in\n" << text;
}

// The probes and the study switch pick table temperatures only where tables.temperatures is absent
TEST(Stamp, TableStepHoldsTheProbesOnlyWithoutTableTemperatures) {
  Scratch scratch;
  const std::string sample = stamp_text(load(scratch.sample().string()), "tables");
  EXPECT_FALSE(holds(sample, "temperatures.probe"));
  EXPECT_FALSE(holds(sample, "study."));
  const std::string base = stamp_text(load(scratch.base().string()), "tables");
  EXPECT_TRUE(holds(base, "temperatures.probe = [ -55, 150 ]"));
  EXPECT_TRUE(holds(base, "study.enabled = true"));
}

TEST(Stamp, GateStepHoldsItsKeysAndNoOthers) {
  Scratch scratch;
  const std::string text = scratch.stamps().at("gate");
  for (const char* part : {"gate.subset = 'ci'", "gate.points = 'tests/cases/unseen_points.csv'",
                           "tables.temperatures = [ -40, 25, 37.5, 125 ]", "tables.devices", "devices.nfet_01v8_lvt.w",
                           "families.lvt.cells", "liberty.families", "cells.directory", "ngspice.temperature",
                           "model_library.digest = "})
    EXPECT_TRUE(holds(text, part)) << part << " not in\n" << text;
  for (const char* part : {"tables.seed", "tables.check_points", "temperatures.", "liberty.slew", "supply.",
                           "devices.pfet_01v8_hvt", "fit.", "models.corners"})
    EXPECT_FALSE(holds(text, part)) << part << " in\n" << text;
  EXPECT_TRUE(holds(stamp_text(load(scratch.base().string()), "gate"), "temperatures.qualified"));
}

TEST(Stamp, UnknownStepFails) {
  Scratch scratch;
  const Config config = load(scratch.sample().string());
  EXPECT_THROW(stamp_text(config, "nostep"), ConfigError);
  EXPECT_THROW(keys_read(config, ""), ConfigError);
}

// ----------------------------------------------------------------------------
//  Changes and the steps that they reach
// ----------------------------------------------------------------------------
struct Change {
  const char*           what;
  const char*           file;      // "base" or "sample"
  const char*           pattern;   // line replaced, or empty to append
  const char*           line;
  std::set<std::string> steps;
};

TEST(Stamp, ChangeReachesExactlyTheStepsThatReadIt) {
  const std::set<std::string> all{"devices", "tables", "characterise", "gate", "inversion"};
  const std::vector<Change>   changes{
      {"reltol in the base", "base", "^options *=", "options = { reltol = 2e-3, abstol = 1e-12, gmin = 1e-12 }", all},
      {"temperature mode", "base", "^temperature *=", "temperature = \"tnom\"", all},
      {"liberty.slew_points", "base", "^slew_points *=", "slew_points = 7", {"characterise"}},
      {"supply.nominal", "base", "^nominal *=", "nominal = 1.6", {"characterise", "inversion"}},
      {"supply.study", "base", "^study *=", "study = { first = 0.90, last = 1.90, step = 0.05 }", {"study", "inversion"}},
      {"temperatures.probe", "base", "^probe *=", "probe = [-55, 155]", {"devices", "study"}},
      {"the study switch", "sample", "^enabled *=", "enabled = true", {"study"}},
      {"liberty.reference", "base", "^reference *=", "reference   = { slew = 0.2, load = 0.005 }", {"characterise", "study", "inversion"}},
      {"tables.seed", "base", "^seed *=", "seed = 131", {"tables"}},
      {"qualified of the base, held by the sample", "base", "^qualified *=", "qualified = [-40, 0, 125]", {}},
      {"qualified of the sample", "sample", "^qualified *=", "qualified = [-40, 0, 125]",
       {"devices", "characterise", "study", "inversion"}},
      {"a second corner", "base", "^corners *= \\[\"tt\"\\]", "corners = [\"tt\", \"ff\"]", {}},
      {"kit cells of the sample", "sample", "", "cells = [\"sky130_fd_sc_hd__inv_2\"]", {"characterise"}},
      {"a second kit corner", "sample", "^corners *=", "corners = [\"tt_025C_1v80\", \"ss_n40C_1v60\"]", {}},
      {"jobs", "base", "^jobs *=", "jobs = 2", {}},
      {"a device no table uses", "base", "^vdd *= 5.0", "vdd = 5.5", {"devices"}},
      {"an extraction key", "base", "^current_floor *=", "current_floor = 1e-15", {"devices"}},
      {"the gate subset", "sample", "^subset *=", "subset = \"full\"", {"gate"}},
      {"the gate list", "base", "^points *=", "points = \"tests/cases/other_points.csv\"", {"gate"}},
      {"table temperatures of the sample", "sample", "^temperatures *=", "temperatures = [25, 50]", {"tables", "study", "gate", "inversion"}},
      {"a table device", "base", "^devices *= \\[", "devices = [\"nfet_01v8\", \"nfet_01v8_lvt\", \"pfet_01v8\", \"pfet_01v8_hvt\"]", {"tables", "study", "gate", "inversion"}},
      {"the interpolation span", "base", "^interpolation_span *=", "interpolation_span = 25", {"tables", "study", "gate", "inversion"}},
  };
  for (const Change& change : changes) {
    Scratch        scratch;
    const auto     before = scratch.stamps();
    const fs::path file   = std::string(change.file) == "base" ? scratch.base() : scratch.sample();
    if (*change.pattern)
      replace_line(file, change.pattern, change.line);
    else
      write(file, read(file) + "\n" + change.line + "\n");
    EXPECT_EQ(changed_steps(before, scratch.stamps()), change.steps) << change.what;
  }
}

TEST(Stamp, IncludedModelFileChangesEveryStepAndATouchNone) {
  Scratch        scratch;
  const auto     before = scratch.stamps();
  const fs::path common = scratch.models() / "parameters/common.spice";

  fs::last_write_time(common, fs::file_time_type::clock::now() + std::chrono::seconds(5));
  EXPECT_TRUE(changed_steps(before, scratch.stamps()).empty());

  write(common, read(common) + ".param threshold_shift = 0.01\n");
  EXPECT_EQ(changed_steps(before, scratch.stamps()),
            (std::set<std::string>{"devices", "tables", "characterise", "study", "gate", "inversion"}));
}

TEST(Stamp, UnloadedSectionStillCounts) {
  Scratch    scratch;
  const auto before = scratch.stamps();
  write(scratch.models() / "corners/ff.spice", read(scratch.models() / "corners/ff.spice") + "* revised\n");
  EXPECT_EQ(changed_steps(before, scratch.stamps()).size(), stamped_steps().size());
}

// ----------------------------------------------------------------------------
//  Failures
// ----------------------------------------------------------------------------
TEST(Stamp, MissingIncludedModelFileFails) {
  Scratch scratch;
  fs::remove(scratch.models() / "parameters/common.spice");
  const Config config = load(scratch.sample().string());
  for (const std::string& step : stamped_steps())
    EXPECT_THROW(stamp_text(config, step), uftex::ngspice::CacheError) << step;
}

TEST(Stamp, MissingModelLibraryFails) {
  Scratch scratch;
  fs::remove(scratch.models() / "fake.lib.spice");
  EXPECT_THROW(stamp_text(load(scratch.sample().string()), "devices"), uftex::ngspice::CacheError);
}

TEST(Stamp, MissingOrGarbledConfigurationFails) {
  Scratch scratch;
  EXPECT_THROW(load((scratch.base().parent_path() / "nofile.toml").string()), ConfigError);
  EXPECT_THROW(load(source("tests/cases/config/garbled.toml")), ConfigError);
  EXPECT_THROW(load(source("tests/cases/config/missing_base.toml")), ConfigError);

  fs::remove(scratch.base());
  EXPECT_THROW(load(scratch.sample().string()), ConfigError);

  Config garbled;
  garbled.source_path   = "garbled";
  garbled.resolved_text = "[ngspice\noptions = {";
  EXPECT_THROW(stamp_text(garbled, "devices"), ConfigError);
}

// ----------------------------------------------------------------------------
//  Writing
// ----------------------------------------------------------------------------
TEST(Stamp, WrittenOnlyWhenTheTextChanges) {
  Scratch        scratch;
  const fs::path path = scratch.models().parent_path() / "stamps/devices.stamp";
  EXPECT_TRUE(write_stamp(path.string(), "a = 1\n"));
  EXPECT_EQ(read(path), "a = 1\n");

  const auto earlier = fs::file_time_type::clock::now() - std::chrono::hours(1);
  fs::last_write_time(path, earlier);
  EXPECT_FALSE(write_stamp(path.string(), "a = 1\n"));
  EXPECT_EQ(fs::last_write_time(path), earlier);

  EXPECT_TRUE(write_stamp(path.string(), "a = 2\n"));
  EXPECT_EQ(read(path), "a = 2\n");
  EXPECT_NE(fs::last_write_time(path), earlier);
}

// ----------------------------------------------------------------------------
//  Make rules
// ----------------------------------------------------------------------------
TEST(JobRules, EveryJobDependsOnTheStampOfItsStepAndNotOnTheConfigurationFile) {
  Scratch           scratch;
  const Config      config = load(scratch.sample().string());
  const std::string rules  = uftex::characterise::job_rules(config, scratch.sample().string(), "out", "tool");

  const std::map<std::string, std::string> step_of{
      {"device", "devices"},       {"device-report", "devices"}, {"tables", "tables"},
      {"table-check", "tables"},   {"table-report", "tables"},   {"maxcap", "characterise"},
      {"characterise", "characterise"}, {"liberty", "characterise"}, {"verilog", "characterise"},
      {"derate", "characterise"},  {"kit-cell", "characterise"}, {"kit-liberty", "characterise"},
      {"gate", "gate"},            {"gate-report", "gate"},      {"inversion", "inversion"},
      {"inversion-report", "inversion"}};

  // A rule is a "target: prerequisites" line followed by its recipe lines
  std::istringstream lines(rules);
  std::string        prerequisites;
  std::map<std::string, int> jobs;
  for (std::string line; std::getline(lines, line);) {
    if (!line.empty() && line[0] != '\t' && line[0] != '#' && line.find(": ") != std::string::npos &&
        line.find(":=") == std::string::npos) {
      prerequisites = line.substr(line.find(": ") + 1) + " ";
      continue;
    }
    std::smatch command;
    if (!std::regex_search(line, command, std::regex("^\ttool ([a-z-]+) "))) continue;
    const auto step = step_of.find(command[1]);
    if (step == step_of.end()) continue;
    ++jobs[step->second];
    const std::string stamp = " out/stamps/" + step->second + ".stamp ";
    const bool        direct = holds(prerequisites, stamp);
    const bool        through = holds(prerequisites, "$(JOB_INPUTS)");
    EXPECT_TRUE(direct || through) << command[1] << " rule lacks" << stamp << ": " << prerequisites;
    EXPECT_FALSE(holds(prerequisites, scratch.sample().string())) << command[1];
  }
  EXPECT_EQ(jobs["devices"], 6);        // five sweeps and a report
  EXPECT_EQ(jobs["tables"], 16);        // three devices at four temperatures, their checks and a report
  // two maxcaps, 18 cell jobs, the derate, three libraries, Verilog, six kit cells and their library
  EXPECT_EQ(jobs["characterise"], 32);
  EXPECT_EQ(jobs["gate"], 3);           // one a family and a report
  EXPECT_EQ(jobs["inversion"], 5);      // one an engine and family and a report

  EXPECT_TRUE(holds(rules, "JOB_INPUTS := tool out/stamps/characterise.stamp "));
  EXPECT_TRUE(holds(rules, "CONFIG_FILES := " + scratch.sample().string() + " " + scratch.base().string() + "\n"));
  EXPECT_TRUE(holds(rules, "out/jobs.mk: $(CONFIG_FILES)\n"));
  for (const std::string& step : stamped_steps())
    EXPECT_TRUE(holds(rules, "out/stamps/" + step + ".stamp: FORCE\n\t@+tool stamp ")) << step;
}

// The CI sample has tables at two temperatures, so it runs no study
TEST(JobRules, StudyJobsOnlyWhenEnabled) {
  Scratch           scratch;
  Config            config = load(scratch.sample().string());
  const std::string off    = uftex::characterise::job_rules(config, scratch.sample().string(), "out", "tool");
  EXPECT_FALSE(holds(off, "tool study"));
  EXPECT_TRUE(holds(off, "STUDY_REPORTS :=\n"));
  EXPECT_TRUE(holds(off, "STUDY_FIGURES :=\n"));

  config.study_enabled = true;
  const std::string on = uftex::characterise::job_rules(config, scratch.sample().string(), "out", "tool");
  for (const char* family : {"svt", "lvt"}) {
    const std::string target = std::string("out/study/tt/") + family + ".csv:";
    ASSERT_TRUE(holds(on, target)) << family;
    const std::string rule = on.substr(on.find(target), on.find("\n\n", on.find(target)) - on.find(target));
    for (const char* part : {" out/tables/check.nfet_01v8.tt.csv", " out/tables/check.nfet_01v8_lvt.tt.csv",
                             " out/tables/check.pfet_01v8.tt.csv", " tool ", " out/stamps/study.stamp ",
                             "sky130_fd_sc_hd__tt_025C_1v80.lib", "$(CELL_NETLISTS)", " --family ",
                             " > out/runs/study_"})
      EXPECT_TRUE(holds(rule, part)) << part << " not in\n" << rule;
  }
  EXPECT_TRUE(holds(on, "out/reports/study.md: out/study/tt/svt.csv out/study/tt/lvt.csv out/stamps/study.stamp\n"
                        "\ttool study-report "));
  EXPECT_TRUE(holds(on, "\tgnuplot out/study/study.uftex__nor2_lvt.gp\n"));
  EXPECT_TRUE(holds(on, "STUDY_REPORTS := out/reports/study.md\n"));
  EXPECT_TRUE(holds(on, "STUDY_FIGURES := out/study/tt/svt.figures.csv out/study/tt/lvt.figures.csv\n"));
}

// Every library waits for the derate, which waits for every characterisation job; probe
// libraries come only when asked for
TEST(JobRules, LibrariesFollowTheDerateOfEveryTemperature) {
  Scratch     scratch;
  Config      config = load(scratch.sample().string());
  std::string rules  = uftex::characterise::job_rules(config, scratch.sample().string(), "out", "tool");
  const std::string derate = "out/lib/derate.csv:";
  ASSERT_TRUE(holds(rules, derate));
  std::string rule = rules.substr(rules.find(derate), rules.find("\n\n", rules.find(derate)) - rules.find(derate));
  for (const char* part : {" out/char/tt_n40C_1v80/uftex__inv_svt.timing", " out/char/tt_025C_1v80/uftex__nor2_lvt.timing",
                           " out/char/tt_125C_1v80/uftex__nand2_svt.timing", " out/stamps/characterise.stamp", "\ttool derate "})
    EXPECT_TRUE(holds(rule, part)) << part << " not in\n" << rule;
  EXPECT_FALSE(holds(rule, "tt_150C"));
  const std::string library = "out/lib/uftex__tt_125C_1v80.lib:";
  rule = rules.substr(rules.find(library), rules.find("\n\n", rules.find(library)) - rules.find(library));
  EXPECT_TRUE(holds(rule, " out/lib/derate.csv ")) << rule;
  EXPECT_TRUE(holds(rule, " --derate out/lib/derate.csv ")) << rule;
  EXPECT_FALSE(holds(rules, "out/lib/uftex__tt_150C_1v80.lib"));

  config.probe_libraries = true;
  rules = uftex::characterise::job_rules(config, scratch.sample().string(), "out", "tool");
  EXPECT_TRUE(holds(rules, "out/lib/uftex__tt_150C_1v80.lib:"));
  EXPECT_TRUE(holds(rules, "out/lib/uftex__tt_n55C_1v80.lib:"));
  EXPECT_TRUE(holds(rules, "out/char/tt_150C_1v80/uftex__nand2_lvt.timing:"));
}

// The kit step is a block of its own: one job a kit cell and corner on the kit's files, one
// library a corner, and none of it in the project-cell libraries
TEST(JobRules, KitCellsOneJobACellAndCorner) {
  Scratch           scratch;
  Config            config = load(scratch.sample().string());
  const std::string pdk    = config.pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd";
  std::string       rules  = uftex::characterise::job_rules(config, scratch.sample().string(), "out", "tool");

  const std::string job = "out/kit/tt_025C_1v80/sky130_fd_sc_hd__mux2i_1.timing:";
  ASSERT_TRUE(holds(rules, job));
  std::string rule = rules.substr(rules.find(job), rules.find("\n\n", rules.find(job)) - rules.find(job));
  const std::vector<std::string> parts{" tool ",
                                       " out/stamps/characterise.stamp ",
                                       " " + pdk + "/spice/sky130_fd_sc_hd.spice ",
                                       " " + pdk + "/lef/sky130_fd_sc_hd.lef ",
                                       " " + pdk + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib ",
                                       " spice/char_bench.sp spice/char_cell.sp",
                                       "\ttool kit-cell ",
                                       " --cell sky130_fd_sc_hd__mux2i_1 --corner tt_025C_1v80 ",
                                       " --netlist out/runs/kit_sky130_fd_sc_hd__mux2i_1_tt_025C_1v80 ",
                                       " --out out/kit/tt_025C_1v80 "};
  for (const std::string& part : parts)
    EXPECT_TRUE(holds(rule, part)) << part << " not in\n" << rule;
  EXPECT_FALSE(holds(rule, "$(JOB_INPUTS)")) << rule;
  EXPECT_FALSE(holds(rule, "cells/")) << rule;

  const std::string library = "out/kit/lib/uftex_hd__tt_025C_1v80.lib:";
  ASSERT_TRUE(holds(rules, library));
  rule = rules.substr(rules.find(library), rules.find("\n\n", rules.find(library)) - rules.find(library));
  for (const char* cell : {"inv_2", "nand3_1", "nor2_4", "a21oi_1", "mux2i_1", "clkinv_8"})
    EXPECT_TRUE(holds(rule, std::string(" out/kit/tt_025C_1v80/sky130_fd_sc_hd__") + cell + ".timing")) << cell;
  for (const char* part : {" out/stamps/characterise.stamp ", " signoff/pending", "\ttool kit-liberty ",
                           " --corner tt_025C_1v80 --char out/kit/tt_025C_1v80 --out $@"})
    EXPECT_TRUE(holds(rule, part)) << part << " not in\n" << rule;
  EXPECT_TRUE(holds(rules, "KIT_LIBRARIES := out/kit/lib/uftex_hd__tt_025C_1v80.lib\n"));
  EXPECT_FALSE(holds(rules.substr(rules.find("\nLIBRARIES :=")), "uftex_hd__"));

  // The default run: every cell at every shipped corner
  config.kit_corners = uftex::kit::kit_corners();
  rules              = uftex::characterise::job_rules(config, scratch.sample().string(), "out", "tool");
  int jobs = 0, libraries = 0;
  for (std::size_t at = rules.find("\ttool kit-cell "); at != std::string::npos; at = rules.find("\ttool kit-cell ", at + 1))
    ++jobs;
  for (std::size_t at = rules.find("\ttool kit-liberty "); at != std::string::npos; at = rules.find("\ttool kit-liberty ", at + 1))
    ++libraries;
  EXPECT_EQ(jobs, 36);
  EXPECT_EQ(libraries, 6);
  EXPECT_TRUE(holds(rules, "out/kit/lib/uftex_hd__ff_n40C_1v95.lib out/kit/lib/uftex_hd__ff_100C_1v95.lib\n"));

  // No kit cells, no kit rules
  config.kit_cells.clear();
  config.kit_corners.clear();
  rules = uftex::characterise::job_rules(config, scratch.sample().string(), "out", "tool");
  EXPECT_FALSE(holds(rules, "kit-cell"));
  EXPECT_TRUE(holds(rules, "KIT_LIBRARIES :=\n"));
}

// Each family of each qualified library and the kit cells of each kit corner are mapped, timed
// and simulated; a kit gate is named after its kit corner and feeds the same report
TEST(JobRules, TimedPathsOfEveryMappingAndKitCorner) {
  Scratch     scratch;
  Config      config = load(scratch.sample().string());
  std::string rules  = uftex::characterise::job_rules(config, scratch.sample().string(), "out", "tool");
  const auto  rule_of = [&](const std::string& target) {
    const std::size_t at = rules.find("\n" + target + ":");
    if (at == std::string::npos) return std::string();
    return rules.substr(at + 1, rules.find("\n\n", at + 1) - at - 1);
  };

  const std::string kit_sta = rule_of("out/sta/uftex_hd__tt_025C_1v80/kit/path.csv");
  for (const char* part : {" out/kit/lib/uftex_hd__tt_025C_1v80.lib ", " sta/map.abc ", "\ttool sta ",
                           " --library out/kit/lib/uftex_hd__tt_025C_1v80.lib --family kit ",
                           " --out out/sta/uftex_hd__tt_025C_1v80/kit "})
    EXPECT_TRUE(holds(kit_sta, part)) << part << " not in\n" << kit_sta;

  const std::string kit_sim = rule_of("out/paths/uftex_hd__tt_025C_1v80/kit.csv");
  for (const char* part : {" out/sta/uftex_hd__tt_025C_1v80/kit/path.csv ", " out/kit/lib/uftex_hd__tt_025C_1v80.lib ",
                           " spice/path_bench.sp", "\ttool path-sim ", " --family kit ",
                           " --netlist out/sta/uftex_hd__tt_025C_1v80/kit/mapped.v "})
    EXPECT_TRUE(holds(kit_sim, part)) << part << " not in\n" << kit_sim;
  EXPECT_FALSE(holds(kit_sim, "$(CELL_NETLISTS)")) << kit_sim;
  EXPECT_TRUE(holds(rule_of("out/paths/uftex__tt_125C_1v80/lvt.csv"), " $(CELL_NETLISTS)"));

  EXPECT_EQ(rule_of("out/paths/tt_025C_1v80.csv"),
            "out/paths/tt_025C_1v80.csv: out/paths/uftex_hd__tt_025C_1v80/kit.csv\n\ttool path-gate --config " +
                scratch.sample().string() + " --build out --in out/paths/uftex_hd__tt_025C_1v80/kit.csv --out $@");
  const std::string project_gate = rule_of("out/paths/tt.csv");
  for (const char* temperature : {"n40C", "025C", "125C"})
    for (const char* family : {"svt", "lvt"})
      EXPECT_TRUE(holds(project_gate, std::string(" out/paths/uftex__tt_") + temperature + "_1v80/" + family + ".csv"))
          << temperature << " " << family << "\n" << project_gate;
  EXPECT_FALSE(holds(project_gate, "kit")) << project_gate;
  EXPECT_TRUE(holds(rules, "out/reports/paths.md: out/paths/tt.csv out/paths/tt_025C_1v80.csv\n"));
  EXPECT_TRUE(holds(rules, " --in out/paths/tt.csv,out/paths/tt_025C_1v80.csv --out $@ "));
  EXPECT_TRUE(holds(rules.substr(rules.find("STA_PATHS :=")), " out/sta/uftex_hd__tt_025C_1v80/kit/path.csv\n"));

  // Six kit corners give six kit mappings and gates; no kit corner gives none
  config.kit_corners = uftex::kit::kit_corners();
  rules              = uftex::characterise::job_rules(config, scratch.sample().string(), "out", "tool");
  int simulations = 0, gates = 0;
  for (std::size_t at = rules.find("\ttool path-sim "); at != std::string::npos; at = rules.find("\ttool path-sim ", at + 1))
    ++simulations;
  for (std::size_t at = rules.find("\ttool path-gate "); at != std::string::npos; at = rules.find("\ttool path-gate ", at + 1))
    ++gates;
  EXPECT_EQ(simulations, 12);   // two families at three temperatures, the kit cells at six corners
  EXPECT_EQ(gates, 7);
  EXPECT_FALSE(rule_of("out/paths/ss_n40C_1v60.csv").empty());

  config.kit_corners.clear();
  rules = uftex::characterise::job_rules(config, scratch.sample().string(), "out", "tool");
  EXPECT_FALSE(holds(rules, "--family kit"));
  EXPECT_TRUE(holds(rules, "out/reports/paths.md: out/paths/tt.csv\n"));
}
