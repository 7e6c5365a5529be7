#pragma once
#include <map>
#include <string>

#include "otadia/log.hpp"

namespace otadia {
// "key=value;key=value" (or whitespace-separated) into a map; PRM errors for
// entries without '=' and for repeated keys.
std::map<std::string, std::string> parse_params(const std::string& text, Logger& log);
}  // namespace otadia
