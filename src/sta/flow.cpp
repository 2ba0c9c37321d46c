// ============================================================================
//  flow.cpp  Yosys mapping and OpenSTA timing of one design
// ============================================================================
#include "sta/flow.hpp"

#include "ngspice/deck.hpp"
#include "paths/netlist.hpp"
#include "sta/checks.hpp"
#include "sta/sdf.hpp"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstring>
#include <filesystem>

namespace uftex::sta {

namespace fs = std::filesystem;

// ABC prints this for any library without a buffer cell; the map command of map.abc needs none
static const char* const abc_buffer_notice = "ABC: Warnings: genlib library reader cannot detect the buffer gate.";

// Limits of report_checks in time.tcl. adder4 has 137 distinct pin sequences from an input to an
// output, at most 46 of them to one output (s[3]), so both limits stand well clear of the design
// and a report that reaches either is taken as cut.
static const int group_path_count    = 1000;
static const int endpoint_path_count = 200;

// ----------------------------------------------------------------------------
//  Child processes
// ----------------------------------------------------------------------------
int run_program(const std::vector<std::string>& command, const std::string& folder, const std::string& log) {
  if (command.empty()) throw StaError("run_program: empty command");
  const std::string log_path = fs::absolute(log).string();
  std::vector<char*> arguments;
  for (const std::string& word : command) arguments.push_back(const_cast<char*>(word.c_str()));
  arguments.push_back(nullptr);

  const pid_t child = fork();
  if (child < 0) throw StaError("cannot start " + command[0] + ": " + std::strerror(errno));
  if (child == 0) {
    const int file = open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (file < 0) _exit(126);
    dup2(file, STDOUT_FILENO);
    dup2(file, STDERR_FILENO);
    close(file);
    if (chdir(folder.c_str()) != 0) {
      dprintf(STDERR_FILENO, "Error: cannot enter %s: %s\n", folder.c_str(), std::strerror(errno));
      _exit(127);
    }
    execvp(arguments[0], arguments.data());
    dprintf(STDERR_FILENO, "Error: cannot run %s: %s\n", arguments[0], std::strerror(errno));
    _exit(127);
  }

  int status = 0;
  while (waitpid(child, &status, 0) < 0)
    if (errno != EINTR) throw StaError("lost " + command[0] + ": " + std::strerror(errno));
  if (WIFSIGNALED(status)) throw StaError(command[0] + " ended by signal " + std::to_string(WTERMSIG(status)));
  return WEXITSTATUS(status);
}

namespace {

void run_step(const std::vector<std::string>& command, const std::string& folder, const std::string& log,
              const std::string& label) {
  const int status = run_program(command, folder, log);
  if (status != 0)
    throw StaError(label + ": " + command[0] + " exited with status " + std::to_string(status) + ", see " + log);
}

// Tcl braces keep the path whole; a brace inside it would end the word early
std::string tcl_word(const std::string& text) {
  if (text.find_first_of("{}\\") != std::string::npos) throw StaError("path " + text + " holds a brace or backslash");
  return "{" + text + "}";
}

std::string sta_settings(const StaRequest& request, const std::string& top, const std::string& mode) {
  const std::string out = fs::absolute(request.out).string();
  return "set library  " + tcl_word(fs::absolute(request.library).string()) + "\n" +
         "set netlist  " + tcl_word(out + "/mapped.v") + "\n" +
         "set top      " + tcl_word(top) + "\n" +
         "set sdc      " + tcl_word(fs::absolute(request.sdc).string()) + "\n" +
         "set sdf      " + tcl_word(out + "/" + top + ".sdf") + "\n" +
         "set sdf_mode " + mode + "\n" +
         "set group_path_count    " + std::to_string(group_path_count) + "\n" +
         "set endpoint_path_count " + std::to_string(endpoint_path_count) + "\n" +
         "source " + tcl_word(fs::absolute(request.scripts).string() + "/time.tcl") + "\n";
}

}  // namespace

// ----------------------------------------------------------------------------
//  Flow
// ----------------------------------------------------------------------------
StaResult run_sta(const config::Config& config, const StaRequest& request) {
  const std::string top     = fs::path(request.design).stem().string();
  const std::string library = fs::path(request.library).stem().string();
  const std::string out     = request.out;
  const std::string label   = top + " on " + library + " (" + request.family + ")";
  if (!fs::is_regular_file(request.library)) throw StaError(label + ": library " + request.library + " is missing");
  if (!fs::is_regular_file(request.design)) throw StaError(label + ": design " + request.design + " is missing");
  fs::create_directories(out);

  // Constraint file at the Liberty flow's reference condition
  const Condition condition = read_condition(ngspice::read_text(request.sdc), request.sdc);
  if (condition.input_transition != config.reference_slew || condition.load != config.reference_load)
    throw StaError(request.sdc + ": input transition " + std::to_string(condition.input_transition) + " ns and load " +
                   std::to_string(condition.load) + " pF differ from the reference " +
                   std::to_string(config.reference_slew) + " ns and " + std::to_string(config.reference_load) + " pF");

  // Mapping to the family's cells only; a kit library holds no other family
  StaResult                       result;
  const std::vector<std::string>& family_cells = config.family_cells(request.family);
  std::vector<std::string>        dont_use;
  for (const config::Family& other : config.families)
    if (other.name != request.family && request.family != config::kit_family)
      dont_use.insert(dont_use.end(), other.cells.begin(), other.cells.end());

  // A cell whose library group lost an arc (a miss on signoff/pending) is kept out as well. STA
  // would not time a path through the missing arc, and ABC asserts on it ("Delay > 0" in
  // Abc_SclProduceGenlibStr) and stops.
  try {
    result.kept_out = paths::untimed_cells(request.library);
  } catch (const paths::PathError& error) {
    throw StaError(label + ": " + error.what());
  }
  std::vector<std::string> cells;
  for (const std::string& cell : family_cells)
    if (std::find(result.kept_out.begin(), result.kept_out.end(), cell) == result.kept_out.end()) cells.push_back(cell);
  dont_use.insert(dont_use.end(), result.kept_out.begin(), result.kept_out.end());
  std::string dont_use_flags;
  for (const std::string& cell : dont_use) dont_use_flags += (dont_use_flags.empty() ? "-dont_use " : " -dont_use ") + cell;
  const std::string script = ngspice::render(
      ngspice::read_text(request.scripts + "/map.ys"),
      {{"design", fs::absolute(request.design).string()},
       {"top", top},
       {"library", fs::absolute(request.library).string()},
       {"abc_script", fs::absolute(request.scripts).string() + "/map.abc"},
       {"dont_use", dont_use_flags},
       {"mapped", "mapped.v"}},
      "map.ys");
  ngspice::write_text(out + "/map.ys", script);
  fs::remove(out + "/mapped.v");
  run_step({"yosys", "-s", "map.ys"}, out, out + "/map.log", label);
  check_log(out + "/map.log", label, {abc_buffer_notice});

  result.cells = check_netlist(ngspice::read_text(out + "/mapped.v"), cells, top, library);

  // Timing, SDF out
  const std::string sdf = out + "/" + top + ".sdf";
  fs::remove(sdf);
  fs::remove(out + "/path.csv");
  ngspice::write_text(out + "/sta_write.tcl", sta_settings(request, top, "write"));
  run_step({"sta", "-no_init", "-no_splash", "-exit", "sta_write.tcl"}, out, out + "/sta.log", label);
  check_log(out + "/sta.log", label);
  result.family  = request.family;
  result.library = library;
  result.paths   = parse_report(ngspice::read_text(out + "/sta.log"), out + "/sta.log");
  check_complete(result.paths, group_path_count, endpoint_path_count);

  // Same paths with the SDF read back
  ngspice::write_text(out + "/sta_read.tcl", sta_settings(request, top, "read"));
  run_step({"sta", "-no_init", "-no_splash", "-exit", "sta_read.tcl"}, out, out + "/sdf.log", label);
  check_log(out + "/sdf.log", label);
  const std::vector<TimedPath> annotated = parse_report(ngspice::read_text(out + "/sdf.log"), out + "/sdf.log");
  const std::vector<IoPath>    iopaths   = read_iopaths(ngspice::read_text(sdf), sdf);
  result.sdf_step = printed_step(iopaths);
  for (const TimedPath& path : result.paths) check_iopaths(path, iopaths);
  compare_reports(result.paths, annotated, result.sdf_step);

  // Path file in the report's order; path-sim sorts by arrival
  std::vector<paths::TimedPath> rows;
  for (const TimedPath& path : result.paths) rows.push_back(file_path(path));
  try {
    ngspice::write_text(out + "/path.csv", paths::write_paths(request.family, library, rows));
  } catch (const paths::PathError& error) {
    throw StaError(label + ": " + error.what());
  }
  return result;
}

}  // namespace uftex::sta
