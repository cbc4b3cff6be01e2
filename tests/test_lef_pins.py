# ----------------------------------------------------------------------------
# test_lef_pins.py  pin access and pin tables of LEF abstracts
# ----------------------------------------------------------------------------
import pytest

import lef_pins
from lef_pins import LefError, access, parse, table

LEF = """VERSION 5.7 ;
MACRO cell
  CLASS BLOCK ;
  FOREIGN cell ;
  ORIGIN 1.000 2.000 ;
  SIZE 10.000 BY 8.000 ;
  PIN a
    PORT
      LAYER Metal3 ;
        RECT 1.000 1.000 3.000 1.400 ;
    END
  END a
  PIN b
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.000 2.000 -0.600 ;
    END
  END b
  OBS
      LAYER Metal2 ;
        RECT 0.000 -1.000 {cover} -0.600 ;
      LAYER Metal1 ;
        RECT 4.000 4.000 5.000 5.000 ;
  END
END cell
END LIBRARY
"""

DESCRIPTION = """# pin  direction  function
b   input    bias line
a   output   result
"""


def macro(cover=1.800):
    return parse(LEF.replace("{cover}", f"{cover:.3f}"))


def write(tmp_path, text, name="cell.lef"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ---- reading and the table -------------------------------------------------------
def test_known_lef_gives_known_table():
    cell = macro(cover=1.600)
    assert cell["size"] == (10.0, 8.0) and cell["origin"] == (1.0, 2.0)
    assert cell["class"] == "BLOCK"
    reached = {name: access(cell, name) for name in cell["pins"]}
    assert reached == {"a": "Metal4", "b": "Metal2"}
    text = table(cell, lef_pins.describe(DESCRIPTION), reached)
    assert text.splitlines() == [
        "Size: 10.00 x 8.00 um, 80 um2.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Pin",
        "     - Direction",
        "     - Layer",
        "     - Rectangle (um)",
        "     - Function",
        "   * - b",
        "     - input",
        "     - Metal1, from Metal2",
        "     - x 1.00 to 3.00, y 1.00 to 1.40",
        "     - bias line",
        "   * - a",
        "     - output",
        "     - Metal3, from Metal4",
        "     - x 2.00 to 4.00, y 3.00 to 3.40",
        "     - result",
    ]


def test_table_follows_the_description_order(tmp_path):
    lef = write(tmp_path, LEF.replace("{cover}", "1.600"))
    pins = write(tmp_path, "a output result\nb input bias line\n", "cell.pins")
    assert lef_pins.main([lef, "--describe", pins]) == 0


# ---- access --------------------------------------------------------------------------
@pytest.mark.parametrize("cover, reached", [(1.600, "Metal2"), (1.700, "Metal2"), (1.720, None), (1.800, None)])
def test_cover_above_leaves_a_landing_or_not(cover, reached):
    # 2.0 - cover is the clear length of pin b beside the Metal2 cover
    assert access(macro(cover), "b") == reached


def test_landing_slides_past_a_blocker_on_either_side():
    pin = (0.0, 0.0, 1.0, 0.3)
    assert lef_pins.landing(pin, [(0.0, 0.0, 0.3, 0.3)], 0.29) == (0.3, 0.0)
    assert lef_pins.landing(pin, [(0.5, 0.0, 0.8, 0.3)], 0.29) == (0.0, 0.0)
    assert lef_pins.landing(pin, [(0.2, 0.0, 0.8, 0.3)], 0.29) is None
    assert lef_pins.landing((0.0, 0.0, 0.28, 1.0), [], 0.29) is None


def test_another_pin_above_blocks_like_an_obstruction():
    text = LEF.replace("{cover}", "1.600").replace(
        "  END b\n",
        "  END b\n  PIN c\n    PORT\n      LAYER Metal4 ;\n        RECT 0.900 0.900 3.100 1.500 ;\n    END\n  END c\n")
    cell = parse(text)
    assert access(cell, "a") is None
    assert access(cell, "c") == "Metal5"


def test_blocked_pin_fails_the_command(tmp_path, capsys):
    lef = write(tmp_path, LEF.replace("{cover}", "1.800"))
    assert lef_pins.main([lef]) == 1
    assert "pins: b" in capsys.readouterr().err
    lef = write(tmp_path, LEF.replace("{cover}", "1.600"))
    assert lef_pins.main([lef]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["cell a Metal3 1.000 1.000 3.000 1.400 from Metal4",
                     "cell b Metal1 0.000 -1.000 2.000 -0.600 from Metal2"]


# ---- footprint -------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    ("SIZE 10.000 BY 8.000", "SIZE 4.000 BY 8.000"),
    ("SIZE 10.000 BY 8.000", "SIZE 10.000 BY 6.000"),
    ("ORIGIN 1.000 2.000", "ORIGIN -1.000 -2.000"),
    ("ORIGIN 1.000 2.000", "ORIGIN 1.000 0.500"),
])
def test_shape_past_the_footprint_fails(tmp_path, change):
    text = LEF.replace("{cover}", "1.600")
    assert lef_pins.main([write(tmp_path, text)]) == 0
    assert lef_pins.main([write(tmp_path, text.replace(*change))]) == 1


def test_footprint_edges_are_inclusive():
    text = LEF.replace("{cover}", "1.600").replace("SIZE 10.000 BY 8.000", "SIZE 6.000 BY 7.000")
    cell = parse(text)
    assert cell["size"] == (6.0, 7.0)
    with pytest.raises(LefError):
        parse(text.replace("SIZE 6.000 BY 7.000", "SIZE 5.990 BY 7.000"))


# ---- bad input -----------------------------------------------------------------------
@pytest.mark.parametrize("damage", [
    lambda text: text.replace("END cell", ""),
    lambda text: text.replace("RECT 1.000 1.000 3.000 1.400", "RECT 1.000 1.000 3.000"),
    lambda text: text.replace("RECT 1.000 1.000 3.000 1.400", "RECT 1.000 1.000 x 1.400"),
    lambda text: text.replace("  SIZE 10.000 BY 8.000 ;\n", ""),
    lambda text: text.replace("LAYER Metal3", "LAYER GatPoly"),
    lambda text: text.replace("MACRO cell", "MACRO cell\nMACRO other"),
    lambda text: text[: len(text) // 2],
    lambda text: "",
])
def test_garbled_lef_fails(tmp_path, damage):
    lef = write(tmp_path, damage(LEF.replace("{cover}", "1.600")))
    assert lef_pins.main([lef]) == 1


def test_missing_files_fail(tmp_path):
    assert lef_pins.main([str(tmp_path / "none.lef")]) == 1
    lef = write(tmp_path, LEF.replace("{cover}", "1.600"))
    assert lef_pins.main([lef, "--describe", str(tmp_path / "none.pins")]) == 1


@pytest.mark.parametrize("description", [
    "a output result\n",
    "a output result\nb input bias line\nc input spare\n",
    "a output result\nb input\n",
    "a output result\na output again\nb input bias line\n",
    "# nothing\n",
])
def test_description_must_match_the_pins(tmp_path, description):
    lef = write(tmp_path, LEF.replace("{cover}", "1.600"))
    pins = write(tmp_path, description, "cell.pins")
    assert lef_pins.main([lef, "--describe", pins]) == 1
    with pytest.raises(LefError):
        table(parse(LEF.replace("{cover}", "1.600")), lef_pins.describe(description), {"a": "Metal4", "b": "Metal2"})
