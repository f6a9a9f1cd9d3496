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

from ganlet import model  # noqa: E402
from ganlet.blocks import LOADS, BlockError, memory_noise, transfers  # noqa: E402
from ganlet.blocks import NODES, copy_branches, noise_sources, reference_diodes  # noqa: E402
from ganlet.model import ModelError  # noqa: E402
from ganlet.step import MeasurementError  # noqa: E402

# THD against amplitude at 10 kHz, for the datasheet
SWEEP_AMPS = (0.25e-6, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6, 4e-6)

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


def parameters_from_runs(found, sources, corner):
    run = f"model bench at {corner}"
    return model.Parameters(
        gain={name: found[name].gain for name in model.DELAYS},
        pedestal={name: found[name].pedestal for name in model.DELAYS},
        a2={name: found[name].a2 for name in model.DELAYS},
        a3={name: found[name].a3 for name in model.DELAYS},
        span={name: found[name].span for name in model.DELAYS},
        noise=model.merged_noise(sources),
        source={"ratio_error": "built unit ratios, no error: this bench does not measure the copies",
                "node_offset": "none: this bench does not measure the copies' offsets",
                "gain, pedestal, a2, a3, span": f"{run}, delay and output-hold transfers",
                "noise": f"{run}, .noise of the memory cells with their copies and the bias generator"})


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "hand")
    celsius = float(os.environ.get("SIGNOFF_TEMP", "27"))
    begun = time.perf_counter()
    try:
        header, netlist, folder = required("SIGNOFF_HEADER"), required("SIGNOFF_NETLIST"), required("SIGNOFF_DIR")

        # delay and output-hold transfers in one transient
        say(f"corner {corner}: transfers of C0, L1, C2 ({', '.join(f'{units} units' for units in LOADS.values())}) "
            f"and the output hold over +-4 uA")
        found = transfers(header, netlist, folder)
        for name, transfer in found.items():
            say(f"{name}: gain {transfer.gain:.6f}, pedestal {transfer.pedestal * 1e9:+.2f} nA, a2 {transfer.a2:.4g} /A, "
                f"a3 {transfer.a3:.4g} /A2, fit {transfer.residual * 1e9:.3f} nA rms over {transfer.points} points")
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
        parameters = parameters_from_runs(found, sources, corner)

        # bias lines: one noise at every position, summed with its phases, then as its white equivalent at out_hold
        bias_amps = model.correlated_noise_rms(parameters, noise["c0_sample"].frequencies, bias)
        sources["bias"] = {"out_hold": model.white_equivalent(parameters, bias_amps)}
        parameters = parameters_from_runs(found, sources, corner)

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
        largest, limited = model.largest_signal(parameters)
        dynamic_range = model.dynamic_range_db(parameters)
        f3db, gain, attenuation = model.step_figures(parameters)
        offset = model.offset(parameters)
    except (BlockError, ModelError, MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        return 1

    if limited:
        say(f"distortion stays below {model.THD_LIMIT_DBC:g} dBc up to {largest * 1e6:.2f} uA peak, where a delay's input "
            f"reaches the range its transfer was measured over; the search went no further")
    else:
        say(f"distortion reaches {model.THD_LIMIT_DBC:g} dBc at {largest * 1e6:.2f} uA peak")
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
    print(f"dynamic_range_db = {dynamic_range:.2f}")
    print(f"model_f3db_khz = {f3db:.4f}")
    print(f"model_dc_gain_db = {gain:.4f}")
    print(f"model_atten_200k_db = {attenuation:.3f}")
    print(f"model_offset_na = {offset * 1e9:.3f}")
    say(f"corner {corner} took {time.perf_counter() - begun:.1f} s and {cpu_seconds():.1f} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
