// Equation (3) of Anuar, Takahashi, Sekine, "Two Phase Clocked Adiabatic
// Static CMOS Logic and its Logic Family": the energy one 2PASCL inverter
// dissipates per transition in an RC model with threshold voltages, for
// linear-ramp clocks. A reference for the simulated figures, never a pass mark.
#pragma once

#include "otadia/log.hpp"

namespace otadia {

struct Eq3Energy {
  double charge_mp;      // 0.5 CL Vtp^2             (charging through the pMOS)
  double discharge_d1;   // 0.5 CL Vphi_pp |Vtp|     (hold: returning through D1)
  double discharge_d2;   // 0.5 CL (Vphib_pp - Vtn) Vtn  (evaluation: nMOS and D2)
  double total;
};

// cl in F, thresholds and swings in V; Vtp is negative (a pMOS threshold).
// Out-of-range inputs (cl <= 0, Vtp >= 0, Vtn <= 0, a swing <= 0) are
// errors: [ERROR EQ3-000N].
Eq3Energy eq3_energy(double cl, double vtp, double vtn, double vphi_pp, double vphib_pp, Logger& log);

}  // namespace otadia
