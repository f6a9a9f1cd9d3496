"""Block runs for the model"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from .coefficients import adaptors, choose_units, reference_ladder
from .deck import DeckError, run

# copy units of 0.3 x 12 um on each gate of a delay, beyond the cell's own 70: the holding gate's
# copies (spice/wave_filter.spice), matched on the sampling gate by its damping copy and dummies
LOADS = {"c0": 36, "l1": 70, "c2": 165}
UNIT_WIDTH_UM = 0.3

CYCLE = 1e-6
# the benches read iout and the held currents 100 ns before phi1 ends
SAMPLE_AT = 0.4e-6
# corrections and hold inputs change in phi2, well away from any sampling edge
CHANGE_AT = 0.7e-6
EDGE = 2e-9
START_CYCLES = 3
LEVELS = 17
SPAN = 4e-6
TIME_STEP = 5e-9
MAX_STEP = 50e-9
# a reading beyond this is a broken run, not a held current
PLAUSIBLE_AMPS = 50e-6

# noise integration, far beyond the sampling loop's 3.5 to 13.6 MHz crossover
NOISE_FROM_HZ = 1e3
NOISE_TO_HZ = 1e9
NOISE_POINTS_PER_DECADE = 20
# the transimpedance of the diode-connected cell is read well below its loop's bandwidth
TRANSFER_HZ = 1e3
BOLTZMANN = 1.380649e-23

class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transfer:
    """Held current in one cycle against the next: out = pedestal + gain i + a2 i^2 + a3 i^3 (A).

    pedestal and gain are the value and slope at zero, so they are the small-signal figures.
    residual is the rms misfit of the points (A), span the largest |i| among them (A).
    """
    pedestal: float
    gain: float
    a2: float
    a3: float
    residual: float
    points: int
    span: float

    def __call__(self, current):
        return self.pedestal + self.gain * current + self.a2 * current ** 2 + self.a3 * current ** 3


@dataclass(frozen=True)
class CellNoise:
    """Sampled noise of one transfer: the held current's rms error per sample by source, and how it was found.

    Each figure is one sample's rms current (A). Thermal noise is every part of a device's noise but its
    flicker parts: channel, induced gate, junction and parasitic resistance noise."""
    amps: float                 # thermal noise of the cells and every device but the copies and the bias generator
    gate_volts: float           # the same as rms gate voltage
    ohms: float                 # io current to gate voltage at TRANSFER_HZ
    partner_amps: float         # share of the holding partner's thermal noise
    left_out_volts: float       # the bias generator's rms gate voltage, integrated as white
    kt_c_added: bool            # the switch made no noise, so kT/C of the gate was added
    contributions: dict = field(default_factory=dict)   # device -> rms gate volts
    flicker_amps: float = 0.0           # flicker noise of the cells, as the pair samples it
    partner_flicker_amps: float = 0.0   # the partner's share of it
    copies_amps: float = 0.0            # thermal noise of the copies on the update node
    copies_flicker_amps: float = 0.0    # their flicker noise, sampled once
    before_amps: float = 0.0            # every device but the copies and the bias generator, all white
    partner_before_amps: float = 0.0    # the partner's share of it
    frequencies: np.ndarray = None      # the run's frequencies (Hz)
    bias_density: np.ndarray = None     # the bias generator's density as held current (A/sqrt(Hz))
    diodes: dict = field(default_factory=dict)          # thermal noise of each reference diode's node
    diodes_flicker: dict = field(default_factory=dict)  # its flicker noise, sampled once


def fit_transfer(inputs, outputs):
    """Cubic least-squares fit of outputs against inputs (A)."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 6:
        raise BlockError(f"a cubic fit needs at least 6 pairs, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BlockError("a reading of the transfer is not a finite number")
    scale = np.abs(x).max()
    if not scale > 0 or x.min() > -0.5 * scale or x.max() < 0.5 * scale:
        raise BlockError("the readings do not spread over both signs")

    # fit in units of the span, so the columns are of one size
    t = x / scale
    basis = np.column_stack([t ** power for power in range(4)])
    solution, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < 4:
        raise BlockError("the readings do not fix a cubic")
    residual = float(np.sqrt(np.mean((basis @ solution - y) ** 2)))
    pedestal, gain, a2, a3 = (solution[power] / scale ** power for power in range(4))
    return Transfer(float(pedestal), float(gain), float(a2), float(a3), residual, int(x.size), float(scale))


def staircase(levels=LEVELS, span=SPAN):
    """Held levels from -span to +span."""
    if levels < 6:
        raise BlockError(f"a cubic fit needs at least 6 levels, not {levels}")
    return np.linspace(-span, span, levels)


def interleaved(values):
    """The values in an order that jumps across the range: both ends first, then inwards."""
    ordered = np.sort(values)
    result = []
    while len(ordered):
        result.append(ordered[0])
        if len(ordered) > 1:
            result.append(ordered[-1])
        ordered = ordered[1:-1]
    return np.array(result)


def _pwl(values, first_cycle):
    """PWL of a current that takes values[k] from CHANGE_AT of the cycle before first_cycle + k."""
    points = ["0 0"]
    level = 0.0
    for index, value in enumerate(values):
        when = (first_cycle + index - 1) * CYCLE + CHANGE_AT
        if value != level:
            points.append(f"{when:.9e} {level:.6e} {when + EDGE:.9e} {value:.6e}")
            level = value
    return "pwl(" + " ".join(points) + ")"


def _absolute(path, name):
    path = Path(path).resolve()
    if not path.is_file():
        raise BlockError(f"{name} {path} does not exist")
    if any(character.isspace() for character in str(path)):
        raise BlockError(f"ngspice can't include a path with a space: {path}")
    return path


def _fixture(header, netlist, title):
    return [f"* {title}",
            f".include {_absolute(header, 'the header')}",
            f".include {_absolute(netlist, 'the netlist')}",
            "",
            "* supplies and bias",
            "vavdd avdd 0 {vdd}",
            "vdvdd dvdd 0 {dvdd}",
            "vavss avss 0 0",
            "iref iref 0 10u",
            "xbias avdd avss iref vbp vcp vcn idac bias_generator",
            "vdac idac 0 0.9",
            "xwire_vbp vbp avdd cparasitic c=150f",
            "xwire_vcp vcp avdd cparasitic c=150f",
            "xwire_vcn vcn avss cparasitic c=150f"]


def _clocks():
    return ["",
            "* 1 MHz clock through 1 kOhm, high (phi1) for the first half, into the macro's clock generator",
            "vclk clk_drive 0 pulse({dvdd} 0 500n 2n 2n 498n 1u)",
            "rclk clk_drive clk 1k",
            "xclock avdd dvdd avss clk phi1 phi2 phi1e phi1eb phi2e phi2eb dvdd avss clock_generator",
            "xwire_phi1 phi1 avss cparasitic c=150f",
            "xwire_phi2 phi2 avss cparasitic c=150f",
            "xwire_phi1e phi1e avss cparasitic c=100f",
            "xwire_phi1eb phi1eb avss cparasitic c=100f",
            "xwire_phi2e phi2e avss cparasitic c=100f",
            "xwire_phi2eb phi2eb avss cparasitic c=100f"]


def _gate_load(name, gate, units):
    # dummies in saturation with their drains on avdd, as the delay bench loads its gates
    if units <= 0:
        return []
    return [f"xload_{name} avdd {gate} avss avss sg13_hv_nmos w={units * UNIT_WIDTH_UM:.4g}u l=12u ng={units} m=1"]


def _delay(name, units, sampling, holding, pass_on, steer_on):
    """One delay as spice/delay.spice builds it, with a meter in series with each cell."""
    return ["",
            f"* delay {name}: {units} copy units on each gate",
            f"xsample_{name} avdd avss ws_{name} gs_{name} {sampling} vbp vcp vcn memory_cell",
            f"xhold_{name} avdd avss wh_{name} gh_{name} {holding} vbp vcp vcn memory_cell",
            f"vsample_{name} w_{name} ws_{name} 0",
            f"vhold_{name} w_{name} wh_{name} 0",
            f"xpass_{name} w_{name} {pass_on} u_{name} avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
            f"xsteer_{name} dump_{name} {steer_on} u_{name} avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
            f"xdump_{name} avdd avss dump_{name} dump_gate_{name} avdd avss vbp vcp vcn memory_cell",
            f"xwire_w_{name} w_{name} avss cparasitic c=40f",
            f"xwire_u_{name} u_{name} avss cparasitic c=60f",
            f"xwire_dump_{name} dump_{name} avss cparasitic c=20f",
            *_gate_load(f"sample_{name}", f"gs_{name}", units),
            *_gate_load(f"hold_{name}", f"gh_{name}", units)]


def _output_hold(h1_phase, h2_phase, y_pass, y_steer, h_pass, out_pass, out_pass_p):
    """The output hold as spice/wave_filter.spice builds it, with the ADC model at iout."""
    return ["",
            "* output hold and the ADC model: 1.5 V behind 1 kOhm, 2 pF at the pin",
            f"xhold1 avdd avss h1 gout1 {h1_phase} vbp vcp vcn memory_cell",
            f"xhold2 avdd avss h2 gout2 {h2_phase} vbp vcp vcn memory_cell",
            f"xy_pass y {y_pass} h1 avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
            f"xy_steer y_dump {y_steer} y avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
            "xy_dump avdd avss y_dump y_dump_gate avdd avss vbp vcp vcn memory_cell",
            f"xh_pass h1 {h_pass} h2 avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
            f"xout_pass h2 {out_pass} iout avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
            f"xout_pass_p h2 {out_pass_p} iout avdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1",
            "xwire_y y avss cparasitic c=60f",
            "xwire_h1 h1 avss cparasitic c=30f",
            "xwire_h2 h2 avss cparasitic c=40f",
            "xwire_y_dump y_dump avss cparasitic c=20f",
            "xwire_iout iout avss cparasitic c=50f",
            "cadc iout 0 2p",
            "radc iout adc 1k",
            "vadc adc 0 1.5"]


def run_ngspice(deck, log):
    """Run a deck in batch mode on one thread; any error or a non-zero exit raises."""
    try:
        run(deck, log)
    except DeckError as error:
        raise BlockError(f"ngspice failed on {Path(deck).name}: {error}") from None
    return Path(log).read_text(errors="replace")


def _read_table(path, columns, scale="time"):
    """The columns of an ngspice wrdata file with one scale column (time, or a dc sweep's) and a header of names."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from None
    if names[:1] != [scale] or data.shape[1] != len(names) or data.shape[0] < 10:
        raise BlockError(f"{path} is not a table of {scale} and {len(columns)} vectors")
    found = {}
    for column in columns:
        matches = [index for index, name in enumerate(names) if name.lower() == column.lower()]
        if len(matches) != 1:
            raise BlockError(f"{path} has no column {column}")
        found[column] = data[:, matches[0]]
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path} holds a value that is not finite")
    return data[:, 0], found


def _readings(times, values, cycles, currents=True):
    """values 100 ns before phi1 ends in each of these cycles."""
    when = np.asarray(cycles) * CYCLE + SAMPLE_AT
    if times[0] > when.min() or times[-1] < when.max():
        raise BlockError(f"the run stopped at {times[-1] * 1e6:.3f} us, before its last reading")
    readings = np.interp(when, times, values)
    if currents and np.abs(readings).max() > PLAUSIBLE_AMPS:
        raise BlockError(f"a held current reads {np.abs(readings).max() * 1e6:.1f} uA, which no working cell gives")
    return readings


def transfer_deck(path, header, netlist, loads, levels=LEVELS, span=SPAN, hold=True, title=None, probes=(),
                  max_step=MAX_STEP):
    """Write the deck of the delays' and the output hold's transfers, saving the probes (vectors) beside the
    meters. Returns its length in cycles and the currents fed into y, one a cycle from START_CYCLES on."""
    targets = staircase(levels, span)
    # each level: a correction cycle, then a free cycle whose pair is read
    cycles = START_CYCLES + 2 * levels + 1
    lines = _fixture(header, netlist, title or "Ganlet delay transfers")
    lines += _clocks()
    for name, units in loads.items():
        lines += _delay(name, units, "phi1e phi1eb", "phi2e phi2eb", "phi1", "phi2")
        # x' = x - i(u), since the holding cell's meter reads x and the correction enters w
        # The ideal source stands for the adaptors' cascoded copy outputs, whose own output
        # conductance and capacitance this deck leaves out; u keeps its 60 fF wire load.
        steps = np.diff(np.concatenate([[0.0], targets]))
        pattern = np.zeros(cycles - START_CYCLES)
        pattern[0::2][:levels] = -steps
        lines.append(f"icor_{name} 0 u_{name} {_pwl(pattern, START_CYCLES)}")
    held = []
    if hold:
        lines += _output_hold("phi1e phi1eb", "phi2e phi2eb", "phi1", "phi2", "phi2", "phi1", "phi1eb")
        # current into y, one level a cycle, in an order that jumps across the range
        held = np.concatenate([interleaved(targets), interleaved(targets)[::-1]])[:cycles - START_CYCLES - 1]
        lines.append(f"iy 0 y {_pwl(held, START_CYCLES)}")

    # start state: every holding gate at the dump gate's voltage, read from an operating point
    gates = [f"gh_{name}" for name in loads] + (["gout2"] if hold else [])
    first = next(iter(loads), None)
    lines += ["", ".param gate_start=0.9"]
    lines += [f".ic v({gate})={{gate_start}}" for gate in gates]
    meters = [f"i(vhold_{name})" for name in loads] + (["i(vadc)"] if hold else []) + list(probes)
    reference = f"dump_gate_{first}" if first else "y_dump_gate"
    lines += ["",
              ".control",
              "set num_threads=1",
              "op",
              f"let start = v({reference})",
              "alterparam gate_start = $&start",
              "reset",
              f"save {' '.join(meters)}",
              f"tran {TIME_STEP:.3g} {cycles * CYCLE:.6g} 0 {max_step:.3g}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {Path(path).with_suffix('.txt').name} {' '.join(meters)}",
              ".endc",
              ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return cycles, held


@dataclass(frozen=True)
class TransferRun:
    """Readings of one transfer run: the pairs that each transfer is fitted to, and the probes."""
    pairs: dict                 # name -> (inputs, outputs), the delays' (x_n, x_n+1) and the hold's (into y, iout)
    probes: dict                # meter or probe -> its value 100 ns before phi1 ends in every cycle of the run
    cycles: int


def transfer_run(header, netlist, folder, loads=None, levels=LEVELS, span=SPAN, hold=True, name="transfers",
                 probes=(), max_step=MAX_STEP):
    """Run the transfer deck of the delays (name -> copy units) and of the output hold; see transfers()."""
    loads = dict(LOADS if loads is None else loads)
    for delay, units in loads.items():
        if not isinstance(units, int) or isinstance(units, bool) or not 0 <= units <= 400:
            raise BlockError(f"the load of {delay} must be a whole number of units, not {units!r}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    cycles, held = transfer_deck(deck, header, netlist, loads, levels, span, hold, probes=probes, max_step=max_step)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    run_ngspice(deck, folder / f"{name}.log")

    columns = [f"i(vhold_{delay})" for delay in loads] + (["i(vadc)"] if hold else [])
    times, table = _read_table(folder / f"{name}.txt", columns + list(probes))
    pairs = {}
    free = START_CYCLES + 1 + 2 * np.arange(levels)
    for delay in loads:
        x = _readings(times, table[f"i(vhold_{delay})"], np.concatenate([free, free + 1]))
        pairs[delay] = (x[:levels], x[levels:])
    if hold:
        out = _readings(times, table["i(vadc)"], START_CYCLES + 1 + np.arange(len(held)))
        pairs["hold"] = (np.asarray(held, dtype=float), out)
    every = np.arange(cycles)
    readings = {vector: _readings(times, values, every, currents=False) for vector, values in table.items()}
    return TransferRun(pairs, readings, cycles)


def transfers(header, netlist, folder, loads=None, levels=LEVELS, span=SPAN, hold=True, name="transfers"):
    """Transfers of the delays (name -> copy units) and of the output hold, from one transient.

    Each delay recirculates its held current as in the filter (x' = D(x + i_c)). A correction enters its
    update node in every other cycle, so that the held current steps through `levels` values from -span to
    +span, and each free cycle gives a pair (x_n, x_n+1) read from the holding cell's meter. The output hold
    samples one current into y a cycle and is read at iout in the next; its transfer maps the current into
    node y to iout. Returns {name: Transfer} with "hold" for the output hold.
    """
    run = transfer_run(header, netlist, folder, loads, levels, span, hold, name)
    return {delay: fit_transfer(*pair) for delay, pair in run.pairs.items()}


def delay_transfer(load_units, header, netlist, folder, levels=LEVELS, span=SPAN):
    """Transfer of one two-cell delay with load_units copy units of 0.3 x 12 um on each gate.

    header and netlist are the files that signoff names in SIGNOFF_HEADER and SIGNOFF_NETLIST (models,
    corner, the memory_cell, bias_generator and clock_generator subcircuits); the deck, its log and its
    table are written in folder. The Transfer's pedestal and gain are the small-signal figures.
    """
    return transfers(header, netlist, folder, {"d": load_units}, levels, span, hold=False,
                     name=f"delay_{load_units}")["d"]


# Noise

# copy units of one branch: NMOS 0.3 x 12 um and PMOS 0.4 x 7.5 um, each cascode 20 um wide for 70 units
CASCODE_UM_PER_UNIT = 20 / 70
# the update node that each delay's sampling cell takes in phi1, and the output hold's
NODES = {"c0": "u0", "l1": "u1", "c2": "u2", "out": "y"}


def copy_branches():
    """{node: {branch: units}} of the copies that sum into u0, u1, u2 and y, each with a balance of its own count.
    Copies that share one drain and one cascode are one branch."""
    units = choose_units(adaptors(reference_ladder()))[1]
    return {"u0": {"p0_elem": units.u_elem + units.damping, "s1_c0": units.s_elem},
            "u1": {"p0_l1": units.u_l1 + units.x_l1, "p2_l1": units.x_l1, "s1_l1": units.s_l1},
            "u2": {"p2_elem": units.damping, "s1_c2": units.s_elem},
            "y": {"s1_y": units.s_y, "load": units.x2_y}}


@dataclass(frozen=True)
class Diode:
    """A reference diode whose gate feeds copies into the update nodes, with the copies into its own node."""
    prefix: str         # device names begin x<prefix>
    node: str
    units: int
    copies: dict        # copies into its node: branch -> units
    branch: str         # the branch into u0 that copies this diode
    taps: int           # units of that branch on this diode's gate
    wire_ff: float
    source_pf: float    # capacitance of the bench's source at the node


def reference_diodes(node):
    """{model position: Diode} of the S sum and the input, as far as they feed copies into this node."""
    units = choose_units(adaptors(reference_ladder()))[1]
    taps = {"u0": {"s_node": ("s1_c0", units.s_elem), "input": ("p0_elem", units.u_elem)},
            "u1": {"s_node": ("s1_l1", units.s_l1), "input": ("p0_l1", units.u_l1)},
            "u2": {"s_node": ("s1_c2", units.s_elem)},
            "y": {"s_node": ("s1_y", units.s_y)}}
    if node not in taps:
        raise BlockError(f"no update node {node!r}")
    sum_copies = {"s1_x1": units.cell, "p0_s": units.u_s + units.x_s, "p2_s": units.x_s}
    shapes = {"s_node": ("sum", "s", units.sum_diode, sum_copies, 80.0, 0.0), "input": ("term", "in", units.term, {}, 50.0, 2.0)}
    found = {}
    for position, (branch, tapped) in taps[node].items():
        prefix, name, count, copies, wire, source = shapes[position]
        found[position] = Diode(prefix, name, count, copies, branch, tapped, wire, source)
    return found


def _copies(node, branches, taps=None, prefix=""):
    # The copies' gates sit on a bench source at the zero-signal gate voltage, because the noise of
    # the gates they copy is counted where those gates are sampled. A tap is part of a branch whose
    # gate is a reference diode in the deck.
    if not branches:
        return []
    lines = ["", f"* copies into {node} with their balances"]
    for name, units in branches.items():
        if not isinstance(units, int) or isinstance(units, bool) or not 0 < units <= 400:
            raise BlockError(f"copy {name} must be a whole number of units, not {units!r}")
        gate, tapped = (taps or {}).get(name, (None, 0))
        if not 0 <= tapped <= units:
            raise BlockError(f"copy {name} has {tapped} of its {units} units on a diode")
        copy, balance, cascode = units * UNIT_WIDTH_UM, units * 0.4, units * CASCODE_UM_PER_UNIT
        held = units - tapped
        if held:
            lines.append(f"x{prefix}copy_{name} {prefix}copy_{name} copy_gate avss avss sg13_hv_nmos "
                         f"w={held * UNIT_WIDTH_UM:.4g}u l=12u ng={held} m=1")
        if tapped:
            lines.append(f"x{prefix}copy_tap_{name} {prefix}copy_{name} {gate} avss avss sg13_hv_nmos "
                         f"w={tapped * UNIT_WIDTH_UM:.4g}u l=12u ng={tapped} m=1")
        lines += [f"x{prefix}copy_cascode_{name} {node} vcn {prefix}copy_{name} avss sg13_hv_nmos w={cascode:.4g}u l=2u ng=1 m=1",
                  f"x{prefix}balance_{name} {prefix}balance_{name} vbp avdd avdd sg13_hv_pmos w={balance:.4g}u l=7.5u ng={units} m=1",
                  f"x{prefix}balance_cascode_{name} {node} vcp {prefix}balance_{name} avdd sg13_hv_pmos w={cascode:.4g}u l=2u ng=1 m=1"]
    return lines


def _diode(diode):
    units, cascode = diode.units, diode.units * CASCODE_UM_PER_UNIT
    lines = ["", f"* reference diode on {diode.node}, {units} units",
             f"x{diode.prefix}_diode {diode.prefix}_n {diode.node} avss avss sg13_hv_nmos w={units * UNIT_WIDTH_UM:.4g}u l=12u ng={units} m=1",
             f"x{diode.prefix}_cascode {diode.node} vcn {diode.prefix}_n avss sg13_hv_nmos w={cascode:.4g}u l=2u ng=1 m=1",
             f"x{diode.prefix}_source {diode.prefix}_p vbp avdd avdd sg13_hv_pmos w={units * 0.4:.4g}u l=7.5u ng={units} m=1",
             f"x{diode.prefix}_source_cascode {diode.node} vcp {diode.prefix}_p avdd sg13_hv_pmos w={cascode:.4g}u l=2u ng=1 m=1",
             f"xwire_{diode.node} {diode.node} avss cparasitic c={diode.wire_ff:g}f"]
    if diode.source_pf:
        lines.append(f"c{diode.prefix}_source {diode.node} 0 {diode.source_pf:g}p")
    return lines + _copies(diode.node, diode.copies, prefix=diode.prefix)


def _diode_devices(diode):
    """The noise names of a diode's devices and of the copies into its node."""
    names = [f"n.x{diode.prefix}_{part}.nsg13_hv_{kind}mos"
             for part, kind in (("diode", "n"), ("cascode", "n"), ("source", "p"), ("source_cascode", "p"))]
    for branch in diode.copies:
        names += _copy_devices(branch, diode.prefix)
    return names


def _copy_devices(branch, prefix="", tapped=False):
    return [f"n.x{prefix}copy{'_tap' if tapped else ''}_{branch}.nsg13_hv_nmos",
            f"n.x{prefix}copy_cascode_{branch}.nsg13_hv_nmos", f"n.x{prefix}balance_{branch}.nsg13_hv_pmos",
            f"n.x{prefix}balance_cascode_{branch}.nsg13_hv_pmos"]


def noise_deck(path, header, netlist, position, units, copies=None, diodes=None):
    """Write a .noise deck of one sampling cell, with the copies (branch -> units) on its update node and the
    reference diodes ({model position: Diode}) that feed some of them. Returns the sampling gate and the
    holding cell's gate."""
    lines = _fixture(header, netlist, f"Ganlet memory noise, {position}")
    lines += ["",
              "* static phases: the sampling cell's switch is on, its partner's is off",
              "von on 0 {vdd}",
              "voff off 0 0"]
    if position in ("sample", "hold"):
        sampling, holding = ("on off", "off on") if position == "sample" else ("off on", "on off")
        lines += _delay("d", units, sampling, holding, *(("on", "off") if position == "sample" else ("off", "on")))
        gate, partner, node = ("gs_d", "gh_d", "w_d") if position == "sample" else ("gh_d", "gs_d", "w_d")
        reference, update = "dump_gate_d", "u_d"
    elif position == "out_sample":
        lines += _output_hold("on off", "off on", "on", "off", "off", "off", "on")
        gate, partner, node, reference, update = "gout1", None, "h1", "y_dump_gate", "y"
    elif position == "out_hold":
        lines += _output_hold("off on", "on off", "off", "on", "on", "off", "on")
        gate, partner, node, reference, update = "gout2", "gout1", "h2", "y_dump_gate", None
    else:
        raise BlockError(f"no noise position {position!r}")
    if (copies or diodes) and position not in ("sample", "out_sample"):
        raise BlockError(f"the update node is not sampled in position {position!r}, so it takes no copies")
    diodes = diodes or {}
    if any(diode.branch not in (copies or {}) for diode in diodes.values()):
        raise BlockError("a reference diode feeds a branch that the update node does not take")
    for diode in diodes.values():
        lines += _diode(diode)
    lines += _copies(update, copies or {}, {diode.branch: (diode.node, diode.taps) for diode in diodes.values()})
    if copies:
        lines.append("vcopy copy_gate 0 0.9")

    # The holding gate is held by a bench source at the zero-signal gate voltage, read from the
    # dump cell, because an open gate has no operating point.
    if partner:
        lines.append(f"vheld {partner} 0 0.9")
    held = (["vheld"] if partner else []) + (["vcopy"] if copies else [])
    lines += ["", f"iprobe 0 {node} dc 0 ac 1",
              "",
              ".control",
              "set num_threads=1",
              "op"]
    if held:
        lines += [f"let held = v({reference})", *(f"alter {source} dc = $&held" for source in held), "op"]
    cell = CELLS[gate]
    name = Path(path).stem
    lines += [f"let cgg = @n.{cell}.xm1.nsg13_hv_nmos[cgg]",
              "echo \"gate_capacitance = $&cgg\"",
              f"ac lin 1 {TRANSFER_HZ:g} {TRANSFER_HZ:g}",
              f"let ohms = mag(v({gate}))",
              "echo \"transimpedance = $&ohms\"",
              f"noise v({gate}) iprobe dec {NOISE_POINTS_PER_DECADE} {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g} 1",
              "print all",
              "* the densities are in the plot before the integrated one",
              "setplot previous",
              "set filetype=ascii",
              f"write {name}.raw",
              ".endc",
              ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return gate, partner


# the memory cell behind each gate of the noise decks
CELLS = {"gs_d": "xsample_d", "gh_d": "xhold_d", "gout1": "xhold1", "gout2": "xhold2"}
# the series switch that each sampling cell takes its input through
PASS_SWITCHES = {"gs_d": "xpass_d", "gh_d": None, "gout1": "xy_pass", "gout2": "xh_pass"}

_NOISE_LINE = re.compile(r"^\s*onoise_total(?:_(?P<device>n\.\S+?))?\s*=\s*(?P<value>\S+)\s*$")


def _noise_totals(text):
    """{device: rms gate volts} of the integrated-noise plot, '' for the total. The parts of a device
    (thermal, flicker, ...) follow its name after an underscore and are left out."""
    totals = {}
    for line in text.splitlines():
        found = _NOISE_LINE.match(line)
        if not found:
            continue
        device = found["device"] or ""
        try:
            value = float(found["value"])
        except ValueError:
            raise BlockError(f"a noise figure is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"a noise figure is not finite: {line.strip()!r}")
        totals[device] = value
    return {device: value for device, value in totals.items()
            if not any(device.startswith(other + "_") for other in totals if other)}


def _echoed(text, name):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise BlockError(f"the noise run printed {len(values)} values of {name}")
    try:
        value = float(values[0])
    except ValueError:
        raise BlockError(f"{name} is not a number: {values[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise BlockError(f"{name} of {value} is not a positive number")
    return value


def read_spectrum(path):
    """(frequencies, [(name, density)]) of an ASCII raw file of ngspice's noise densities, in file order.
    Names may repeat, because the kit's MOS models name two flicker parts alike."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BlockError(f"{path}: {error}") from None
    try:
        heading = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines[:8] if ":" in line}
        count, points = int(heading["No. Variables"]), int(heading["No. Points"])
        start, values = lines.index("Variables:"), lines.index("Values:")
    except (KeyError, ValueError):
        raise BlockError(f"{path} is not an ASCII raw file of noise densities") from None
    if heading.get("Plotname") != "Noise Spectral Density Curves":
        raise BlockError(f"{path} holds the plot {heading.get('Plotname')!r}, not the noise densities")
    names = [line.split("\t")[2] if line.count("\t") >= 3 else "" for line in lines[start + 1:start + 1 + count]]
    if len(names) != count or names[0] != "frequency" or not all(names) or values != start + 1 + count:
        raise BlockError(f"{path} has a garbled list of vectors")

    # every point is its index, then one value a line
    words = " ".join(lines[values + 1:]).split()
    if len(words) != points * (count + 1):
        raise BlockError(f"{path} holds {len(words)} numbers, not {points} points of {count} vectors")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise BlockError(f"{path} holds a value that is not a number") from None
    if points < 10 or not np.all(np.isfinite(table)):
        raise BlockError(f"{path} holds a density that is not finite, or too few points")
    if np.any(table[:, 1:] < 0):
        raise BlockError(f"{path} holds a negative noise density")
    frequencies = table[:, 0]
    if not np.all(np.diff(frequencies) > 0) or frequencies[0] <= 0:
        raise BlockError(f"{path} has no rising frequency scale")
    return frequencies, list(zip(names[1:], table[:, 1:].T))


def _is_flicker(part):
    return part.endswith("flicker") or "1/f" in part


def device_densities(frequencies, vectors, tolerance=0.02):
    """({device: (total, flicker)} as squared densities (V^2/Hz), total squared density) of one run.

    A device's vector is its total, and its parts follow its name after an underscore. The flicker parts
    are told apart by name, and everything else of a device is white or rises with frequency. Parts that
    don't add up to their device's total, within tolerance of its integral, fail the run."""
    named = [(name[len("onoise_"):], density) for name, density in vectors if name.startswith("onoise_n.")]
    totals = {name: density ** 2 for name, density in named}
    devices = [name for name in totals if not any(name.startswith(other + "_") for other in totals if other != name)]
    spectrum = [density ** 2 for name, density in vectors if name == "onoise_spectrum"]
    if len(spectrum) != 1:
        raise BlockError("the noise densities hold no single onoise_spectrum")
    if not devices:
        raise BlockError("the noise densities hold no device")
    found = {}
    for device in devices:
        parts = [(name[len(device) + 1:], density ** 2) for name, density in named if name.startswith(device + "_")]
        total = totals[device]
        flicker = sum((square for part, square in parts if _is_flicker(part)), np.zeros_like(frequencies))
        whole = trapezoid(total, frequencies)
        if parts and abs(trapezoid(sum(square for _, square in parts), frequencies) - whole) > tolerance * whole + 1e-30:
            raise BlockError(f"the parts of {device} do not add up to its total noise")
        found[device] = (total, np.minimum(flicker, total))
    whole = trapezoid(spectrum[0], frequencies)
    if abs(trapezoid(sum(total for total, _ in found.values()), frequencies) - whole) > tolerance * whole:
        raise BlockError("the device densities do not add up to the total noise")
    return found, spectrum[0]


def sampled_variance(frequencies, terms, clock_hz=1 / CYCLE):
    """Variance of one sample of sum_k a_k x(t - k T/2), where x has unit density and each a_k(f) is an
    amplitude density (A/sqrt(Hz)), integrated over the frequencies given.

    terms are (a_k, k) pairs. One term at k = 0 is the sample of a white-per-sample value; a and -a at
    k = 0 and 1 are one noise read twice, half a cycle apart, which leaves |1 - exp(-j pi f / fs)|^2 of it."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not terms:
        return 0.0

    # The run's grid is far coarser than the phase's period above a few MHz, so each density is
    # interpolated onto a grid of 32 points a clock period before the phases are applied.
    dense = np.union1d(frequencies, np.arange(frequencies[0], frequencies[-1], clock_hz / 32))
    where, scale = np.log(dense), np.log(frequencies)
    step = np.exp(-1j * np.pi * dense / clock_hz)
    combined = sum(np.interp(where, scale, np.asarray(amplitude, dtype=float)) * step ** delay for amplitude, delay in terms)
    value = float(trapezoid(np.abs(combined) ** 2, dense))
    if not math.isfinite(value):
        raise BlockError("a sampled noise variance is not finite")
    return value


def memory_noise(position, header, netlist, folder, units=0, celsius=27.0, copies=None, diodes=None):
    """Sampled noise of one memory cell in its sampling phase, as held current per sample.

    position is "sample" (a delay's first cell, with its pass switch on), "hold" (its second cell, copying
    the first), "out_sample" (the output hold's first cell on y) or "out_hold" (its second cell). The
    sampling cell is diode-connected through its switch, its io fed by a bias current source that also
    carries the .ac probe, with its partner holding, units copy units on each delay gate and copies
    (branch -> units) on the update node that it samples, some of them fed by the reference diodes
    ({model position: Diode}) in the deck. Each device's gate voltage density is split into
    its flicker and its other parts, referred to the held current by the io-to-gate transimpedance at
    TRANSFER_HZ and integrated from NOISE_FROM_HZ to NOISE_TO_HZ. The run uses no KLU.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(_absolute(header, "the header")).read_text()
    if re.search(r"^\s*\.options?\b.*\bklu\b", header_text, re.I | re.M):
        raise BlockError("the header sets KLU, which breaks .noise")
    name = f"noise_{position}_{units}"
    deck = folder / f"{name}.sp"
    gate, partner = noise_deck(deck, header, netlist, position, units, copies, diodes)
    (folder / f"{name}.raw").unlink(missing_ok=True)
    text = run_ngspice(deck, folder / f"{name}.log")
    ohms = _echoed(text, "transimpedance")
    capacitance = _echoed(text, "gate_capacitance")
    totals = _noise_totals(text)
    if "" not in totals:
        raise BlockError(f"{name}: the noise run printed no integrated total")
    frequencies, vectors = read_spectrum(folder / f"{name}.raw")
    return cell_noise(name, gate, partner, ohms, capacitance, totals, frequencies, vectors, celsius, copies, diodes)


def cell_noise(name, gate, partner, ohms, capacitance, totals, frequencies, vectors, celsius=27.0, copies=None,
               diodes=None):
    """CellNoise of one run from its printed totals and its densities; see memory_noise."""
    try:
        devices, spectrum = device_densities(frequencies, vectors)
    except BlockError as error:
        raise BlockError(f"{name}: {error}") from None
    whole = trapezoid(spectrum, frequencies)
    if abs(whole - totals[""] ** 2) > 0.02 * totals[""] ** 2:
        raise BlockError(f"{name}: the densities integrate to {math.sqrt(whole) * 1e6:.1f} uV, "
                         f"not the printed {totals[''] * 1e6:.1f} uV")

    def volts(device):
        return math.sqrt(trapezoid(devices[device][0], frequencies)) if device in devices else 0.0

    # every device of the sampling cell, its copies and the bias generator must make noise
    cell = CELLS[gate]
    needed = [f"n.{cell}.{device}.nsg13_hv_{'p' if device in ('xm3', 'xm4') else 'n'}mos"
              for device in ("xm1", "xm2", "xm3", "xm4")]
    if PASS_SWITCHES[gate]:
        needed.append(f"n.{PASS_SWITCHES[gate]}.nsg13_hv_nmos")
    diodes = diodes or {}
    tapped = {diode.branch: diode.taps for diode in diodes.values()}
    for branch, units in (copies or {}).items():
        held, *rest = _copy_devices(branch)
        needed += rest
        if tapped.get(branch, 0) < units:
            needed.append(held)
        if tapped.get(branch):
            needed.append(_copy_devices(branch, tapped=True)[0])
    for diode in diodes.values():
        needed += _diode_devices(diode)
    needed += [device for device in devices if device.startswith("n.xbias.")]
    if not any(device.startswith("n.xbias.") for device in devices):
        raise BlockError(f"{name}: the bias generator makes no noise at the gate")
    for device in needed:
        if not volts(device) > 0:
            raise BlockError(f"{name}: {device} makes no noise at the gate")
    switch = volts(f"n.{cell}.xm5.nsg13_hv_nmos")

    # device groups
    def in_bias(device):
        return device.startswith("n.xbias.")

    def in_copies(device):
        return device.startswith(("n.xcopy_", "n.xbalance_"))

    def in_diode(diode):
        return lambda device: device.startswith(f"n.x{diode.prefix}")

    def in_cells(device):
        return not in_bias(device) and not in_copies(device) and not any(in_diode(diode)(device) for diode in diodes.values())

    def in_partner(device):
        return partner in CELLS and device.startswith(f"n.{CELLS[partner]}.")

    def summed(chosen, part):
        return sum((devices[device][part] for device in devices if chosen(device)), np.zeros_like(frequencies))

    def rest(chosen):
        return summed(chosen, 0) - summed(chosen, 1)

    # Every cell device is sampled twice half a cycle apart, once by its own cell and once by its partner,
    # so its flicker noise is counted with half the transfer that the pair leaves in each run.
    def twice(density):
        root = np.sqrt(density / 2) / ohms
        return sampled_variance(frequencies, [(root, 0), (-root, 1)])

    def once(density):
        return sampled_variance(frequencies, [(np.sqrt(density) / ohms, 0)])

    # add kT/C where the kit's model gives the sampling switch no thermal noise
    kt_c = 0.0 if switch > 0 else BOLTZMANN * (celsius + 273.15) / capacitance / ohms ** 2
    cells = once(rest(in_cells)) + kt_c
    bias = summed(in_bias, 0)
    contributions = {device: volts(device) for device in devices}
    return CellNoise(
        amps=math.sqrt(cells),
        gate_volts=math.sqrt(cells) * ohms,
        ohms=ohms,
        partner_amps=math.sqrt(once(rest(in_partner))),
        left_out_volts=math.sqrt(trapezoid(bias, frequencies)),
        kt_c_added=kt_c > 0,
        contributions=contributions,
        flicker_amps=math.sqrt(twice(summed(in_cells, 1))),
        partner_flicker_amps=math.sqrt(twice(summed(in_partner, 1))),
        copies_amps=math.sqrt(once(rest(in_copies))),
        copies_flicker_amps=math.sqrt(once(summed(in_copies, 1))),
        before_amps=math.sqrt(once(summed(in_cells, 0)) + kt_c),
        partner_before_amps=math.sqrt(once(summed(in_partner, 0))),
        frequencies=frequencies,
        bias_density=np.sqrt(bias) / ohms,
        # each diode's noise as the current at its own node, through the ratio of its copy into u0
        diodes={position: math.sqrt(once(rest(in_diode(diode)))) * diode.units / diode.taps
                for position, diode in diodes.items()},
        diodes_flicker={position: math.sqrt(once(summed(in_diode(diode), 1))) * diode.units / diode.taps
                        for position, diode in diodes.items()})


# the model's position of each cell: a delay's sampling and holding cells and the output hold's two
SAMPLED = {"c0": ("c0_sample", "c0_hold"), "l1": ("l1_sample", "l1_hold"), "c2": ("c2_sample", "c2_hold"),
           "out": ("out_sample", "out_hold")}


def noise_sources(cells):
    """(white, bias, before) from the runs {model position: CellNoise}.

    white is {source: {model position: rms current a sample}} of the cells' thermal noise, the flicker noise,
    the copies' thermal noise and that of the S sum's and the input's diodes with the copies into S, each
    white per sample and independent of the others. before is the same
    for the figure as counted before the copies, the bias generator and the sampling of flicker noise.

    bias is {model position: [(amplitude density, delay in half cycles)]} of the one bias line that drives
    every PMOS source and balance. A current that this line adds in a cell or at a node counts with the
    sign it takes in the model (a held cell emits -x, so it enters a delay negated). It enters a delay
    twice: with the sampling cell's run's share b_s at the end of phi1, and with the holding cell's run's
    share b_h at the end of phi2, which the holding cell subtracts. The output hold takes b_1 and -b_2 the
    same way, and its second cell drives iout with its own PMOS source's share (half of b_2) when the ADC
    samples, a whole cycle after b_1.
    """
    missing = [position for pair in SAMPLED.values() for position in pair if position not in cells]
    if missing:
        raise BlockError(f"no noise run for {', '.join(missing)}")
    frequencies = cells["c0_sample"].frequencies
    for position, cell in cells.items():
        if cell.frequencies is None or cell.bias_density is None or not np.array_equal(cell.frequencies, frequencies):
            raise BlockError(f"the noise run of {position} has no densities on the common frequencies")

    drive = cells["out_hold"]
    white = {"cells": {position: cell.amps for position, cell in cells.items()},
             "flicker": {position: math.hypot(cell.flicker_amps, cell.copies_flicker_amps)
                         for position, cell in cells.items()},
             "copies": {position: cell.copies_amps for position, cell in cells.items()},
             "diodes": dict(cells["c0_sample"].diodes)}
    # Every sampling run on a node holds the diodes that feed it, so that their bias currents cancel
    # the balances as they do in the filter, and the diodes' own noise is taken from the u0 run alone,
    # where they feed the largest copies.
    if set(cells["c0_sample"].diodes) != {"s_node", "input"}:
        raise BlockError("the u0 noise run holds no S sum or input diode")
    for position, sigma in cells["c0_sample"].diodes_flicker.items():
        white["flicker"][position] = sigma
    # The cell that drives iout is held, and the ADC samples its channel noise as a cell samples a
    # holding partner's, so the partner's share of the out_hold run stands in for it.
    white["cells"]["out_drive"] = drive.partner_amps
    white["flicker"]["out_drive"] = drive.partner_flicker_amps

    bias = {}
    for delay, (sample, hold) in SAMPLED.items():
        first, second = cells[sample].bias_density, cells[hold].bias_density
        if delay == "out":
            bias[sample] = [(first, 0)]
            bias[hold] = [(-second, 1), (second / 2, 2)]
        else:
            bias[sample] = [(-first, 0)]
            bias[hold] = [(second, 1)]
    before = {position: cell.before_amps for position, cell in cells.items()}
    before["out_drive"] = drive.partner_before_amps
    return white, bias, before
