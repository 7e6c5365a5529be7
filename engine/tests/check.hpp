// A minimal assertion kit for the CTest executables: each failed CHECK prints
// file:line and the expression, and main() returns the failure count.
#pragma once
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>

#include "otadia/log.hpp"

namespace check {
inline int failures = 0;
inline int passes = 0;

inline void report(bool ok, const char* expr, const char* file, int line, const std::string& detail = "") {
  if (ok) {
    ++passes;
    return;
  }
  ++failures;
  std::cerr << file << ":" << line << ": CHECK failed: " << expr << (detail.empty() ? "" : " -- " + detail) << "\n";
}

// Runs fn, which must throw otadia::Error; returns its message ("" if none).
inline std::string error_of(const std::function<void()>& fn) {
  try {
    fn();
  } catch (const otadia::Error& e) {
    return e.what();
  }
  return "";
}

inline std::string slurp(const std::string& path) {
  std::ifstream in(path);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

inline int finish(const char* name) {
  std::cout << name << ": " << passes << " checks passed, " << failures << " failed\n";
  return failures == 0 && passes > 0 ? 0 : 1;
}
}  // namespace check

#define CHECK(cond) ::check::report(static_cast<bool>(cond), #cond, __FILE__, __LINE__)
#define CHECK_MSG(cond, msg) ::check::report(static_cast<bool>(cond), #cond, __FILE__, __LINE__, (msg))
#define CHECK_EQ(a, b) \
  ::check::report((a) == (b), #a " == " #b, __FILE__, __LINE__, std::string("got '") + (a) + "' want '" + (b) + "'")
