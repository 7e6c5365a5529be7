// The cell generator: a symbolic cell, placed on the slot grid, drawn in the
// row template and wired by the grid router.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "otadia/geom.hpp"
#include "otadia/log.hpp"
#include "otadia/router.hpp"
#include "otadia/row_template.hpp"
#include "otadia/symbolic.hpp"
#include "otadia/tech.hpp"

namespace otadia {

struct CellPin {
  std::string name;
  PinDir dir;
  std::string layer;  // "Metal1.drawing" or "Metal2.drawing"
  Rect shape;         // the pin's metal
  Coord x, y;         // a point on a track inside it (label, Via1 landing for signal pins)
};

struct GeneratedCell {
  Cell cell;
  std::vector<CellPin> pins;
  int width_sites = 0;
  std::vector<RouteFailure> failures;  // empty when every net is wired
  std::vector<std::pair<std::string, Rect>> wiring;  // (net, Metal1/Metal2 rect) the router drew
  std::vector<Rect> vias;                            // the router's Via1
  std::vector<std::pair<std::string, Rect>> device_metal;  // (net, Metal1/Metal2 rect) drawn before routing
  bool ok() const { return failures.empty(); }
};

// Draws and routes; never throws for a net that cannot be routed (see
// failures), throws Error for geometry the row cannot hold.
GeneratedCell generate_cell(const SymCell& sym, const RowTemplate& tpl, const Tech& tech, Logger& log);

// The report the CLI prints for failures: one line per net.
std::string route_report(const GeneratedCell& g);

}  // namespace otadia
