// The symbolic layout format (docs/symbolic-format.md): a cell written as its
// transistors in order along the p and n rows, plus pins. Parsing reports
// "file:line: message" (SYM errors) and never crashes.
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

#include "otadia/geom.hpp"
#include "otadia/log.hpp"
#include "otadia/primitives.hpp"
#include "otadia/row_template.hpp"
#include "otadia/tech.hpp"

namespace otadia {

enum class PinDir { Input, Output, Inout, Power, Ground };

struct SymPin {
  std::string name;
  PinDir dir;
  int line;
};

// The four supplies the row carries on its edges (VPHI/VPHIB Metal1 rails,
// VSS/VDD Metal2 rails): a pin of one of these names is its rail.
inline bool is_row_rail(const std::string& net) {
  return net == "VPHI" || net == "VPHIB" || net == "VSS" || net == "VDD";
}
// A pin drawn on the cell's own metal (labelled, kept accessible to the block
// router, its LEF port all of its net's metal): every signal pin, and a
// power/ground pin off the four rails (a switch's virtual rail VVPHI/VVPHIB).
inline bool is_metal_pin(const SymPin& p) {
  return p.dir == PinDir::Input || p.dir == PinDir::Output || p.dir == PinDir::Inout || !is_row_rail(p.name);
}

enum class ItemKind { Mos, Diode, Break, Tap };

// One entry of a row, in the order written.
struct SymItem {
  ItemKind kind;
  MosType type;         // row: N (bottom) or P (top); for taps: N = ntap, P = ptap
  std::string name;     // device name (empty for break/tap)
  std::string gate;     // Mos: gate net; Diode: the tied net (gate = the tied diffusion)
  std::string left, right;  // diffusion nets (Tap: left = the tap's net)
  Coord w = 0, l = 0;
  int fingers = 1;      // Break: extra empty slots
  bool tight = false;   // Mos, one finger: columns one slot apart, the gate between them (half slot)
  int line = 0;
  // Net of the diffusion at each end of the device (fingers alternate sides).
  std::string left_end() const { return left; }
  std::string right_end() const { return fingers % 2 ? right : left; }
};

struct SymCell {
  std::string name;
  std::string file;
  std::vector<SymPin> pins;
  std::vector<std::string> nets;  // internal nets
  // 'node': internal nets that are an uncontacted diffusion between the gates
  // of two neighbouring one-finger devices (a series stack): the two gates sit
  // on neighbouring slots, with no column and no metal between them.
  std::set<std::string> nodes;
  // 'pcontacts high': p-row columns are contacted only above the track below
  // the p row (pad_track + 1), so that track runs under them as a free Metal1
  // track (for a cell whose wiring needs one more track across it).
  bool pcontacts_high = false;
  // 'wiring tight': negotiated routing draws Metal2 and the steps across the
  // tracks as wide as the wire, so that Metal2 can run on every track (for a
  // cell that routes with neither plain effort nor rip-up and reroute).
  bool wiring_tight = false;
  std::vector<SymItem> prow, nrow;
  int min_sites = 0;  // 'sites N': the cell is at least N sites wide (fillers)
  bool has_net(const std::string& n) const;
};

// Input limits. A library cell has at most a few dozen devices; the router's
// time grows fast beyond that, so a larger cell is refused (SYM-0050) before
// anything is placed or routed. Files and lines are bounded so that hostile
// input fails fast.
constexpr int kMaxDevices = 64;
constexpr long kMaxSymbolicBytes = 1L << 20;  // 1 MiB
constexpr int kMaxRowSlots = 2500;            // slots per row (64 devices x 16 fingers and their columns fit)

// Reads a symbolic file: only a regular file of at most kMaxSymbolicBytes
// (a directory, device or FIFO is a SYM error naming the path).
std::string read_symbolic_file(const std::string& path, Logger& log);

// `overrides` replace the values of `set` statements (re-sizing without
// editing the source); naming a value the file does not set is an error.
SymCell parse_symbolic(const std::string& text, const std::string& file, const Tech& tech, Logger& log,
                       const std::map<std::string, std::string>& overrides = {});
SymCell load_symbolic(const std::string& path, const Tech& tech, Logger& log,
                      const std::map<std::string, std::string>& overrides = {});

// Symbolic placement on the slot grid: slot k is the vertical line
// x = k x site_width (a Metal2 track). Contacted diffusion columns and gates
// alternate on slots (column, gate, column, ...), so every contact column and
// every gate lies on a Metal2 track. Neighbours whose facing diffusions carry
// the same net share a column; otherwise the next Activ starts two slots on
// (Act.b). Slot 0 and the last slot stay empty: Activ keeps Act.b across
// abutted cells.
struct PlacedItem {
  const SymItem* item;
  std::vector<int> col_slots;   // contacted columns, left to right (tap: its one slot)
  std::vector<int> gate_slots;  // one per finger; a tight device's gate lies half a slot right of its slot
  bool shares_left = false;     // first column shared with the previous device
  bool node_left = false;       // joined to the previous device by a 'node' (no left column)
  bool node_right = false;      // joined to the next device by a 'node' (no right column)
};

struct Placement {
  std::vector<PlacedItem> prow, nrow;
  int width_sites = 0;  // cell width in sites
  Coord width = 0;
};

Placement place(const SymCell& cell, const RowTemplate& tpl, const Tech& tech, Logger& log);

// How far a tight device moves the contacts of its two columns outwards so
// that its gate, half a slot from each, keeps Cnt.f (0 when a site allows it).
Coord tight_shift(const RowTemplate& tpl, const Tech& tech);

}  // namespace otadia
