"""Device voltage scan of the stress bench: worst |Vgs|, |Vgd|, |Vds| and junction forward bias."""

import os
import sys

import numpy as np

from analysis.netlist import mos_devices_in_cells
from analysis.rawfile import read_raw

STANDARD_CELLS = "sky130_fd_sc_"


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


def main(folder):
    deck = os.path.join(folder, "run.sp")
    raw = os.path.join(folder, "stress.raw")
    placed = mos_devices_in_cells(deck)
    devices = [device for device, _ in placed]
    vectors = read_raw(raw)
    worst = scan(devices, vectors)
    for key, (value, label, when) in worst.items():
        print(f"# worst {key}: {value:.4f} V at {when * 1e9:.2f} ns, {label}")
    print(f"# devices scanned: {len(devices)}")

    # The standard cells' own stack nodes are reported apart, so that the
    # figure of the analog blocks stays visible beside them.
    analog = [device for device, cells in placed
              if not any(cell.startswith(STANDARD_CELLS) for cell in cells)]
    if analog and len(analog) < len(devices):
        for key, (value, label, when) in scan(analog, vectors).items():
            print(f"# worst {key} outside the standard cells: {value:.4f} V at {when * 1e9:.2f} ns, {label}")
    print(f"vgs_max_v = {worst['vgs'][0]:.4f}")
    print(f"vgd_max_v = {worst['vgd'][0]:.4f}")
    print(f"vds_max_v = {worst['vds'][0]:.4f}")
    print(f"forward_bias_mv = {worst['forward'][0] * 1e3:.3f}")


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
