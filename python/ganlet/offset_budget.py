"""Ganlet offset budget"""

import argparse
import math
from dataclasses import dataclass

import numpy as np

from ganlet.coefficients import adaptors, choose_units, reference_ladder

# kit mismatch coefficients (sg13_hv, per instance): threshold in V um, current factor in um, W and L draws in m
THRESHOLD = {"n": 7e-3, "p": 4.5e-3}
FACTOR = {"n": 0.005, "p": 0.004}
EDGE = 3e-9

# units of the memory cell, 20 uA over 70 units
UNIT = {"n": (0.3e-6, 12e-6), "p": (0.4e-6, 7.5e-6)}
UNIT_AMPS = 20e-6 / 70
# gm/Id of the units at typical, from an operating point of the memory cell
GM_ID = {"n": 4.02, "p": 3.34}
# threshold terms grow with gm/Id at -40 C
COLD_DRIFT = 0.21


@dataclass
class Group:
    """A copy of a reference gate and its PMOS balance, entering one node."""
    name: str
    node: str
    units: int
    reference: str


def node_gains(ratios):
    """DC gain from a current error at each update node (and at S and y) to the output wave y."""
    d = 1 + ratios.damping
    srow = np.array([ratios.x_s, ratios.x1_s, ratios.x_s])
    a = np.zeros((3, 3))
    a[0] = (np.array([1, 0, 0]) - ratios.s_elem * srow) / d
    a[1] = np.array([ratios.x_l1, 1, ratios.x_l1]) - ratios.s_l1 * srow
    a[2] = (np.array([0, 0, 1]) - ratios.s_elem * srow) / d
    gains = {}
    for node, entry, s_error in (("u0", [1 / d, 0, 0], 0), ("u1", [0, 1, 0], 0), ("u2", [0, 0, 1 / d], 0),
                                 ("s", [-ratios.s_elem / d, -ratios.s_l1, -ratios.s_elem / d], 1)):
        x = np.linalg.solve(np.eye(3) - a, np.array(entry))
        s = srow @ x + s_error
        gains[node] = ratios.x2_y * x[2] - ratios.s_y * s
    gains["y"] = 1.0
    return gains


def relative_sigma(kind, units, silicon):
    """Sigma of a group's current as a share of it: threshold, current factor and edge terms."""
    width, length = UNIT[kind]
    area_um2 = units * width * length * 1e12
    threshold = GM_ID[kind] * THRESHOLD[kind] / math.sqrt(area_um2)
    factor = FACTOR[kind] / math.sqrt(area_um2)
    # the kit draws W once per instance; silicon units draw their own
    edges = EDGE / (math.sqrt(units) * width) if silicon else EDGE / (units * width)
    edge = math.hypot(edges, EDGE / length)
    return threshold, math.hypot(factor, edge)


def groups(units):
    u = units
    return [Group("P0 input copy", "u0", u.u_elem, "term"), Group("P0 damping copy", "u0", u.damping, "c0_sample"),
            Group("S1 copy", "u0", u.s_elem, "sum"),
            Group("P0 input copy", "u1", u.u_l1, "term"), Group("P0 x0 copy", "u1", u.x_l1, "c0_hold"),
            Group("P2 x2 copy", "u1", u.x_l1, "c2_hold"), Group("S1 copy", "u1", u.s_l1, "sum"),
            Group("P2 damping copy", "u2", u.damping, "c2_sample"), Group("S1 copy", "u2", u.s_elem, "sum"),
            Group("load copy", "y", u.x2_y, "c2_hold"), Group("S1 copy", "y", u.s_y, "sum"),
            Group("P0 input copy", "s", u.u_s, "term"), Group("P0 x0 copy", "s", u.x_s, "c0_hold"),
            Group("P2 x2 copy", "s", u.x_s, "c2_hold"), Group("x1 copy", "s", u.cell, "l1_hold")]


def budget(silicon=False):
    """Rows of (term, units, gain, threshold sigma, other sigma) in amps at the output."""
    k, units = choose_units(adaptors(reference_ladder()))
    gains = node_gains(units.ratios())
    reference_units = {"term": units.term, "sum": units.sum_diode}
    rows, coherent = [], {}
    for group in groups(units):
        amps = group.units * UNIT_AMPS * abs(gains[group.node])
        threshold_n, other_n = relative_sigma("n", group.units, silicon)
        threshold_p, other_p = relative_sigma("p", group.units, silicon)
        rows.append((f"{group.name} into {group.node}", group.units, gains[group.node],
                     amps * math.hypot(threshold_n, threshold_p), amps * math.hypot(other_n, other_p)))
        # the reference's own NMOS and PMOS errors reach every copy of it with the copy's gain
        coherent[group.reference] = coherent.get(group.reference, 0.0) + group.units * UNIT_AMPS * gains[group.node]
    for reference, amps in coherent.items():
        count = reference_units.get(reference, units.cell)
        threshold_n, other_n = relative_sigma("n", count, silicon)
        threshold_p, other_p = relative_sigma("p", count, silicon)
        rows.append((f"reference {reference}", count, amps / (count * UNIT_AMPS),
                     abs(amps) * math.hypot(threshold_n, threshold_p), abs(amps) * math.hypot(other_n, other_p)))
    return gains, rows


def node_sigmas(silicon=False):
    """Sigma of the error current at each node, before its gain to the output, in amps."""
    k, units = choose_units(adaptors(reference_ladder()))
    reference_units = {"term": units.term, "sum": units.sum_diode}
    squares, coherent = {}, {}
    for group in groups(units):
        amps = group.units * UNIT_AMPS
        threshold_n, other_n = relative_sigma("n", group.units, silicon)
        threshold_p, other_p = relative_sigma("p", group.units, silicon)
        squares[group.node] = squares.get(group.node, 0.0) + (amps * math.hypot(threshold_n, threshold_p, other_n, other_p)) ** 2
        key = (group.reference, group.node)
        coherent[key] = coherent.get(key, 0.0) + amps
    for (reference, node), amps in coherent.items():
        count = reference_units.get(reference, units.cell)
        threshold_n, other_n = relative_sigma("n", count, silicon)
        threshold_p, other_p = relative_sigma("p", count, silicon)
        squares[node] += (amps * math.hypot(threshold_n, threshold_p, other_n, other_p)) ** 2
    return {node: math.sqrt(value) for node, value in squares.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset sigma at iout by term, from the kit's mismatch coefficients.")
    parser.add_argument("--silicon", action="store_true", help="draw W for every unit, as a drawn array does")
    args = parser.parse_args(argv)
    gains, rows = budget(args.silicon)
    print("DC gain to the output: " + ", ".join(f"{node} {gain:+.2f}" for node, gain in gains.items()))
    print(f"{'term':34s} {'units':>5s} {'gain':>7s} {'Vt nA':>7s} {'other nA':>8s}")
    for name, count, gain, threshold, other in rows:
        print(f"{name:34s} {count:5d} {gain:7.3f} {threshold * 1e9:7.1f} {other * 1e9:8.1f}")
    threshold = math.sqrt(sum(row[3] ** 2 for row in rows))
    other = math.sqrt(sum(row[4] ** 2 for row in rows))
    print(f"threshold terms {threshold * 1e9:.0f} nA, other terms {other * 1e9:.0f} nA, "
          f"total {math.hypot(threshold, other) * 1e9:.0f} nA sigma at iout")
    print(f"drift of a 4 sigma part by -40 C: {4 * COLD_DRIFT * threshold * 1e9:.0f} nA")
    print("node error sigma: " + ", ".join(f"{node} {sigma * 1e9:.1f} nA" for node, sigma in node_sigmas(args.silicon).items()))


if __name__ == "__main__":
    main()
