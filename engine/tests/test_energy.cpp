// Equation (3) on the paper's own example: CL = 0.01 pF, Vtp = -0.24 V,
// Vtn = 0.58 V, both swings 0.9 V.
#include <cmath>

#include "check.hpp"
#include "otadia/energy.hpp"

using namespace otadia;

int main() {
  Logger log;
  Eq3Energy e = eq3_energy(0.01e-12, -0.24, 0.58, 0.9, 0.9, log);
  auto near = [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::fabs(b); };
  // 0.5 * 1e-14 * 0.0576, 0.5 * 1e-14 * 0.216, 0.5 * 1e-14 * 0.32 * 0.58
  CHECK(near(e.charge_mp, 2.88e-16));
  CHECK(near(e.discharge_d1, 1.08e-15));
  CHECK(near(e.discharge_d2, 9.28e-16));
  CHECK(near(e.total, 2.296e-15));
  // The energy scales with CL; a wider evaluation swing costs more in D2.
  CHECK(near(eq3_energy(0.02e-12, -0.24, 0.58, 0.9, 0.9, log).total, 2 * e.total));
  CHECK(eq3_energy(0.01e-12, -0.24, 0.58, 0.9, 1.2, log).discharge_d2 > e.discharge_d2);
  CHECK_EQ(check::error_of([&] { eq3_energy(0, -0.24, 0.58, 0.9, 0.9, log); }),
           std::string("[ERROR EQ3-0001] load capacitance must be > 0 F: CL = 0"));
  CHECK_EQ(check::error_of([&] { eq3_energy(1e-14, 0.24, 0.58, 0.9, 0.9, log); }),
           std::string("[ERROR EQ3-0002] the pMOS threshold must be negative: Vtp = 0.24"));
  return check::finish("test_energy");
}
