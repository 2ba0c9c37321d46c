// ============================================================================
//  writer.cpp  Liberty cell groups, tables and library header
// ============================================================================
#include "liberty/writer.hpp"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

namespace uftex::liberty {

// ----------------------------------------------------------------------------
//  Formatting
// ----------------------------------------------------------------------------
namespace {

std::string number(double value) {
  if (!std::isfinite(value)) throw WriterError("liberty: value is not finite");
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.10f", value);
  return buffer;
}

std::string list(const std::vector<double>& values) {
  std::string text;
  for (std::size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + number(values[i]);
  return text;
}

void check_table(const Table& table, const std::string& where) {
  if (table.index_1.size() < 2 || table.index_2.size() < 2)
    throw WriterError("liberty: " + where + ": table index has fewer than two points");
  if (table.values.size() != table.index_1.size())
    throw WriterError("liberty: " + where + ": table has " + std::to_string(table.values.size()) +
                      " rows for " + std::to_string(table.index_1.size()) + " index_1 points");
  for (std::size_t i = 0; i < table.values.size(); ++i) {
    if (table.values[i].size() != table.index_2.size())
      throw WriterError("liberty: " + where + ": row " + std::to_string(i) + " is ragged");
    for (std::size_t j = 0; j < table.values[i].size(); ++j)
      if (!std::isfinite(table.values[i][j]))
        throw WriterError("liberty: " + where + ": value [" + std::to_string(i) + "][" + std::to_string(j) +
                          "] is missing");
  }
  for (std::size_t i = 1; i < table.index_1.size(); ++i)
    if (!(table.index_1[i] > table.index_1[i - 1])) throw WriterError("liberty: " + where + ": index_1 not rising");
  for (std::size_t j = 1; j < table.index_2.size(); ++j)
    if (!(table.index_2[j] > table.index_2[j - 1])) throw WriterError("liberty: " + where + ": index_2 not rising");
}

std::string template_name(const char* kind, const Table& table) {
  return std::string(kind) + "_" + std::to_string(table.index_1.size()) + "x" + std::to_string(table.index_2.size());
}

void write_table(std::ostringstream& out, const std::string& indent, const std::string& group, const char* kind,
                 const Table& table, const std::string& where) {
  check_table(table, where + "/" + group);
  out << indent << group << " (\"" << template_name(kind, table) << "\") {\n";
  out << indent << "    index_1 (\"" << list(table.index_1) << "\");\n";
  out << indent << "    index_2 (\"" << list(table.index_2) << "\");\n";
  out << indent << "    values (";
  for (std::size_t i = 0; i < table.values.size(); ++i) {
    out << (i ? ", \\\n" + indent + "            " : "") << "\"" << list(table.values[i]) << "\"";
  }
  out << ");\n" << indent << "}\n";
}

void check_value(double value, const std::string& where) {
  if (!std::isfinite(value)) throw WriterError("liberty: " + where + " is missing");
}

}  // namespace

// ----------------------------------------------------------------------------
//  Cell group
// ----------------------------------------------------------------------------
std::string write_cell(const CellModel& cell, double max_transition) {
  if (cell.name.empty()) throw WriterError("liberty: cell without a name");
  if (cell.outputs.empty()) throw WriterError("liberty: " + cell.name + ": no output pin");
  if (cell.leakage.empty()) throw WriterError("liberty: " + cell.name + ": no leakage state");
  check_value(cell.area, cell.name + "/area");

  double mean_leakage = 0;
  for (const LeakageState& state : cell.leakage) {
    check_value(state.value, cell.name + "/leakage " + state.when);
    mean_leakage += state.value / static_cast<double>(cell.leakage.size());
  }

  std::ostringstream out;
  out << "    cell (\"" << cell.name << "\") {\n";
  out << "        area : " << number(cell.area) << ";\n";
  out << "        cell_leakage_power : " << number(mean_leakage) << ";\n";
  for (const LeakageState& state : cell.leakage) {
    out << "        leakage_power () {\n";
    out << "            value : " << number(state.value) << ";\n";
    out << "            when : \"" << state.when << "\";\n";
    out << "        }\n";
  }

  // Supply pins
  out << "        pg_pin (\"VGND\") {\n            pg_type : \"primary_ground\";\n"
         "            related_bias_pin : \"VNB\";\n            voltage_name : \"VGND\";\n        }\n";
  out << "        pg_pin (\"VNB\") {\n            pg_type : \"pwell\";\n"
         "            physical_connection : \"device_layer\";\n            voltage_name : \"VNB\";\n        }\n";
  out << "        pg_pin (\"VPB\") {\n            pg_type : \"nwell\";\n"
         "            physical_connection : \"device_layer\";\n            voltage_name : \"VPB\";\n        }\n";
  out << "        pg_pin (\"VPWR\") {\n            pg_type : \"primary_power\";\n"
         "            related_bias_pin : \"VPB\";\n            voltage_name : \"VPWR\";\n        }\n";

  // Inputs
  for (const InputPin& pin : cell.inputs) {
    const std::string where = cell.name + "/" + pin.name;
    check_value(pin.capacitance, where + "/capacitance");
    check_value(pin.rise_capacitance, where + "/rise_capacitance");
    check_value(pin.fall_capacitance, where + "/fall_capacitance");
    out << "        pin (\"" << pin.name << "\") {\n";
    out << "            direction : \"input\";\n";
    out << "            capacitance : " << number(pin.capacitance) << ";\n";
    out << "            rise_capacitance : " << number(pin.rise_capacitance) << ";\n";
    out << "            fall_capacitance : " << number(pin.fall_capacitance) << ";\n";
    out << "            max_transition : " << number(max_transition) << ";\n";
    out << "            related_ground_pin : \"VGND\";\n";
    out << "            related_power_pin : \"VPWR\";\n";
    out << "        }\n";
  }

  // Outputs
  for (const OutputPin& pin : cell.outputs) {
    const std::string where = cell.name + "/" + pin.name;
    if (pin.function.empty()) throw WriterError("liberty: " + where + ": no function");
    if (pin.timing.empty()) throw WriterError("liberty: " + where + ": no timing arc");
    check_value(pin.max_capacitance, where + "/max_capacitance");
    out << "        pin (\"" << pin.name << "\") {\n";
    out << "            direction : \"output\";\n";
    out << "            function : \"" << pin.function << "\";\n";
    out << "            max_capacitance : " << number(pin.max_capacitance) << ";\n";
    out << "            max_transition : " << number(max_transition) << ";\n";
    out << "            power_down_function : \"(!VPWR + VGND)\";\n";
    out << "            related_ground_pin : \"VGND\";\n";
    out << "            related_power_pin : \"VPWR\";\n";
    for (const PowerArc& arc : pin.power) {
      const std::string at = where + "<-" + arc.related_pin;
      out << "            internal_power () {\n";
      out << "                related_pin : \"" << arc.related_pin << "\";\n";
      write_table(out, "                ", "rise_power", "energy", arc.rise_power, at);
      write_table(out, "                ", "fall_power", "energy", arc.fall_power, at);
      out << "            }\n";
    }
    for (const TimingArc& arc : pin.timing) {
      const std::string at = where + "<-" + arc.related_pin;
      out << "            timing () {\n";
      out << "                related_pin : \"" << arc.related_pin << "\";\n";
      out << "                timing_sense : \"" << arc.timing_sense << "\";\n";
      out << "                timing_type : \"combinational\";\n";
      write_table(out, "                ", "cell_rise", "delay", arc.cell_rise, at);
      write_table(out, "                ", "rise_transition", "delay", arc.rise_transition, at);
      write_table(out, "                ", "cell_fall", "delay", arc.cell_fall, at);
      write_table(out, "                ", "fall_transition", "delay", arc.fall_transition, at);
      out << "            }\n";
    }
    out << "        }\n";
  }
  out << "    }\n";
  return out.str();
}

// ----------------------------------------------------------------------------
//  Arcs left out of a cell group
// ----------------------------------------------------------------------------
namespace {

std::string trimmed(const std::string& line) {
  const std::size_t first = line.find_first_not_of(" \t");
  if (first == std::string::npos) return "";
  return line.substr(first, line.find_last_not_of(" \t") - first + 1);
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream       stream(text);
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  return lines;
}

int brace_balance(const std::string& line) {
  int balance = 0;
  for (char c : line) balance += (c == '{') - (c == '}');
  return balance;
}

}  // namespace

std::string without_arc(const std::string& cell_group, const std::string& related_pin) {
  const std::vector<std::string> lines = lines_of(cell_group);
  const std::string              wanted = "related_pin : \"" + related_pin + "\";";
  std::string                    kept;
  int                            removed_timing = 0;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    const std::string head = trimmed(lines[i]);
    if (head == "timing () {" || head == "internal_power () {") {
      std::size_t end   = i;
      int         depth = 0;
      bool        match = false;
      for (; end < lines.size(); ++end) {
        if (depth == 1 && trimmed(lines[end]) == wanted) match = true;
        depth += brace_balance(lines[end]);
        if (depth == 0) break;
      }
      if (end == lines.size()) throw WriterError("liberty: unbalanced braces in a cell group");
      if (match) {
        if (head == "timing () {") ++removed_timing;
        i = end;
        continue;
      }
    }
    kept += lines[i] + "\n";
  }
  if (removed_timing == 0) throw WriterError("liberty: no timing group related to pin " + related_pin);
  return kept;
}

int timing_groups(const std::string& cell_group) {
  int count = 0;
  for (const std::string& line : lines_of(cell_group)) count += trimmed(line) == "timing () {";
  return count;
}

// ----------------------------------------------------------------------------
//  Library
// ----------------------------------------------------------------------------
std::string write_library(const LibraryInfo& info, const KitHeader& header,
                          const std::vector<std::string>& cell_groups) {
  if (cell_groups.empty()) throw WriterError("liberty: " + info.name + ": no cells to write");

  // Template sizes used by the cell groups
  std::set<std::pair<std::string, std::string>> templates;
  for (const std::string& group : cell_groups) {
    for (const char* kind : {"delay", "energy"}) {
      const std::string marker = std::string("(\"") + kind + "_";
      for (std::size_t at = group.find(marker); at != std::string::npos; at = group.find(marker, at + 1)) {
        const std::size_t end = group.find('"', at + 2);
        templates.insert({kind, group.substr(at + 2, end - at - 2)});
      }
    }
  }

  std::ostringstream out;
  out << "library (\"" << info.name << "\") {\n";
  out << "    /* Written by uftex from its own ngspice runs of " << info.subject << ".\n";
  out << "       Units, thresholds, slew derate, voltage map, process and tree type are read from\n";
  out << "       " << header.source_library << " of the installed sky130_fd_sc_hd.\n";
  if (!header.substituted_for.empty())
    out << "       The kit ships no " << header.substituted_for << " library, so that header stands in.\n";
  if (info.extrapolated)
    out << "       Extrapolated: " << number(info.temperature)
        << " C lies outside the qualified range of -40 C to 125 C, so every value here is model extrapolation.\n";
  for (const std::string& note : info.notes) out << "       " << note << "\n";
  out << "    */\n";
  out << "    technology (\"cmos\");\n";
  out << "    delay_model : \"table_lookup\";\n";
  out << "    time_unit : \"" << header.time_unit << "\";\n";
  out << "    voltage_unit : \"" << header.voltage_unit << "\";\n";
  out << "    current_unit : \"" << header.current_unit << "\";\n";
  out << "    leakage_power_unit : \"" << header.leakage_power_unit << "\";\n";
  out << "    pulling_resistance_unit : \"" << header.pulling_resistance_unit << "\";\n";
  out << "    capacitive_load_unit (" << number(header.capacitive_load_scale) << ", \""
      << header.capacitive_load_unit << "\");\n";
  out << "    input_threshold_pct_rise : " << number(header.input_threshold_pct_rise) << ";\n";
  out << "    input_threshold_pct_fall : " << number(header.input_threshold_pct_fall) << ";\n";
  out << "    output_threshold_pct_rise : " << number(header.output_threshold_pct_rise) << ";\n";
  out << "    output_threshold_pct_fall : " << number(header.output_threshold_pct_fall) << ";\n";
  out << "    slew_lower_threshold_pct_rise : " << number(header.slew_lower_threshold_pct_rise) << ";\n";
  out << "    slew_lower_threshold_pct_fall : " << number(header.slew_lower_threshold_pct_fall) << ";\n";
  out << "    slew_upper_threshold_pct_rise : " << number(header.slew_upper_threshold_pct_rise) << ";\n";
  out << "    slew_upper_threshold_pct_fall : " << number(header.slew_upper_threshold_pct_fall) << ";\n";
  out << "    slew_derate_from_library : " << number(header.slew_derate_from_library) << ";\n";
  out << "    default_max_transition : " << number(header.default_max_transition) << ";\n";
  out << "    default_cell_leakage_power : 0.0000000000;\n";
  out << "    default_fanout_load : 1.0000000000;\n";
  out << "    default_inout_pin_cap : 0.0000000000;\n";
  out << "    default_input_pin_cap : 0.0000000000;\n";
  out << "    default_output_pin_cap : 0.0000000000;\n";
  out << "    nom_process : " << number(header.process) << ";\n";
  out << "    nom_temperature : " << number(info.temperature) << ";\n";
  out << "    nom_voltage : " << number(info.voltage) << ";\n";
  for (const auto& [name, value] : header.voltage_map)
    out << "    voltage_map (\"" << name << "\", " << number(value == 0 ? 0.0 : info.voltage) << ");\n";
  out << "    default_operating_conditions : \"" << info.name.substr(info.name.find("__") + 2) << "\";\n";
  out << "    operating_conditions (\"" << info.name.substr(info.name.find("__") + 2) << "\") {\n";
  out << "        process : " << number(header.process) << ";\n";
  out << "        temperature : " << number(info.temperature) << ";\n";
  out << "        voltage : " << number(info.voltage) << ";\n";
  out << "        tree_type : \"" << header.tree_type << "\";\n";
  out << "    }\n";
  for (const auto& [name, temperature] : info.other_conditions) {
    out << "    operating_conditions (\"" << name << "\") {\n";
    out << "        process : " << number(header.process) << ";\n";
    out << "        temperature : " << number(temperature) << ";\n";
    out << "        voltage : " << number(info.voltage) << ";\n";
    out << "        tree_type : \"" << header.tree_type << "\";\n";
    out << "    }\n";
  }

  for (const auto& [kind, name] : templates) {
    const std::size_t cross = name.rfind('x');
    const std::size_t under = name.rfind('_');
    const int rows    = std::stoi(name.substr(under + 1, cross - under - 1));
    const int columns = std::stoi(name.substr(cross + 1));
    out << "    " << (kind == "delay" ? "lu_table_template" : "power_lut_template") << " (\"" << name << "\") {\n";
    out << "        variable_1 : input_net_transition;\n";
    out << "        variable_2 : total_output_net_capacitance;\n";
    std::string first, second;
    for (int i = 0; i < rows; ++i) first += (i ? ", " : "") + std::to_string(i + 1);
    for (int j = 0; j < columns; ++j) second += (j ? ", " : "") + std::to_string(j + 1);
    out << "        index_1 (\"" << first << "\");\n";
    out << "        index_2 (\"" << second << "\");\n";
    out << "    }\n";
  }

  for (const std::string& group : info.library_groups) out << group;
  for (const std::string& group : cell_groups) out << group;
  out << "}\n";
  return out.str();
}

}  // namespace uftex::liberty
