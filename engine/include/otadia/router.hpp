// The grid router: wires every net of a cell on the row template's tracks,
// Metal1 along the horizontal tracks (y = j x track_pitch) and Metal2 along the
// vertical ones (x = i x site_width), with Via1 at the crossings. Every wire
// centre line lies on a track; a net that cannot be wired is reported by name
// with the reason, never forced off the grid.
#pragma once
#include <string>
#include <vector>

#include "otadia/geom.hpp"
#include "otadia/log.hpp"
#include "otadia/tech.hpp"

namespace otadia {

enum class RouteLayer { M1 = 0, M2 = 1 };

struct GridNode {
  RouteLayer layer;
  int i, j;  // x = i x pitch_x, y = j x pitch_y
  bool operator==(const GridNode& o) const { return layer == o.layer && i == o.i && j == o.j; }
};

// A fixed shape (device metal, rail, pin) that belongs to a net.
struct NetShape {
  std::string net;
  RouteLayer layer;
  Rect r;
  bool wide = false;     // a wide line: others keep M1.e from it
  bool keepout = false;  // not metal: a reserved landing, binding other nets only
};

// Something a net must connect: the grid nodes through which it is reached,
// each with an optional stub drawn from the node to the shape.
struct Access {
  GridNode node;
  Rect stub;            // empty (x0 == x1) for none
  bool inside = false;  // the node's Via1 landing lies wholly inside the terminal's metal
};

struct Terminal {
  std::string net;
  std::string what;  // "column of MN1", "gate pad of MP", "VPHIB rail"
  std::vector<Access> access;
  bool keep_accessible = false;  // a cell pin: one Via1 landing stays free for the block router
  // A terminal of a cell pin's net that could hold that landing (the one
  // with keep_accessible among them; negotiated routing picks the landing
  // where it costs least).
  bool pin_landing = false;
};

struct RouteProblem {
  Coord pitch_x, pitch_y;
  int i_min, i_max, j_min, j_max;  // usable node range
  std::vector<NetShape> fixed;
  std::vector<Terminal> terminals;
  // Off: each net along its layer's direction only, wired once, in order.
  // On: also Metal1 jogs and Metal2 across the tracks (each dearer than a via
  // pair, so used only where the plain way is blocked), and rip-up and
  // reroute with negotiated costs. The cell generator turns it on only for a
  // cell that does not route without it, so that a cell that did keeps its
  // wiring (and its characterized views).
  bool full_effort = false;
  // With full_effort: negotiated congestion (every net rerouted each round,
  // sharing priced up round by round) instead of rip-up and reroute.
  bool negotiate = false;
  // With negotiate: tight wire (Metal2 and the steps across the tracks as
  // wide as the wire, Via1's Metal2 landing with its endcaps across the
  // column), so that Metal2 carries a wire on every track instead of every
  // other one. The symbolic file asks for it ('wiring tight').
  bool tight = false;
};

struct RouteFailure {
  std::string net;
  std::string reason;  // "blocked track", "pin inaccessible", "no Via1 landing"
  std::string detail;
};

struct RouteResult {
  std::vector<Rect> shapes;  // Metal1, Via1, Metal2
  std::vector<std::pair<std::string, Rect>> net_shapes;  // (net, Metal1/Metal2 rect) of the wiring
  std::vector<RouteFailure> failures;
  // Per kept-accessible terminal: the Metal1 node kept free for a Via1.
  std::vector<std::pair<std::string, GridNode>> pin_access;
  bool ok() const { return failures.empty(); }
};

class Router {
 public:
  Router(const Tech& tech, Logger& log);
  // report_failures: log each unrouted net (off for an attempt that the
  // caller retries in another net order).
  RouteResult route(const RouteProblem& problem, bool report_failures = true) const;
  // Logs each unrouted net of a result (RTR-0001), as route() does.
  void report(const RouteResult& result) const;

  // Geometry of a wire piece (public for the cell generator and the tests).
  Rect node_rect(const GridNode& n, Coord px, Coord py) const;
  Rect edge_rect(const GridNode& a, const GridNode& b, Coord px, Coord py) const;
  Rect via_rect(int i, int j, Coord px, Coord py) const;

 private:
  const Tech& tech_;
  Logger& log_;
  Coord m1_w_, m2_w_, via_, via_end_, m1_space_, m1_wide_space_, m2_space_;
};

}  // namespace otadia
