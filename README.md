# Ganlet

Ganlet is a switched-current wave filter hard macro for optical sensor chips on IHP SG13G2,
built from sg13_hv MOS devices. It is a third-order 0.5 dB Chebyshev lowpass with its -3 dB
point at 50 kHz, clocked at 1 MHz. It takes a photodiode current at `iin` and hands the
filtered current to a current-input ADC at `iout`. A 6-bit sign-magnitude trim DAC with a
32 nA LSB cancels the output offset in production. The macro runs from 3.0 to 3.6 V (avdd)
over -40 to 85 C, with its clock and trim code at 1.2 V logic levels (dvdd).

```
 iin ──► P0 ◄── link a ──► S1 ◄── link b ──► P2 ──► output hold ──┬──► iout
         │ ▲                │ ▲                │ ▲    (two cells)  │
         ▼ │                ▼ │                ▼ │                 │
       delay C0          delay L1          delay C2            trim DAC ◄── code[5:0]

 clk  ──► clock_generator (level shift, non-overlap, early phases) ──► every switch
 iref ──► bias_generator (wide-swing cascode) ──► vbp, vcp, vcn, DAC reference
```

The reference is a doubly terminated pi ladder, mapped by the prewarped bilinear transform to
a wave flow graph with two parallel adaptors (P0, P2) and one series adaptor (S1). Every delay
is a pair of second-generation memory cells on one node, so that the held cell feeds its own
input and the adaptors supply only the correction currents. Reflection coefficients are ratios
of unit transistors; `make coefficients` derives them and prints the unit counts that the
netlists carry.

## Results

Every figure below is from the transistor schematics with estimated wire loads, run by
`signoff` on this machine. No layout is drawn yet.

| Figure | Limit | Result | Run |
|---|---|---|---|
| -3 dB frequency, typical | 48 to 52 kHz | RESULT_F3DB | `step`, typical |
| DC gain, typical | -0.3 to 0.3 dB | RESULT_GAIN | `step`, typical |
| Attenuation at 200 kHz, typical | at least 35 dB | RESULT_ATTEN | `step`, typical |
| Sampling and mirror loop phase margin | at least 45 deg | RESULT_PM | `loops`, four corners |
| Trim DAC DNL, worst | at most 0.3 LSB | RESULT_DNL | `dac`, typical |
| CPU time of one whole-filter cycle | | RESULT_CYCLE | `step`, typical |
| CI wall time | | RESULT_CI | `.ci/run` on 8 cores |

The rows that are not met yet, and the parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Set-up

You need the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45 and
the `signoff` command on the PATH, and Python 3.11 with numpy and pytest. `signoff` is the
project's sign-off tool and its last line decides: only `SIGNOFF PASS` is signed off, and
`SIGNOFF OPEN` means that every failure is on the pending list.

Run the typical step response of the whole macro and print its figures:

    make step

Pass the tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make check

`.ci/run` installs what it needs (a Python venv with the packages in `requirements.txt`) and
runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: `memory_cell`, `adaptor_parallel`, `adaptor_series`, `bias_generator`, `clock_generator`, `trim_dac` |
| `spice/` | hand-written levels above them: `delay`, `wave_filter`, `ganlet` |
| `benches/` | ngspice testbenches and the command benches |
| `python/ganlet/` | coefficients, step and DAC measurements, production trim |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | design review and design failures |

## Ports

| Port | Direction | Description |
|---|---|---|
| `avdd`, `avss` | supply | 3.0 to 3.6 V analog supply and ground |
| `dvdd` | supply | 1.08 to 1.32 V logic supply |
| `iin` | input | photodiode current, positive into the pin, full scale 4 uA, node near 0.9 V |
| `iout` | output | filtered current, positive out of the pin, valid during phi1 (clk high), compliance 1.0 to 2.0 V |
| `iref` | input | 10 uA sunk by the bench |
| `clk` | input | 1 MHz, dvdd levels |
| `code0` to `code5` | input | trim DAC code at dvdd levels, `code5` is the sign (1 subtracts) |

The trim register (`rst_n`, `trim_we`, `trim_code[5:0]`) is not built yet, so the DAC code
comes straight from the pins.
