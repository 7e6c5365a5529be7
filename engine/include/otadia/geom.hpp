// Layout geometry in database units of 1 nm. Layers are named as the kit
// names them in sg13g2.lyp ("Metal1.drawing"); numbers come from Tech.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

namespace otadia {

using Coord = std::int64_t;  // nm

struct Rect {
  std::string layer;
  Coord x0, y0, x1, y1;
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
};

struct Label {
  std::string layer;  // a ".text" layer, e.g. "Metal1.text"
  Coord x, y;
  std::string text;
};

struct Cell {
  std::string name;
  std::vector<Rect> rects;
  std::vector<Label> labels;

  void add(const std::string& layer, Coord x0, Coord y0, Coord x1, Coord y1);
  void label(const std::string& layer, Coord x, Coord y, const std::string& text);
  // Bounding box of every rect on `layer` ({0,0,0,0} with empty layer if none).
  Rect bbox(const std::string& layer) const;
  Rect bbox() const;
};

// Parses an SI length ("0.5u", "500n", "0.5um", "0.5") into nm. Plain numbers
// are micrometres, as in the kit's PCells. Throws std::invalid_argument.
Coord parse_length(const std::string& text);
std::string format_um(Coord nm);  // 500 -> "0.5"

// A whole decimal integer in [lo, hi] ("2", "-3"); false for anything else
// ("2x", "", "1e3", out of range), leaving `out` untouched.
bool parse_int(const std::string& text, long lo, long hi, int& out);

Coord snap_up(Coord v, Coord grid);
Coord snap_down(Coord v, Coord grid);

}  // namespace otadia
