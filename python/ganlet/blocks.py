"""Block runs for the model"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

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
    """Sampled noise of one transfer: the held current's rms error per sample and how it was found."""
    amps: float                 # rms current per sample
    gate_volts: float           # rms gate voltage, integrated NOISE_FROM_HZ to NOISE_TO_HZ, bias generator left out
    ohms: float                 # io current to gate voltage at TRANSFER_HZ
    partner_amps: float         # share of the holding partner's devices, as current
    left_out_volts: float       # the bias generator's share, not counted
    kt_c_added: bool            # the switch made no noise, so kT/C of the gate was added
    contributions: dict = field(default_factory=dict)   # device -> rms gate volts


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
            "xclock avdd dvdd avss clk phi1 phi2 phi1e phi1eb phi2e phi2eb clock_generator",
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

def noise_deck(path, header, netlist, position, units):
    """Write a .noise deck of one sampling cell. Returns the sampling gate and the holding cell's name."""
    lines = _fixture(header, netlist, f"Ganlet memory noise, {position}")
    lines += ["",
              "* static phases: the sampling cell's switch is on, its partner's is off",
              "von on 0 {vdd}",
              "voff off 0 0"]
    if position in ("sample", "hold"):
        sampling, holding = ("on off", "off on") if position == "sample" else ("off on", "on off")
        lines += _delay("d", units, sampling, holding, *(("on", "off") if position == "sample" else ("off", "on")))
        gate, partner, node = ("gs_d", "gh_d", "w_d") if position == "sample" else ("gh_d", "gs_d", "w_d")
        reference = "dump_gate_d"
    elif position == "out_sample":
        lines += _output_hold("on off", "off on", "on", "off", "off", "off", "on")
        gate, partner, node, reference = "gout1", None, "h1", "y_dump_gate"
    elif position == "out_hold":
        lines += _output_hold("off on", "on off", "off", "on", "on", "off", "on")
        gate, partner, node, reference = "gout2", "gout1", "h2", "y_dump_gate"
    else:
        raise BlockError(f"no noise position {position!r}")

    # The holding gate is held by a bench source at the zero-signal gate voltage, read from the
    # dump cell, because an open gate has no operating point.
    if partner:
        lines.append(f"vheld {partner} 0 0.9")
    lines += ["", f"iprobe 0 {node} dc 0 ac 1",
              "",
              ".control",
              "set num_threads=1",
              "op"]
    if partner:
        lines += [f"let held = v({reference})", "alter vheld dc = $&held", "op"]
    cell = CELLS[gate]
    lines += [f"let cgg = @n.{cell}.xm1.nsg13_hv_nmos[cgg]",
              "echo \"gate_capacitance = $&cgg\"",
              f"ac lin 1 {TRANSFER_HZ:g} {TRANSFER_HZ:g}",
              f"let ohms = mag(v({gate}))",
              "echo \"transimpedance = $&ohms\"",
              f"noise v({gate}) iprobe dec 20 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g} 1",
              "print all",
              ".endc",
              ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return gate, partner


# the memory cell behind each gate of the noise decks
CELLS = {"gs_d": "xsample_d", "gh_d": "xhold_d", "gout1": "xhold1", "gout2": "xhold2"}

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


def memory_noise(position, header, netlist, folder, units=0, celsius=27.0):
    """Sampled noise of one memory cell in its sampling phase, as held current per sample.

    position is "sample" (a delay's first cell, with its pass switch on), "hold" (its second cell, copying
    the first), "out_sample" (the output hold's first cell on y) or "out_hold" (its second cell). The
    sampling cell is diode-connected through its switch, its io fed by a bias current source that also
    carries the .ac probe, with its partner holding and units copy units on each delay gate. The gate
    voltage noise of every device but the bias generator is integrated from NOISE_FROM_HZ to NOISE_TO_HZ and
    referred to the held current by the io-to-gate transimpedance at TRANSFER_HZ. The run uses no KLU.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(_absolute(header, "the header")).read_text()
    if re.search(r"^\s*\.options?\b.*\bklu\b", header_text, re.I | re.M):
        raise BlockError("the header sets KLU, which breaks .noise")
    name = f"noise_{position}_{units}"
    deck = folder / f"{name}.sp"
    gate, partner = noise_deck(deck, header, netlist, position, units)
    text = run_ngspice(deck, folder / f"{name}.log")

    totals = _noise_totals(text)
    if "" not in totals:
        raise BlockError(f"{name}: the noise run printed no integrated total")
    devices = {device: volts for device, volts in totals.items() if device}
    if not devices:
        raise BlockError(f"{name}: the noise run printed no device's share")
    ohms = _echoed(text, "transimpedance")
    capacitance = _echoed(text, "gate_capacitance")

    # every device of the sampling cell must make noise
    cell = CELLS[gate]
    for device in ("xm1", "xm2", "xm3", "xm4"):
        key = f"n.{cell}.{device}.nsg13_hv_{'p' if device in ('xm3', 'xm4') else 'n'}mos"
        if not devices.get(key, 0) > 0:
            raise BlockError(f"{name}: {key} makes no noise at the gate")
    switch = devices.get(f"n.{cell}.xm5.nsg13_hv_nmos", 0.0)

    # leave the bias generator out, as it is common to every cell
    left_out = math.sqrt(sum(volts ** 2 for device, volts in devices.items() if device.startswith("n.xbias.")))
    counted = sum(volts ** 2 for device, volts in devices.items() if not device.startswith("n.xbias."))
    total = totals[""] ** 2
    if abs(counted + left_out ** 2 - total) > 0.02 * total:
        raise BlockError(f"{name}: the device shares do not add up to the total noise")
    kt_c = False
    if not switch > 0:
        # the kit's model gives this switch no thermal noise, so its kT/C on the gate is added
        counted += BOLTZMANN * (celsius + 273.15) / capacitance
        kt_c = True
    partner_cell = CELLS.get(partner)
    partner_volts = math.sqrt(sum(volts ** 2 for device, volts in devices.items()
                                  if partner_cell and device.startswith(f"n.{partner_cell}.")))
    volts = math.sqrt(counted)
    return CellNoise(volts / ohms, volts, ohms, partner_volts / ohms, left_out, kt_c, devices)
