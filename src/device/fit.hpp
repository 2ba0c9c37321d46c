// ============================================================================
//  fit.hpp  Temperature fits of device figures and trend checks
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::device {

struct FitError : std::runtime_error { using std::runtime_error::runtime_error; };

// Intrinsic carrier density of silicon in cm^-3, Varshni band gap
double intrinsic_density(double kelvin);

// ----------------------------------------------------------------------------
//  Straight line
// ----------------------------------------------------------------------------
struct LineFit {
  double slope;
  double intercept;
  double max_residual;   // greatest |y - fit|
};

// Least squares. Fewer than 2 points, unequal lengths, a non-finite value or
// a single x value throws.
LineFit fit_line(const std::vector<double>& x, const std::vector<double>& y);

// ----------------------------------------------------------------------------
//  Fermi-potential form
// ----------------------------------------------------------------------------
// Vth(T) = V0 + 2 (kT/q) ln(Neff / ni(T)), after equation 1.7 of "Advanced DC
// and RF electrical characterisation of passive and active components in
// 28nm-FDSOI technology at cryogenic temperature" (section 1.2.1.3), with the
// flatband and depletion-charge terms held in V0. A p-channel device is
// fitted on |Vth| with the same form.
struct FermiFit {
  double v0;             // V
  double neff_cm3;       // cm^-3
  double slope_25c;      // dVth/dT at 25 C, V/K
  double max_residual;   // V
};

// Neff is searched over 1e10 to 1e24 cm^-3. A minimum outside that window or
// on its edge throws, as do fewer than 3 points, unequal lengths, a
// non-finite value, a temperature at or below 0 K and a negative magnitude.
FermiFit fit_fermi(const std::vector<double>& celsius, const std::vector<double>& vth_magnitude);

// ----------------------------------------------------------------------------
//  Trend checks
// ----------------------------------------------------------------------------
// |Vth| must fall with temperature in both fits, and Neff must lie in
// [1e15, 1e20] cm^-3. A failure throws FitError naming the device, the
// method and the value.
void check_trend(const FermiFit& fit, const LineFit& line, const std::string& device,
                 const std::string& method);

// The two halves of check_trend, which a diff run flags one by one
void check_slope_sign(const FermiFit& fit, const LineFit& line, const std::string& device, const std::string& method);
void check_neff(const FermiFit& fit, const std::string& device, const std::string& method);

// The largest residual of the fit must not exceed the bound of the device and method
// (V). Over it, or a bound that is not positive, throws FitError.
void check_residual(const FermiFit& fit, double bound, const std::string& device, const std::string& method);

}  // namespace uftex::device
