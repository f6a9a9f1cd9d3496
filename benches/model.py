#!/usr/bin/env python3
"""Ganlet model bench"""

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
from ganlet.model import ModelError  # noqa: E402
from ganlet.step import MeasurementError  # noqa: E402

# THD against amplitude at 10 kHz, for the datasheet
SWEEP_AMPS = (0.25e-6, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6, 4e-6)

# noise runs: model position -> (memory_noise position, delay whose gate load it carries)
NOISE_RUNS = {"c0_sample": ("sample", "c0"), "c0_hold": ("hold", "c0"), "l1_sample": ("sample", "l1"),
              "l1_hold": ("hold", "l1"), "c2_sample": ("sample", "c2"), "c2_hold": ("hold", "c2"),
              "out_sample": ("out_sample", None), "out_hold": ("out_hold", None)}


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


def parameters_from_runs(found, noise, corner):
    run = f"model bench at {corner}"
    return model.Parameters(
        gain={name: found[name].gain for name in model.DELAYS},
        pedestal={name: found[name].pedestal for name in model.DELAYS},
        a2={name: found[name].a2 for name in model.DELAYS},
        a3={name: found[name].a3 for name in model.DELAYS},
        span={name: found[name].span for name in model.DELAYS},
        # The cell that drives iout is held, and the ADC samples its channel noise as a cell samples a
        # holding partner's, so the partner's share of the out_hold run stands in for it.
        noise={**{position: cell.amps for position, cell in noise.items()}, "out_drive": noise["out_hold"].partner_amps},
        source={"ratio_error": "built unit ratios, no error: this bench does not measure the copies",
                "node_offset": "none: this bench does not measure the copies' offsets",
                "gain, pedestal, a2, a3, span": f"{run}, delay and output-hold transfers",
                "noise": f"{run}, .noise of the memory cells"})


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

        # sampled noise of each cell position
        noise = {}
        for position, (kind, delay) in NOISE_RUNS.items():
            cell = memory_noise(kind, header, netlist, folder, LOADS.get(delay, 0), celsius)
            noise[position] = cell
            switch = max((volts for device, volts in cell.contributions.items() if device.endswith(".xm5.nsg13_hv_nmos")
                          and volts > 0), default=0.0)
            say(f"{position}: {cell.amps * 1e9:.2f} nA rms a sample ({cell.gate_volts * 1e6:.1f} uV at the gate over "
                f"{cell.ohms / 1e3:.2f} kOhm, partner {cell.partner_amps * 1e9:.2f} nA, bias generator's "
                f"{cell.left_out_volts * 1e6:.1f} uV left out, sampling switch {switch * 1e6:.1f} uV"
                f"{', kT/C added' if cell.kt_c_added else ''})")
        parameters = parameters_from_runs(found, noise, corner)

        # model figures
        thd = model.thd_dbc(parameters, 2e-6, 10e3)
        thd_large = model.thd_dbc(parameters, 4e-6, 10e3)
        sweep = {amplitude: model.thd_dbc(parameters, amplitude, 10e3) for amplitude in SWEEP_AMPS}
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
    say("noise: estimate from .noise of the memory cells, folded by sampling; copies and the bias generator not "
        "counted; each sample carries the sampling cell's noise and its holding partner's")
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
