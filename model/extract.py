"""Fits the model's parameters from the block results of one corner.

    python3 -m model.extract BLOCK_FOLDER PARAMETER_FILE

The parameter file holds one name a line, followed by its value, its list of
coefficients, or the length and values of its table. The fit's own figures go
to a file beside it, named with _fit.
"""

import math
import os
import sys

import numpy as np

from analysis.rawfile import read_raw
from analysis import tone_fit
from model import blocks

GAIN_RANGE = (0.5, 1.0)
PLATE_GAIN_RANGE = (0.5, 1.0)       # plate difference against the held difference
SAMPLING_WINDOW = (4e-9, 7e-9)      # trk_e fall after the start of a cycle
TRACK_WINDOW = (3.5e-9, 4.9e-9)     # boosted gate read here in each track phase
BOOST_RESIDUAL_LIMIT = 3e-3         # V
BEFORE_SAMPLING = 100e-12           # clear of the kick that the falling trk_e gives the top plates
DROOP_LIMIT = 5e-3                  # V over the decimated hold
CHARGE_RESIDUAL = 0.05              # of the largest current, 3.5 % at ss_cold
HELD_ORDERS = 7                     # harmonics of the plate block's held tone
HELD_TONE_RESIDUAL = 200e-6         # V
TONE_HELD_RANGE = (0.2, 0.5)        # peak held difference of the tone, V
PLATE_ORDERS = 5
PLATE_DEGREE = 5
SWING_COVERED = 0.9                 # of the peak, reached by the sample cycles either way
PLATE_RESIDUAL = 1e-3               # V
TEST_POINTS = 128                   # decimated record
SLOPE_STEP = 20e-12                 # s, either side of the sampling instant


class ExtractError(ValueError):
    pass


def _vector(vectors, name):
    if name not in vectors:
        raise ExtractError(f"block result has no vector {name}")
    values = np.asarray(vectors[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ExtractError(f"vector {name} holds a value that is not finite")
    return values


def _at(vectors, name, when):
    time = _vector(vectors, "time")
    if np.min(when) < time[0] or np.max(when) > time[-1]:
        raise ExtractError(f"{name} is read outside the simulated time")
    return np.interp(when, time, _vector(vectors, name))


def _crossing(time, signal, level, start, stop, rising):
    window = np.nonzero((time >= start) & (time <= stop))[0]
    for index in window[:-1]:
        low, high = (signal[index], signal[index + 1]) if rising else (signal[index + 1], signal[index])
        if low < level <= high:
            fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    edge = "rising" if rising else "falling"
    raise ExtractError(f"no {edge} edge between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")


def _falling(time, signal, level, start, stop):
    return _crossing(time, signal, level, start, stop, False)


def _rising(time, signal, level, start, stop):
    return _crossing(time, signal, level, start, stop, True)


def _fit(x, y, degree):
    """Polynomial coefficients, lowest order first, and the largest residual."""
    coefficients = np.polynomial.polynomial.polyfit(x, y, degree)
    residual = y - np.polynomial.polynomial.polyval(x, coefficients)
    return coefficients, float(np.max(np.abs(residual)))


# CORE BLOCK

def core(vectors, vdd):
    """Held transfer, boosted gate, sampling instant and the clear's memory of the last decimated sample."""
    period = blocks.PERIOD
    levels = np.array(blocks.LEVELS)
    count = len(levels)
    time = _vector(vectors, "time")
    clear = np.array([blocks.clear_cycle(i) for i in range(count)]) * period
    sample = np.array([blocks.sample_cycle(i) for i in range(count)]) * period
    readout = np.array([blocks.readout_cycle(i) for i in range(count)]) * period

    def held(at):
        return _at(vectors, "outp", at) - _at(vectors, "outn", at)

    # HELD TRANSFER
    # Fitted on the normal cycles that close the block, as the record runs,
    # because the staircase's test-mode cycles read the quadratic term about
    # 40 % higher. In the staircase the clear cycle holds the level alone, and
    # the sample cycle also shares it with the test capacitors.
    closing = np.arange(blocks.NORMAL_SKIP, len(blocks.NORMAL_LEVELS))
    cycles = np.array([blocks.normal_cycle(index) for index in closing]) * period
    held_fit, held_residual = _fit(np.array(blocks.NORMAL_LEVELS)[closing], held(cycles + blocks.HELD_READ), 3)
    gain = held_fit[1]
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise ExtractError(f"held gain {gain:.4f} outside {GAIN_RANGE}")

    # SAMPLING INSTANT
    # trk_e crosses half the supply. The top plates' common mode just before
    # it moves with the square of this level and of the one before, through
    # the main switches' injection and the charge that the ties draw from vcm.
    starts = np.concatenate([clear, sample])
    instants = np.array([_falling(time, _vector(vectors, "trk_e"), vdd / 2,
                                  start + SAMPLING_WINDOW[0], start + SAMPLING_WINDOW[1])
                         for start in starts])
    common = 0.5 * (_at(vectors, "outp", instants - BEFORE_SAMPLING)
                    + _at(vectors, "outn", instants - BEFORE_SAMPLING))
    now = np.concatenate([levels, levels])
    before = np.concatenate([np.concatenate([levels[:1], levels[:-1]]), levels])
    common_fit, *_ = np.linalg.lstsq(np.column_stack([np.ones_like(now), now ** 2, before ** 2]), common,
                                     rcond=None)
    held_common = 0.5 * (_at(vectors, "outp", clear + blocks.HELD_READ)
                         + _at(vectors, "outn", clear + blocks.HELD_READ))

    # EARLY SWITCH TURN-OFF
    # Its gate against time around the fall, less the top plates' drop from
    # their common mode before it, which the switch's own charge causes
    offsets = np.array(blocks.FALL_OFFSETS)
    fall_gate = np.zeros_like(offsets)
    for instant, before in zip(instants, common):
        when = instant + offsets
        drop = 0.5 * (_at(vectors, "outp", when) + _at(vectors, "outn", when)) - before
        fall_gate += _at(vectors, "trk_e", when) - drop
    fall_gate /= instants.size
    if not (fall_gate[0] > 0.8 * vdd and fall_gate[-1] < 0.5 * vdd):
        raise ExtractError("trk_e does not fall through the turn-off window")

    # BOOSTED GATES
    # Gate-source voltage of both main switches late in each track phase,
    # against the input and against the input of the cycle before, since the
    # boost keeps a little of the previous sample. Both sides share one fit.
    # The first level's cycles are left out, because at the slow corners the
    # boost capacitor is still charging up then.
    rows, values = [], []
    for side in ("p", "n"):
        levels_in = []
        for start in np.arange(blocks.readout_cycle(0), blocks.readout_cycle(count - 1) + 1) * period:
            window = (time > start + TRACK_WINDOW[0]) & (time < start + TRACK_WINDOW[1])
            if np.count_nonzero(window) < 3:
                raise ExtractError("track phase too sparsely sampled")
            level = np.mean(_vector(vectors, "in" + side)[window])
            gate = np.mean(_vector(vectors, f"xcore.xswitch{side}_gate")[window])
            if levels_in:
                w = level - blocks.COMMON
                rows.append([1.0, w, w * w, levels_in[-1] - level])
                values.append(gate - level)
            levels_in.append(level)
    boost, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    boost_residual = float(np.max(np.abs(np.array(values) - np.array(rows) @ boost)))
    if not 0.5 < boost[0] < 2.5 or not -0.5 < boost[1] < 0.0:
        raise ExtractError(f"boosted gate does not follow its input: {boost}")
    if boost_residual > BOOST_RESIDUAL_LIMIT:
        raise ExtractError(f"boosted gate misses its fit by {boost_residual * 1e3:.1f} mV")
    parameters = {"boost0": boost[0], "boost1": boost[1], "boost2": boost[2],
                  "boost_memory": boost[3], "boost_residual": boost_residual}

    # CLEAR MEMORY
    # The clear leaves a little of the last decimated sample on the plates.
    # The staircase alternates in sign from one sample to the next, so it
    # separates that term from the transfer, which the plate block fits.
    normal = held(clear + blocks.HELD_READ)
    plates = _at(vectors, "testp", readout + blocks.PLATE_READ) - _at(vectors, "testn", readout + blocks.PLATE_READ)
    previous = np.concatenate([normal[:1], normal[:-1]])
    basis = np.column_stack([normal ** order for order in range(4)] + [previous])
    memory_fit, *_ = np.linalg.lstsq(basis, plates, rcond=None)
    parameters["plate_memory"] = memory_fit[4]
    parameters["plate_staircase_residual"] = float(np.max(np.abs(plates - basis @ memory_fit)))

    parameters.update({
        "vdd": vdd,
        "vcm": float(np.mean(_at(vectors, "vcm", clear + blocks.HELD_READ))),
        "sample_delay": float(np.mean(instants - starts) - period / 2),
        "xcm": float(np.mean(common)),
        "top_common0": common_fit[0], "top_common1": common_fit[1], "top_common2": common_fit[2],
        "fall_start": float(offsets[0]), "fall_step": float(offsets[1] - offsets[0]),
        "fall_gate": list(fall_gate),
        "held_common": float(np.mean(held_common)),
        "held_residual": held_residual,
    })
    for order, value in enumerate(held_fit):
        parameters[f"held{order}"] = value
    return parameters


def core_block(path):
    vectors = read_raw(path)
    return core(vectors, float(np.max(_vector(vectors, "vdd"))))


# PLATE BLOCK

def plate_block(path, memory):
    return plate(read_raw(path), memory)


def plate(vectors, memory):
    """Test plate transfer, share factor and the transistors' test-mode figures, from the tone."""
    period = blocks.PERIOD
    time = _vector(vectors, "time")
    vdd = float(np.max(_vector(vectors, "vdd")))
    clears = np.array([blocks.plate_clear_cycle(index) for index in range(blocks.PLATE_SAMPLES)])
    samples, readouts, ordinary = clears + 1, clears + 2, clears + 3
    kept = slice(blocks.PLATE_SKIP, None)

    def held(cycles):
        return _at(vectors, "outp", cycles * period + blocks.HELD_READ) - \
            _at(vectors, "outn", cycles * period + blocks.HELD_READ)

    def phase(cycles):
        return 2.0 * math.pi * blocks.TONE_FREQUENCY * period * cycles

    # HELD VALUE WITHOUT SHARING
    # The clear and ordinary cycles follow a plain hold, as the sample cycles
    # do, so a harmonic fit over them gives the sample cycles' own.
    plain = np.concatenate([clears[kept], ordinary[kept]])
    try:
        dc, tone, _, held_residual = tone_fit.fit(phase(plain), held(plain), HELD_ORDERS)
    except ValueError as error:
        raise ExtractError(f"held tone: {error}") from error
    if held_residual > HELD_TONE_RESIDUAL:
        raise ExtractError(f"held values miss their harmonic fit by {held_residual * 1e6:.0f} uV")
    level = tone_fit.evaluate(dc, tone, phase(samples))
    if not TONE_HELD_RANGE[0] < np.max(np.abs(level)) < TONE_HELD_RANGE[1]:
        raise ExtractError(f"held tone of {np.max(np.abs(level)):.3f} V out of range")
    if min(np.max(level[kept]), -np.min(level[kept])) < SWING_COVERED * np.max(np.abs(level)):
        raise ExtractError("the sample cycles do not reach both ends of the held swing")

    # INPUT SLOPE AT THE SAMPLING INSTANT
    # The early switch carries the sampling current, so the top plates enter
    # the shared hold from a state that follows the input's slope.
    instants = np.array([_falling(time, _vector(vectors, "trk_e"), vdd / 2, start + SAMPLING_WINDOW[0],
                                  start + SAMPLING_WINDOW[1]) for start in samples * period])

    def source(when):
        return _at(vectors, "srcp", when) - _at(vectors, "srcn", when)

    slope = 1e-9 * (source(instants + SLOPE_STEP) - source(instants - SLOPE_STEP)) / (2.0 * SLOPE_STEP)

    # PLATE TRANSFER
    # A quintic in the held value, and, through the shared hold's settling,
    # the slope times an even quartic in it, once the clear's memory of the
    # last sample is taken off.
    plate_p = _at(vectors, "testp", readouts * period + blocks.PLATE_READ)
    plate_n = _at(vectors, "testn", readouts * period + blocks.PLATE_READ)
    last = np.concatenate([level[:1], level[:-1]])
    difference = (plate_p - plate_n - memory * last)[kept]
    basis = np.column_stack([level ** order for order in range(PLATE_DEGREE + 1)]
                            + [slope * level ** order for order in range(0, PLATE_DEGREE, 2)])[kept]
    if difference.size < 2 * basis.shape[1] or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ExtractError(f"{difference.size} plate samples cannot fit {basis.shape[1]} terms")
    plate_fit, *_ = np.linalg.lstsq(basis, difference, rcond=None)
    plate_residual = float(np.max(np.abs(difference - basis @ plate_fit)))
    if not PLATE_GAIN_RANGE[0] <= plate_fit[1] <= PLATE_GAIN_RANGE[1]:
        raise ExtractError(f"test plate gain {plate_fit[1]:.4f} out of range")
    if plate_residual > PLATE_RESIDUAL:
        raise ExtractError(f"test plates miss their fit by {plate_residual * 1e6:.0f} uV")
    plate_common, _ = _fit(level[kept], 0.5 * (plate_p + plate_n)[kept], 2)
    shared = held(samples)[kept]
    share = float(np.dot(shared, level[kept]) / np.dot(level[kept], level[kept]))
    if not 0.5 < share < 1.0:
        raise ExtractError(f"share factor {share:.4f} out of range")

    # TRANSISTORS' TEST RECORD
    # The plates' harmonics against the tone's phase give the decimated
    # record that the transistors would read at the pads, less the buffers.
    try:
        _, plate_tone, _, tone_residual = tone_fit.fit(phase(samples[kept]), (plate_p - plate_n)[kept],
                                                       PLATE_ORDERS)
    except ValueError as error:
        raise ExtractError(f"plate tone: {error}") from error
    spurs = tone_fit.levels_dbc(plate_tone)
    parameters = {
        "share": share,
        "plate_residual": plate_residual,
        "plate_tone_residual": tone_residual,
        "plate_sfdr": tone_fit.record_sfdr(plate_tone, TEST_POINTS, blocks.TONE_CYCLES),
        "plate_hd2": spurs[2], "plate_hd3": spurs[3], "plate_hd5": spurs[5],
        "held_tone_residual": held_residual,
    }
    for order in range(PLATE_DEGREE + 1):
        parameters[f"plate{order}"] = plate_fit[order]
    for index, value in enumerate(plate_fit[PLATE_DEGREE + 1:]):
        parameters[f"plate_slope{index}"] = value
    for order, value in enumerate(plate_common):
        parameters[f"plate_common{order}"] = value
    return parameters


# TRACK BLOCK

def main_switch(vectors, memory):
    """Switch current against input level w = in - 0.9, drop u = in - a and gate step d:
    i = u (c0 + c1 w + c2 w^2 + c3 w^3 + c7 d + c8 d w) + u^2 (c4 + c5 w) + c6 u^3 for each side.
    The gate step is returned per volt of the previous sample's input, through the boost memory."""
    level = _vector(vectors, "level")
    drop = _vector(vectors, "drop")
    if level.size < 20:
        raise ExtractError("main switch: sweep cut short")
    w = level - blocks.COMMON
    parameters = {}
    for side in ("p", "n"):
        basis, currents = [], []
        for number, step in enumerate(blocks.GATE_STEPS):
            current = _vector(vectors, f"i(ba{side}{number})")
            basis.append(np.column_stack([drop, drop * w, drop * w ** 2, drop * w ** 3,
                                          drop ** 2, drop ** 2 * w, drop ** 3,
                                          drop * step, drop * step * w]))
            currents.append(current)
        basis, current = np.vstack(basis), np.concatenate(currents)
        coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
        residual = float(np.max(np.abs(current - basis @ coefficients)))
        if not 1e-3 < coefficients[0] < 0.1:
            raise ExtractError(f"main switch {side}: {1 / coefficients[0]:.1f} ohm at mid-range")
        if residual > 0.01 * float(np.max(np.abs(current))):
            raise ExtractError(f"main switch {side}: fit misses by {residual:.3g} A")
        coefficients[7:] *= memory
        for order, value in enumerate(coefficients):
            parameters[f"main_{side}{order}"] = value
    return parameters


def early_switch(vectors, gates):
    """Early switch current from xp to xn against v = xp - xn: coefficients of v to v^5 at the
    measured common mode, the relative change of the linear term per volt of common mode, and
    the odd coefficients at each gate level of its turn-off."""
    difference = _vector(vectors, "difference")
    if difference.size < 20:
        raise ExtractError("early switch: sweep cut short")
    basis = np.column_stack([difference ** order for order in range(1, 6)])

    def fit(number, strict):
        current = _vector(vectors, f"i(vsense{number})")
        coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
        residual = float(np.max(np.abs(current - basis @ coefficients)))
        if strict and not 1e-4 < coefficients[0] < 1.0:
            raise ExtractError(f"early switch: {1 / coefficients[0]:.1f} ohm at zero")
        if strict and residual > 0.01 * float(np.max(np.abs(current))):
            raise ExtractError(f"early switch: fit misses by {residual:.3g} A")
        return coefficients

    steps = blocks.EARLY_COMMON_STEPS
    fits = [fit(number, True) for number in range(len(steps))]
    middle = steps.index(0.0)
    linear = np.array([coefficients[0] for coefficients in fits])
    slope = np.polynomial.polynomial.polyfit(np.array(steps), linear, 1)[1] / linear[middle]
    result = {f"early{order + 1}": value for order, value in enumerate(fits[middle])}
    result["early_common"] = slope

    # TURN-OFF
    # Below threshold the current is tiny and its fit loose; it only has to
    # fall away, so the checks hold at the full gate alone.
    turn_off = [fit(len(steps) + number, number == 0) for number in range(len(gates))]
    if any(coefficients[0] < -1e-9 for coefficients in turn_off):
        raise ExtractError("early switch: negative conductance in its turn-off")
    result["early_gates"] = list(gates)
    for order in (1, 3, 5):
        result[f"early_off{order}"] = [coefficients[order - 1] for coefficients in turn_off]
    return result


def ties(vectors, xcm):
    """Conductance of the two common-mode ties at the top plates' common mode."""
    level = _vector(vectors, "tie")
    near = np.abs(level - xcm) <= 0.03
    if np.count_nonzero(near) < 5:
        raise ExtractError("ties: too few points near the common mode")
    conductances = []
    for side in ("p", "n"):
        slope = np.polynomial.polynomial.polyfit(level[near], _vector(vectors, f"i(vsenset{side})")[near], 1)[1]
        if not 1e-5 < slope < 0.1:
            raise ExtractError(f"tie {side}: conductance {slope:.3g} S out of range")
        conductances.append(slope)
    return {"tie": float(np.mean(conductances))}


def read_columns(path):
    """Named columns of a wrdata file (scale and value pairs), first row only."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 2:
        raise ExtractError(f"{path} holds no data")
    names, values = rows[0], rows[1]
    if len(names) != len(values):
        raise ExtractError(f"{path}: {len(names)} names for {len(values)} values")
    try:
        return {name: float(value) for name, value in zip(names, values)}
    except ValueError as error:
        raise ExtractError(f"{path} holds a value that is not a number") from error


def capacitance(columns):
    """Capacitance matrix of the track state (F), rows and columns in blocks.MATRIX_NODES order."""
    nodes = blocks.MATRIX_NODES
    matrix = np.zeros((len(nodes), len(nodes)))
    for column, driven in enumerate(nodes):
        if driven not in columns:
            raise ExtractError(f"capacitance column {driven} missing")
        for row, name in enumerate(nodes):
            key = "c_" + name
            if key not in columns[driven]:
                raise ExtractError(f"capacitance column {driven} has no row {name}")
            matrix[row, column] = columns[driven][key]
    if not np.all(np.isfinite(matrix)) or np.any(np.diag(matrix) <= 0):
        raise ExtractError("capacitance matrix has a node with no capacitance")
    return matrix


def track_network(matrix):
    """Bottom plates' capacitance block and its couplings to the inputs and top plates."""
    index = {name: number for number, name in enumerate(blocks.MATRIX_NODES)}
    ap, an, xp, xn = index["ap"], index["an"], index["outn"], index["outp"]
    inp, inn = index["inp"], index["inn"]
    coupling = [matrix[xp, ap] - matrix[xn, ap], matrix[xp, an] - matrix[xn, an]]
    hold = -matrix[xp, ap]
    if not 0.5e-12 < hold < 5e-12 or coupling[0] >= 0 or coupling[1] <= 0:
        raise ExtractError("capacitance matrix does not show the hold capacitors")
    top = 0.5 * (matrix[xp, xp] - matrix[xp, xn] - matrix[xn, xp] + matrix[xn, xn])
    return {"top_capacitance": top, "bottom_pn": matrix[ap, an], "bottom_np": matrix[an, ap],
            "cross_p": matrix[ap, inp], "cross_n": matrix[an, inn],
            "coupling_p": coupling[0], "coupling_n": coupling[1]}


def charge(vectors, matrix):
    """Own capacitance of each input and bottom plate against its level, from the charge block.

    Each node's source current is fitted as dv/dt (c0 + c1 w + c2 w^2 + c3 w^3)
    with w its level less the common mode, beside a cubic in w that takes up
    the small lag of the boost circuit behind the sine. The model keeps c0 to
    c2, because c3 moves the two sides alike and leaves their difference.

    In the block an input and its bottom plate move together and the other
    side moves the other way, so the couplings between them come back from
    the matrix to leave the own capacitance, as the track network takes it."""
    index = {name: number for number, name in enumerate(blocks.MATRIX_NODES)}
    time = _vector(vectors, "time")
    window = time >= blocks.CHARGE_START + blocks.CHARGE_SETTLE
    if np.count_nonzero(window) < 50:
        raise ExtractError("charge block: sine cut short")
    result = {}
    for node, source, key, level, partner, other in (
            ("inp", "vinp", "input_p", "inp", "ap", ("an", "inn")),
            ("ap", "vbottomp", "bottom_p", "inp", "inp", ("an", "inn")),
            ("inn", "vinn", "input_n", "inn", "an", ("ap", "inp")),
            ("an", "vbottomn", "bottom_n", "inn", "inn", ("ap", "inp"))):
        current = -_vector(vectors, f"i({source})")[window]
        w = _vector(vectors, level)[window] - blocks.COMMON
        if np.ptp(w) < blocks.CHARGE_AMPLITUDE:
            raise ExtractError(f"charge block: {level} does not swing")
        slope = np.gradient(w, time[window])
        basis = np.column_stack([slope * w ** order for order in range(4)] + [w ** order for order in range(4)])
        scale = np.max(np.abs(basis), axis=0)
        fit, *_ = np.linalg.lstsq(basis / scale, current, rcond=None)
        fit /= scale
        residual = float(np.max(np.abs(current - basis @ fit)))
        if residual > CHARGE_RESIDUAL * float(np.max(np.abs(current))):
            raise ExtractError(f"charge block: {node} misses its fit by {residual:.3g} A")
        row = index[node]
        own = fit[:3].copy()
        own[0] += -matrix[row, index[partner]] + sum(matrix[row, index[name]] for name in other)
        if own[0] <= 0:
            raise ExtractError(f"charge block: {node} has no capacitance of its own")
        for order, value in enumerate(own):
            result[f"{key}{order}"] = value
        result[f"{key}_residual"] = residual
    return result


# PAD BUFFERS

def buffers(samples):
    """Offset against input of both buffers of the worst mismatch sample, on the sweep's grid.

    The worst sample has the largest deviation from a straight line across the
    pad band in either buffer, as the pair handover would leave it."""
    start, stop, step = 0.65, 1.15, 0.01
    if len(samples) != blocks.BUFFER_SAMPLES:
        raise ExtractError(f"{len(samples)} buffer samples, {blocks.BUFFER_SAMPLES} expected")
    worst, worst_step = None, -1.0
    for sample, vectors in enumerate(samples):
        level = _vector(vectors, "in")
        grid = np.round((level - start) / step)
        if level.size != round((stop - start) / step) + 1 or np.any(np.abs(level - start - grid * step) > 1e-6):
            raise ExtractError(f"buffer sample {sample}: sweep is not on its grid")
        band = (level >= 0.70 - 1e-9) & (level <= 1.10 + 1e-9)
        steps = []
        for side in ("p", "n"):
            offset = _vector(vectors, "out" + side) - level
            fit, residual = _fit(level[band], offset[band], 1)
            if not 0.9 < 1 + fit[1] < 1.1:
                raise ExtractError(f"buffer {side} of sample {sample} does not follow its input")
            steps.append(residual)
        if max(steps) > worst_step:
            worst, worst_step = sample, max(steps)
    result = {"buffer_start": start, "buffer_step": step, "buffer_sample": worst,
              "buffer_deviation": worst_step}
    level = _vector(samples[worst], "in")
    for side in ("p", "n"):
        result[f"buffer_{side}"] = list(_vector(samples[worst], "out" + side) - level)
    return result


def settling(vectors):
    """Time constant of the pad's approach to its final value after a full pad step."""
    time = _vector(vectors, "time")
    pad = _vector(vectors, "pad")
    final = pad[-1]
    step = final - pad[0]
    if abs(step) < 0.1:
        raise ExtractError("settle block: the pad did not follow its step")
    error = np.abs(pad - final) / abs(step)
    early, late = 0.1, 0.01
    crossing = []
    for level in (early, late):
        above = np.nonzero(error > level)[0]
        if not above.size or above[-1] + 1 >= time.size:
            raise ExtractError("settle block: the pad did not settle")
        crossing.append(time[above[-1] + 1])
    tau = (crossing[1] - crossing[0]) / math.log(early / late)
    if not 1e-9 < tau < 200e-9:
        raise ExtractError(f"settle block: time constant {tau * 1e9:.1f} ns out of range")
    return {"buffer_tau": tau}


def droop(vectors, vdd):
    """Drift of each held test plate in V/s against its level, cubic fit.

    Read as the pads bench reads it, from DROOP_FROM after the sample until
    DROOP_TO before the next clear, on every copy of the droop block. The
    window is cut to whole clock cycles from its start, because at ss_cold the
    clear comes late enough for a read 1 ns before it to land on the glitch
    that the hold edge puts on the plates."""
    time = _vector(vectors, "time")
    sampled = _falling(time, _vector(vectors, "tsamp"), vdd / 2, 0.0, time[-1])
    cleared = _rising(time, _vector(vectors, "tclear"), vdd / 2, sampled, time[-1])
    start = sampled + blocks.DROOP_FROM
    stop = start + blocks.PERIOD * math.floor((cleared - blocks.DROOP_TO - start) / blocks.PERIOD)
    if stop - start < 50e-9:
        raise ExtractError("droop block: the next clear comes too soon after the sample")
    result = {}
    drift = {}
    for side in ("p", "n"):
        levels, rates = [], []
        for number in range(len(blocks.DROOP_LEVELS)):
            begin, end = _at(vectors, f"test{side}{number}", np.array([start, stop]))
            levels.append(begin)
            rates.append((end - begin) / (stop - start))
        levels, rates = np.array(levels), np.array(rates)
        if np.ptp(levels) < 0.1:
            raise ExtractError(f"droop block: plates {side} did not take their levels")
        if np.max(np.abs(rates)) * blocks.DROOP_SPAN > DROOP_LIMIT:
            raise ExtractError(f"droop block: plate {side} drifts {np.max(np.abs(rates)):.0f} V/s")
        fit, residual = _fit(levels, rates, 3)
        for order, value in enumerate(fit):
            result[f"droop_{side}{order}"] = value
        result[f"droop_{side}_residual"] = residual
        drift[side] = rates

    # Over the decimated hold, as the pads bench scales its figures
    result["droop_640ns"] = float(max(np.max(np.abs(rates)) for rates in drift.values())) * blocks.DROOP_SPAN
    result["droop_difference_640ns"] = float(np.max(np.abs(drift["p"] - drift["n"]))) * blocks.DROOP_SPAN
    return result


# PARAMETER FILE

def source_resistance(deck):
    """The 50 ohm source of the core block, as its deck gives it."""
    with open(deck) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and fields[0].lower() == "rsourcep":
                return float(fields[3])
    raise ExtractError(f"{deck} has no source resistor")


def parameters(folder):
    """Every model parameter from the block results in folder."""
    def path(*parts):
        return os.path.join(folder, *parts)

    result = core_block(path("core", "core.raw"))
    result.update(plate_block(path("plate", "core.raw"), result["plate_memory"]))
    result["source_ohm"] = source_resistance(path("core", "run.sp"))
    result["common"] = blocks.COMMON
    result["drop_limit"] = max(abs(limit) for limit in blocks.DROP_SWEEP[:2])
    result.update(main_switch(read_raw(path("track", "main.raw")), result["boost_memory"]))
    result.update(early_switch(read_raw(path("track", "early.raw")),
                               blocks.early_gates({"vdd": result["vdd"], "xcm": result["xcm"]})))
    result.update(ties(read_raw(path("track", "ties.raw")), result["xcm"]))
    columns = {name: read_columns(path("capacitance", f"column_{name}.txt")) for name in blocks.MATRIX_NODES}
    matrix = capacitance(columns)
    result.update(track_network(matrix))
    result.update(charge(read_raw(path("charge", "charge.raw")), matrix))
    result.update(buffers([read_raw(path("buffer", f"sample{sample}", "buffers.raw"))
                           for sample in range(blocks.BUFFER_SAMPLES)]))
    result.update(settling(read_raw(path("settle", "settle.raw"))))
    result.update(droop(read_raw(path("droop", "droop.raw")), result["vdd"]))
    return result


# Scalars and lists that the model reads, in the file's order
MODEL_SCALARS = ("vcm", "source_ohm", "sample_delay", "common", "drop_limit", "xcm", "held_common", "share",
                 "bottom_pn", "bottom_np", "cross_p", "cross_n", "coupling_p", "coupling_n", "top_capacitance",
                 "tie", "early_common", "fall_start", "fall_step", "plate_memory", "buffer_start", "buffer_step",
                 "buffer_tau")
MODEL_TABLES = ("early_gates", "early_off1", "early_off3", "early_off5", "fall_gate", "buffer_p", "buffer_n")
MODEL_LISTS = (("held", 4), ("main_p", 9), ("main_n", 9), ("early", 5), ("plate", 6), ("plate_slope", 3),
               ("plate_common", 3), ("droop_p", 4), ("droop_n", 4), ("input_p", 3), ("input_n", 3),
               ("bottom_p", 3), ("bottom_n", 3), ("top_common", 3))
MODEL_LIST_START = {"early": 1}


def write(result, path):
    """The model's parameter file, and the fit records beside it."""
    lines = [f"{name} {result[name]:.12g}" for name in MODEL_SCALARS]
    for name, count in MODEL_LISTS:
        first = MODEL_LIST_START.get(name, 0)
        values = [result[f"{name}{order}"] for order in range(first, first + count)]
        lines.append(name + " " + " ".join(f"{value:.12g}" for value in values))
    for name in MODEL_TABLES:
        table = result[name]
        lines.append(f"{name} {len(table)} " + " ".join(f"{value:.12g}" for value in table))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    used = set(MODEL_SCALARS) | set(MODEL_TABLES)
    for name, count in MODEL_LISTS:
        first = MODEL_LIST_START.get(name, 0)
        used |= {f"{name}{order}" for order in range(first, first + count)}
    with open(os.path.splitext(path)[0] + "_fit.txt", "w") as handle:
        for name in sorted(set(result) - used):
            handle.write(f"{name} {result[name]:.9g}\n")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.extract BLOCK_FOLDER PARAMETER_FILE", file=sys.stderr)
        return 2
    try:
        write(parameters(argv[1]), argv[2])
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
