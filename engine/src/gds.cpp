#include "otadia/gds.hpp"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace otadia {

namespace {

class Stream {
 public:
  void record(std::uint8_t type, std::uint8_t dtype, const std::string& payload) {
    std::size_t n = payload.size() + 4;
    buf_ += static_cast<char>((n >> 8) & 0xff);
    buf_ += static_cast<char>(n & 0xff);
    buf_ += static_cast<char>(type);
    buf_ += static_cast<char>(dtype);
    buf_ += payload;
  }
  void none(std::uint8_t type) { record(type, 0, ""); }
  void i16(std::uint8_t type, const std::vector<int>& v) {
    std::string p;
    for (int x : v) {
      p += static_cast<char>((x >> 8) & 0xff);
      p += static_cast<char>(x & 0xff);
    }
    record(type, 2, p);
  }
  void i32(std::uint8_t type, const std::vector<Coord>& v) {
    std::string p;
    for (Coord x : v) {
      auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(x));
      for (int s = 24; s >= 0; s -= 8) p += static_cast<char>((u >> s) & 0xff);
    }
    record(type, 3, p);
  }
  void real8(std::uint8_t type, const std::vector<double>& v) {
    std::string p;
    for (double d : v) p += gds_real(d);
    record(type, 5, p);
  }
  void ascii(std::uint8_t type, std::string s) {
    if (s.size() % 2) s += '\0';
    record(type, 6, s);
  }
  const std::string& bytes() const { return buf_; }

 private:
  // GDSII 8-byte excess-64 base-16 real.
  static std::string gds_real(double d) {
    std::string out(8, '\0');
    if (d == 0) return out;
    std::uint8_t sign = d < 0 ? 0x80 : 0;
    d = std::fabs(d);
    int exp = 64;
    while (d >= 1.0) {
      d /= 16.0;
      ++exp;
    }
    while (d < 1.0 / 16.0) {
      d *= 16.0;
      --exp;
    }
    auto mant = static_cast<std::uint64_t>(std::llround(d * 72057594037927936.0));  // 2^56
    out[0] = static_cast<char>(sign | static_cast<std::uint8_t>(exp));
    for (int i = 1; i < 8; ++i) out[static_cast<std::size_t>(i)] = static_cast<char>((mant >> (8 * (7 - i))) & 0xff);
    return out;
  }
  std::string buf_;
};

enum : std::uint8_t {
  HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05, STRNAME = 0x06,
  ENDSTR = 0x07, BOUNDARY = 0x08, TEXT = 0x0c, LAYER = 0x0d, DATATYPE = 0x0e, XY = 0x10, ENDEL = 0x11,
  TEXTTYPE = 0x16, STRING = 0x19
};

}  // namespace

void write_gds(const std::string& path, const std::vector<Cell>& cells, const Tech& tech, Logger& log) {
  Stream s;
  const std::vector<int> date{2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0};
  s.i16(HEADER, {600});
  s.i16(BGNLIB, date);
  s.ascii(LIBNAME, "OTADIA");
  s.real8(UNITS, {1e-3, 1e-9});
  for (const Cell& c : cells) {
    s.i16(BGNSTR, date);
    s.ascii(STRNAME, c.name);
    for (const Rect& r : c.rects) {
      auto [layer, dt] = tech.layer(r.layer);
      s.none(BOUNDARY);
      s.i16(LAYER, {layer});
      s.i16(DATATYPE, {dt});
      s.i32(XY, {r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
      s.none(ENDEL);
    }
    for (const Label& t : c.labels) {
      auto [layer, dt] = tech.layer(t.layer);
      s.none(TEXT);
      s.i16(LAYER, {layer});
      s.i16(TEXTTYPE, {dt});
      s.i32(XY, {t.x, t.y});
      s.ascii(STRING, t.text);
      s.none(ENDEL);
    }
    s.none(ENDSTR);
  }
  s.none(ENDLIB);

  const std::string tmp = path + ".part";
  {
    std::ofstream out(tmp, std::ios::binary | std::ios::trunc);
    if (!out) log.error("GDS", 1, tmp + ": cannot open for writing");
    out.write(s.bytes().data(), static_cast<std::streamsize>(s.bytes().size()));
    out.close();
    if (!out) {
      std::remove(tmp.c_str());
      log.error("GDS", 2, tmp + ": write failed");
    }
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) {
    std::remove(tmp.c_str());
    log.error("GDS", 3, path + ": cannot move the finished file into place");
  }
}

std::string to_text(const Cell& cell, const Tech& tech) {
  std::ostringstream o;
  o << "cell " << cell.name << "\n";
  for (const Rect& r : cell.rects) {
    auto [l, d] = tech.layer(r.layer);
    o << "R " << l << " " << d << " " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1 << "\n";
  }
  for (const Label& t : cell.labels) {
    auto [l, d] = tech.layer(t.layer);
    o << "T " << l << " " << d << " " << t.x << " " << t.y << " " << t.text << "\n";
  }
  return o.str();
}

}  // namespace otadia
