"""Error, timing and energy budget of the read, from short block simulations at each corner (make budget)."""

import json
import math
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import offset, spice

ROOT = spice.ROOT
DECKS = ROOT / "budget"
OUT = ROOT / "build" / "budget"
BOLTZMANN = 1.380649e-23
COLUMNS = 8
CELLS = 128
WEAKEST_SIGMA = 2.7  # the weakest of 128 cells
OFFSET_SEEDS = 24
# the specification's limits, from its limits file
DIFFERENTIAL_LIMITS_MV = spice.limit("differential")
ENERGY_LIMIT_PJ = spice.limit("read_energy")[1]
OFFSET_LIMIT_MV = spice.limit("sa_offset")[1]
# the design aim inside the differential limits (low, high, centre for tt), with room for mismatch and layout
DIFFERENTIAL_AIM_MV = (110, 300, 180)
WORKERS = int(os.environ.get("BUDGET_JOBS", "4"))


def replicas():
    """The replica count that spice/array.py draws."""
    match = re.search(r"(?m)^REPLICAS\s*=\s*(\d+)", (ROOT / "spice" / "array.py").read_text())
    if not match:
        raise spice.SimulationError("spice/array.py sets no REPLICAS")
    return int(match[1])


def wire_load(net):
    match = re.search(rf"(?m)^c\w+ {net} vss (\S+)f\s*$", (ROOT / "spice" / "mekta.spice").read_text())
    if not match:
        raise spice.SimulationError(f"spice/mekta.spice has no wire load on {net}")
    return float(match[1]) * 1e-15


def block_figures(corner):
    """Capacitances, cell current and sense latch figures at one corner."""
    folder = OUT / corner["name"]
    caps = spice.run(DECKS / "capacitance.sp", corner, folder / "capacitance")
    wires = {"c_wire_wl": wire_load("wl0"), "c_wire_rwl": wire_load("rwl")}
    lines = spice.run(DECKS / "wordline.sp", corner, folder / "wordline", params=wires)
    cell = spice.run(DECKS / "cell.sp", corner, folder / "cell")
    sense = spice.run(DECKS / "sense.sp", corner, folder / "sense")
    where = f"the budget decks at {corner['name']}"
    found = {name: spice.one(caps, f"c_{name}", where) for name in
             ("bl", "rbl", "pre_b", "iso", "sae", "wen", "clk_int", "wl_en", "dout", "sense")}
    found |= {"wl": spice.one(lines, "c_wl", where), "rwl": spice.one(lines, "c_rwl", where)}
    found |= {"i_cell": spice.one(cell, "i_cell0", where), "c_node": spice.one(sense, "c_node", where),
              "gm": spice.one(sense, "gm_n", where) + spice.one(sense, "gm_p", where)}
    return found


def detector(corner, figures, count):
    """Trip level and trip-to-sae delay with rbl falling as count replica cells discharge it."""
    fall = corner["vdd"] * figures["rbl"] / (count * figures["i_cell"])
    params = {"t_fall": f"{fall:.4g}"} | {f"c_{name}": f"{figures[name]:.4g}" for name in ("pre_b", "iso", "sae", "wen", "clk_int", "wl_en")}
    found = spice.run(DECKS / "detector.sp", corner, OUT / corner["name"] / "detector", params=params)
    where = f"budget/detector.sp at {corner['name']}"
    return {name: spice.one(found, name, where) for name in ("v_trip", "t_d", "t_off")}


def differential(corner, figures, count):
    """dV = V_SW C_RBL / (N C_BL) + I_CELL t_D / C_BL."""
    swing = corner["vdd"] - figures["v_trip"]
    tracked = swing * figures["rbl"] / (count * figures["bl"])
    untracked = figures["i_cell"] * figures["t_d"] / figures["bl"]
    return tracked + untracked, tracked, untracked


def offset_spread(corner):
    """Mean and sigma of the sense amplifier's offset over fixed seeds."""
    def one(seed):
        folder = OUT / corner["name"] / f"offset{seed}"
        spice.run(ROOT / "benches" / "sa_offset.sp", corner, folder, seed=seed)
        return offset.post_sa_offset(folder)["offset_mv"]

    with ThreadPoolExecutor(WORKERS) as pool:
        values = list(pool.map(one, range(1, OFFSET_SEEDS + 1)))
    return statistics.fmean(values), statistics.stdev(values)


def cell_spread(corner):
    found = spice.run(DECKS / "cell.sp", corner, OUT / corner["name"] / "cell_mismatch", seed=1)
    currents = [values[0] for name, values in found.items() if name.startswith("i_cell")]
    if len(currents) < 32:
        raise spice.SimulationError("budget/cell.sp printed too few cell currents")
    return statistics.stdev(currents) / statistics.fmean(currents)


def choose_replicas(corners, figures, trips):
    """The count that puts every corner inside the aim, with tt nearest its centre."""
    low, high, centre = DIFFERENTIAL_AIM_MV
    best = None
    for count in range(2, 25):
        values = {name: differential(corner, figures[name] | trips[name], count)[0] * 1e3 for name, corner in corners.items()}
        inside = all(low <= value <= high for value in values.values())
        score = (not inside, abs(values["tt"] - centre))
        if best is None or score < best[0]:
            best = (score, count, values)
    return best[1], best[2]


def energy_lines(corner, figures, dv):
    vdd = corner["vdd"]
    replica_swing = min(vdd, vdd - figures["v_trip"] + replicas() * figures["i_cell"] * figures["t_off"] / figures["rbl"])
    return [
        ("eight bitline pairs, C_BL dV VDD", COLUMNS * figures["bl"] * dv * vdd),
        ("replica bitline, C_RBL swing VDD", figures["rbl"] * replica_swing * vdd),
        ("one wordline and rwl, charge over a full swing", (figures["wl"] + figures["rwl"]) * vdd ** 2),
        ("eight sense latch nodes, iso and sae", (COLUMNS * figures["c_node"] + figures["iso"] + figures["sae"]) * vdd ** 2),
        ("eight outputs with their loads, every bit toggling", COLUMNS * figures["dout"] * vdd ** 2),
        ("clk_int, pre_b and wl_en lines", (figures["clk_int"] + figures["pre_b"] + figures["wl_en"]) * vdd ** 2),
    ]


def main():
    corners = {corner["name"]: corner for corner in spice.corners()}
    count = replicas()
    with ThreadPoolExecutor(WORKERS) as pool:
        figures = dict(zip(corners, pool.map(block_figures, corners.values())))
        trips = dict(zip(corners, pool.map(lambda name: detector(corners[name], figures[name], count), corners)))
    mean_offset, sigma_offset = offset_spread(corners["tt"])
    cell_sigma = cell_spread(corners["tt"])
    chosen, by_count = choose_replicas(corners, figures, trips)

    print("Bitline differential at sense enable (mV), with the array's replica count")
    print(f"{'corner':8}{'I_CELL uA':>10}{'C_BL fF':>9}{'C_RBL fF':>9}{'V_TRIP V':>9}{'t_D ps':>8}{'tracked':>9}{'untracked':>10}{'dV':>7}{'limit':>10}")
    result = {"replicas": count, "chosen": chosen, "corners": {}}
    for name, corner in corners.items():
        both = figures[name] | trips[name]
        total, tracked, untracked = differential(corner, both, count)
        tau = both["c_node"] / both["gm"]
        both |= {"dv": total, "tau": tau, "sense_time": tau * math.log(corner["vdd"] / total)}
        result["corners"][name] = both
        print(f"{name:8}{both['i_cell'] * 1e6:10.1f}{both['bl'] * 1e15:9.1f}{both['rbl'] * 1e15:9.1f}{both['v_trip']:9.3f}"
              f"{both['t_d'] * 1e12:8.0f}{tracked * 1e3:9.0f}{untracked * 1e3:10.0f}{total * 1e3:7.0f}{'{} to {}'.format(*DIFFERENTIAL_LIMITS_MV):>10}")
    print(f"replica cells: {count} in the array; {chosen} puts every corner nearest the aim of "
          f"{DIFFERENTIAL_AIM_MV[0]} to {DIFFERENTIAL_AIM_MV[1]} mV ({', '.join(f'{n} {v:.0f}' for n, v in by_count.items())})")

    tt = result["corners"]["tt"]
    noise = math.sqrt(2 * BOLTZMANN * (273.15 + corners["tt"]["temp"]) / tt["c_node"])
    weakest = WEAKEST_SIGMA * cell_sigma * tt["dv"]
    needed = 6 * sigma_offset * 1e-3 + abs(mean_offset) * 1e-3 + 3 * noise + weakest
    print("\nNeeded differential at tt (mV)")
    for label, value in [(f"6 sigma of offset ({OFFSET_SEEDS} seeds, sigma {sigma_offset:.2f} mV, limit {OFFSET_LIMIT_MV} mV)", 6 * sigma_offset * 1e-3),
                         (f"mean offset ({mean_offset:+.2f} mV)", abs(mean_offset) * 1e-3),
                         (f"3 sigma of kT/C noise on both latch nodes of {tt['c_node'] * 1e15:.1f} fF", 3 * noise),
                         (f"weakest of {CELLS} cells ({WEAKEST_SIGMA} x {cell_sigma:.2%} of cell current)", weakest)]:
        print(f"  {label:95}{value * 1e3:7.1f}")
    worst = min(corner["dv"] for corner in result["corners"].values())
    print(f"  {'total, against the smallest predicted dV of any corner':95}{needed * 1e3:7.1f}  (smallest {worst * 1e3:.0f} mV, limit {DIFFERENTIAL_LIMITS_MV[0]} mV)")
    result |= {"offset_mean_mv": mean_offset, "offset_sigma_mv": sigma_offset, "noise_mv": noise * 1e3, "needed_mv": needed * 1e3, "cell_sigma": cell_sigma}

    print("\nSense time, C/gm ln(VDD/dV)")
    for name, both in result["corners"].items():
        print(f"  {name:6} C {both['c_node'] * 1e15:5.1f} fF, gm {both['gm'] * 1e6:5.0f} uS, tau {both['tau'] * 1e12:4.0f} ps, sense {both['sense_time'] * 1e12:4.0f} ps")

    print(f"\nRead energy at tt, {corners['tt']['vdd']} V (pJ)")
    lines = energy_lines(corners["tt"], tt, tt["dv"])
    for label, value in lines:
        print(f"  {label:60}{value * 1e12:7.3f}")
    total = sum(value for _, value in lines)
    print(f"  {'total of the lines above (internal nodes of control, latches and decoder left out)':60}{total * 1e12:7.3f}  (limit {ENERGY_LIMIT_PJ} pJ)")
    result |= {"energy_lines_pj": {label: value * 1e12 for label, value in lines}, "energy_pj": total * 1e12}
    (OUT / "budget.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
