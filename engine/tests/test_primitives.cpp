// Geometry invariants of every primitive over a parameter sweep: every shape on
// the kit grid, every width and space at or above the rule it was built from,
// contacts and vias enclosed; and the string front end's errors.
#include <cmath>
#include <map>

#include "check.hpp"
#include "kit.hpp"
#include "otadia/primitives.hpp"

using namespace otadia;

namespace {

bool touches(const Rect& a, const Rect& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; }

double distance(const Rect& a, const Rect& b) {
  double dx = static_cast<double>(std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1}));
  double dy = static_cast<double>(std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1}));
  return std::sqrt(dx * dx + dy * dy);
}

bool inside(const Rect& in, const Rect& out, Coord margin) {
  return in.x0 - margin >= out.x0 && in.x1 + margin <= out.x1 && in.y0 - margin >= out.y0 && in.y1 + margin <= out.y1;
}

// Checks one cell; returns a description of the first fault ("" when clean).
std::string fault(const Cell& c, const Tech& t) {
  const std::map<std::string, std::pair<std::string, std::string>> rules{
      {"Activ.drawing", {"Act.a", "Act.b"}},   {"GatPoly.drawing", {"Gat.a", "Gat.b"}}, {"Cont.drawing", {"Cnt.a", "Cnt.b"}},
      {"Metal1.drawing", {"M1.a", "M1.b"}},    {"Via1.drawing", {"V1.a", "V1.b"}},      {"Metal2.drawing", {"M2.a", "M2.b"}},
      {"NWell.drawing", {"NW.a", "NW.b"}},     {"pSD.drawing", {"pSD.a", "pSD.b"}}};
  for (const Rect& r : c.rects) {
    for (Coord v : {r.x0, r.y0, r.x1, r.y1})
      if (v % t.grid()) return r.layer + " off grid";
    auto it = rules.find(r.layer);
    if (it == rules.end()) return "unexpected layer " + r.layer;
    if (std::min(r.width(), r.height()) < t.rule(it->second.first)) return r.layer + " narrower than " + it->second.first;
    if ((r.layer == "Cont.drawing" && (r.width() != t.rule("Cnt.a") || r.height() != t.rule("Cnt.a"))) ||
        (r.layer == "Via1.drawing" && (r.width() != t.rule("V1.a") || r.height() != t.rule("V1.a"))))
      return r.layer + " not the exact cut size";
  }
  for (const auto& [layer, rule] : rules) {
    std::vector<const Rect*> rs;
    for (const Rect& r : c.rects)
      if (r.layer == layer) rs.push_back(&r);
    // Components of touching rects are one polygon; distinct ones keep the space rule.
    std::vector<int> comp(rs.size());
    for (std::size_t i = 0; i < rs.size(); ++i) comp[i] = static_cast<int>(i);
    bool changed = true;
    while (changed) {
      changed = false;
      for (std::size_t i = 0; i < rs.size(); ++i)
        for (std::size_t j = 0; j < rs.size(); ++j)
          if (comp[i] != comp[j] && touches(*rs[i], *rs[j])) {
            comp[i] = comp[j] = std::min(comp[i], comp[j]);
            changed = true;
          }
    }
    for (std::size_t i = 0; i < rs.size(); ++i)
      for (std::size_t j = i + 1; j < rs.size(); ++j)
        if (comp[i] != comp[j] && distance(*rs[i], *rs[j]) < static_cast<double>(t.rule(rule.second)))
          return layer + " closer than " + rule.second;
  }
  for (const Rect& r : c.rects) {
    auto covered = [&](const char* layer, Coord margin) {
      for (const Rect& o : c.rects)
        if (o.layer == layer && inside(r, o, margin)) return true;
      return false;
    };
    if (r.layer == "Cont.drawing") {
      if (!covered("Activ.drawing", t.rule("Cnt.c")) && !covered("GatPoly.drawing", t.rule("Cnt.d"))) return "Cont not enclosed";
      if (!covered("Metal1.drawing", t.rule("M1.c"))) return "Cont not under Metal1";
    }
    if (r.layer == "Via1.drawing" && (!covered("Metal1.drawing", t.rule("V1.c")) || !covered("Metal2.drawing", t.rule("M2.c"))))
      return "Via1 not enclosed";
  }
  return "";
}

}  // namespace

int main() {
  Logger log;
  Tech t = kit_tech(log);
  int cells = 0;
  for (const char* type : {"n", "p"})
    for (const char* topo : {"series", "parallel"})
      for (int devices = 1; devices <= 4; ++devices)
        for (int fingers = 1; fingers <= 4; ++fingers)
          for (const char* w : {"0.3u", "0.5u", "1.235u", "2u"})
            for (const char* l : {"0.13u", "0.5u"}) {
              Cell c = make_primitive(t, "mos_stack",
                                      {{"type", type}, {"topology", topo}, {"devices", std::to_string(devices)},
                                       {"fingers", std::to_string(fingers)}, {"w", w}, {"l", l}},
                                      log);
              std::string f = fault(c, t);
              CHECK_MSG(f.empty(), c.name + ": " + f);
              ++cells;
            }
  for (const char* type : {"n", "p"})
    for (int fingers = 1; fingers <= 4; ++fingers)
      for (const char* l : {"0.13u", "0.3u", "1u"}) {
        Cell c = make_primitive(t, "diode", {{"type", type}, {"fingers", std::to_string(fingers)}, {"w", "0.6u"}, {"l", l}}, log);
        std::string f = fault(c, t);
        CHECK_MSG(f.empty(), c.name + ": " + f);
        ++cells;
      }
  for (const char* type : {"n", "p"})
    for (const char* len : {"0.41u", "1u", "7.3u"}) {
      Cell c = make_primitive(t, "tap", {{"type", type}, {"length", len}}, log);
      std::string f = fault(c, t);
      CHECK_MSG(f.empty(), c.name + ": " + f);
      ++cells;
    }
  CHECK(cells == 512 + 24 + 6);

  // The fault finder itself catches a narrowed shape and a moved contact.
  Cell good = make_primitive(t, "mos_stack", {{"w", "1u"}}, log);
  Cell narrow = good;
  for (Rect& r : narrow.rects)
    if (r.layer == "Metal1.drawing") {
      r.x1 = r.x0 + 100;
      break;
    }
  CHECK(!fault(narrow, t).empty());
  Cell moved = good;
  for (Rect& r : moved.rects)
    if (r.layer == "Cont.drawing") {
      r.x0 += 600;
      r.x1 += 600;
      break;
    }
  CHECK(!fault(moved, t).empty());

  // Bad parameters: clear errors, never a crash.
  auto err = [&](const std::string& kind, std::map<std::string, std::string> p) {
    return check::error_of([&] { make_primitive(t, kind, p, log); });
  };
  CHECK_EQ(err("mos_stack", {{"w", "abc"}}), std::string("[ERROR PRM-0002] mos_stack: parameter 'w' = 'abc': 'abc' is not a length"));
  CHECK_EQ(err("mos_stack", {{"w", "-1u"}}), std::string("[ERROR PRM-0010] w = -1u is below the minimum 0.3u (a contacted diffusion: Cnt.a + 2 x Cnt.c)"));
  CHECK_EQ(err("mos_stack", {{"w", "0.15u"}}), std::string("[ERROR PRM-0010] w = 0.15u is below the minimum 0.3u (a contacted diffusion: Cnt.a + 2 x Cnt.c)"));
  CHECK_EQ(err("mos_stack", {{"l", "0.1u"}}), std::string("[ERROR PRM-0012] l = 0.1u is below the minimum 0.13u (Gat.a)"));
  CHECK_EQ(err("mos_stack", {{"type", "x"}}), std::string("[ERROR PRM-0004] mos_stack: parameter 'type' = 'x' is not n or p"));
  CHECK_EQ(err("mos_stack", {{"devices", "0"}}), std::string("[ERROR PRM-0016] devices = 0 is out of range 1..8"));
  CHECK_EQ(err("mos_stack", {{"devices", "2x"}}), std::string("[ERROR PRM-0003] mos_stack: parameter 'devices' = '2x' is not an integer"));
  CHECK_EQ(err("mos_stack", {{"colour", "red"}}), std::string("[ERROR PRM-0005] mos_stack: unknown parameter 'colour'"));
  CHECK_EQ(err("mos_stack", {{"topology", "ring"}}), std::string("[ERROR PRM-0006] mos_stack: parameter 'topology' = 'ring' is not series or parallel"));
  CHECK_EQ(err("mos_stack", {{"devices", "2"}, {"gate_order", "A"}}), std::string("[ERROR PRM-0017] gate_order names 1 gates for 2 devices"));
  CHECK_EQ(err("diode", {{"fingers", "0"}}), std::string("[ERROR PRM-0015] fingers = 0 is out of range 1..16"));
  CHECK_EQ(err("tap", {{"length", "0.2u"}}), std::string("[ERROR PRM-0021] length = 0.2u is below the minimum 0.41u (one contact and Act.d)"));
  CHECK_EQ(err("capacitor", {}), std::string("[ERROR PRM-0001] unknown primitive 'capacitor' (mos_stack, diode, tap)"));
  return check::finish("test_primitives");
}
