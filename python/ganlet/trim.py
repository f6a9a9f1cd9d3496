"""Ganlet production trim"""

import ctypes
import ctypes.util
import math
import numbers
import os
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .cost import Cost, CostError, statistics
from .deck import DeckError, check_cosim, project_lines
from .settle import FIT_FIRST, FIT_LAST, settle

LSB_AMPS = 32e-9
FULL_SCALE = 31
MOST_STEPS = 8

CYCLE = 1e-6
# Each reading averages two cycles after a write. The samples carry no noise, so a longer mean only
# thins the DAC's settling tail in the first of them (about 1 nA after a 6 LSB step).
AVERAGE_CYCLES = 2
# the bench samples iout 100 ns before phi1 ends
SAMPLE_AT = 0.4e-6
# The tester sets trim_code and raises trim_we in the middle of phi2, after the last sample of a
# window. The register takes the code on the next rising clk edge, and trim_we falls a quarter
# cycle after that edge, before the window's first sample.
CHANGE_AT = 0.75e-6
# a run that writes nothing after its last reading stops this long after it
LAST_MARGIN = 0.05e-6
WRITE_END = 0.25e-6
WRITE_TRIES = 3
# tester pins move with 2 ns edges, as the bench's codes do, and trim_we follows the code
PIN_EDGE = 2e-9
PIN_DELAY = 10e-9
PIN_SETTLE = 20e-9
# the register's own outputs, ahead of the wiring to the DAC
HELD_BITS = tuple(f"v(xdut.xtrim.xregister.held{bit})" for bit in range(6))
TIME_STEP = 5e-9
# The register check's last write lands on the edge of cycle FIT_FIRST. In the -40 C run of the
# clean-clone CI of revision 68933e5 (typical, sample 1), a DAC step of 6 LSB left about 1 nA
# (0.6 %) in that cycle's sample, 400 ns after the edge, and the off sample moved the fit's real
# mode 1.2 times its allowance from the filter's, so the trim runs fit from a cycle later.
FIT_START = FIT_FIRST + 1
# a reading beyond this is a broken run, not an offset
PLAUSIBLE_AMPS = 100e-6

TRIM_CELSIUS = 27.0
END_CELSIUS = (-40.0, 85.0)
OUTPUT_CURRENT = "vadc#branch"
LIBRARY = "/usr/local/lib/libngspice.so"


class TrimError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int                   # signed: negative means code5 = 1
    untrimmed: float            # amps at code 0
    residual: float             # amps at the chosen code
    steps: list = field(default_factory=list)   # (code, amps) in the order measured


def code_bits(code):
    """Levels of code0 .. code5 (0 or 1) for a signed code; code5 = 0 adds current to iout."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or abs(code) > FULL_SCALE:
        raise TrimError(f"code {code!r} is not an integer within +-{FULL_SCALE}")
    magnitude = abs(int(code))
    return tuple((magnitude >> bit) & 1 for bit in range(5)) + (int(code < 0),)


def _reading(value, code):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"the measurement at code {code:+d} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"the measurement at code {code:+d} is not finite: {value!r}")
    return value


def trim(measure, lsb=LSB_AMPS, most_steps=MOST_STEPS):
    """Run the tester's sequence against measure(code) -> amps out of iout, and keep the best code."""
    if not (isinstance(lsb, numbers.Real) and math.isfinite(lsb) and lsb > 0):
        raise TrimError(f"the LSB must be a positive number of amps, not {lsb!r}")
    steps = []

    def read(code):
        amps = _reading(measure(code), code)
        steps.append((code, amps))
        return amps

    # measure the offset at code 0
    untrimmed = read(0)

    # compute the cancelling code and verify it
    magnitude = min(math.floor(abs(untrimmed) / lsb + 0.5), FULL_SCALE)
    best = -magnitude if untrimmed > 0 else magnitude
    best_residual = read(best)

    # step one code at a time while the residual improves
    direction = -1 if best_residual > 0 else 1
    code = best
    for _ in range(most_steps):
        if best_residual == 0 or abs(code + direction) > FULL_SCALE:
            break
        code += direction
        residual = read(code)
        if abs(residual) >= abs(best_residual):
            break
        best, best_residual = code, residual
    return TrimResult(best, untrimmed, best_residual, steps)


def worst_end(*residuals):
    """The residual of largest magnitude, with its sign."""
    if not residuals:
        raise TrimError("no residual to compare")
    if any(isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) for value in residuals):
        raise TrimError(f"a residual is not a finite number: {residuals!r}")
    return max((float(value) for value in residuals), key=abs)


# ngspice shared library

_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|is not a valid|undefined parameter|unable to open|could not find|"
                    r"unknown subckt|too (few|many) parameters", re.I)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One ngspice shared-library session. The library keeps global state, so a process has one."""

    _instance = None

    def __new__(cls, *args, **kwargs):
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._ready = False
        return cls._instance

    def __init__(self, library=None, init_dir=None, log=None):
        if self._ready:
            return
        path = library or (LIBRARY if Path(LIBRARY).exists() else ctypes.util.find_library("ngspice"))
        if not path:
            raise SimulationError("the ngspice shared library is not installed")
        self.lines = []
        self.log = log
        self.exited = None
        self.library = ctypes.CDLL(path)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (_SendChar(self._print), _SendStat(lambda *_: 0), _ControlledExit(self._exit))
        self.library.ngSpice_Init(*self._callbacks, None, None, None, None)
        self._ready = True

        # load the start-up file by hand, because the library ignores SPICE_USERINIT_DIR
        folder = init_dir or os.environ.get("SPICE_USERINIT_DIR")
        if folder:
            start = Path(folder, ".spiceinit")
            if not start.is_file():
                raise SimulationError(f"SPICE_USERINIT_DIR names {folder}, which has no .spiceinit")
            self.command(f"source {start}")
        self.command("set num_threads=1")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        line = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, immediate, quit, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        if self.exited is not None:
            raise SimulationError(f"ngspice has exited (status {self.exited})")
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        said = self.lines[start:]
        problems = [line.strip() for line in said if _ERROR.search(line)]
        if status or problems or self.exited is not None:
            detail = "; ".join(problems[:3]) or f"status {status}, exit {self.exited}"
            raise SimulationError(f"ngspice failed on '{text}': {detail}")
        return said

    def source(self, deck):
        title = Path(deck).read_text().split("\n", 1)[0].lstrip("* ").strip().lower()
        said = self.command(f"source {deck}")
        if not any(line.strip().lower() in (f"circuit: * {title}", f"circuit: {title}") for line in said):
            raise SimulationError(f"ngspice did not load {deck}")

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.v_realdata or pointer.contents.v_length <= 0:
            raise SimulationError(f"ngspice has no vector {name}")
        info = pointer.contents
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()


class Transient:
    """A transient that pauses at chosen times, so that sources can be altered between windows."""

    def __init__(self, spice, deck, cycles, start_node=None):
        self.spice = spice
        self.started = False
        self.pins = {}
        self.cycles = cycles
        self.seconds = 0.0
        self.reached = 0.0
        spice.source(deck)
        if start_node:
            self._start_gates(start_node)
        spice.command("delete all")
        spice.command(f"save {OUTPUT_CURRENT} {' '.join(HELD_BITS)}")

    def _start_gates(self, node):
        """Set the fixture's gate_start to the voltage of node in an operating point, then rebuild the circuit."""
        self.spice.command("op")
        volts = self.spice.vector(node)
        if len(volts) != 1 or not 0.3 < volts[0] < 2.0:
            raise SimulationError(f"the operating point gives no usable start voltage at {node}")
        self.spice.command(f"alterparam gate_start = {volts[0]:.6f}")
        self.spice.command("reset")

    def run_to(self, when):
        if when > self.cycles * CYCLE:
            raise SimulationError(f"the run is {self.cycles} cycles long and can't reach {when * 1e6:.2f} us")
        # clear the last stop, which would otherwise hold at every later time point
        if self.started:
            self.spice.command("delete all")
        self.spice.command(f"stop when time > {when:.9e}")
        begun = time.perf_counter()
        self.spice.command("resume" if self.started else f"tran {TIME_STEP:.3e} {self.cycles * CYCLE:.9e}")
        self.seconds += time.perf_counter() - begun
        self.started = True
        times = self.spice.vector("time")
        if times[-1] < when:
            raise SimulationError(f"the transient stopped at {times[-1] * 1e6:.3f} us, before {when * 1e6:.3f} us")
        self.reached = times[-1]

    def cost(self):
        """Cycles simulated so far, and ngspice's count of timepoints and Newton iterations."""
        try:
            return Cost(self.reached / CYCLE, *statistics(self.spice.command("rusage tranpoints traniter")))
        except CostError as error:
            raise SimulationError(str(error)) from None

    def close(self):
        self.spice.command("delete all")
        self.spice.command("remcirc")
        self.spice.command("destroy all")

    def set_pin(self, source, volts):
        """Move a tester pin to volts with a 2 ns edge, starting a little after the present time.

        The edge falls inside the running transient rather than at the point where it resumes,
        because an input bridge can miss an edge that starts exactly there.
        """
        now = self.reached + PIN_DELAY
        before = self.pins.get(source, 0.0)
        self.spice.command(f"alter @{source}[pwl] = [ 0 {before:.6g} {now:.9e} {before:.6g} "
                           f"{now + PIN_EDGE:.9e} {volts:.6g} ]")
        self.pins[source] = volts

    def _strobe(self, bits, high):
        """Set trim_code to bits and strobe trim_we across the next rising clock edge."""
        for bit, level in enumerate(bits):
            self.set_pin(f"vtrim_code{bit}", level * high)
        self.run_to(self.reached + PIN_SETTLE)
        self.set_pin("vtrim_we", high)
        edge = (math.floor(self.reached / CYCLE + 1e-9) + 1) * CYCLE
        self.run_to(edge + WRITE_END)
        self.set_pin("vtrim_we", 0.0)
        return tuple(int(self.spice.vector(node)[-1] > high / 2) for node in HELD_BITS)

    def write_code(self, code, high, report=None):
        """Write a code through the trim register as a tester does, and read the register's own outputs back.

        A write that the co-simulated register missed is made again, at most WRITE_TRIES times in all,
        each time after a write of the missed bits at their other level, and reported.
        """
        wanted = code_bits(code)
        held = self._strobe(wanted, high)
        for attempt in range(2, WRITE_TRIES + 1):
            if held == wanted:
                return
            if report:
                report(f"trim: the register holds {held} after writing code {code:+d} {wanted}, writing it again")
            self._strobe(tuple(1 - level if got != level else level for got, level in zip(held, wanted)), high)
            held = self._strobe(wanted, high)
        if held != wanted:
            raise SimulationError(f"the register holds {held} after {WRITE_TRIES} writes of code {code:+d} {wanted}")

    def check_register(self, high, code=0):
        """Write every bit of the register high and low before the fit window, as a tester's first check
        of a part, and then code.

        It also brings the co-simulation in step. A bit whose first rise came later was at times never
        passed on, in the stand-in trim tests, until it had been written low once after a missed rise.
        """
        self._strobe((1,) * 6, high)
        self._strobe((0,) * 6, high)
        self.write_code(code, high)
        # the last write lands a whole cycle or more before the fit window's first sample
        if self.reached >= (FIT_START - 1) * CYCLE + SAMPLE_AT:
            raise SimulationError(f"the register check ran to {self.reached * 1e6:.2f} us, into the fit window")

    def samples(self, first_cycle, count, last=False):
        """Output current sampled in cycles first_cycle .. first_cycle + count - 1; a last reading is followed by no write."""
        self.run_to((first_cycle + count - 1) * CYCLE + (SAMPLE_AT + LAST_MARGIN if last else CHANGE_AT))
        times, amps = self.spice.vector("time"), self.spice.vector(OUTPUT_CURRENT)
        if len(times) != len(amps) or len(times) < 2:
            raise SimulationError("the time and output current vectors do not match")
        samples = np.interp((np.arange(first_cycle, first_cycle + count) * CYCLE) + SAMPLE_AT, times, amps)
        if not np.all(np.isfinite(samples)) or np.abs(samples).max() > PLAUSIBLE_AMPS:
            raise SimulationError(f"the output current reads {samples.mean():.4g} A, which no working macro gives")
        return samples

    def settled(self, last=False):
        """The settled output, extrapolated from the fit window."""
        return settle(self.samples(FIT_START, FIT_LAST + 1 - FIT_START, last), FIT_START)

    def average(self, first_cycle, start, count=AVERAGE_CYCLES):
        """Mean output current of cycles first_cycle .. first_cycle + count - 1, less what is left of the start transient."""
        cycles = np.arange(first_cycle, first_cycle + count)
        return float(np.mean(self.samples(first_cycle, count) - start.transient(cycles)))


def _windows(run, high, report):
    """A measure(code) that extrapolates code 0 from the fit window, then reads the next window of the running transient."""
    window = {"next": FIT_LAST + 1, "code": 0, "start": None}

    def measure(code):
        if window["start"] is None:
            if code != 0:
                raise TrimError(f"the first reading is of code 0, not {code:+d}")
            window["start"] = run.settled()
            amps = window["start"].value
            report(f"trim: code +0 reads {amps * 1e9:+.2f} nA (extrapolated from cycles {FIT_START} to {FIT_LAST}, "
                   f"{window['start'].describe()})")
            return amps
        if code != window["code"]:
            run.write_code(code, high, report)
            window["code"] = code
        amps = run.average(window["next"], window["start"])
        report(f"trim: code {code:+d} reads {amps * 1e9:+.2f} nA (cycles {window['next']} to {window['next'] + AVERAGE_CYCLES - 1})")
        window["next"] += AVERAGE_CYCLES
        return amps

    return measure


def trim_transient(spice, deck, high, lsb=LSB_AMPS, most_steps=MOST_STEPS, report=print, start_node=None):
    """Play the trim sequence inside one transient of deck. Returns the result and the transient."""
    cycles = FIT_LAST + 1 + AVERAGE_CYCLES * (1 + most_steps) + 1
    run = Transient(spice, deck, cycles, start_node)
    run.check_register(high)
    measure = _windows(run, high, report)

    result = trim(measure, lsb, most_steps)
    return result, run


def injected_trims(spice, deck, high, currents, lsb=LSB_AMPS, most_steps=MOST_STEPS, report=print, start_node=None):
    """One trim for each injected current, in turn inside one transient. Returns the results and the transient."""
    cycles = FIT_LAST + 1 + AVERAGE_CYCLES * (len(currents) * (2 + most_steps) - 1) + 1
    run = Transient(spice, deck, cycles, start_node)
    run.check_register(high)
    measure = _windows(run, high, report)

    results = []
    for current in currents:
        # the injection and the DAC sit outside the loop, so they act at once
        spice.command(f"alter iinject dc={current:.6e}")
        report(f"trim: {current * 1e9:+.1f} nA injected")
        results.append(trim(measure, lsb, most_steps))
    return results, run


def fixed_code_run(spice, deck, code, high, start_node=None, cycles=FIT_LAST + 2):
    """Settled output current with a fixed code, extrapolated from the fit window. Returns the fit and the transient,
    which can run on to cycles."""
    run = Transient(spice, deck, cycles, start_node)
    run.check_register(high, code=code)
    return run.settled(last=True), run


def split_processes(config, root="."):
    """Processes with a corner at each end of the temperature range, from a sign-off configuration.

    The configuration's [[corner]] entries are read together with those of every file that it includes, whose
    paths are relative to root, the project's root.
    """
    corners, waiting, seen = [], [Path(config)], set()
    while waiting:
        path = waiting.pop()
        path = path if path.is_absolute() else Path(root) / path
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SimulationError(f"can't read the corners of {path}: {error}") from None
        included = table.get("include", [])
        waiting += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        corners += table.get("corner", [])
    ends = {}
    for corner in corners:
        try:
            process, celsius = str(corner["process"]), float(corner["temp"])
        except (KeyError, TypeError, ValueError):
            raise SimulationError(f"a corner of {config} has no process or temperature: {corner!r}") from None
        ends.setdefault(process, set()).add(celsius)
    if not ends:
        raise SimulationError(f"{config} and the files it includes list no corner")
    return {process for process, temperatures in ends.items() if set(END_CELSIUS) <= temperatures}


def write_deck(path, title, header, netlist, macro, fixture, celsius, inject=None, start=None):
    """A deck of the macro in its fixture with iin open, at a temperature that overrides the header's.

    The macro, fixture and start files are read in as signoff reads a deck, so that $ROOT is filled, and the
    trim register's model must exist.
    """
    for name in (header, netlist):
        if any(character.isspace() for character in str(name)):
            raise SimulationError(f"ngspice can't include a path with a space: {name}")
    lines = [f"* {title}",
             f".include {header}",
             f".temp {celsius:g}",
             f".include {netlist}"]
    try:
        for name in (macro, fixture, *([start] if start else [])):
            lines += project_lines(name)[1:]
        lines += ["xdut avdd avss dvdd iin iout iref clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 "
                  "trim_code4 trim_code5 ganlet",
                  # keep the open input defined with 1 pA at most
                  "rtie iin 0 1e12",
                  # positive current flows out of iout into the ADC
                  f"iinject 0 iout dc {inject or 0:.6e}",
                  ".end"]
        text = check_cosim("\n".join(lines) + "\n")
    except DeckError as error:
        raise SimulationError(str(error)) from None
    Path(path).write_text(text)
    return Path(path)
