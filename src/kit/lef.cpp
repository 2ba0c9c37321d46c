// ============================================================================
//  lef.cpp  Cell areas from the sky130_fd_sc_hd LEF
// ============================================================================
#include "kit/lef.hpp"

#include "kit/netlist.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <vector>

namespace uftex::kit {

namespace {

bool positive_number(const std::string& text, double& value) {
  char* end = nullptr;
  value     = std::strtod(text.c_str(), &end);
  return !text.empty() && end == text.c_str() + text.size() && std::isfinite(value) && value > 0;
}

}  // namespace

std::string kit_lef_path(const std::string& pdk_root) {
  if (pdk_root.empty()) throw KitError("PDK root is empty");
  std::string root = pdk_root;
  while (root.size() > 1 && root.back() == '/') root.pop_back();
  return root + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
}

double macro_area(const std::string& path, const std::string& macro) {
  std::ifstream file(path);
  if (!file) throw KitError(path + ": cannot be read");

  bool   inside = false, found = false, sized = false;
  int    start = 0, number = 0;
  double area  = 0;
  for (std::string line; std::getline(file, line);) {
    ++number;
    std::istringstream       stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    if (words.empty()) continue;
    const std::string where = path + ":" + std::to_string(number) + ": macro " + macro;

    if (words[0] == "MACRO" && words.size() >= 2 && words[1] == macro) {
      if (found) throw KitError(where + ": defined again (first at line " + std::to_string(start) + ")");
      found = inside = true;
      start = number;
      continue;
    }
    if (!inside) continue;
    if (words[0] == "END" && words.size() == 2 && words[1] == macro) {
      inside = false;
      continue;
    }
    if (words[0] != "SIZE") continue;

    // SIZE width BY height ;
    double width = 0, height = 0;
    if (sized) throw KitError(where + ": SIZE given twice");
    if (words.size() != 5 || words[2] != "BY" || words[4] != ";" || !positive_number(words[1], width) ||
        !positive_number(words[3], height))
      throw KitError(where + ": garbled SIZE statement '" + line + "'");
    area  = width * height;
    sized = true;
  }
  if (!found) throw KitError(path + ": no MACRO " + macro);
  if (inside) throw KitError(path + ":" + std::to_string(start) + ": macro " + macro + " has no END before the end of the file");
  if (!sized) throw KitError(path + ":" + std::to_string(start) + ": macro " + macro + " has no SIZE");
  return area;
}

}  // namespace uftex::kit
