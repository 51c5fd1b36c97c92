# SKY130 bootstrapped track-and-hold

This IP is the differential track-and-hold at the input of a 100 MS/s ADC on SKY130. Each side samples a 1.0 Vpp differential input, at 0.9 V common mode, onto a 1.5 pF MIM hold capacitor through a bootstrapped nfet_01v8 switch, with bottom-plate sampling set by an early switch. A test mode decimates the held samples by 64 and drives them through two unity-gain buffers to a pad pair, so that a slow tester can measure the spectrum.

The sampling core `th_core` (both bootstrap switches, the hold capacitors, the early switch, the ties and the hold switch) is drawn in Magic by `layout/th_core.tcl` and extracted (capacitance only). Every bench that holds the core simulates that extraction. The other blocks are schematics with estimated junction and wiring loads, and the controller's kit cells are simulated from the kit's own layout.

```
            clk                                     iref   test_en  rst_n
             |                                        |       |       |
      +------v------+    trk_e, trk, hold      +------v-------v-------v------+
      | clock_gen   |------------------------->| decimator (sky130_fd_sc_hd) |
      | (NOR pair)  |<-- tclr, tsel -----------|  tclr, tsel, tvalid         |---> tvalid
      +------+------+                          +---------------+-------------+
             | trk_e trk hold        tclear tsamp clk           | test_on
             v                            |                    v
 inp --+---------------------+            v             buffer_bias
       | th_core (drawn)     |--- outn --+---------------+   |
       | bootstrap switches, |           | test_sampler  |--testp--> pad_buffer --> padp
 inn --+ hold capacitors,    |--- outp --+ (both sides)  |--testn--> pad_buffer --> padn
       | early, tie, hold    |           +---------------+
       +---------------------+<-- vcm -- vcm_ref
```

## Results

The tables below are written by `make results RUN=...` (`scripts/results_table.py` and `scripts/run_times.py`) from the reports and run folders of one sign-off run, which they name. "Extracted core" means the core comes from its layout and the other blocks are schematics. Note that signoff's own table of a models run says "on the schematic" for every row, although the core in those runs is the extraction (the run folders' `cells.spice` holds it as extracted by Magic). The worst figure is given with its corner.

Corners: tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C), ss_hot (1.71 V, 100 C) and ff_hot (1.89 V, 100 C), as locked, and ss_hot_rc_low (slow transistors with low resistors and capacitors, 1.71 V, 100 C).

<!-- results: written by scripts/results_table.py -->
Figures from the clean-clone CI run of 2026-12-26 (commit c5e0084).

| Row | Limit | Worst (where) | Typical | Source | Status |
|---|---|---|---|---|---|
| SFDR near Nyquist, whole circuit (dBc) | at least 64 | 70.35 (ss_cold) | 89.49 | extracted core | met |
| Track settling of a 1 V step (mV) | at most 1 | 0.106 (ss_hot_rc_low) | 0.0554 | extracted core | met |
| Held offset, 3 sigma of 30 mismatch samples (mV) | at least -4 and at most 4 | 0.988 (tt, 3sigma of 30 samples) | 0.988 | extracted core | met |
| Function, normal and test mode, typical (mV) | at most 5 | 0.955 (tt) | 0.955 | extracted core | met |
| Function, every corner (mV) | at most 5 | 1.058 (ff_hot) | 0.955 | extracted core | met |
| Power in normal mode (mW) | at most 1.2 | 0.654 (tt) | 0.654 | extracted core | met |
| Largest gate-source voltage, all devices (V) | at most 1.95 | 2.080 (ff_hot) | 1.963 | kit cells | not judged, pending |
| Largest gate-drain voltage, all devices (V) | at most 1.95 | 2.080 (ff_hot) | 1.963 | kit cells | not judged, pending |
| Largest drain-source voltage, all devices (V) | at most 1.95 | 2.248 (ff_hot) | 2.229 | kit cells | not judged, pending |
| Largest junction forward bias, all devices (mV) | at most 0 | 448.8 (ss_cold) | 438.6 | kit cells | not judged, pending |
| Cycles to a settled held value after power-up (cycles) | at most 4 | 3 (ss_cold) | 2 | extracted core | met |
| Pad settling 500 ns after the test sample (mV) | at most 1 | 0.0625 (tt) | 0.0625 | extracted core | met |
| Pad buffer phase margin (deg) | at least 60 | 69.86 (ff_hot) | 75.04 | schematic | met |
| Pad buffer gain margin (dB) | at least 10 | 43.65 (ss_cold) | 44.48 | schematic | met |
| Model: test-mode SFDR at the pads, 8192 samples decimated by 64 (dBc) | at least 60 | 64.82 (ss_cold) | 69.77 | model | met |
| Model: agreement with the transistors' 128-point record (dB) | at most 2 | 6.400 (tt) | 6.400 | model against extracted core | unmet, pending, 6.400 |
| Model: SFDR of a 4096-point record (dBc) | at least 70 (stretch) | 90.01 (tt) | 90.01 | model | stretch, met |
| Sampled noise, input-referred, an estimate (uV) | at most 200 (stretch) | 170.0 (ss_hot_rc_low) | 138.4 | extracted core | stretch, met |
| Controller: logic bench failures | at most 0 | 0 (tt) | 0 | RTL and gate netlist in Icarus | met |
| Controller: logic bench checks | at least 128 | 1248 (tt) | 1248 | RTL and gate netlist in Icarus | met |
| Controller: unknown outputs after reset | at most 0 | 0 (tt) | 0 | gate netlist in Icarus | met |
| Controller: setup slack (ns) | at least 0 | 2.814 (tt) | 2.814 | stock OpenROAD flow | met |
| Controller: hold slack (ns) | at least 0 | 0.184 (tt) | 0.184 | stock OpenROAD flow | met |
| Controller: routing violations | at most 0 | 0 (tt) | 0 | stock OpenROAD flow | met |
| Buffer offset step across the pad band, 30 samples (mV) | at most 0.26 | 0.239 (tt sample 10) |  | schematic | met |
| Own devices, gate-source (V) | at most 1.95 | 1.944 (ff_hot) | 1.857 | extracted core | met |
| Own devices, gate-drain (V) | at most 1.95 | 1.943 (ff_hot) | 1.857 | extracted core | met |
| Own devices, drain-source (V) | at most 1.95 | 1.943 (ff_hot) | 1.857 | extracted core | met |
| Own devices, junction forward bias (mV) | at most 0 | 63.29 (ss_cold) | 59.49 | extracted core | unmet, out of reach, 63.29 |
| Gate-to-`a` voltage at track start (V) | at most 1.9 | 1.738 (tt) | 1.738 | extracted core | met |
| Boost top plate under vdd at the end of hold (mV) | at most 50 | 49.18 (ss_hot_rc_low) | 0.019 | extracted core | met |
| Charger gate above vdd (mV) | at most 900 | 876.1 (ss_cold) | 829.9 | extracted core | met |
| `trk_e` lead over `trk` at the core's inputs, shortest (ps) | at least 150 | 178.3 (ff_hot) | 215 | extracted core | met |
| `trk_e` lead over `trk` at the core's inputs, longest (ps) | at most 300 | 281.4 (ss_cold) | 217.2 | extracted core | met |
| Non-overlap from `trk` falling to `hold` rising (ps) | at least 150 | 273.5 (ff_hot) | 334.9 | extracted core | met |
| Non-overlap from `hold` falling to `trk` rising (ps) | at least 150 | 288 (ff_hot) | 353.5 | extracted core | met |
| Test-mode SFDR of the test plates, tone block, 128 decimated points (dBc) | at least 60 | 68.18 (ss_cold) | 71.17 | extracted core | met |
| Pad buffer unity-gain bandwidth, lowest (MHz) | at least 3 | 3.111 (ss_hot) | 4.013 | schematic | met |
| Pad buffer unity-gain bandwidth, highest (MHz) | at most 6 | 4.719 (tt) | 4.719 | schematic | met |
| Lowest pad while `tvalid` is high (V) | at least 0.7 | 0.706 (ss_hot) | 0.761 | extracted core | met |
| Highest pad while `tvalid` is high (V) | at most 1.1 | 1.070 (ff_hot) | 1.027 | extracted core | met |
| Test capacitor droop over 640 ns (mV) | at most 0.3 | 0.227 (ss_hot) | 0.0472 | extracted core | met |
| Reference opening to sample T-switch opening (ps) | at least 100 | 226.4 (ff_hot) | 273.6 | extracted core | met |
| Readout opening to sample T-switch closing (ps) | at least 100 | 137.5 (ff_hot) | 183.8 | extracted core | met |
| Sample T-switch opening to readout closing (ps) | at least 100 | 156.7 (ff_hot) | 219 | extracted core | met |
| Higher pad at test entry in the pads bench (V) | at most 0.1 | 0.037 (ss_hot) | 0.0173 | extracted core | met |
| `vpark` against `vcm` in steady state (mV) | at most 20 | 0.0107 (ff_hot) | 0.0047 | schematic | met |
| Park divider power (uW) | at most 20 | 17.93 (ff_hot) | 14.68 | schematic | met |
| Start-up `x` common mode against `vcm` after two cycles (mV) | at most 20 | 16.02 (ss_hot_rc_low) | 4.503 | extracted core | met |
| SFDR near Nyquist, core alone (dBc) | at least 64 | 70.35 (ss_cold) | 89.49 | extracted core | met |
<!-- end of results -->

The rows that are not met, and the parts that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints. The track-and-hold run ends in `SIGNOFF OPEN` while that list holds a failing item, and the core's own run ends in `SIGNOFF PASS`. Two things keep `signoff run signoff/track_hold.toml --release` from passing:

- The locked stress and junction rows on all devices miss on the controller's kit cells, and their three attempts are given in the lock as sentences where signoff reads each entry as the path of a record file, so those items cannot be judged as out of reach (a `tool:` row in `signoff/pending`).
- The model's agreement with the transistors' record misses at tt, ss_hot and ss_hot_rc_low (`doc/failures.md`, "Model agreement at tt and ff_hot").

`own_junctions` misses too, and stands as out of reach with its three records in `doc/records/own_junctions/`. The whole run's CPU time and one crossing are listed in `signoff/pending` under keys of the project's own.

The crossings (fast cold, fast hot at 1.71 V, slow at 1.89 V at both ends, fast with high passives, typical at 0 and 100 C, typical at 1.89 V and 0 C) run outside CI with `make crossings`, which writes `doc/crossings.md`. Its last whole run is of 2026-12-25. On the circuit with the test sampler's new sample timing (commit c5e0084), the stress bench was run once at three of the 1.89 V crossings, and the pads bench at ff_cold_high_vdd, ff_hot_low_vdd and ss_cold_high_vdd, where every pad row was met. Our own devices read 1.9477 V at ff_cold_high_vdd, 1.9496 V at tt_cold_high_vdd and 1.9510 V at ss_cold_high_vdd, each on the core's tie gate. They therefore miss their rows at 1.89 V and 0 C with slow transistors and come within 0.4 mV of them with typical ones, which is listed in `signoff/pending`. ss_hot_high_vdd (1.9445 V) and ff_hot_rc_high (1.9432 V) were last run on the circuit before the test sampler's reference latch.

## Planted faults

Each fault is a patch under `tests/faults/` that the sign-off run applies to a copy of the project, and each must turn a passing row into a failing one. The figures are from the clean-clone CI run of 2026-12-26 at commit c5e0084, where all four were caught.

| Fault | Slip | Caught by | Figure in the faulted copy |
|---|---|---|---|
| `miller_cap_tenth` | the pad buffer's Miller capacitor drawn 3.6 um wide instead of 36 um | `buffer_phase_margin` | 14.9 deg at ff_hot |
| `vcm_divider_short` | the common-mode divider's resistors drawn 1.06 um long instead of 10.6 um | `power` | 1.940 mW at tt |
| `vcm_label_on_trk_e` | the core's `vcm` label placed on the `trk_e` line | LVS of `th_core` | `trk_e` and `vcm` shorted |
| `logic_tvalid_early` | `tvalid` raised 51 cycles after the selected cycle instead of 52 | `logic_bench` | 68 failures |

The Miller capacitor fault also moves the model. In `signoff sim signoff/track_hold.toml model --corner tt` on a clean copy and on a patched copy (2026-12-25), the model's fitted buffer time constant went from 20.0 to 78.2 ns and its test-mode SFDR from 71.20 to 71.28 dBc. The model command now prints that time constant as `model.buffer_tau_ns`.

## Use

Two commands set up and check the project on a fresh machine with the tools below.

| Command | Does |
|---|---|
| `make` | synthesises the controller, draws the core and runs the function bench on the whole circuit at tt (about 5 minutes on one core), then prints its figures and rows as a table; it exits 0 when every row was measured |
| `make test` | draws the core, runs the unit tests, then `signoff run` on each configuration in `signoff/`, all at once, printing each report when its run ends |
| `make datasheet-plots` | draws the datasheet's plots in `doc/` from the last sign-off run |
| `make results RUN="..."` | rewrites the results and run-time tables here and the corner table of the datasheet from the last sign-off run, named by RUN |
| `make test-record` | the test-mode record on the whole circuit at ss_cold, outside CI (eight runs of about 30 CPU minutes), which writes `doc/test_record.md` |
| `make logic`, `make flow` | the controller's Icarus benches, and the stock OpenROAD flow on it |

CI runs `.ci/run`, which installs the Python packages of `requirements.txt` (matplotlib, numpy and pytest, from PyPI) and calls `make test` with an empty home folder.

The project needs these tools on the path: ngspice, Yosys with `read_slang`, Magic, Netgen, Icarus Verilog, OpenROAD with the stock flow scripts under `FLOW_HOME`, Python 3, and `signoff`, the project's sign-off command. `.ci/run` installs Make, ngspice, Yosys, Magic, Netgen and Icarus Verilog from Debian's packages where they are missing. The SKY130 kit must be installed under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## Run time

The table gives each bench's simulator runs, timed from each run's deck to the end of its log and summed per bench (`scripts/run_times.py`, which `make results` runs). Each run is one thread. The model command runs its blocks and its transistor record as separate simulator runs, and each is counted. Synthesis, the layout, the flow, the logic bench, the planted faults and the unit tests are not in the table.

<!-- run times: written by scripts/run_times.py -->
Figures from the clean-clone CI run of 2026-12-26 (commit c5e0084).

| Bench | Simulator runs | Longest run (min) | All runs (min) | CPU, estimated (min) |
|---|---|---|---|---|
| `model` | 190 | 6.6 | 82.0 | 61.0 |
| `pads` | 5 | 12.5 | 57.0 | 42.4 |
| `function` | 5 | 6.9 | 29.6 | 22.0 |
| `sfdr` | 5 | 6.3 | 28.9 | 21.5 |
| `core (th_core)` | 4 | 6.9 | 25.4 | 18.9 |
| `stress` | 5 | 3.4 | 14.9 | 11.1 |
| `startup` | 5 | 2.3 | 10.7 | 8.0 |
| `offset` | 30 | 0.3 | 6.7 | 5.0 |
| `buffer_offset` | 30 | 0.2 | 3.4 | 2.5 |
| `power` | 1 | 1.3 | 1.3 | 1.0 |
| `boost` | 5 | 0.3 | 1.3 | 0.9 |
| `settle` | 5 | 0.2 | 0.9 | 0.7 |
| `loop` | 5 | 0.2 | 0.9 | 0.7 |
| `noise` | 5 | 0.1 | 0.3 | 0.2 |
| all simulator runs | 300 | | 263.4 | 195.9 |
<!-- end of run times -->

That run (`CI=true bash .ci/run` on a clean clone with an empty home folder, both configurations at once, with the model, the logic bench, the flow and the four faults) took 26.9 minutes of wall time and 195.9 CPU minutes on 8 cores, as GNU time measured it (194.3 minutes of user time and 1.6 of system time). A second clean-clone CI run at commit 2005bac, after changes to documents, tests and the record bench's run checks only, printed the same figures in 26.9 minutes and 199.5 CPU minutes. Both are within the 30 minute budget but over the 160 CPU minute one, which is listed in `signoff/pending` (`ci_budget`). The runs' durations add up to 263.4 minutes, more than the CPU time, because at times more runs than cores were active, so each bench's CPU time is roughly 0.74 of its duration in the table: about 61 minutes for the model command, 42 for the pads bench, 22 for the function bench, 21 for the sfdr bench and 19 for the core's record. The model command's plate block, which runs the core, the generator and the test sampler with the test record's tone, took 3.2 to 5.8 minutes a corner. Three 128-point transistor records run at each corner (the sfdr bench, the core's own run and the model command, since benches share no results). The record keeps reltol 1e-5 and a 20 ps step, and the pads bench reltol 1e-4, because looser settings moved their figures (`doc/failures.md`).

## Contents

| Folder | Contents |
|---|---|
| `layout/` | `th_core.tcl`, the Magic script that draws the sampling core |
| `crossings/` | the configuration of the crossings run, outside CI |
| `records/` | the configuration of the test-mode record on the whole circuit, outside CI |
| `spice/` | one subcircuit a block: `bootstrap_switch`, `th_core`, `clock_gen`, `vcm_ref`, `test_sampler`, `pad_buffer`, `buffer_bias` and the top `track_hold` |
| `rtl/` | `decimator.sv`, the test-mode decimation controller |
| `scripts/` | Yosys script and the writer of the controller's gate netlist (`build/decimator.spice`, generated), the crossings run, the run summary of `make`, the datasheet plots, the writers of the results and run-time tables and the writer of `doc/test_record.md` |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the controller, and its run script |
| `tb/` | ngspice benches, one a figure, and the controller's Icarus benches in `tb/logic/` |
| `analysis/` | spectrum code, the harmonic fit of a tone read at scattered phases, the test-mode record's runner and the post scripts of the function, sfdr and stress benches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review record, design failures, crossings, the test-mode record on transistors, plots, and in `doc/records/` the records of rows that stand as out of reach |
