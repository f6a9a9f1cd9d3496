"""Ganlet coefficients"""

import argparse
import itertools
import math
from dataclasses import dataclass, field

import numpy as np

CLOCK_HZ = 1e6
F3DB_HZ = 50e3
RIPPLE_DB = 0.5
# 0.5 dB Chebyshev, n = 3, normalised to the ripple edge
LADDER = (1.5963, 1.0967, 1.5963)
SOURCE_OHMS = 1.0

# largest unit count allowed for one reference device
MOST_UNITS = 110
# tolerance of each ratio, from its sensitivity of f3dB and DC gain
TOLERANCE = {"damping": 0.003, "u_elem": 0.003, "x2_y": 0.003, "x_l1": 0.005, "x1_s": 0.005, "s_elem": 0.005,
             "x_s": 0.02, "u_s": 0.05, "u_l1": 0.05, "s_l1": 0.03, "s_y": 0.03}


@dataclass
class Ladder:
    prewarp: float          # T * wp / 2
    ripple_edge_hz: float
    g_c0: float
    r_l1: float
    g_c2: float


@dataclass
class Adaptors:
    gt: float               # P0 and P2, termination port
    ge: float               # P0 and P2, element port
    gl: float               # S1, link ports
    g_l1: float             # S1, L1 port (not realised: the sum rule replaces it)
    link_a: float           # port resistance of link a
    link_b: float
    free_ports: list = field(default_factory=list)


def reference_ladder(f3db_hz=F3DB_HZ, clock_hz=CLOCK_HZ):
    epsilon = math.sqrt(10 ** (RIPPLE_DB / 10) - 1)
    edge_ratio = math.cosh(math.acosh(1 / epsilon) / 3)
    prewarp = math.tan(math.pi * f3db_hz / clock_hz) / edge_ratio
    ripple_edge = math.atan(prewarp) * clock_hz / math.pi
    return Ladder(prewarp, ripple_edge, LADDER[0] / prewarp, LADDER[1] / prewarp, LADDER[2] / prewarp)


def adaptors(ladder):
    # P0 and P2 are reflection-free at their link ports
    link_a = 1 / (1 / SOURCE_OHMS + ladder.g_c0)
    link_b = 1 / (1 / SOURCE_OHMS + ladder.g_c2)
    total_p0 = 2 / link_a
    gt = 2 * (1 / SOURCE_OHMS) / total_p0
    ge = 2 * ladder.g_c0 / total_p0
    total_s1 = link_a + ladder.r_l1 + link_b
    gl = 2 * link_a / total_s1
    g_l1 = 2 * ladder.r_l1 / total_s1
    # check each link against its own adaptor's port conductances
    sums = {"P0 link a": (1 / SOURCE_OHMS + ladder.g_c0 + 1 / link_a, link_a),
            "P2 link b": (1 / SOURCE_OHMS + ladder.g_c2 + 1 / link_b, link_b)}
    free = [name for name, (total, link) in sums.items() if abs(2 / link / total - 1) < 1e-12]
    return Adaptors(gt, ge, gl, g_l1, link_a, link_b, free)


def reflection_free(resistances):
    """Ports of a series adaptor whose resistance equals the sum of the others."""
    total = sum(resistances)
    return [index for index, value in enumerate(resistances) if abs(2 * value - total) < 1e-9 * total]


@dataclass
class Ratios:
    """Coefficients of the realised graph, as they are built."""

    damping: float          # copy of A over the C0 and C2 memory cells: a, with 1/(1 + a) = 1 - 2gt
    u_elem: float           # input copy into the C0 update: 2gt / (1 - 2gt)
    u_s: float              # input copy into S: k gt
    u_l1: float             # input copy into the L1 update: 2k gt
    x_s: float              # C0 and C2 copies into S: k ge
    x_l1: float             # C0 and C2 copies into the L1 update: 2k ge
    x1_s: float             # L1 copy into S
    x2_y: float             # C2 copy into the output: 2ge
    s_elem: float           # S into the C0 and C2 updates: (gl/k) / (1 - 2gt)
    s_l1: float             # S into the L1 update: 2gl
    s_y: float              # S into the output: gl/k

    @classmethod
    def ideal(cls, gamma, k):
        damp = 2 * gamma.gt / (1 - 2 * gamma.gt)
        return cls(damp, damp, k * gamma.gt, 2 * k * gamma.gt, k * gamma.ge, 2 * k * gamma.ge, 1.0, 2 * gamma.ge,
                   gamma.gl / k / (1 - 2 * gamma.gt), 2 * gamma.gl, gamma.gl / k)


def step_response(ratios, cycles=128, settle=0):
    """Output y per cycle for a unit input step at cycle 0, from the realised graph."""
    x0 = x1 = x2 = 0.0
    out = []
    for n in range(settle + cycles):
        u = 1.0 if n >= settle else 0.0
        s = ratios.x_s * (x0 + x2) + ratios.u_s * u + ratios.x1_s * x1
        y = ratios.x2_y * x2 - ratios.s_y * s
        out.append(y)
        d = 1 + ratios.damping
        x0, x1, x2 = ((x0 + ratios.u_elem * u - ratios.s_elem * s) / d,
                      x1 + ratios.x_l1 * (x0 + x2) + ratios.u_l1 * u - ratios.s_l1 * s,
                      (x2 - ratios.s_elem * s) / d)
    return np.array(out[settle:])


def peaks(ratios, points=400):
    """Largest |x0|, |x1|, |x2|, |S|, |y| per unit input from 0 to half the clock."""
    found = np.zeros(5)
    d = 1 + ratios.damping
    for f in np.linspace(0, 0.5, points):
        z = np.exp(2j * np.pi * f)
        # x = A x + b u, with S and y rows
        # S = xs (x0 + x2) + us u + x1s x1
        a = np.zeros((3, 3), complex)
        b = np.zeros(3, complex)
        srow = np.array([ratios.x_s, ratios.x1_s, ratios.x_s])
        a[0] = (np.array([1, 0, 0]) - ratios.s_elem * srow) / d
        b[0] = (ratios.u_elem - ratios.s_elem * ratios.u_s) / d
        a[1] = np.array([ratios.x_l1, 1, ratios.x_l1]) - ratios.s_l1 * srow
        b[1] = ratios.u_l1 - ratios.s_l1 * ratios.u_s
        a[2] = (np.array([0, 0, 1]) - ratios.s_elem * srow) / d
        b[2] = -ratios.s_elem * ratios.u_s / d
        x = np.linalg.solve(z * np.eye(3) - a, b)
        s = srow @ x + ratios.u_s
        y = ratios.x2_y * x[2] - ratios.s_y * s
        found = np.maximum(found, np.abs([x[0], x[1], x[2], s, y]))
    return found


@dataclass
class Units:
    """Unit counts: each reference device and the copies that share its gate."""

    cell: int
    damping: int
    x_s: int
    x_l1: int
    x2_y: int
    term: int
    u_elem: int
    u_s: int
    u_l1: int
    sum_diode: int
    s_elem: int
    s_l1: int
    s_y: int

    def ratios(self):
        return Ratios(self.damping / self.cell, self.u_elem / self.term, self.u_s / self.term, self.u_l1 / self.term,
                      self.x_s / self.cell, self.x_l1 / self.cell, 1.0, self.x2_y / self.cell,
                      self.s_elem / self.sum_diode, self.s_l1 / self.sum_diode, self.s_y / self.sum_diode)


def _rounded(ratio, units):
    count = max(1, round(ratio * units))
    return count, count / units / ratio - 1


def choose_units(gamma, most=MOST_UNITS):
    """Unit counts whose worst ratio error, weighted by each ratio's tolerance, is smallest."""
    damp = 2 * gamma.gt / (1 - 2 * gamma.gt)
    # cell: damping and 2ge fix the count, and k makes k ge exact
    best = None
    for cell in range(20, most + 1):
        errors = [abs(_rounded(damp, cell)[1]) / TOLERANCE["damping"], abs(_rounded(2 * gamma.ge, cell)[1]) / TOLERANCE["x2_y"]]
        for x_s in range(3, cell // 3):
            k = x_s / (gamma.ge * cell)
            if not 1 / 8 <= k <= 1 / 3:
                continue
            score = max(errors)
            if best is None or score < best[0] - 1e-9 or abs(score - best[0]) < 1e-9 and abs(k - 1 / 5.4) < abs(best[3] - 1 / 5.4):
                best = (score, cell, x_s, k)
    _, cell, x_s, k = best
    ideal = Ratios.ideal(gamma, k)
    # term and sum diode: the smallest count that holds every ratio to its tolerance
    def score(names, n):
        return max(abs(_rounded(getattr(ideal, name), n)[1]) / TOLERANCE[name] for name in names)

    term = min(range(20, most + 1), key=lambda n: (round(score(("u_elem", "u_s", "u_l1"), n), 3), n))
    diode = min(range(20, most + 1), key=lambda n: (round(score(("s_elem", "s_l1", "s_y"), n), 3), n))
    units = Units(cell, _rounded(damp, cell)[0], x_s, 2 * x_s, _rounded(2 * gamma.ge, cell)[0],
                  term, _rounded(ideal.u_elem, term)[0], _rounded(ideal.u_s, term)[0], _rounded(ideal.u_l1, term)[0],
                  diode, _rounded(ideal.s_elem, diode)[0], _rounded(ideal.s_l1, diode)[0], _rounded(ideal.s_y, diode)[0])
    return k, units


def frequency_response(impulse, freqs, clock_hz=CLOCK_HZ):
    n = np.arange(len(impulse))
    return np.array([np.sum(impulse * np.exp(-2j * np.pi * f / clock_hz * n)) for f in freqs])


def graph_figures(ratios):
    """f3dB (kHz), DC gain and 200 kHz attenuation (dB) of the realised graph's 128-cycle step response."""
    from .step import figures
    # the graph inverts at DC, and the circuit places one more inversion
    step = -step_response(ratios)
    return figures(np.concatenate([[0.0], step]), 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Derive the Ganlet wave-filter coefficients and unit counts.")
    parser.add_argument("--most", type=int, default=MOST_UNITS, help="largest unit count of one reference device")
    args = parser.parse_args(argv)

    ladder = reference_ladder()
    gamma = adaptors(ladder)
    print("reference ladder")
    print(f"  prewarp T*wp/2 = {ladder.prewarp:.5f}, ripple edge {ladder.ripple_edge_hz / 1e3:.2f} kHz")
    print(f"  G_C0 = G_C2 = {ladder.g_c0:.3f}, R_L1 = {ladder.r_l1:.3f}")
    print("reflection coefficients")
    print(f"  P0, P2: termination {gamma.gt:.5f}, element {gamma.ge:.5f}, link 1")
    print(f"  S1: links {gamma.gl:.5f}, L1 {gamma.g_l1:.5f}")
    series = [gamma.link_a, ladder.r_l1, gamma.link_b]
    print(f"  reflection-free: {', '.join(gamma.free_ports)}; S1: {reflection_free(series) or 'none (dependent adaptor)'}")

    # graph terms at the plan's scaling of x1, k = 1/5.4
    plan_k = 1 / 5.4
    print(f"realised graph terms at k = 1/5.4: 2gt {2 * gamma.gt:.5f}, gl/k {gamma.gl / plan_k:.5f}, "
          f"2k ge {2 * plan_k * gamma.ge:.5f}, 2k gt {2 * plan_k * gamma.gt:.5f}, 2gl {2 * gamma.gl:.5f}, "
          f"k ge {plan_k * gamma.ge:.5f}, k gt {plan_k * gamma.gt:.5f}, 2ge {2 * gamma.ge:.5f}")
    f3db, gain, atten = graph_figures(Ratios.ideal(gamma, plan_k))
    print(f"  f3dB {f3db:.2f} kHz, DC gain {gain:+.4f} dB, attenuation at 200 kHz {atten:.2f} dB")

    # k moves to the nearest value that makes k ge a whole number of units
    k, units = choose_units(gamma, args.most)
    ideal = Ratios.ideal(gamma, k)
    built = units.ratios()
    print(f"realised graph, k = {k:.5f} (1/{1 / k:.3f})")
    print(f"  {'term':8} {'ratio':>9} {'units':>9} {'built':>9} {'error %':>8}")
    counts = {"damping": (units.damping, units.cell), "u_elem": (units.u_elem, units.term), "u_s": (units.u_s, units.term),
              "u_l1": (units.u_l1, units.term), "x_s": (units.x_s, units.cell), "x_l1": (units.x_l1, units.cell),
              "x1_s": (units.cell, units.cell), "x2_y": (units.x2_y, units.cell), "s_elem": (units.s_elem, units.sum_diode),
              "s_l1": (units.s_l1, units.sum_diode), "s_y": (units.s_y, units.sum_diode)}
    for name, (copy, reference) in counts.items():
        want, got = getattr(ideal, name), getattr(built, name)
        print(f"  {name:8} {want:9.5f} {copy:4d}/{reference:<4d} {got:9.5f} {100 * (got / want - 1):8.3f}")

    for label, chosen in (("ideal", ideal), ("quantised", built)):
        f3db, gain, atten = graph_figures(chosen)
        print(f"{label}: f3dB {f3db:.2f} kHz, DC gain {gain:+.4f} dB, attenuation at 200 kHz {atten:.2f} dB")
    names = ("x0", "x1", "x2", "S", "y")
    print("peaks per unit input: " + ", ".join(f"{name} {value:.2f}" for name, value in zip(names, peaks(ideal))))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
