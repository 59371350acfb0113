"""Error, timing and energy budget of the read, from short block simulations at each corner (make budget)."""

import json
import math
import os
import re
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from . import energy, loads, offset, readout, spice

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
ENERGY_LINES = 24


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


def block_figures(corner, kit=None, out=OUT):
    """Capacitances, cell current and sense latch figures at one corner; under a kit (a command bench),
    signoff's header and netlist stand for the library, the schematics and the extracted array."""
    folder = out / corner["name"]
    caps = spice.run(DECKS / "capacitance.sp", corner, folder / "capacitance", kit=kit)
    spice.run(ROOT / "benches" / "replica_load.sp", corner, folder / "lines", params={"every_line": "0"}, kit=kit)
    lines = loads.post_middle_lines(folder / "lines")
    wordlines = spice.run(DECKS / "wordline.sp", corner, folder / "wordline", params={"c_wire_rwl": wire_load("rwl")}, kit=kit)
    cell = spice.run(DECKS / "cell.sp", corner, folder / "cell", kit=kit)
    sense = spice.run(DECKS / "sense.sp", corner, folder / "sense", kit=kit)
    where = f"the budget decks at {corner['name']}"
    found = {name: spice.one(caps, f"c_{name}", where) for name in
             ("pre_b", "iso", "sae", "wen", "clk_int", "wl_en", "dout", "sense")}
    found |= {"bl": lines["c_mean_ff"] * 1e-15, "rbl": lines["c_rbl_ff"] * 1e-15}
    found |= {"wl": spice.one(wordlines, "c_wl", where), "rwl": spice.one(wordlines, "c_rwl", where)}
    found |= {"i_cell": spice.one(cell, "i_cell0", where), "c_node": spice.one(sense, "c_node", where),
              "gm": spice.one(sense, "gm", where)}
    return found


def detector(corner, figures, count, kit=None, out=OUT):
    """Trip level, the wordline's untracked on-time and the read chain's delays, with count replica cells
    discharging rbl."""
    params = {f"c_{name}": f"{figures[name]:.4g}" for name in ("pre_b", "iso", "sae", "wen", "clk_int", "wl", "rwl", "rbl")}
    heading = "* replica cells on rwl\n"
    text = (DECKS / "detector.sp").read_text()
    if heading not in text:
        raise spice.SimulationError("budget/detector.sp has no replica cell heading")
    cells = "".join(f"xreplica{index} rbl vdd rwl vdd vss replica_cell\n" for index in range(count))
    text = text.replace(heading, heading + cells).replace("../spice/", str(ROOT / "spice") + "/")
    folder = out / corner["name"] / "detector"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "detector.sp").write_text(text)
    found = spice.run(folder / "detector.sp", corner, folder, params=params, kit=kit)
    where = f"budget/detector.sp at {corner['name']}"
    return {name: spice.one(found, name, where) for name in ("v_trip", "t_w", "t_pre", "t_wl", "t_replica", "t_sae")}


def differential(corner, figures, count):
    """dV = V_SW C_RBL / (N C_BL) + I_CELL t_W / C_BL.

    The bitlines discharge while the wordline is open and stop when it closes, before iso rises, so the
    untracked time t_W is the wordline's close after the trip less its opening after rwl."""
    swing = corner["vdd"] - figures["v_trip"]
    tracked = swing * figures["rbl"] / (count * figures["bl"])
    untracked = figures["i_cell"] * figures["t_w"] / figures["bl"]
    return tracked + untracked, tracked, untracked


def kt_c_noise(c_node, temp):
    """rms kT/C noise of the differential on the two latch nodes, in V."""
    return math.sqrt(2 * BOLTZMANN * (273.15 + temp) / c_node)


def sense_time(c_node, gm, vdd, dv):
    """The latch's regeneration from dv to the rail, C/gm ln(VDD/dV)."""
    if not (c_node > 0 and gm > 0 and 0 < dv < vdd):
        raise ValueError(f"sense time of C {c_node:.3g} F, gm {gm:.3g} S, dV {dv:.3g} V at {vdd:.3g} V")
    return c_node / gm * math.log(vdd / dv)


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


def monte_carlo_points():
    """(points, seeds) of the whole-macro mismatch rows in signoff/mekta.toml: each corner at each of the rows' conditions."""
    rows = [row for row in tomllib.loads((ROOT / "signoff" / "mekta.toml").read_text())["spec"] if row["figure"].startswith("read_mc.")]
    if not rows:
        raise spice.SimulationError("signoff/mekta.toml has no read_mc row")
    row = rows[0]
    temps = row["at"]["temp"] if isinstance(row["at"].get("temp"), list) else [row["at"].get("temp")]
    points = []
    for name in row["corners"]:
        for temp in temps:
            base = spice.corner(name)
            points.append(base | {"name": f"{name}_{temp}c", "vdd": row["at"].get("vdd", base["vdd"]), "temp": temp})
    count = int(os.environ.get("BUDGET_SAMPLES", row["samples"]))
    return points, list(range(1, count + 1))


def monte_carlo(point, seeds):
    """Offset and whole-macro read of each seed at one point; signoff numbers its samples' seeds from 1 too."""
    def sample(seed):
        folder = OUT / "montecarlo" / point["name"] / f"seed{seed}"
        spice.run(ROOT / "benches" / "sa_offset.sp", point, folder / "offset", seed=seed)
        spice.run(ROOT / "benches" / "read_mc.sp", point, folder / "read", seed=seed, minutes=30)
        return offset.post_sa_offset(folder / "offset")["offset_mv"], readout.post_read_mc(folder / "read")

    with ThreadPoolExecutor(WORKERS) as pool:
        found = list(pool.map(sample, seeds))
    offsets = [value for value, _ in found]
    smallest = [figures["dv_min_mv"] for _, figures in found]
    return {"offset_mean_mv": statistics.fmean(offsets), "offset_sigma_mv": statistics.stdev(offsets),
            "dv_min_mean_mv": statistics.fmean(smallest), "dv_min_sigma_mv": statistics.stdev(smallest),
            "dv_least_mv": min(smallest), "dv_most_mv": max(figures["dv_max_mv"] for _, figures in found),
            "bit_errors": sum(figures["bit_errors"] for _, figures in found)}


def read_margin(found):
    """(mean differential - |mean offset|) / rss of the two sigmas; the magnitude, since both polarities are read."""
    spread = math.hypot(found["dv_min_sigma_mv"], found["offset_sigma_mv"])
    return (found["dv_min_mean_mv"] - abs(found["offset_mean_mv"])) / spread


def bench_range(measured, corner):
    if not measured or corner not in measured[0]:
        return "none"
    low, high = measured[0][corner]
    return f"{low:.0f} to {high:.0f}"


def needed_mv(sigma_mv, mean_mv, noise_mv):
    return 6 * sigma_mv + abs(mean_mv) + 3 * noise_mv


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
    print(f"{'corner':8}{'I_CELL uA':>10}{'C_BL fF':>9}{'C_RBL fF':>9}{'V_TRIP V':>9}{'t_W ps':>8}{'tracked':>9}{'untracked':>10}{'dV':>7}{'bench':>15}{'limit':>12}")
    result = {"replicas": count, "chosen": chosen, "corners": {}}
    measured = energy.bench_differentials()
    for name, corner in corners.items():
        both = figures[name] | trips[name]
        total, tracked, untracked = differential(corner, both, count)
        both |= {"dv": total, "tau": both["c_node"] / both["gm"],
                 "sense_time": sense_time(both["c_node"], both["gm"], corner["vdd"], total)}
        result["corners"][name] = both
        print(f"{name:8}{both['i_cell'] * 1e6:10.1f}{both['bl'] * 1e15:9.1f}{both['rbl'] * 1e15:9.1f}{both['v_trip']:9.3f}"
              f"{both['t_w'] * 1e12:8.0f}{tracked * 1e3:9.0f}{untracked * 1e3:10.0f}{total * 1e3:7.0f}"
              f"{bench_range(measured, name):>15}{'{} to {}'.format(*DIFFERENTIAL_LIMITS_MV):>12}")
    print(f"  bench: the read bench's differential, {measured[1] if measured else 'no run found under build/signoff'}")
    print(f"replica cells: {count} in the array; {chosen} puts every corner nearest the aim of "
          f"{DIFFERENTIAL_AIM_MV[0]} to {DIFFERENTIAL_AIM_MV[1]} mV ({', '.join(f'{n} {v:.0f}' for n, v in by_count.items())})")

    tt = result["corners"]["tt"]
    noise = kt_c_noise(tt["c_node"], corners["tt"]["temp"])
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

    print(f"\nRead energy at tt, {corners['tt']['vdd']} V, net by net (pJ)")
    read = energy.run(corners["tt"], OUT / "tt" / "energy")
    print(f"  the read bench's first measured read ({read['window_ns'][0]:g} to {read['window_ns'][1]:g} ns), simulated with a meter "
          "on the supply of every net; a net's line is the charge drawn from vdd into it, times vdd")
    shown, rest = read["lines"][:ENERGY_LINES], read["lines"][ENERGY_LINES:]
    running = 0.0
    for name, count, value in shown:
        running += value
        print(f"  {name:28}{count:>5} {'net' if count == 1 else 'nets':4}{value * 1e12:9.3f}{running / read['total']:8.0%}")
    print(f"  {f'{len(rest)} smaller families':28}{sum(count for _, count, _ in rest):>5} nets{sum(value for _, _, value in rest) * 1e12:9.3f}")
    print(f"  {'total of the nets':38}{read['total'] * 1e12:9.3f}  (limit {ENERGY_LIMIT_PJ} pJ)")
    print(f"  {'supply of the same simulation':38}{read['supply'] * 1e12:9.3f}")
    print(f"  {'of which the estimated wire loads':38}{read['wires'] * 1e12:9.3f}  (each capacitor of spice/mekta.spice times its net's rises)")
    if (bench := energy.bench_figure()) is None:
        print("  read bench: no run found under build/signoff (signoff sim signoff/mekta.toml read --corner tt)")
    else:
        print(f"  {'read bench, worst read':38}{bench[0]:9.3f}  ({bench[1]}; the nets account for {read['total'] * 1e12 / bench[0]:.1%} of it)")
    result |= {"energy_lines_pj": {name: value * 1e12 for name, _, value in read["lines"]}, "energy_pj": read["total"] * 1e12,
               "energy_supply_pj": read["supply"] * 1e12,
               "energy_wires_pj": read["wires"] * 1e12}

    print("\nRead margin under mismatch (whole-macro read and sense-amplifier offset, the same seeds)")
    points, seeds = monte_carlo_points()
    if not seeds:
        print("  not run (BUDGET_SAMPLES=0)")
        points = []
    else:
        print(f"  {len(seeds)} samples a point; the differential is the smallest of the 16 in a sample; margin (mean dV - |mean offset|) / rss of the sigmas")
        print(f"  {'point':14}{'dV mean':>9}{'sigma':>7}{'least':>7}{'most':>7}{'offset':>8}{'sigma':>7}{'needed':>8}{'margin':>8}{'errors':>8}")
    result["montecarlo"] = {}
    for point in points:
        found = monte_carlo(point, seeds)
        point_noise = kt_c_noise(tt["c_node"], point["temp"])
        need = needed_mv(found["offset_sigma_mv"], found["offset_mean_mv"], point_noise * 1e3)
        found |= {"needed_mv": need, "margin_sigma": read_margin(found)}
        result["montecarlo"][point["name"]] = found
        print(f"  {point['name'] + ' ' + str(point['vdd']) + ' V':14}{found['dv_min_mean_mv']:9.1f}{found['dv_min_sigma_mv']:7.1f}{found['dv_least_mv']:7.1f}"
              f"{found['dv_most_mv']:7.1f}{found['offset_mean_mv']:+8.2f}{found['offset_sigma_mv']:7.2f}{need:8.1f}{found['margin_sigma']:8.1f}{found['bit_errors']:8d}")
    if points:
        print(f"  needed: 6 sigma and the mean of the offset there, and 3 sigma of kT/C noise; the cells' spread is in the samples' own dV")
    (OUT / "budget.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
