// otadia: writes a primitive (and, later, a cell) to GDS with the engine's
// own GDSII writer.
//   otadia primitive KIND -o OUT.gds [key=value ...]
//   otadia lef -o OUT.lef [--template ROW.tmpl] CELL.sym...
//   otadia limits
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "otadia/cellgen.hpp"
#include "otadia/energy.hpp"
#include "otadia/gds.hpp"
#include "otadia/lef.hpp"
#include "otadia/params.hpp"
#include "otadia/primitives.hpp"
#include "otadia/tech.hpp"

namespace {

int usage() {
  std::cerr << "usage: otadia primitive (mos_stack|diode|tap) -o OUT.gds [key=value ...]\n"
               "       otadia cell CELL.sym -o OUT.gds [--template ROW.tmpl] [size=value ...]\n"
               "       otadia lef -o OUT.lef [--template ROW.tmpl] CELL.sym...\n"
               "       otadia limits\n"
               "       otadia eq3 CL VTP VTN VPHI_PP VPHIB_PP   (SI units: F, V)\n"
               "Kit rules are read from $PDK_ROOT/ihp-sg13g2 (or --kit DIR).\n";
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> args(argv + 1, argv + argc);
  otadia::Logger log(true);
  std::string kit, out, tmpl = "template/row.tmpl";
  std::vector<std::string> rest;
  for (std::size_t i = 0; i < args.size(); ++i) {
    if ((args[i] == "-o" || args[i] == "--kit" || args[i] == "--template") && i + 1 < args.size()) {
      (args[i] == "-o" ? out : args[i] == "--kit" ? kit : tmpl) = args[i + 1];
      ++i;
    } else if (args[i] == "-h" || args[i] == "--help") {
      usage();
      return 0;
    } else {
      rest.push_back(args[i]);
    }
  }
  if (rest.empty()) return usage();
  try {
    if (kit.empty()) kit = otadia::Tech::default_kit_dir(log);
    otadia::Tech tech = otadia::Tech::load(kit, log);
    if (rest[0] == "limits" && rest.size() == 1) {
      otadia::MosLimits lim = otadia::mos_limits(tech);
      std::cout << "w_min " << otadia::format_um(lim.w_min) << "u\nw_max " << otadia::format_um(lim.w_max)
                << "u\nl_min " << otadia::format_um(lim.l_min) << "u\nl_max " << otadia::format_um(lim.l_max)
                << "u\ndevices_max " << lim.devices_max << "\nfingers_max " << lim.fingers_max << "\ntap_min_length "
                << otadia::format_um(otadia::tap_min_length(tech)) << "u\n";
      return 0;
    }
    if (rest[0] == "eq3" && rest.size() == 6) {
      double v[5];
      for (int i = 0; i < 5; ++i) {
        char* end = nullptr;
        v[i] = std::strtod(rest[i + 1].c_str(), &end);
        if (end == rest[i + 1].c_str() || *end) log.error("CLI", 3, "eq3: '" + rest[i + 1] + "' is not a number");
      }
      otadia::Eq3Energy e = otadia::eq3_energy(v[0], v[1], v[2], v[3], v[4], log);
      std::printf("charge_mp %.6g\ndischarge_d1 %.6g\ndischarge_d2 %.6g\ntotal %.6g\n", e.charge_mp, e.discharge_d1,
                  e.discharge_d2, e.total);
      return 0;
    }
    if (rest[0] == "cell" && rest.size() >= 2 && !out.empty()) {
      std::string sizes;
      for (std::size_t i = 2; i < rest.size(); ++i) sizes += rest[i] + ";";
      otadia::RowTemplate tpl = otadia::RowTemplate::load(tmpl, log);
      otadia::SymCell sym = otadia::load_symbolic(rest[1], tech, log, otadia::parse_params(sizes, log));
      otadia::GeneratedCell g = otadia::generate_cell(sym, tpl, tech, log);
      if (!g.ok()) {
        // A net that cannot be routed: report it and write nothing.
        std::cerr << otadia::route_report(g);
        std::remove(out.c_str());
        if (std::getenv("OTADIA_KEEP_UNROUTED")) {  // a debugging aid, never the real output name
          otadia::write_gds(out + ".unrouted.gds", {g.cell}, tech, log);
          std::cerr << "partial layout for inspection: " << out << ".unrouted.gds\n";
        }
        return 1;
      }
      otadia::write_gds(out, {g.cell}, tech, log);
      log.info("CLI", 2, "wrote " + g.cell.name + " (" + std::to_string(g.width_sites) + " sites) to " + out);
      return 0;
    }
    if (rest[0] == "lef" && rest.size() >= 2 && !out.empty()) {
      // Every cell generated as the cell command does it (no size overrides);
      // one unroutable cell and nothing is written.
      otadia::RowTemplate tpl = otadia::RowTemplate::load(tmpl, log);
      std::vector<otadia::SymCell> syms;
      std::vector<otadia::GeneratedCell> cells;
      bool routed = true;
      for (std::size_t i = 1; i < rest.size(); ++i) {
        syms.push_back(otadia::load_symbolic(rest[i], tech, log));
        cells.push_back(otadia::generate_cell(syms.back(), tpl, tech, log));
        if (!cells.back().ok()) {
          std::cerr << otadia::route_report(cells.back());
          routed = false;
        }
      }
      if (!routed) {
        std::remove(out.c_str());
        return 1;
      }
      otadia::write_lef(out, cells, syms, tpl, log);
      log.info("CLI", 4, "wrote " + std::to_string(cells.size()) + " macros to " + out);
      return 0;
    }
    if (rest[0] != "primitive" || rest.size() < 2 || out.empty()) return usage();
    std::string params;
    for (std::size_t i = 2; i < rest.size(); ++i) params += rest[i] + ";";
    otadia::Cell cell = otadia::make_primitive(tech, rest[1], otadia::parse_params(params, log), log);
    otadia::write_gds(out, {cell}, tech, log);
    log.info("CLI", 1, "wrote " + cell.name + " to " + out);
    return 0;
  } catch (const otadia::Error& e) {
    std::cerr << e.what() << "\n";
    return 1;
  }
}
