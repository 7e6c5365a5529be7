// The grid router on the small symbolic cells in tests/cases/route_*.sym:
// every wire on a track, pins left reachable, the expected report for the
// cell that cannot be routed.
#include <algorithm>
#include <filesystem>

#include "check.hpp"
#include "kit.hpp"
#include "otadia/cellgen.hpp"

using namespace otadia;

namespace {
GeneratedCell gen(const std::string& name, const Tech& tech, const RowTemplate& tpl, Logger& log) {
  return generate_cell(load_symbolic(repo_path("tests/cases/" + name + ".sym"), tech, log), tpl, tech, log);
}
int count_net(const GeneratedCell& g, const std::string& net, const std::string& layer) {
  return static_cast<int>(std::count_if(g.wiring.begin(), g.wiring.end(),
                                        [&](const auto& w) { return w.first == net && w.second.layer == layer; }));
}
}  // namespace

int main() {
  Logger log;
  Tech tech = kit_tech(log);
  RowTemplate tpl = RowTemplate::load(repo_path("template/row.tmpl"), log);
  const Coord px = tpl.site_width, py = tpl.track_pitch;
  const Coord via_land = tech.rule("V1.a") / 2 + std::max(tech.rule("V1.c"), Coord{0});

  // A tap among transistors: refused (its edge-to-edge pSD would turn the
  // devices' n+ diffusion in its band into p+).
  CHECK_EQ(check::error_of([&] { gen("cell_bad_tap_in_logic", tech, tpl, log); }),
           std::string("[ERROR CEL-0006] ") + repo_path("tests/cases/cell_bad_tap_in_logic.sym") +
               ":9: a tap in a cell with transistors; logic cells are tapless (TAP cells tie the NWell and the substrate)");

  int cases = 0;
  for (const auto& e : std::filesystem::directory_iterator(repo_path("tests/cases"))) {
    std::string stem = e.path().stem().string();
    if (e.path().extension() != ".sym" || stem.rfind("route_", 0) != 0) continue;
    ++cases;
    GeneratedCell g = gen(stem, tech, tpl, log);
    std::filesystem::path expect = e.path();
    expect.replace_extension(".expect");
    if (std::filesystem::exists(expect)) {
      CHECK_MSG(!g.ok(), stem + " routed, but should not");
      CHECK_EQ(route_report(g), check::slurp(expect.string()));
      continue;
    }
    CHECK_MSG(g.ok(), stem + ": " + route_report(g));
    // Never off the grid: Metal2 centred on a vertical track (or, for a step
    // along a horizontal track at full effort, a piece wider than tall centred
    // on that track), Metal1 on a horizontal one (or, for a stub to a rail or a
    // jog, on a vertical one), vias at crossings.
    for (const auto& [net, r] : g.wiring) {
      const Coord cx2 = r.x0 + r.x1, cy2 = r.y0 + r.y1;  // twice the centre
      if (r.layer == "Metal2.drawing")
        CHECK_MSG(cx2 % (2 * px) == 0 || (cy2 % (2 * py) == 0 && r.width() > r.height()), stem + ": Metal2 of " + net + " off its track");
      else
        CHECK_MSG(cy2 % (2 * py) == 0 || cx2 % (2 * px) == 0, stem + ": Metal1 of " + net + " off the tracks");
    }
    for (const Rect& v : g.vias) CHECK_MSG((v.x0 + v.x1) % (2 * px) == 0 && (v.y0 + v.y1) % (2 * py) == 0, stem + ": via off a crossing");
    // Every signal pin: a point on a track crossing with a Via1 landing inside its metal.
    for (const CellPin& p : g.pins) {
      if (p.dir == PinDir::Power || p.dir == PinDir::Ground) continue;
      CHECK_MSG(p.x % px == 0 && p.y % py == 0, stem + ": pin " + p.name + " off the tracks");
      CHECK_MSG(p.x - via_land >= p.shape.x0 && p.x + via_land <= p.shape.x1 && p.y - via_land >= p.shape.y0 &&
                    p.y + via_land <= p.shape.y1,
                stem + ": pin " + p.name + " has no Via1 landing inside its metal");
      // ... and no other net's Metal2 within M2.b of that landing.
      for (const auto& [net, r] : g.wiring) {
        if (net == p.name || r.layer != "Metal2.drawing") continue;
        Coord dx = std::max<Coord>({0, r.x0 - (p.x + via_land), (p.x - via_land) - r.x1});
        Coord dy = std::max<Coord>({0, r.y0 - (p.y + via_land), (p.y - via_land) - r.y1});
        CHECK_MSG(dx * dx + dy * dy >= tech.rule("M2.b") * tech.rule("M2.b"), stem + ": Metal2 of " + net + " crowds pin " + p.name);
      }
    }
    const int signal_pins = static_cast<int>(std::count_if(g.pins.begin(), g.pins.end(), [](const CellPin& p) {
      return p.dir != PinDir::Power && p.dir != PinDir::Ground;
    }));
    CHECK_MSG(signal_pins >= 1, stem + ": no signal pin placed");
    if (stem == "route_needs_m2") CHECK(count_net(g, "Y", "Metal2.drawing") >= 1);
    if (stem == "route_shared") CHECK(count_net(g, "Y", "Metal1.drawing") + count_net(g, "Y", "Metal2.drawing") == 0);
    if (stem == "route_two_pin") {
      std::vector<Coord> xs;
      for (const auto& [net, r] : g.wiring)
        if (net == "Y" && r.layer == "Metal2.drawing") xs.push_back(r.x0);
      CHECK(!xs.empty() && std::all_of(xs.begin(), xs.end(), [&](Coord x) { return x == xs[0]; }));
    }
    if (stem == "route_multi_pin") CHECK(count_net(g, "Y", "Metal1.drawing") + count_net(g, "Y", "Metal2.drawing") >= 2);
    if (stem == "route_rail_vss") CHECK(count_net(g, "VDD", "Metal2.drawing") >= 1);
    // Plain effort and rip-up and reroute both fail on it: only negotiation wires it.
    if (stem == "route_negotiated" || stem == "route_tight") {
      const std::string want = (stem == "route_tight" ? "R_TIGHT" : "R_NEG") + std::string(": routed at full effort (negotiated congestion)");
      CHECK_MSG(std::any_of(log.messages().begin(), log.messages().end(),
                            [&](const Message& m) { return m.module == "CEL" && m.id == 8 && m.text == want; }),
                stem + ": not wired by negotiation");
    }
  }
  CHECK(cases >= 8);

  // The check above can fail: a wire moved off its track is caught.
  GeneratedCell g = gen("route_needs_m2", tech, tpl, log);
  auto it = std::find_if(g.wiring.begin(), g.wiring.end(), [](const auto& w) { return w.second.layer == "Metal2.drawing"; });
  CHECK(it != g.wiring.end() && (it->second.x0 + it->second.x1 + 2 * 5) % (2 * px) != 0);
  return check::finish("test_router");
}
