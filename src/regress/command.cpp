// ============================================================================
//  command.cpp  uftex diff, spread and figures commands
// ============================================================================
#include "regress/command.hpp"

#include "regress/diff.hpp"
#include "regress/figures.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

namespace fs = std::filesystem;

namespace uftex::regress {

namespace {

struct Arguments {
  std::string                        a, b;
  std::map<std::string, std::string> options;
};

Arguments parse_arguments(const std::vector<std::string>& arguments) {
  Arguments parsed;
  std::vector<std::string> positional;
  for (std::size_t i = 0; i < arguments.size(); ++i) {
    if (arguments[i].rfind("--", 0) == 0) {
      if (i + 1 >= arguments.size()) throw FigureError("option " + arguments[i] + " needs a value");
      parsed.options[arguments[i].substr(2)] = arguments[i + 1];
      ++i;
    } else {
      positional.push_back(arguments[i]);
    }
  }
  if (positional.size() != 2) throw FigureError("two runs are needed, A and B");
  parsed.a = positional[0];
  parsed.b = positional[1];
  return parsed;
}

std::map<std::string, std::string> parse_pairs(const Arguments& arguments) {
  std::map<std::string, std::string> pairs;
  const auto found = arguments.options.find("pair");
  if (found == arguments.options.end()) return pairs;
  std::stringstream list(found->second);
  for (std::string item; std::getline(list, item, ',');) {
    const std::size_t equals = item.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == item.size())
      throw FigureError("--pair " + item + ": expected CORNER_A=CORNER_B");
    pairs[item.substr(0, equals)] = item.substr(equals + 1);
  }
  return pairs;
}

bool is_configuration(const std::string& path) { return fs::path(path).extension() == ".toml"; }

// Figure file of one side, running its configuration first; the label names the run
struct Side {
  std::string         label;
  std::vector<Figure> figures;
};

Side load_side(const std::string& path, const std::string& build) {
  Side side;
  if (!is_configuration(path)) {
    side.figures = read_figures(path);
    side.label   = path;
    return side;
  }
  if (!run_configuration(path, build)) throw FigureError("make on " + path + " failed");
  side.figures = read_figures(build + "/figures.csv");
  side.label   = "make on " + path + " into " + build + " (value checks flagged)";
  return side;
}

// build/STEM of each configuration, with _b behind B's when both stems are equal
std::pair<std::string, std::string> builds_of(const std::string& a, const std::string& b) {
  const std::string build_a = "build/" + fs::path(a).stem().string();
  std::string       build_b = "build/" + fs::path(b).stem().string();
  if (build_b == build_a && a != b) build_b += "_b";
  return {build_a, build_b};
}

}  // namespace

bool run_configuration(const std::string& config_path, const std::string& build) {
  const std::string command = "make --no-print-directory all CONFIG='" + config_path + "' BUILD='" + build +
                              "' CHECKS=flag 1>&2";
  std::cerr << "uftex diff: " << command << "\n";
  return std::system(command.c_str()) == 0;
}

// ----------------------------------------------------------------------------
//  diff
// ----------------------------------------------------------------------------
int diff_command(const std::vector<std::string>& arguments) {
  DiffResult result;
  Side       a, b;
  try {
    const Arguments parsed = parse_arguments(arguments);
    const std::string tolerances_path =
        parsed.options.count("tolerances") ? parsed.options.at("tolerances") : "config/tolerances.toml";
    const std::vector<Tolerance> tolerances = read_tolerances(tolerances_path);
    const auto [build_a, build_b] = builds_of(parsed.a, parsed.b);
    a      = load_side(parsed.a, build_a);
    b      = load_side(parsed.b, build_b);
    result = diff_figures(a.figures, b.figures, tolerances, parse_pairs(parsed));

    const std::string text = diff_text(result);
    std::cout << text;
    if (parsed.options.count("out")) {
      std::ofstream out(parsed.options.at("out"));
      out << text;
      if (!out) throw FigureError(parsed.options.at("out") + ": cannot be written");
    }
    if (parsed.options.count("markdown")) {
      const std::size_t largest = parsed.options.count("largest") ? std::stoul(parsed.options.at("largest")) : 5;
      const std::string title   = parsed.options.count("title") ? parsed.options.at("title") : a.label + " against " + b.label;
      std::ofstream     out(parsed.options.at("markdown"));
      out << diff_markdown(result, title, a.label, b.label, largest);
      if (!out) throw FigureError(parsed.options.at("markdown") + ": cannot be written");
    }
  } catch (const std::exception& error) {
    std::cerr << "uftex diff: " << error.what() << "\n";
    return diff_failed;
  }

  std::size_t counts[4] = {0, 0, 0, 0};
  for (const DiffLine& line : result.lines) ++counts[static_cast<int>(line.change)];
  std::cout << "uftex diff: " << result.compared << " figures in both runs";
  if (result.lines.empty())
    std::cout << ", none beyond its tolerance, none added, removed or flagged\n";
  else
    std::cout << "; " << counts[0] << " moved, " << counts[1] << " added, " << counts[2] << " removed, " << counts[3]
              << " flagged: the runs differ\n";
  return result.lines.empty() ? diff_quiet : diff_moved;
}

// ----------------------------------------------------------------------------
//  spread
// ----------------------------------------------------------------------------
int spread_command(const std::vector<std::string>& arguments) {
  try {
    const Arguments parsed = parse_arguments(arguments);
    const std::string tolerances_path =
        parsed.options.count("tolerances") ? parsed.options.at("tolerances") : "config/tolerances.toml";
    const std::vector<Spread> spreads =
        measure_spread(read_figures(parsed.a), read_figures(parsed.b), read_tolerances(tolerances_path),
                       parse_pairs(parsed));
    std::cout << "kind,figures,relative,relative_at,floor,absolute,absolute_at,tokens_moved\n";
    for (const Spread& spread : spreads)
      std::cout << spread.kind << "," << spread.count << "," << spread.relative << "," << spread.relative_at << ","
                << spread.floor << "," << spread.absolute << "," << spread.absolute_at << "," << spread.tokens_moved
                << "\n";
  } catch (const std::exception& error) {
    std::cerr << "uftex spread: " << error.what() << "\n";
    return diff_failed;
  }
  return 0;
}

}  // namespace uftex::regress
