// The row template is consistent with the kit's rules, and each broken copy in
// tests/cases/ is reported with its expected message.
#include <filesystem>

#include "check.hpp"
#include "kit.hpp"
#include "otadia/row_template.hpp"

using namespace otadia;

int main() {
  Logger log;
  Tech tech = kit_tech(log);
  RowTemplate t = RowTemplate::load(repo_path("template/row.tmpl"), log);
  std::vector<std::string> bad = check_template(t, tech);
  for (const std::string& b : bad) std::cerr << "template/row.tmpl: " << b << "\n";
  CHECK(bad.empty());
  CHECK(t.row_height == 4620 && t.site_width == 480 && t.tracks == 11);
  CHECK(t.tap_pitch() == 72 * 480);

  int cases = 0;
  for (const auto& entry : std::filesystem::directory_iterator(repo_path("tests/cases"))) {
    std::string path = entry.path().string();
    if (entry.path().extension() != ".tmpl") continue;
    ++cases;
    std::string expect = check::slurp(path.substr(0, path.size() - 5) + ".expect");
    while (!expect.empty() && expect.back() == '\n') expect.pop_back();
    auto at = expect.find("{file}");
    if (at != std::string::npos) expect.replace(at, 6, path);
    std::string got;
    try {
      RowTemplate broken = RowTemplate::load(path, log);
      for (const std::string& b : check_template(broken, tech)) got += b + "\n";
    } catch (const Error& e) {
      got = e.what();
    }
    CHECK_MSG(!expect.empty() && got.find(expect) != std::string::npos, path + ": want '" + expect + "', got '" + got + "'");
  }
  CHECK(cases >= 5);
  return check::finish("test_template");
}
