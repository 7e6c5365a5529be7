#include "otadia/tech.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

namespace otadia {

std::string read_file(const std::string& path, Logger& log, const std::string& module, int id) {
  std::ifstream in(path, std::ios::binary);
  if (!in) log.error(module, id, path + ": cannot open file");
  std::ostringstream s;
  s << in.rdbuf();
  if (in.bad()) log.error(module, id, path + ": read error");
  return s.str();
}

std::string Tech::default_kit_dir(Logger& log) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) log.error("TEC", 1, "PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2");
  return std::string(root) + "/ihp-sg13g2";
}

Tech Tech::load(const std::string& kit_dir, Logger& log) {
  const std::string json = kit_dir + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
  const std::string lyp = kit_dir + "/libs.tech/klayout/tech/sg13g2.lyp";
  std::string json_text = read_file(json, log, "TEC", 2);  // rules first: their error comes first
  std::string lyp_text = read_file(lyp, log, "TEC", 3);
  return from_text(json_text, json, lyp_text, lyp, log);
}

Tech Tech::from_text(const std::string& json_text, const std::string& json_name,
                     const std::string& lyp_text, const std::string& lyp_name, Logger& log) {
  Tech t;
  t.log_ = &log;
  // The deck's JSON is one flat object of "name": number (some "No value").
  static const std::regex entry(R"re("([A-Za-z0-9_.]+)"\s*:\s*(-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?)\s*[,}\n])re");
  for (std::sregex_iterator it(json_text.begin(), json_text.end(), entry), end; it != end; ++it)
    t.rules_um_[(*it)[1]] = std::stod((*it)[2]);
  if (json_text.find("\"drc_rules\"") == std::string::npos || t.rules_um_.empty())
    log.error("TEC", 4, json_name + ": no \"drc_rules\" with numeric values found");
  if (!t.rules_um_.count("grid")) log.error("TEC", 5, json_name + ": rule 'grid' is missing");

  static const std::regex layer(R"re(<name>\s*([A-Za-z0-9_]+\.[A-Za-z0-9_]+)\s*</name>\s*<source>\s*([0-9]+)/([0-9]+)[^<]*</source>)re");
  for (std::sregex_iterator it(lyp_text.begin(), lyp_text.end(), layer), end; it != end; ++it)
    t.layers_[(*it)[1]] = {std::stoi((*it)[2]), std::stoi((*it)[3])};
  if (t.layers_.empty()) log.error("TEC", 6, lyp_name + ": no <name>Layer.purpose</name><source>L/D</source> entries found");
  for (const char* needed : {"Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.text",
                             "Via1.drawing", "Metal2.drawing", "Metal2.text", "NWell.drawing", "pSD.drawing",
                             "prBoundary.boundary", "Metal1.pin", "Metal2.pin"})
    if (!t.layers_.count(needed)) log.error("TEC", 7, lyp_name + ": layer '" + needed + "' is missing");
  return t;
}

static std::string json_key(const std::string& name) {
  // The JSON keeps Metal2..Metal5 rules once, as "Mn_*" (and the Via1
  // endcap by Metal2 as "Vn_c1"); the rule manual calls them M2.*.
  if (name == "M2.c1") return "Vn_c1";
  if (name.rfind("M2.", 0) == 0) return "Mn_" + name.substr(3);
  std::string k = name;
  for (char& c : k)
    if (c == '.') c = '_';
  return k;
}

Coord Tech::rule(const std::string& name) const {
  auto it = rules_um_.find(json_key(name));
  if (it == rules_um_.end()) log_->error("TEC", 8, "rule '" + name + "' is not in the kit's DRC JSON");
  return static_cast<Coord>(std::llround(it->second * 1000.0));
}

double Tech::area(const std::string& name) const {
  auto it = rules_um_.find(json_key(name));
  if (it == rules_um_.end()) log_->error("TEC", 9, "rule '" + name + "' is not in the kit's DRC JSON");
  return it->second * 1e6;
}

std::pair<int, int> Tech::layer(const std::string& name) const {
  auto it = layers_.find(name);
  if (it == layers_.end()) log_->error("TEC", 10, "layer '" + name + "' is not in the kit's layer properties");
  return it->second;
}

}  // namespace otadia
