// The symbolic layout format (docs/symbolic-format.md): a cell written as its
// transistors in order along the p and n rows, plus pins. Parsing reports
// "file:line: message" (SYM errors) and never crashes.
#pragma once
#include <map>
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

enum class ItemKind { Mos, Diode, Break, Tap };

// One entry of a row, in the order written.
struct SymItem {
  ItemKind kind;
  MosType type;         // row: N (bottom) or P (top); for taps: N = ntap, P = ptap
  std::string name;     // device name (empty for break/tap)
  std::string gate;     // Mos: gate net; Diode: the tied net (gate = left diffusion)
  std::string left, right;  // diffusion nets (Tap: left = the tap's net)
  Coord w = 0, l = 0;
  int fingers = 1;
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
  std::vector<SymItem> prow, nrow;
  bool has_net(const std::string& n) const;
};

SymCell parse_symbolic(const std::string& text, const std::string& file, const Tech& tech, Logger& log);
SymCell load_symbolic(const std::string& path, const Tech& tech, Logger& log);

// Symbolic placement: every device at its x along its row, shared diffusion
// where neighbours' facing diffusions carry the same net, a break otherwise.
struct PlacedItem {
  const SymItem* item;
  Coord x0, x1;                  // Activ extent (taps and devices); break: the gap
  std::vector<Coord> gate_x0;    // left edge of each finger's gate
  bool shares_left = false;      // diffusion shared with the previous device
};

struct Placement {
  std::vector<PlacedItem> prow, nrow;
  int width_sites = 0;
  Coord width = 0;
};

Placement place(const SymCell& cell, const RowTemplate& tpl, const Tech& tech, Logger& log);

}  // namespace otadia
