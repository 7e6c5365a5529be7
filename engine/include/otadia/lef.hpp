// The LEF view of generated cells (LEF 5.8 style), written from the same
// geometry that makes the GDS. Only the cell library part: UNITS and the
// routing layers come from the kit's tech LEF
// (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef), which is read first.
#pragma once
#include <string>
#include <vector>

#include "otadia/cellgen.hpp"
#include "otadia/log.hpp"
#include "otadia/row_template.hpp"
#include "otadia/symbolic.hpp"

namespace otadia {

inline constexpr const char* kLefSite = "otadia_core";

// The MACRO CLASS of a cell, read from its symbolic content:
//   "CORE WELLTAP"  taps and no transistors (or the cell is named TAP)
//   "CORE SPACER"   no transistors and no taps (the FILL cells)
//   "CORE TIEHIGH"  / "CORE TIELOW": no inputs, one output, every gate on a
//                   supply, and the output reached through a device from a
//                   power (TIEHIGH) or ground (TIELOW) pin
//   "CORE"          anything else.
std::string lef_class(const SymCell& sym);
// Without the symbolic cell: from the name alone (TAP, FILL*, TIEHI, TIELO).
std::string lef_class_by_name(const std::string& cell_name);

// One LEF text: the header, SITE otadia_core and one MACRO per cell, sorted by
// name (the output depends only on the cells, not on their order). `syms`
// is either empty (classes by name) or parallel to `cells`. Signal pins: their
// CellPin shape; supplies: the drawn rail rect (it reaches half a rail width
// past the row edge, as the kit's own LEF does); OBS: every other Metal1 and
// Metal2 drawing rect. A cell with unrouted nets, two cells of one name or a
// pin on a layer other than Metal1/Metal2 is an error (LEF).
std::string lef_text(const std::vector<GeneratedCell>& cells, const std::vector<SymCell>& syms,
                     const RowTemplate& tpl, Logger& log);

// lef_text written to `path` through a temporary file renamed into place.
void write_lef(const std::string& path, const std::vector<GeneratedCell>& cells, const std::vector<SymCell>& syms,
               const RowTemplate& tpl, Logger& log);

}  // namespace otadia
