#!/usr/bin/env python3
"""Ganlet model bench"""

import dataclasses
import math
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ganlet import model, swing  # noqa: E402
from ganlet.blocks import LOADS, BlockError, memory_noise  # noqa: E402
from ganlet.blocks import NODES, copy_branches, noise_sources, reference_diodes  # noqa: E402
from ganlet.model import ModelError  # noqa: E402
from ganlet.step import MeasurementError  # noqa: E402

# THD against amplitude at 10 kHz, for the datasheet
SWEEP_AMPS = (0.25e-6, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6, 4e-6)

# state whose range each transfer is fitted over
FITTED = {"c0": "x0", "l1": "x1", "c2": "x2", "hold": "y"}
# The fit window runs 5 % past the largest value that the search drives a state to, so the
# cubic holds where the search reads it; a cubic over a whole span would weigh the far ends
# that a state with a smaller peak never reaches.
WINDOW_OVER_REACH = 1.05

# noise runs: model position -> (memory_noise position, delay whose gate load it carries, node whose copies it samples)
NOISE_RUNS = {"c0_sample": ("sample", "c0", "u0"), "c0_hold": ("hold", "c0", None), "l1_sample": ("sample", "l1", "u1"),
              "l1_hold": ("hold", "l1", None), "c2_sample": ("sample", "c2", "u2"), "c2_hold": ("hold", "c2", None),
              "out_sample": ("out_sample", None, NODES["out"]), "out_hold": ("out_hold", None, None)}


def required(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set")
    return Path(value).resolve()


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def say(text):
    print(f"model: {text}", flush=True)


def sides(span):
    return " / ".join(f"{sign}{value * 1e6:.2f} uA" if math.isfinite(value) else f"{sign}beyond the run"
                      for sign, value in (("+", span.positive), ("-", span.negative)))


def fit_windows(spans, reach):
    """{transfer: window (A)}: where the search reads it, at least the full scale, at most the run's reach."""
    reached = model.search_reach(model.ideal().with_values(span=spans))
    return {name: min(reach, max(model.FULL_SCALE, WINDOW_OVER_REACH * reached[state]))
            for name, state in FITTED.items()}


def parameters_from_runs(found, sources, corner, spans):
    run = f"model bench at {corner}"
    return model.Parameters(
        gain={name: found[name].gain for name in model.DELAYS},
        pedestal={name: found[name].pedestal for name in model.DELAYS},
        a2={name: found[name].a2 for name in model.DELAYS},
        a3={name: found[name].a3 for name in model.DELAYS},
        span=dict(spans),
        noise=model.merged_noise(sources),
        source={"ratio_error": "built unit ratios, no error: this bench does not measure the copies",
                "node_offset": "none: this bench does not measure the copies' offsets",
                "gain, pedestal, a2, a3": f"{run}, delay and output-hold transfers where the search reads them",
                "span": f"{run}, working range of the cells in the transfer run and of the static swing test",
                "noise": f"{run}, .noise of the memory cells with their copies and the bias generator"})


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "hand")
    celsius = float(os.environ.get("SIGNOFF_TEMP", "27"))
    begun = time.perf_counter()
    try:
        header, netlist, folder = required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), required("SIGNOFF_DIR")

        # static swing of the memory cell, the input diode, the sum diode and the output pin
        say(f"corner {corner}: static swing test, each device {swing.SATURATION_MARGIN * 1e3:g} mV above its "
            f"saturation voltage and its current above {swing.CURRENT_FLOOR:.0%} of its zero-signal value")
        static = swing.swings(header, netlist, folder)
        for name, span in static.items():
            say(f"static span of the {name}: {span.describe()} ({sides(span)})")

        # delay and output-hold transfers in one transient, out past the memory cell's span
        reach = swing.staircase_reach(static["cell"].span)
        say(f"transfers of C0, L1, C2 ({', '.join(f'{units} units' for units in LOADS.values())}) "
            f"and the output hold over +-{reach * 1e6:.2f} uA in {swing.RANGED_LEVELS} levels")
        run, ranges = swing.ranged_transfers(header, netlist, folder, reach, swing.memory_curves(folder))
        for name, span in ranges.items():
            say(f"span of {name}: {span.describe()} ({sides(span)})")
        spans = {**{name: span.span for name, span in ranges.items()},
                 **{name: static[name].span for name in ("sum", "input", "output")}}
        windows = fit_windows(spans, reach)
        found = {name: swing.fit_within(run.pairs[name], windows[name], both=name != "hold") for name in FITTED}
        for name, transfer in found.items():
            say(f"{name}: gain {transfer.gain:.6f}, pedestal {transfer.pedestal * 1e9:+.2f} nA, a2 {transfer.a2:.4g} /A, "
                f"a3 {transfer.a3:.4g} /A2, fit {transfer.residual * 1e9:.3f} nA rms over {transfer.points} points "
                f"within +-{windows[name] * 1e6:.2f} uA")
        say(f"transfers took {time.perf_counter() - begun:.1f} s")

        # sampled noise of each cell position, with the copies on the node that it samples and the S
        # sum's and the input's diodes that feed some of them
        noise = {}
        branches = copy_branches()
        for position, (kind, delay, node) in NOISE_RUNS.items():
            diodes = reference_diodes(node) if node else None
            cell = memory_noise(kind, header, netlist, folder, LOADS.get(delay, 0), celsius, branches.get(node), diodes)
            noise[position] = cell
            switch = max((volts for device, volts in cell.contributions.items() if device.endswith(".xm5.nsg13_hv_nmos")
                          and volts > 0), default=0.0)
            say(f"{position}: {cell.amps * 1e9:.2f} nA rms a sample from the cells ({cell.gate_volts * 1e6:.1f} uV at "
                f"the gate over {cell.ohms / 1e3:.2f} kOhm, partner {cell.partner_amps * 1e9:.2f} nA), flicker "
                f"{cell.flicker_amps * 1e9:.2f} nA, copies on {node or 'no node'} {cell.copies_amps * 1e9:.2f} nA, "
                f"bias generator {cell.left_out_volts * 1e6:.1f} uV at the gate, sampling switch {switch * 1e6:.1f} uV"
                f"{', kT/C added' if cell.kt_c_added else ''}"
                + "".join(f", {name} {sigma * 1e9:.2f} nA at its node" for name, sigma in cell.diodes.items()))
        sources, bias, before = noise_sources(noise)
        parameters = parameters_from_runs(found, sources, corner, spans)

        # bias lines: one noise at every position, summed with its phases, then as its white equivalent at out_hold
        bias_amps = model.correlated_noise_rms(parameters, noise["c0_sample"].frequencies, bias)
        sources["bias"] = {"out_hold": model.white_equivalent(parameters, bias_amps)}
        parameters = parameters_from_runs(found, sources, corner, spans)

        # model figures
        thd = model.thd_dbc(parameters, 2e-6, 10e3)
        thd_large = model.thd_dbc(parameters, 4e-6, 10e3)
        sweep = {amplitude: model.thd_dbc(parameters, amplitude, 10e3) for amplitude in SWEEP_AMPS}
        noise_total, noise_share = model.noise_shares(parameters, sources)
        if (abs(noise_total - model.noise_rms(parameters)) > 1e-6 * noise_total
                or abs(noise_share["bias"] - bias_amps) > 1e-6 * bias_amps):
            raise ModelError("the noise shares do not add up to the estimate")
        noise_before = model.noise_rms(dataclasses.replace(parameters, noise=model.merged_noise({"before": before})))
        noise_amps = model.noise_rms(parameters)
        largest, limiting = model.largest_signal(parameters)
        top, nearest = model.span_limit(parameters)
        limits = model.state_limits(parameters)
        dynamic_range = model.dynamic_range_db(parameters) if largest > 0 else None
        f3db, gain, attenuation = model.step_figures(parameters)
        offset = model.offset(parameters)
    except (BlockError, ModelError, MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        return 1

    if largest == 0:
        say(f"no search: {limiting} is out of the working range of {model.STATES[limiting]} with no signal")
    elif limiting:
        say(f"distortion stays below {model.THD_LIMIT_DBC:g} dBc up to {largest * 1e6:.2f} uA peak, where {limiting} "
            f"reaches the span of {model.STATES[limiting]}; the span ended the search")
    else:
        say(f"distortion reaches {model.THD_LIMIT_DBC:g} dBc at {largest * 1e6:.2f} uA peak, below the "
            f"{top * 1e6:.2f} uA at which {nearest} reaches the span of {model.STATES[nearest]}; THD ended the search")
    say("amplitude at which each state reaches its span, small-signal: " + ", ".join(
        f"{state} {amplitude * 1e6:.2f} uA" for state, amplitude in sorted(limits.items(), key=lambda item: item[1])))
    for name, span in {**ranges, **static}.items():
        print(f"span_{name}_ua = {span.span * 1e6:.3f}")
    for name, window in windows.items():
        print(f"{name}_fit_window_ua = {window * 1e6:.3f}")
    for name, transfer in found.items():
        print(f"{name}_gain_error_pct = {(transfer.gain - 1) * 100:.5f}")
        print(f"{name}_pedestal_na = {transfer.pedestal * 1e9:.3f}")
        print(f"{name}_a2_per_a = {transfer.a2:.5g}")
        print(f"{name}_a3_per_a2 = {transfer.a3:.5g}")
        print(f"{name}_fit_residual_na = {transfer.residual * 1e9:.4f}")
    for position, sigma in parameters.noise.items():
        print(f"noise_{position}_na = {sigma * 1e9:.3f}")
    for amplitude, value in sweep.items():
        say(f"THD {value:.2f} dBc at {amplitude * 1e6:.2f} uA peak")
    print(f"thd_dbc = {thd:.2f}")
    print(f"thd_4ua_dbc = {thd_large:.2f}")
    shares = ", ".join(f"{source} {share * 1e9:.2f} nA ({100 * (share / noise_amps) ** 2:.1f} %)"
                       for source, share in noise_share.items())
    say("noise: an estimate from .noise of the memory cells in their sampling phase, the cells, flicker, copies and "
        f"diodes white per sample, the bias lines summed over every alias with the phases of their samples: {shares}; "
        f"{noise_before * 1e9:.2f} nA as counted before the copies, the bias generator and sampled flicker")
    for source, share in noise_share.items():
        print(f"noise_{source}_na = {share * 1e9:.3f}")
        print(f"noise_{source}_pct = {100 * (share / noise_amps) ** 2:.2f}")
    print(f"noise_before_na = {noise_before * 1e9:.3f}")
    print(f"noise_na = {noise_amps * 1e9:.3f}")
    print(f"largest_signal_ua = {largest * 1e6:.3f}")
    print(f"largest_signal_span_ended = {int(bool(limiting))}")
    if dynamic_range is None:
        say("no dynamic range, because there is no largest signal")
    else:
        print(f"dynamic_range_db = {dynamic_range:.2f}")
    print(f"model_f3db_khz = {f3db:.4f}")
    print(f"model_dc_gain_db = {gain:.4f}")
    print(f"model_atten_200k_db = {attenuation:.3f}")
    print(f"model_offset_na = {offset * 1e9:.3f}")
    say(f"corner {corner} took {time.perf_counter() - begun:.1f} s and {cpu_seconds():.1f} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
