// ============================================================================
//  corner.cpp  Shipped sky130_fd_sc_hd corners of the kit cells
// ============================================================================
#include "kit/corner.hpp"

#include "config/config.hpp"
#include "kit/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>

namespace uftex::kit {

namespace {

bool all_digits(const std::string& text) {
  return !text.empty() &&
         std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isdigit(c) != 0; });
}

}  // namespace

KitCorner parse_corner(const std::string& name) {
  const std::string garbled = "corner \"" + name + "\" is not of the form tt_025C_1v80";

  // process, temperature, supply
  const std::size_t first = name.find('_');
  const std::size_t second = first == std::string::npos ? first : name.find('_', first + 1);
  if (second == std::string::npos || name.find('_', second + 1) != std::string::npos) throw KitError(garbled);
  KitCorner corner;
  corner.name    = name;
  corner.process = name.substr(0, first);
  std::string temperature = name.substr(first + 1, second - first - 1);
  const std::string supply = name.substr(second + 1);

  static const char* processes[] = {"tt", "ss", "ff", "sf", "fs"};
  if (std::find(std::begin(processes), std::end(processes), corner.process) == std::end(processes))
    throw KitError("corner \"" + name + "\": process " + corner.process + " is not tt, ss, ff, sf or fs");

  if (temperature.size() < 2 || temperature.back() != 'C') throw KitError(garbled);
  temperature.pop_back();
  const bool negative = temperature.front() == 'n';
  if (negative) temperature.erase(0, 1);
  if (!all_digits(temperature) || temperature.size() > 3) throw KitError(garbled);
  corner.temperature = (negative ? -1.0 : 1.0) * std::stod(temperature);

  const std::size_t point = supply.find('v');
  if (point == std::string::npos || point > 2 || supply.size() - point != 3 || !all_digits(supply.substr(0, point)) ||
      !all_digits(supply.substr(point + 1)))
    throw KitError(garbled);
  corner.supply = std::stod(supply.substr(0, point) + "." + supply.substr(point + 1));

  // one spelling a corner, so 25C or 1v8 is not taken for 025C or 1v80
  if (config::corner_name(corner.process, corner.temperature, corner.supply) != name) throw KitError(garbled);
  return corner;
}

const std::vector<std::string>& kit_corners() {
  static const std::vector<std::string> corners = {"tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v60",
                                                   "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"};
  return corners;
}

std::string kit_liberty_path(const std::string& pdk_root, const std::string& corner) {
  if (pdk_root.empty()) throw KitError("PDK root is empty");
  std::string root = pdk_root;
  while (root.size() > 1 && root.back() == '/') root.pop_back();
  return root + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib";
}

KitCorner shipped_corner(const std::string& pdk_root, const std::string& name) {
  const KitCorner corner = parse_corner(name);
  const auto&     corners = kit_corners();
  if (std::find(corners.begin(), corners.end(), name) == corners.end())
    throw KitError("corner " + name + " is not a kit-cell corner (tt_025C_1v80, tt_100C_1v80, ss_n40C_1v60, "
                   "ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95)");

  const std::string path = kit_liberty_path(pdk_root, name);
  std::error_code   error;
  if (!std::filesystem::is_regular_file(path, error))
    throw KitError("corner " + name + ": the kit ships no Liberty file " + path);
  if (!std::ifstream(path)) throw KitError("corner " + name + ": " + path + " cannot be read");
  return corner;
}

}  // namespace uftex::kit
