#include "otadia/energy.hpp"

#include <cmath>
#include <sstream>

namespace otadia {

Eq3Energy eq3_energy(double cl, double vtp, double vtn, double vphi_pp, double vphib_pp, Logger& log) {
  auto bad = [&](int id, const char* what, double v) {
    std::ostringstream s;
    s << what << " = " << v;
    log.error("EQ3", id, s.str());
  };
  if (!(cl > 0)) bad(1, "load capacitance must be > 0 F: CL", cl);
  if (!(vtp < 0)) bad(2, "the pMOS threshold must be negative: Vtp", vtp);
  if (!(vtn > 0)) bad(3, "the nMOS threshold must be positive: Vtn", vtn);
  if (!(vphi_pp > 0) || !(vphib_pp > 0)) bad(4, "clock swings must be > 0 V: Vphi_pp", vphi_pp);
  Eq3Energy e{};
  e.charge_mp = 0.5 * cl * vtp * vtp;
  e.discharge_d1 = 0.5 * cl * vphi_pp * std::fabs(vtp);
  e.discharge_d2 = 0.5 * cl * (vphib_pp - vtn) * vtn;
  e.total = e.charge_mp + e.discharge_d1 + e.discharge_d2;
  return e;
}

}  // namespace otadia
