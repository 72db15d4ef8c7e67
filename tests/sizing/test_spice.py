"""Reading ngspice's replies, the buffer's parameters and the corner header (no ngspice)."""
from pathlib import Path

import pytest

from spice import (Corner, Knob, SpiceError, UnparsedLine, control_lines, fill, header,
                   parametrise, parse_reply)

ROOT = Path(__file__).resolve().parents[2]
EXPECTED = ("pm_deg", "gm_db", "margin_list")

GOOD = [
    "ngspice 12 -> op",
    "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Note: True gmin stepping completed",
    " Reference value :  0.00000e+00",
    "No. of Data Rows : 1",
    "sz_ugf              =  7.944676e+06",
    'ngspice 13 -> echo "@m pm_deg $&sz_pm"',
    "@m pm_deg 71.4696",
    "@m gm_db 22.5928",
    "@m margin_list 0.1 0.25 3e-2",
    "",
]


def test_a_good_reply():
    result = parse_reply("tt", GOOD, EXPECTED)
    assert not result.failed
    assert result.figures == {"pm_deg": 71.4696, "gm_db": 22.5928, "margin_list": [0.1, 0.25, 0.03]}


def test_an_unexpected_line_stops():
    with pytest.raises(UnparsedLine, match="Error: no such device"):
        parse_reply("tt", GOOD + ["Error: no such device or model name m.xbuf.xpb"], EXPECTED)
    with pytest.raises(UnparsedLine, match="some words"):
        parse_reply("tt", ["some words"] + GOOD, EXPECTED)


@pytest.mark.parametrize("line, message", [
    ("@m gm_db nan", "not a number"),
    ("@m gm_db NaN", "not a number"),
    ("@m gm_db", "does not expect"),
    ("@m gm_db 1.2.3", "not a number"),
    ("@m gm_db 22,5", "not a number"),
])
def test_a_garbled_figure_stops(line, message):
    lines = [x for x in GOOD if not x.startswith("@m gm_db")] + [line]
    with pytest.raises(SpiceError, match=message):
        parse_reply("tt", lines, EXPECTED)


def test_a_missing_or_extra_or_repeated_figure_stops():
    with pytest.raises(SpiceError, match=r"missing \['gm_db'\]"):
        parse_reply("tt", [x for x in GOOD if not x.startswith("@m gm_db")], EXPECTED)
    with pytest.raises(SpiceError, match=r"not expected \['ugf'\]"):
        parse_reply("tt", GOOD + ["@m ugf 7.9"], EXPECTED)
    with pytest.raises(SpiceError, match="printed twice"):
        parse_reply("tt", GOOD + ["@m gm_db 3"], EXPECTED)


def test_a_measure_that_did_not_fire_fails_the_sizing():
    lines = [x for x in GOOD if not x.startswith("@m pm_deg")] + [
        "Error: measure  sz_ugf  when(WHEN) : out of interval", "@m pm_deg 1e+30"]
    result = parse_reply("tt", lines, EXPECTED)
    assert result.failed == "measures did not fire: pm_deg" and result.figures == {}


def test_no_convergence_fails_the_sizing_and_its_errors_pass():
    lines = ["ngspice 12 -> op", "Warning: source stepping failed", "doAnalyses: iteration limit reached",
             "op simulation(s) aborted", "Error: no such vector v(vbn)"]
    result = parse_reply("tt", lines, EXPECTED)
    assert result.failed == "Warning: source stepping failed" and result.figures == {}


BLOCK = ROOT / "blocks/opabias_buf.sp"
KNOBS = (
    Knob("nt", ("XNT",), "m", 2, 24, 1, ""),
    Knob("wnc", ("XNC1", "XNC2"), "w", 0.5, 10, 0.01, ""),
    Knob("cc", ("XCC",), "side", 10, 60, 0.1, ""),
    Knob("lrd", ("XRDMP",), "l", 2, 40, 0.1, ""),
)


def test_parametrise_the_block():
    text, values = parametrise(BLOCK.read_text(), KNOBS)
    lines = {line.split()[0]: line for line in text.split("\n") if line[:1] == "X"}
    assert ".param sz_nt=" in text
    assert " m={sz_nt} mult={sz_nt} " in lines["XNT"]
    for device in ("XNC1", "XNC2"):
        assert " w={sz_wnc} " in lines[device]
        assert " ad={sz_wnc*0.29} as={sz_wnc*0.29} pd={2*(sz_wnc+0.29)} ps={2*(sz_wnc+0.29)}" in lines[device]
    assert lines["XCC"].endswith("w={sz_cc} l={sz_cc}")
    assert lines["XRDMP"].endswith("w=0.69 l={sz_lrd}")
    # the block's own sizes are the parameters' values, and its untouched lines stay
    assert set(values) == {"nt", "wnc", "cc", "lrd"}
    assert "XN1 X1 INN TAIL VSS" in text


def test_block_junctions_follow_the_rule_the_transform_writes():
    # ad = w x 0.29 and pd = 2 (w + 0.29) for every MOS of the block, so the transform
    # keeps the block's own junctions at its own widths
    for line in BLOCK.read_text().split("\n"):
        if line.startswith("X") and "fet" in line:
            words = dict(word.split("=") for word in line.split() if "=" in word)
            w = float(words["w"])
            assert float(words["ad"]) == pytest.approx(w * 0.29), line
            assert float(words["pd"]) == pytest.approx(2 * (w + 0.29)), line


@pytest.mark.parametrize("knob, message", [
    (Knob("x", ("XNONE",), "m", 1, 9, 1, ""), "found 0 times"),
    (Knob("x", ("XNT",), "m", 20, 30, 1, ""), "outside its bounds"),
    (Knob("x", ("XRDMP",), "side", 1, 90, 0.1, ""), "not a square"),
    (Knob("x", ("XNT", "XN6"), "m", 1, 90, 1, ""), "another device"),
])
def test_parametrise_refuses(knob, message):
    with pytest.raises(SpiceError, match=message):
        parametrise(BLOCK.read_text(), (knob,))


def test_snap():
    assert Knob("n", ("X",), "m", 2, 24, 1, "").snap(7.6) == 8
    assert Knob("w", ("X",), "w", 0.5, 10, 0.01, "").snap(3.14159) == 3.14
    assert Knob("w", ("X",), "w", 0.5, 10, 0.01, "").snap(11) == 10


def test_header_of_a_corner():
    template = (ROOT / "sizing/corner.sp").read_text()
    text = header(template, Corner("ss_1.62_-40_high", "ss", 1.62, -40, "high"), "/kit")
    assert ".include /kit/continuous/parameters_fet_ss.spice" in text
    assert ".include /kit/continuous/parameters_res_high.spice" in text
    assert ".include /kit/rescap/res_high__cap_high__lin.spice" in text
    assert ".temp -40" in text and ".param vdd=1.62" in text
    typical = header(template, Corner("t", "tt", 1.8, 27, "typical"), "/kit")
    assert "parameters_cap_nom.spice" in typical and "res_typical__cap_typical.spice" in typical
    with pytest.raises(SpiceError, match="not filled"):
        fill("x @KIT@ @OTHER@", {"KIT": "k"})


def test_measure_control_lines():
    lines = control_lines((ROOT / "sizing/measure.sp").read_text())
    assert lines[0] == "destroy all" and lines[-1] == 'echo "@done"'
    assert not any(line.lstrip().startswith("*") for line in lines)
    with pytest.raises(SpiceError, match=".control"):
        control_lines("* nothing\nop\n")
