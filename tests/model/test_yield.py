"""The yield record's columns (model/yield.py): each column's mismatch against the current
into REXT from the trim bench's figures, the eight columns of a draw, and the record's
column table; known answers, and bad input failing with a clear error. The made-up inputs
are in tests/cases/model/ (run/ is a run folder in a signoff run's layout)."""
import importlib
import math
import os
import random
import re
import shutil
import statistics
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import opabias_model as om  # noqa: E402

ys = importlib.import_module("yield")  # model/yield.py ('yield' is a keyword)

CASES = os.path.join(ROOT, "tests", "cases", "model", "run")
CASE_PARAMS = os.path.join(CASES, "spec", "model", "tt", "model_params.txt")
SAR = om.read_sar_constants()


def sample(itrim=10.0, confirm=0.0, cols=(10.0,) * 8):
    """The figures column_errors reads, of one made-up trim sample."""
    s = {"itrim_ua": itrim, "confirm_pct": confirm}
    s.update(("icol%d_ua" % k, i) for k, i in enumerate(cols))
    return s


# ---- e_k from the trim bench's figures ---------------------------------------------------

def test_column_errors_against_rext_by_hand():
    # itrim 10 uA, the operating point 0 % off: column k at 10 x (1 + k / 1000) is k per mille
    e = ys.column_errors(sample(cols=[10.0 * (1 + k / 1000) for k in range(8)]))
    assert e == pytest.approx([k / 1000 for k in range(8)], abs=1e-12)


def test_column_errors_take_the_operating_point_of_the_columns():
    # confirm_pct +1 %: REXT at that operating point is 10.1 uA; a 10.1 uA column is exact,
    # a 10 uA one 1/101 low
    e = ys.column_errors(sample(confirm=1.0, cols=(10.1, 10.0) + (10.1,) * 6))
    assert e[0] == pytest.approx(0.0, abs=1e-12)
    assert e[1] == pytest.approx(10.0 / 10.1 - 1.0)


@pytest.mark.parametrize("fig, message", [
    ({"icol3_ua": 0.0}, "icol3_ua = 0 uA is not positive"),
    ({"icol7_ua": -9.9}, "icol7_ua = -9.9 uA is not positive"),
    ({"itrim_ua": -10.0}, "is not positive"),
    ({"confirm_pct": -100.0}, "itrim_ua x (1 + confirm_pct / 100) = 0 uA is not positive"),
])
def test_column_errors_bad_figures_fail(fig, message):
    s = sample()
    s.update(fig)
    with pytest.raises(ValueError, match=re.escape(message)):
        ys.column_errors(s)


def test_column_errors_missing_figure_fails():
    s = sample()
    del s["icol5_ua"]
    with pytest.raises(KeyError):
        ys.column_errors(s)


def test_column_sigma_by_hand():
    # one sample's columns all +1 %, the other's all -1 %: 16 values of +-0.01 about 0,
    # sample sigma 0.01 x sqrt(16 / 15)
    s = [sample(cols=(10.1,) * 8), sample(cols=(9.9,) * 8)]
    sigma, mean = ys.column_sigma(s)
    assert mean == pytest.approx(0.0, abs=1e-15)
    assert sigma == pytest.approx(0.01 * math.sqrt(16 / 15))


def test_column_sigma_leaves_the_mean_out():
    # every column 2 % low in both samples: a mean of -2 % and no sigma
    sigma, mean = ys.column_sigma([sample(cols=(9.8,) * 8)] * 2)
    assert mean == pytest.approx(-0.02)
    assert sigma == pytest.approx(0.0, abs=1e-15)


def test_column_sigma_names_the_bad_sample():
    bad = sample()
    bad["icol2_ua"] = -1.0
    with pytest.raises(ValueError, match=r"trim sample 2: icol2_ua = -1 uA is not positive"):
        ys.column_sigma([sample(), bad])


def test_column_sigma_needs_a_sample():
    with pytest.raises(ValueError, match="a sigma needs two or more"):
        ys.column_sigma([])


def test_case_samples_give_the_column_sigma_by_hand():
    # tests/cases/model/run: columns 9.90 .. 9.97 uA in every sample, itrim 9.99 .. 10.02 uA,
    # confirm_pct 0.001
    itrim = (9.99, 10.00, 10.01, 10.02)
    e = [(9.90 + 0.01 * k) / (i * 1.00001) - 1 for i in itrim for k in range(8)]
    sig = ys.sigmas(ys.read_samples(CASES, 4))
    assert sig["col_rel"][0] == pytest.approx(statistics.stdev(e), rel=1e-9)
    assert "32 values" in sig["col_rel"][1]
    assert "%+.4f %%" % (100 * statistics.fmean(e)) in sig["col_rel"][1]


def test_a_sample_without_its_columns_fails(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(CASES, run)
    log = run / "spec" / "trim" / "tt_sample_2" / "command.log"
    log.write_text("".join(l for l in log.read_text().splitlines(True)
                           if not l.startswith("icol3_ua")))
    with pytest.raises(SystemExit) as e:
        ys.main(["--run", str(run), "--samples", "4", "--draws", "5",
                 "--out", str(tmp_path / "r.md"), "--png", str(tmp_path / "h.png")])
    assert e.value.code == 1
    assert "tt_sample_2/command.log: missing figure icol3_ua" in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()


def test_a_sample_with_a_dead_column_fails(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(CASES, run)
    log = run / "spec" / "trim" / "tt_sample_3" / "command.log"
    log.write_text(re.sub(r"(?m)^icol6_ua = .*$", "icol6_ua = -0.00100", log.read_text()))
    with pytest.raises(SystemExit):
        ys.main(["--run", str(run), "--samples", "4", "--draws", "5",
                 "--out", str(tmp_path / "r.md"), "--png", str(tmp_path / "h.png")])
    assert "trim sample 3: icol6_ua = -0.001 uA is not positive" in capsys.readouterr().err


# ---- the eight columns of a draw ---------------------------------------------------------

def test_column_currents_by_hand():
    i = ys.column_currents(10.0, (0.01, -0.02, 0.0, 0.0, 0.0, 0.0, 0.0, 0.005))
    assert i == pytest.approx((10.1, 9.8, 10.0, 10.0, 10.0, 10.0, 10.0, 10.05))


@pytest.mark.parametrize("i_rext, e, message", [
    (10.0, (0.0,) * 7, "7 column errors, not 8"),
    (10.0, (0.0,) * 9, "9 column errors, not 8"),
    (0.0, (0.0,) * 8, "is not positive"),
    (float("nan"), (0.0,) * 8, "is not positive"),
])
def test_column_currents_bad_input_fails(i_rext, e, message):
    with pytest.raises(ValueError, match=message):
        ys.column_currents(i_rext, e)


def test_error_against_vref_over_rext():
    p = {"vref_v": 1.0, "rext_ohm": 1e5}
    assert ys.target_ua(p) == pytest.approx(10.0)
    assert ys.error_pct(10.1, ys.target_ua(p)) == pytest.approx(1.0)
    assert ys.error_pct(9.6, 10.0) == pytest.approx(-4.0)


def test_within_counts_the_bound_as_within():
    e = [-4.0, -2.5, -1.0, 0.0, 0.99, 1.0, 1.01, 3.9, 4.0, 4.01]
    assert [ys.within(e, lim) for lim in (1.0, 2.0, 4.0)] == [4, 5, 9]
    assert ys.within([], 1.0) == 0
    with pytest.raises(ValueError, match="must be zero or more"):
        ys.within(e, -1.0)


def _sig(col):
    sig = ys.sigmas(ys.read_samples(CASES, 4))
    sig["col_rel"] = (col, "test")
    return sig


def test_the_columns_come_last_in_each_draw():
    # REXT's draw is the same whatever the columns' sigma: they are drawn after it
    a = ys.make_draw(random.Random(7), _sig(0.0), 0.25)
    b = ys.make_draw(random.Random(7), _sig(0.02), 0.25)
    assert a["col_rel"] == (0.0,) * 8
    assert len(b["col_rel"]) == 8 and all(x != 0.0 for x in b["col_rel"])
    assert {k: v for k, v in a.items() if k != "col_rel"} == \
        {k: v for k, v in b.items() if k != "col_rel"}


def test_each_column_is_rext_times_its_own_error():
    p = om.read_params(CASE_PARAMS)
    rows = ys.run_corner(p, SAR, _sig(0.007), 1, 20)
    for r in rows:
        assert r["icol_ua"] == pytest.approx([r["i_ua"] * (1 + e) for e in r["draw"]["col_rel"]])
        assert r["col_err"] == pytest.approx([(i / 10.0 - 1) * 100 for i in r["icol_ua"]])


def test_without_column_mismatch_every_column_is_rext():
    p = om.read_params(CASE_PARAMS)
    for r in ys.run_corner(p, SAR, _sig(0.0), 1, 20):
        assert r["col_err"] == pytest.approx((r["err"],) * 8)


def test_column_draws_are_seeded_and_their_sigma_is_the_one_asked():
    p = om.read_params(CASE_PARAMS)
    a = ys.run_corner(p, SAR, _sig(0.007), 3, 300)
    b = ys.run_corner(p, SAR, _sig(0.007), 3, 300)
    assert [r["col_err"] for r in a] == [r["col_err"] for r in b]
    e = [x for r in a for x in r["draw"]["col_rel"]]
    # 2400 normal draws: their sample sigma within 5 % of 0.7 % (about 3.5 standard errors)
    assert statistics.stdev(e) == pytest.approx(0.007, rel=0.05)
    assert abs(statistics.fmean(e)) < 4 * 0.007 / math.sqrt(len(e))


# ---- the record --------------------------------------------------------------------------

def test_record_has_the_columns_table_and_names_the_run_by_commit_and_time(tmp_path):
    out, png = tmp_path / "record.md", tmp_path / "hist.png"
    ys.main(["--run", CASES, "--samples", "4", "--draws", "50",
             "--out", str(out), "--png", str(png)])
    text = out.read_text()
    assert re.search(r"Run: the signoff run of commit [0-9a-f]{7,}( with uncommitted changes)?, "
                     r"report of \d{4}-\d\d-\d\d \d\d:\d\d UTC \(verdict n/a", text)
    assert "tests/cases" not in text and ROOT not in text  # no folder names the run
    assert "report.json lists no inputs to check it against" in text
    part = text.split("## What the columns get")[1].split("##")[0]
    for c in ys.CORNERS:
        row = re.search(r"^\| %s \| (\d+) of 50 \(.*?\) \| (\d+) of 400 \(.*?\) \| (\d+) of 400 "
                        r"\(.*?\) \| (\d+) of 400 " % c, part, re.M)
        assert row, c
        rext1, c1, c2, c4 = map(int, row.groups())
        assert c1 <= c2 <= c4 <= 400
    assert "| col_rel | " in text and "not drawn" in text
    assert "## Columns outside +-4 %" in text
    assert png.stat().st_size > 1000


def test_record_lists_every_column_outside_4pct(tmp_path):
    # columns of 5 % sigma against the trim bench's: many miss +-4 %; each is listed
    run = tmp_path / "run"
    shutil.copytree(CASES, run)
    for k in range(1, 5):
        log = run / "spec" / "trim" / ("tt_sample_%d" % k) / "command.log"
        log.write_text(re.sub(r"(?m)^icol0_ua = .*$", "icol0_ua = %.5f" % (8.0 + k),
                              log.read_text()))
    out = tmp_path / "r.md"
    ys.main(["--run", str(run), "--samples", "4", "--draws", "30",
             "--out", str(out), "--png", str(tmp_path / "h.png")])
    text = out.read_text()
    listed = text.split("## Columns outside +-4 %")[1]
    for c in ys.CORNERS:
        row = re.search(r"^\| %s \| [^|]+ \| [^|]+ \| [^|]+ \| (\d+) of 240 " % c, text, re.M)
        outside = 240 - int(row[1])
        lines = re.findall(r"^- %s, COL\d of draw \d+: error ([-+.\d]+) %%" % c, listed, re.M)
        assert len(lines) == outside
        assert all(abs(float(e)) > 4 for e in lines)
    assert "None, at any corner." not in listed
