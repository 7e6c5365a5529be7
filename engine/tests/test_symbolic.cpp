// The symbolic format: every malformed case in tests/cases/ gives its expected
// "file:line: message"; the good cases parse and place.
#include <algorithm>
#include <filesystem>

#include "check.hpp"
#include "kit.hpp"
#include "otadia/symbolic.hpp"

using namespace otadia;

int main() {
  Logger log;
  Tech tech = kit_tech(log);
  RowTemplate tpl = RowTemplate::load(repo_path("template/row.tmpl"), log);

  std::vector<std::filesystem::path> files;
  for (const auto& e : std::filesystem::directory_iterator(repo_path("tests/cases")))
    if (e.path().extension() == ".sym") files.push_back(e.path());
  std::sort(files.begin(), files.end());
  int bad_cases = 0;
  for (const auto& p : files) {
    std::string path = p.string();
    std::filesystem::path expect_path = p;
    expect_path.replace_extension(".expect");
    bool bad = p.filename().string().rfind("sym_bad_", 0) == 0;
    std::string got = check::error_of([&] { load_symbolic(path, tech, log); });
    if (!bad) {
      CHECK_MSG(got.empty(), path + ": " + got);
      continue;
    }
    ++bad_cases;
    std::string expect = check::slurp(expect_path.string());
    while (!expect.empty() && expect.back() == '\n') expect.pop_back();
    auto sp = expect.find(' ');
    CHECK_MSG(sp != std::string::npos, expect_path.string() + ": malformed expectation");
    if (sp == std::string::npos) continue;
    std::string want = "[ERROR " + expect.substr(0, sp) + "] " + path + expect.substr(sp + 1);
    CHECK_EQ(got, want);
  }
  CHECK(bad_cases >= 15);

  // Placement: shared diffusion makes the inverter narrower than with breaks.
  SymCell inv = load_symbolic(repo_path("tests/cases/sym_good_inv.sym"), tech, log);
  SymCell brk = load_symbolic(repo_path("tests/cases/sym_good_break.sym"), tech, log);
  Placement pi = place(inv, tpl, tech, log), pb = place(brk, tpl, tech, log);
  CHECK(pi.prow.size() == 2 && pi.nrow.size() == 2);
  CHECK(pi.prow[1].shares_left && pi.nrow[1].shares_left);
  CHECK(!pb.prow[2].shares_left);
  CHECK(pi.width_sites < pb.width_sites);
  CHECK(pi.width == pi.width_sites * tpl.site_width);
  // Shared diffusion: the gap between the facing gates is one contacted diffusion.
  const Coord contacted = 2 * tech.rule("Cnt.f") + tech.rule("Cnt.a");
  CHECK(pi.prow[1].gate_x0[0] - (pi.prow[0].gate_x0[0] + 130) == contacted);
  // A break keeps Act.b between the two Activ regions.
  CHECK(pb.prow[2].x0 - pb.prow[0].x1 >= tech.rule("Act.b"));
  // Every gate on the grid, inside its Activ.
  for (const Placement* pl : {&pi, &pb})
    for (const auto* row : {&pl->prow, &pl->nrow})
      for (const PlacedItem& it : *row)
        for (Coord g : it.gate_x0) CHECK(g % tech.grid() == 0 && g > it.x0 && g < it.x1);
  // nf=2 ends on its left net (Y), so M2 (left Y) shares it.
  Placement pf = place(load_symbolic(repo_path("tests/cases/sym_good_fingers.sym"), tech, log), tpl, tech, log);
  CHECK(pf.nrow.size() == 2 && pf.nrow[1].shares_left);
  // Taps keep Act.b between each other.
  Placement pt = place(load_symbolic(repo_path("tests/cases/sym_good_taps.sym"), tech, log), tpl, tech, log);
  CHECK(pt.prow.size() == 2 && pt.prow[1].x0 - pt.prow[0].x1 >= tech.rule("Act.b"));
  return check::finish("test_symbolic");
}
