// Technology facts read at run time from the kit, never retyped:
//  - rule values from the DRC deck's JSON (libs.tech/klayout/tech/drc/rule_decks/
//    sg13g2_tech_default.json), named as in the rule manual ("Cnt.f");
//  - layer numbers from the kit's layer properties (libs.tech/klayout/tech/
//    sg13g2.lyp), named "Activ.drawing", "Metal1.text", ...
#pragma once
#include <map>
#include <string>
#include <utility>

#include "otadia/geom.hpp"
#include "otadia/log.hpp"

namespace otadia {

class Tech {
 public:
  // kit_dir is $PDK_ROOT/ihp-sg13g2. Missing or unreadable files are errors.
  static Tech load(const std::string& kit_dir, Logger& log);
  // Builds a Tech from already-read texts (unit tests use this).
  static Tech from_text(const std::string& json_text, const std::string& json_name,
                        const std::string& lyp_text, const std::string& lyp_name, Logger& log);
  // $PDK_ROOT/ihp-sg13g2; error when PDK_ROOT is unset.
  static std::string default_kit_dir(Logger& log);

  // Rule value in nm (µm² rules are returned in nm² by area()).
  Coord rule(const std::string& name) const;
  double area(const std::string& name) const;  // nm²
  std::pair<int, int> layer(const std::string& name) const;
  bool has_layer(const std::string& name) const { return layers_.count(name) != 0; }
  Coord grid() const { return rule("grid"); }
  const std::map<std::string, std::pair<int, int>>& layers() const { return layers_; }

 private:
  std::map<std::string, double> rules_um_;  // key as in JSON: "Cnt_f"
  std::map<std::string, std::pair<int, int>> layers_;
  Logger* log_ = nullptr;
};

std::string read_file(const std::string& path, Logger& log, const std::string& module, int id);

}  // namespace otadia
