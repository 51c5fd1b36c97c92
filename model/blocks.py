"""Block decks of the model bench: generated inputs and ngspice runs."""

import math
import os
import re
import subprocess

# CORE STAIRCASE
# Differential input levels in V. Each level has a clear, a sample and a
# readout cycle, and changes in the middle of the readout cycle's hold, so
# that neither a track phase nor the shared hold sees a step.
LEVELS = (0.0, 0.5, -0.5, 1 / 3, -1 / 3, 1 / 6, -1 / 6)
START_CYCLES = 4
# Normal cycles follow, each at a new level, for the held transfer. The
# first are left out while the last clear's kick on vcm settles.
NORMAL_LEVELS = (0.5, -0.5, 0.0, 1 / 3, -1 / 3, 1 / 6, -1 / 6, 0.5, -0.5, 1 / 3, -1 / 3, 0.0)
NORMAL_SKIP = 2
PERIOD = 10e-9
COMMON = 0.9
HELD_READ = 9e-9          # after the start of a cycle, 1 ns before track
PLATE_READ = 9e-9         # after the start of the readout cycle
SELECT_DELAY = 1e-9       # controller outputs change early in track
LEVEL_CHANGE = -3e-9      # before the clear cycle, mid-hold
EDGE = 100e-12
CLOCK_EDGE = 50e-12

# TRACK-STATE CORE
# Nodes whose capacitance matrix the model needs, in its own order.
MATRIX_NODES = ("inp", "ap", "outn", "outp", "an", "inn")
MATRIX_FREQUENCY = 10e6

# CHARGE BLOCK
# The inputs and bottom plates driven together by a slow sine, either side
# of the common mode, with the boost capacitors charged by a few clock cycles
# and the clock then stopped in track.
CHARGE_AMPLITUDE = 0.25        # each side, V
CHARGE_FREQUENCY = 20e6
CHARGE_CYCLES = 4              # clock cycles that charge the boost capacitors
CHARGE_START = 60e-9           # sine start, after the last clock edge has settled
CHARGE_SETTLE = 5e-9           # left out of the fit after the sine starts

# DC SWEEPS
SWITCH_SWEEP = (0.55, 1.25, 0.01)      # input level, V
DROP_SWEEP = (-0.03, 0.03, 0.0075)     # across the switch, V
GATE_STEPS = (-0.01, 0.0, 0.01)        # gate against its boosted level, V
EARLY_COMMON_STEPS = (-0.02, 0.0, 0.02)  # top plates' common mode against its measured level, V
EARLY_GATE_LEVELS = 12                   # gate from vdd down to the common mode plus 0.2 V
FALL_OFFSETS = tuple(1e-12 * offset for offset in range(-80, 81, 10))   # around the trk_e fall
BUFFER_SAMPLES = 30


def clear_cycle(index):
    return START_CYCLES + 3 * index


def sample_cycle(index):
    return clear_cycle(index) + 1


def readout_cycle(index):
    return clear_cycle(index) + 2


def normal_cycle(index):
    return readout_cycle(len(LEVELS) - 1) + 1 + index


def core_stop():
    return normal_cycle(len(NORMAL_LEVELS) - 1) * PERIOD + HELD_READ + 0.5e-9


def _pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points)


def schedule_text():
    """Input levels, select lines and the transient's stop time of the core block."""
    changes = [(clear_cycle(index), level) for index, level in enumerate(LEVELS)]
    changes += [(normal_cycle(index), level) for index, level in enumerate(NORMAL_LEVELS)]
    sources = []
    for side, sign in (("p", 1), ("n", -1)):
        points = [(0.0, f"{COMMON:.6f}")]
        for cycle, level in changes:
            change = cycle * PERIOD + LEVEL_CHANGE
            points += [(change, points[-1][1]), (change + EDGE, f"{COMMON + sign * level / 2:.6f}")]
        sources.append(f"vsource{side} src{side} 0 pwl({_pwl(points)})")
    sources += _selects([clear_cycle(index) for index in range(len(LEVELS))])
    stop = f"tran 5p {core_stop() * 1e9:.3f}n 0 10p"
    return "\n".join(sources) + "\n", stop + "\n"


def _select(cycles):
    """A select line high for each given cycle, changing early in track as the controller's do."""
    points = [(0.0, 0)]
    for cycle in cycles:
        rise = cycle * PERIOD + SELECT_DELAY
        points += [(rise, 0), (rise + EDGE, "{vdd}"), (rise + PERIOD, "{vdd}"), (rise + PERIOD + EDGE, 0)]
    return _pwl(points)


def _selects(clears):
    """tclr in each given cycle and tsel in the cycle after it."""
    return [f"vtclr tclr 0 pwl({_select(clears)})",
            f"vtsel tsel 0 pwl({_select([cycle + 1 for cycle in clears])})"]


# PLATE BLOCK
# The core block's circuit driven by the test record's own tone, with a clear,
# a sample, a readout and an ordinary cycle in turn. The held value then
# alternates from one cycle to the next as it does in the record, which a
# staircase of DC levels never does, and the shared hold settles differently.
# The clear and ordinary cycles follow a plain hold, as the sample cycle does.
TONE_CYCLES = 3903
TONE_POINTS = 8192
TONE_FREQUENCY = TONE_CYCLES / (TONE_POINTS * PERIOD)
TONE_AMPLITUDE = 0.25          # each side, V
PLATE_START_CYCLES = 4
PLATE_GROUP = 4                # clear, sample, readout and ordinary cycle
PLATE_SAMPLES = 24
PLATE_SKIP = 2                 # first samples, left out of the fits


def plate_clear_cycle(index):
    return PLATE_START_CYCLES + PLATE_GROUP * index


def plate_stop():
    return (plate_clear_cycle(PLATE_SAMPLES - 1) + 3) * PERIOD + HELD_READ + 0.5e-9


def plate_schedule_text():
    """Tone, select lines and the transient's stop time of the plate block."""
    sources = [f"vsource{side} src{side} 0 sin({COMMON} {sign * TONE_AMPLITUDE:g} {TONE_FREQUENCY:.12g} 0 0 0)"
               for side, sign in (("p", 1), ("n", -1))]
    sources += _selects([plate_clear_cycle(index) for index in range(PLATE_SAMPLES)])
    stop = f"tran 5p {plate_stop() * 1e9:.3f}n 0 10p"
    return "\n".join(sources) + "\n", stop + "\n"


# DROOP BLOCK
# Held differences of the test path copies (outp - outn, V), and the cycles of
# test entry, of the first decimated sample and of the clear that follows it,
# as the controller places them after a test_en rise at 17 ns. The held levels
# come from ideal sources that lose nothing to the test capacitors, so 0.3 V
# already takes the plates to full scale.
DROOP_LEVELS = (-0.3, -0.15, 0.0, 0.15, 0.3)
DROOP_ENTRY = 3
DROOP_SAMPLE = 7
DROOP_NEXT_CLEAR = DROOP_SAMPLE + 63
DROOP_FROM = 502.5e-9     # after the sample, clear of the pad settling and a clock glitch
DROOP_TO = 1e-9           # before the next clear
DROOP_SPAN = 640e-9       # hold between decimated samples
# The clock stops high from two cycles after the sample until two cycles
# before the next clear. Its edges only glitch the plates within each cycle,
# so the fit reads the same without them (coefficients within 0.02 % at tt),
# and the block runs over three times faster.
DROOP_CLOCK_STOP = DROOP_SAMPLE + 2
DROOP_CLOCK_RESUME = DROOP_NEXT_CLEAR - 2


# EXTRACTED CORE

def subckt(path, name):
    """Header line and body lines (continuations joined) of a subcircuit."""
    header, lines, inside = None, [], False
    with open(path, encoding="latin-1") as handle:
        for raw in handle:
            text = raw.strip()
            lower = text.lower()
            if not inside:
                if lower.startswith(".subckt") and lower.split()[1] == name:
                    header, inside = text, True
                continue
            if lower.startswith(".ends"):
                return header, lines
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation before any line in {name}")
                lines[-1] += " " + text[1:].strip()
            else:
                lines.append(text)
    raise ValueError(f"{path}: no subcircuit {name}")


def _mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xXmM" or "fet" not in fields[5]:
        return None
    return fields


def devices_between(lines, ends, gate):
    """MOS lines whose drain and source are the two given nets and whose gate is given."""
    found = []
    for line in lines:
        fields = _mos(line)
        if fields and {fields[1], fields[3]} == set(ends) and fields[2] == gate:
            found.append(fields)
    return found


def replica_text(netlist):
    """Subcircuits of the extracted core's track-phase devices, and the core in track state."""
    header, lines = subckt(netlist, "th_core")
    groups = (
        ("main_p", ("inp", "ap"), "xswitchp_gate", ("in", "a", "gate")),
        ("main_n", ("inn", "an"), "xswitchn_gate", ("in", "a", "gate")),
        ("early", ("outn", "outp"), "trk_e", ("xp", "xn", "gate")),
        ("tie_p", ("outn", "vcm"), "trk_e", ("x", "ref", "gate")),
        ("tie_n", ("outp", "vcm"), "trk_e", ("x", "ref", "gate")),
    )
    text = []
    for name, ends, gate, ports in groups:
        found = devices_between(lines, ends, gate)
        if not found:
            raise ValueError(f"{netlist}: no devices of {name} in th_core")
        rename = {ends[0]: ports[0], ends[1]: ports[1], gate: ports[2]}
        text.append(f".subckt {name} {' '.join(ports)} body")
        for number, fields in enumerate(found):
            nets = [rename.get(net, "body" if net in ("vss", "0") else None) for net in fields[1:5]]
            if None in nets:
                raise ValueError(f"{netlist}: {name} device {fields[0]} reaches an unexpected net")
            text.append(" ".join([f"x{number}"] + nets + fields[5:]))
        text.append(".ends")

    # The boosted gates and the bottom plates become ports, so that the bench
    # can hold the core in its track state without the clock. A second copy
    # leaves the bootstrap circuits working and makes ports of the bottom
    # plates alone.
    ports = header.split()[2:]
    text.append(".subckt th_core_track " + " ".join(ports + ["ap", "an", "xswitchp_gate", "xswitchn_gate"]))
    text += lines
    text.append(".ends")
    text.append(".subckt th_core_plates " + " ".join(ports + ["ap", "an"]))
    text += lines
    text.append(".ends")
    return "\n".join(text) + "\n"


def operating_text(operating):
    return "".join(f".param {name}={value:.9g}\n" for name, value in operating.items())


def boost_expression(level, offset=0.0):
    """The boosted gate against the switch's input node, as the core block measured it."""
    w = f"(v({level})-{COMMON})"
    return f"v({level}) + {{boost0}} + {{boost1}}*{w} + {{boost2}}*{w}^2 + {offset:g}"


def switches_text():
    circuit, currents = [], []
    for side in ("p", "n"):
        for number, offset in enumerate(GATE_STEPS):
            name = f"{side}{number}"
            circuit.append(f"bgate{name} gate{name} 0 v = {boost_expression('level', offset)}")
            circuit.append(f"ba{name} a{name} 0 v = v(level) - v(drop)")
            circuit.append(f"xmain{name} level a{name} gate{name} 0 main_{side}")
            currents.append(f"i(ba{name})")
    control = [f"dc vlevel {SWITCH_SWEEP[0]} {SWITCH_SWEEP[1]} {SWITCH_SWEEP[2]} "
               f"vdrop {DROP_SWEEP[0]} {DROP_SWEEP[1]} {DROP_SWEEP[2]}",
               "write main.raw v(level) v(drop) " + " ".join(currents)]
    return "\n".join(circuit) + "\n", "\n".join(control) + "\n"


def early_gates(operating):
    top = operating["vdd"]
    bottom = operating["xcm"] + 0.2
    return [top - (top - bottom) * number / (EARLY_GATE_LEVELS - 1) for number in range(EARLY_GATE_LEVELS)]


def early_text(operating):
    """Early switch copies: at the measured common mode with steps either way, and with its gate
    stepped down through its turn-off."""
    circuit, currents = [], []
    copies = [(step, "vdd") for step in EARLY_COMMON_STEPS]
    copies += [(0.0, f"{gate:.6f}") for gate in early_gates(operating)]
    for number, (step, gate) in enumerate(copies):
        circuit.append(f"bxp{number} xp{number} 0 v = {{xcm}} + {step:g} + v(difference)/2")
        circuit.append(f"bxn{number} xn{number} 0 v = {{xcm}} + {step:g} - v(difference)/2")
        circuit.append(f"vsense{number} xp{number} xpe{number} 0")
        if gate == "vdd":
            circuit.append(f"xearly{number} xpe{number} xn{number} vdd 0 early")
        else:
            circuit.append(f"vgate{number} gate{number} 0 {gate}")
            circuit.append(f"xearly{number} xpe{number} xn{number} gate{number} 0 early")
        currents.append(f"i(vsense{number})")
    return "\n".join(circuit) + "\n", "write early.raw v(difference) " + " ".join(currents) + "\n"


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch switched on and the sample's own seed."""
    with open(header) as handle:
        text = handle.read()
    switch = re.compile(r"^\.param MC_MM_SWITCH=0$", re.MULTILINE)
    option = re.compile(r"^\.option seed=\d+", re.MULTILINE)
    if not switch.search(text) or not option.search(text):
        raise ValueError(f"{header}: no mismatch switch or seed to set")
    return option.sub(f".option seed={seed}", switch.sub(".param MC_MM_SWITCH=1", text))


def capacitance_text(operating):
    """The core held in track state, and an AC run with a unit drive on each matrix node in turn."""
    values = {"inp": COMMON, "inn": COMMON, "ap": COMMON, "an": COMMON,
              "outp": operating["xcm"], "outn": operating["xcm"]}
    circuit = [f"vf_{name} {name} 0 dc {values[name]:.9g} ac 0" for name in MATRIX_NODES]
    for side in ("p", "n"):
        circuit.append(f"bgate{side} gate{side} 0 v = {boost_expression('in' + side)}")
    circuit += ["xcore inp inn outp outn vdd vdd 0 vcm vdd 0 ap an gatep gaten th_core_track",
                "xtest outn outp testp testn vdd 0 0 vdd vcm vcm vcm vdd 0 test_sampler",
                "cloadp outp 0 0.5p", "cloadn outn 0 0.5p", "cwire_outp outp 0 10f", "cwire_outn outn 0 10f"]
    omega = 2 * math.pi * MATRIX_FREQUENCY
    control = ["set wr_vecnames", "option numdgt=12"]
    for column, driven in enumerate(MATRIX_NODES):
        if column:
            control.append(f"alter @vf_{MATRIX_NODES[column - 1]}[acmag] = 0")
        control.append(f"alter @vf_{driven}[acmag] = 1")
        control.append(f"ac lin 1 {MATRIX_FREQUENCY:g} {MATRIX_FREQUENCY:g}")
        for name in MATRIX_NODES:
            control.append(f"let c_{name} = -imag(i(vf_{name}))/{omega:.12g}")
        control.append(f"wrdata column_{driven}.txt " + " ".join(f"c_{name}" for name in MATRIX_NODES))
    return "\n".join(circuit) + "\n", "\n".join(control) + "\n"


def charge_text():
    """Clock, drives and transient of the charge block."""
    def clock():
        points = [(0.0, "{vdd}")]
        for cycle in range(CHARGE_CYCLES):
            fall = cycle * PERIOD + PERIOD / 2
            points += [(fall, "{vdd}"), (fall + CLOCK_EDGE, 0),
                       (fall + PERIOD / 2, 0), (fall + PERIOD / 2 + CLOCK_EDGE, "{vdd}")]
        return _pwl(points)

    circuit = [f"vclock clksrc 0 pwl({clock()})"]
    for side, sign in (("p", 1), ("n", -1)):
        wave = f"sin({COMMON} {sign * CHARGE_AMPLITUDE:g} {CHARGE_FREQUENCY:g} {CHARGE_START * 1e9:g}n 0 0)"
        circuit += [f"vin{side} in{side} 0 {wave}", f"vbottom{side} a{side} 0 {wave}"]
    stop = CHARGE_START + 2.0 / CHARGE_FREQUENCY
    control = ["save i(vinp) i(vinn) i(vbottomp) i(vbottomn) v(inp) v(inn)", f"tran 5p {stop * 1e9:.1f}n 0 20p",
               "write charge.raw"]
    return "\n".join(circuit) + "\n", "\n".join(control) + "\n"


def droop_text():
    """Test path copies of the droop block, their select lines and the transient."""
    def clock(cycles):
        points = [(0.0, "{vdd}")]
        for cycle in range(cycles):
            if DROOP_CLOCK_STOP <= cycle < DROOP_CLOCK_RESUME:
                continue
            fall = cycle * PERIOD + PERIOD / 2
            points += [(fall, "{vdd}"), (fall + CLOCK_EDGE, 0),
                       (fall + PERIOD / 2, 0), (fall + PERIOD / 2 + CLOCK_EDGE, "{vdd}")]
        return _pwl(points)

    entry = DROOP_ENTRY * PERIOD + SELECT_DELAY
    circuit = [f"vclock clksrc 0 pwl({clock(DROOP_NEXT_CLEAR + 1)})",
               f"vtclr tclr 0 pwl({_select([DROOP_SAMPLE - 1, DROOP_NEXT_CLEAR])})",
               f"vtsel tsel 0 pwl({_select([DROOP_SAMPLE])})",
               f"venable enable 0 pwl({_pwl([(0.0, 0), (entry, 0), (entry + EDGE, '{vdd}')])})"]
    saves = ["v(tsamp)", "v(tclear)"]
    for number, level in enumerate(DROOP_LEVELS):
        # The top plates sit at xcm in track and at their held levels in hold
        for side, sign in (("p", 1), ("n", -1)):
            circuit.append(f"bout{side}{number} out{side}{number} 0 v = {{xcm}} + "
                           f"({{held_common}} {sign * level / 2:+.6g} - {{xcm}}) * (1 - v(trk_e)/{{vdd}})")
        circuit += [
            f"iref{number} 0 iref{number} 10u",
            f"xtest{number} outn{number} outp{number} testp{number} testn{number} clk tsamp tclear "
            f"off{number} vcm padp{number} padn{number} vdd 0 test_sampler",
            f"xbias{number} iref{number} enable on{number} off{number} vbn{number} vbp{number} vsteer{number} "
            "vdd 0 buffer_bias"]
        for side in ("p", "n"):
            circuit += [f"xbuffer{side}{number} test{side}{number} pad{side}{number} pad{side}{number} on{number} "
                        f"off{number} vbn{number} vbp{number} vsteer{number} vcm vdd 0 pad_buffer",
                        f"cpad{side}{number} pad{side}{number} 0 20p"]
            saves.append(f"v(test{side}{number})")
    # A 1 ns maximum step read the same drift as 100 ps at tt with the clock
    # running through the hold.
    stop = (DROOP_NEXT_CLEAR * PERIOD + PERIOD / 2 + 1.5e-9) * 1e9
    control = ["save " + " ".join(saves), f"tran 20p {stop:.1f}n 0 1n", "write droop.raw"]
    return "\n".join(circuit) + "\n", "\n".join(control) + "\n"


# RUNS

def deck(template, header, netlist):
    """A block deck as signoff writes one: title, header, cells, then the body."""
    with open(template) as handle:
        title, body = handle.read().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


class SimulationError(RuntimeError):
    pass


def start(template, folder, header, netlist, inputs):
    """Write a block's folder and start ngspice in it."""
    os.makedirs(folder, exist_ok=True)
    for name, text in inputs.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(template, header, netlist))
    log = open(os.path.join(folder, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    process.log = log
    process.folder = folder
    return process


ERROR = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                   r"singular matrix|no such vector|could not find", re.IGNORECASE | re.MULTILINE)


def finish(process, outputs):
    """Wait for a block and check its log and output files."""
    code = process.wait()
    process.log.close()
    check_run(process.folder, code, outputs)


def check_run(folder, code, outputs):
    """A finished run's exit code, its log and the files that it must have written."""
    with open(os.path.join(folder, "run.log"), encoding="latin-1") as handle:
        log = handle.read()
    problem = ERROR.search(log)
    if code != 0 or problem:
        detail = problem.group(0).strip() if problem else f"exit code {code}"
        raise SimulationError(f"{folder}: {detail}")
    for name in outputs:
        path = os.path.join(folder, name)
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise SimulationError(f"{folder}: {name} was not written")
