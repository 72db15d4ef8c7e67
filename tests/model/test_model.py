"""The error-and-noise model: its equations with known answers, the SAR's constants from
the RTL, and bad input failing with a clear error. The made-up inputs are in
tests/cases/model/ (run/ is a run folder in a signoff run's layout)."""
import importlib
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import opabias_model as om  # noqa: E402

yield_script = importlib.import_module("yield")  # model/yield.py ('yield' is a keyword)

CASES = os.path.join(ROOT, "tests", "cases", "model", "run")
CASE_PARAMS = os.path.join(CASES, "spec", "model", "tt", "model_params.txt")
CASE_SAMPLE = os.path.join(CASES, "spec", "trim", "tt_sample_1", "command.log")
SAR = om.read_sar_constants()
LSB_V = 0.01  # the ideal DAC below: 0.1 uA a unit into 100 kOhm


def ideal(vref=1.0, offset_mv=0.0, tau_pin=0.0, tau_line=0.0):
    """An ideal DAC: no base current, group k = 2^k units of 0.1 uA, HALF half a unit,
    gain 1, no offset, no noise; 10 mV a code on REXT."""
    p = {"vref_v": vref, "rext_ohm": 1e5, "tclk_us": 0.2, "idac0_ua": 0.0,
         "half_ua": 0.05, "gain_a": 1.0, "gain_b": 0.0, "cmp_offset_mv": offset_mv,
         "cmp_noise_mv": 0.0, "tau_pin_us": tau_pin, "tau_line_us": tau_line}
    for k in range(om.NBITS):
        p["grp%d_ua" % k] = 0.1 * 2 ** k
    p["i0_ua"] = om.idac(p, om.CODE_I0, 0)
    om.check_params(p)
    return p


# ---- the SAR's constants ---------------------------------------------------------------

def test_sar_constants_come_from_the_rtl():
    assert SAR["WaitCycles"] == 16
    assert SAR["StrobePhase"] == 16
    assert SAR["DecidePhase"] == 16
    assert SAR["EndCycle"] == 135 == 16 + 7 * 17
    assert SAR["start_code"] == 64
    assert SAR["cycles_per_bit"] == 17


def _rtl_copy(tmp_path, old, new):
    text = open(om.SAR_RTL).read()
    assert old in text
    path = tmp_path / "opabias_sar.sv"
    path.write_text(text.replace(old, new))
    return str(path)


def test_sar_constant_missing_fails(tmp_path):
    path = _rtl_copy(tmp_path, "localparam logic [4:0] StrobePhase = 5'd16;", "")
    with pytest.raises(ValueError, match="0 localparam StrobePhase"):
        om.read_sar_constants(path)


def test_sar_constants_that_disagree_fail(tmp_path):
    path = _rtl_copy(tmp_path, "EndCycle = 8'd135;", "EndCycle = 8'd150;")
    with pytest.raises(ValueError, match="EndCycle 150 is not"):
        om.read_sar_constants(path)


def test_the_rule_is_the_rtls(tmp_path):
    """rtl/opabias_sar.sv under Icarus Verilog with an ideal DAC and comparator
    (tests/model/tb_model_rule.sv): its strobe cycles and final codes are the model's."""
    vvp = str(tmp_path / "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "tests", "rtl"), "-o", vvp,
                    "-s", "tb_model_rule", om.SAR_RTL,
                    os.path.join(ROOT, "tests", "model", "tb_model_rule.sv")],
                   check=True, capture_output=True, text=True, timeout=60)
    out = subprocess.run(["vvp", "-n", vvp], check=True, capture_output=True, text=True,
                         timeout=60).stdout
    assert "tb_model_rule: end" in out
    strobes = re.findall(r"^strobe_cycles = ([\d ]+)$", out, re.M)
    assert [int(c) for c in strobes[0].split()] == [
        SAR["WaitCycles"] + SAR["cycles_per_bit"] * i + SAR["StrobePhase"] for i in range(7)]
    runs = re.findall(r"^T = (\S+) code = (\d+) range = (\d)$", out, re.M)
    assert len(runs) == 1 + 128 + 2
    for t, code, rng in runs:
        # the same threshold in the model: 10 mV a code, a trip point of T codes (as VREF
        # 1.0 V with an offset, so that T below zero is a trip point too)
        r = om.trimmed(ideal(1.0, offset_mv=(float(t) * LSB_V - 1.0) * 1e3), SAR)
        assert (r.code, int(r.range)) == (int(code), int(rng)), t


# ---- the rule, by hand ------------------------------------------------------------------

@pytest.mark.parametrize("vref, trials, cmps, final", [
    # 0.6537 V is 65.37 codes: 64 kept, 96 80 72 68 66 dropped, 65 kept
    (0.6537, [64, 96, 80, 72, 68, 66, 65], [0, 1, 1, 1, 1, 1, 0], 65),
    # 0.4021 V, 40.21 codes: 64 dropped, 32 kept, 48 dropped, 40 kept, 44 42 41 dropped
    (0.4021, [64, 32, 48, 40, 44, 42, 41], [1, 0, 1, 0, 1, 1, 1], 40),
    # above the range: every bit kept, RANGE
    (2.0, [64, 96, 112, 120, 124, 126, 127], [0] * 7, 127),
    # below one code: every bit dropped, RANGE
    (0.005, [64, 32, 16, 8, 4, 2, 1], [1] * 7, 0),
])
def test_ideal_dac_lands_on_the_code_by_hand(vref, trials, cmps, final):
    r = om.trimmed(ideal(vref), SAR)
    assert [t[1] for t in r.trace] == trials
    assert [t[4] for t in r.trace] == cmps
    assert r.code == final
    assert r.range == (final in (0, 127))


def test_ideal_dac_keeps_the_largest_code_below_the_trip_point():
    for k in range(1, 1270):
        vref = (k + 0.37) * 1e-3  # 0.137 to 126.937 codes, clear of every code's level
        c = om.trimmed(ideal(vref), SAR).code
        assert c == math.ceil(vref / LSB_V) - 1, vref


def test_half_centres_the_error_in_half_an_lsb():
    errs = []
    for k in range(1, 1760):
        vref = 0.0025 + k * 0.000713  # 0.32 to 125.7 codes in steps of 0.0713 code
        p = ideal(vref)
        r = om.trimmed(p, SAR)
        err = (om.v_settled(p, r.code, 1, 1e5) - vref) / LSB_V
        errs.append(err)
        assert -0.5 <= err < 0.5, (vref, err)
    # centred: it reaches both ends and averages near zero
    assert min(errs) < -0.49 and max(errs) > 0.49
    assert abs(sum(errs) / len(errs)) < 0.01


def test_without_half_the_error_is_one_sided():
    p = ideal(0.6537)
    r = om.trimmed(p, SAR)
    assert (om.v_settled(p, r.code, 0, 1e5) - 0.6537) / LSB_V == pytest.approx(-0.37)
    assert (om.v_settled(p, r.code, 1, 1e5) - 0.6537) / LSB_V == pytest.approx(0.13)
    assert r.err_pct == pytest.approx((0.655 / 0.6537 - 1) * 100)


@pytest.mark.parametrize("n", [-5, -2, -1, 1, 3, 7])
def test_a_known_offset_moves_the_code_by_its_lsbs(n):
    base = om.trimmed(ideal(0.6537), SAR).code
    moved = om.trimmed(ideal(0.6537, offset_mv=n * LSB_V * 1e3), SAR).code
    assert base == 65
    assert moved == base + n


def test_noise_on_one_decision_acts_as_an_offset_there():
    # +6 mV of noise at the last decision (code 65 against 0.6537 V): 0.65 >= 0.6597 is
    # false, so 65 is kept still; -4 mV there: 0.65 >= 0.6497, so bit 0 is dropped: 64
    p = ideal(0.6537)
    assert om.sar(p, SAR, 0.0, (0, 0, 0, 0, 0, 0, 6.0)).code == 65
    assert om.sar(p, SAR, 0.0, (0, 0, 0, 0, 0, 0, -4.0)).code == 64


# ---- settling ----------------------------------------------------------------------------

def test_step_response_known_values():
    e = math.exp
    assert om.step_response(0.0, 1.0, 0.5) == 0.0
    assert om.step_response(-1.0, 1.0, 0.5) == 0.0
    assert om.step_response(1.0, 0.0, 0.0) == 1.0
    assert om.step_response(1.0, 1.0, 0.0) == pytest.approx(1 - e(-1))
    assert om.step_response(1.0, 0.0, 1.0) == pytest.approx(1 - e(-1))
    assert om.step_response(1.0, 1.0, 0.5) == pytest.approx(1 - 2 * e(-1) + e(-2))
    assert om.step_response(1.0, 0.5, 1.0) == pytest.approx(1 - 2 * e(-1) + e(-2))
    # equal poles: 1 - (1 + t/tau) e^(-t/tau); nearly equal ones meet it
    assert om.step_response(1.0, 1.0, 1.0) == pytest.approx(1 - 2 * e(-1), abs=1e-12)
    assert om.step_response(1.0, 1.0, 1.0 - 1e-9) == pytest.approx(1 - 2 * e(-1), abs=1e-8)
    assert om.step_response(1.0, 1.0, 0.999) == pytest.approx(1 - 2 * e(-1), abs=1e-3)
    prev = 0.0
    for k in range(1, 200):  # rises from 0 to 1 without overshoot
        s = om.step_response(0.05 * k, 0.51, 0.3)
        assert prev < s < 1.0
        prev = s
    with pytest.raises(ValueError, match="negative time constant"):
        om.step_response(1.0, 0.5, -0.1)


def test_slow_settling_makes_the_wrong_decision_worked_by_hand():
    # Target 0.955 V (95.5 codes): settled, 96 is dropped and the search ends at 95.
    # Bit 5's trial steps REXT from 0.64 to 0.96 V at cycle 33; its strobe comes 16 cycles
    # (3.2 us) later, where a single pole tau leaves 0.96 - 0.32 e^(-3.2/tau). That is
    # below 0.955 V (the bit wrongly kept) when e^(-3.2/tau) > 0.005/0.32, i.e.
    # tau > 3.2/ln 64 = 0.769 us. Kept, the code stays at 96 and above: every later trial
    # (112 .. 97) reads above 0.955 V and is dropped, so the search ends at 96.
    # REXT starts from 0 V at code 64 in cycle 0, and that step is still in the strobe
    # (cycle 49, 9.8 us after it): 0.64 e^(-9.8/tau), 2 uV at 0.8 us.
    t_settle = SAR["StrobePhase"] * 0.2
    t_strobe5 = (SAR["WaitCycles"] + SAR["cycles_per_bit"] + SAR["StrobePhase"]) * 0.2
    fast = om.trimmed(ideal(0.955, tau_pin=0.6), SAR)
    slow = om.trimmed(ideal(0.955, tau_pin=0.8), SAR)
    assert fast.code == 95
    assert slow.code == 96
    b, trial, v, trip, cmp = slow.trace[1]
    assert (b, trial, cmp) == (5, 96, 0)
    assert (t_settle, t_strobe5) == (pytest.approx(3.2), pytest.approx(9.8))
    assert v == pytest.approx(0.96 - 0.32 * math.exp(-t_settle / 0.8)
                              - 0.64 * math.exp(-t_strobe5 / 0.8), abs=1e-7)
    assert fast.trace[1][4] == 1
    # the same with the slow pole in the line and a fast pin: the pair is slower still
    assert om.trimmed(ideal(0.955, tau_pin=0.1, tau_line=0.8), SAR).code == 96


def test_strobe_residue_of_the_largest_step_by_hand():
    # REXT's pole alone (0.51 us): bit 5's trial is the search's largest step, 32 LSB
    # (0.64 to 0.96 V); at its strobe, 16 cycles (3.2 us) later, it lacks
    # 32 e^(-3.2/0.51) = 0.060 LSB (the residue budget is 0.15 LSB), and the start from
    # 0 V at code 64, 9.8 us before, 64 e^(-9.8/0.51) = 3e-7 LSB more
    t_settle = SAR["StrobePhase"] * 0.2
    t_strobe5 = (SAR["WaitCycles"] + SAR["cycles_per_bit"] + SAR["StrobePhase"]) * 0.2
    assert (t_settle, t_strobe5) == (pytest.approx(3.2), pytest.approx(9.8))
    r = om.trimmed(ideal(0.6537, tau_pin=0.51), SAR)
    b, trial, v, trip, cmp = r.trace[1]
    assert (b, trial) == (5, 96)
    assert (0.96 - v) / LSB_V == pytest.approx(32 * math.exp(-t_settle / 0.51)
                                               + 64 * math.exp(-t_strobe5 / 0.51), rel=1e-6)
    assert (0.96 - v) / LSB_V < 0.15
    # no other strobe lacks more than its own step's share
    for b, trial, v, trip, cmp in r.trace:
        assert abs(v - trial * LSB_V) <= 32 * LSB_V * math.exp(-t_settle / 0.51) * 1.0001


# ---- gain, draws, fit ----------------------------------------------------------------------

def test_path_gain_and_current_into_rext():
    p = ideal()
    p.update(gain_a=1.02, gain_b=0.001)
    i = om.idac(p, 40, 1)
    assert i == pytest.approx(4.05)
    assert om.gain(p, i) == pytest.approx(1.02 + 0.001 * 4.05)
    assert om.i_rext(p, 40, 1) == pytest.approx(4.05 * (1.02 + 0.001 * 4.05))
    assert om.v_settled(p, 40, 1, 1e5) == pytest.approx(om.i_rext(p, 40, 1) * 0.1)


def test_a_draw_scales_the_die():
    p = ideal()
    d = om.nominal_draw()
    d.update(i0_rel=0.01, g_rel=-0.02, grp_rel=(0, 0, 0, 0, 0, 0.1, 0))
    q = om.apply_draw(p, d)
    assert q["grp0_ua"] == pytest.approx(0.101)
    assert q["grp5_ua"] == pytest.approx(3.2 * 1.01 * 1.1)
    assert q["gain_a"] == pytest.approx(0.98)
    # REXT 0.1 % high: the trip point in current falls by 0.1 %; the error is against
    # the nominal 100 kOhm
    d = om.nominal_draw()
    d["rext_rel"] = 1e-3
    r = om.trimmed(ideal(0.6537), SAR, d)
    assert r.code == 65
    assert r.err_pct == pytest.approx((0.655 / 0.6537 - 1) * 100)


def test_fit_groups_recovers_a_linear_dac():
    grp = [0.083 * 2 ** k * (1 + 0.01 * (k - 3)) for k in range(7)]
    out = [6.28 + sum(grp[k] for k in range(7) if c >> k & 1) for c in range(128)]
    idac0, fit = om.fit_groups(out)
    assert idac0 == pytest.approx(6.28)
    assert fit == pytest.approx(grp)
    with pytest.raises(ValueError, match="128"):
        om.fit_groups(out[:127])


# ---- reading: the case files and bad input -----------------------------------------------

def test_case_params_read_and_predict():
    p = om.read_params(CASE_PARAMS)
    assert set(p) == set(om.PARAM_NAMES)
    r = om.predict(p, SAR)
    assert 0 < r.code < 127 and not r.range
    # the noiseless trim lands within one LSB of the target
    assert abs(r.err_pct) < 100 * p["grp0_ua"] / p["i0_ua"]


def _edited(tmp_path, src, edit, name="model_params.txt"):
    lines = open(src).read().splitlines(True)
    path = tmp_path / name
    path.write_text("".join(edit(lines)))
    return str(path)


def test_missing_parameter_fails(tmp_path):
    path = _edited(tmp_path, CASE_PARAMS, lambda ls: [l for l in ls if not l.startswith("grp3_ua")])
    with pytest.raises(ValueError, match=r"model_params\.txt: missing parameter grp3_ua"):
        om.read_params(path)


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf"])
def test_non_finite_parameter_fails(tmp_path, value):
    path = _edited(tmp_path, CASE_PARAMS, lambda ls: [
        "gain_a = %s\n" % value if l.startswith("gain_a") else l for l in ls])
    with pytest.raises(ValueError, match=r"line 17: .* is not a finite number"):
        om.read_params(path)


@pytest.mark.parametrize("line, message", [
    ("gain_a 1.03\n", r"line 17: unparsed line 'gain_a 1.03'"),
    ("gain_a = 1.03 uA\n", r"line 17: unparsed line"),
    ("gain_a = 1.03uA\n", r"line 17: '1.03uA' is not a number"),
    ("gain_a = \n", r"line 17: unparsed line"),
])
def test_unparsed_line_fails(tmp_path, line, message):
    path = _edited(tmp_path, CASE_PARAMS, lambda ls: [
        line if l.startswith("gain_a") else l for l in ls])
    with pytest.raises(ValueError, match=message):
        om.read_params(path)


def test_duplicate_and_unknown_parameters_fail(tmp_path):
    dup = _edited(tmp_path, CASE_PARAMS, lambda ls: ls + ["gain_b = 0.001\n"])
    with pytest.raises(ValueError, match="gain_b given twice"):
        om.read_params(dup)
    unk = _edited(tmp_path, CASE_PARAMS, lambda ls: ls + ["gain_c = 0.001\n"], "u.txt")
    with pytest.raises(ValueError, match="unknown parameter gain_c"):
        om.read_params(unk)


def test_parameters_out_of_range_fail(tmp_path):
    neg = _edited(tmp_path, CASE_PARAMS, lambda ls: [
        "tau_pin_us = -0.5\n" if l.startswith("tau_pin_us") else l for l in ls])
    with pytest.raises(ValueError, match="tau_pin_us = -0.5 must not be negative"):
        om.read_params(neg)
    off = _edited(tmp_path, CASE_PARAMS, lambda ls: [
        "i0_ua = 11.5\n" if l.startswith("i0_ua") else l for l in ls], "i0.txt")
    with pytest.raises(ValueError, match="more than one unit apart"):
        om.read_params(off)


def test_trim_sample_log_reads():
    f = om.read_figures(CASE_SAMPLE, yield_script.SAMPLE_FIGURES)
    assert f["grp6_ua"] == pytest.approx(5.30719)
    assert f["code"] == 40


def test_trim_sample_log_missing_a_figure_fails(tmp_path):
    path = _edited(tmp_path, CASE_SAMPLE, lambda ls: [l for l in ls if not l.startswith("grp4_ua")],
                   "command.log")
    with pytest.raises(ValueError, match=r"command\.log: missing figure grp4_ua"):
        om.read_figures(path, yield_script.SAMPLE_FIGURES)


def test_trim_sample_log_with_a_failure_line_fails(tmp_path):
    bad = "trim: ngspice exited -15; see trim_ngspice.log\n"
    path = _edited(tmp_path, CASE_SAMPLE, lambda ls: [bad] + ls, "command.log")
    with pytest.raises(ValueError, match=r"line 1: unparsed line 'trim: ngspice exited"):
        om.read_figures(path, yield_script.SAMPLE_FIGURES)


# ---- the yield script on the case run folder ------------------------------------------

def test_yield_writes_its_record(tmp_path):
    out, png = tmp_path / "record.md", tmp_path / "hist.png"
    yield_script.main(["--run", CASES, "--samples", "4", "--draws", "20",
                       "--out", str(out), "--png", str(png)])
    text = out.read_text()
    assert text.startswith("# opabias trim-yield record")
    assert "Generated by `model/yield.py`" in text
    # the run is named by its commit and report time, never by a folder of this machine
    assert re.search(r"run of commit [0-9a-f]{7,}", text) and "tests/cases/model/run" not in text
    for c in yield_script.CORNERS:
        assert "| %s | " % c in text
    assert png.stat().st_size > 1000


def test_yield_draws_are_seeded():
    p = om.read_params(CASE_PARAMS)
    sig = yield_script.sigmas(yield_script.read_samples(CASES, 4))
    a = yield_script.run_corner(p, SAR, sig, 1, 10)
    b = yield_script.run_corner(p, SAR, sig, 1, 10)
    assert [r["err"] for r in a] == [r["err"] for r in b]


@pytest.mark.parametrize("remove, message", [
    ("spec/model/ss_hot/model_params.txt", "ss_hot/model_params.txt: missing"),
    ("spec/trim/tt_sample_3/command.log", "tt_sample_3/command.log: missing"),
    ("report.json", "report.json: missing"),
])
def test_yield_fails_on_a_missing_file(tmp_path, capsys, remove, message):
    run = tmp_path / "run"
    shutil.copytree(CASES, run)
    os.remove(run / remove)
    with pytest.raises(SystemExit) as e:
        yield_script.main(["--run", str(run), "--samples", "4", "--draws", "5",
                           "--out", str(tmp_path / "r.md"), "--png", str(tmp_path / "h.png")])
    assert e.value.code == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()


def test_yield_fails_when_samples_are_fewer_than_asked(tmp_path, capsys):
    with pytest.raises(SystemExit):
        yield_script.main(["--run", CASES, "--draws", "5",  # 30 samples by default
                           "--out", str(tmp_path / "r.md"), "--png", str(tmp_path / "h.png")])
    assert "tt_sample_5/command.log: missing" in capsys.readouterr().err


def test_yield_fails_without_a_run_folder(tmp_path, capsys):
    with pytest.raises(SystemExit):
        yield_script.main(["--run", str(tmp_path / "nothing"), "--out", str(tmp_path / "r.md"),
                           "--png", str(tmp_path / "h.png")])
    assert "no run folder" in capsys.readouterr().err


def test_yield_lists_every_draw_outside_2pct(tmp_path):
    # 40 mV of noise a decision (4 LSB and more): many draws miss; each is listed
    run = tmp_path / "run"
    shutil.copytree(CASES, run)
    for c in yield_script.CORNERS:
        path = run / "spec" / "model" / c / "model_params.txt"
        path.write_text(re.sub(r"(?m)^cmp_noise_mv\s*=.*$", "cmp_noise_mv = 40",
                               path.read_text()))
    out = tmp_path / "r.md"
    yield_script.main(["--run", str(run), "--samples", "4", "--draws", "40",
                       "--out", str(out), "--png", str(tmp_path / "h.png")])
    text = out.read_text()
    listed_part = text.split("## Draws outside +-2 %")[1]
    missed = 0
    for c in yield_script.CORNERS:
        row = re.search(r"^\| %s \| (\d+) of 40 \(.*?\) \| (\d+) of 40" % c, text, re.M)
        within2 = int(row[2])
        listed = re.findall(r"^- %s, draw \d+: error ([-+.\d]+) %%" % c, listed_part, re.M)
        assert len(listed) == 40 - within2
        assert all(abs(float(e)) > 2 for e in listed)
        missed += 40 - within2
        assert listed_part.count("- %s, draw" % c) == len(listed)
    assert missed > 0
