"""Test-mode record on transistors: pad samples at eight tone phases, fitted and rebuilt as the 128-point record."""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import time

import numpy as np

from analysis import tone_fit
from analysis.spectrum import bin_power, folded_bin, metrics
from model.bench import environment
from model.blocks import check_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "tb", "test_record.sp")
DECIMATOR = os.path.join(ROOT, "build", "decimator.spice")
SAMPLES_FILE = "test_samples.txt"

# RECORD
SAMPLE_RATE = 100e6
POINTS = 8192
CYCLES = 3903
DECIMATION = 64
RECORD_POINTS = POINTS // DECIMATION
FREQUENCY = SAMPLE_RATE * CYCLES / POINTS

# RUNS
PHASES = tuple(22.5 * index for index in range(8))   # degrees
SAMPLES_PER_RUN = 6
PLACES = (3, 4, 5, 6)                                # after test entry; the first two are left out
ORDERS = (1, 2, 3, 4, 5)
REPORTED = (2, 3, 5)
DEFAULT_JOBS = 8
POLL_SECONDS = 2


class BenchError(RuntimeError):
    pass


# FIT

def tone_angle(instant, phase):
    """Tone phase in radians at a time in seconds, for a run started at the given phase in degrees."""
    return 2 * math.pi * FREQUENCY * np.asarray(instant, dtype=float) + math.radians(phase)


def fit(angles, places, values):
    """Harmonics {order: (cos, sin)}, offset of each place and largest residual of a least-squares fit."""
    angles = np.asarray(angles, dtype=float)
    places = np.asarray(places)
    values = np.asarray(values, dtype=float)
    if angles.ndim != 1 or angles.shape != places.shape or angles.shape != values.shape:
        raise ValueError("angles, places and values must be one-dimensional and of one length")
    unknown = sorted(set(places.tolist()) - set(PLACES))
    if unknown:
        raise ValueError(f"places {unknown} are not among {list(PLACES)}")

    # The first place's offset is the fit's constant, the others lie against it
    others = np.column_stack([(places == place).astype(float) for place in PLACES[1:]])
    constant, amplitudes, steps, residual = tone_fit.fit(angles, values, max(ORDERS), extra=others)
    harmonics = {order: (amplitudes[order].real, -amplitudes[order].imag) for order in ORDERS}
    offsets = {PLACES[0]: constant}
    offsets.update({place: constant + step for place, step in zip(PLACES[1:], steps)})
    return harmonics, offsets, residual


def rebuild(harmonics):
    """The decimated record of 128 points, 64 clock periods apart, from fitted harmonics."""
    amplitudes = np.zeros(max(harmonics) + 1, dtype=complex)
    for order, (cosine, sine) in harmonics.items():
        amplitudes[order] = complex(cosine, -sine)
    return tone_fit.record(amplitudes, RECORD_POINTS, CYCLES)


def figures(record):
    """SFDR and the reported harmonics of the rebuilt record, in dB against the fundamental."""
    result = metrics(record, CYCLES)
    power = bin_power(record)
    carrier = power[result["fundamental_bin"]]
    floor = np.finfo(float).tiny
    found = {"sfdr_dbc": result["sfdr_dbc"]}
    for order in REPORTED:
        spur = power[folded_bin(order * CYCLES, RECORD_POINTS)]
        found[f"hd{order}_dbc"] = 10 * math.log10(max(spur, floor) / carrier)
    return found


# RUN OUTPUTS

def read_samples(path):
    """Instant and pad difference of each place, 1 to 6, from a run's wrdata file."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["place", "instant", "difference"]:
        raise ValueError(f"{path} has no place, instant and difference columns")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number") from error
    if rows.ndim != 2 or rows.shape != (SAMPLES_PER_RUN, 3):
        raise ValueError(f"{path} does not hold {SAMPLES_PER_RUN} rows of 3 columns")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds a value that is not finite")
    if not np.array_equal(rows[:, 0], np.arange(1, SAMPLES_PER_RUN + 1)):
        raise ValueError(f"{path} does not hold places 1 to {SAMPLES_PER_RUN} in order")
    if not np.all(np.diff(rows[:, 1]) > 0):
        raise ValueError(f"{path} holds sampling instants out of order")
    return rows[:, 1], rows[:, 2]


def collect(runs):
    """Angles, places and values of the fitted places from (phase, samples file) pairs."""
    angles, places, values = [], [], []
    for phase, path in runs:
        instants, differences = read_samples(path)
        for place in PLACES:
            angles.append(float(tone_angle(instants[place - 1], phase)))
            places.append(place)
            values.append(differences[place - 1])
    return np.array(angles), np.array(places), np.array(values)


# SIMULATOR RUNS

def decimator_text(path=DECIMATOR):
    """The controller's subcircuit alone, without the copies of the kit cells that follow it."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt decimator .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{path}: no decimator subcircuit")
    return match.group(0) + "\n"


def deck_text(header, netlist, phase):
    with open(TEMPLATE) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace("$ROOT", ROOT)
    return f"{title}\n.include {header}\n.include {netlist}\n.param phase={phase:g}\n{body}"


class Run:
    def __init__(self, phase, folder):
        self.phase = phase
        self.folder = folder
        self.process = None
        self.log = None
        self.started = None
        self.wall = None
        self.cpu = None

    def start(self):
        self.log = open(os.path.join(self.folder, "run.log"), "w")
        self.started = time.monotonic()
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, stdout=self.log,
                                        stderr=subprocess.STDOUT)

    def reap(self):
        """Exit code once the run has ended, else None. Reaped here for the run's own CPU time."""
        pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
        if pid == 0:
            return None
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.wall = time.monotonic() - self.started
        self.cpu = usage.ru_utime + usage.ru_stime
        self.log.close()
        return self.process.returncode

    def stop(self):
        if self.process and self.process.returncode is None:
            self.process.kill()
            self.process.wait()
        if self.log and not self.log.closed:
            self.log.close()

    def check(self, code):
        check_run(self.folder, code, [SAMPLES_FILE])


def prepare(folder, header, netlist):
    decimator = decimator_text()
    runs = []
    for phase in PHASES:
        run_folder = os.path.join(folder, f"phase_{phase:05.1f}")
        os.makedirs(run_folder, exist_ok=True)
        with open(os.path.join(run_folder, "decimator.spice"), "w") as handle:
            handle.write(decimator)
        with open(os.path.join(run_folder, "run.sp"), "w") as handle:
            handle.write(deck_text(header, netlist, phase))
        runs.append(Run(phase, run_folder))
    return runs


def simulate(runs, jobs):
    """At most jobs runs at once. The first run that fails stops the others."""
    waiting = list(runs)
    active = []
    try:
        while waiting or active:
            while waiting and len(active) < jobs:
                run = waiting.pop(0)
                run.start()
                active.append(run)
            time.sleep(POLL_SECONDS)
            for run in list(active):
                code = run.reap()
                if code is None:
                    continue
                active.remove(run)
                run.check(code)
                print(f"test_record: phase {run.phase:g} deg done in {run.wall / 60:.1f} min, "
                      f"{run.cpu / 60:.1f} CPU min", file=sys.stderr, flush=True)
    finally:
        for run in active:
            run.stop()


def write_times(folder, runs):
    with open(os.path.join(folder, "run_times.txt"), "w") as handle:
        handle.write("phase_deg wall_min cpu_min\n")
        for run in runs:
            handle.write(f"{run.phase:g} {run.wall / 60:.2f} {run.cpu / 60:.2f}\n")


def job_count(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.test_record")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("TEST_RECORD_JOBS", DEFAULT_JOBS)),
                        help="simulator runs at once (default TEST_RECORD_JOBS, else 8)")
    jobs = parser.parse_args(arguments).jobs
    if jobs < 1:
        raise BenchError("at least one simulator run must be allowed at once")
    return jobs


def terminate(number, frame):
    raise BenchError(f"stopped by signal {number}")


def main(arguments=None):
    # A time-out ends the bench with SIGTERM, which must also end its simulator runs.
    signal.signal(signal.SIGTERM, terminate)
    try:
        jobs = job_count(arguments)
        names = environment()
        folder = names["SIGNOFF_DIR"]
        runs = prepare(folder, names["SIGNOFF_HEADER"], names["SIGNOFF_NETLIST"])
        simulate(runs, jobs)
        write_times(folder, runs)

        angles, places, values = collect((run.phase, os.path.join(run.folder, SAMPLES_FILE)) for run in runs)
        if values.size != len(PHASES) * len(PLACES):
            raise BenchError(f"{values.size} samples where {len(PHASES) * len(PLACES)} were expected")
        harmonics, _, residual = fit(angles, places, values)
        found = figures(rebuild(harmonics))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"test_record: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_dbc = {found['sfdr_dbc']:.2f}")
    for order in REPORTED:
        print(f"hd{order}_dbc = {found[f'hd{order}_dbc']:.2f}")
    print(f"fit_residual_uv = {residual * 1e6:.1f}")
    print(f"samples = {values.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
