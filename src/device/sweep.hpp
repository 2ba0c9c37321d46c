// ============================================================================
//  sweep.hpp  Device sweeps, extraction and temperature fits
// ============================================================================
#pragma once

#include "config/config.hpp"
#include "device/extract.hpp"
#include "device/fit.hpp"

#include <set>
#include <string>
#include <vector>

namespace uftex::device {

// Figures of one device at one temperature, as magnitudes for a p-channel device
struct DevicePoint {
  std::string device;
  std::string corner;
  double      temperature  = 0;   // C
  bool        extrapolated = false;
  double      vth_cc = 0, vth_sd = 0, vth_cd = 0, vth_le = 0;   // V
  double      swing  = 0;                                       // mV/dec
  double      ion    = 0;                                       // A
  double      ioff   = 0;                                       // A, source current
  double      ijunction = 0;                                    // A, drain-bulk less gmin |Vdb|
  bool        ioff_below_floor      = false;                    // value is then the floor
  bool        ijunction_below_floor = false;
  double      n      = 0;                                       // slope factor from the swing
  double      beta   = 0;                                       // A/V^2 from the Y-function
  double      cgg    = 0;                                       // F at |Vgs| = VDD, Vds = 0
};

extern const char* const method_names[4];
double method_value(const DevicePoint& point, int method);

// Diffusion of every swept device: ad = as = 0.29 W, pd = ps = 2 (W + 0.29), in um
constexpr double diffusion = 0.29;

// A device deck template rendered for one device and corner
std::string render_device_deck(const config::Config& config, const config::Device& device, const std::string& corner,
                               const std::string& template_path, double ac_amplitude);

// Sweeps of one device at one corner, every temperature in one session
std::vector<DevicePoint> sweep_device(const config::Config& config, const config::Device& device,
                                      const std::string& corner, const std::string& build,
                                      const std::string& templates);

// Figures of one temperature from its sweeps (magnitudes, x in V, y in A or F). The linear sweep
// is the source current at 50 mV from the most negative gate bias, the saturation sweep the
// drain current at VDD. Failures throw ExtractError.
void extract_point(DevicePoint& point, const Sweep& linear, const Sweep& saturation, const Sweep& cgg,
                   double current_floor, double kelvin);

// Swing window from the larger of ten times the first sample's current and the floor up to
// Id(Vth_cc) / 1000, repeated from first_top until Vth_cc settles
struct Subthreshold {
  Swing           swing;
  ConstantCurrent constant{};
  double          base = 0;   // A
  double          top  = 0;   // A
};
Subthreshold settle_swing(const Sweep& linear, double vds, double current_floor, double kelvin, double first_top);

// Ioff and the junction figure from the source and bulk currents of the saturation sweep
void off_currents(DevicePoint& point, const Sweep& source, const Sweep& bulk, double current_floor,
                  double gmin_current);

void                     write_device_csv(const std::vector<DevicePoint>& points, const std::string& path);
// Missing or garbled throws. current_floor stands for a current written as below_floor.
std::vector<DevicePoint> read_device_csv(const std::string& path, double current_floor);

// Fits of one device over the qualified temperatures
struct MethodFit {
  std::string method;
  FermiFit    fermi;
  LineFit     line;
  double      bound = 0;   // V, residual bound of the configuration
  std::set<std::string> failed;   // figures whose value check failed: dvth_dt, neff, residual
};

struct DeviceFits {
  std::string            device;
  std::string            corner;
  std::vector<MethodFit> methods;
  LineFit                swing;           // mV/dec per K
  double                 ion_slope = 0;   // %/K relative to the line's value at 25 C
};

// Fits and value checks. A failed check throws FitError naming the device, method and value,
// or is added to `failures` when that is given.
DeviceFits fit_device(const config::Config& config, const std::vector<DevicePoint>& points,
                      std::vector<std::string>* failures = nullptr);

// Per-corner outputs: CORNER.csv, slopes.csv, figures, the Markdown report and checks.CORNER.txt,
// which holds one line a failed value check. A failed check flags its figure and does not throw;
// the checks target of make stops on the file.
void write_device_report(const config::Config& config, const std::string& corner,
                         const std::vector<std::vector<DevicePoint>>& devices, const std::string& output_dir,
                         const std::string& run);

}  // namespace uftex::device
