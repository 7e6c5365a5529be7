#include "otadia/cellgen.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <set>

#include "otadia/primitives.hpp"
#include "otadia/layers.hpp"

namespace otadia {

namespace {

using namespace layers;


bool overlaps(const Rect& a, const Rect& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; }

// The vertical frame of a cell, derived from the template and the rules.
struct Frame {
  Coord px, py;                // slot pitch (site) and track pitch
  int j_mpad;                  // the one track of every gate pad (template pad_track)
  int j_top;                   // highest routing track (below the VPHI rail)
  Coord n_top, n_bottom_min;   // n-row Activ: fixed top, lowest bottom
  Coord p_bottom, p_top_max;   // p-row Activ: fixed bottom, highest top
  Coord col_w, m1pad_w, m1pad_h, polypad;
  Coord m1pad_w_flat, m1pad_long;  // a wide pad: a Via1 high, long enough for M1.d
  Coord n_col_min, p_col_max;  // column metal limits (rail clearances)
  Coord y_top_pad;             // centre of the poly pad of a p gate on VPHI, under the VPHI rail
  Coord node_half;             // half the height of a Via1 landing on a track
};

Frame make_frame(const RowTemplate& t, const Tech& tech) {
  Frame f{};
  f.px = t.site_width;
  f.py = t.track_pitch;
  const Coord cont = tech.rule("Cnt.a"), m1b = tech.rule("M1.b"), end = tech.rule("M1.c1"), encl = tech.rule("Cnt.c");
  f.col_w = snap_up(std::max({cont + 2 * end, tech.rule("V1.a") + 2 * tech.rule("V1.c1")}), 2 * tech.grid());
  // Gate pads as narrow as a Via1 with its endcaps (so the tracks' nodes on
  // the neighbouring slots stay usable), tall enough for M1.d on their own.
  f.m1pad_w = snap_up(tech.rule("V1.a") + 2 * tech.rule("V1.c1"), 2 * tech.grid());
  f.m1pad_h = snap_up(static_cast<Coord>(std::ceil(tech.area("M1.d") / static_cast<double>(f.m1pad_w))), 2 * tech.grid());
  f.polypad = snap_up(cont + 2 * tech.rule("Cnt.d"), 2 * tech.grid());
  f.m1pad_w_flat = snap_up(tech.rule("V1.a") + 2 * tech.rule("V1.c") + tech.grid(), 2 * tech.grid());
  f.m1pad_long = snap_up(static_cast<Coord>(std::ceil(tech.area("M1.d") / static_cast<double>(f.m1pad_w_flat))), 2 * tech.grid());
  // Gate pads: one track between the rows (template pad_track), in the gap
  // that NW.c/NW.d leave anyway.
  f.j_mpad = t.pad_track;
  f.j_top = t.tracks - 1;
  const Coord y_pad = f.j_mpad * f.py;
  // n-row Activ top: its column metal keeps M1.b below the pads; Cnt.e and NW.d.
  f.n_top = std::min({y_pad - f.m1pad_h / 2 - m1b + (encl - end), y_pad - cont / 2 - tech.rule("Cnt.e"), t.nwell_y0 - tech.rule("NW.d")});
  f.p_bottom = std::max({t.p_bottom, y_pad + f.m1pad_h / 2 + m1b - (encl - end), y_pad + cont / 2 + tech.rule("Cnt.e"),
                         t.nwell_y0 + tech.rule("NW.c")});
  // Column metal of nets other than VPHIB keeps M1.e from the wide VPHIB rail.
  f.n_col_min = t.rail_width / 2 + tech.rule("M1.e");
  f.p_col_max = t.row_height - t.rail_width / 2 - m1b;
  f.n_bottom_min = t.n_bottom;
  f.p_top_max = std::min(f.p_col_max - (encl - end), t.psd_y1 - tech.rule("pSD.i"));  // pSD.i encloses the pFET gates
  // A p gate on VPHI is contacted under the rail: its poly pad ends Gat.b/2
  // below the row edge (the MX neighbour's mirror image keeps Gat.b).
  f.node_half = snap_up(tech.rule("V1.a") + 2 * tech.rule("V1.c1"), 2 * tech.grid()) / 2;
  f.y_top_pad = snap_down(t.row_height - tech.rule("Gat.b") / 2 - f.polypad / 2, tech.grid());
  f.n_top = snap_down(f.n_top, tech.grid());
  f.p_bottom = snap_up(f.p_bottom, tech.grid());
  return f;
}

// Union-find over terminals of one net that touch each other.
struct Pieces {
  std::vector<Terminal> terms;
  std::vector<std::vector<Rect>> shapes;  // per terminal, its metal
  std::vector<RouteLayer> layers;
  void add(const std::string& net, const std::string& what, RouteLayer layer, const Rect& r) {
    for (std::size_t k = 0; k < terms.size(); ++k)
      if (terms[k].net == net && layers[k] == layer)
        for (const Rect& s : shapes[k])
          if (overlaps(s, r)) {
            shapes[k].push_back(r);
            return;
          }
    terms.push_back({net, what, {}, false});
    shapes.push_back({r});
    layers.push_back(layer);
  }
};

}  // namespace

GeneratedCell generate_cell(const SymCell& sym, const RowTemplate& tpl, const Tech& tech, Logger& log) {
  const Frame f = make_frame(tpl, tech);
  const Coord shift = tight_shift(tpl, tech);
  Placement pl = place(sym, tpl, tech, log);
  GeneratedCell g;
  g.width_sites = pl.width_sites;
  Cell& c = g.cell;
  c.name = sym.name;
  const Coord W = pl.width, H = tpl.row_height;
  const Coord cont = tech.rule("Cnt.a"), end = tech.rule("M1.c1"), gate_ext = tech.rule("Gat.c");
  auto where = [&](const SymItem& it) { return sym.file + ":" + std::to_string(it.line) + ": "; };

  // Rails, wells and implant from the template.
  c.add("Metal1.drawing", 0, -tpl.rail_width / 2, W, tpl.rail_width / 2);                 // VPHIB
  c.add("Metal1.drawing", 0, H - tpl.rail_width / 2, W, H + tpl.rail_width / 2);          // VPHI
  c.add("Metal2.drawing", 0, tpl.vss_y - tpl.vss_width / 2, W, tpl.vss_y + tpl.vss_width / 2);      // VSS
  c.add("Metal2.drawing", 0, tpl.vdd_y - tpl.vdd_width / 2, W, tpl.vdd_y + tpl.vdd_width / 2);      // VDD
  c.add("NWell.drawing", 0, tpl.nwell_y0, W, tpl.nwell_y1);
  bool has_tap = false, has_device = false;
  const SymItem* a_tap = nullptr;
  for (const auto* row : {&pl.prow, &pl.nrow})
    for (const PlacedItem& p : *row) {
      if (p.item->kind == ItemKind::Tap) {
        a_tap = p.item;
        const bool ntap = row == &pl.prow;
        const std::string want = ntap ? "VPHI" : "VSS";
        if (p.item->left != want)
          log.error("CEL", 1, where(*p.item) + (ntap ? "ntap" : "ptap") + " must tie to " + want + " (row template), not " + p.item->left);
      }
      has_tap |= p.item->kind == ItemKind::Tap;
      has_device |= p.item->kind == ItemKind::Mos || p.item->kind == ItemKind::Diode;
    }
  // A tap cell's pSD runs edge to edge over its p-tap band, which would turn
  // a device's n+ diffusion in that band into p+ (shorting it to the
  // substrate): taps live in TAP cells, logic cells are tapless.
  if (has_tap && has_device)
    log.error("CEL", 6, sym.file + ":" + std::to_string(a_tap->line) +
                            ": a tap in a cell with transistors; logic cells are tapless (TAP cells tie the NWell and the substrate)");
  // The TAP cell leaves pSD out: its n-tap is n+ (pSD.d1 keeps the neighbours' pSD away).
  if (!has_tap) c.add("pSD.drawing", 0, tpl.psd_y0, W, tpl.psd_y1);
  c.add("prBoundary.boundary", 0, 0, W, H);

  std::vector<NetShape> fixed;
  Pieces pieces;
  auto metal = [&](const std::string& net, const std::string& what, RouteLayer layer, const Rect& r, bool wide = false) {
    c.rects.push_back(r);
    fixed.push_back({net, layer, r, wide});
    pieces.add(net, what, layer, r);
  };
  const Rect vphib{kM1, 0, -tpl.rail_width / 2, W, tpl.rail_width / 2};
  const Rect vphi{kM1, 0, H - tpl.rail_width / 2, W, H + tpl.rail_width / 2};
  const Rect vss{kM2, 0, tpl.vss_y - tpl.vss_width / 2, W, tpl.vss_y + tpl.vss_width / 2};
  const Rect vdd{kM2, 0, tpl.vdd_y - tpl.vdd_width / 2, W, tpl.vdd_y + tpl.vdd_width / 2};
  fixed.push_back({"VPHIB", RouteLayer::M1, vphib, true});
  fixed.push_back({"VPHI", RouteLayer::M1, vphi, true});
  fixed.push_back({"VSS", RouteLayer::M2, vss, false});
  fixed.push_back({"VDD", RouteLayer::M2, vdd, false});

  // Devices.
  struct GateAt {
    std::string net;
    Coord l, act_y0, act_y1;
    bool present = false;
  };
  std::map<int, GateAt> ngate, pgate;
  for (bool prow : {true, false}) {
    const auto& row = prow ? pl.prow : pl.nrow;
    for (std::size_t k = 0; k < row.size(); ++k) {
      const PlacedItem& p = row[k];
      const SymItem& it = *p.item;
      if (it.kind == ItemKind::Tap) {
        const bool ntap = prow;
        const std::string want = ntap ? "VPHI" : "VSS";
        if (it.left != want)
          log.error("CEL", 1, where(it) + (ntap ? "ntap" : "ptap") + " must tie to " + want + " (row template), not " + it.left);
        const Coord x = p.col_slots[0] * f.px;
        const Coord y0 = ntap ? tpl.ntap_y0 : tpl.ptap_y0, y1 = ntap ? tpl.ntap_y1 : tpl.ptap_y1;
        const Coord x0 = x - f.px / 2, x1 = x + f.px / 2;
        c.add(kActiv, x0, y0, x1, y1);
        std::vector<Coord> xs = contact_positions(tech, x0, x1);
        const Coord cy = (y0 + y1) / 2 - cont / 2;
        for (Coord cx : xs) c.add(kCont, cx, cy, cx + cont, cy + cont);
        if (ntap) {
          // Metal over the contacts, merged into the VPHI rail.
          c.add(kM1, xs.front() - end, cy - end, xs.back() + cont + end, H);
        } else {
          // A Metal1 island over the contacts (M1.d), joined to the VSS
          // Metal2 rail by the router (a Via1 and a Metal2 stub).
          const Coord half_w = std::max(xs.back() + cont + end - (xs.front() - end),
                                        snap_up(static_cast<Coord>(std::ceil(tech.area("M1.d") / static_cast<double>(cont + 2 * end))), 2 * tech.grid())) / 2;
          const Coord xc = (xs.front() + xs.back() + cont) / 2;
          metal("VSS", "p-tap", RouteLayer::M1, Rect{kM1, xc - half_w, cy - end, xc + half_w, cy + cont + end});
          // pSD over the p-tap, edge to edge so that abutted TAP cells share it
          // (pSD.b); the neighbours' n+ Activ keeps its slot-0 margin (pSD.d).
          c.add("pSD.drawing", 0, y0 - tech.rule("pSD.c1"), W, y1 + tech.rule("pSD.c1"));
        }
        continue;
      }
      // Activ per device, column to column.
      const Coord w = it.w;
      Coord y0 = prow ? f.p_bottom : f.n_top - w, y1 = prow ? f.p_bottom + w : f.n_top;
      if (prow ? y1 > f.p_top_max : y0 < f.n_bottom_min)
        log.error("CEL", 2, where(it) + "device '" + it.name + "': w = " + format_um(w) + "u does not fit the " +
                                (prow ? "p" : "n") + " row (at most " +
                                format_um(prow ? f.p_top_max - f.p_bottom : f.n_top - f.n_bottom_min) + "u; use nf)");
      const Coord half_col = (cont + 2 * tech.rule("Cnt.c")) / 2;
      const Coord grow_x = it.tight ? shift : 0;  // a tight device's contacts move outwards
      // At a node the Activ of the two devices meets half way between their
      // gates (one rectangle: a node joins devices of one width).
      Coord ax0 = p.node_left ? p.gate_slots.front() * f.px - f.px / 2 : p.col_slots.front() * f.px - half_col - grow_x;
      Coord ax1 = p.node_right ? p.gate_slots.back() * f.px + f.px / 2 : p.col_slots.back() * f.px + half_col + grow_x;
      // Beside a tight neighbour that shares a column, this device's Activ
      // stops Gat.d short of the neighbour's gate (its poly end cap runs
      // past a narrower device); the neighbour's own Activ covers the column.
      if (k + 1 < row.size() && row[k + 1].shares_left && row[k + 1].item->tight)
        ax1 = std::min(ax1, p.col_slots.back() * f.px + f.px / 2 - row[k + 1].item->l / 2 - tech.rule("Gat.d"));
      if (p.shares_left && k > 0 && row[k - 1].item->tight)
        ax0 = std::max(ax0, p.col_slots.front() * f.px - f.px / 2 + row[k - 1].item->l / 2 + tech.rule("Gat.d"));
      c.add(kActiv, ax0, y0, ax1, y1);
      if (it.type == MosType::P && prow == false) log.error("CEL", 3, where(it) + "a pMOS in the n row");
      for (std::size_t gi = 0; gi < p.gate_slots.size(); ++gi) {
        auto& gm = prow ? pgate : ngate;
        gm[2 * p.gate_slots[gi] + (it.tight ? 1 : 0)] = GateAt{it.gate, it.l, y0, y1, true};  // key: half slots
      }
      // Columns: contacts over the narrower of the devices that share it.
      for (std::size_t ci = 0; ci < p.col_slots.size(); ++ci) {
        if (ci == 0 && p.shares_left) continue;  // drawn by the previous device
        Coord cy0 = y0, cy1 = y1;
        if (ci + 1 == p.col_slots.size() && k + 1 < row.size() && row[k + 1].shares_left) {
          const Coord w2 = row[k + 1].item->w;
          if (prow)
            cy1 = std::min(cy1, f.p_bottom + w2);
          else
            cy0 = std::max(cy0, f.n_top - w2);
        }
        const std::string net = (ci + (p.node_left ? 1 : 0)) % 2 == 0 ? it.left : it.right;
        const Coord x = p.col_slots[ci] * f.px;
        // A tight device's contacts sit tight_shift() outwards of its columns
        // (the column metal stays on the track for the Via1 landings).
        Coord dx = 0;
        if (it.tight) dx = ci == 0 ? -shift : shift;
        if (ci + 1 == p.col_slots.size() && k + 1 < row.size() && row[k + 1].shares_left && row[k + 1].item->tight) dx = -shift;
        // Contacts of an n column off VPHIB stay where their metal keeps M1.e
        // from the VPHIB rail; the Activ below them still conducts.
        if (!prow && net != "VPHIB") cy0 = std::max(cy0, f.n_col_min + end - tech.rule("Cnt.c"));
        // A VPHIB column runs down into its rail; its contacts stay in the
        // lower part of a tall diffusion so that the three tracks below the
        // pad track cross it (a salicided diffusion carries a diode's uA).
        // Only a diffusion that reaches that low drops into the rail; a short
        // one at the top of the row is wired to the rail by the router.
        // 'pcontacts high': the contacts stay above the track below the p row
        // (a salicided diffusion carries the current down to the channel), so
        // that track runs under the column; only where one contact fits.
        const Coord p_high_lo = (f.j_mpad + 1) * f.py + f.node_half + tech.rule("M1.b");
        bool p_high = false;
        if (prow && sym.pcontacts_high) {
          const Coord c0 = p_high_lo + end - tech.rule("Cnt.c");
          if (cy1 - c0 >= cont + 2 * tech.rule("Cnt.c")) {
            cy0 = std::max(cy0, c0);
            p_high = true;
          }
        }
        bool drop_to_rail = false;
        if (!prow && net == "VPHIB") {
          const Coord cap = (f.j_mpad - 3) * f.py - f.node_half - tech.rule("M1.b") - end + tech.rule("Cnt.c");
          drop_to_rail = cap - cy0 >= cont + 2 * tech.rule("Cnt.c");
          if (drop_to_rail) cy1 = std::min(cy1, cap);
        }
        std::vector<Coord> ys = contact_positions(tech, cy0, cy1);
        for (Coord y : ys) c.add(kCont, x + dx - cont / 2, y, x + dx + cont / 2, y + cont);
        Rect m{kM1, x - f.col_w / 2, ys.front() - end, x + f.col_w / 2, ys.back() + cont + end};
        // Enough area on its own (M1.d), growing away from the gate pads.
        const Coord need = snap_up(static_cast<Coord>(std::ceil(tech.area("M1.d") / static_cast<double>(f.col_w))), tech.grid());
        if (m.height() < need) {
          if (prow)
            m.y1 = std::min(f.p_col_max, m.y0 + need);
          else
            m.y0 = std::max(f.n_col_min, m.y1 - need);
        }
        // Reach over one whole track node, when the column's limits allow, so
        // that a Via1 lands inside it (the router's and the block router's).
        // A VPHIB column needs none: it merges into its rail below.
        if (!drop_to_rail) {
          const Coord lo = prow ? (p_high ? p_high_lo : f.p_bottom + (tech.rule("Cnt.c") - end)) : f.n_col_min;
          const Coord hi = prow ? f.p_col_max : f.n_top - (tech.rule("Cnt.c") - end);
          const Coord half = snap_up(tech.rule("V1.a") + 2 * tech.rule("V1.c"), tech.grid()) / 2;
          Coord best = -1;
          for (int j = 0; j <= f.j_top; ++j) {
            const Coord y = j * f.py;
            if (y - half < lo || y + half > hi) continue;
            if (best < 0 || std::llabs(y - (m.y0 + m.y1) / 2) < std::llabs(best - (m.y0 + m.y1) / 2)) best = y;
          }
          if (best >= 0) {
            m.y0 = std::min(m.y0, best - half);
            m.y1 = std::max(m.y1, best + half);
          }
        }
        // Columns on a rail's net reach the rail directly.
        if (prow && net == "VPHI") m.y1 = vphi.y0;
        if (drop_to_rail) m.y0 = vphib.y1;
        metal(net, "diffusion column of " + it.name + " (" + net + ")", RouteLayer::M1, m);
      }
    }
  }

  // Gates: one poly line per slot and row; a p and an n gate of the same net
  // on one slot share a line and one pad on the mid-row track.
  std::set<int> slots;
  for (auto& kv : ngate) slots.insert(kv.first);
  for (auto& kv : pgate) slots.insert(kv.first);
  // Separate n and p pads are tall (they leave the neighbouring slots' nodes
  // on their track free); a merged pad on the mid-row track is wide instead, so
  // the tracks just above and below it stay open for wires crossing the cell.
  auto pad = [&](Coord x, int j, const std::string& net, const std::string& what, bool wide) {
    const Coord y = j * f.py;
    const Coord hw = (wide ? f.m1pad_long : f.m1pad_w) / 2, hh = (wide ? f.m1pad_w_flat : f.m1pad_h) / 2;
    c.add(kPoly, x - f.polypad / 2, y - f.polypad / 2, x + f.polypad / 2, y + f.polypad / 2);
    c.add(kCont, x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2);
    Rect m{kM1, x - hw, y - hh, x + hw, y + hh};
    // A gate half a slot off the tracks (tight): its pad reaches over the
    // track node on the side where no other gate's pad lies, so that a Via1
    // lands wholly inside it.
    const int key = static_cast<int>(2 * x / f.px);
    if (key % 2) {
      auto gate_near = [&](int from, int to) {
        for (int k2 = from; k2 <= to; ++k2)
          if (k2 != key && (ngate.count(k2) || pgate.count(k2))) return true;
        return false;
      };
      const Coord reach = f.px / 2 + f.node_half;
      if (!gate_near(key + 1, key + 3))
        m.x1 = std::max(m.x1, x + reach);
      else if (!gate_near(key - 3, key - 1))
        m.x0 = std::min(m.x0, x - reach);
      else
        log.error("CEL", 5, sym.file + ": the gate pad at x = " + format_um(x) + "u (a tight device) has gates on both sides; no track node for it");
    }
    metal(net, what, RouteLayer::M1, m);
  };
  for (int s : slots) {  // half slots
    const Coord x = s * f.px / 2;
    GateAt n = ngate.count(s) ? ngate[s] : GateAt{};
    GateAt p = pgate.count(s) ? pgate[s] : GateAt{};
    if (n.present && p.present && n.net == p.net && n.l == p.l) {
      c.add(kPoly, x - n.l / 2, n.act_y0 - gate_ext, x + n.l / 2, p.act_y1 + gate_ext);
      // Gates on neighbouring slots (a node between them) leave no room for
      // a wide pad (M1.b): the pad is tall there.
      const bool crowded = ngate.count(s - 2) || ngate.count(s + 2) || pgate.count(s - 2) || pgate.count(s + 2);
      pad(x, f.j_mpad, n.net, "gate pad (" + n.net + ")", !crowded);
      continue;
    }
    // A p gate on VPHI (a D1 diode) is contacted under the VPHI rail, its pad
    // merged into the rail; this leaves the pad track to an n gate.
    const bool p_on_rail = p.present && p.net == "VPHI";
    if (n.present && p.present && !p_on_rail)
      log.error("CEL", 4, sym.file + ": gates at x = " + format_um(x) + "u: n gate '" + n.net + "' and p gate '" + p.net +
                              "' on one slot need one pad track each; align gates of one net, or move one device");
    if (n.present) {
      c.add(kPoly, x - n.l / 2, n.act_y0 - gate_ext, x + n.l / 2, f.j_mpad * f.py);
      pad(x, f.j_mpad, n.net, "n gate pad (" + n.net + ")", false);
    }
    if (p_on_rail) {
      const Coord y = f.y_top_pad;
      c.add(kPoly, x - p.l / 2, p.act_y0 - gate_ext, x + p.l / 2, y);
      c.add(kPoly, x - f.polypad / 2, y - f.polypad / 2, x + f.polypad / 2, y + f.polypad / 2);
      c.add(kCont, x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2);
      metal("VPHI", "gate of a p device on VPHI", RouteLayer::M1, Rect{kM1, x - cont / 2 - end, y - cont / 2 - end, x + cont / 2 + end, vphi.y0});
    } else if (p.present) {
      c.add(kPoly, x - p.l / 2, f.j_mpad * f.py, x + p.l / 2, p.act_y1 + gate_ext);
      pad(x, f.j_mpad, p.net, "p gate pad (" + p.net + ")", false);
    }
  }

  // Terminals and their track nodes.
  // Signal nets are wired first (they have few ways through); a supply net
  // grows from its rail, so each of its pads takes the nearest way there.
  RouteProblem pb;
  pb.pitch_x = f.px;
  pb.pitch_y = f.py;
  pb.i_min = 1;
  pb.i_max = pl.width_sites - 1;
  pb.j_min = 0;
  pb.j_max = f.j_top;
  Router router(tech, log);
  // Rails join the pieces of the nets that use them (merging with the columns
  // that already reach them). VPHI and VDD lie beyond the top track: they are
  // reached from it through a short stub as wide as the landing.
  std::set<std::string> used;
  for (const Terminal& t : pieces.terms) used.insert(t.net);
  struct RailDef {
    const char* net;
    RouteLayer layer;
    Rect r;
    bool stub;
  };
  const RailDef rails[] = {{"VPHIB", RouteLayer::M1, vphib, true},
                           {"VSS", RouteLayer::M2, vss, true},
                           {"VPHI", RouteLayer::M1, vphi, true},
                           {"VDD", RouteLayer::M2, vdd, true}};
  for (const RailDef& rd : rails)
    if (used.count(rd.net)) pieces.add(rd.net, std::string(rd.net) + " rail", rd.layer, rd.r);
  for (std::size_t k = 0; k < pieces.terms.size(); ++k) {
    Terminal t = pieces.terms[k];
    for (int i = pb.i_min; i <= pb.i_max; ++i)
      for (int j = pb.j_min; j <= pb.j_max; ++j) {
        GridNode n{pieces.layers[k], i, j};
        Rect nr = router.node_rect(n, f.px, f.py);
        bool touch = false, inside = false;
        for (const Rect& s : pieces.shapes[k]) {
          touch |= overlaps(nr, s);
          inside |= nr.x0 >= s.x0 && nr.x1 <= s.x1 && nr.y0 >= s.y0 && nr.y1 <= s.y1;
        }
        if (touch) t.access.push_back({n, Rect{"", 0, 0, 0, 0}, inside});
      }
    for (const RailDef& rd : rails) {
      if (!rd.stub || t.net != rd.net || pieces.layers[k] != rd.layer) continue;
      if (std::none_of(pieces.shapes[k].begin(), pieces.shapes[k].end(), [&](const Rect& s) { return overlaps(s, rd.r); })) continue;
      t.what = std::string(rd.net) + " rail";
      for (int i = pb.i_min; i <= pb.i_max; ++i) {
        // A rail on the top edge is reached from the top track, one on the
        // bottom edge from track 1 (Metal2) or 2
        const bool top = rd.r.y0 > H / 2;
        // (a Metal1 stub from track 2: a Via1 on track 1 would leave its
        // Metal2 closer than M2.b to the VSS rail).
        GridNode n{rd.layer, i, top ? f.j_top : rd.layer == RouteLayer::M1 ? 2 : 1};
        Rect nr = router.node_rect(n, f.px, f.py);
        // As wide as the landing pad: a narrower stub leaves a notch between
        // the pad's shoulders and the rail (M1.b flags it, same net or not).
        const Coord half = (nr.x1 - nr.x0) / 2;
        t.access.push_back({n, Rect{nr.layer, i * f.px - half, top ? nr.y1 : rd.r.y1, i * f.px + half, top ? rd.r.y0 : nr.y0}, false});
      }
    }
    pb.terminals.push_back(t);
  }
  // Signal pins, and power/ground pins off the four rails, keep a Via1
  // landing free for the block router.
  std::set<std::string> pinned;
  for (const SymPin& sp : sym.pins)
    if (is_metal_pin(sp))
      for (Terminal& t : pb.terminals)
        if (t.net == sp.name && t.what.find("rail") == std::string::npos &&
            std::any_of(t.access.begin(), t.access.end(), [](const Access& a) { return a.inside; })) {
          t.pin_landing = true;
          if (!pinned.count(sp.name)) t.keep_accessible = true;
          pinned.insert(sp.name);
        }
  std::stable_sort(pb.terminals.begin(), pb.terminals.end(), [](const Terminal& a, const Terminal& b) {
    auto rank = [](const Terminal& t) {
      bool supply = t.net == "VPHI" || t.net == "VPHIB" || t.net == "VSS" || t.net == "VDD";
      bool is_rail = t.what.find(" rail") != std::string::npos;
      return supply ? (is_rail ? 1 : 2) : 0;
    };
    return rank(a) < rank(b);
  });
  pb.fixed = fixed;
  // The router wires one net after the other: when a net finds no way, the
  // nets that failed go first in the next attempt (a few attempts; the last
  // one's failures are the report).
  // If that fails, the same again at full effort (off-direction steps, rip-up
  // and reroute), from the original order.
  // Full effort rips up and reroutes within an attempt, so it needs fewer
  // attempts (each is dear on a large cell that cannot be routed).
  // If that fails too, negotiated congestion (every net rerouted in every
  // round; one attempt: the order matters little there). It comes last so
  // that every cell that rip-up wires keeps its wiring (and its
  // characterized views); when it fails as well, the report is rip-up's,
  // whose failures name the nets that found no way.
  constexpr int kRouteAttempts = 12, kFullEffortAttempts = 3;
  const std::vector<Terminal> first_order = pb.terminals;
  RouteResult rr;
  enum class Stage { Plain, RipUp, Negotiated };
  const char* const stage_name[] = {"plain effort", "full effort (rip-up and reroute)", "full effort (negotiated congestion)"};
  for (Stage stage : {Stage::Plain, Stage::RipUp, Stage::Negotiated}) {
    pb.full_effort = stage != Stage::Plain;
    pb.negotiate = stage == Stage::Negotiated;
    pb.tight = pb.negotiate && sym.wiring_tight;
    pb.terminals = first_order;
    const int attempts = stage == Stage::Plain ? kRouteAttempts : stage == Stage::RipUp ? kFullEffortAttempts : 1;
    RouteResult r = router.route(pb, false);
    for (int attempt = 1; !r.ok() && attempt < attempts; ++attempt) {
      std::set<std::string> failed;
      for (const RouteFailure& fl : r.failures) failed.insert(fl.net);
      std::stable_partition(pb.terminals.begin(), pb.terminals.end(), [&](const Terminal& t) { return failed.count(t.net) > 0; });
      r = router.route(pb, false);
    }
    if (r.ok()) {
      // Which stage wired the cell: a full-effort cell's wiring may change
      // with the router, a plain one's must not (its views are characterized).
      log.info("CEL", 8, sym.name + ": routed at " + stage_name[static_cast<int>(stage)]);
      rr = r;
      break;
    }
    if (stage != Stage::Negotiated) rr = r;  // the report: the last attempt of rip-up
  }
  router.report(rr);
  g.failures = rr.failures;
  g.wiring = rr.net_shapes;
  for (std::size_t k = 0; k < pieces.terms.size(); ++k)
    for (const Rect& r : pieces.shapes[k]) g.device_metal.push_back({pieces.terms[k].net, r});
  for (const Rect& r : rr.shapes) {
    c.rects.push_back(r);
    if (r.layer == "Via1.drawing") g.vias.push_back(r);
  }

  // Pins: labels on the kit's text layers, pin shapes inside the metal.
  for (const SymPin& sp : sym.pins) {
    CellPin cp{sp.name, sp.dir, kM1, {}, 0, 0};
    if (is_row_rail(sp.name)) {
      const Rect& r = sp.name == "VPHI" ? vphi : sp.name == "VPHIB" ? vphib : sp.name == "VSS" ? vss : vdd;
      cp.layer = r.layer;
      cp.shape = r;
      // Pin shapes stay inside the cell for the supplies on the row edges.
      if (sp.name == "VPHI") cp.shape.y1 = H;
      if (sp.name == "VPHIB") cp.shape.y0 = 0;
      if (sp.name == "VDD") cp.shape.y1 = H;
      if (sp.name == "VSS") cp.shape.y0 = 0;
      cp.x = W / 2;
      cp.y = (cp.shape.y0 + cp.shape.y1) / 2;
    } else {
      auto it = std::find_if(rr.pin_access.begin(), rr.pin_access.end(), [&](const auto& a) { return a.first == sp.name; });
      if (it == rr.pin_access.end()) continue;  // reported as a failure by the router
      cp.x = it->second.i * f.px;
      cp.y = it->second.j * f.py;
      for (std::size_t k = 0; k < pieces.terms.size(); ++k)
        if (pieces.terms[k].net == sp.name)
          for (const Rect& s : pieces.shapes[k])
            if (cp.x >= s.x0 && cp.x <= s.x1 && cp.y >= s.y0 && cp.y <= s.y1) cp.shape = s;
      if (cp.shape.layer.empty()) cp.shape = router.node_rect(it->second, f.px, f.py);
    }
    const bool m2 = cp.layer == kM2;
    c.add(m2 ? "Metal2.pin" : "Metal1.pin", cp.shape.x0, cp.shape.y0, cp.shape.x1, cp.shape.y1);
    c.label(m2 ? "Metal2.text" : "Metal1.text", cp.x, cp.y, sp.name);
    g.pins.push_back(cp);
  }
  return g;
}

std::string route_report(const GeneratedCell& g) {
  std::string out;
  for (const RouteFailure& f : g.failures)
    out += g.cell.name + ": net '" + f.net + "' not routed: " + f.reason + " (" + f.detail + ")\n";
  return out;
}

}  // namespace otadia
