"""The pipe to ngspice, on a tiny deck: one load, new sizes by alterparam and reset, and
a line that the script does not expect stopping the run. About a second of ngspice (a machine
without ngspice fails these tests: they are not skipped)."""
import pytest

from spice import Corner, CornerProcess, UnparsedLine

BENCH = """opabias sizing bench: a divider for the pipe's test
.param sz_r=1000
V1 in 0 1
R1 in out {sz_r}
R2 out 0 1k
.end
"""
MEASURE = """* the test's measure
.control
destroy all
op
let sz_v = v(out)
echo "@m v_out $&sz_v"
@EXTRA@
echo "@done"
.endc
"""
CORNER = Corner("tt_1.80_27_typical", "tt", 1.8, 27, "typical")


def process(folder, extra=""):
    return CornerProcess(CORNER, folder, BENCH, MEASURE.replace("@EXTRA@", extra or "* nothing"), ("v_out",))


def test_alterparam_and_reset_take_new_sizes(tmp_path):
    proc = process(tmp_path)
    try:
        assert proc.simulate({"sz_r": 1000}).figures == {"v_out": pytest.approx(0.5)}
        assert proc.simulate({"sz_r": 3000}).figures == {"v_out": pytest.approx(0.25)}
        assert proc.simulate({"sz_r": 1000}).figures == {"v_out": pytest.approx(0.5)}
    finally:
        proc.close()
    assert "alterparam sz_r=3000" in (tmp_path / "ngspice.log").read_text()


def test_an_unexpected_line_stops_the_run(tmp_path):
    proc = process(tmp_path, extra="print v(out)")
    with pytest.raises(UnparsedLine, match=r"v\(out\) = 5"):
        proc.simulate({"sz_r": 1000})
    assert proc.proc.poll() is not None  # the process is ended, not left waiting
    proc.close()


def test_an_unknown_parameter_stops_the_run(tmp_path):
    proc = process(tmp_path)
    with pytest.raises(UnparsedLine, match="parameter 'sz_missing' not found"):
        proc.simulate({"sz_missing": 1})
    proc.close()


def test_a_netlist_error_at_load_stops_before_ngspice_waits_for_an_answer(tmp_path):
    bad = BENCH.replace("R2 out 0 1k", "R2 out 0 {sz_nowhere}")
    with pytest.raises(UnparsedLine):
        CornerProcess(CORNER, tmp_path, bad, MEASURE.replace("@EXTRA@", "* nothing"), ("v_out",))
