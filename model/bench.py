"""Model bench: block simulations at the corner, parameter fit, transistor and model records."""

import os
import subprocess
import sys

import numpy as np

from analysis import sfdr_post
from analysis.spectrum import metrics
from model import blocks, extract
from model.harmonics import ORDERS, harmonics, wrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")

# RECORDS
# name: (points, cycles, decimation, what the bench records)
RECORDS = {
    "held": (sfdr_post.POINTS, sfdr_post.CYCLES, 1, "held"),
    "stretch": (4096, 997, 1, "held"),
    "test": (128, 3903, 64, "pads"),
}
STRETCH_CORNERS = ("tt",)
MODEL_SOURCES = ("model/track_hold.sv", "model/track_hold_tb.sv", "rtl/decimator.sv")


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def template(name):
    return os.path.join(MODEL, name)


def run_blocks(folder, header, netlist):
    """Every block at the corner, one at a time beside the transistor record."""
    blocks_folder = os.path.join(folder, "blocks")
    replica = blocks.replica_text(netlist)

    schedule, stop = blocks.schedule_text()
    core = blocks.start(template("core_block.sp"), os.path.join(blocks_folder, "core"), header, netlist,
                        {"schedule.spice": schedule, "stop.spice": stop})
    blocks.finish(core, ["core.raw"])
    core_result = extract.core_block(os.path.join(blocks_folder, "core", "core.raw"))
    operating = {name: core_result[name]
                 for name in ("vdd", "vcm", "xcm", "held_common", "boost0", "boost1", "boost2")}
    shared = {"replica.spice": replica, "operating.spice": blocks.operating_text(operating)}

    # The droop block and the plate block are transients, so they run beside the others
    circuit, control = blocks.droop_text()
    droop = blocks.start(template("droop_block.sp"), os.path.join(blocks_folder, "droop"), header, netlist,
                         {"operating.spice": shared["operating.spice"], "droop.spice": circuit,
                          "droop.control": control})
    schedule, stop = blocks.plate_schedule_text()
    plate = blocks.start(template("core_block.sp"), os.path.join(blocks_folder, "plate"), header, netlist,
                         {"schedule.spice": schedule, "stop.spice": stop})
    try:
        run_static_blocks(blocks_folder, header, netlist, operating, shared)
        blocks.finish(droop, ["droop.raw"])
        blocks.finish(plate, ["core.raw"])
    finally:
        for process in (droop, plate):
            if process.poll() is None:
                process.kill()
                process.wait()
    return blocks_folder


def run_static_blocks(blocks_folder, header, netlist, operating, shared):
    switches, switches_control = blocks.switches_text()
    early, early_control = blocks.early_text(operating)
    track = blocks.start(template("track_block.sp"), os.path.join(blocks_folder, "track"), header, netlist,
                         dict(shared, **{"switches.spice": switches, "switches.control": switches_control,
                                         "early.spice": early, "early.control": early_control}))
    blocks.finish(track, ["main.raw", "early.raw", "ties.raw"])

    circuit, control = blocks.capacitance_text(operating)
    matrix = blocks.start(template("capacitance_block.sp"), os.path.join(blocks_folder, "capacitance"),
                          header, netlist,
                          dict(shared, **{"capacitance.spice": circuit, "capacitance.control": control}))
    blocks.finish(matrix, [f"column_{name}.txt" for name in blocks.MATRIX_NODES])

    circuit, control = blocks.charge_text()
    charge = blocks.start(template("charge_block.sp"), os.path.join(blocks_folder, "charge"), header, netlist,
                          dict(shared, **{"charge.spice": circuit, "charge.control": control}))
    blocks.finish(charge, ["charge.raw"])

    # One run a mismatch sample, each with its own header and fixed seed
    for sample in range(blocks.BUFFER_SAMPLES):
        sample_folder = os.path.join(blocks_folder, "buffer", f"sample{sample}")
        os.makedirs(sample_folder, exist_ok=True)
        sample_header = os.path.join(sample_folder, "header.spice")
        with open(sample_header, "w") as handle:
            handle.write(blocks.mismatch_header(header, sample + 1))
        buffer = blocks.start(template("buffer_block.sp"), sample_folder, sample_header, netlist, {})
        blocks.finish(buffer, ["buffers.raw"])

    settle = blocks.start(template("settle_block.sp"), os.path.join(blocks_folder, "settle"), header, netlist, {})
    blocks.finish(settle, ["settle.raw"])


def start_record(folder, header, netlist):
    """The transistor record of the first row: the sfdr deck at this corner."""
    return blocks.start(os.path.join(ROOT, "tb", "sfdr.sp"), os.path.join(folder, "record"), header, netlist, {})


def transistor_record(process):
    """SFDR, numerical floor and samples of the transistor record."""
    blocks.finish(process, ["sfdr_samples.txt"])
    held, reference = sfdr_post.read_samples(os.path.join(process.folder, "sfdr_samples.txt"))
    sfdr, floor = sfdr_post.figures(held, reference)
    if floor < sfdr + sfdr_post.FLOOR_MARGIN_DB:
        raise BenchError(f"transistor record: numerical floor {floor:.1f} dBc is not "
                         f"{sfdr_post.FLOOR_MARGIN_DB:.0f} dB under the spurs at {sfdr:.1f} dBc")
    return sfdr, floor, held


def harmonic_figures(model, record):
    """Each harmonic of the model's and the transistors' held records, and the phase between them."""
    ours, theirs = harmonics(model, sfdr_post.CYCLES), harmonics(record, sfdr_post.CYCLES)
    figures = {}
    for order in ORDERS:
        figures[f"hd{order}_model_dbc"] = ours[order][0]
        figures[f"hd{order}_record_dbc"] = theirs[order][0]
        figures[f"hd{order}_phase_error_rad"] = wrap(ours[order][1] - theirs[order][1])
    return figures


def compile_model(folder):
    binary = os.path.join(folder, "track_hold.vvp")
    command = ["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, name) for name in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise BenchError("model does not compile: " + (result.stderr or result.stdout).strip())
    return binary


def run_record(binary, parameter_file, folder, name):
    points, cycles, decimation, mode = RECORDS[name]
    output = os.path.join(folder, f"model_{name}.txt")
    command = ["vvp", "-n", binary, f"+params={parameter_file}", f"+record={mode}", f"+points={points}",
               f"+cycles={cycles}", f"+decimation={decimation}", f"+out={output}"]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, f"model_{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model record {name} failed: " + (result.stdout + result.stderr).strip()[-400:])
    values = np.loadtxt(output, ndmin=1)
    if values.size != points:
        raise BenchError(f"model record {name} holds {values.size} of {points} samples")
    return metrics(values, cycles)["sfdr_dbc"], values


def main():
    try:
        names = environment()
        folder = names["SIGNOFF_DIR"]
        header, netlist = names["SIGNOFF_HEADER"], names["SIGNOFF_NETLIST"]

        record = start_record(folder, header, netlist)
        try:
            blocks_folder = run_blocks(folder, header, netlist)
            parameter_file = os.path.join(folder, "model_parameters.txt")
            fitted = extract.parameters(blocks_folder)
            extract.write(fitted, parameter_file)

            binary = compile_model(folder)
            records = ["held", "test"]
            if names["SIGNOFF_CORNER"] in STRETCH_CORNERS:
                records.append("stretch")
            model, values = {}, {}
            for name in records:
                model[name], values[name] = run_record(binary, parameter_file, folder, name)
            transistor, floor, samples = transistor_record(record)
            spurs = harmonic_figures(values["held"], samples)
        finally:
            if record.poll() is None:
                record.kill()
                record.wait()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"transistor_sfdr_dbc = {transistor:.2f}")
    print(f"transistor_floor_dbc = {floor:.2f}")
    print(f"model_sfdr_dbc = {model['held']:.2f}")
    print(f"agreement_db = {abs(model['held'] - transistor):.2f}")
    print(f"test_sfdr_dbc = {model['test']:.2f}")
    if "stretch" in model:
        print(f"stretch_sfdr_dbc = {model['stretch']:.2f}")

    # HARMONICS
    # Model against transistors on the held record, phase against the fundamental
    for name, value in spurs.items():
        print(f"{name} = {value:.2f}")

    # FITTED BLOCK FIGURES
    print(f"held_gain = {fitted['held1']:.5f}")
    print(f"test_share = {fitted['share']:.5f}")

    # TRANSISTORS' TEST PLATES
    # The plate block's decimated record, rebuilt from the plates' harmonics
    print(f"plate_sfdr_dbc = {fitted['plate_sfdr']:.2f}")
    for order in (2, 3, 5):
        print(f"plate_hd{order}_dbc = {fitted[f'plate_hd{order}']:.2f}")
    print(f"buffer_tau_ns = {1e9 * fitted['buffer_tau']:.2f}")
    print(f"droop_640ns_mv = {1e3 * fitted['droop_640ns']:.4f}")
    print(f"droop_difference_640ns_mv = {1e3 * fitted['droop_difference_640ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
