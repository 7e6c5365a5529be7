#include "otadia/primitives.hpp"
#include "otadia/layers.hpp"

#include <algorithm>
#include <cmath>
#include <set>

namespace otadia {

namespace {

using namespace layers;


// Rule values used by every primitive, read once from the kit.
struct Rules {
  Coord grid, cont, cont_space, cont_in_activ, cont_in_poly, polycont_to_activ, cont_to_gate;
  Coord activ_ext, gate_endcap, gate_space, poly_to_activ;
  Coord m1_width, m1_space, m1_endcap, via1, via1_in_m1, via1_in_m1_end, m2_width, m2_space, m2_in, m2_endcap;
  double m1_area, m2_area;
  Coord nwell_over_pplus, nwell_over_ntap, psd_over_pgate, psd_over_pplus, psd_over_ptap;
  explicit Rules(const Tech& t)
      : grid(t.grid()),
        cont(t.rule("Cnt.a")),
        cont_space(t.rule("Cnt.b")),
        cont_in_activ(t.rule("Cnt.c")),
        cont_in_poly(t.rule("Cnt.d")),
        polycont_to_activ(t.rule("Cnt.e")),
        cont_to_gate(t.rule("Cnt.f")),
        activ_ext(t.rule("Act.c")),
        gate_endcap(t.rule("Gat.c")),
        gate_space(t.rule("Gat.b")),
        poly_to_activ(t.rule("Gat.d")),
        m1_width(t.rule("M1.a")),
        m1_space(t.rule("M1.b")),
        m1_endcap(t.rule("M1.c1")),
        via1(t.rule("V1.a")),
        via1_in_m1(t.rule("V1.c")),
        via1_in_m1_end(t.rule("V1.c1")),
        m2_width(t.rule("M2.a")),
        m2_space(t.rule("M2.b")),
        m2_in(t.rule("M2.c")),
        m2_endcap(t.rule("M2.c1")),
        m1_area(t.area("M1.d")),
        m2_area(t.area("M2.d")),
        nwell_over_pplus(t.rule("NW.c")),
        nwell_over_ntap(t.rule("NW.e")),
        psd_over_pgate(t.rule("pSD.i")),
        psd_over_pplus(t.rule("pSD.c")),
        psd_over_ptap(t.rule("pSD.c1")) {}
  // A Metal1 pad that holds a Cont or a Via1 with endcaps on every side and
  // meets the minimum area on its own.
  Coord m1_pad() const {
    Coord side = std::max({cont + 2 * m1_endcap, via1 + 2 * via1_in_m1_end, m1_width,
                           static_cast<Coord>(std::ceil(std::sqrt(m1_area)))});
    return snap_up(side, 2 * grid);
  }
  // Width of a contacted S/D column: room for a Via1 with endcaps across it.
  Coord sd_column() const { return snap_up(std::max({cont + 2 * m1_endcap, via1 + 2 * via1_in_m1_end, m1_width}), 2 * grid); }
  Coord poly_pad() const { return snap_up(cont + 2 * cont_in_poly, 2 * grid); }
  Coord m2_stub() const { return snap_up(std::max(m2_width, via1 + 2 * m2_in), 2 * grid); }
};

// Grows r along x (horizontal) or y until its area reaches `area`, keeping its
// centre and the 2-grid symmetry.
void ensure_area(Rect& r, double area, Coord grid, bool horizontal) {
  if (static_cast<double>(r.width()) * static_cast<double>(r.height()) >= area) return;
  if (horizontal) {
    Coord need = snap_up(static_cast<Coord>(std::ceil(area / static_cast<double>(r.height()))), 2 * grid);
    Coord grow = (need - r.width()) / 2;
    r.x0 -= grow;
    r.x1 += grow;
  } else {
    Coord need = snap_up(static_cast<Coord>(std::ceil(area / static_cast<double>(r.width()))), 2 * grid);
    Coord grow = (need - r.height()) / 2;
    r.y0 -= grow;
    r.y1 += grow;
  }
}

// Contacts stacked along [lo, hi] (the Activ span), centred, on the grid.
std::vector<Coord> contact_rows(const Rules& r, Coord lo, Coord hi) {
  Coord span = hi - lo - 2 * r.cont_in_activ;
  int n = static_cast<int>((span + r.cont_space) / (r.cont + r.cont_space));
  if (n < 1) n = 1;
  Coord total = n * r.cont + (n - 1) * r.cont_space;
  Coord start = lo + snap_down((hi - lo - total) / 2, r.grid);
  std::vector<Coord> v;
  for (int i = 0; i < n; ++i) v.push_back(start + i * (r.cont + r.cont_space));
  return v;
}

struct Element {
  bool is_column;
  int gate;  // index into gate nets, when !is_column
};

// The device body shared by the stack and the diode: a single Activ with the
// given sequence of contacted columns and gates, from left to right.
// Column nets alternate S, D, S ... (a series chain unit is col-gates-col).
struct Body {
  std::vector<Coord> col_x;      // centre of each contacted column
  std::vector<Coord> gate_x;     // centre of each gate, in sequence order
  std::vector<int> gate_device;  // which device each gate belongs to
};

Cell build_mos(const Rules& r, MosType type, const std::vector<Element>& seq, int devices,
               Coord w, Coord l, bool diode, const std::vector<std::string>& gate_nets, const std::string& prefix,
               const std::string& name) {
  Cell c;
  c.name = name;
  const Coord half_cont = r.cont / 2;
  const Coord pad = std::max(l, r.poly_pad());
  // Uncontacted neighbours need room for their gate pads side by side.
  const Coord gate_gap = std::max(r.gate_space, pad + r.gate_space - l);
  const Coord end_ext = std::max(r.activ_ext, r.cont_to_gate + r.cont + r.cont_in_activ);

  // x positions along the sequence: columns at their contact centre, gates at their centre.
  Body b;
  Coord x = 0;  // running position: right edge of the previous element's "keep-out"
  bool first = true;
  bool prev_col = false;
  for (const Element& e : seq) {
    if (e.is_column) {
      Coord cx = first ? end_ext - r.cont_to_gate - half_cont : x + r.cont_to_gate + half_cont;
      b.col_x.push_back(cx);
      x = cx + half_cont;  // right edge of the contact
      prev_col = true;
    } else {
      Coord left = first ? end_ext : prev_col ? x + r.cont_to_gate : x + gate_gap;
      b.gate_x.push_back(left + l / 2);
      b.gate_device.push_back(e.gate);
      x = left + l;
      prev_col = false;
    }
    first = false;
  }
  const Coord act_x1 = prev_col ? x + r.cont_in_activ : x + end_ext;
  // Keep the centre lines on the grid even for odd L: shift nothing, L is on the grid.
  c.add(kActiv, 0, 0, act_x1, w);

  // Contacted columns: contacts, then a Metal1 column tall enough for its area.
  std::vector<Coord> rows = contact_rows(r, 0, w);
  const Coord colw = r.sd_column();
  std::vector<Rect> cols;
  for (Coord cx : b.col_x) {
    for (Coord y : rows) c.add(kCont, cx - half_cont, y, cx + half_cont, y + r.cont);
    Rect m{kM1, cx - colw / 2, rows.front() - r.m1_endcap, cx + colw / 2, rows.back() + r.cont + r.m1_endcap};
    if (static_cast<double>(m.width()) * static_cast<double>(m.height()) < r.m1_area) {  // grow downwards, away from the gate pads
      Coord need = snap_up(static_cast<Coord>(std::ceil(r.m1_area / static_cast<double>(m.width()))), r.grid);
      m.y0 = m.y1 - need;
    }
    cols.push_back(m);
  }
  Coord col_top = 0, col_bottom = w;
  for (const Rect& m : cols) {
    col_top = std::max(col_top, m.y1);
    col_bottom = std::min(col_bottom, m.y0);
  }

  // Gates with a contacted pad above the Activ, clear of the column metal.
  const Coord m1pad = r.m1_pad();
  const Coord pad_h = std::max(r.poly_pad(), m1pad);
  // The drain strap's Via1 row sits at mid-W; a gate's Metal2 stub (with its
  // endcap under the pad's Via1) must stay M2.b away from that strap.
  const Coord via_cy = snap_down(w / 2, r.grid);
  const Coord d_strap_top = via_cy + r.via1 / 2 + r.m2_endcap;
  const Coord pad_y0 = snap_up(std::max({col_top + r.m1_space, w + r.polycont_to_activ - r.cont_in_poly, w + r.poly_to_activ,
                                         d_strap_top + r.m2_space + r.m2_endcap + r.via1 / 2 - pad_h / 2}),
                               r.grid);
  const Coord pad_cy = pad_y0 + pad_h / 2;
  std::vector<Rect> via_on_pad;
  for (std::size_t i = 0; i < b.gate_x.size(); ++i) {
    Coord gx = b.gate_x[i];
    c.add(kPoly, gx - l / 2, -r.gate_endcap, gx + l - l / 2, pad_y0);
    c.add(kPoly, gx - pad / 2, pad_y0, gx + pad - pad / 2, pad_y0 + pad_h);
    c.add(kCont, gx - half_cont, pad_cy - half_cont, gx + half_cont, pad_cy + half_cont);
    c.add(kM1, gx - m1pad / 2, pad_cy - m1pad / 2, gx + m1pad / 2, pad_cy + m1pad / 2);
    via_on_pad.push_back(Rect{kVia1, gx - r.via1 / 2, pad_cy - r.via1 / 2, gx + r.via1 / 2, pad_cy + r.via1 / 2});
  }

  // Source strap (Metal1, below) and drain strap (Metal2 over the Activ).
  const Coord strap_h = snap_up(std::max(r.m1_width, r.via1 + 2 * r.via1_in_m1), 2 * r.grid);
  const Coord s_top = col_bottom - r.m1_space;
  Rect s_strap{kM1, 0, s_top - strap_h, 0, s_top};
  bool s_any = false;
  Rect d_strap{kM2, 0, via_cy - r.via1 / 2 - r.m2_endcap, 0, via_cy + r.via1 / 2 + r.m2_endcap};
  bool d_any = false;
  for (std::size_t k = 0; k < cols.size(); ++k) {
    Rect& m = cols[k];
    if (k % 2 == 0) {  // S
      m.y0 = s_top - strap_h;
      s_strap.x0 = s_any ? std::min(s_strap.x0, m.x0) : m.x0;
      s_strap.x1 = s_any ? std::max(s_strap.x1, m.x1) : m.x1;
      s_any = true;
    } else {  // D
      Coord cx = b.col_x[k];
      c.add(kVia1, cx - r.via1 / 2, via_cy - r.via1 / 2, cx + r.via1 / 2, via_cy + r.via1 / 2);
      Coord x0 = cx - r.via1 / 2 - r.m2_endcap, x1 = cx + r.via1 / 2 + r.m2_endcap;
      d_strap.x0 = d_any ? std::min(d_strap.x0, x0) : x0;
      d_strap.x1 = d_any ? std::max(d_strap.x1, x1) : x1;
      d_any = true;
    }
    c.rects.push_back(m);
  }
  c.rects.push_back(s_strap);
  c.label(kM1Text, (s_strap.x0 + s_strap.x1) / 2, (s_strap.y0 + s_strap.y1) / 2, prefix + "S");

  const Coord stub = r.m2_stub();
  if (diode) {
    // Gate tied to drain: a Metal2 stub from the drain strap up to each gate pad.
    for (std::size_t i = 0; i < b.gate_x.size(); ++i) {
      const Rect& v = via_on_pad[i];
      c.rects.push_back(v);
      Coord gx = b.gate_x[i];
      c.add(kM2, gx - stub / 2, d_strap.y0, gx + stub / 2, v.y1 + r.m2_endcap);
      d_strap.x0 = std::min(d_strap.x0, gx - stub / 2);
      d_strap.x1 = std::max(d_strap.x1, gx + stub / 2);
    }
  }
  ensure_area(d_strap, r.m2_area, r.grid, true);
  c.rects.push_back(d_strap);
  c.label(kM2Text, (d_strap.x0 + d_strap.x1) / 2, (d_strap.y0 + d_strap.y1) / 2, prefix + "D");

  if (!diode) {
    // Gate nets: a single pad is its own terminal; several pads of one net
    // are joined by Metal2 stubs up to a Metal1 bar of that net.
    Coord bar_y0 = pad_y0 + pad_h + r.m1_space;
    for (int d = 0; d < devices; ++d) {
      std::vector<std::size_t> mine;
      for (std::size_t i = 0; i < b.gate_device.size(); ++i)
        if (b.gate_device[i] == d) mine.push_back(i);
      const std::string net = prefix + gate_nets[static_cast<std::size_t>(d)];
      if (mine.size() == 1) {
        Coord gx = b.gate_x[mine[0]];
        c.label(kM1Text, gx, pad_cy, net);
        continue;
      }
      Coord bar_cy = bar_y0 + strap_h / 2;
      Rect bar{kM1, 0, bar_y0, 0, bar_y0 + strap_h};
      for (std::size_t n = 0; n < mine.size(); ++n) {
        Coord gx = b.gate_x[mine[n]];
        const Rect& v = via_on_pad[mine[n]];
        c.rects.push_back(v);
        c.add(kVia1, gx - r.via1 / 2, bar_cy - r.via1 / 2, gx + r.via1 / 2, bar_cy + r.via1 / 2);
        c.add(kM2, gx - stub / 2, v.y0 - r.m2_endcap, gx + stub / 2, bar_cy + r.via1 / 2 + r.m2_endcap);
        Coord x0 = gx - r.via1 / 2 - r.via1_in_m1_end, x1 = gx + r.via1 / 2 + r.via1_in_m1_end;
        bar.x0 = n == 0 ? x0 : std::min(bar.x0, x0);
        bar.x1 = n == 0 ? x1 : std::max(bar.x1, x1);
      }
      ensure_area(bar, r.m1_area, r.grid, true);
      c.rects.push_back(bar);
      c.label(kM1Text, (bar.x0 + bar.x1) / 2, bar_cy, net);
      bar_y0 += strap_h + r.m1_space;
    }
  }

  if (type == MosType::P) {
    c.add(kPSD, -std::max(r.psd_over_pgate, r.psd_over_pplus), -std::max(r.psd_over_pgate, r.psd_over_pplus),
          act_x1 + std::max(r.psd_over_pgate, r.psd_over_pplus), w + std::max(r.psd_over_pgate, r.psd_over_pplus));
    c.add(kNWell, -r.nwell_over_pplus, -r.nwell_over_pplus, act_x1 + r.nwell_over_pplus, w + r.nwell_over_pplus);
  }
  return c;
}

std::string type_name(MosType t) { return t == MosType::N ? "n" : "p"; }

// A length for a cell name: 0.13 -> "0p13" (dots are not welcome in SPICE names).
std::string name_um(Coord nm) {
  std::string s = format_um(nm);
  for (char& ch : s)
    if (ch == '.') ch = 'p';
  return s;
}

void check_mos_size(const Tech& tech, Coord w, Coord l, int fingers, Logger& log) {
  MosLimits lim = mos_limits(tech);
  Coord g = tech.grid();
  if (w < lim.w_min)
    log.error("PRM", 10, "w = " + format_um(w) + "u is below the minimum " + format_um(lim.w_min) +
                             "u (a contacted diffusion: Cnt.a + 2 x Cnt.c)");
  if (w > lim.w_max) log.error("PRM", 11, "w = " + format_um(w) + "u is above the maximum " + format_um(lim.w_max) + "u");
  if (l < lim.l_min) log.error("PRM", 12, "l = " + format_um(l) + "u is below the minimum " + format_um(lim.l_min) + "u (Gat.a)");
  if (l > lim.l_max) log.error("PRM", 13, "l = " + format_um(l) + "u is above the maximum " + format_um(lim.l_max) + "u");
  if (w % g || l % g) log.error("PRM", 14, "w and l must lie on the " + format_um(g) + "u grid");
  if (fingers < 1 || fingers > lim.fingers_max)
    log.error("PRM", 15, "fingers = " + std::to_string(fingers) + " is out of range 1.." + std::to_string(lim.fingers_max));
}

bool valid_net_name(const std::string& s) {
  if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return false;
  for (char ch : s)
    if (!(std::isalnum(static_cast<unsigned char>(ch)) || ch == '_')) return false;
  return true;
}

}  // namespace

std::vector<Coord> contact_positions(const Tech& tech, Coord lo, Coord hi) { return contact_rows(Rules(tech), lo, hi); }

MosLimits mos_limits(const Tech& tech) {
  Coord w_min = std::max(tech.rule("Act.a"), tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"));
  return MosLimits{w_min, 20000, tech.rule("Gat.a"), 10000, 8, 16};
}

Coord tap_min_length(const Tech& tech) {
  // One contact, and the Activ area rule Act.d on a strip one contact high.
  Coord h = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c");
  Coord by_area = static_cast<Coord>(std::ceil(tech.area("Act.d") / static_cast<double>(h)));
  return snap_up(std::max(h, by_area), tech.grid());
}

Cell make_mos_stack(const Tech& tech, const MosStackParams& p, Logger& log) {
  check_mos_size(tech, p.w, p.l, p.fingers, log);
  MosLimits lim = mos_limits(tech);
  if (p.devices < 1 || p.devices > lim.devices_max)
    log.error("PRM", 16, "devices = " + std::to_string(p.devices) + " is out of range 1.." + std::to_string(lim.devices_max));
  std::vector<std::string> nets = p.gate_order;
  if (nets.empty())
    for (int i = 1; i <= p.devices; ++i) nets.push_back("G" + std::to_string(i));
  if (static_cast<int>(nets.size()) != p.devices)
    log.error("PRM", 17, "gate_order names " + std::to_string(nets.size()) + " gates for " + std::to_string(p.devices) + " devices");
  std::set<std::string> seen;
  for (const std::string& n : nets) {
    if (!valid_net_name(n)) log.error("PRM", 18, "gate net '" + n + "' is not a valid net name");
    if (n == "S" || n == "D") log.error("PRM", 19, "gate net '" + n + "' clashes with the stack's S/D terminal");
    if (!seen.insert(n).second) log.error("PRM", 20, "gate net '" + n + "' appears twice in gate_order");
  }
  std::vector<Element> seq;
  if (p.series) {
    // Fingers are mirrored chain units sharing their end columns: S g1..gN D gN..g1 S ...
    seq.push_back({true, 0});
    for (int f = 0; f < p.fingers; ++f) {
      for (int d = 0; d < p.devices; ++d) seq.push_back({false, f % 2 == 0 ? d : p.devices - 1 - d});
      seq.push_back({true, 0});
    }
  } else {
    // Each device's fingers side by side, every diffusion contacted: S g D g S ...
    seq.push_back({true, 0});
    for (int d = 0; d < p.devices; ++d)
      for (int f = 0; f < p.fingers; ++f) {
        seq.push_back({false, d});
        seq.push_back({true, 0});
      }
  }
  std::string name = "mos_" + type_name(p.type) + (p.series ? "_ser" : "_par") + std::to_string(p.devices) + "_w" +
                     name_um(p.w) + "_l" + name_um(p.l) + "_f" + std::to_string(p.fingers);
  return build_mos(Rules(tech), p.type, seq, p.devices, p.w, p.l, false, nets, p.net_prefix, name);
}

Cell make_diode(const Tech& tech, const DiodeParams& p, Logger& log) {
  check_mos_size(tech, p.w, p.l, p.fingers, log);
  std::vector<Element> seq{{true, 0}};
  for (int f = 0; f < p.fingers; ++f) {
    seq.push_back({false, 0});
    seq.push_back({true, 0});
  }
  std::string name = "diode_" + type_name(p.type) + "_w" + name_um(p.w) + "_l" + name_um(p.l) + "_f" + std::to_string(p.fingers);
  return build_mos(Rules(tech), p.type, seq, 1, p.w, p.l, true, {"D"}, p.net_prefix, name);
}

Cell make_tap(const Tech& tech, const TapParams& p, Logger& log) {
  Rules r(tech);
  Coord min_len = tap_min_length(tech);
  if (p.length < min_len)
    log.error("PRM", 21, "length = " + format_um(p.length) + "u is below the minimum " + format_um(min_len) +
                             "u (one contact and Act.d)");
  if (p.length > 200000) log.error("PRM", 22, "length = " + format_um(p.length) + "u is above the maximum 200u");
  if (p.length % r.grid) log.error("PRM", 23, "length must lie on the " + format_um(r.grid) + "u grid");
  std::string net = p.net.empty() ? (p.type == MosType::N ? "VPHI" : "VSS") : p.net;
  if (!valid_net_name(net)) log.error("PRM", 24, "net '" + net + "' is not a valid net name");
  Cell c;
  c.name = std::string(p.type == MosType::N ? "ntap" : "ptap") + "_l" + name_um(p.length);
  const Coord h = r.cont + 2 * r.cont_in_activ;
  c.add(kActiv, 0, 0, p.length, h);
  std::vector<Coord> xs = contact_rows(r, 0, p.length);
  for (Coord x : xs) c.add(kCont, x, r.cont_in_activ, x + r.cont, r.cont_in_activ + r.cont);
  const Coord m1h = snap_up(std::max(r.m1_width, r.via1 + 2 * r.via1_in_m1), 2 * r.grid);
  Rect m{kM1, xs.front() - r.m1_endcap, h / 2 - m1h / 2, xs.back() + r.cont + r.m1_endcap, h / 2 + m1h / 2};
  ensure_area(m, r.m1_area, r.grid, true);
  c.rects.push_back(m);
  c.label(kM1Text, p.length / 2, h / 2, p.net_prefix + net);
  if (p.type == MosType::N)
    c.add(kNWell, -r.nwell_over_ntap, -r.nwell_over_ntap, p.length + r.nwell_over_ntap, h + r.nwell_over_ntap);
  else {
    Rect psd{kPSD, -r.psd_over_ptap, -r.psd_over_ptap, p.length + r.psd_over_ptap, h + r.psd_over_ptap};
    ensure_area(psd, tech.area("pSD.k"), r.grid, true);
    c.rects.push_back(psd);
  }
  return c;
}

// ---- string front end ------------------------------------------------------

namespace {

struct ParamReader {
  const std::map<std::string, std::string>& params;
  const std::string& kind;
  Logger& log;
  std::set<std::string> used;

  bool has(const std::string& k) const { return params.count(k) != 0; }
  std::string str(const std::string& k, const std::string& def) {
    used.insert(k);
    auto it = params.find(k);
    return it == params.end() ? def : it->second;
  }
  Coord length(const std::string& k, const std::string& def) {
    std::string v = str(k, def);
    try {
      return parse_length(v);
    } catch (const std::invalid_argument& e) {
      log.error("PRM", 2, kind + ": parameter '" + k + "' = '" + v + "': " + e.what());
    }
  }
  int integer(const std::string& k, const std::string& def) {
    std::string v = str(k, def);
    int n = 0;
    if (!parse_int(v, -1000000, 1000000, n))
      log.error("PRM", 3, kind + ": parameter '" + k + "' = '" + v + "' is not an integer");
    return n;
  }
  MosType type(const std::string& k, const std::string& def) {
    std::string v = str(k, def);
    if (v == "n" || v == "nmos" || v == "ntap") return MosType::N;
    if (v == "p" || v == "pmos" || v == "ptap") return MosType::P;
    log.error("PRM", 4, kind + ": parameter '" + k + "' = '" + v + "' is not n or p");
  }
  void no_unknown() {
    for (const auto& kv : params)
      if (!used.count(kv.first)) log.error("PRM", 5, kind + ": unknown parameter '" + kv.first + "'");
  }
};

std::vector<std::string> split_list(const std::string& s) {
  std::vector<std::string> out;
  std::string cur;
  for (char ch : s) {
    if (ch == ',' || ch == ' ') {
      if (!cur.empty()) out.push_back(cur);
      cur.clear();
    } else {
      cur += ch;
    }
  }
  if (!cur.empty()) out.push_back(cur);
  return out;
}

}  // namespace

Cell make_primitive(const Tech& tech, const std::string& kind, const std::map<std::string, std::string>& params,
                    Logger& log) {
  ParamReader rd{params, kind, log, {}};
  if (kind == "mos_stack") {
    MosStackParams p;
    p.type = rd.type("type", "n");
    std::string topo = rd.str("topology", "parallel");
    if (topo != "series" && topo != "parallel")
      log.error("PRM", 6, kind + ": parameter 'topology' = '" + topo + "' is not series or parallel");
    p.series = topo == "series";
    p.devices = rd.integer("devices", "1");
    p.w = rd.length("w", "0.5u");
    p.l = rd.length("l", "0.13u");
    p.fingers = rd.integer("fingers", "1");
    p.gate_order = split_list(rd.str("gate_order", ""));
    p.net_prefix = rd.str("net_prefix", "");
    rd.no_unknown();
    return make_mos_stack(tech, p, log);
  }
  if (kind == "diode") {
    DiodeParams p;
    p.type = rd.type("type", "n");
    p.w = rd.length("w", "0.5u");
    p.l = rd.length("l", "0.13u");
    p.fingers = rd.integer("fingers", "1");
    p.net_prefix = rd.str("net_prefix", "");
    rd.no_unknown();
    return make_diode(tech, p, log);
  }
  if (kind == "tap") {
    TapParams p;
    p.type = rd.type("type", "n");
    p.length = rd.length("length", "1u");
    p.net = rd.str("net", "");
    p.net_prefix = rd.str("net_prefix", "");
    rd.no_unknown();
    return make_tap(tech, p, log);
  }
  log.error("PRM", 1, "unknown primitive '" + kind + "' (mos_stack, diode, tap)");
}

}  // namespace otadia
