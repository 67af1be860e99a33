import argparse
import bisect
import ctypes
import ctypes.util
import math
import os
import resource
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from tramline.netlist import NetlistError, input_gates, read_with_includes
from tramline.spice import IGNORED_BY_NGSPICE, Corner, SimulationError, level_files, stdcell_library
from tramline.stimulus import trim_bits

PERIOD = 1e-9
EDGE = 30e-12
CLOCK_RISE = 0.5e-9
READ_AFTER = 0.6e-9
CHANGE_AFTER = 0.62e-9
# the trip points already move by half a millivolt between 10 and 20 ps, and 40 ps gave the
# decisions of the 20 ps run at every clock for three quarters of its CPU
MAX_STEP = 40e-12
SETTLE_CYCLES = 2
MAX_CLOCKS = 62
# the slicer inputs are read this long before a clock edge. On the extracted block at slow they still
# move there, but their shift with the bench current, which sets the transimpedance, is steady
PROBE_BEFORE = 50e-12

UNTRIMMED_STEP = 4e-3
UNTRIMMED_RESOLUTION = 2e-3
RESIDUAL_STEP = 0.5e-3
RESIDUAL_RESOLUTION = 0.5e-3
MEMORY_MARGINS = (0.25e-3, 0.75e-3, 1.75e-3)
INPUT_LIMIT = 0.2
CODE_LIMIT = 63
CODE_GUESS_MV = 3.0
SHARE_SLACK = 2
CALIBRATION_LEVEL = 20e-3
NOMINAL_TRANSIMPEDANCE = 220.0
TRANSIMPEDANCE_RANGE = (100.0, 400.0)

TRIM_NODES = [f"trim{bit}" for bit in range(6, -1, -1)]
ODD_TRIM_NODES = [f"trim_odd{bit}" for bit in range(6, -1, -1)]
FATAL = ("error", "fatal", "simulation(s) aborted", "timestep too small", "singular matrix")


class SearchError(RuntimeError):
    pass


class CalibrationFault(RuntimeError):
    pass


# searches on a decision

class Bracket:
    """Edge of a decision that rises with x."""

    def __init__(self, guess, step, resolution, low_limit, high_limit, limit=16):
        self.guess, self.step, self.resolution = guess, step, resolution
        self.low_limit, self.high_limit = low_limit, high_limit
        self.limit = limit
        self.count = 0
        self.low = self.high = None

    @property
    def done(self):
        return self.low is not None and self.high is not None and self.high - self.low <= self.resolution

    @property
    def middle(self):
        return (self.low + self.high) / 2

    def next(self):
        if self.low is None and self.high is None:
            return self.guess
        if self.low is None:
            if self.high <= self.low_limit:
                raise SearchError(f"decision high at the lower limit {self.low_limit}")
            x = max(self.high - self.step, self.low_limit)
        elif self.high is None:
            if self.low >= self.high_limit:
                raise SearchError(f"decision low at the upper limit {self.high_limit}")
            x = min(self.low + self.step, self.high_limit)
        else:
            return self.middle
        self.step *= 2
        return x

    def record(self, x, high):
        self.count += 1
        if high:
            if self.low is not None and x <= self.low:
                raise SearchError(f"decision high at {x} below a low one at {self.low}")
            self.high = x if self.high is None else min(self.high, x)
        else:
            if self.high is not None and x >= self.high:
                raise SearchError(f"decision low at {x} above a high one at {self.high}")
            self.low = x if self.low is None else max(self.low, x)

    def run(self, evaluate, decided=()):
        """Search from the decisions already known, each an (x, high) pair, then by evaluate."""
        for x, high in decided:
            self.record(x, high)
        while not self.done:
            if self.count >= self.limit:
                raise SearchError(f"no conclusion after {self.limit} evaluations")
            x = self.next()
            self.record(x, bool(evaluate(x)))
        return self.middle


def trip_point(evaluate, step, resolution, guess=0.0, limit=INPUT_LIMIT):
    """Input at which the decisions turn high, within resolution."""
    return Bracket(guess, step, resolution, -limit, limit).run(evaluate)


def check_alternation(evaluate, low, high, previous, margin):
    """Decisions low at low - margin and high at high + margin, each after a low and after a high one.

    The four clocks run low-low, low-high, high-high and high-low (starting from the decision
    before them). Both trip points then lie between the two inputs, so a memory of the last
    decision is below high - low + 2 margin. A failure means a memory above margin.
    """
    below, above = low - margin, high + margin
    order = (below, below, above, above) if previous else (below, above, above, below)
    for x in order:
        expected = x == above
        if bool(evaluate(x)) != expected:
            raise SearchError(f"decision {'low' if expected else 'high'} at {x * 1e3:+.2f} mV after a "
                              f"{'high' if previous else 'low'} one, a memory of more than {margin * 1e3:.2f} mV")
        previous = expected


@dataclass
class Shares:
    """Steady shares of high decisions at zero input: none high up to code low, all from code high."""
    measured: dict
    low: int
    high: int

    def __call__(self, code):
        if not -CODE_LIMIT <= code <= CODE_LIMIT:
            raise ValueError(f"code {code} outside -63..63")
        if code in self.measured:
            return self.measured[code]
        if code < self.low:
            return 0.0
        if code > self.high:
            return 1.0
        raise ValueError(f"code {code} between {self.low} and {self.high} was not measured")


def code_shares(share, guess, limit=16, slack=SHARE_SLACK):
    """Shares around the codes at which zero input turns high, every code between them measured.

    The search gallops from guess to a code with no high decision and one with only high
    decisions, then measures the codes between them. A share of one more than slack codes
    below a share of zero is an error.
    """
    measured = {}

    def measure_at(code):
        if len(measured) >= limit:
            raise SearchError(f"no conclusion after {limit} codes")
        measured[code] = share(code)
        return measured[code]

    def bounds():
        zeros = [code for code, value in measured.items() if value == 0.0]
        low = max(zeros) if zeros else None
        ones = [code for code, value in measured.items() if value == 1.0 and (low is None or code > low)]
        high = min(ones) if ones else None
        return low, high

    measure_at(guess)
    step = 1
    while True:
        low, high = bounds()
        if low is None:
            lowest = min(measured)
            above = [code for code in measured if code > lowest + slack and measured[code] < 1.0]
            if measured[lowest] == 1.0 and above:
                raise SearchError(f"all decisions high at code {lowest} but not at code {min(above)}")
            code = lowest - step
            if code < -CODE_LIMIT:
                raise SearchError("decisions high at the lowest code")
        elif high is None:
            code = max(measured) + step
            if code > CODE_LIMIT:
                raise SearchError("decisions not all high at the highest code")
        else:
            break
        measure_at(max(-CODE_LIMIT, min(CODE_LIMIT, code)))
        step *= 2

    while True:
        low, high = bounds()
        gap = [code for code in range(low + 1, high) if code not in measured]
        if not gap:
            break
        measure_at(gap[len(gap) // 2])

    low, high = bounds()
    reversed_ones = [code for code, value in measured.items() if value == 1.0 and code < low - slack]
    if reversed_ones:
        raise SearchError(f"all decisions high at code {min(reversed_ones)} but none at code {low}")
    return Shares(measured, low, high)


def code_guess(untrimmed):
    """A positive code lowers the trip point by about three millivolts a code near zero."""
    code = round(untrimmed * 1e3 / CODE_GUESS_MV)
    return max(-CODE_LIMIT, min(CODE_LIMIT, code))


# reading the slicer

def decision(q, qb, vdd):
    """(high, resolved): high when q is above qb, resolved when they differ by half the supply."""
    if any(v is None or not math.isfinite(v) for v in (q, qb)):
        raise SimulationError(f"slicer outputs not readable: q={q}, qb={qb}")
    if not (-0.1 * vdd < min(q, qb) and max(q, qb) < 1.1 * vdd):
        raise SimulationError(f"slicer outputs outside the supply: q={q:.3f} V, qb={qb:.3f} V")
    if q == qb:
        raise SimulationError(f"slicer outputs equal at {q:.3f} V")
    return q > qb, abs(q - qb) >= vdd / 2


def check_resolved(clocks):
    """Decisions near a trip point may resolve late, but most must be clear at the read."""
    unresolved = sum(1 for clock in clocks if not clock[3])
    if clocks and unresolved > len(clocks) / 2:
        raise SimulationError(f"{unresolved} of {len(clocks)} decisions unresolved at the read")
    return unresolved


def check_log(lines):
    """Raise on the first line of ngspice output that reports a failure."""
    for line in lines:
        text = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        lowered = text.strip().lower()
        if lowered.startswith(FATAL[:2]) or any(word in lowered for word in FATAL[2:]):
            raise SimulationError(f"ngspice: {text.strip()}")
        if lowered.startswith("warning") and any(word in lowered for word in IGNORED_BY_NGSPICE):
            raise SimulationError(f"ngspice: {text.strip()}")


def interpolate(times, values, instant):
    """Value at instant, linear between the stored points around it."""
    if len(times) != len(values) or not times:
        raise SimulationError(f"{len(times)} time points against {len(values)} values")
    if not times[0] <= instant <= times[-1]:
        raise SimulationError(f"{instant:.4e} s outside the stored {times[0]:.4e} to {times[-1]:.4e} s")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SimulationError("time points out of order")
    index = bisect.bisect_left(times, instant)
    if times[index] == instant:
        return values[index]
    before, after = times[index - 1], times[index]
    share = (instant - before) / (after - before)
    return values[index - 1] + share * (values[index] - values[index - 1])


def transimpedance(zero, shifted, current):
    """Slicer input (ref less tia_out) per ampere into the tia's input, from its values at no
    current and at current."""
    if not current:
        raise SimulationError("no calibration current")
    ohms = (shifted - zero) / current
    if not (math.isfinite(ohms) and TRANSIMPEDANCE_RANGE[0] <= ohms <= TRANSIMPEDANCE_RANGE[1]):
        raise SimulationError(f"transimpedance of {ohms:.1f} ohm from the bench current, outside "
                              f"{TRANSIMPEDANCE_RANGE[0]:g} to {TRANSIMPEDANCE_RANGE[1]:g} ohm")
    return ohms


# front end deck

def deser_inputs(corner):
    """deser4 as its slicer and clock inputs see it: the transistors gated by d and clk, with the
    wire load of the nets they drive. The whole deserialiser doubled the bench's CPU time."""
    texts = [read_with_includes(corner.header), read_with_includes(corner.netlist)]
    try:
        return input_gates(texts, "deser4", ["d", "clk"], "deser4_inputs")
    except NetlistError as error:
        raise SimulationError(f"deserialiser load: {error}") from None


def deck_text(corner, title="offset of the even slicer with the line in high impedance", options=""):
    vdd = corner.vdd
    levels = [path for path in level_files(corner.netlist) if path.stem in ("rx_frontend", "clock_split")]
    lines = [title,
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {stdcell_library()}",
             *(f".include {path}" for path in levels),
             f".param vdd={vdd}",
             "vsupply vdd 0 {vdd}",
             "",
             "* line in high impedance, the bench current into the tia's input",
             "xpad line vdd 0 pad_esd",
             "iinput 0 line pwl(0 0)",
             "xfrontend line tia_out reference clk clkb " + " ".join(TRIM_NODES + ODD_TRIM_NODES),
             "+ q qb q_odd qb_odd vdd 0 rx_frontend",
             "xdeser q clk load_en deser3 deser2 deser1 deser0 vdd 0 deser4_inputs",
             "xdeser_odd q_odd clkb load_en odd3 odd2 odd1 odd0 vdd 0 deser4_inputs",
             *deser_inputs(corner),
             "",
             "* clock split of rx_bit, then controls through kit inverters",
             f"vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_RISE * 1e12:g}p {EDGE * 1e12:g}p "
             f"{EDGE * 1e12:g}p {(PERIOD / 2 - EDGE) * 1e12:g}p {PERIOD * 1e12:g}p)",
             "xclock clock_source clk clkb clock_mid vdd 0 clock_split",
             "vload load_en_n 0 {vdd}",
             "xload load_en load_en_n vdd 0 sg13g2_inv_1"]
    for node, bit in zip(TRIM_NODES, trim_bits(0)):
        lines.append(f"v{node} {node}_n 0 pwl(0 {vdd * (1 - bit):.6g})")
        lines.append(f"x{node} {node} {node}_n vdd 0 sg13g2_inv_1")
    for node, bit in zip(ODD_TRIM_NODES, trim_bits(0)):
        lines.append(f"v{node} {node}_n 0 {vdd * (1 - bit):.6g}")
        lines.append(f"x{node} {node} {node}_n vdd 0 sg13g2_inv_1")
    lines += ["",
              f".option {options}" if options else "",
              ".nodeset v(q)=0 v(qb)={vdd} v(q_odd)=0 v(qb_odd)={vdd}",
              ".save v(q) v(qb) v(reference) v(tia_out)",
              ".end", ""]
    return "\n".join(lines)


# ngspice as a shared library, paused once a clock

class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                        ctypes.c_void_p)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


class Source:
    """A pwl source that ngspice is given again, whole, at every change."""

    def __init__(self, name, level):
        self.name, self.level = name, level
        self.points = [(0.0, level)]

    def move(self, level, start):
        if level == self.level:
            return False
        self.points += [(start, self.level), (start + EDGE, level)]
        self.level = level
        return True

    def vector(self):
        return " ".join(f"{t:.6e} {v:.9g}" for t, v in self.points)


class FrontEnd:
    """One sample's front end in a paused transient: one evaluation a clock, set by the caller."""

    def __init__(self, corner, log_path, options=""):
        self.corner = corner
        self.options = options
        self.log_path = log_path
        self.output = []
        self.exited = None
        self.cycle = -1
        self.cpu = 0.0
        self.clocks = []
        self.code = 0
        self.previous = None
        self.level = 0.0
        self.inputs = Source("iinput", 0.0)
        self.transimpedance = NOMINAL_TRANSIMPEDANCE
        self.slicer_input = None
        self.started = False
        self.change = None
        self.bits = [Source(f"v{node}", corner.vdd * (1 - bit)) for node, bit in zip(TRIM_NODES, trim_bits(0))]
        self._start()

    def _start(self):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self.library = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"libngspice not found: {error}") from None
        self._callbacks = (PRINT(self._print), STATUS(lambda *args: 0), EXIT(self._exit))
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        workdir = self.corner.workdir
        workdir.mkdir(parents=True, exist_ok=True)
        spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not spiceinit.is_file():
            raise SimulationError(f"kit .spiceinit not found at {spiceinit}")
        shutil.copyfile(spiceinit, workdir / ".spiceinit")
        os.environ["PDK"] = "ihp-sg13g2"
        os.environ.setdefault("PDK_ROOT", "/opt/pdk")
        os.environ["OMP_NUM_THREADS"] = "1"
        os.chdir(workdir)
        deck = workdir / "offset.sp"
        deck.write_text(deck_text(self.corner, options=self.options))
        before = cpu_seconds()
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                  None, None, None, None)
        for command in ("set num_threads=1", "set noaskquit", f"source {deck.name}"):
            self._command(command)
        self.cpu += cpu_seconds() - before
        self._flush()

    def _print(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0

    def _flush(self):
        with open(self.log_path, "a") as handle:
            handle.write("\n".join(self.output) + "\n")
        lines, self.output = self.output, []
        check_log(lines)
        if self.exited is not None:
            raise SimulationError(f"ngspice exited with status {self.exited}; see {self.log_path}")

    def _command(self, text):
        if self.library.ngSpice_Command(text.encode()) != 0:
            self._flush()
            raise SimulationError(f"ngspice refused '{text}'; see {self.log_path}")

    def _vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1:
            raise SimulationError(f"ngspice holds no vector {name}")
        return info.contents.real[:info.contents.length]

    def _last(self, name):
        return self._vector(name)[-1]

    def _at(self, name, instant):
        return interpolate(self._vector("time"), self._vector(name), instant)

    def _run_to(self, instant, latest):
        self._command("delete all")
        self._command(f"stop when time > {instant:.6e}")
        if not self.started:
            stop = CLOCK_RISE + (MAX_CLOCKS + 1) * PERIOD
            self._command(f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}")
            self.started = True
        else:
            self._command("resume")
        self._flush()
        time = self._last("time")
        if not instant <= time <= latest:
            raise SimulationError(f"transient stopped at {time:.4e} s, not between {instant:.4e} and {latest:.4e} s")

    def _advance(self):
        """Run to the read instant of the next cycle and return the slicer's decision there. The
        slicer's inputs are kept from just before the clock edge.

        The inputs are interpolated from the stored points instead of stopping there, because every
        stop is a breakpoint that ngspice leaves with a tenth of its step."""
        self.cycle += 1
        rise = CLOCK_RISE + self.cycle * PERIOD
        before = cpu_seconds()
        try:
            # stop at the change first, because a pwl source altered in a paused run sets no
            # breakpoint at its new corners and a step across the input edge once put a 1.4 V
            # spike on tia_out
            if self.change is not None:
                self._run_to(self.change, self.change + EDGE)
                self.change = None
            self._run_to(rise + READ_AFTER, rise + READ_AFTER + PERIOD / 4)
            probe = rise - PROBE_BEFORE
            self.slicer_input = self._at("reference", probe) - self._at("tia_out", probe)
        finally:
            self.cpu += cpu_seconds() - before
        return decision(self._last("q"), self._last("qb"), self.corner.vdd)

    def _set(self, code, level):
        start = CLOCK_RISE + self.cycle * PERIOD + CHANGE_AFTER
        changed = []
        if self.inputs.move(level / self.transimpedance, start):
            changed.append(self.inputs)
        for source, bit in zip(self.bits, trim_bits(code)):
            if source.move(self.corner.vdd * (1 - bit), start):
                changed.append(source)
        for source in changed:
            self._command(f"alter @{source.name}[pwl] = [ {source.vector()} ]")
        self.change = start if changed else None
        self.code, self.level = code, level

    def settle(self):
        """Clocks at no input, then one at a calibration level, whose shift at the slicer inputs
        sets the transimpedance that turns every later level into the bench current."""
        for _ in range(SETTLE_CYCLES):
            high, _ = self._advance()
            self.previous = int(high)
        zero = self.slicer_input
        self._set(0, CALIBRATION_LEVEL)
        high, _ = self._advance()
        self.previous = int(high)
        current = CALIBRATION_LEVEL / self.transimpedance
        self.transimpedance = transimpedance(zero, self.slicer_input, current)

    def evaluate(self, code, level):
        """Decision of one clock at trim code and input offset (V, inp above the replica)."""
        if self.cycle < 0:
            raise SimulationError("the transient has not started")
        if self.cycle + 1 >= MAX_CLOCKS:
            raise SearchError(f"more than {MAX_CLOCKS} clocks")
        self._set(code, level)
        high, resolved = self._advance()
        self.clocks.append((code, level, int(high), int(resolved), self.slicer_input))
        self.previous = int(high)
        return high

    def share(self, code, level=0.0):
        """Share of high decisions at a code, from one clock."""
        return float(self.evaluate(code, level))


# one mismatch sample

@dataclass
class Result:
    untrimmed: float
    shares: Shares
    code: int
    status: str
    residual: float = None
    window: tuple = None
    margin: float = None

    @property
    def worst_residual(self):
        low, high = self.window
        return max(abs(low - self.margin), abs(high + self.margin))

    @property
    def memory_bound(self):
        low, high = self.window
        return high - low + 2 * self.margin


def measure(front_end, calibrate):
    """Trip point at code 0, the shares at zero input, the RTL's code and the trip point there."""
    try:
        untrimmed = trip_point(lambda level: front_end.evaluate(0, level), UNTRIMMED_STEP, UNTRIMMED_RESOLUTION)
    except SearchError as error:
        raise SearchError(f"trip point at code 0: {error}") from None
    try:
        shares = code_shares(front_end.share, code_guess(untrimmed))
    except SearchError as error:
        raise SearchError(f"shares at zero input: {error}") from None
    code, status = calibrate(shares)
    result = Result(untrimmed, shares, code, status)
    if status != "ok":
        return result
    if not -CODE_LIMIT <= code <= CODE_LIMIT:
        raise CalibrationFault(f"offset_cal accepted code {code}, outside -63..63")

    def at_code(level):
        return front_end.evaluate(code, level)

    # the share at the accepted code is that code's decision at zero input, so it opens the search
    decided = [(0.0, shares.measured[code] == 1.0)] if shares.measured.get(code) in (0.0, 1.0) else []
    try:
        bracket = Bracket(0.0, RESIDUAL_STEP, RESIDUAL_RESOLUTION, -INPUT_LIMIT, INPUT_LIMIT)
        result.residual = bracket.run(at_code, decided)
        result.window = (bracket.low, bracket.high)
    except SearchError as error:
        raise SearchError(f"trip point at code {code}: {error}") from None

    # widen the check until it holds, so a small memory bounds the residual instead of failing it
    for margin in MEMORY_MARGINS:
        try:
            check_alternation(at_code, bracket.low, bracket.high, front_end.previous, margin)
        except SearchError as error:
            failure = error
            continue
        result.margin = margin
        return result
    raise SearchError(f"trip point at code {code}: {failure}")


def rtl_calibration(decide):
    from tramline.calibration import accepted_code
    try:
        return accepted_code(decide, noise_mv_rms=0.0, seed=1)
    except (RuntimeError, OSError) as error:
        raise CalibrationFault(f"offset_cal did not run: {error}") from None


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(result, front_end, calibration_cpu):
    print(f"untrimmed_mv = {abs(result.untrimmed) * 1e3:.2f}")
    print(f"# trip point at code 0: {result.untrimmed * 1e3:+.2f} mV (inp above the replica)")
    print(f"# zero input: no decision high at code {result.shares.low}, all from code {result.shares.high}")
    print(f"code = {result.code}")
    print(f"# offset_cal: {result.status}")
    if result.residual is not None:
        low, high = result.window
        print(f"residual_mv = {result.worst_residual * 1e3:.2f}")
        print(f"# trip point at code {result.code}: {result.residual * 1e3:+.2f} mV, decisions low at "
              f"{(low - result.margin) * 1e3:+.2f} and high at {(high + result.margin) * 1e3:+.2f} mV "
              f"after either decision")
        print(f"memory_bound_mv = {result.memory_bound * 1e3:.2f}")
    print(f"# transimpedance from the bench current to the slicer inputs: {front_end.transimpedance:.1f} ohm")
    print(f"clocks = {len(front_end.clocks)}")
    unresolved = check_resolved(front_end.clocks)
    print(f"# {unresolved} of {len(front_end.clocks)} decisions unresolved at the read")
    print(f"ngspice_cpu_s = {front_end.cpu:.2f}")
    if front_end.clocks:
        print(f"# {front_end.cpu / len(front_end.clocks):.2f} CPU s a clock, setup included")
    print(f"calibration_cpu_s = {calibration_cpu:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tramline.offset")
    parser.add_argument("--reltol", type=float, help="ngspice reltol, to check the numerical spread of the trip points")
    args = parser.parse_args(argv)
    corner = Corner.from_environment()
    log_path = corner.workdir / "ngspice.log"
    # plain Newton is skipped, because the operating point always failed it and converged by gmin
    # stepping, which starts from zero
    options = "noopiter" + (f" reltol={args.reltol:g}" if args.reltol else "")
    front_end = FrontEnd(corner, log_path, options)
    front_end.settle()
    spent = []

    def calibrate(decide):
        before = children_cpu_seconds() + cpu_seconds()
        answer = rtl_calibration(decide)
        spent.append(children_cpu_seconds() + cpu_seconds() - before)
        return answer

    try:
        result = measure(front_end, calibrate)
        check_resolved(front_end.clocks)
    finally:
        with open(corner.workdir / "clocks.txt", "w") as handle:
            handle.write("code input_mv high resolved slicer_input_mv\n")
            for code, level, high, resolved, slicer_input in front_end.clocks:
                handle.write(f"{code} {level * 1e3:.4f} {high} {resolved} {slicer_input * 1e3:.4f}\n")
        print(f"# ngspice {front_end.cpu:.2f} CPU s for {len(front_end.clocks)} clocks")
    report(result, front_end, sum(spent))
    if result.status != "ok":
        raise CalibrationFault(f"offset_cal failed: {result.status}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, SearchError, CalibrationFault, ValueError, OSError) as error:
        print(f"offset failed: {error}", file=sys.stderr)
        sys.exit(1)
