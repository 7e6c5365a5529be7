#include "otadia/params.hpp"

namespace otadia {

std::map<std::string, std::string> parse_params(const std::string& text, Logger& log) {
  std::map<std::string, std::string> out;
  std::string item;
  auto flush = [&]() {
    if (item.empty()) return;
    auto eq = item.find('=');
    if (eq == std::string::npos || eq == 0)
      log.error("PRM", 30, "parameter '" + item + "' is not key=value");
    std::string key = item.substr(0, eq);
    if (!out.emplace(key, item.substr(eq + 1)).second)
      log.error("PRM", 31, "parameter '" + key + "' is given twice");
    item.clear();
  };
  for (char c : text) {
    if (c == ';' || c == '\n' || c == ' ' || c == '\t')
      flush();
    else
      item += c;
  }
  flush();
  return out;
}

}  // namespace otadia
