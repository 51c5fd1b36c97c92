import os

import numpy as np
import pytest

from analysis.netlist import mos_devices, mos_devices_in_cells
from analysis.rawfile import read_raw
from analysis.stress_post import (clock_cycles, describe, gate_to_nodes, phases, rail_sum, scan, split,
                                  stack_excursions, stack_nodes, terminal_excursions)

CASE = "tests/cases/stress"


def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{v}" for v in row[1:]]
    path.write_text("\n".join(lines) + "\n")


NAMES = ["time", "v(a)", "v(b)", "v(vdd)", "v(xtop.mid)"]


def test_flattened_devices():
    devices = mos_devices(f"{CASE}/run.sp")
    assert devices == [("xtop.xn", "n", "b", "a", "0", "0"),
                       ("xtop.xp", "p", "b", "a", "xtop.mid", "vdd")]


def test_known_worst(tmp_path):
    raw = tmp_path / "stress.raw"
    write_raw(raw, NAMES, [[0, 0.0, 1.8, 1.8, 1.8], [1e-9, 1.9, -0.05, 1.8, 1.7]])
    worst = scan(mos_devices(f"{CASE}/run.sp"), read_raw(raw))
    assert worst["vgs"][0] == pytest.approx(1.9)
    assert worst["vgs"][1] == "xtop.xn"
    assert worst["vds"][0] == pytest.approx(1.8)
    assert worst["vgd"][0] == pytest.approx(1.95)
    assert worst["forward"][0] == pytest.approx(0.05)
    assert worst["forward"][1] == "xtop.xn drain"
    assert worst["forward"][2] == pytest.approx(1e-9)


@pytest.mark.parametrize("drain,mid,label", [(-0.02, 1.79, "xtop.xn drain"), (-0.01, 1.83, "xtop.xp source")])
def test_worst_junction_either_device(tmp_path, drain, mid, label):
    raw = tmp_path / "stress.raw"
    write_raw(raw, NAMES, [[0, 0.9, drain, 1.8, mid]])
    worst = scan(mos_devices(f"{CASE}/run.sp"), read_raw(raw))
    assert worst["forward"][1] == label


def test_all_reverse_biased_reads_zero_or_below(tmp_path):
    raw = tmp_path / "stress.raw"
    write_raw(raw, NAMES, [[0, 0.9, 0.9, 1.8, 1.8]])
    worst = scan(mos_devices(f"{CASE}/run.sp"), read_raw(raw))
    assert worst["forward"][0] <= 0


def test_missing_node_fails(tmp_path):
    raw = tmp_path / "stress.raw"
    write_raw(raw, NAMES[:-1], [[0, 0.9, 0.9, 1.8]])
    with pytest.raises(KeyError):
        scan(mos_devices(f"{CASE}/run.sp"), read_raw(raw))


def test_missing_and_garbled_raw_fail(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\ta\tvoltage\nValues:\n 0\t0\n\tnot-a-number\n")
    with pytest.raises(ValueError):
        read_raw(garbled)


def test_binary_raw_matches(tmp_path):
    raw = tmp_path / "binary.raw"
    header = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    raw.write_bytes(header.encode() + np.array([0.0, 1.0, 1e-9, 2.0]).tobytes())
    vectors = read_raw(raw)
    assert list(vectors["a"]) == [1.0, 2.0]


def mixed_deck(tmp_path):
    (tmp_path / "run.sp").write_text(
        "* standard cell beside an analog pair\n"
        f".include {os.path.abspath(CASE)}/cells.spice\n"
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
        ".ends\n"
        "xtop a b vdd 0 pair\n"
        "xlogic b 0 0 vdd vdd c sky130_fd_sc_hd__inv_1\n")


def test_cells_on_each_device_path(tmp_path):
    mixed_deck(tmp_path)
    placed = dict(mos_devices_in_cells(str(tmp_path / "run.sp")))
    cells = {device[0]: path for device, path in placed.items()}
    assert cells == {"xtop.xn": ("pair",), "xtop.xp": ("pair",),
                     "xlogic.x0": ("sky130_fd_sc_hd__inv_1",)}


def test_own_and_cell_devices_apart(tmp_path):
    mixed_deck(tmp_path)
    own, cells = split(mos_devices_in_cells(str(tmp_path / "run.sp")))
    assert [d[0] for d in own] == ["xtop.xn", "xtop.xp"]
    assert [d[0] for d in cells] == ["xlogic.x0"]


@pytest.mark.parametrize("mid,worst,name", [(0.5, 1.8, "xtop.xn"), (-0.1, 1.9, "xtop.xp")])
def test_gate_to_nodes_takes_the_worst_device(tmp_path, mid, worst, name):
    raw = tmp_path / "stress.raw"
    # gate a at 1.8 V; xn's source is ground and xp's source is mid
    write_raw(raw, NAMES, [[0, 1.8, 0.9, 1.8, mid]])
    value, label, _ = gate_to_nodes(mos_devices(f"{CASE}/run.sp"), read_raw(raw), ("0", "xtop.mid"))
    assert value == pytest.approx(worst)
    assert label == name


def test_gate_to_node_sign(tmp_path):
    raw = tmp_path / "stress.raw"
    write_raw(raw, NAMES, [[0, 0.0, 1.8, 1.8, 1.8]])
    value, _, _ = gate_to_nodes(mos_devices(f"{CASE}/run.sp"), read_raw(raw), ("b",))
    assert value == pytest.approx(-1.8)


def test_gate_to_missing_node_fails(tmp_path):
    raw = tmp_path / "stress.raw"
    write_raw(raw, NAMES, [[0, 0.9, 0.9, 1.8, 1.8]])
    with pytest.raises(ValueError):
        gate_to_nodes(mos_devices(f"{CASE}/run.sp"), read_raw(raw), ("absent",))


# TERMINALS, STACK NODES, CYCLES AND PHASES

def ramp(time, rises, falls, high=1.8, edge=50e-12):
    """Pulse train between 0 and high whose mid-level crossings are at the given times."""
    events = sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls])
    level = high if events and events[0][1] == 0.0 else 0.0
    points = [(0.0, level)]
    for when, target in events:
        points += [(when - edge / 2, level), (when + edge / 2, target)]
        level = target
    points.append((time[-1], level))
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def test_stack_nodes_of_gates():
    devices = mos_devices(f"{CASE}/gates_run.sp")
    assert stack_nodes(devices) == ["xthree.lower", "xthree.upper", "xtwo.stack"]


def test_terminal_excursions_name_each_rail(tmp_path):
    raw = tmp_path / "stress.raw"
    write_raw(raw, NAMES, [[0, 0.9, 1.85, 1.8, -0.01]])
    device = ("xtop.xp", "p", "b", "a", "xtop.mid", "vdd")
    values = terminal_excursions(device, read_raw(raw), 0.0)
    assert values["drain"] == pytest.approx(0.05)
    assert values["gate"] == 0
    assert values["source"] == pytest.approx(-0.01)
    assert describe(values) == "drain 50.0 mV over vdd, source 10.0 mV under vss"


def phase_vectors(lead=200e-12, shift_last=0.0):
    time = np.arange(0, 40e-9, 5e-12)
    starts = [10e-9 * k for k in range(4)]
    early = ramp(time, [s + 0.2e-9 for s in starts], [s + 5e-9 for s in starts])
    track_falls = [s + 5e-9 + lead for s in starts]
    track_falls[-1] += shift_last
    track = ramp(time, [s + 0.25e-9 for s in starts], track_falls)
    hold = ramp(time, [s + 5e-9 + lead + 250e-12 for s in starts], [s + 10.05e-9 for s in starts])
    clock = ramp(time, [s + 0.1e-9 for s in starts], [s + 5.1e-9 for s in starts])
    return {"time": time, "vdd": np.full_like(time, 1.8), "clk": clock,
            "xdut.trk_e": early, "xdut.trk": track, "xdut.hold": hold}


def test_phases_read_known_edges():
    result = phases(phase_vectors())
    assert result["lead_fall"] == pytest.approx(np.full(4, 200.0), abs=0.5)
    assert result["lead_rise"] == pytest.approx(np.full(4, 50.0), abs=0.5)
    assert result["gap_hold_rise"] == pytest.approx(np.full(4, 250.0), abs=0.5)
    assert result["gap_track_rise"].min() == pytest.approx(200.0, abs=0.5)


def test_phases_keep_a_negative_lead():
    result = phases(phase_vectors(lead=-100e-12))
    assert result["lead_fall"].max() == pytest.approx(-100.0, abs=0.5)


def test_phases_fail_without_a_partner_edge():
    vectors = phase_vectors()
    vectors["xdut.trk"] = np.full_like(vectors["time"], 1.8)
    with pytest.raises(ValueError):
        phases(vectors)


def test_cycles_mark_the_selected_one_and_the_next():
    vectors = phase_vectors()
    time = vectors["time"]
    vectors["xdut.tclear"] = np.zeros_like(time)
    vectors["xdut.tsamp"] = ramp(time, [15.5e-9], [20.2e-9])
    bounds, selected = clock_cycles(vectors)
    assert bounds[:4] == pytest.approx([0.1e-9, 10.1e-9, 20.1e-9, 30.1e-9], abs=1e-12)
    assert selected == [False, True, True, False]


def test_stack_excursions_split_by_cycle():
    vectors = phase_vectors()
    time = vectors["time"]
    vectors["xdut.tclear"] = np.zeros_like(time)
    vectors["xdut.tsamp"] = ramp(time, [15.5e-9], [20.2e-9])
    node = np.full_like(time, 1.8)
    node[np.argmin(np.abs(time - 5e-9))] = 1.83
    node[np.argmin(np.abs(time - 20.3e-9))] = 1.87
    node[np.argmin(np.abs(time - 35e-9))] = -0.02
    vectors["xdut.xgate.stack"] = node
    devices = [("xdut.xgate.xpa", "p", "xdut.xgate.stack", "xdut.a", "vdd", "vdd"),
               ("xdut.xgate.xpb", "p", "xdut.y", "xdut.b", "xdut.xgate.stack", "vdd")]
    rows = stack_excursions(devices, vectors)
    row = rows["xdut.xgate.stack"]
    assert row["power-up"][0] == 0
    assert row["ordinary"][0] == pytest.approx(0.03)
    assert row["tclear and tsamp"][0] == pytest.approx(0.07)


@pytest.mark.parametrize("first,second,name", [((1.85, -0.02), (1.83, -0.01), "xtop.xp"),
                                               ((1.83, -0.01), (1.85, -0.03), "xtop.xn")])
def test_rail_sum_takes_the_worst_device(tmp_path, first, second, name):
    # at the first point xp has its drain b over vdd and its source mid under vss; at the second, xn has
    # its gate a over vdd and its drain b under vss
    raw = tmp_path / "stress.raw"
    write_raw(raw, NAMES, [[0, 0.9, first[0], 1.8, first[1]], [1e-9, second[0], second[1], 1.8, 0.9]])
    total, label, when = rail_sum(mos_devices(f"{CASE}/run.sp"), read_raw(raw))
    expected = max(first[0] - 1.8 - first[1], second[0] - 1.8 - second[1])
    assert total == pytest.approx(expected)
    assert label == name
    assert when == (0.0 if name == "xtop.xp" else 1e-9)


def test_rail_sum_of_one_side_is_that_side(tmp_path):
    raw = tmp_path / "stress.raw"
    write_raw(raw, NAMES, [[0, 1.84, 1.82, 1.8, 0.9]])
    total, label, _ = rail_sum(mos_devices(f"{CASE}/run.sp"), read_raw(raw))
    assert total == pytest.approx(0.04)
    assert label == "xtop.xn"


def test_phases_leave_out_the_power_up():
    vectors = phase_vectors()
    time = vectors["time"]
    # trk_e falls once during the ramp, 5.2 ns before trk's first fall and ahead of the first clock edge
    vectors["xdut.trk_e"] = np.where(time < 0.03e-9, 1.8, vectors["xdut.trk_e"])
    result = phases(vectors)
    assert result["lead_fall"].size == 4
    vectors["clk"] = np.where(time < 0.05e-9, 1.8, vectors["clk"])
    vectors["clk"][0] = 0.0
    with pytest.raises(ValueError):
        phases(vectors)


def test_rail_sum_leaves_out_boosted_devices(tmp_path):
    raw = tmp_path / "stress.raw"
    # mid at 2.5 V is a bootstrapped node, so xp (720 mV if counted) is left out; xn has its gate a 40 mV
    # over vdd and its drain b 20 mV under vss
    write_raw(raw, NAMES, [[0, 1.84, -0.02, 1.8, 2.5]])
    total, label, _ = rail_sum(mos_devices(f"{CASE}/run.sp"), read_raw(raw))
    assert label == "xtop.xn"
    assert total == pytest.approx(0.06)
    write_raw(raw, NAMES, [[0, 2.6, 1.82, 1.8, 0.9]])
    with pytest.raises(ValueError):
        rail_sum(mos_devices(f"{CASE}/run.sp"), read_raw(raw))


def test_rail_sum_from_a_start_time(tmp_path):
    raw = tmp_path / "stress.raw"
    # xn reads 60 mV at 0 and 30 mV at 1 ns; from 0.5 ns on only the second counts
    write_raw(raw, NAMES, [[0, 1.84, -0.02, 1.8, 0.9], [1e-9, 1.82, -0.01, 1.8, 0.9]])
    vectors = read_raw(raw)
    assert rail_sum(mos_devices(f"{CASE}/run.sp"), vectors)[0] == pytest.approx(0.06)
    total, _, when = rail_sum(mos_devices(f"{CASE}/run.sp"), vectors, 0.5e-9)
    assert total == pytest.approx(0.03)
    assert when == pytest.approx(1e-9)
