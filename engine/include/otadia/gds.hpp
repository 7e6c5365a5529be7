// A small GDSII stream writer (1 nm database unit). The file is written to a
// temporary name and renamed into place, so a failed run never leaves a
// half-written GDS behind.
#pragma once
#include <string>
#include <vector>

#include "otadia/geom.hpp"
#include "otadia/log.hpp"
#include "otadia/tech.hpp"

namespace otadia {

void write_gds(const std::string& path, const std::vector<Cell>& cells, const Tech& tech, Logger& log);

// Text form of a cell with kit layer numbers, as the C ABI returns it:
//   cell NAME
//   R layer datatype x0 y0 x1 y1
//   T layer datatype x y text
std::string to_text(const Cell& cell, const Tech& tech);

}  // namespace otadia
