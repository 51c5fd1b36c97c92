import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from model import blocks, extract

GARBLED_RAW = """Title: model block: held transfer
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 400
Variables:
	0	time	time
	1	v(outp)	voltage
	2	v(outn)	voltage
Binary:
the record stops here
"""
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# CORE BLOCK
# A staircase as the core block would record it, with a known held transfer,
# boost, sampling instant and plate transfer.
GAIN = 0.70
CUBIC = -0.02
SHARE = 0.82
DELAY = 0.23e-9
XCM = 0.895
BOOST = (1.50, -0.086, -0.012)
MEMORY = -0.006
PLATE_GAIN = 0.705
PLATE_CUBIC = 0.007
PLATE_MEMORY = 0.006


def staircase(gain=GAIN, plate_gain=PLATE_GAIN, boost_slope=BOOST[1], boost_scatter=0.0, normal_quadratic=0.0,
              plate_memory=PLATE_MEMORY):
    period = blocks.PERIOD
    count = len(blocks.LEVELS)
    cycles = blocks.normal_cycle(len(blocks.NORMAL_LEVELS) - 1) + 1
    time = np.arange(0.0, cycles * period, 10e-12)
    level = np.zeros_like(time)
    changes = [(blocks.clear_cycle(index), value) for index, value in enumerate(blocks.LEVELS)]
    changes += [(blocks.normal_cycle(index), value) for index, value in enumerate(blocks.NORMAL_LEVELS)]
    for cycle, value in changes:
        level[time >= cycle * period + blocks.LEVEL_CHANGE] = value
    cycle = np.floor(time / period).astype(int)
    phase = time - cycle * period
    track = phase < period / 2 + DELAY
    vdd = np.full_like(time, 1.8)

    # Level held in each cycle: the input at its sampling instant
    sampled = np.array([level[np.searchsorted(time, k * period + period / 2)] for k in range(cycles)])
    held = gain * sampled + CUBIC * sampled ** 3
    # The normal cycles that close the block may bend otherwise than the staircase
    normal = np.arange(cycles) >= blocks.normal_cycle(0)
    held = held + normal * normal_quadratic * sampled ** 2
    selected = {blocks.sample_cycle(index) for index in range(count)}
    held_now = np.array([held[k] * (SHARE if k in selected else 1.0) for k in range(cycles)])[cycle]
    outp = np.where(track, XCM, 0.86 + held_now / 2)
    outn = np.where(track, XCM, 0.86 - held_now / 2)

    inputs = {}
    gates = {}
    for side, sign in (("p", 1), ("n", -1)):
        now = blocks.COMMON + sign * level / 2
        before = blocks.COMMON + sign * np.concatenate([[sampled[0]], sampled[:-1]])[cycle] / 2
        w = now - blocks.COMMON
        scatter = boost_scatter * np.sin(1.7 * cycle)
        gates[side] = now + BOOST[0] + boost_slope * w + BOOST[2] * w ** 2 + MEMORY * (before - now) + scatter
        inputs[side] = now

    # Test plates change at each readout to the plate transfer of the sampled level
    plate = np.full_like(time, 0.0)
    for index in range(count):
        h = held[blocks.sample_cycle(index)]
        last = held[blocks.sample_cycle(max(index - 1, 0))]
        plate[time >= blocks.readout_cycle(index) * period] = plate_gain * h + PLATE_CUBIC * h ** 3 + plate_memory * last
    trk_e = np.where(track, 1.8, 0.0)
    return {"time": time, "outp": outp, "outn": outn, "inp": inputs["p"], "inn": inputs["n"],
            "xcore.xswitchp_gate": gates["p"], "xcore.xswitchn_gate": gates["n"],
            "testp": 0.903 + plate / 2, "testn": 0.903 - plate / 2,
            "trk_e": trk_e, "vcm": np.full_like(time, 0.903), "vdd": vdd}


def test_core_known_answer():
    result = extract.core(staircase(), 1.8)
    assert result["held1"] == pytest.approx(GAIN, abs=1e-6)
    assert result["held3"] == pytest.approx(CUBIC, abs=1e-5)
    assert result["sample_delay"] == pytest.approx(DELAY, abs=15e-12)
    assert result["xcm"] == pytest.approx(XCM, abs=1e-9)
    assert result["boost0"] == pytest.approx(BOOST[0], abs=1e-6)
    assert result["boost1"] == pytest.approx(BOOST[1], abs=1e-6)
    assert result["boost2"] == pytest.approx(BOOST[2], abs=1e-5)
    assert result["boost_memory"] == pytest.approx(MEMORY, abs=1e-6)
    assert result["plate_memory"] == pytest.approx(PLATE_MEMORY, abs=1e-6)


def test_core_held_transfer_from_normal_cycles():
    result = extract.core(staircase(normal_quadratic=-4e-5), 1.8)
    assert result["held2"] == pytest.approx(-4e-5, abs=1e-7)
    assert result["held1"] == pytest.approx(GAIN, abs=1e-6)


def test_core_gain_doubled_fails():
    with pytest.raises(extract.ExtractError, match="held gain"):
        extract.core(staircase(gain=2 * GAIN), 1.8)


def test_core_memory_sign_swapped_reads_negative():
    result = extract.core(staircase(plate_memory=-PLATE_MEMORY), 1.8)
    assert result["plate_memory"] == pytest.approx(-PLATE_MEMORY, abs=1e-6)


def test_core_boost_sign_swapped_fails():
    with pytest.raises(extract.ExtractError, match="boosted gate"):
        extract.core(staircase(boost_slope=-BOOST[1]), 1.8)


def test_core_unsettled_boost_fails():
    with pytest.raises(extract.ExtractError, match="misses its fit"):
        extract.core(staircase(boost_scatter=0.01), 1.8)


def test_core_missing_vector_fails():
    vectors = staircase()
    del vectors["testn"]
    with pytest.raises(extract.ExtractError, match="testn"):
        extract.core(vectors, 1.8)


def test_core_cut_short_fails():
    vectors = staircase()
    keep = vectors["time"] < 100e-9
    with pytest.raises(extract.ExtractError):
        extract.core({name: values[keep] for name, values in vectors.items()}, 1.8)


# PLATE BLOCK
# The tone as the plate block would record it, with a known plate transfer
# against the held value and the input slope, and a known share factor.
TONE_GAIN = 0.72
SLOPE_TERM = -0.004           # V of plate per V/ns of input slope
SLOPE_CUBIC = -0.02           # V of plate per V/ns times the held value squared
PLATE_CLEAR_MEMORY = 0.001


def tone_block(plate_gain=PLATE_GAIN, slope_term=SLOPE_TERM, held_tone=TONE_GAIN):
    period = blocks.PERIOD
    cycles = blocks.plate_clear_cycle(blocks.PLATE_SAMPLES - 1) + 4
    time = np.arange(0.0, cycles * period, 10e-12)
    omega = 2 * math.pi * blocks.TONE_FREQUENCY
    difference = 2 * blocks.TONE_AMPLITUDE * np.sin(omega * time)
    cycle = np.minimum(np.floor(time / period).astype(int), cycles - 1)
    track = time - cycle * period < period / 2 + DELAY
    instants = np.arange(cycles) * period + period / 2 + DELAY
    sampled = 2 * blocks.TONE_AMPLITUDE * np.sin(omega * instants)
    slope = 1e-9 * 2 * blocks.TONE_AMPLITUDE * omega * np.cos(omega * instants)
    held = held_tone * sampled + CUBIC * sampled ** 3

    clears = [blocks.plate_clear_cycle(index) for index in range(blocks.PLATE_SAMPLES)]
    samples = set(clear + 1 for clear in clears)
    held_now = np.array([held[k] * (SHARE if k in samples else 1.0) for k in range(cycles)])[cycle]
    outp = np.where(track, XCM, 0.86 + held_now / 2)
    outn = np.where(track, XCM, 0.86 - held_now / 2)

    plate = np.zeros_like(time)
    last = held[clears[0] + 1]
    for clear in clears:
        h = held[clear + 1]
        value = (plate_gain * h + PLATE_CUBIC * h ** 3 + slope[clear + 1] * (slope_term + SLOPE_CUBIC * h * h)
                 + PLATE_CLEAR_MEMORY * last)
        plate[time >= (clear + 2) * period] = value
        last = h
    return {"time": time, "outp": outp, "outn": outn, "srcp": blocks.COMMON + difference / 2,
            "srcn": blocks.COMMON - difference / 2, "testp": 0.903 + plate / 2, "testn": 0.903 - plate / 2,
            "trk_e": np.where(track, 1.8, 0.0), "vdd": np.full_like(time, 1.8)}


def test_plate_known_answer():
    result = extract.plate(tone_block(), PLATE_CLEAR_MEMORY)
    level = TONE_GAIN / PLATE_GAIN
    assert result["plate1"] == pytest.approx(PLATE_GAIN, abs=1e-4)
    assert result["plate3"] == pytest.approx(PLATE_CUBIC, abs=2e-3)
    assert result["plate_slope0"] == pytest.approx(SLOPE_TERM, abs=1e-4)
    assert result["plate_slope1"] == pytest.approx(SLOPE_CUBIC, abs=2e-3)
    assert result["plate5"] == pytest.approx(0.0, abs=0.05)
    assert result["share"] == pytest.approx(SHARE, abs=1e-4)
    assert result["plate_common0"] == pytest.approx(0.903, abs=1e-9)
    assert result["plate_residual"] < 5e-5
    assert level > 1.0


def test_plate_reads_the_slope_term_with_its_sign():
    result = extract.plate(tone_block(slope_term=-SLOPE_TERM), PLATE_CLEAR_MEMORY)
    assert result["plate_slope0"] == pytest.approx(-SLOPE_TERM, abs=1e-4)


def test_plate_record_of_a_known_third_harmonic():
    # The plates alone carry the held tone's cubic and their own, so the
    # decimated record's third harmonic is known from the coefficients
    result = extract.plate(tone_block(slope_term=0.0), PLATE_CLEAR_MEMORY)
    assert result["plate_sfdr"] == pytest.approx(-result["plate_hd3"], abs=0.5)
    assert 40 < result["plate_sfdr"] < 90


def test_plate_sign_swapped_fails():
    with pytest.raises(extract.ExtractError, match="test plate gain"):
        extract.plate(tone_block(plate_gain=-PLATE_GAIN), PLATE_CLEAR_MEMORY)


def test_plate_held_tone_halved_fails():
    with pytest.raises(extract.ExtractError, match="held tone"):
        extract.plate(tone_block(held_tone=TONE_GAIN / 4), PLATE_CLEAR_MEMORY)


def test_plate_missing_source_fails():
    vectors = tone_block()
    del vectors["srcn"]
    with pytest.raises(extract.ExtractError, match="srcn"):
        extract.plate(vectors, PLATE_CLEAR_MEMORY)


def test_plate_too_few_samples_fail(monkeypatch):
    # Five samples, all on one side of the swing, as a block cut to a quarter would give
    monkeypatch.setattr(blocks, "PLATE_SAMPLES", 7)
    with pytest.raises(extract.ExtractError, match="both ends|cannot fit"):
        extract.plate(tone_block(), PLATE_CLEAR_MEMORY)


def test_plate_cut_short_fails():
    vectors = tone_block()
    keep = vectors["time"] < 500e-9
    with pytest.raises(extract.ExtractError, match="outside the simulated time"):
        extract.plate({name: values[keep] for name, values in vectors.items()}, PLATE_CLEAR_MEMORY)


# MAIN SWITCH
def switch_sweep(coefficients, memory=-0.006):
    level, drop = np.meshgrid(np.arange(*blocks.SWITCH_SWEEP), np.arange(-0.03, 0.0301, 0.0075))
    level, drop = level.ravel(), drop.ravel()
    w = level - blocks.COMMON
    vectors = {"level": level, "drop": drop}
    for side in ("p", "n"):
        for number, step in enumerate(blocks.GATE_STEPS):
            c = coefficients
            current = (drop * (c[0] + c[1] * w + c[2] * w ** 2 + c[3] * w ** 3 + c[7] * step + c[8] * step * w)
                       + drop ** 2 * (c[4] + c[5] * w) + c[6] * drop ** 3)
            vectors[f"i(ba{side}{number})"] = current
    return vectors


SWITCH = (0.0145, -0.003, 0.0003, -0.0002, 0.0088, 0.0008, -0.157, 0.016, 0.002)


def test_main_switch_known_answer():
    result = extract.main_switch(switch_sweep(SWITCH), -0.006)
    for order, value in enumerate(SWITCH[:7]):
        assert result[f"main_p{order}"] == pytest.approx(value, rel=1e-6, abs=1e-9)
        assert result[f"main_n{order}"] == pytest.approx(value, rel=1e-6, abs=1e-9)
    assert result["main_p7"] == pytest.approx(SWITCH[7] * -0.006, rel=1e-6)


def test_main_switch_sign_swapped_fails():
    vectors = switch_sweep(SWITCH)
    for name in list(vectors):
        if name.startswith("i("):
            vectors[name] = -vectors[name]
    with pytest.raises(extract.ExtractError, match="main switch"):
        extract.main_switch(vectors, -0.006)


# EARLY SWITCH AND TIES
GATES = blocks.early_gates({"vdd": 1.8, "xcm": 0.9})


def early_sweep(linear=0.02, cubic=0.22, sensitivity=-5.0):
    difference = np.arange(-0.08, 0.0801, 0.002)
    vectors = {"difference": difference}
    for number, step in enumerate(blocks.EARLY_COMMON_STEPS):
        vectors[f"i(vsense{number})"] = linear * (1 + sensitivity * step) * difference + cubic * difference ** 3
    for number, gate in enumerate(GATES):
        share = max(gate - 1.3, 0.0) / 0.5
        vectors[f"i(vsense{len(blocks.EARLY_COMMON_STEPS) + number})"] = share * (
            linear * difference + cubic * difference ** 3)
    return vectors


def test_early_switch_known_answer():
    result = extract.early_switch(early_sweep(), GATES)
    assert result["early1"] == pytest.approx(0.02, rel=1e-6)
    assert result["early3"] == pytest.approx(0.22, rel=1e-4)
    assert abs(result["early2"]) < 1e-9
    assert result["early_common"] == pytest.approx(-5.0, rel=1e-6)
    assert result["early_gates"] == GATES
    assert result["early_off1"][0] == pytest.approx(0.02, rel=1e-6)
    assert result["early_off1"][-1] == pytest.approx(0.0, abs=1e-12)
    assert result["early_off3"][2] == pytest.approx(0.22 * (GATES[2] - 1.3) / 0.5, rel=1e-4)


def test_early_switch_sign_swapped_fails():
    with pytest.raises(extract.ExtractError, match="early switch"):
        extract.early_switch(early_sweep(linear=-0.02, cubic=0.0), GATES)


def test_ties_known_answer():
    level = np.arange(0.75, 1.0501, 0.005)
    vectors = {"tie": level, "i(vsensetp)": 1.2e-3 * (level - 0.9), "i(vsensetn)": 1.3e-3 * (level - 0.9)}
    assert extract.ties(vectors, 0.90)["tie"] == pytest.approx(1.25e-3, rel=1e-6)


# CAPACITANCE MATRIX
def matrix_columns(hold=1.57e-12, load=0.65e-12, sign=-1):
    nodes = blocks.MATRIX_NODES
    matrix = np.zeros((6, 6))
    index = {name: number for number, name in enumerate(nodes)}
    for a, x in (("ap", "outn"), ("an", "outp")):
        matrix[index[a], index[x]] = matrix[index[x], index[a]] = sign * hold
        matrix[index[a], index[a]] = hold + 0.08e-12
        matrix[index[x], index[x]] = hold + load
    for node in ("inp", "inn"):
        matrix[index[node], index[node]] = 0.08e-12
    return {driven: {"c_" + name: matrix[row, column] for row, name in enumerate(nodes)}
            for column, driven in enumerate(nodes)}


def test_track_network_known_answer():
    result = extract.track_network(extract.capacitance(matrix_columns()))
    assert result["bottom_pn"] == pytest.approx(0.0, abs=1e-18)
    assert result["coupling_p"] == pytest.approx(-1.57e-12, rel=1e-9)
    assert result["coupling_n"] == pytest.approx(1.57e-12, rel=1e-9)


# CHARGE BLOCK
# Currents of the four sources as the charge block records them, from known
# own capacitances and the couplings of matrix_columns()
CHARGE = {"inp": (0.088e-12, -0.008e-12, -0.046e-12), "ap": (1.57e-12 + 0.08e-12, -0.003e-12, 0.0025e-12)}


def charge_record(scale_input=1.0, swing=blocks.CHARGE_AMPLITUDE):
    time = np.arange(0.0, blocks.CHARGE_START + 2 / blocks.CHARGE_FREQUENCY, 20e-12)
    phase = 2 * math.pi * blocks.CHARGE_FREQUENCY * np.clip(time - blocks.CHARGE_START, 0.0, None)
    w = swing * np.sin(phase)
    slope = np.gradient(w, time)
    vectors = {"time": time, "inp": blocks.COMMON + w, "inn": blocks.COMMON - w}
    for node, source, sign in (("inp", "vinp", 1), ("ap", "vbottomp", 1), ("inn", "vinn", -1),
                               ("an", "vbottomn", -1)):
        c = CHARGE["inp" if node in ("inp", "inn") else "ap"]
        own = c[0] + c[1] * sign * w + c[2] * w * w
        if node in ("inp", "inn"):
            own = own * scale_input
        # Own capacitance plus the coupling to the bottom plate moving alike;
        # matrix_columns() couples nothing else to these nodes.
        vectors[f"i({source})"] = -sign * slope * own
    return vectors


def test_charge_known_answer():
    result = extract.charge(charge_record(), extract.capacitance(matrix_columns()))
    for key, values in (("input_p", CHARGE["inp"]), ("bottom_p", CHARGE["ap"])):
        assert result[key + "0"] == pytest.approx(values[0], rel=1e-4)
        assert result[key + "1"] == pytest.approx(values[1], rel=0.02)
        assert result[key + "2"] == pytest.approx(values[2], rel=0.02)
    assert result["input_n1"] == pytest.approx(CHARGE["inp"][1], rel=0.02)
    assert result["input_n2"] == pytest.approx(CHARGE["inp"][2], rel=0.02)


def test_charge_adds_back_the_input_coupling():
    columns = matrix_columns()
    columns["ap"]["c_inp"] = columns["inp"]["c_ap"] = -0.012e-12
    # The coupling carries no current while the input and bottom plate move
    # alike, so the sources read the own capacitance less it.
    vectors = charge_record()
    for source in ("vinp", "vbottomp"):
        w = vectors["inp"] - blocks.COMMON
        vectors[f"i({source})"] = vectors[f"i({source})"] + np.gradient(w, vectors["time"]) * 0.012e-12
    result = extract.charge(vectors, extract.capacitance(columns))
    assert result["input_p0"] == pytest.approx(CHARGE["inp"][0], rel=1e-4)
    assert result["bottom_p0"] == pytest.approx(CHARGE["ap"][0], rel=1e-4)


def test_charge_doubled_input_reads_double():
    result = extract.charge(charge_record(scale_input=2.0), extract.capacitance(matrix_columns()))
    assert result["input_p2"] == pytest.approx(2 * CHARGE["inp"][2], rel=0.02)


def test_charge_sign_swapped_fails():
    vectors = charge_record()
    vectors["i(vinp)"] = -vectors["i(vinp)"]
    with pytest.raises(extract.ExtractError, match="no capacitance"):
        extract.charge(vectors, extract.capacitance(matrix_columns()))


def test_charge_without_swing_fails():
    with pytest.raises(extract.ExtractError, match="does not swing"):
        extract.charge(charge_record(swing=0.01), extract.capacitance(matrix_columns()))


def test_charge_missing_source_fails():
    vectors = charge_record()
    del vectors["i(vbottomn)"]
    with pytest.raises(extract.ExtractError, match="vbottomn"):
        extract.charge(vectors, extract.capacitance(matrix_columns()))


def test_track_network_sign_swapped_fails():
    with pytest.raises(extract.ExtractError, match="hold capacitors"):
        extract.track_network(extract.capacitance(matrix_columns(sign=1)))


def test_capacitance_column_missing_fails():
    columns = matrix_columns()
    del columns["an"]
    with pytest.raises(extract.ExtractError, match="column an"):
        extract.capacitance(columns)


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "column.txt"
    path.write_text(" frequency c_inp\n 1e7 nonsense\n")
    with pytest.raises(extract.ExtractError, match="not a number"):
        extract.read_columns(str(path))
    path.write_text("")
    with pytest.raises(extract.ExtractError, match="no data"):
        extract.read_columns(str(path))


# PAD BUFFERS
def buffer_sample(step_p=0.0, step_n=0.0, offset=0.002):
    level = np.round(np.arange(0.65, 1.1501, 0.01), 6)
    bend_p = step_p * (level > 0.9)
    bend_n = step_n * (level > 0.9)
    return {"in": level, "outp": level * 0.999 + offset + bend_p, "outn": level * 0.999 - offset + bend_n}


@pytest.mark.parametrize("worst", [3, 17])
def test_buffers_pick_the_worst_sample(worst):
    samples = [buffer_sample(step_p=1e-5 * (k % 5)) for k in range(blocks.BUFFER_SAMPLES)]
    samples[worst] = buffer_sample(step_n=3e-4)
    other = 20 if worst == 3 else 2
    samples[other] = buffer_sample(step_p=2e-4)
    result = extract.buffers(samples)
    assert result["buffer_sample"] == worst
    level = samples[worst]["in"]
    assert result["buffer_n"] == pytest.approx(list(samples[worst]["outn"] - level))


def test_buffers_count_checked():
    with pytest.raises(extract.ExtractError, match="buffer samples"):
        extract.buffers([buffer_sample()] * 3)


def test_buffers_inverted_fails():
    samples = [buffer_sample() for _ in range(blocks.BUFFER_SAMPLES)]
    samples[5] = dict(samples[5], outp=1.8 - samples[5]["in"])
    with pytest.raises(extract.ExtractError, match="does not follow"):
        extract.buffers(samples)


# SETTLING AND DROOP
def test_settling_known_answer():
    time = np.arange(0.0, 620e-9, 0.1e-9)
    pad = np.where(time < 20e-9, 0.77, 1.03 - 0.26 * np.exp(-(time - 20e-9) / 21e-9))
    assert extract.settling({"time": time, "pad": pad})["buffer_tau"] == pytest.approx(21e-9, rel=0.01)


def test_settling_no_step_fails():
    time = np.arange(0.0, 620e-9, 0.1e-9)
    with pytest.raises(extract.ExtractError, match="did not follow"):
        extract.settling({"time": time, "pad": np.full_like(time, 0.9)})


# Plates of the droop block's copies, each drifting at a known rate against
# its level from the sample on
def droop_p(level):
    return -12.0 - 5.0 * (level - 0.9) + 300.0 * (level - 0.9) ** 2 + 4000.0 * (level - 0.9) ** 3


def droop_n(level):
    return 20.0 - 80.0 * (level - 0.9)


def droop_record():
    time = np.arange(0.0, 720e-9, 0.1e-9)
    sampled, cleared = 80.2e-9, 705.0e-9
    vectors = {"time": time, "tsamp": np.where((time > 75e-9) & (time < sampled), 1.8, 0.0),
               "tclear": np.where(time > cleared, 1.8, 0.0)}
    held = np.clip(time - sampled, 0.0, None)
    for number, level in enumerate(blocks.DROOP_LEVELS):
        for side, sign, rate in (("p", -1, droop_p), ("n", 1, droop_n)):
            plate = 0.9 + sign * 0.35 * level
            vectors[f"test{side}{number}"] = plate + rate(plate) * held
    return vectors


def test_droop_known_answer():
    result = extract.droop(droop_record(), 1.8)
    for side, rate in (("p", droop_p), ("n", droop_n)):
        for level in (0.8, 0.9, 1.0):
            fitted = sum(result[f"droop_{side}{order}"] * level ** order for order in range(4))
            assert fitted == pytest.approx(rate(level), abs=0.01)
    plates = [(0.9 - 0.35 * level, 0.9 + 0.35 * level) for level in blocks.DROOP_LEVELS]
    worst = max(max(abs(droop_p(p)), abs(droop_n(n))) for p, n in plates)
    difference = max(abs(droop_p(p) - droop_n(n)) for p, n in plates)
    assert result["droop_640ns"] == pytest.approx(worst * 640e-9, rel=1e-6)
    assert result["droop_difference_640ns"] == pytest.approx(difference * 640e-9, rel=1e-6)


def test_droop_missing_copy_fails():
    vectors = droop_record()
    del vectors["testn3"]
    with pytest.raises(extract.ExtractError, match="no vector testn3"):
        extract.droop(vectors, 1.8)


def test_droop_garbled_plate_fails():
    vectors = droop_record()
    vectors["testp1"][4000] = np.nan
    with pytest.raises(extract.ExtractError, match="not finite"):
        extract.droop(vectors, 1.8)


def test_droop_without_next_clear_fails():
    vectors = droop_record()
    vectors["tclear"] = np.zeros_like(vectors["time"])
    with pytest.raises(extract.ExtractError, match="no rising edge"):
        extract.droop(vectors, 1.8)


def test_droop_plates_not_sampled_fails():
    vectors = droop_record()
    for number in range(len(blocks.DROOP_LEVELS)):
        vectors[f"testp{number}"] = np.full_like(vectors["time"], 0.9)
    with pytest.raises(extract.ExtractError, match="did not take their levels"):
        extract.droop(vectors, 1.8)


def test_droop_runaway_plate_fails():
    vectors = droop_record()
    vectors["testn0"] = vectors["testn0"] + 1e5 * np.clip(vectors["time"] - 80.2e-9, 0.0, None)
    with pytest.raises(extract.ExtractError, match="drifts"):
        extract.droop(vectors, 1.8)


# WHOLE FOLDER
def test_missing_block_fails(tmp_path):
    assert extract.main(["extract", str(tmp_path), str(tmp_path / "parameters.txt")]) == 1
    assert not (tmp_path / "parameters.txt").exists()


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "core").mkdir()
    # A raw file whose binary section stops after its header
    (tmp_path / "core" / "core.raw").write_text(GARBLED_RAW)
    assert extract.main(["extract", str(tmp_path), str(tmp_path / "parameters.txt")]) == 1


# MODEL IN ICARUS
def parameter_file(path, drop=None, changes=None):
    values = {
        "vcm": 0.903, "source_ohm": 50, "sample_delay": 0.23e-9, "common": 0.9,
        "drop_limit": 0.03, "xcm": 0.902, "held_common": 0.86, "share": 0.82,
        "bottom_pn": 0.0, "bottom_np": 0.0, "cross_p": 0.0, "cross_n": 0.0,
        "coupling_p": -1.57e-12, "coupling_n": 1.57e-12, "top_capacitance": 2.24e-12, "tie": 1.2e-3,
        "early_common": -5.0, "fall_start": -80e-12, "fall_step": 10e-12, "plate_memory": 0.0,
        "buffer_start": 0.65, "buffer_step": 0.01, "buffer_tau": 21e-9,
        "held": [0.0, 0.70, 0.0, 0.0], "main_p": [0.0145, -0.003, 0, 0, 0, 0, 0, 0, 0],
        "main_n": [0.0145, -0.003, 0, 0, 0, 0, 0, 0, 0], "early": [0.02, 0, 0.2, 0, 0],
        "plate": [0, 0.70, 0, 0, 0, 0], "plate_slope": [0, 0, 0], "plate_common": [0.903, 0, 0], "droop_p": [0, 0, 0, 0],
        "droop_n": [0, 0, 0, 0], "input_p": [0.08e-12, 0, 0], "input_n": [0.08e-12, 0, 0],
        "bottom_p": [1.65e-12, 0, 0], "bottom_n": [1.65e-12, 0, 0], "top_common": [0.902, 0, 0],
    }
    values.update(changes or {})
    if drop:
        del values[drop]
    lines = [name + " " + (" ".join(str(v) for v in value) if isinstance(value, list) else str(value))
             for name, value in values.items()]
    lines += ["buffer_p 51 " + " ".join(["0.001"] * 51), "buffer_n 51 " + " ".join(["-0.001"] * 51),
              "early_gates 3 1.8 1.4 1.0", "early_off1 3 0.02 0.001 0.0", "early_off3 3 0.2 0.01 0.0",
              "early_off5 3 0 0 0", "fall_gate 17 " + " ".join(["1.8"] * 6 + ["1.4", "1.0"] + ["0.2"] * 9)]
    path.write_text("\n".join(lines) + "\n")


def run_model(tmp_path, drop=None, changes=None):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "model.vvp"
    sources = [os.path.join(ROOT, name) for name in ("model/track_hold.sv", "model/track_hold_tb.sv",
                                                      "rtl/decimator.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True)
    parameter_file(tmp_path / "parameters.txt", drop, changes)
    output = tmp_path / "held.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={tmp_path / 'parameters.txt'}",
                             "+record=held", "+points=8", "+cycles=3", f"+out={output}"],
                            capture_output=True, text=True, timeout=60)
    return result, output


def test_model_runs_in_icarus(tmp_path):
    result, output = run_model(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    held = np.loadtxt(output)
    assert held.size == 8
    # 3 cycles in 8 held samples of the 0.5 V differential amplitude: gain
    # 0.70 less the track network's small loss, and no other content
    phase = 2 * math.pi * 3 / 8 * (np.arange(8) + 17 + 0.523)
    basis = np.column_stack([np.sin(phase), np.cos(phase)])
    fit, *_ = np.linalg.lstsq(basis, held, rcond=None)
    assert math.hypot(*fit) == pytest.approx(0.35, rel=0.01)
    assert np.max(np.abs(held - basis @ fit)) < 1e-3


def test_model_missing_parameter_fails(tmp_path):
    result, output = run_model(tmp_path, drop="tie")
    assert "parameter tie missing" in result.stdout + result.stderr
    assert not output.exists() or output.read_text().strip() == ""
