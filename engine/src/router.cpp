#include "otadia/router.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <cmath>
#include <deque>
#include <map>
#include <queue>
#include <set>
#include <tuple>

namespace otadia {

namespace {

double gap(const Rect& a, const Rect& b) {
  double dx = static_cast<double>(std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1}));
  double dy = static_cast<double>(std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1}));
  return std::sqrt(dx * dx + dy * dy);
}

bool empty(const Rect& r) { return r.x0 == r.x1 && r.y0 == r.y1; }

using Key = std::tuple<int, int, int>;  // layer, i, j
Key key(const GridNode& n) { return {static_cast<int>(n.layer), n.i, n.j}; }
GridNode node_of(const Key& k) { return {static_cast<RouteLayer>(std::get<0>(k)), std::get<1>(k), std::get<2>(k)}; }

// Shapes bucketed by layer and by the vertical track (slot) their x range
// covers, so that a space check looks only at the few slots around the piece
// instead of every shape of the cell (the check is the router's inner loop:
// on a 48-device cell a full scan per step made one route take minutes).
// Only speed changes: a query sees every shape of its layer within `reach`
// of the piece, and the callers' results do not depend on the order.
struct Lite {  // a shape as the space check reads it; net as a number
  int net;
  Coord x0, y0, x1, y1;
  bool wide, keepout;
};

class ShapeSet {
 public:
  ShapeSet(const std::map<std::string, int>* ids, Coord pitch, Coord reach, int bin_lo, int bin_hi)
      : ids_(ids), pitch_(pitch), reach_(reach), lo_(bin_lo), hi_(bin_hi) {
    for (auto& b : bins_) b.resize(static_cast<std::size_t>(hi_ - lo_ + 1));
  }
  void add(const NetShape& s) {
    shapes_.push_back(s);
    auto it = ids_->find(s.net);
    const Lite l{it == ids_->end() ? -1 : it->second, s.r.x0, s.r.y0, s.r.x1, s.r.y1, s.wide, s.keepout};
    auto& bins = bins_[static_cast<int>(s.layer)];
    for (int b = bin(s.r.x0); b <= bin(s.r.x1); ++b) bins[static_cast<std::size_t>(b - lo_)].push_back(l);
  }
  // Calls f(shape) for every shape on `layer` that may lie within `reach` of
  // r (some more than once); stops and returns true as soon as f does.
  template <class F>
  bool any_near(const Rect& r, RouteLayer layer, F&& f) const {
    const auto& bins = bins_[static_cast<int>(layer)];
    const int b1 = bin(r.x1 + reach_);
    for (int b = bin(r.x0 - reach_); b <= b1; ++b)
      for (const Lite& l : bins[static_cast<std::size_t>(b - lo_)])
        if (f(l)) return true;
    return false;
  }
  const std::vector<NetShape>& all() const { return shapes_; }

 private:
  int bin(Coord x) const {
    const Coord q = x >= 0 ? x / pitch_ : -((-x + pitch_ - 1) / pitch_);
    return static_cast<int>(std::clamp<Coord>(q, lo_, hi_));
  }
  const std::map<std::string, int>* ids_;
  Coord pitch_, reach_;
  int lo_, hi_;
  std::vector<NetShape> shapes_;
  std::vector<std::vector<Lite>> bins_[2];  // per layer, per slot
};

}  // namespace

Router::Router(const Tech& tech, Logger& log)
    : tech_(tech),
      log_(log),
      // Wires as wide as a Via1 with its enclosure (V1.c, M2.c): a via lands anywhere.
      m1_w_(snap_up(tech.rule("V1.a") + 2 * tech.rule("V1.c"), tech.grid())),
      m2_w_(snap_up(std::max(tech.rule("M2.a"), tech.rule("V1.a") + 2 * tech.rule("M2.c")) + tech.grid(), 2 * tech.grid())),
      via_(tech.rule("V1.a")),
      via_end_(std::max(tech.rule("V1.c1"), tech.rule("M2.c1"))),
      m1_space_(tech.rule("M1.b")),
      m1_wide_space_(tech.rule("M1.e")),
      m2_space_(tech.rule("M2.b")) {}

// A node is a via landing: along its layer's direction it carries the Via1
// endcap, across it the wire width.
Rect Router::node_rect(const GridNode& n, Coord px, Coord py) const {
  Coord x = n.i * px, y = n.j * py;
  Coord end = via_ / 2 + via_end_;
  if (n.layer == RouteLayer::M1) return Rect{"Metal1.drawing", x - end, y - m1_w_ / 2, x + end, y + m1_w_ / 2};
  return Rect{"Metal2.drawing", x - m2_w_ / 2, y - end, x + m2_w_ / 2, y + end};
}

Rect Router::edge_rect(const GridNode& a, const GridNode& b, Coord px, Coord py) const {
  Rect ra = node_rect(a, px, py), rb = node_rect(b, px, py);
  return Rect{ra.layer, std::min(ra.x0, rb.x0), std::min(ra.y0, rb.y0), std::max(ra.x1, rb.x1), std::max(ra.y1, rb.y1)};
}

Rect Router::via_rect(int i, int j, Coord px, Coord py) const {
  Coord x = i * px, y = j * py;
  return Rect{"Via1.drawing", x - via_ / 2, y - via_ / 2, x + via_ / 2, y + via_ / 2};
}

RouteResult Router::route(const RouteProblem& pb, bool report_failures) const {
  RouteResult res;
  // Every rule distance the checks use is below this reach.
  const Coord reach = std::max({m1_space_, m1_wide_space_, m2_space_}) + 1;
  // Nets by number (the space check compares numbers, not names); 0 is a
  // net that owns nothing.
  std::map<std::string, int> net_id;
  std::vector<std::string> net_name;
  auto intern = [&](const std::string& n) {
    if (net_id.emplace(n, static_cast<int>(net_name.size())).second) net_name.push_back(n);
  };
  intern("");
  for (const NetShape& s : pb.fixed) intern(s.net);
  for (const Terminal& t : pb.terminals) intern(t.net);
  auto nid = [&](const std::string& n) { return net_id.at(n); };
  auto new_set = [&] { return ShapeSet(&net_id, pb.pitch_x, reach, pb.i_min - 2, pb.i_max + 2); };
  ShapeSet base = new_set();  // device metal, rails, pin keepouts: never ripped up
  for (const NetShape& s : pb.fixed) base.add(s);

  // Shapes of other nets keep the space rule; shapes of the same net either
  // touch the new piece or keep it too (a same-net gap is a notch). Shapes in
  // `soft` (other nets' wiring, when ripping up is allowed) do not block: the
  // nets they belong to are collected in `hit` and pay a cost.
  auto clear_of = [&](const Rect& r, RouteLayer layer, int net, const ShapeSet& hard, const ShapeSet* soft,
                      std::set<std::string>* hit) {
    auto conflict = [&](const Lite& s) {
      if (s.keepout && s.net == net) return false;
      const Coord need = layer == RouteLayer::M2 ? m2_space_ : s.wide ? m1_wide_space_ : m1_space_;
      const Coord dx = std::max<Coord>({0, s.x0 - r.x1, r.x0 - s.x1}), dy = std::max<Coord>({0, s.y0 - r.y1, r.y0 - s.y1});
      if (dx >= need || dy >= need) return false;
      // gap < need, in integers (the gap is the Euclidean distance).
      const Coord g2 = dx * dx + dy * dy;
      if (s.net != net) return g2 < need * need;
      // A same-net gap along one track (both pieces exactly on it) is bridged
      // when the net is finished (bridge_track_gaps), so it is no notch.
      const bool on_one_track = (r.x0 == s.x0 && r.x1 == s.x1) || (r.y0 == s.y0 && r.y1 == s.y1);
      return g2 > 0 && g2 < need * need && !on_one_track;
    };
    if (hard.any_near(r, layer, conflict)) return false;
    if (soft)
      soft->any_near(r, layer, [&](const Lite& s) {
        if (s.net != net && conflict(s)) hit->insert(net_name[static_cast<std::size_t>(s.net)]);
        return false;
      });
    return true;
  };
  auto clear_of_others = [&](const Rect& r, RouteLayer layer, const std::string& net, const ShapeSet& shapes) {
    return clear_of(r, layer, nid(net), shapes, nullptr, nullptr);
  };
  auto in_range = [&](int i, int j) { return i >= pb.i_min && i <= pb.i_max && j >= pb.j_min && j <= pb.j_max; };

  // Keep one Via1 landing of every cell pin free: reserve its Metal2 node for
  // the pin's net before any net is wired.
  std::vector<NetShape> reserved;
  for (const Terminal& t : pb.terminals) {
    if (!t.keep_accessible) continue;
    bool found = false;
    for (const Access& a : t.access) {
      if (a.node.layer != RouteLayer::M1 || !empty(a.stub) || !a.inside) continue;
      GridNode up{RouteLayer::M2, a.node.i, a.node.j};
      if (!in_range(up.i, up.j) || !clear_of_others(node_rect(a.node, pb.pitch_x, pb.pitch_y), RouteLayer::M1, t.net, base) ||
          !clear_of_others(node_rect(up, pb.pitch_x, pb.pitch_y), RouteLayer::M2, t.net, base))
        continue;
      reserved.push_back({t.net, RouteLayer::M2, node_rect(up, pb.pitch_x, pb.pitch_y), false, true});
      res.pin_access.push_back({t.net, a.node});
      found = true;
      break;
    }
    if (!found) res.failures.push_back({t.net, "pin inaccessible", t.what + " has no free Via1 landing on a track"});
  }
  if (!res.ok()) return res;
  // Negotiated routing may move a pin's landing to another terminal of its
  // net: the first terminal in order may lie where every track is needed,
  // and a landing reserved there for good seals them (in the full adder's
  // order a the first terminals of CO and S are their diodes' columns, where
  // each landing takes two of the few Metal2 ways through the diode region).
  // Candidates: every free Via1
  // landing inside a terminal of the pin's net, those of the terminal the
  // other modes use first. A pin with one candidate only is reserved for
  // good, as in the other modes.
  const bool negotiated = pb.full_effort && pb.negotiate;
  std::map<std::string, std::vector<GridNode>> landings;
  if (negotiated)
    for (bool first : {true, false})
      for (const Terminal& t : pb.terminals) {
        if (first ? !t.keep_accessible : (t.keep_accessible || !t.pin_landing)) continue;
        for (const Access& a : t.access) {
          if (a.node.layer != RouteLayer::M1 || !empty(a.stub) || !a.inside) continue;
          GridNode up{RouteLayer::M2, a.node.i, a.node.j};
          if (in_range(up.i, up.j) && clear_of_others(node_rect(a.node, pb.pitch_x, pb.pitch_y), RouteLayer::M1, t.net, base) &&
              clear_of_others(node_rect(up, pb.pitch_x, pb.pitch_y), RouteLayer::M2, t.net, base))
            landings[t.net].push_back(a.node);
        }
      }
  for (const NetShape& r : reserved)
    if (!negotiated || landings[r.net].size() < 2) {
      base.add(r);
      landings.erase(r.net);
    }

  // Nets in order of first appearance; within a net, terminals in order.
  std::vector<std::string> nets;
  for (const Terminal& t : pb.terminals)
    if (std::find(nets.begin(), nets.end(), t.net) == nets.end()) nets.push_back(t.net);

  // One net's wiring: its metal pieces and its vias.
  struct NetWiring {
    std::vector<Rect> rects, vias;
    std::vector<Rect> keepouts;  // a pin's reserved Metal2 landing (negotiated routing only)
  };
  struct NetAttempt {
    bool ok = false;
    RouteFailure failure;
    NetWiring wiring;
    std::set<std::string> ripped;  // other nets whose wiring this one crosses (soft mode)
    std::vector<Key> crossings;    // the nodes where it crosses them
  };
  // Negotiation (as in PathFinder): a node where nets fought once costs more
  // for every net afterwards, so two nets that rip each other up in turn
  // spread out instead of swapping the same tracks forever.
  std::map<Key, double> history;
  // The prices of a path's steps beyond its length.
  struct Costs {
    double cross;    // per other net whose wiring a step crosses (soft mode)
    double history;  // per unit of a node's history
    bool negotiated;  // how they combine (see the Dijkstra below)
    bool tight;       // tight wire (see `landing` and `step`)
  };
  // Rip-up and reroute: a crossing of another net's wiring costs as much as
  // this many steps.
  constexpr Costs kRipCosts{40, 10, false, false};
  constexpr int kJogCost = 8;

  // Legality against the fixed shapes (device metal, rails, keepouts) depends
  // only on the net and the piece, and the same pieces are checked again and
  // again (every Dijkstra, every rip-up, every negotiation round): remembered.
  const ShapeSet empty_set = new_set();
  using PieceKey = std::tuple<int, int, Coord, Coord, Coord, Coord>;  // net, layer, rect
  std::map<PieceKey, bool> base_memo;
  auto base_clear = [&](const Rect& r, RouteLayer layer, int net) {
    const PieceKey k{net, static_cast<int>(layer), r.x0, r.y0, r.x1, r.y1};
    auto it = base_memo.find(k);
    if (it != base_memo.end()) return it->second;
    const bool ok = clear_of(r, layer, net, base, nullptr, nullptr);
    base_memo.emplace(k, ok);
    return ok;
  };

  // Tight wire (negotiated routing of a cell that asks for it): a Metal2
  // wire and a step across the tracks are drawn as wide as the wire (no Via1
  // endcaps along them),
  // and a Via1's Metal2 landing has its endcaps across the column (left and
  // right, the two opposite sides M2.c1 asks for) instead of along it. A
  // node's landing with its endcaps along the column reaches 0.145 um from
  // the track, so a Metal2 step along track j kept M2.b from nothing on
  // tracks j-1 and j+1 and Metal2 carried at most every other track across a
  // column; at 0.21 um a wire keeps M2.b (0.21) from the next track exactly,
  // so every track can carry one, and two landings one track apart fit too.
  // It is a choice of the cell ('wiring tight'), so that every other cell
  // keeps the geometry it was checked with.
  auto landing = [&](const GridNode& n, bool tight) {
    if (!tight || n.layer != RouteLayer::M2) return node_rect(n, pb.pitch_x, pb.pitch_y);
    const Coord x = n.i * pb.pitch_x, y = n.j * pb.pitch_y, end = via_ / 2 + via_end_;
    return Rect{"Metal2.drawing", x - end, y - m2_w_ / 2, x + end, y + m2_w_ / 2};
  };
  auto step = [&](const GridNode& a, const GridNode& b, bool tight) {
    const bool across = a.layer == RouteLayer::M1 ? a.j != b.j : a.i != b.i;
    if (!tight || (a.layer == RouteLayer::M1 && !across)) return edge_rect(a, b, pb.pitch_x, pb.pitch_y);
    const Coord w = a.layer == RouteLayer::M1 ? m1_w_ : m2_w_;
    const Coord xa = a.i * pb.pitch_x, xb = b.i * pb.pitch_x, ya = a.j * pb.pitch_y, yb = b.j * pb.pitch_y;
    return Rect{a.layer == RouteLayer::M1 ? "Metal1.drawing" : "Metal2.drawing", std::min(xa, xb) - w / 2, std::min(ya, yb) - w / 2,
                std::max(xa, xb) + w / 2, std::max(ya, yb) + w / 2};
  };

  // Wire one net against the fixed shapes and, if given, `others` (other
  // nets' wiring, as hard as the fixed shapes); with `soft`, other nets'
  // wiring in it may be crossed at a cost (rip-up: those nets are then ripped
  // up by the caller; negotiation: they share until a later round).
  auto route_net = [&](const std::string& net, const ShapeSet* others, const ShapeSet* soft, const Costs& costs) {
    NetAttempt out;
    ShapeSet own_paths = new_set();  // this net's finished paths
    const int me = nid(net);
    std::vector<const Terminal*> terms;
    for (const Terminal& t : pb.terminals)
      if (t.net == net) terms.push_back(&t);
    if (terms.size() < 2) {
      out.ok = true;
      return out;
    }
    std::set<std::string> scratch;

    // A node with a stub is drawn together with its stub: check them as one piece.
    std::map<Key, Rect> stub_of;
    for (const Terminal* t : terms)
      for (const Access& a : t->access)
        if (!empty(a.stub)) stub_of[key(a.node)] = a.stub;
    auto with_stub = [&](Rect r, const GridNode& n) {
      auto it = stub_of.find(key(n));
      if (it == stub_of.end()) return r;
      r.x0 = std::min(r.x0, it->second.x0);
      r.y0 = std::min(r.y0, it->second.y0);
      r.x1 = std::max(r.x1, it->second.x1);
      r.y1 = std::max(r.y1, it->second.y1);
      return r;
    };
    // The nets of `soft` that a piece would cross go to `hit` (may be null:
    // then they are ignored, as when only hard legality matters).
    auto piece_ok = [&](const Rect& r, const GridNode& n, std::set<std::string>* hit = nullptr) {
      const Rect piece = with_stub(r, n);
      if (!base_clear(piece, n.layer, me) || !clear_of(piece, n.layer, me, own_paths, nullptr, nullptr) ||
          (others && !clear_of(piece, n.layer, me, *others, nullptr, nullptr)))
        return false;
      if (soft) clear_of(piece, n.layer, me, empty_set, soft, hit ? hit : &scratch);
      return true;
    };
    auto usable_access = [&](const Terminal& t) {
      std::vector<Access> acc_out;
      for (const Access& a : t.access)
        if (in_range(a.node.i, a.node.j) && piece_ok(node_rect(a.node, pb.pitch_x, pb.pitch_y), a.node)) acc_out.push_back(a);
      return acc_out;
    };

    std::vector<std::vector<Access>> acc;
    for (const Terminal* t : terms) {
      acc.push_back(usable_access(*t));
      if (acc.back().empty()) {
        out.failure = {net, "pin inaccessible", t->what + " touches no usable track node"};
        return out;
      }
    }

    std::set<Key> tree;
    std::vector<bool> joined(terms.size(), false);
    std::vector<Rect>& net_rects = out.wiring.rects;
    std::size_t drawn = 0;  // net_rects already added to `fixed`
    // A joined terminal brings all its stub-less nodes into the tree: its own
    // metal already connects them.
    auto join = [&](std::size_t k, const Access& a) {
      joined[k] = true;
      tree.insert(key(a.node));
      if (!empty(a.stub)) net_rects.push_back(a.stub);
      net_rects.push_back(node_rect(a.node, pb.pitch_x, pb.pitch_y));
      for (const Access& other : acc[k])
        if (empty(other.stub)) tree.insert(key(other.node));
    };
    // Any access node of the first terminal may start the tree; its stub is
    // drawn if a path leaves from it.
    std::map<Key, Rect> start_stub;
    joined[0] = true;
    for (const Access& a : acc[0]) {
      tree.insert(key(a.node));
      start_stub.emplace(key(a.node), a.stub);
    }
    std::set<Key> drawn_start;
    auto draw_start = [&](const Key& k) {
      auto it = start_stub.find(k);
      if (it == start_stub.end() || !drawn_start.insert(k).second) return;
      if (!empty(it->second)) net_rects.push_back(it->second);
      net_rects.push_back(node_rect(node_of(k), pb.pitch_x, pb.pitch_y));
    };

    for (std::size_t round = 1; round < terms.size(); ++round) {
      // Terminals already touched by the tree are joined for free.
      for (std::size_t k = 0; k < terms.size(); ++k)
        if (!joined[k])
          for (const Access& a : acc[k])
            if (tree.count(key(a.node)) && !start_stub.count(key(a.node))) {
              join(k, a);
              break;
            }
      std::map<Key, std::size_t> target;  // access node -> terminal index
      for (std::size_t k = 0; k < terms.size(); ++k)
        if (!joined[k])
          for (const Access& a : acc[k]) target.emplace(key(a.node), k);
      if (target.empty()) break;

      // Dijkstra from the whole tree; a via costs more than a step along a
      // track, and crossing another net's wiring (soft mode) much more.
      std::map<Key, double> dist;
      std::map<Key, Key> from;
      std::set<Key> crossing;  // nodes entered through another net's wiring
      using Item = std::pair<double, Key>;
      std::priority_queue<Item, std::vector<Item>, std::greater<Item>> q;
      for (const Key& k : tree) {
        dist[k] = 0;
        q.push({0, k});
      }
      Key hit{};
      bool found = false;
      while (!q.empty()) {
        auto [d, k] = q.top();
        q.pop();
        if (d != dist[k]) continue;
        if (target.count(k)) {
          hit = k;
          found = true;
          break;
        }
        GridNode n = node_of(k);
        std::vector<std::pair<GridNode, int>> next;
        if (n.layer == RouteLayer::M1) {
          next.push_back({{RouteLayer::M1, n.i - 1, n.j}, 1});
          next.push_back({{RouteLayer::M1, n.i + 1, n.j}, 1});
          // A Metal1 jog to the next track: dearer than a via up, a Metal2
          // step and a via down (7), so it is taken only where Metal2 is
          // blocked (a cell that routes without it keeps its wiring).
          if (pb.full_effort) {
            next.push_back({{RouteLayer::M1, n.i, n.j - 1}, kJogCost});
            next.push_back({{RouteLayer::M1, n.i, n.j + 1}, kJogCost});
          }
        } else {
          next.push_back({{RouteLayer::M2, n.i, n.j - 1}, 1});
          next.push_back({{RouteLayer::M2, n.i, n.j + 1}, 1});
          // Metal2 across the tracks: the only way over a diffusion column's
          // Metal1 where no free Metal1 track runs past it; as dear as a jog.
          if (pb.full_effort) {
            next.push_back({{RouteLayer::M2, n.i - 1, n.j}, kJogCost});
            next.push_back({{RouteLayer::M2, n.i + 1, n.j}, kJogCost});
          }
        }
        next.push_back({{n.layer == RouteLayer::M1 ? RouteLayer::M2 : RouteLayer::M1, n.i, n.j}, 3});
        for (auto& [m, cost] : next) {
          // Along a track the piece drawn is the edge (it covers both nodes);
          // a via draws the node on the other layer.
          if (!in_range(m.i, m.j)) continue;
          // An edge leaving a stub node is drawn with that stub too.
          std::set<std::string> crossed;
          if (!piece_ok(m.layer == n.layer ? with_stub(step(n, m, costs.tight), n) : landing(m, costs.tight),
                        m, &crossed))  // the net's own finished paths are in `fixed` too
            continue;
          Key mk = key(m);
          auto h = history.find(mk);
          const double hist = h == history.end() ? 0.0 : static_cast<double>(h->second);
          const double n_crossed = static_cast<double>(crossed.size());
          // Rip-up: a crossing and history add to the step. Negotiation:
          // (step + history) x (1 + present x nets crossed), as in PathFinder,
          // so that history still weighs when the present price is high.
          const double nd = costs.negotiated ? d + (cost + costs.history * hist) * (1.0 + costs.cross * n_crossed)
                                             : d + cost + costs.cross * n_crossed + costs.history * hist;
          auto it = dist.find(mk);
          if (it != dist.end() && it->second <= nd) continue;
          dist[mk] = nd;
          from[mk] = k;
          if (crossed.empty())
            crossing.erase(mk);
          else
            crossing.insert(mk);
          q.push({nd, mk});
        }
      }
      if (!found) {
        if (std::getenv("OTADIA_ROUTER_TRACE")) {
          for (const auto& kv : dist) {
            GridNode n = node_of(kv.first);
            std::fprintf(stderr, "  reached %s (%d,%d)\n", n.layer == RouteLayer::M1 ? "M1" : "M2", n.i, n.j);
          }
          for (const auto& kv : target) {
            GridNode n = node_of(kv.first);
            std::fprintf(stderr, "  target %s (%d,%d)\n", n.layer == RouteLayer::M1 ? "M1" : "M2", n.i, n.j);
          }
        }
        // Name the reason: a terminal of the net whose every landing is sealed
        // (no via, no step along its track to a node of its own) has no Via1
        // landing; otherwise the tracks between are blocked.
        std::size_t k = target.begin()->second;
        auto sealed = [&](std::size_t t) {
          std::set<Key> own;
          for (const Access& a : acc[t]) own.insert(key(a.node));
          for (const Access& a : acc[t]) {
            GridNode other{a.node.layer == RouteLayer::M1 ? RouteLayer::M2 : RouteLayer::M1, a.node.i, a.node.j};
            if (in_range(other.i, other.j) && piece_ok(node_rect(other, pb.pitch_x, pb.pitch_y), other)) return false;
            for (int di : {-1, 1}) {
              GridNode side = a.node.layer == RouteLayer::M1 ? GridNode{RouteLayer::M1, a.node.i + di, a.node.j}
                                                             : GridNode{RouteLayer::M2, a.node.i, a.node.j + di};
              if (own.count(key(side)) || !in_range(side.i, side.j)) continue;
              if (piece_ok(with_stub(edge_rect(a.node, side, pb.pitch_x, pb.pitch_y), a.node), side)) return false;
            }
          }
          return true;
        };
        std::size_t culprit = k;
        bool no_landing = false;
        for (std::size_t t = 0; t < terms.size() && !no_landing; ++t)
          if (sealed(t)) {
            culprit = t;
            no_landing = true;
          }
        out.failure = {net, no_landing ? "no Via1 landing" : "blocked track",
                       (no_landing ? "nothing leaves " : "no path on the tracks to ") + terms[culprit]->what};
        return out;
      }
      std::size_t k = target[hit];
      for (const Access& a : acc[k])
        if (key(a.node) == hit) join(k, a);
      // Walk back to the tree, drawing wires and vias.
      Key cur = hit;
      while (from.count(cur)) {
        Key prev = from[cur];
        GridNode a = node_of(prev), b = node_of(cur);
        if (crossing.count(cur)) out.crossings.push_back(cur);
        tree.insert(cur);
        if (a.layer == b.layer) {
          net_rects.push_back(step(a, b, costs.tight));
        } else {
          net_rects.push_back(landing(a, costs.tight));
          net_rects.push_back(landing(b, costs.tight));
          out.wiring.vias.push_back(via_rect(a.i, a.j, pb.pitch_x, pb.pitch_y));
        }
        cur = prev;
      }
      draw_start(cur);
      tree.insert(hit);
      net_rects.push_back(node_rect(node_of(hit), pb.pitch_x, pb.pitch_y));
      // The finished path is metal now: later paths of this net keep clear of it
      // (or touch it), and so do other nets.
      for (; drawn < net_rects.size(); ++drawn)
        own_paths.add({net, net_rects[drawn].layer == "Metal1.drawing" ? RouteLayer::M1 : RouteLayer::M2, net_rects[drawn], false});
    }
    for (std::size_t k = 0; k < terms.size(); ++k)
      if (!joined[k]) {
        out.failure = {net, "blocked track", "no path on the tracks to " + terms[k]->what};
        return out;
      }
    // Close the gaps that the space check let through along one track: two
    // pieces of this net closer than the space rule become one wire.
    const std::size_t n_own = net_rects.size();
    for (std::size_t a = 0; a < n_own; ++a)
      for (const ShapeSet* set : {&base, &own_paths})  // base first: the order the pieces were added before
        for (const NetShape& s : set->all()) {
          if (s.net != net || s.r.layer != net_rects[a].layer) continue;
          const Rect& r = net_rects[a];
          const double need = static_cast<double>(r.layer == "Metal1.drawing" ? m1_space_ : m2_space_);
          const double g = gap(r, s.r);
          if (!(g > 0 && g < need)) continue;
          if (r.x0 == s.r.x0 && r.x1 == s.r.x1)
            net_rects.push_back(Rect{r.layer, r.x0, std::min(r.y1, s.r.y1), r.x1, std::max(r.y0, s.r.y0)});
          else if (r.y0 == s.r.y0 && r.y1 == s.r.y1)
            net_rects.push_back(Rect{r.layer, std::min(r.x1, s.r.x1), r.y0, std::max(r.x0, s.r.x0), r.y1});
        }
    // The nets whose wiring the finished net crosses (soft mode): every piece,
    // stubs and bridges included, checked once more as drawn.
    if (soft)
      for (const Rect& r : net_rects) {
        const RouteLayer layer = r.layer == "Metal1.drawing" ? RouteLayer::M1 : RouteLayer::M2;
        clear_of(r, layer, me, empty_set, soft, &out.ripped);
      }
    out.ok = true;
    return out;
  };

  auto shapes_of = [](const std::string& n, const NetWiring& w, ShapeSet& to) {
    for (const Rect& r : w.rects) to.add({n, r.layer == "Metal1.drawing" ? RouteLayer::M1 : RouteLayer::M2, r, false});
    for (const Rect& r : w.keepouts) to.add({n, RouteLayer::M2, r, false, true});
  };
  // A net's metal and its pin landing, as the conflict checks see them.
  auto pieces_of = [](const NetWiring& w) {
    std::vector<Rect> out = w.rects;
    for (const Rect& r : w.keepouts) out.push_back(r);
    return out;
  };
  auto layer_of = [](const Rect& r) { return r.layer == "Metal1.drawing" ? RouteLayer::M1 : RouteLayer::M2; };

  std::map<std::string, NetWiring> wired;
  std::vector<std::string> order;  // nets in the order their wiring was made
  std::map<std::string, GridNode> landing_at;  // pin landings chosen by negotiation

  // Negotiated congestion (PathFinder, McMurchie and Ebeling 1995). Rip-up
  // and reroute (below) wires one net at a time against the others' wiring,
  // so the nets wired first take the scarce tracks and a late net can only
  // push away the ones it crosses; where nearly every way through a region
  // is needed it runs out of budget. Here every net is wired again in every
  // round, through the others' wiring if need be: a step costs
  // (length + history) x (1 + present x nets crossed). `present` grows each
  // round, so sharing gets dearer until the nets that have another way take
  // it; history grows on every grid node where nets still share at the end
  // of a round and stays, so the nets learn which nodes are contended and
  // those with alternatives leave them to those without (multiplied, it
  // still weighs when `present` is high). It stops at the first round
  // without a conflict. Deterministic: nets in a fixed order, ties broken by
  // node key.
  // Present grows slowly (x1.1 from 0.3): with x1.5 from 0.5 (60 rounds), as
  // often used, it dominated after about 15 rounds and left pairs of nets
  // stuck on one node in 8 of 12 small cells that have a legal wiring (rip-up
  // found it); at x1.1 all 12 converged within 150 rounds.
  constexpr int kRounds = 150;
  constexpr double kPresentFirst = 0.3, kPresentGrowth = 1.1;
  constexpr double kHistoryStep = 1.0;  // a unit of history costs as much as a step
  // Debugging a cell that will not route (OTADIA_ROUTER_CUTS): for every
  // vertical cut between slot i and i+1, the nets that must cross it (they
  // have terminals on both sides and none spanning it) and the horizontal
  // steps across it that the fixed shapes leave to a net that owns none of
  // them, per track (o free, # blocked), Metal1 and Metal2 (tight wire if asked);
  // then the nets that may use more (their own metal). A cut that needs more
  // crossings than it has free steps cannot be wired on these tracks.
  auto print_cuts = [&]() {
    std::map<std::string, std::vector<std::pair<int, int>>> spans;  // per net, each terminal's slot range
    for (const Terminal& t : pb.terminals) {
      int lo = pb.i_max + 1, hi = pb.i_min - 1;
      for (const Access& a : t.access) lo = std::min(lo, a.node.i), hi = std::max(hi, a.node.i);
      spans[t.net].push_back({lo, hi});
    }
    auto lanes = [&](int i, RouteLayer layer, int net) {
      std::string out;
      for (int j = pb.j_min; j <= pb.j_max; ++j)
        out += base_clear(step({layer, i, j}, {layer, i + 1, j}, pb.tight), layer, net) ? 'o' : '#';
      return out;
    };
    for (int i = pb.i_min; i < pb.i_max; ++i) {
      std::string who;
      int demand = 0;
      for (const std::string& net : nets) {
        bool left = false, right = false, spans_cut = false;
        for (const auto& [lo, hi] : spans[net]) {
          spans_cut |= lo <= i && hi >= i + 1;
          left |= hi <= i;
          right |= lo >= i + 1;
        }
        if (left && right && !spans_cut) {
          ++demand;
          who += " " + net;
        }
      }
      const std::string m1 = lanes(i, RouteLayer::M1, 0), m2 = lanes(i, RouteLayer::M2, 0);
      std::fprintf(stderr, "cut %d|%d: %d nets cross (%s ); Metal1 %s Metal2 %s\n", i, i + 1, demand, who.c_str(), m1.c_str(), m2.c_str());
      for (const std::string& net : nets) {
        const std::string a = lanes(i, RouteLayer::M1, nid(net)), b = lanes(i, RouteLayer::M2, nid(net));
        if (a != m1 || b != m2) std::fprintf(stderr, "    for %s: Metal1 %s Metal2 %s\n", net.c_str(), a.c_str(), b.c_str());
      }
    }
  };

  // Three runs, each from scratch (no history), until one is legal: the
  // nets in order, in reverse order, and with history growing twice as fast.
  // Which nets get the contested nodes first, and how soon the nets give
  // them up, decides where a run settles: of 53 small at-capacity cells that
  // rip-up does not wire (tight wire), the first run wires 34, the three
  // together 44; the full adder's order a (tight wire, p contacts high) only
  // the second, order b the first.
  struct Variant {
    bool reverse;
    double history_step;  // history a shared node gains per round
    const char* what;
  };
  constexpr Variant kVariants[] = {{false, 1.0, "nets in order"}, {true, 1.0, "nets in reverse order"}, {false, 2.0, "history x2"}};
  auto negotiate = [&]() {
    if (std::getenv("OTADIA_ROUTER_CUTS")) print_cuts();
    std::vector<RouteFailure> dead;  // nets with no way even through the others
    std::set<std::string> dead_nets;
    // The round with the fewest conflicting pieces over all runs (the first of them on a tie).
    int best_shared = -1, rounds = 0;
    std::map<std::string, NetWiring> best_round;
    std::map<std::string, GridNode> best_landing;
    std::string best_log;
    const Variant* legal_in = nullptr;
    for (const Variant& v : kVariants) {
      history.clear();
      std::map<std::string, NetWiring> cur;
      std::map<std::string, GridNode> landing_of;
      std::vector<std::string> run_order = nets;
      if (v.reverse) std::reverse(run_order.begin(), run_order.end());
      double present = kPresentFirst;
      int run_best = -1;
      for (int round = 1; round <= kRounds && run_best != 0; ++round, present *= kPresentGrowth) {
        rounds = round;
        for (const std::string& net : run_order) {
          if (dead_nets.count(net)) continue;
          cur.erase(net);
          ShapeSet others = new_set();
          for (const auto& [n, w] : cur) shapes_of(n, w, others);
          const Costs costs{present, kHistoryStep, true, pb.tight};
          NetAttempt at = route_net(net, nullptr, &others, costs);
          if (!at.ok) {
            dead_nets.insert(net);
            dead.push_back(at.failure);
            continue;
          }
          // A pin with several landings takes the one that is cheapest now, by
          // the same price as a step (ties: the first, the other modes' choice).
          auto ld = landings.find(net);
          if (ld != landings.end()) {
            bool have = false;
            double best = 0;
            for (const GridNode& n : ld->second) {
              const GridNode up{RouteLayer::M2, n.i, n.j};
              std::set<std::string> hit;
              clear_of(node_rect(up, pb.pitch_x, pb.pitch_y), RouteLayer::M2, nid(net), empty_set, &others, &hit);
              auto h = history.find(key(up));
              const double hist = h == history.end() ? 0.0 : h->second;
              const double c = (1.0 + kHistoryStep * hist) * (1.0 + present * static_cast<double>(hit.size()));
              if (!have || c < best) {
                have = true;
                best = c;
                landing_of[net] = n;
              }
            }
            at.wiring.keepouts = {node_rect(GridNode{RouteLayer::M2, landing_of[net].i, landing_of[net].j}, pb.pitch_x, pb.pitch_y)};
          }
          cur[net] = at.wiring;
        }
        // Conflicts: every piece of every net against the others' wiring;
        // each grid node a conflicting piece covers gains history.
        ShapeSet all = new_set();
        for (const auto& [n, w] : cur) shapes_of(n, w, all);
        int shared = 0;
        std::string log;
        for (const auto& [n, w] : cur)
          for (const Rect& r : pieces_of(w)) {
            std::set<std::string> hit;
            clear_of(r, layer_of(r), nid(n), empty_set, &all, &hit);
            if (hit.empty()) continue;
            ++shared;
            for (const std::string& o : hit)
              log += "  " + n + " " + r.layer + " (" + std::to_string(r.x0) + "," + std::to_string(r.y0) + ")-(" + std::to_string(r.x1) +
                     "," + std::to_string(r.y1) + ") crosses " + o + "\n";
            const Coord px = pb.pitch_x, py = pb.pitch_y;
            for (Coord i = (r.x0 + px - 1) / px; i * px <= r.x1; ++i)
              for (Coord j = (r.y0 + py - 1) / py; j * py <= r.y1; ++j)
                history[Key{static_cast<int>(layer_of(r)), static_cast<int>(i), static_cast<int>(j)}] += v.history_step;
          }
        if (std::getenv("OTADIA_ROUTER_TRACE"))
          std::fprintf(stderr, "negotiate (%s): round %d present %g: %d shared pieces\n", v.what, round, present, shared);
        if (run_best < 0 || shared < run_best) run_best = shared;
        if (best_shared < 0 || shared < best_shared) {
          best_shared = shared;
          best_round = cur;
          best_landing = landing_of;
          best_log = log;
        }
      }
      if (best_shared == 0) {
        legal_in = &v;
        break;
      }
      if (!dead.empty()) break;  // a net with no way at all: no run will wire it
    }
    if (legal_in) {
      log_.info("RTR", 2, "negotiated congestion: legal wiring after " + std::to_string(rounds) + " rounds (" + legal_in->what + ")");
    } else {
      log_.info("RTR", 3, "negotiated congestion: no legal wiring in " + std::to_string(std::size(kVariants)) + " runs of " +
                              std::to_string(kRounds) + " rounds; at best " + std::to_string(best_shared) +
                              " pieces of wiring cross another net's");
      if (std::getenv("OTADIA_ROUTER_TRACE")) std::fprintf(stderr, "negotiate: the best round's crossings:\n%s", best_log.c_str());
    }
    // Keep what is legal (all of it after a legal round): nets in order, each
    // kept if it is clear of the ones kept before it; the others are reported.
    ShapeSet kept = new_set();
    for (const std::string& net : nets) {
      if (dead_nets.count(net)) continue;
      const NetWiring& w = best_round[net];
      bool clear = true;
      for (const Rect& r : pieces_of(w)) {
        std::set<std::string> hit;
        clear_of(r, layer_of(r), nid(net), empty_set, &kept, &hit);
        clear = clear && hit.empty();
      }
      if (!clear) {
        res.failures.push_back({net, "blocked track", "no way without crossing other nets' wiring (negotiated congestion)"});
        continue;
      }
      wired[net] = w;
      order.push_back(net);
      shapes_of(net, w, kept);
    }
    for (const RouteFailure& f : dead) res.failures.push_back(f);
    landing_at = best_landing;
  };

  // Rip-up and reroute. Nets are wired one after the other against the
  // wiring already there; a net that finds no way is wired again through the
  // other nets' wiring at a cost per net crossed, those nets are ripped up
  // and queued again behind it. Every net may be ripped up a few times, and
  // the whole cell a bounded number of times, so the loop ends; a net that
  // still finds no way is reported with the reason of its last legal try.
  constexpr int kRipsPerNet = 30;
  const int rip_budget = 60 * static_cast<int>(nets.size());
  std::map<std::string, int> rips;
  int ripped_total = 0;
  std::deque<std::string> queue(nets.begin(), nets.end());
  if (negotiated) {
    queue.clear();
    negotiate();
  }
  while (!queue.empty()) {
    const std::string net = queue.front();
    queue.pop_front();
    ShapeSet others = new_set();
    for (const std::string& n : order) shapes_of(n, wired[n], others);
    NetAttempt at = route_net(net, &others, nullptr, kRipCosts);
    if (!at.ok && pb.full_effort && ripped_total < rip_budget) {
      NetAttempt soft = route_net(net, nullptr, &others, kRipCosts);
      const bool may_rip = soft.ok && std::all_of(soft.ripped.begin(), soft.ripped.end(),
                                                   [&](const std::string& n) { return rips[n] < kRipsPerNet; });
      if (std::getenv("OTADIA_ROUTER_TRACE"))
        std::fprintf(stderr, "rip: net %s soft %s crossing %zu nets%s\n", net.c_str(), soft.ok ? "ok" : soft.failure.reason.c_str(),
                     soft.ripped.size(), may_rip ? "" : " (not allowed)");
      if (may_rip) {
        for (const std::string& n : soft.ripped) {
          wired.erase(n);
          order.erase(std::find(order.begin(), order.end(), n));
          ++rips[n];
          ++ripped_total;
          queue.push_back(n);
        }
        for (const Key& k : soft.crossings) ++history[k];
        at = soft;
      }
    }
    if (!at.ok) {
      res.failures.push_back(at.failure);
      continue;
    }
    wired[net] = at.wiring;
    order.push_back(net);
  }
  for (auto& [n, node] : res.pin_access)
    if (auto it = landing_at.find(n); it != landing_at.end()) node = it->second;
  for (const std::string& n : order) {
    const NetWiring& w = wired[n];
    for (const Rect& v : w.vias) res.shapes.push_back(v);
    for (const Rect& r : w.rects) {
      res.shapes.push_back(r);
      res.net_shapes.push_back({n, r});
    }
  }
  if (report_failures) report(res);
  return res;
}

void Router::report(const RouteResult& result) const {
  for (const RouteFailure& f : result.failures) log_.warn("RTR", 1, "net '" + f.net + "': " + f.reason + ": " + f.detail);
}

}  // namespace otadia
