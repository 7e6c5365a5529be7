// The kit's rules and layers are read, not retyped; bad kit files are errors.
#include "check.hpp"
#include "kit.hpp"
#include "otadia/geom.hpp"

using namespace otadia;

int main() {
  Logger log;
  Tech t = kit_tech(log);
  CHECK(t.grid() == 5);
  CHECK(t.rule("Cnt.a") == 160);
  CHECK(t.rule("M2.a") == t.rule("Mn_a"));  // the JSON keeps Metal2 rules as Mn_*
  CHECK(t.rule("M2.c1") == 50);
  CHECK(t.layer("Metal1.text") == std::make_pair(8, 25));
  CHECK(t.layer("prBoundary.boundary") == std::make_pair(189, 4));

  std::string e = check::error_of([&] { t.rule("No.such"); });
  CHECK_EQ(e, std::string("[ERROR TEC-0008] rule 'No.such' is not in the kit's DRC JSON"));
  e = check::error_of([&] { Tech::load("/nonexistent/kit", log); });
  CHECK_EQ(e, std::string("[ERROR TEC-0002] /nonexistent/kit/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json: cannot open file"));
  e = check::error_of([&] { Tech::from_text("{\"other\": {}}", "x.json", "", "x.lyp", log); });
  CHECK_EQ(e, std::string("[ERROR TEC-0004] x.json: no \"drc_rules\" with numeric values found"));
  e = check::error_of([&] {
    Tech::from_text("{\"drc_rules\": {\"grid\": 0.005}}", "x.json", "<name>Activ.drawing</name><source>1/0@1</source>", "x.lyp", log);
  });
  CHECK_EQ(e, std::string("[ERROR TEC-0007] x.lyp: layer 'GatPoly.drawing' is missing"));

  // Lengths as the PCells take them.
  CHECK(parse_length("0.5u") == 500);
  CHECK(parse_length("500n") == 500);
  CHECK(parse_length("0.13") == 130);
  CHECK(parse_length("2um") == 2000);
  CHECK(check::error_of([&] { Logger l2; try { parse_length("abc"); } catch (const std::invalid_argument& x) { l2.error("T", 1, x.what()); } }) ==
        "[ERROR T-0001] 'abc' is not a length");
  bool threw = false;
  try {
    parse_length("0.5x");
  } catch (const std::invalid_argument&) {
    threw = true;
  }
  CHECK(threw);
  threw = false;
  try {
    parse_length("0.0001n");
  } catch (const std::invalid_argument&) {
    threw = true;
  }
  CHECK(threw);
  CHECK(format_um(130) == "0.13");
  CHECK(snap_up(-7, 5) == -5 && snap_down(-7, 5) == -10 && snap_up(7, 5) == 10);
  return check::finish("test_tech");
}
