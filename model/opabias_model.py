"""opabias_model: the trimmed current of opabias, as the datasheet's equations.

Standard library only (the model bench imports it under plain python3). Units: currents
in uA, voltages in V, offsets and noise in mV, times in us, REXT in Ohm.

The chain, from the block benches' parameters (read_params) to the current into REXT:

  DAC          Idac(code, half) = idac0 + sum over set bits k of grp_k + half x half_ua
               (idac0: the 76 base units; grp_k: binary group k, ideally 2^k units of
               I0/127; half: the half unit, on only after the search, D4)
  path gain    G(I) = gain_a + gain_b x I / 1 uA            (replica, buffer, REXT mirror)
  into REXT    I_rext(code, half) = G(Idac) x Idac;  settled V = I_rext x REXT
  settling     a code change steps REXT through two poles, the pin's (tau_pin) and the
               trim path's (tau_line): s(t) = 1 - (t1 e^-t/t1 - t2 e^-t/t2) / (t1 - t2),
               1 - (1 + t/tau) e^-t/tau when they are equal; REXT at a strobe is the sum
               of every earlier change's step times s(time since that change)
  comparator   cmp = 1 when REXT > VREF + offset + that decision's noise (OUT = 1 when
               INP > INN, the architecture's comparator; a tie keeps the bit)
  SAR          rtl/opabias_sar.sv's rule: code 64 from reset through the wait; bit 6 down
               to 0, 16 cycles each: the trial bit set at cycle 0, the strobe at cycle 14,
               the bit kept when cmp = 0; then HALF on, DONE, RANGE at code 0 or 127
  error        I_rext(final code, HALF on) against VREF / REXT's nominal value, in %

The SAR's cycle counts are read from the RTL's localparams (read_sar_constants), so the
model follows the logic it models.
"""
import math
import os
import re
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SAR_RTL = os.path.join(ROOT, "rtl", "opabias_sar.sv")

NBITS = 7
CODE_MAX = (1 << NBITS) - 1
CODE_I0 = 51  # 76 base units + 51 code units = 127 units: ITRIM = I0 (HALF off)

# the model bench's model_params.txt: exactly these names (the lead's interface)
PARAM_NAMES = (
    "vref_v", "rext_ohm", "tclk_us", "i0_ua", "idac0_ua",
    "grp0_ua", "grp1_ua", "grp2_ua", "grp3_ua", "grp4_ua", "grp5_ua", "grp6_ua",
    "half_ua", "gain_a", "gain_b", "cmp_offset_mv", "cmp_noise_mv",
    "tau_pin_us", "tau_line_us",
)
GROUPS = tuple("grp%d_ua" % k for k in range(NBITS))
# the SAR's localparams the model needs (rtl/opabias_sar.sv)
SAR_PARAMS = ("WaitCycles", "StrobePhase", "DecidePhase", "EndCycle")

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ---- reading ----------------------------------------------------------------------

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError("%s: %r is not a number" % (where, text)) from None
    if not math.isfinite(value):
        raise ValueError("%s: %r is not a finite number" % (where, text))
    return value


def _read_lines(path, comment):
    """name = value lines of a file, as {name: float}; lines starting with `comment` and
    blank lines are skipped; anything else, a duplicate or a non-finite value raises."""
    values = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            where = "%s line %d" % (path, n)
            if not line.strip() or line.lstrip().startswith(comment):
                continue
            m = LINE.match(line)
            if not m:
                raise ValueError("%s: unparsed line %r" % (where, line.rstrip("\n")))
            if m[1] in values:
                raise ValueError("%s: %s given twice" % (where, m[1]))
            values[m[1]] = _number(m[2], where)
    return values


def read_params(path):
    """model_params.txt (one `name = value` a line, `#` comments): every name of
    PARAM_NAMES, no other, each once, each a finite number; then check_params."""
    values = _read_lines(path, "#")
    unknown = sorted(set(values) - set(PARAM_NAMES))
    if unknown:
        raise ValueError("%s: unknown parameter %s" % (path, ", ".join(unknown)))
    missing = [n for n in PARAM_NAMES if n not in values]
    if missing:
        raise ValueError("%s: missing parameter %s" % (path, ", ".join(missing)))
    check_params(values, path)
    return values


def check_params(p, where="parameters"):
    """Signs and ranges that the equations need; raises ValueError naming the parameter."""
    for name in PARAM_NAMES:
        if name not in p:
            raise ValueError("%s: missing parameter %s" % (where, name))
        if not isinstance(p[name], (int, float)) or not math.isfinite(p[name]):
            raise ValueError("%s: %s = %r is not a finite number" % (where, name, p[name]))
    for name in ("vref_v", "rext_ohm", "tclk_us", "i0_ua", "half_ua") + GROUPS:
        if p[name] <= 0:
            raise ValueError("%s: %s = %g must be positive" % (where, name, p[name]))
    for name in ("idac0_ua", "cmp_noise_mv", "tau_pin_us", "tau_line_us"):
        if p[name] < 0:
            raise ValueError("%s: %s = %g must not be negative" % (where, name, p[name]))
    for code in (0, CODE_MAX):
        if gain(p, idac(p, code, 1)) <= 0:
            raise ValueError("%s: the path gain gain_a + gain_b x Idac is not positive at "
                             "code %d" % (where, code))
    # i0_ua is the DAC's output at code 51; the groups' fit must give it within one unit
    unit = p["i0_ua"] / 127.0
    if abs(idac(p, CODE_I0, 0) - p["i0_ua"]) > unit:
        raise ValueError("%s: idac0 + the groups of code 51 give %.5g uA against i0_ua = "
                         "%.5g uA: more than one unit apart" % (where, idac(p, CODE_I0, 0),
                                                              p["i0_ua"]))


def read_figures(path, names):
    """A bench's printed figures (`name = value` lines; the trim bench's `*` lines are its
    comments): returns {name: float} for the names asked; a missing figure, an unparsed
    line, a duplicate or a non-finite value raises ValueError naming the file."""
    values = _read_lines(path, "*")
    missing = [n for n in names if n not in values]
    if missing:
        raise ValueError("%s: missing figure %s" % (path, ", ".join(missing)))
    return {n: values[n] for n in names}


def read_sar_constants(path=SAR_RTL):
    """The SAR's timing from rtl/opabias_sar.sv: its localparams WaitCycles, StrobePhase,
    DecidePhase, EndCycle and the reset code (`code <= 7'dN;`). Returns a dict with those
    and cycles_per_bit; raises ValueError if one is missing, given twice or inconsistent."""
    with open(path) as f:
        text = f.read()
    sar = {}
    for name in SAR_PARAMS:
        found = re.findall(r"localparam\s+(?:logic\s*)?(?:\[\s*\d+\s*:\s*\d+\s*\]\s*)?"
                           + name + r"\s*=\s*(?:\d*'[dD])?(\d+)\s*;", text)
        if len(found) != 1:
            raise ValueError("%s: %d localparam %s (one expected)" % (path, len(found), name))
        sar[name] = int(found[0])
    found = re.findall(r"^\s*code\s*<=\s*\d*'[dD](\d+)\s*;", text, re.M)
    if len(found) != 1:
        raise ValueError("%s: %d reset assignments `code <= N'dM;` (one expected)"
                         % (path, len(found)))
    sar["start_code"] = int(found[0])
    sar["cycles_per_bit"] = sar["DecidePhase"] + 1
    if sar["start_code"] != 1 << (NBITS - 1):
        raise ValueError("%s: reset code %d is not the MSB trial %d"
                         % (path, sar["start_code"], 1 << (NBITS - 1)))
    if sar["EndCycle"] != sar["WaitCycles"] + NBITS * sar["cycles_per_bit"]:
        raise ValueError("%s: EndCycle %d is not WaitCycles + 7 x (DecidePhase + 1) = %d"
                         % (path, sar["EndCycle"],
                            sar["WaitCycles"] + NBITS * sar["cycles_per_bit"]))
    # the strobe's cycle may be the decision's own: the comparator decides early in it and
    # its latch holds the answer to the edge that ends it
    if not 0 < sar["StrobePhase"] <= sar["DecidePhase"]:
        raise ValueError("%s: StrobePhase %d comes after DecidePhase %d"
                         % (path, sar["StrobePhase"], sar["DecidePhase"]))
    return sar


def fit_groups(currents):
    """The least-squares fit of a DAC's output over its 128 codes (HALF off) to
    idac0 + sum_k bit_k(code) grp_k: over all 128 codes the bits are orthogonal, so grp_k
    is the mean output with bit k set less the mean with it clear, and idac0 the mean less
    half of every group. Returns (idac0, [grp_0 .. grp_6])."""
    if len(currents) != CODE_MAX + 1:
        raise ValueError("%d DAC outputs: one per code, 128, expected" % len(currents))
    half_n = (CODE_MAX + 1) // 2
    grp = [(sum(i for c, i in enumerate(currents) if c >> k & 1)
            - sum(i for c, i in enumerate(currents) if not c >> k & 1)) / half_n
           for k in range(NBITS)]
    return sum(currents) / (CODE_MAX + 1) - 0.5 * sum(grp), grp


# ---- the equations ------------------------------------------------------------------

@dataclass
class Search:
    """The SAR's search: final code (HALF off), RANGE, and for each decision (bit, trial
    code, REXT at the strobe in V, trip point in V, cmp)."""
    code: int
    range: bool
    trace: list


@dataclass
class Trim:
    """A trim: the search's code and RANGE, the current into REXT with HALF on (uA), its
    error against VREF / REXT's nominal value (%), and the search's trace."""
    code: int
    range: bool
    irext_ua: float
    err_pct: float
    trace: list


def idac(p, code, half):
    """The DAC's output, uA: idac0 + the groups of the set bits + HALF."""
    if not 0 <= code <= CODE_MAX or half not in (0, 1):
        raise ValueError("code %r, half %r: no DAC input" % (code, half))
    return (p["idac0_ua"] + sum(p[GROUPS[k]] for k in range(NBITS) if code >> k & 1)
            + half * p["half_ua"])


def gain(p, i_ua):
    """The path gain from ITRIM into REXT, a line in ITRIM (uA)."""
    return p["gain_a"] + p["gain_b"] * i_ua


def i_rext(p, code, half):
    """The settled current into REXT, uA."""
    i = idac(p, code, half)
    return gain(p, i) * i


def v_settled(p, code, half, rext_ohm):
    """REXT's settled voltage, V."""
    return i_rext(p, code, half) * 1e-6 * rext_ohm


def step_response(t, tau_pin, tau_line):
    """The path's unit step after time t (us): two real poles, tau_pin and tau_line (us);
    0 before the step, an instant step where a time constant is 0."""
    if t <= 0:
        return 0.0
    t1, t2 = max(tau_pin, tau_line), min(tau_pin, tau_line)
    if t2 < 0:
        raise ValueError("negative time constant: %g, %g" % (tau_pin, tau_line))
    if t1 == 0:
        return 1.0
    if t2 == 0:
        return 1.0 - math.exp(-t / t1)
    if t1 - t2 <= 1e-6 * t1:  # equal poles (the difference form loses its digits)
        tau = 0.5 * (t1 + t2)
        return 1.0 - (1.0 + t / tau) * math.exp(-t / tau)
    return 1.0 - (t1 * math.exp(-t / t1) - t2 * math.exp(-t / t2)) / (t1 - t2)


def v_at(p, changes, t):
    """REXT at time t: the sum of every code change's voltage step (changes: a list of
    (time, settled voltage after it), in order, from 0 V) times its step response."""
    v, before = 0.0, 0.0
    for tc, vc in changes:
        v += (vc - before) * step_response(t - tc, p["tau_pin_us"], p["tau_line_us"])
        before = vc
    return v


def sar(p, sar_consts, offset_mv, noise_mv=(0.0,) * NBITS, rext_ohm=None):
    """The SAR's search as rtl/opabias_sar.sv runs it. Time 0 is cycle 0 (the first clock
    edge after reset's release), where REXT starts from 0 V at the reset code 64; bit b
    (i = 6 - b) has its cycle 0 at s = WaitCycles + 16 i, its strobe at s + StrobePhase
    and is decided on the comparator's answer there: kept when cmp = 0. noise_mv holds one
    input-referred noise value per decision, MSB first. Returns the final code (HALF off
    during the search), RANGE and the trace (a Search)."""
    if len(noise_mv) != NBITS:
        raise ValueError("%d noise values for %d decisions" % (len(noise_mv), NBITS))
    rext = p["rext_ohm"] if rext_ohm is None else rext_ohm
    tclk = p["tclk_us"]
    code = sar_consts["start_code"]
    changes = [(0.0, v_settled(p, code, 0, rext))]
    trace = []
    for i, b in enumerate(range(NBITS - 1, -1, -1)):
        s = sar_consts["WaitCycles"] + i * sar_consts["cycles_per_bit"]
        if i > 0:  # the trial bit, set at cycle 0 with the last bit's decision
            code |= 1 << b
            changes.append((s * tclk, v_settled(p, code, 0, rext)))
        v = v_at(p, changes, (s + sar_consts["StrobePhase"]) * tclk)
        trip = p["vref_v"] + (offset_mv + noise_mv[i]) * 1e-3
        cmp = 1 if v > trip else 0
        trace.append((b, code, v, trip, cmp))
        if cmp:
            code &= ~(1 << b)
    return Search(code, code in (0, CODE_MAX), trace)


# ---- a draw of mismatch, noise and REXT ----------------------------------------------

def nominal_draw():
    """A draw with no mismatch, no noise and REXT at its nominal value."""
    return {"i0_rel": 0.0, "idac0_rel": 0.0, "grp_rel": (0.0,) * NBITS, "half_rel": 0.0,
            "g_rel": 0.0, "offset_mv": 0.0, "noise_mv": (0.0,) * NBITS, "rext_rel": 0.0}


def apply_draw(p, draw):
    """The parameters of one die: I0 scales every unit; each group, the base units and
    HALF carry their own relative error on top; G scales as a whole."""
    q = dict(p)
    scale = 1.0 + draw["i0_rel"]
    q["i0_ua"] = p["i0_ua"] * scale
    q["idac0_ua"] = p["idac0_ua"] * scale * (1.0 + draw["idac0_rel"])
    for k in range(NBITS):
        q[GROUPS[k]] = p[GROUPS[k]] * scale * (1.0 + draw["grp_rel"][k])
    q["half_ua"] = p["half_ua"] * scale * (1.0 + draw["half_rel"])
    q["gain_a"] = p["gain_a"] * (1.0 + draw["g_rel"])
    q["gain_b"] = p["gain_b"] * (1.0 + draw["g_rel"])
    return q


def trimmed(p, sar_consts, draw=None):
    """One trim: the SAR on the die's parameters, then HALF on. The comparator's offset is
    the corner's systematic one plus the draw's mismatch. Returns a Trim."""
    draw = nominal_draw() if draw is None else draw
    q = apply_draw(p, draw)
    rext = p["rext_ohm"] * (1.0 + draw["rext_rel"])
    s = sar(q, sar_consts, p["cmp_offset_mv"] + draw["offset_mv"], draw["noise_mv"], rext)
    i_final = i_rext(q, s.code, 1)
    target = p["vref_v"] / p["rext_ohm"] * 1e6
    return Trim(s.code, s.range, i_final, (i_final / target - 1.0) * 100.0, s.trace)


def predict(p, sar_consts=None):
    """The noiseless prediction at a corner (no mismatch, no noise, REXT nominal): what the
    model bench compares with the transistors' own trim. Returns a Trim (.code,
    .irext_ua, .err_pct, .range, .trace)."""
    return trimmed(p, read_sar_constants() if sar_consts is None else sar_consts)
