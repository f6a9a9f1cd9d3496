"""Working range of the cells"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .blocks import (LOADS, START_CYCLES, BlockError, _absolute, _fixture, _read_table, fit_transfer, run_ngspice,
                     transfer_run)

# A device works while its drain-source voltage stays 100 mV above the model's own saturation
# voltage (PSP's vdss), which keeps clear of the smooth onset of the linear region, and while
# its current stays above a tenth of its zero-signal value, below which it is near cut-off.
SATURATION_MARGIN = 0.1
CURRENT_FLOOR = 0.1

# memory cell devices: memory transistor, NMOS cascode, PMOS source, PMOS cascode
MEMORY_DEVICES = {"xm1": "nmos", "xm2": "nmos", "xm3": "pmos", "xm4": "pmos"}
# trim DAC devices that carry current to iout: the PMOS output mirror, the sink that balances its
# bias, and the binary bit sources, which reach iout through their switches when the sign subtracts
DAC_DEVICES = {"xmpso": "pmos", "xmnsq": "nmos", "xmnsb0": "nmos", "xmnsb1": "nmos", "xmnsb2": "nmos",
               "xmnsb3": "nmos", "xmnsb4": "nmos"}

# dc sweeps of the swing deck (A): forced current, from and to
CELL_SWEEP = (-24e-6, 30e-6)
INPUT_SWEEP = (-24e-6, 30e-6)
SUM_SWEEP = (-36e-6, 44e-6)
OUTPUT_SWEEP = (-30e-6, 30e-6)
SWEEP_STEP = 0.5e-6
PIN_VOLTS = (1.0, 2.0)

# the transfer run's staircase reaches past the memory cell's static span, so that the run sees every
# cell leave its range, and never short of the states' peaks at full scale
REACH_OVER_SPAN = 1.25
LEAST_REACH = 6e-6
MOST_REACH = 30e-6
RANGED_LEVELS = 21
# The staircase run takes at most 25 ns a step. With 50 ns it stopped at fast_cold with a time step
# too small on node iref in four of six tries, between 34.5 and 44.5 us.
RANGED_MAX_STEP = 25e-9


@dataclass(frozen=True)
class Span:
    """Largest signal current that a block takes in its working range (A), on each side of zero.

    span is the smaller side; cell and limit name what ends it, side which side that is.
    """
    span: float
    positive: float
    negative: float
    cell: str
    limit: str
    side: str

    def describe(self):
        return f"{self.span * 1e6:.2f} uA, {self.cell} {self.limit} on the {self.side} side"


def device_margins(device, kind, vds, vdss, ids=None, ids_zero=None):
    """{limit: margin} of one MOS device, each margin >= 0 inside its working range.

    The saturation margin is in volts, the current margin a fraction of the zero-signal current. Source and
    drain may be swapped in an extracted netlist, so magnitudes are taken.
    """
    if kind not in ("nmos", "pmos"):
        raise BlockError(f"{device} is no MOS device: {kind!r}")
    margins = {f"{device} saturation": np.abs(np.asarray(vds, dtype=float)) - np.asarray(vdss, dtype=float)
               - SATURATION_MARGIN}
    if ids is not None:
        if ids_zero is None or not abs(ids_zero) > 0:
            raise BlockError(f"{device} has no zero-signal current to hold its current against")
        margins[f"{device} current"] = np.abs(np.asarray(ids, dtype=float)) / abs(ids_zero) - CURRENT_FLOOR
    return margins


def _crossing(currents, margins):
    """(|current| where this record first leaves its range going out from zero, the limit), or (inf, None)."""
    order = np.argsort(np.abs(currents), kind="stable")
    previous = None
    for index in order:
        failing = {limit: values[index] for limit, values in margins.items() if values[index] < 0}
        if failing:
            if previous is None:
                return 0.0, min(failing)
            found = []
            for limit, margin in failing.items():
                inside, outside = abs(currents[previous]), abs(currents[index])
                before = margins[limit][previous]
                found.append((inside + (outside - inside) * before / (before - margin), limit))
            return min(found)
        previous = index
    return math.inf, None


def working_span(records):
    """The Span of a block from its readings.

    records maps each cell to (signal currents, {limit: margins}), one value a reading. Going out from zero on
    each side, a cell's span ends where its first limit crosses zero, between the last reading inside every
    limit and the first outside one. The block's side ends at the smallest of its cells'. A side that no cell
    leaves within the readings is infinite, which is only accepted where the readings on it reach past the end
    of the other side. A reading that is missing or not finite fails.
    """
    if not records:
        raise BlockError("no readings of the working range")
    sides, reached = {}, {}
    for side, sign in (("positive", 1), ("negative", -1)):
        best = (math.inf, None, None)
        reached[side] = 0.0
        for cell, (currents, margins) in records.items():
            currents = np.asarray(currents, dtype=float)
            if currents.ndim != 1 or currents.size < 2 or not np.all(np.isfinite(currents)):
                raise BlockError(f"{cell}: the signal currents are missing or not finite")
            if not margins:
                raise BlockError(f"{cell}: no limit was read")
            values = {}
            for limit, margin in margins.items():
                margin = np.asarray(margin, dtype=float)
                if margin.shape != currents.shape or not np.all(np.isfinite(margin)):
                    raise BlockError(f"{cell}: {limit} is missing a reading or holds one that is not finite")
                values[limit] = margin
            chosen = sign * currents >= 0
            if not chosen.any():
                continue
            reached[side] = max(reached[side], np.abs(currents[chosen]).max())
            where, limit = _crossing(currents[chosen], {name: margin[chosen] for name, margin in values.items()})
            if where < best[0]:
                best = (where, cell, limit)
        sides[side] = best

    ended = [side for side in sides if sides[side][1] is not None]
    if not ended:
        raise BlockError(f"no cell left its working range on either side, up to +{reached['positive'] * 1e6:.2f} "
                         f"and -{reached['negative'] * 1e6:.2f} uA")
    side = min(ended, key=lambda name: sides[name][0])
    for other in sides:
        if other not in ended and reached[other] < sides[side][0]:
            raise BlockError(f"no cell left its working range on the {other} side up to {reached[other] * 1e6:.2f} "
                             f"uA, short of the {sides[side][0] * 1e6:.2f} uA where the {side} side ends")
    return Span(sides[side][0], sides["positive"][0], sides["negative"][0], sides[side][1], sides[side][2], side)


# Netlist

_MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\b", re.I)


def subcircuit(text, name):
    """(ports, [(instance, drain, gate, source, kind)]) of the MOS devices of one .subckt in a netlist."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise BlockError(f"the netlist defines {name} twice")
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            found = _MOS.match(line)
            if found:
                devices.append((found[1].lower(), found[2], found[3], found[4], found[6][-4:].lower()))
    if ports is None:
        raise BlockError(f"the netlist has no subcircuit {name}")
    return ports, devices


def branch(text, name, port):
    """{instance: kind} of every MOS device in series from a port of a subcircuit to the rails: the devices
    whose channel touches the port, and onwards through the cell's own inner nodes."""
    ports, devices = subcircuit(text, name)
    if port not in ports:
        raise BlockError(f"{name} has no port {port}")
    found, nodes, seen = {}, [port], {port}
    while nodes:
        node = nodes.pop()
        for instance, drain, _, source, kind in devices:
            if node in (drain, source) and instance not in found:
                found[instance] = kind
                for other in (drain, source):
                    if other not in ports and other not in seen:
                        seen.add(other)
                        nodes.append(other)
    if not found:
        raise BlockError(f"no device of {name} conducts from {port}")
    return found


def probe(path, device, kind, quantity):
    """The ngspice vector of one operating-point quantity of a kit MOS device, e.g. xsample_c0 xm1."""
    return f"@n.{path}.{device}.nsg13_hv_{kind}[{quantity}]"


def cell_probes(path, devices):
    """Vectors of vds and vdss of every device, and ids of those whose current is held against the floor."""
    vectors = []
    for device, (kind, floored) in devices.items():
        vectors += [probe(path, device, kind, "vds"), probe(path, device, kind, "vdss")]
        if floored:
            vectors.append(probe(path, device, kind, "ids"))
    return vectors


def _column(table, vector):
    if vector not in table:
        raise BlockError(f"no reading of {vector}")
    return np.asarray(table[vector], dtype=float)


def cell_margins(path, devices, table, zero):
    """{limit: margins} of a cell's devices from a table of its probes; zero indexes the zero-signal reading."""
    margins = {}
    for device, (kind, floored) in devices.items():
        ids = _column(table, probe(path, device, kind, "ids")) if floored else None
        margins.update(device_margins(device, kind, _column(table, probe(path, device, kind, "vds")),
                                      _column(table, probe(path, device, kind, "vdss")), ids,
                                      None if ids is None else ids[zero]))
    return margins


def memory_devices():
    """The memory cell's devices, with the memory transistor's current held against the floor."""
    return {device: (kind, device == "xm1") for device, kind in MEMORY_DEVICES.items()}


# Static swing decks

def _sweep(source, limits):
    low, high = limits
    return f"dc {source} {low:.6g} {high:.6g} {SWEEP_STEP:.6g}"


_REFERENCE = ["",
              "* zero-signal gate voltage: a memory cell that samples no current",
              "xreference avdd avss reference_io reference_gate on off vbp vcp vcn memory_cell"]


def _dumps(nodes):
    return [f"xdump_{node} avdd avss {node} {node}_gate avdd avss vbp vcp vcn memory_cell" for node in nodes]


def swing_decks(folder, header, netlist, netlist_text):
    """Write the dc decks of the static swing test, one a block so that each sweep solves only its own
    devices. Returns {test: (deck, {cell: {device: (kind, floored)}}, the column of the signal or None)}."""
    input_branch = branch(netlist_text, "adaptor_parallel", "in_term")
    sum_branch = branch(netlist_text, "adaptor_series", "s_in")
    _, dac = subcircuit(netlist_text, "trim_dac")
    missing = sorted(set(DAC_DEVICES) - {device[0] for device in dac})
    if missing:
        raise BlockError(f"the trim DAC has no {', '.join(missing)}")

    memory = memory_devices()
    parts = {
        "cell": ("icell", CELL_SWEEP, {"xcell": memory}, None,
                 ["", "* memory cell sampling a forced current, as every cell of a delay and the hold does in turn",
                  "xcell avdd avss cell_io cell_gate on off vbp vcp vcn memory_cell",
                  "icell 0 cell_io dc 0"]),
        "input": ("iinput", INPUT_SWEEP, {"xp0": {device: (kind, True) for device, kind in input_branch.items()}},
                  None,
                  [*_REFERENCE, "",
                   "* P0's input diode, its copies on zero-signal gates and their outputs into dump cells",
                   "xp0 avdd avss iin iin reference_gate reference_gate p0_elem p0_s p0_l1 vbp vbp vcp vcn "
                   "adaptor_parallel",
                   "iinput 0 iin dc 0",
                   *_dumps(("p0_elem", "p0_s", "p0_l1"))]),
        "sum": ("isum", SUM_SWEEP, {"xs1": {device: (kind, True) for device, kind in sum_branch.items()}}, None,
                [*_REFERENCE, "",
                 "* S1's sum diode, with its x1 copy on a zero-signal gate and its copies into dump cells",
                 "xs1 avdd avss s s reference_gate s_c0 s_c2 s_l1 s_y vbp vcp vcn adaptor_series",
                 "isum 0 s dc 0",
                 *_dumps(("s_c0", "s_c2", "s_l1", "s_y"))])}
    output_cells = {"xout": memory, "xdac": {device: (kind, False) for device, kind in DAC_DEVICES.items()}}
    for volts in PIN_VOLTS:
        for sign, level in (("add", "0"), ("subtract", "{dvdd}")):
            parts[f"output_{volts:g}v_{sign}"] = (
                "ihold", OUTPUT_SWEEP, output_cells, "i(vpin)",
                ["", "* a sampling replica sets the gate of the holding cell, which drives the pin through the",
                 f"* output switches, with the trim DAC at full scale beside it ({sign}ing)",
                 "xreplica avdd avss replica_io out_gate on off vbp vcp vcn memory_cell",
                 "ihold 0 replica_io dc 0",
                 "xout avdd avss h2 out_gate off on vbp vcp vcn memory_cell",
                 "xout_pass h2 on iout avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
                 "xout_pass_p h2 off iout avdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1",
                 "vmagnitude magnitude 0 {dvdd}",
                 f"vsign sign 0 {level}",
                 "xdac avdd dvdd avss magnitude magnitude magnitude magnitude magnitude sign idac iout trim_dac",
                 f"vpin iout 0 {volts:g}"])

    tests = {}
    for test, (source, limits, cells, coordinate, body) in parts.items():
        # the DAC takes its reference from the bias generator, as in the macro
        lines = [line for line in _fixture(header, netlist, f"Ganlet swing test, {test}")
                 if not (coordinate and line.startswith("vdac "))]
        columns = ([coordinate] if coordinate else []) + [vector for cell, devices in cells.items()
                                                          for vector in cell_probes(cell, devices)]
        lines += ["", "* static phases", "von on 0 {vdd}", "voff off 0 0", *body,
                  "",
                  ".control",
                  "set num_threads=1",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  f"save {' '.join(columns)}",
                  _sweep(source, limits),
                  f"wrdata swing_{test}.txt {' '.join(columns)}",
                  ".endc",
                  ".end"]
        deck = Path(folder) / f"swing_{test}.sp"
        deck.write_text("\n".join(lines) + "\n")
        tests[test] = (deck, cells, coordinate)
    return tests


def _sweep_records(path, cells, coordinate=None):
    """{cell: (signal currents, margins)} of one swing sweep; the signal is the forced current, or the
    coordinate column where one is given."""
    columns = ([coordinate] if coordinate else []) + [vector for cell, devices in cells.items()
                                                      for vector in cell_probes(cell, devices)]
    forced, table = _read_table(path, columns, scale="i-sweep")
    zero = int(np.argmin(np.abs(forced)))
    currents = table[coordinate] if coordinate else forced
    return {cell: (currents, cell_margins(cell, devices, table, zero)) for cell, devices in cells.items()}


def swings(header, netlist, folder):
    """Static spans of the memory cell (sampling), P0's input diode, S1's sum diode and the output pin.

    Each is a dc sweep of a forced current on the corner's netlist. The output's holding cell takes its gate
    from a sampling replica and drives the pin at each of PIN_VOLTS through the output switches, with the trim
    DAC at full scale of either sign beside it; its span is that of the current out of the pin, the worst of
    the four. Returns {"cell", "input", "sum", "output": Span}.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(_absolute(netlist, "the netlist")).read_text()
    found, output = {}, {}
    for test, (deck, cells, coordinate) in swing_decks(folder, header, netlist, netlist_text).items():
        table = deck.with_suffix(".txt")
        table.unlink(missing_ok=True)
        run_ngspice(deck, deck.with_suffix(".log"))
        records = _sweep_records(table, cells, coordinate)
        if test.startswith("output_"):
            _, volts, sign = test.split("_")
            output.update({f"{cell} at {volts[:-1]} V, DAC to {sign}": record for cell, record in records.items()})
        else:
            found[test] = working_span(records)
    found["output"] = working_span(output)
    return found


# Transfers over the working range

def staircase_reach(cell_span):
    """Largest level of the transfer run's staircase (A) for a memory cell's static span."""
    if not math.isfinite(cell_span) or cell_span < 0:
        raise BlockError(f"the memory cell's span of {cell_span!r} A is no current")
    return min(max(REACH_OVER_SPAN * cell_span, LEAST_REACH), MOST_REACH)


def memory_curves(folder):
    """{"current": forced current, "<device> vdss": ..., "xm1 ids": ...} of the static sweep of the memory cell."""
    columns = [probe("xcell", device, kind, quantity) for device, (kind, floored) in memory_devices().items()
               for quantity in ("vdss", "ids")[:1 + floored]]
    forced, table = _read_table(Path(folder) / "swing_cell.txt", columns, scale="i-sweep")
    curves = {"current": forced, "xm1 ids": table[probe("xcell", "xm1", "nmos", "ids")]}
    curves.update({f"{device} vdss": table[probe("xcell", device, kind, "vdss")]
                   for device, kind in MEMORY_DEVICES.items()})
    if np.any(np.diff(forced) <= 0):
        raise BlockError("the memory cell's sweep does not rise")
    return curves


def transfer_cells(loads):
    """{block: {cell: its io node}} of the transfer deck: both cells of each delay and of the output hold."""
    cells = {delay: {f"xsample_{delay}": f"ws_{delay}", f"xhold_{delay}": f"wh_{delay}"} for delay in loads}
    cells["hold"] = {"xhold1": "h1", "xhold2": "h2"}
    return cells


def transfer_probes(loads):
    """Vectors that the transfer run saves for its cells' margins: the sampling cells' meters and every
    cell's inner nodes and io."""
    vectors = ["v(avdd)"] + [f"i(vsample_{delay})" for delay in loads]
    for cells in transfer_cells(loads).values():
        for path, io in cells.items():
            vectors += [f"v({path}.drain)", f"v({path}.source)", f"v({io})"]
    return vectors


def node_margins(path, io, table, signal, curves):
    """{limit: margins} of a memory cell from its node voltages, with each device's saturation voltage and
    the memory transistor's current taken from the static sweep at the cell's own signal current."""
    drain, source = _column(table, f"v({path}.drain)"), _column(table, f"v({path}.source)")
    inout = _column(table, f"v({io})")
    vds = {"xm1": drain, "xm2": inout - drain, "xm3": _column(table, "v(avdd)") - source, "xm4": source - inout}
    margins = {}
    for device in MEMORY_DEVICES:
        vdss = np.interp(signal, curves["current"], curves[f"{device} vdss"])
        margins[f"{device} saturation"] = np.abs(vds[device]) - vdss - SATURATION_MARGIN
    ids = np.interp(signal, curves["current"], curves["xm1 ids"])
    margins["xm1 current"] = np.abs(ids) / abs(np.interp(0.0, curves["current"], curves["xm1 ids"])) - CURRENT_FLOOR
    return margins


def transfer_spans(readings, held, curves, loads, zero=START_CYCLES - 1):
    """{block: Span} of the delays and the output hold from a transfer run's readings, one a cycle.

    A cell's signal is the current into its io: the meters of the delays' cells, the current fed into y for
    the first hold cell and the current that the pin takes for the second. held is the current into y from
    START_CYCLES on; zero indexes the last cycle before the staircase starts, where readings begin.
    """
    out = _column(readings, "i(vadc)")
    # the current into y keeps its last level once the sequence ends
    fed = np.zeros(out.size)
    fed[START_CYCLES:START_CYCLES + len(held)] = held
    fed[START_CYCLES + len(held):] = held[-1]
    signals = {"xhold1": fed, "xhold2": -out}
    for delay in loads:
        signals[f"xsample_{delay}"] = _column(readings, f"i(vsample_{delay})")
        signals[f"xhold_{delay}"] = _column(readings, f"i(vhold_{delay})")
    table = {vector: np.asarray(values, dtype=float)[zero:] for vector, values in readings.items()}
    spans = {}
    for block, cells in transfer_cells(loads).items():
        records = {path: (signals[path][zero:], node_margins(path, io, table, signals[path][zero:], curves))
                   for path, io in cells.items()}
        spans[block] = working_span(records)
    return spans


def ranged_transfers(header, netlist, folder, reach, curves, levels=RANGED_LEVELS, loads=None):
    """(TransferRun, {block: Span}) of the delays and the output hold over a staircase to +-reach.

    Every cell is read 100 ns before phi1 ends in each cycle, where one cell of each pair samples and the
    other holds (the second hold cell drives iout into the ADC model). The cells' node voltages give each
    device's drain-source voltage, and curves (memory_curves) its saturation voltage.
    """
    loads = dict(LOADS if loads is None else loads)
    run = transfer_run(header, netlist, folder, loads, levels, reach, True, "transfers", transfer_probes(loads),
                       RANGED_MAX_STEP)
    held = run.pairs["hold"][0]
    return run, transfer_spans(run.probes, held, curves, loads)


def fit_within(pair, window, both=True):
    """Cubic fit of the pairs whose input (and output, where both) lie within +-window."""
    inputs, outputs = (np.asarray(values, dtype=float) for values in pair)
    inside = np.abs(inputs) <= window
    if both:
        inside &= np.abs(outputs) <= window
    return fit_transfer(inputs[inside], outputs[inside])
