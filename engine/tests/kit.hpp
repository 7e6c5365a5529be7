// Shared set-up for the engine tests: the kit's Tech and the repo's paths.
#pragma once
#include <string>

#include "otadia/tech.hpp"

inline otadia::Tech kit_tech(otadia::Logger& log) { return otadia::Tech::load(otadia::Tech::default_kit_dir(log), log); }
inline std::string repo_path(const std::string& rel) { return std::string(OTADIA_REPO) + "/" + rel; }
