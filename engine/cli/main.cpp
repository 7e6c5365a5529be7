// otadia: writes a primitive (and, later, a cell) to GDS with the engine's
// own GDSII writer.
//   otadia primitive KIND -o OUT.gds [key=value ...]
//   otadia limits
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "otadia/gds.hpp"
#include "otadia/params.hpp"
#include "otadia/primitives.hpp"
#include "otadia/tech.hpp"

namespace {

int usage() {
  std::cerr << "usage: otadia primitive (mos_stack|diode|tap) -o OUT.gds [key=value ...]\n"
               "       otadia limits\n"
               "Kit rules are read from $PDK_ROOT/ihp-sg13g2 (or --kit DIR).\n";
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> args(argv + 1, argv + argc);
  otadia::Logger log(true);
  std::string kit, out;
  std::vector<std::string> rest;
  for (std::size_t i = 0; i < args.size(); ++i) {
    if ((args[i] == "-o" || args[i] == "--kit") && i + 1 < args.size()) {
      (args[i] == "-o" ? out : kit) = args[i + 1];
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
