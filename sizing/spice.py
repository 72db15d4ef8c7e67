"""ngspice for the sizing script: corner headers, the buffer with its sizes as parameters,
and one ngspice process a corner that takes new sizes by alterparam and reset.

A corner's process loads the kit's models once (bench.sp with that corner's header);
each sizing is then sent as `alterparam` lines, `reset`, and the control lines of
measure.sp. The reply is read line by line and every line must be one that is expected:
ngspice's own notes, the echo of the commands, the measures' printouts, the figures
("@m name value") and the closing "@done". A line that is none of these stops the run
(UnparsedLine), unless the simulation had already failed to converge, which makes the
sizing a failed one at that corner (SimResult.failed), not an error of the script.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

NOT_MEASURED = 1e29  # measure.sp's sentinel is 1e30: a measure that did not fire


class SpiceError(RuntimeError):
    """The bench could not run as written: a fault of the script or its decks."""


class UnparsedLine(SpiceError):
    def __init__(self, corner, line):
        super().__init__(f"{corner}: ngspice printed a line the script does not expect: {line!r}")
        self.line = line


# ---- corners and the model header ----

@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # tt ss ff sf fs
    vdd: float
    temp: float
    passive: str  # typical, low or high (resistors and capacitors together)


def header(template, corner, kit):
    """corner.sp with the corner's fields filled."""
    nominal = corner.passive == "typical"
    fields = {"KIT": str(kit), "PROCESS": corner.process,
              "RES": "nom" if nominal else corner.passive, "CAP": "nom" if nominal else corner.passive,
              "RESC": corner.passive, "CAPC": corner.passive,
              "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}"}
    return fill(template, fields)


def fill(text, fields):
    """Replace every @NAME@ by its field; a field left over is an error."""
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise SpiceError(f"fields not filled: {sorted(set(left))}")
    return text


# ---- the buffer with its sizes as parameters ----

@dataclass(frozen=True)
class Knob:
    name: str          # the parameter, sz_<name> in the netlist
    devices: tuple     # instance names in blocks/opabias_buf.sp
    field: str         # m (with mult), w (a MOS finger: with ad, as, pd, ps), l, side (a square MIM: w and l)
    low: float
    high: float
    step: float        # the sizes' grid (1 for a count)
    why: str

    @property
    def param(self):
        return f"sz_{self.name}"

    @property
    def integer(self):
        return self.step == 1 and self.field == "m"

    def snap(self, value):
        """The value on the knob's grid, inside its bounds."""
        value = min(max(value, self.low), self.high)
        if self.integer:
            return int(round(value))
        return round(round(value / self.step) * self.step, 6)


# MOS junctions as the blocks draw them: ad = as = w x 0.29, pd = ps = 2 (w + 0.29)
DIFFUSION = 0.29


def parametrise(block, knobs):
    """blocks/opabias_buf.sp with each knob's literal sizes replaced by {sz_name}
    expressions, and a .param line with the block's own values. Returns (text, values).
    Every knob must find each of its devices once, with the field it names."""
    lines = block.split("\n")
    values = {}
    for knob in knobs:
        for device in knob.devices:
            found = [i for i, line in enumerate(lines) if line.split()[:1] == [device]]
            if len(found) != 1:
                raise SpiceError(f"knob {knob.name}: device {device} found {len(found)} times in the block")
            i = found[0]
            line, value = _parametrise_line(lines[i], knob)
            if knob.name in values and values[knob.name] != value:
                raise SpiceError(f"knob {knob.name}: {device} has {value}, another device {values[knob.name]}")
            if not knob.low <= value <= knob.high:
                raise SpiceError(f"knob {knob.name}: the block's {value} is outside its bounds {knob.low}..{knob.high}")
            values[knob.name] = value
            lines[i] = line
    params = " ".join(f"{knob.param}={values[knob.name]:g}" for knob in knobs)
    text = f"* opabias_buf with the sizing script's parameters (written at run time)\n.param {params}\n" + "\n".join(lines)
    return text, values


def _word(line, key):
    match = re.search(rf"(?<=\s){key}=(\S+)", line)
    if not match:
        raise SpiceError(f"no {key}= in: {line}")
    return match


def _set(line, key, expression):
    match = _word(line, key)
    return line[:match.start(1)] + "{" + expression + "}" + line[match.end(1):]


def _parametrise_line(line, knob):
    p = knob.param
    if knob.field == "m":
        value = float(_word(line, "m")[1])
        if float(_word(line, "mult")[1]) != value:
            raise SpiceError(f"knob {knob.name}: m and mult differ in: {line}")
        line = _set(_set(line, "m", p), "mult", p)
        return line, int(value)
    if knob.field == "w":
        value = float(_word(line, "w")[1])
        line = _set(line, "w", p)
        for key in ("ad", "as"):
            line = _set(line, key, f"{p}*{DIFFUSION}")
        for key in ("pd", "ps"):
            line = _set(line, key, f"2*({p}+{DIFFUSION})")
        return line, value
    if knob.field == "l":
        return _set(line, "l", p), float(_word(line, "l")[1])
    if knob.field == "side":
        value = float(_word(line, "w")[1])
        if float(_word(line, "l")[1]) != value:
            raise SpiceError(f"knob {knob.name}: not a square capacitor: {line}")
        return _set(_set(line, "w", p), "l", p), value
    raise SpiceError(f"knob {knob.name}: unknown field {knob.field}")


# ---- reading ngspice ----

# What ngspice prints that the script expects and passes over.
CHATTER = [re.compile(pattern) for pattern in (
    r"ngspice \d+ -> .*",                # the prompt with the echoed command
    r"set num_threads=1",                 # the first command, echoed before any prompt
    r"> .*",                              # a line inside an if block
    r"Note: Compatibility modes selected: hs a",
    r"Circuit: opabias sizing bench.*",
    r"Reset re-loads circuit opabias sizing bench.*",
    r"option SCALE: Scale is set to 1e-06 for instance and model parameters",
    r"Doing analysis at TEMP = [-\d.]+ and TNOM = 27\.000000",
    r"Using SPARSE 1\.3 as Direct Linear Solver",
    r"Note: v(step|rmp): dc value used for op instead of transient time=0 value\.",
    r"Note: Starting dynamic gmin stepping",
    r"Warning: Dynamic gmin stepping failed",
    r"Note: Starting true gmin stepping",
    r"Note: True gmin stepping completed",
    r"Note: Dynamic gmin stepping completed",
    r"Note: Starting source stepping",
    r"Note: Source stepping completed",
    r"Warning: source stepping failed",
    r"Note: Starting gmin stepping",
    r"Note: Gmin stepping completed",
    r"Reference value : +[-+\d.e]+",
    r"No\. of Data Rows : \d+",
    r"sz_\w+ += +[-+\d.e]+",             # a measure's printout
    r"Error: measure +sz_\w+ +.*",       # a measure that did not fire (measure.sp's sentinel stays)
    r"meas \w+ sz_\w+ .* failed!",
    r"ngspice-\d+ done",
    r"",
)]

# What ngspice prints when a sizing cannot be simulated at a corner: the sizing fails
# there; what follows in that reply (the measures' errors) is then passed over.
FAILURE = re.compile(r"(simulation\(s\) aborted|Timestep too small|iteration limit reached|"
                     r"gmin stepping failed|source stepping failed|singular matrix|no convergence)", re.I)
_SOFT_GMIN = "Warning: Dynamic gmin stepping failed"

_STOP = re.compile(r"(Numparam|Undefined parameter|Netlist line|.*Run Spice anyway)")
_FIGURE = re.compile(r"@m (\w+) (.*)")
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


@dataclass
class SimResult:
    figures: dict = field(default_factory=dict)  # name: float (or list of floats)
    failed: str = ""                               # why the sizing could not be simulated


def parse_reply(corner, lines, expected):
    """The figures of one reply (the lines up to and without "@done"). Raises UnparsedLine
    on a line that is not expected, SpiceError on a figure that is not a number, missing
    or twice; a reply in which ngspice failed to converge gives SimResult.failed."""
    result = SimResult()
    for line in lines:
        text = line.strip()
        figure = _FIGURE.fullmatch(text)
        if figure:
            if result.failed:
                continue
            words = figure[2].split()
            if not words or not all(_NUMBER.fullmatch(word) for word in words):
                raise SpiceError(f"{corner}: figure {figure[1]} is not a number: {text!r}")
            numbers = [float(word) for word in words]
            if any(math.isnan(number) for number in numbers):
                raise SpiceError(f"{corner}: figure {figure[1]} is NaN")
            if figure[1] in result.figures:
                raise SpiceError(f"{corner}: figure {figure[1]} printed twice")
            result.figures[figure[1]] = numbers[0] if len(numbers) == 1 else numbers
            continue
        if text != _SOFT_GMIN and FAILURE.search(text):
            result.failed = result.failed or text
            continue
        if any(pattern.fullmatch(text) for pattern in CHATTER):
            continue
        if result.failed:
            continue  # the errors that follow a failed analysis
        raise UnparsedLine(corner, text)
    if result.failed:
        result.figures = {}
        return result
    missing = [name for name in expected if name not in result.figures]
    extra = [name for name in result.figures if name not in expected]
    if missing or extra:
        raise SpiceError(f"{corner}: figures missing {missing}, not expected {extra}")
    unmeasured = [name for name, value in result.figures.items()
                  if not isinstance(value, list) and abs(value) >= NOT_MEASURED]
    if unmeasured:
        result.failed = f"measures did not fire: {', '.join(unmeasured)}"
        result.figures = {}
    return result


def control_lines(measure):
    """The lines between .control and .endc of measure.sp, comments and blanks left out."""
    lines = measure.split("\n")
    try:
        start, end = lines.index(".control"), lines.index(".endc")
    except ValueError:
        raise SpiceError("measure.sp needs a .control and an .endc line") from None
    body = [line for line in lines[start + 1:end] if line.strip() and not line.lstrip().startswith("*")]
    if not body or body[-1].strip() != 'echo "@done"':
        raise SpiceError('measure.sp must end with echo "@done"')
    return body


# ---- one ngspice process a corner ----

MAX_REPLY_LINES = 2000  # a reply longer than this is not one the script understands


class CornerProcess:
    """ngspice in pipe mode for one corner: loads bench.sp (the kit's models) once."""

    def __init__(self, corner, folder, bench, measure, expected):
        self.corner = corner
        self.folder = Path(folder)
        self.commands = control_lines(measure)
        self.expected = expected
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "bench.sp").write_text(bench)
        self.log = open(self.folder / "ngspice.log", "w")
        # Pipe mode flushes its output at each prompt; stderr (notes, warnings, errors) shares
        # the pipe, and lands between whole lines since no command prints a buffer's worth.
        # The locale is C.UTF-8: under LC_ALL=C ngspice's echo of a long command repeats bytes.
        self.proc = subprocess.Popen(
            ["ngspice", "-p", "-n", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck"],
            cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1, env={**os.environ, "LC_ALL": "C.UTF-8"})
        try:
            self._send(["set num_threads=1", "source bench.sp", 'echo "@done"'])
            parse_reply(corner.name, self._reply(), expected=())  # the load itself: chatter only
        except Exception:
            self.kill()
            raise

    def _send(self, lines):
        self.proc.stdin.write("\n".join(lines) + "\n")
        self.proc.stdin.flush()

    def _reply(self):
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise SpiceError(f"{self.corner.name}: ngspice ended (exit {self.proc.poll()}); see {self.log.name}")
            self.log.write(line)
            line = line.rstrip("\n")
            if line.strip() == "@done":
                return lines
            lines.append(line)
            if len(lines) > MAX_REPLY_LINES:
                raise SpiceError(f"{self.corner.name}: reply over {MAX_REPLY_LINES} lines; see {self.log.name}")
            # stop at once on a netlist error: ngspice may then wait for an answer on stdin
            text = line.strip()
            if _STOP.match(text):
                self.log.flush()
                raise UnparsedLine(self.corner.name, text)

    def simulate(self, params):
        """params: {parameter: value}. One simulation: op, two ac sweeps and a transient."""
        try:
            self._send([f"alterparam {name}={value:g}" for name, value in params.items()] + ["reset"]
                       + self.commands)
            reply = self._reply()
            self.log.flush()
            return parse_reply(self.corner.name, reply, self.expected)
        except Exception:
            self.kill()  # its state is unknown: it may wait for an answer
            raise

    def kill(self):
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        self.log.flush()

    def close(self):
        if self.proc.poll() is None:
            try:
                self._send(["quit"])
                self.proc.stdin.close()
                self.proc.wait()
            except BrokenPipeError:
                pass
        self.log.close()
