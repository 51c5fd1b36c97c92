"""Device voltage scan of the stress bench: worst |Vgs|, |Vgd|, |Vds|, junction forward bias and clock phases."""

import os
import sys

import numpy as np

from analysis.function_post import crossings
from analysis.netlist import mos_devices_in_cells
from analysis.rawfile import read_raw

STANDARD_CELLS = "sky130_fd_sc_"
A_NODES = ("xdut.xcore.ap", "xdut.xcore.an")
CLOCK = "clk"
SUPPLY = "vdd"
TEST_PHASES = ("xdut.tclear", "xdut.tsamp")
PHASES = ("xdut.trk_e", "xdut.trk", "xdut.hold")
HALF_PERIOD = 5e-9
TERMINALS = ("drain", "gate", "source")
BOOSTED = 0.3  # V past a rail


def node_voltage(vectors, node):
    if node == "0":
        return np.zeros_like(vectors["time"])
    if node not in vectors:
        raise KeyError(f"node {node} is not in the waveform")
    return vectors[node]


def scan(devices, vectors):
    """Worst of each stress figure with the device and the time where it occurs."""
    time = vectors["time"]
    worst = {key: (-np.inf, None, None) for key in ("vgs", "vgd", "vds", "forward")}

    def keep(key, values, label):
        index = int(np.argmax(values))
        if values[index] > worst[key][0]:
            worst[key] = (float(values[index]), label, float(time[index]))

    for name, kind, drain, gate, source, bulk in devices:
        d, g, s, b = (node_voltage(vectors, n) for n in (drain, gate, source, bulk))
        keep("vgs", np.abs(g - s), name)
        keep("vgd", np.abs(g - d), name)
        keep("vds", np.abs(d - s), name)
        if kind == "n":
            keep("forward", b - s, f"{name} source")
            keep("forward", b - d, f"{name} drain")
        else:
            keep("forward", s - b, f"{name} source")
            keep("forward", d - b, f"{name} drain")
            keep("forward", -b, f"{name} well")
    return worst


def excursion(vectors, node):
    """Signed excursion past the nearer rail: over vdd positive, under vss negative, zero inside."""
    value = node_voltage(vectors, node)
    supply = node_voltage(vectors, SUPPLY)
    return np.where(value > supply, value - supply, np.where(value < 0, value, 0.0))


def terminal_excursions(device, vectors, when):
    """Each terminal's excursion past a rail at one time point."""
    index = int(np.argmin(np.abs(vectors["time"] - when)))
    nodes = dict(zip(TERMINALS, device[2:5]))
    return {terminal: float(excursion(vectors, node)[index]) for terminal, node in nodes.items()}


def rail_sum(devices, vectors, start=-np.inf):
    """Largest sum of one terminal's excursion over vdd and another's under vss at the same instant, from start on.

    Devices on a bootstrapped node, which sits past a rail by design, are left out. Before start (the supply
    ramp) the input alone sits over a supply that is still rising.
    """
    time = vectors["time"]
    window = time >= start
    worst = (-np.inf, None, None)
    for device in devices:
        values = np.array([excursion(vectors, node)[window] for node in device[2:5]])
        if np.max(np.abs(values)) > BOOSTED:
            continue
        total = np.max(values, axis=0).clip(min=0) - np.min(values, axis=0).clip(max=0)
        index = int(np.argmax(total))
        if total[index] > worst[0]:
            worst = (float(total[index]), device[0], float(time[window][index]))
    if worst[1] is None:
        raise ValueError("no device with every terminal within reach of the rails")
    return worst


def describe(excursions):
    parts = []
    for terminal, value in excursions.items():
        if value > 0:
            parts.append(f"{terminal} {value * 1e3:.1f} mV over vdd")
        elif value < 0:
            parts.append(f"{terminal} {-value * 1e3:.1f} mV under vss")
    return ", ".join(parts) if parts else "every terminal inside the rails"


def stack_nodes(devices):
    """Internal nodes inside a series chain of one polarity that reaches that polarity's rail."""
    ends = {}
    for name, kind, drain, gate, source, _ in devices:
        if drain == source:
            continue
        ends.setdefault(drain, []).append((kind, source))
        ends.setdefault(source, []).append((kind, drain))

    def series(node):
        attached = ends.get(node, [])
        return "." in node and len(attached) == 2 and attached[0][0] == attached[1][0]

    def reaches_rail(node, came_from):
        kind = ends[node][0][0]
        rail = SUPPLY if kind == "p" else "0"
        for _, other in ends[node]:
            if other == came_from:
                continue
            if other == rail or (series(other) and ends[other][0][0] == kind and reaches_rail(other, node)):
                return True
        return False

    return [node for node in sorted(ends) if series(node) and reaches_rail(node, None)]


def clock_edges(vectors):
    """Rising clock edges at half the supply."""
    level = 0.5 * float(np.max(node_voltage(vectors, SUPPLY)))
    edges = crossings(vectors["time"], node_voltage(vectors, CLOCK), level, True)
    if edges.size < 2:
        raise ValueError("fewer than two rising clock edges in the waveform")
    return edges


def clock_cycles(vectors):
    """Rising clock edges, and for each cycle whether a clear or sample phase is high in it."""
    time = vectors["time"]
    level = 0.5 * float(np.max(node_voltage(vectors, SUPPLY)))
    edges = clock_edges(vectors)
    bounds = np.append(edges, time[-1])
    active = np.zeros(time.shape, dtype=bool)
    for node in TEST_PHASES:
        active |= node_voltage(vectors, node) > level
    selected = [bool(np.any(active[(time >= start) & (time < stop)]))
                for start, stop in zip(bounds[:-1], bounds[1:])]
    return bounds, selected


def stack_excursions(devices, vectors):
    """Each stack node's worst excursion in the power-up, in ordinary cycles and in clear and sample cycles."""
    time = vectors["time"]
    bounds, selected = clock_cycles(vectors)
    groups = {"power-up": time < bounds[0]}
    ordinary = np.zeros(time.shape, dtype=bool)
    test = np.zeros(time.shape, dtype=bool)
    for (start, stop), flag in zip(zip(bounds[:-1], bounds[1:]), selected):
        window = (time >= start) & (time <= stop)
        if flag:
            test |= window
        else:
            ordinary |= window
    groups["ordinary"] = ordinary
    groups["tclear and tsamp"] = test
    result = {}
    for node in stack_nodes(devices):
        values = excursion(vectors, node)
        row = {}
        for group, mask in groups.items():
            if not np.any(mask):
                row[group] = (0.0, None)
                continue
            index = np.flatnonzero(mask)[int(np.argmax(np.abs(values[mask])))]
            row[group] = (float(values[index]), float(time[index]))
        result[node] = row
    return result


def phases(vectors):
    """trk_e lead over trk and trk to hold non-overlap at the core's inputs, each edge pair in ps, from the first clock edge on."""
    time = vectors["time"]
    level = 0.5 * float(np.max(node_voltage(vectors, SUPPLY)))
    start = clock_edges(vectors)[0]
    edges = {}
    for node in PHASES:
        name = node.rsplit(".", 1)[-1]
        for rising in (False, True):
            found = crossings(time, node_voltage(vectors, node), level, rising)
            edges[(name, rising)] = found[found > start]

    def gaps(first, second):
        later = edges[second]
        result = []
        for edge in edges[first]:
            near = later[np.abs(later - edge) < HALF_PERIOD]
            if not near.size and edge + HALF_PERIOD > time[-1]:
                continue
            if not near.size:
                raise ValueError(f"no {second[0]} edge within half a period of {first[0]} at {edge * 1e9:.2f} ns")
            result.append((near[np.argmin(np.abs(near - edge))] - edge) * 1e12)
        if not result:
            raise ValueError(f"no {first[0]} edge in the waveform")
        return np.array(result)

    return {
        "lead_fall": gaps(("trk_e", False), ("trk", False)),
        "lead_rise": gaps(("trk_e", True), ("trk", True)),
        "gap_hold_rise": gaps(("trk", False), ("hold", True)),
        "gap_track_rise": gaps(("hold", False), ("trk", True)),
    }


def gate_to_nodes(devices, vectors, nodes):
    """Largest gate voltage above any of the nodes, over the devices with a channel end on one."""
    worst = (-np.inf, None, None)
    time = vectors["time"]
    for name, _, drain, gate, source, _ in devices:
        for end in (drain, source):
            if end not in nodes:
                continue
            values = node_voltage(vectors, gate) - node_voltage(vectors, end)
            index = int(np.argmax(values))
            if values[index] > worst[0]:
                worst = (float(values[index]), name, float(time[index]))
    if worst[1] is None:
        raise ValueError(f"no device has a channel end on {', '.join(nodes)}")
    return worst


def split(placed):
    """Devices of our own blocks and standard-cell devices of a flattened deck; the bench's own are left out."""
    own, cells = [], []
    for device, path in placed:
        if not path:
            continue
        (cells if any(cell.startswith(STANDARD_CELLS) for cell in path) else own).append(device)
    return own, cells


def print_group(prefix, worst):
    for key, (value, label, when) in worst.items():
        print(f"# worst {key}{prefix}: {value:.4f} V at {when * 1e9:.2f} ns, {label}")


def figures(prefix, worst):
    return {
        f"{prefix}vgs_max_v": f"{worst['vgs'][0]:.4f}",
        f"{prefix}vgd_max_v": f"{worst['vgd'][0]:.4f}",
        f"{prefix}vds_max_v": f"{worst['vds'][0]:.4f}",
        f"{prefix}forward_bias_mv": f"{worst['forward'][0] * 1e3:.3f}",
    }


def main(folder):
    placed = mos_devices_in_cells(os.path.join(folder, "run.sp"))
    vectors = read_raw(os.path.join(folder, "stress.raw"))
    devices = [device for device, _ in placed]
    own, cells = split(placed)
    if not own or not cells:
        raise ValueError(f"{len(own)} own devices and {len(cells)} standard-cell devices found")

    # ALL DEVICES, OWN DEVICES, KIT CELLS
    worst = scan(devices, vectors)
    worst_own = scan(own, vectors)
    worst_cells = scan(cells, vectors)
    print_group("", worst)
    print_group(" (own devices)", worst_own)
    print_group(" (kit cells)", worst_cells)
    print(f"# devices scanned: {len(devices)}, own {len(own)}, kit cells {len(cells)}")

    # WORST OWN DEVICES BY TERMINAL
    by_name = {device[0]: device for device in own}
    for key in ("vgs", "vgd", "vds"):
        value, label, when = worst_own[key]
        print(f"# own {key} {value:.4f} V, {label}: "
              f"{describe(terminal_excursions(by_name[label], vectors, when))}")

    # RAIL EXCURSIONS ON TWO TERMINALS
    total, name, when = rail_sum(own, vectors, clock_edges(vectors)[0])
    print(f"# own rail excursions on two terminals {total * 1e3:.1f} mV at {when * 1e9:.2f} ns, {name}: "
          f"{describe(terminal_excursions(by_name[name], vectors, when))}")

    # STACK NODES
    print("# stack node excursion past a rail, mV (time in ns): power-up | ordinary | tclear and tsamp")
    for node, row in stack_excursions(own, vectors).items():
        cells_text = " | ".join(f"{value * 1e3:+.1f}" + (f" ({when * 1e9:.2f})" if when is not None else "")
                                for value, when in row.values())
        print(f"#   {node}: {cells_text}")

    # CLOCK PHASES AT THE CORE
    phase = phases(vectors)
    for key, text in (("lead_fall", "trk_e fall to trk fall"), ("lead_rise", "trk_e rise to trk rise"),
                      ("gap_hold_rise", "trk fall to hold rise"), ("gap_track_rise", "hold fall to trk rise")):
        print(f"# {text}: {phase[key].min():.1f} to {phase[key].max():.1f} ps over {phase[key].size} edges")

    # MAIN SWITCH DRIVE AT TRACK START
    value, label, when = gate_to_nodes(own, vectors, A_NODES)
    print(f"# worst gate to a: {value:.4f} V at {when * 1e9:.2f} ns, {label}")

    results = figures("", worst)
    results.update(figures("own_", worst_own))
    results.update(figures("cells_", worst_cells))
    results["gate_to_a_max_v"] = f"{value:.4f}"
    results["own_rail_sum_mv"] = f"{total * 1e3:.1f}"
    results["lead_min_ps"] = f"{phase['lead_fall'].min():.1f}"
    results["lead_max_ps"] = f"{phase['lead_fall'].max():.1f}"
    results["lead_rise_min_ps"] = f"{phase['lead_rise'].min():.1f}"
    results["gap_hold_rise_min_ps"] = f"{phase['gap_hold_rise'].min():.1f}"
    results["gap_track_rise_min_ps"] = f"{phase['gap_track_rise'].min():.1f}"
    for name, text in results.items():
        print(f"{name} = {text}")


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
