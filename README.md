# SKY130 bootstrapped track-and-hold

This IP is the differential track-and-hold at the input of a 100 MS/s ADC on SKY130. Each side samples a 1.0 Vpp differential input, at 0.9 V common mode, onto a 1.5 pF MIM hold capacitor through a bootstrapped nfet_01v8 switch, with bottom-plate sampling set by an early switch. A test mode decimates the held samples by 64 and drives them through two unity-gain buffers to a pad pair, so that a slow tester can measure the spectrum.

The core is still a schematic. No block is drawn or extracted yet, so every figure below comes from the schematic netlists with estimated junction and wiring loads.

```
            clk                                     iref   test_en  rst_n
             |                                        |       |       |
      +------v------+    trk_e, trk, hold      +------v-------v-------v------+
      | clock_gen   |------------------------->| decimator (sky130_fd_sc_hd) |
      | (NOR pair)  |<-- tclr, tsel -----------|  tclr, tsel, tvalid         |---> tvalid
      +------+------+                          +---------------+-------------+
             | trk_e trk hold        tclear tsamp              | test_on
             v                            |                    v
 inp --+---------------------+            |             +-------------+
       | th_core             |--- outp ---+--> test_sampler --> pad_buffer --> padp
 inn --+ bootstrap switches, |--- outn ---+--> test_sampler --> pad_buffer --> padn
       | hold capacitors,    |                          ^   buffer_bias ^
       | early, tie, hold    |<-- vcm -- vcm_ref        +---------------+
       +---------------------+
```

## Results

Figures from the whole sign-off run `signoff run signoff/track_hold.toml` of 2026-12-24 (the run that `make test` makes), on the schematic. Where a figure was taken at several corners, the worst is given with its corner.

RESULTS_TABLE

The rows that are not met, and the parts that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Use

Two commands set up and check the project on a fresh machine with the tools below.

| Command | Does |
|---|---|
| `make` | synthesises the decimation controller, writes its gate netlist and runs the whole circuit at the typical corner, printing its figures |
| `make test` | runs the unit tests, then `signoff run` on each configuration in `signoff/` |

CI runs `.ci/run`, which installs the Python packages of `requirements.txt` (numpy and pytest, from PyPI) and calls `make test` with an empty home folder.

The project needs these tools on the path: ngspice, Yosys with `read_slang`, Python 3, and `signoff`, the project's sign-off command. The SKY130 kit must be installed under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## CPU time

Each bench was run alone with `signoff sim` at the corner given, on 2026-12-24, while the circuit was being finished, so a figure may be a few percent off for the final netlists. One ngspice run uses one thread.

| Bench | Corner | CPU time |
|---|---|---|
| `function` | tt | 10 min 2 s |
| `pads` | tt | 4 min 3 s |
| `power` | tt | 2 min 55 s |
| `sfdr` | ss_cold | 2 min 1 s |
| `offset` | tt, 30 samples in all | 1 min 48 s |
| `stress` | ff_hot | 1 min 41 s |
| `startup` | tt | 56 s |
| `loop` | tt | 18 s |
| `settle` | tt | 3 s |
| `noise` | tt | 2 s |

CI_TOTAL The plan's budget of 5 minutes a corner for the function, pads and stress benches is not met by the function bench.

## Contents

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: `bootstrap_switch`, `th_core`, `clock_gen`, `vcm_ref`, `test_sampler`, `pad_buffer`, `buffer_bias` and the top `track_hold` |
| `rtl/` | `decimator.sv`, the test-mode decimation controller |
| `scripts/` | Yosys script and the writer of the controller's gate netlist (`build/decimator.spice`, generated) |
| `tb/` | ngspice benches, one a figure |
| `analysis/` | spectrum code and the post scripts of the function, sfdr and stress benches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `doc/` | design review record and design failures |
