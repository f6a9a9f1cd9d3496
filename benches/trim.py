#!/usr/bin/env python3
"""Ganlet trim bench"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ganlet.settle import FIT_LAST, SettleError  # noqa: E402
from ganlet.trim import (CYCLE, END_CELSIUS, FULL_SCALE, TRIM_CELSIUS, Ngspice, SimulationError, TrimError,  # noqa: E402
                         fixed_code_run, injected_trims, split_processes, trim_transient, worst_end, write_deck)

# a long record reports its progress this often, in cycles
PROGRESS_CYCLES = 20


def logic_high(header):
    """The code level: SIGNOFF_DVDD, or else the header's dvdd parameter."""
    text = os.environ.get("SIGNOFF_DVDD")
    if not text:
        found = re.search(r"(?im)^\.param\s+dvdd\s*=\s*([-+0-9.eE]+)\s*$", header.read_text())
        text = found[1] if found else None
    try:
        level = float(text)
    except (TypeError, ValueError):
        raise SimulationError(f"no logic level for the codes: set SIGNOFF_DVDD or give {header} a .param dvdd") from None
    if not 0.5 < level < 2.0:
        raise SimulationError(f"dvdd of {level} V is not a logic level")
    return level


def ends_read(temperature, process, split):
    """The ends read after the trim. A corner of a process in split sits at an end, and another corner of that
    process at the other, so it reads its own end alone; every other corner reads both."""
    if temperature is None:
        return END_CELSIUS
    try:
        celsius = float(temperature)
    except ValueError:
        raise SimulationError(f"SIGNOFF_TEMP of {temperature!r} is not a temperature") from None
    return (celsius,) if process in split and celsius in END_CELSIUS else END_CELSIUS


def record_code(seed, magnitude):
    """The code of a long record: magnitude on an odd mismatch seed and minus magnitude on an even one, so that
    consecutive samples take both signs."""
    if not 0 < magnitude <= FULL_SCALE:
        raise SimulationError(f"a record's code must be 1 to {FULL_SCALE} LSB, not {magnitude}")
    if not seed or not seed.isdigit() or int(seed) < 1:
        raise SimulationError(f"a record needs a mismatch sample, and SIGNOFF_SEED is {seed!r}")
    return magnitude if int(seed) % 2 else -magnitude


def record_temperature(temperature):
    try:
        celsius = float(temperature)
    except (TypeError, ValueError):
        raise SimulationError(f"a record is made at the corner's temperature, and SIGNOFF_TEMP is {temperature!r}") from None
    if not -60 <= celsius <= 130:
        raise SimulationError(f"SIGNOFF_TEMP of {temperature!r} is not a temperature of this macro")
    return celsius


def required(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return Path(value).resolve()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the macro's output offset at 27 C and read it at -40 C and 85 C.")
    parser.add_argument("--inject", type=float, default=0.0, metavar="AMPS",
                        help="extra current at iout, positive out of the pin into the ADC")
    parser.add_argument("--macro", type=Path, default=ROOT / "spice" / "ganlet.spice", help="SPICE file with subcircuit ganlet")
    parser.add_argument("--fixture", type=Path, default=ROOT / "benches" / "fixture.inc")
    parser.add_argument("--cases", default="", metavar="AMPS,AMPS",
                        help="trim once for each of these injected currents inside one 27 C transient, and skip the ends")
    parser.add_argument("--corners", type=Path, metavar="CONFIG",
                        help="sign-off configuration whose corners are read: a process with a corner at each end of the "
                             "temperature range has its corners read their own end alone")
    parser.add_argument("--record", type=int, default=0, metavar="CYCLES",
                        help="in place of the trim, print the output of this many cycles at the corner's temperature, "
                             "after the register check and a fixed code")
    parser.add_argument("--code", type=int, default=6, metavar="LSB",
                        help="the record's code: this many LSB on odd mismatch seeds, and as many of the other sign on even ones")
    parser.add_argument("--start-node", default="xdut.xfilter.xc0.dump_gate",
                        help="node whose operating-point voltage starts every memory gate (empty: none)")
    # join "--inject -5e-07", which argparse would read as two options
    words = list(sys.argv[1:] if argv is None else argv)
    for index, word in enumerate(words[:-1]):
        if word == "--inject":
            words[index:index + 2] = [f"--inject={words[index + 1]}"]
            break
    args = parser.parse_args(words)
    corner = os.environ.get("SIGNOFF_CORNER", "hand")

    try:
        # resolve inputs before leaving the project root
        header, netlist, folder = required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), required("SIGNOFF_DIR")
        macro, fixture = args.macro.resolve(), args.fixture.resolve()
        start = (ROOT / "benches" / "start.inc").resolve() if args.start_node else None
        for path in (header, netlist, macro, fixture):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        if not math.isfinite(args.inject):
            raise SimulationError(f"the injected current {args.inject} is not a number")
        high = logic_high(header)
        if args.record:
            if args.record < FIT_LAST + 2:
                raise SimulationError(f"a record of {args.record} cycles does not reach past the fit window")
            celsius = record_temperature(os.environ.get("SIGNOFF_TEMP"))
            code = record_code(os.environ.get("SIGNOFF_SEED"), args.code)
        split = split_processes(args.corners) if args.corners else set()
        ends_wanted = ends_read(os.environ.get("SIGNOFF_TEMP"), os.environ.get("SIGNOFF_PROCESS"), split)
        os.chdir(folder)
        # the header's temperature is the corner's, and every deck overrides it
        own = f" instead of {os.environ['SIGNOFF_TEMP']} C" if "SIGNOFF_TEMP" in os.environ else ""
        if not args.record:
            print(f"trim: corner {corner}, trimmed at {TRIM_CELSIUS:g} C{own}, read at "
                  f"{' and '.join(f'{celsius:g} C' for celsius in ends_wanted)}, codes at {high:g} V, "
                  f"{args.inject * 1e9:+.1f} nA injected", flush=True)

        cases = [float(word) for word in args.cases.split(",")] if args.cases else []
        if not all(map(math.isfinite, cases)):
            raise SimulationError(f"an injected current of {args.cases} is not a number")

        with open("trim_ngspice.log", "w") as log:
            spice = Ngspice(log=log)

            # a long record with a fixed code, for the settle proof
            if args.record:
                deck = write_deck("trim_record.sp", f"ganlet record at {celsius:g} C, {corner}", header, netlist, macro,
                                  fixture, celsius, args.inject, start)
                print(f"trim: corner {corner}, {args.record} cycles at {celsius:g} C with code {code:+d}, codes at {high:g} V, "
                      f"{args.inject * 1e9:+.1f} nA injected", flush=True)
                settled, run = fixed_code_run(spice, deck, code, high, args.start_node or None, cycles=args.record)
                print(f"trim: code {code:+d} reads {settled.value * 1e9:+.2f} nA from the fit window ({settled.describe()})",
                      flush=True)
                for cycle in range(PROGRESS_CYCLES, args.record, PROGRESS_CYCLES):
                    if cycle * CYCLE > run.reached:
                        run.run_to(cycle * CYCLE)
                        print(f"trim: cycle {cycle} of {args.record}", flush=True)
                samples = run.samples(0, args.record)
                cost = run.cost()
                run.close()
                print(f"record_cycles = {args.record}")
                print(f"record_code = {code:d}")
                print("\n".join(f"sample = {amps:.9e}" for amps in samples))
                print("\n".join(cost.figures()))
                return 0

            # injected cases share one transient
            if cases:
                deck = write_deck("trim_cases.sp", f"ganlet trim cases at {TRIM_CELSIUS:g} C, {corner}", header, netlist,
                                  macro, fixture, TRIM_CELSIUS, 0.0, start)
                results, run = injected_trims(spice, deck, high, cases, report=lambda text: print(text, flush=True),
                                              start_node=args.start_node or None)
                cost = run.cost()
                run.close()
                for current, result in zip(cases, results):
                    name = f"{'p' if current >= 0 else 'm'}{abs(current) * 1e9:04.0f}"
                    print(f"code_{name} = {result.code:d}")
                    print(f"residual_{name}_na = {abs(result.residual) * 1e9:.3f}")
                print(f"residual_cases_na = {max(abs(result.residual) for result in results) * 1e9:.3f}")
                print("\n".join(cost.figures()))
                return 0

            # trim inside one transient at 27 C
            deck = write_deck("trim_27c.sp", f"ganlet trim at {TRIM_CELSIUS:g} C, {corner}", header, netlist, macro,
                              fixture, TRIM_CELSIUS, args.inject, start)
            begun = time.perf_counter()
            result, run = trim_transient(spice, deck, high, report=lambda text: print(text, flush=True),
                                         start_node=args.start_node or None)
            cost = run.cost()
            print(f"trim: {cost.cycles:.2f} cycles in {run.seconds:.2f} s, {1e3 * run.seconds / cost.cycles:.1f} ms, "
                  f"{cost.per_cycle()[0]:.0f} timepoints and {cost.per_cycle()[1]:.0f} iterations a cycle", flush=True)
            run.close()

            # read the ends with the chosen code
            ends = {}
            for celsius in ends_wanted:
                deck = write_deck(f"trim_{celsius:+.0f}c.sp", f"ganlet trimmed at {celsius:g} C, {corner}", header, netlist,
                                  macro, fixture, celsius, args.inject, start)
                settled, run = fixed_code_run(spice, deck, result.code, high, args.start_node or None)
                ends[celsius] = settled.value
                cost = cost + run.cost()
                print(f"trim: code {result.code:+d} reads {ends[celsius] * 1e9:+.2f} nA at {celsius:g} C ({settled.describe()})",
                      flush=True)
                run.close()
            print(f"trim: all runs took {time.perf_counter() - begun:.1f} s", flush=True)
    except (SimulationError, TrimError, SettleError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"untrimmed_na = {result.untrimmed * 1e9:.3f}")
    print(f"trim_code = {result.code:d}")
    print(f"residual_27c_na = {abs(result.residual) * 1e9:.3f}")
    for celsius, amps in ends.items():
        print(f"residual_{'m' if celsius < 0 else ''}{abs(celsius):.0f}c_na = {amps * 1e9:.3f}")
    print(f"residual_ends_na = {abs(worst_end(*ends.values())) * 1e9:.3f}")
    print("\n".join(cost.figures()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
