#include "otadia/log.hpp"

#include <cstdio>
#include <iostream>

namespace otadia {

std::string Message::str() const {
  const char* sev = severity == Severity::Error     ? "ERROR"
                    : severity == Severity::Warning ? "WARNING"
                                                    : "INFO";
  char id_text[16];
  std::snprintf(id_text, sizeof id_text, "%04d", id);
  return std::string("[") + sev + " " + module + "-" + id_text + "] " + text;
}

void Logger::add(Severity s, const std::string& module, int id, const std::string& text) {
  messages_.push_back({s, module, id, text});
  if (echo_) std::cerr << messages_.back().str() << "\n";
}

void Logger::info(const std::string& module, int id, const std::string& text) {
  add(Severity::Info, module, id, text);
}

void Logger::warn(const std::string& module, int id, const std::string& text) {
  add(Severity::Warning, module, id, text);
}

void Logger::error(const std::string& module, int id, const std::string& text) {
  bool was_echo = echo_;
  echo_ = false;  // the thrower's catcher prints it once
  add(Severity::Error, module, id, text);
  echo_ = was_echo;
  throw Error(messages_.back().str());
}

}  // namespace otadia
