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

  // Placement on the slot grid: shared diffusion makes the inverter narrower
  // than the same devices with breaks.
  SymCell inv = load_symbolic(repo_path("tests/cases/sym_good_inv.sym"), tech, log);
  SymCell brk = load_symbolic(repo_path("tests/cases/sym_good_break.sym"), tech, log);
  Placement pi = place(inv, tpl, tech, log), pb = place(brk, tpl, tech, log);
  CHECK(pi.prow.size() == 2 && pi.nrow.size() == 2);
  CHECK(pi.prow[1].shares_left && pi.nrow[1].shares_left);
  CHECK(pi.prow[1].col_slots.front() == pi.prow[0].col_slots.back());
  CHECK(!pb.prow[1].shares_left && !pb.nrow[1].shares_left);
  // A break starts the next Activ two slots on: 2 x 0.48 - 0.30 >= Act.b.
  CHECK(pb.prow[1].col_slots.front() == pb.prow[0].col_slots.back() + 2);
  CHECK(2 * tpl.site_width - (tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")) >= tech.rule("Act.b"));
  CHECK(pi.width_sites < pb.width_sites);
  CHECK(pi.width_sites == 6 && pi.width == 6 * tpl.site_width);
  // Columns and gates alternate; slot 0 and the last slot stay empty.
  for (const Placement* pl : {&pi, &pb})
    for (const auto* row : {&pl->prow, &pl->nrow})
      for (const PlacedItem& it : *row) {
        CHECK(it.col_slots.front() >= 1 && it.col_slots.back() < pl->width_sites);
        for (std::size_t g = 0; g < it.gate_slots.size(); ++g)
          CHECK(it.gate_slots[g] == it.col_slots[g] + 1 && it.col_slots[g + 1] == it.gate_slots[g] + 1);
      }
  // nf=2 ends on its left net (Y), so M2 (left Y) shares it.
  Placement pf = place(load_symbolic(repo_path("tests/cases/sym_good_fingers.sym"), tech, log), tpl, tech, log);
  CHECK(pf.nrow.size() == 2 && pf.nrow[1].shares_left && pf.nrow[1].col_slots.front() == 5);
  // Nodes: a series stack's gates on neighbouring slots, no column between
  // them (the outer two columns only), so the stack is two slots narrower per
  // node than with contacted internal diffusions.
  {
    Placement pn = place(load_symbolic(repo_path("tests/cases/sym_good_node.sym"), tech, log), tpl, tech, log);
    for (const auto* row : {&pn.nrow, &pn.prow}) {
      CHECK(row->size() == 3);
      if (row->size() != 3) continue;
      const PlacedItem &a = (*row)[0], &b = (*row)[1], &c = (*row)[2];
      CHECK(a.col_slots.size() == 1 && b.col_slots.empty() && c.col_slots.size() == 1);
      CHECK(a.node_right && b.node_left && b.node_right && c.node_left && !a.node_left && !c.node_right);
      CHECK(b.gate_slots[0] == a.gate_slots[0] + 1 && c.gate_slots[0] == b.gate_slots[0] + 1);
      CHECK(c.col_slots[0] == c.gate_slots[0] + 1 && a.col_slots[0] == a.gate_slots[0] - 1);
    }
    CHECK(pn.width_sites == 6);
  }
  // Taps keep two slots between each other.
  Placement pt = place(load_symbolic(repo_path("tests/cases/sym_good_taps.sym"), tech, log), tpl, tech, log);
  CHECK(pt.prow.size() == 2 && pt.prow[1].col_slots[0] - pt.prow[0].col_slots[0] == 2);
  // A tight device: its two columns one slot apart, its gate between them;
  // its contacts move tight_shift() outwards, so a longer gate beside it is an
  // error, as are a tight device with two fingers or a long gate.
  {
    const std::string head = "cell T\npin A input\npin Y output\npin VPHIB ground\npin VSS ground\nnet X\n";
    Placement tp = place(parse_symbolic(head + "ndiode D X VPHIB flip l=0.54u\nnmos M A X Y tight\n", "t.sym", tech, log), tpl, tech, log);
    CHECK(tp.nrow.size() == 2 && tp.nrow[1].item->tight && tp.nrow[1].shares_left);
    CHECK(tp.nrow[1].col_slots.size() == 2 && tp.nrow[1].col_slots[1] == tp.nrow[1].col_slots[0] + 1);
    CHECK(tp.nrow[1].gate_slots.size() == 1 && tp.nrow[1].gate_slots[0] == tp.nrow[1].col_slots[0]);
    CHECK(tight_shift(tpl, tech) == 15);
    CHECK_EQ(check::error_of([&] { place(parse_symbolic(head + "ndiode D X VPHIB flip l=0.58u\nnmos M A X Y tight\n", "t.sym", tech, log), tpl, tech, log); }),
             std::string("[ERROR PLC-0004] t.sym:7: device 'D': l = 0.58u beside the tight device 'M' (at most 0.55u)"));
    CHECK_EQ(check::error_of([&] { parse_symbolic(head + "ndiode D X VPHIB\nnmos M A X Y tight nf=2\n", "t.sym", tech, log); }),
             std::string("[ERROR SYM-0056] t.sym:8: device 'M': 'tight' places one finger (nf = 1)"));
    CHECK_EQ(check::error_of([&] { place(parse_symbolic(head + "ndiode D X VPHIB\nnmos M A X Y tight l=0.2u\n", "t.sym", tech, log), tpl, tech, log); }),
             std::string("[ERROR PLC-0003] t.sym:8: device 'M': a tight device has l = 0.13u"));
  }
  // A gate longer than one site allows is a placement error with file:line.
  std::string e = check::error_of([&] {
    place(parse_symbolic("cell L\npin A input\npin Y output\npin VSS ground\nnmos M1 A Y VSS l=0.8u\n", "long.sym", tech, log), tpl, tech, log);
  });
  CHECK_EQ(e, std::string("[ERROR PLC-0001] long.sym:5: device 'M1': l = 0.8u is longer than one site allows (0.58u)"));
  return check::finish("test_symbolic");
}
