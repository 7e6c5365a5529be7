#include "otadia/symbolic.hpp"

#include <sys/stat.h>

#include <algorithm>
#include <cerrno>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>

namespace otadia {

bool SymCell::has_net(const std::string& n) const {
  for (const SymPin& p : pins)
    if (p.name == n) return true;
  return std::find(nets.begin(), nets.end(), n) != nets.end();
}

namespace {

bool is_identifier(const std::string& s) {
  if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return false;
  for (char c : s)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
  return true;
}

std::string shown(const std::string& s, std::size_t max = 80) { return printable(s, max); }

// Length of the valid UTF-8 sequence at s[i] (0: not valid UTF-8).
std::size_t utf8_len(const std::string& s, std::size_t i) {
  auto c = static_cast<unsigned char>(s[i]);
  std::size_t n = c < 0x80 ? 1 : (c >> 5) == 6 ? 2 : (c >> 4) == 14 ? 3 : (c >> 3) == 30 ? 4 : 0;
  if (n == 0 || i + n > s.size() || c == 0xc0 || c == 0xc1 || c > 0xf4) return 0;  // overlong or beyond U+10FFFF
  for (std::size_t k = 1; k < n; ++k)
    if ((static_cast<unsigned char>(s[i + k]) >> 6) != 2) return 0;
  auto c1 = static_cast<unsigned char>(s[i + 1 < s.size() ? i + 1 : i]);
  if ((c == 0xe0 && c1 < 0xa0) || (c == 0xed && c1 >= 0xa0) || (c == 0xf0 && c1 < 0x90) || (c == 0xf4 && c1 >= 0x90))
    return 0;  // overlong, UTF-16 surrogate, beyond U+10FFFF
  return n;
}

class Parser {
 public:
  Parser(const std::string& file, const Tech& tech, Logger& log, const std::map<std::string, std::string>& overrides)
      : file_(file), tech_(tech), log_(log), overrides_(overrides) {}

  SymCell run(const std::string& text) {
    cell_.file = file_;
    check_text(text);
    std::istringstream in(text);
    std::string raw;
    while (std::getline(in, raw)) {
      ++line_;
      if (raw.size() > kMaxLine)
        fail(48, "line is " + std::to_string(raw.size()) + " characters long (at most " + std::to_string(kMaxLine) + ")");
      auto hash = raw.find('#');
      if (hash != std::string::npos) raw.erase(hash);
      std::istringstream ls(raw);
      std::vector<std::string> f;
      for (std::string w; ls >> w;) f.push_back(w);
      if (f.empty()) continue;
      ++statements_;
      for (const std::string& w : f)
        if (w.size() > kMaxToken)
          fail(49, "'" + shown(w, 40) + "' is too long (at most " + std::to_string(kMaxToken) + " characters)");
      statement(f);
    }
    if (statements_ == 0) fail(44, "no statements (the file is empty or holds only comments)", 0);
    if (cell_.name.empty()) fail(1, "no 'cell' statement", 0);
    if (cell_.prow.empty() && cell_.nrow.empty() && cell_.min_sites == 0)
      fail(2, "cell '" + cell_.name + "' has no devices or taps", 0);
    for (const auto& kv : overrides_)
      if (!vars_.count(kv.first)) fail(31, "size '" + kv.first + "' is not set in cell '" + cell_.name + "'", 0);
    // Every net a device touches is declared; every declared signal pin is used.
    std::set<std::string> used;
    for (const auto* row : {&cell_.prow, &cell_.nrow})
      for (const SymItem& it : *row)
        for (const std::string* n : {&it.gate, &it.left, &it.right})
          if (!n->empty()) used.insert(*n);
    for (const SymPin& p : cell_.pins)
      if (!used.count(p.name) && is_metal_pin(p))
        fail(3, "pin '" + p.name + "' is not connected to any device", p.line);
    for (const auto& kv : net_lines_)
      if (!used.count(kv.first)) fail(51, "net '" + kv.first + "' is declared but no device uses it", kv.second);
    check_nodes();
    bool supply = false;
    for (const SymPin& p : cell_.pins) supply = supply || p.dir == PinDir::Power || p.dir == PinDir::Ground;
    if (!supply) fail(53, "cell '" + cell_.name + "' has no supply pins (pin NAME power|ground)", 0);
    return cell_;
  }

 private:
  // Every message is printable: bytes of the input are shown escaped.
  [[noreturn]] void fail(int id, const std::string& msg, int line = -1) {
    int l = line < 0 ? line_ : line;
    log_.error("SYM", id, shown(file_, 4096) + (l > 0 ? ":" + std::to_string(l) : "") + ": " + shown(msg, 4096));
  }

  // Text, not bytes: no byte-order mark, no control bytes, valid UTF-8 (in
  // comments; statements are ASCII by their grammar).
  void check_text(const std::string& text) {
    if (text.compare(0, 3, "\xef\xbb\xbf") == 0)
      fail(45, "starts with a UTF-8 byte-order mark; save the file without it", 1);
    int line = 1;
    std::size_t col = 1;
    for (std::size_t i = 0; i < text.size(); ++col) {
      auto c = static_cast<unsigned char>(text[i]);
      if (c == '\n') {
        ++line;
        col = 0;
        ++i;
        continue;
      }
      if ((c < 0x20 && c != '\t' && c != '\r') || c == 0x7f)
        fail(46, "binary input: byte " + shown(std::string(1, static_cast<char>(c))) + " at column " + std::to_string(col) +
                     " (a symbolic file is text)", line);
      std::size_t n = utf8_len(text, i);
      if (n == 0)
        fail(46, "binary input: byte " + shown(std::string(1, static_cast<char>(c))) + " at column " + std::to_string(col) +
                     " is not UTF-8 text", line);
      i += n;
    }
  }

  void statement(const std::vector<std::string>& f) {
    const std::string& kw = f[0];
    if (kw != "cell" && cell_.name.empty()) fail(4, "'" + kw + "' before the 'cell' statement");
    if (kw == "cell") {
      if (!cell_.name.empty()) fail(5, "a second 'cell' statement");
      arity(f, 2, "cell NAME");
      if (!is_identifier(f[1])) fail(6, "cell name '" + f[1] + "' is not an identifier");
      cell_.name = f[1];
    } else if (kw == "set") {
      arity(f, 3, "set NAME VALUE");
      if (!is_identifier(f[1])) fail(7, "'" + f[1] + "' is not an identifier");
      if (vars_.count(f[1])) fail(8, "'" + f[1] + "' is set twice");
      auto o = overrides_.find(f[1]);
      vars_[f[1]] = o == overrides_.end() ? f[2] : o->second;
    } else if (kw == "sites") {
      arity(f, 2, "sites N");
      int n = 0;
      if (!parse_int(f[1], 1, 1000, n)) fail(32, "sites '" + f[1] + "' is not a count 1..1000");
      cell_.min_sites = n;
    } else if (kw == "pin") {
      arity(f, 3, "pin NAME input|output|inout|power|ground");
      declare(f[1]);
      static const std::map<std::string, PinDir> dirs{{"input", PinDir::Input},   {"output", PinDir::Output},
                                                      {"inout", PinDir::Inout},   {"power", PinDir::Power},
                                                      {"ground", PinDir::Ground}};
      auto it = dirs.find(f[2]);
      if (it == dirs.end()) fail(9, "pin direction '" + f[2] + "' is not input, output, inout, power or ground");
      cell_.pins.push_back({f[1], it->second, line_});
    } else if (kw == "net") {
      if (f.size() < 2) fail(10, "expected: net NAME [NAME ...]");
      for (std::size_t i = 1; i < f.size(); ++i) {
        declare(f[i]);
        cell_.nets.push_back(f[i]);
        net_lines_.emplace_back(f[i], line_);
      }
    } else if (kw == "node") {
      if (f.size() < 2) fail(57, "expected: node NAME [NAME ...]");
      for (std::size_t i = 1; i < f.size(); ++i) {
        declare(f[i]);
        cell_.nodes.insert(f[i]);
        net_lines_.emplace_back(f[i], line_);
      }
    } else if (kw == "pcontacts") {
      arity(f, 2, "pcontacts high|full");
      if (f[1] != "high" && f[1] != "full") fail(58, "pcontacts '" + f[1] + "' is not high or full");
      cell_.pcontacts_high = f[1] == "high";
    } else if (kw == "wiring") {
      arity(f, 2, "wiring tight|full");
      if (f[1] != "tight" && f[1] != "full") fail(63, "wiring '" + f[1] + "' is not tight or full");
      cell_.wiring_tight = f[1] == "tight";
    } else if (kw == "nmos" || kw == "pmos") {
      if (f.size() < 5) fail(11, "expected: " + kw + " NAME GATE LEFT RIGHT [w=..] [l=..] [nf=..]");
      SymItem it = device(f, kw == "nmos" ? MosType::N : MosType::P, ItemKind::Mos);
      it.gate = net(f[2]);
      it.left = net(f[3]);
      it.right = net(f[4]);
      if (it.left == it.right)
        fail(52, "device '" + it.name + "' has both diffusions on net '" + it.left + "' (it would do nothing)");
      std::size_t from = 5;
      if (f.size() > 5 && f[5] == "tight") {
        it.tight = true;
        from = 6;
      }
      sizes(it, f, from);
      if (it.tight && it.fingers != 1) fail(56, "device '" + it.name + "': 'tight' places one finger (nf = 1)");
      grow(it.type, 2L * it.fingers + 2);
      row(it.type).push_back(it);
    } else if (kw == "ndiode" || kw == "pdiode") {
      if (f.size() < 4) fail(12, "expected: " + kw + " NAME TIED OTHER [flip] [w=..] [l=..] [nf=..]");
      SymItem it = device(f, kw == "ndiode" ? MosType::N : MosType::P, ItemKind::Diode);
      it.gate = it.left = net(f[2]);
      it.right = net(f[3]);
      if (it.left == it.right) fail(13, "diode '" + it.name + "' has both ends on net '" + it.left + "'");
      std::size_t from = 4;
      if (f.size() > 4 && f[4] == "flip") {  // the tied diffusion on the right
        std::swap(it.left, it.right);
        from = 5;
      }
      sizes(it, f, from);
      grow(it.type, 2L * it.fingers + 2);
      row(it.type).push_back(it);
    } else if (kw == "break") {
      if (f.size() != 2 && f.size() != 3) fail(15, "expected: break n|p [EMPTY_SLOTS]");
      SymItem it{};
      it.kind = ItemKind::Break;
      it.type = row_type(f[1]);
      it.line = line_;
      // Extra empty slots after the break line one row's devices up with the
      // other's (a shared gate pad needs the p and n gates on one slot). An
      // even count keeps columns on odd slots and gates on even ones.
      if (f.size() == 3 && (!parse_int(f[2], 0, 1000, it.fingers) || it.fingers % 2))
        fail(33, "break slots '" + f[2] + "' is not an even count 0..1000");
      if (f.size() == 2) it.fingers = 0;
      grow(it.type, it.fingers + 1L);
      row(it.type).push_back(it);
    } else if (kw == "ntap" || kw == "ptap") {
      arity(f, 2, kw + " NET");
      SymItem it{};
      it.kind = ItemKind::Tap;
      // n-taps sit in the NWell (p row), p-taps in the substrate (n row).
      it.type = kw == "ntap" ? MosType::P : MosType::N;
      it.left = net(f[1]);
      it.w = tap_min_length(tech_);
      it.line = line_;
      grow(it.type, 2);
      row(it.type).push_back(it);
    } else {
      fail(14, "unknown statement '" + kw + "'");
    }
  }

  // A node is the diffusion between two gates on neighbouring slots: exactly
  // two devices touch it, one after the other in one row, facing each other,
  // each one finger, not tight, of one width (one Activ rectangle), and it is
  // no gate.
  void check_nodes() {
    for (const std::string& n : cell_.nodes) {
      int line = 0;
      for (const auto& kv : net_lines_)
        if (kv.first == n) line = kv.second;
      std::vector<std::pair<const std::vector<SymItem>*, std::size_t>> at;
      for (const auto* r : {&cell_.prow, &cell_.nrow})
        for (std::size_t k = 0; k < r->size(); ++k) {
          const SymItem& it = (*r)[k];
          if (it.gate == n) fail(59, "node '" + n + "' is the gate of '" + it.name + "' (a node is a diffusion between two gates)", it.line);
          if (it.left == n || it.right == n) at.push_back({r, k});
        }
      const bool pair = at.size() == 2 && at[0].first == at[1].first && at[1].second == at[0].second + 1;
      if (!pair) fail(60, "node '" + n + "' must join two devices written one after the other in one row", line);
      const SymItem& a = (*at[0].first)[at[0].second];
      const SymItem& b = (*at[1].first)[at[1].second];
      if (a.right_end() != n || b.left_end() != n)
        fail(60, "node '" + n + "' must be the right diffusion of '" + a.name + "' and the left one of '" + b.name + "'", b.line);
      for (const SymItem* d : {&a, &b})
        if (d->kind != ItemKind::Mos || d->fingers != 1 || d->tight)
          fail(61, "node '" + n + "': '" + d->name + "' must be a one-finger transistor, not tight", d->line);
      if (a.w != b.w)
        fail(62, "node '" + n + "' joins '" + a.name + "' (w = " + format_um(a.w) + "u) and '" + b.name + "' (w = " + format_um(b.w) +
                     "u): a node joins devices of one width", b.line);
    }
  }

  void arity(const std::vector<std::string>& f, std::size_t n, const std::string& form) {
    if (f.size() != n) fail(15, "expected: " + form);
  }

  void declare(const std::string& n) {
    if (!is_identifier(n)) fail(16, "net name '" + n + "' is not an identifier");
    if (!declared_.insert(n).second) fail(17, "net '" + n + "' is declared twice");
  }

  std::string net(const std::string& n) {
    if (!declared_.count(n)) fail(18, "unknown net '" + n + "' (declare it with 'pin', 'net' or 'node')");
    return n;
  }

  MosType row_type(const std::string& r) {
    if (r == "n") return MosType::N;
    if (r == "p") return MosType::P;
    fail(19, "row '" + r + "' is not n or p");
  }

  std::vector<SymItem>& row(MosType t) { return t == MosType::N ? cell_.nrow : cell_.prow; }

  // Every entry widens its row; a row beyond kMaxRowSlots is refused at the
  // line that passes it (hostile input must fail fast, before placement).
  void grow(MosType t, long slots) {
    long& n = t == MosType::N ? nslots_ : pslots_;
    n += slots;
    if (n > kMaxRowSlots)
      fail(55, std::string("the ") + (t == MosType::N ? "n" : "p") + " row is longer than " + std::to_string(kMaxRowSlots) +
                   " slots (a site each)");
  }

  SymItem device(const std::vector<std::string>& f, MosType type, ItemKind kind) {
    if (!is_identifier(f[1])) fail(20, "device name '" + f[1] + "' is not an identifier");
    if (!names_.insert(f[1]).second) fail(21, "device '" + f[1] + "' is defined twice");
    if (names_.size() > static_cast<std::size_t>(kMaxDevices))
      fail(50, "more than " + std::to_string(kMaxDevices) + " devices: a cell holds at most " + std::to_string(kMaxDevices) +
                   " (split it into smaller cells)");
    SymItem it{};
    it.kind = kind;
    it.type = type;
    it.name = f[1];
    it.line = line_;
    return it;
  }

  std::string value(const std::string& v) {
    if (!v.empty() && v[0] == '$') {
      auto it = vars_.find(v.substr(1));
      if (it == vars_.end()) fail(22, "'" + v + "' is not set");
      return it->second;
    }
    return v;
  }

  void sizes(SymItem& it, const std::vector<std::string>& f, std::size_t from) {
    std::string w = "0.5u", l = "0.13u", nf = "1";
    std::set<std::string> seen;
    for (std::size_t i = from; i < f.size(); ++i) {
      auto eq = f[i].find('=');
      if (eq == std::string::npos) fail(23, "'" + f[i] + "' is not key=value");
      std::string k = f[i].substr(0, eq), v = value(f[i].substr(eq + 1));
      if (!seen.insert(k).second) fail(24, "'" + k + "' is given twice");
      if (k == "w")
        w = v;
      else if (k == "l")
        l = v;
      else if (k == "nf")
        nf = v;
      else
        fail(25, "unknown device parameter '" + k + "' (w, l, nf)");
    }
    try {
      it.w = parse_length(w);
      it.l = parse_length(l);
    } catch (const std::invalid_argument& e) {
      fail(26, std::string("device '") + it.name + "': " + e.what());
    }
    int n = 0;
    if (!parse_int(nf, -1000000, 1000000, n)) fail(27, "device '" + it.name + "': nf = '" + nf + "' is not an integer");
    it.fingers = n;
    MosLimits lim = mos_limits(tech_);
    auto range = [&](const char* what, Coord v, Coord lo, Coord hi) {
      if (v < lo || v > hi)
        fail(28, "device '" + it.name + "': " + what + " = " + format_um(v) + "u is out of range " + format_um(lo) + "u.." +
                     format_um(hi) + "u");
      if (v % tech_.grid()) fail(29, "device '" + it.name + "': " + what + " is off the " + format_um(tech_.grid()) + "u grid");
    };
    range("w", it.w, lim.w_min, lim.w_max);
    range("l", it.l, lim.l_min, lim.l_max);
    if (n < 1 || n > lim.fingers_max)
      fail(30, "device '" + it.name + "': nf = " + nf + " is out of range 1.." + std::to_string(lim.fingers_max));
  }

  static constexpr std::size_t kMaxLine = 1000, kMaxToken = 128;
  std::string file_;
  int statements_ = 0;
  long nslots_ = 0, pslots_ = 0;
  std::set<std::string> declared_;  // pins and nets
  std::vector<std::pair<std::string, int>> net_lines_;  // internal nets and their lines, in order
  const Tech& tech_;
  Logger& log_;
  int line_ = 0;
  SymCell cell_;
  std::map<std::string, std::string> vars_;
  std::set<std::string> names_;
  std::map<std::string, std::string> overrides_;
};

}  // namespace

SymCell parse_symbolic(const std::string& text, const std::string& file, const Tech& tech, Logger& log,
                       const std::map<std::string, std::string>& overrides) {
  return Parser(file, tech, log, overrides).run(text);
}

std::string read_symbolic_file(const std::string& path, Logger& log) {
  // Only a regular file of a sane size is read: a directory, a device (which
  // may never end) or a FIFO is refused before it is opened.
  const std::string name = shown(path, 4096);
  struct stat st {};
  if (path.empty()) log.error("SYM", 40, "no input file given (an empty path)");
  if (::stat(path.c_str(), &st) != 0) log.error("SYM", 40, name + ": cannot open: " + std::strerror(errno));
  if (S_ISDIR(st.st_mode)) log.error("SYM", 41, name + ": is a directory, not a symbolic file");
  if (!S_ISREG(st.st_mode)) log.error("SYM", 42, name + ": not a regular file (a device, FIFO or socket is not read)");
  if (st.st_size > kMaxSymbolicBytes)
    log.error("SYM", 43, name + ": " + std::to_string(st.st_size) + " bytes; a symbolic file is at most " +
                             std::to_string(kMaxSymbolicBytes) + " bytes");
  std::ifstream in(path, std::ios::binary);
  if (!in) log.error("SYM", 40, name + ": cannot open: " + std::strerror(errno));
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  if (in.bad()) log.error("SYM", 40, name + ": read error");
  return text;
}

SymCell load_symbolic(const std::string& path, const Tech& tech, Logger& log,
                      const std::map<std::string, std::string>& overrides) {
  return parse_symbolic(read_symbolic_file(path, log), path, tech, log, overrides);
}

Coord tight_shift(const RowTemplate& tpl, const Tech& tech) {
  const Coord need = 2 * (tech.rule("Cnt.a") / 2 + tech.rule("Cnt.f")) + tech.rule("Gat.a") - tpl.site_width;
  return need <= 0 ? 0 : snap_up((need + 1) / 2, tech.grid());
}

Placement place(const SymCell& cell, const RowTemplate& tpl, const Tech& tech, Logger& log) {
  // A gate sits one slot from each neighbouring column: its half length plus
  // Cnt.f plus half a contact must fit in one site.
  const Coord max_l = 2 * (tpl.site_width - tech.rule("Cnt.f") - tech.rule("Cnt.a") / 2);
  Placement pl;
  auto place_row = [&](const std::vector<SymItem>& items, std::vector<PlacedItem>& out) {
    int last = 0;                      // last used slot (0: none yet)
    const PlacedItem* prev = nullptr;  // previous device, while its diffusion may be shared
    for (const SymItem& it : items) {
      if (it.kind == ItemKind::Break) {
        prev = nullptr;
        // the requested empty slots (at the row start: the first column moves right)
        if (it.fingers) last = last == 0 ? it.fingers - 1 : last + it.fingers;
        continue;
      }
      PlacedItem p{&it, {}, {}, false};
      if (it.kind == ItemKind::Tap) {
        p.col_slots.push_back(last == 0 ? 1 : last + 2);
        last = p.col_slots.back();
        prev = nullptr;
        out.push_back(p);
        continue;
      }
      if (it.l > max_l)
        log.error("PLC", 1, cell.file + ":" + std::to_string(it.line) + ": device '" + it.name + "': l = " + format_um(it.l) +
                                "u is longer than one site allows (" + format_um(max_l) + "u)");
      if (it.l % (2 * tech.grid()))
        log.error("PLC", 2, cell.file + ":" + std::to_string(it.line) + ": device '" + it.name + "': l = " + format_um(it.l) +
                                "u must be a multiple of " + format_um(2 * tech.grid()) + "u to centre the gate on its track");
      bool share = prev && prev->item->right_end() == it.left_end();
      int col = share ? last : (last == 0 ? 1 : last + 2);
      if (share && cell.nodes.count(it.left_end())) {
        // A node: no column between the two gates; this gate takes the slot
        // the shared column would have had.
        out.back().col_slots.pop_back();
        out.back().node_right = true;
        p.node_left = true;
        col = last - 1;
      } else {
        p.shares_left = share;
        p.col_slots.push_back(col);
      }
      if (it.tight) {
        // Columns one slot apart, the gate half a slot from each: their
        // contacts move tight_shift() outwards to keep Cnt.f, so the gates
        // beyond them must leave that room.
        if (it.l > tech.rule("Gat.a"))
          log.error("PLC", 3, cell.file + ":" + std::to_string(it.line) + ": device '" + it.name + "': a tight device has l = " +
                                  format_um(tech.rule("Gat.a")) + "u");
        p.gate_slots.push_back(col);
        col += 1;
        p.col_slots.push_back(col);
      } else {
        for (int f = 0; f < it.fingers; ++f) {
          p.gate_slots.push_back(col + 1);
          col += 2;
          p.col_slots.push_back(col);
        }
      }
      last = col;
      out.push_back(p);
      prev = &out.back();
    }
    return last;
  };
  int lp = place_row(cell.prow, pl.prow);
  int ln = place_row(cell.nrow, pl.nrow);
  // A gate next to a tight device's moved contact keeps Cnt.f from it.
  const Coord shift = tight_shift(tpl, tech);
  const Coord max_l_beside = 2 * (tpl.site_width - shift - tech.rule("Cnt.a") / 2 - tech.rule("Cnt.f"));
  for (const auto* row : {&pl.prow, &pl.nrow})
    for (std::size_t k = 0; k < row->size(); ++k) {
      const PlacedItem& p = (*row)[k];
      if (!p.item->tight) continue;
      auto beside = [&](const PlacedItem* q) {
        if (q && q->item->kind != ItemKind::Tap && !q->item->tight && q->item->l > max_l_beside)
          log.error("PLC", 4, cell.file + ":" + std::to_string(q->item->line) + ": device '" + q->item->name + "': l = " +
                                  format_um(q->item->l) + "u beside the tight device '" + p.item->name + "' (at most " +
                                  format_um(max_l_beside) + "u)");
      };
      if (p.shares_left && k > 0) beside(&(*row)[k - 1]);
      if (k + 1 < row->size() && (*row)[k + 1].shares_left) beside(&(*row)[k + 1]);
    }
  pl.width_sites = std::max(std::max(lp, ln) + 1, cell.min_sites);
  pl.width = pl.width_sites * tpl.site_width;
  return pl;
}

}  // namespace otadia
