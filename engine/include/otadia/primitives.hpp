// The three primitives of the Otadia library: a series or parallel MOS stack,
// the 2PASCL MOS diode and a tap strip. Each is a pure function of its
// parameters and the kit's rules (gdsfactory style): same input, same cell.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "otadia/geom.hpp"
#include "otadia/log.hpp"
#include "otadia/tech.hpp"

namespace otadia {

enum class MosType { N, P };

struct MosStackParams {
  MosType type = MosType::N;
  bool series = false;
  int devices = 1;
  Coord w = 500;  // per finger, nm
  Coord l = 130;  // nm
  int fingers = 1;
  std::vector<std::string> gate_order;  // gate net of each device, from the S end
  std::string net_prefix;               // prepended to every label
};

struct DiodeParams {
  MosType type = MosType::N;
  Coord w = 500, l = 130;
  int fingers = 1;
  std::string net_prefix;
};

struct TapParams {
  MosType type = MosType::N;  // N: ntap (n+ in NWell), P: ptap (p+ in substrate)
  Coord length = 1000;
  std::string net = "";  // label; empty: VPHI for ntap, VSS for ptap
  std::string net_prefix;
};

// Limits the generator accepts, derived from the kit's rules.
struct MosLimits {
  Coord w_min, w_max, l_min, l_max;
  int devices_max, fingers_max;
};
MosLimits mos_limits(const Tech& tech);
Coord tap_min_length(const Tech& tech);

// Contacts (their lower/left edges) stacked along [lo, hi] of an Activ,
// centred, on the grid, at Cnt.b spacing with Cnt.c enclosure.
std::vector<Coord> contact_positions(const Tech& tech, Coord lo, Coord hi);

Cell make_mos_stack(const Tech& tech, const MosStackParams& p, Logger& log);
Cell make_diode(const Tech& tech, const DiodeParams& p, Logger& log);
Cell make_tap(const Tech& tech, const TapParams& p, Logger& log);

// String-parameter front end used by the CLI and the KLayout wrapper:
// kind is "mos_stack", "diode" or "tap"; every value a string ('0.5u',
// 'series', 'n', '2'). Unknown keys and bad values are PRM errors.
Cell make_primitive(const Tech& tech, const std::string& kind,
                    const std::map<std::string, std::string>& params, Logger& log);

}  // namespace otadia
