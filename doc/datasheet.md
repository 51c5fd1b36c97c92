# Track-and-hold datasheet

The IP is the differential track-and-hold at the input of a 100 MS/s ADC on SKY130. Each side samples the input onto a 1.5 pF cap_mim_m3_1 hold capacitor through an nfet_01v8 switch with a classic bootstrap circuit. Sampling is bottom-plate. An early nfet_01v8_lvt switch between the two top plates opens first and sets the sampling instant, and in hold a switch between the two bottom plates presents the held difference at the outputs with a gain g of about 0.70 (0.703 at tt in the function bench). A non-overlapping clock generator derives the track, early-hold and boost phases from the sample clock.

A test mode decimates the held samples by 64. A smaller capacitor pair samples the held value once every 64 hold phases, and two unity-gain two-stage Miller buffers drive it to a pad pair, so that a tester's slow digitizer can measure coherent THD. The buffers and their bias are off in normal mode, and the pads are then parked at `vpark`, a high-value divider of their own at the common mode, so that neither their 20 pF nor a tester pin on a pad moves the core's `vcm`.

The sampling core (`th_core`: both bootstrap switches, the hold capacitors, the early switch, the common-mode ties and the hold switch) is drawn in Magic and extracted. The clock generator, the common-mode reference, the test sampler, the pad buffers and their bias are schematics with estimated junction and wiring loads. The decimation controller is synthesised to sky130_fd_sc_hd cells, simulated at transistor level from the kit's extracted cells.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `inp`, `inn` | input | 1.0 Vpp differential at 0.9 V common mode |
| `outp`, `outn` | output | held output to the ADC, valid in the hold phase |
| `clk` | input | 100 MHz sample clock, high is track |
| `rst_n` | input | controller reset, active low, asynchronous assert; hold it low from power-up until `clk` runs |
| `test_en` | input | test mode, quasi-static |
| `iref` | input | 10 uA bias current sourced into the pin |
| `padp`, `padn` | output | test outputs, decimated by 64 |
| `tvalid` | output | high while the pads hold a settled decimated sample |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | 0 to 100 C |
| Sample rate | 100 MS/s, 5 ns track phase |
| Input source | 50 ohm per side |
| Output load | 0.5 pF per side (ADC) |
| Pad load | 20 pF per pad |
| Bias current | 10 uA into `iref` in test mode |
| Clock source | between vss and vdd, as the testbenches drive it (50 ohm, 50 ps edges) |

The device-voltage figures hold for a clock that stays within the supply. A driver that overshoots vdd by more than 60 mV at 1.89 V, as a kit clock buffer driving the pin alone does, takes the clock input devices past 1.95 V.

The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C, high passives), ss_hot (1.71 V, 100 C, high passives), ff_hot (1.89 V, 100 C, low passives) and ss_hot_rc_low (slow transistors with low passives, 1.71 V, 100 C). The last one is the project's own crossing, kept in CI because it gives the weakest boosted drive and the buffers' weakest loop. The other crossings are run outside CI (`doc/crossings.md`).

## Results

The corner table is written by `make results` from the reports of the sign-off run that it names. That run ended in `SIGNOFF PASS` for the core and `SIGNOFF OPEN` for the whole circuit, with every failing item on the pending list. The source column says which netlist set the figure:

- extracted core: `th_core` from its layout, the other blocks as schematics,
- schematic: the pad buffer and its bias alone, from their schematics,
- model: the real-number model.

Note that the sign-off tool labels every figure of the whole-circuit configuration "on the schematic", although every bench that holds the core simulates its extraction.

<!-- corner results: written by scripts/results_table.py -->
Figures from the clean-clone CI run of 2026-12-26 (commit c5e0084).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ss_hot_rc_low | Source | Status |
|---|---|---|---|---|---|---|---|---|
| SFDR near Nyquist, whole circuit (dBc) | at least 64 | 89.49 | 70.35 | 78.11 | 90.84 | 80.16 | extracted core | met |
| Track settling of a 1 V step (mV) | at most 1 | 0.0554 | 0.0097 | 0.0826 | 0.0547 | 0.106 | extracted core | met |
| Held offset, 3 sigma of 30 mismatch samples (mV) | at least -4 and at most 4 | 0.988 (3sigma of 30 samples) |  |  |  |  | extracted core | met |
| Function, normal and test mode, typical (mV) | at most 5 | 0.955 |  |  |  |  | extracted core | met |
| Function, every corner (mV) | at most 5 | 0.955 | 0.872 | 0.847 | 1.058 | 1.007 | extracted core | met |
| Power in normal mode (mW) | at most 1.2 | 0.654 |  |  |  |  | extracted core | met |
| Largest gate-source voltage, all devices (V) | at most 1.95 | 1.963 | 1.868 | 1.852 | 2.080 | 1.854 | kit cells | not judged, pending |
| Largest gate-drain voltage, all devices (V) | at most 1.95 | 1.963 | 1.863 | 1.852 | 2.080 | 1.850 | kit cells | not judged, pending |
| Largest drain-source voltage, all devices (V) | at most 1.95 | 2.229 | 2.155 | 2.097 | 2.248 | 2.100 | kit cells | not judged, pending |
| Largest junction forward bias, all devices (mV) | at most 0 | 438.6 | 448.8 | 394.7 | 373.6 | 397.7 | kit cells | not judged, pending |
| Cycles to a settled held value after power-up (cycles) | at most 4 | 2 | 3 | 2 | 1 | 3 | extracted core | met |
| Pad settling 500 ns after the test sample (mV) | at most 1 | 0.0625 | 0.0119 | 0.0413 | 0.0502 | 0.0518 | extracted core | met |
| Pad buffer phase margin (deg) | at least 60 | 75.04 | 79.58 | 78.19 | 69.86 | 71.86 | schematic | met |
| Pad buffer gain margin (dB) | at least 10 | 44.48 | 43.65 | 44.83 | 44.35 | 45.32 | schematic | met |
| Model: test-mode SFDR at the pads, 8192 samples decimated by 64 (dBc) | at least 60 | 69.77 | 64.82 | 66.21 | 91.57 | 66 | model | met |
| Model: agreement with the transistors' 128-point record (dB) | at most 2 | 6.400 | 0.46 | 5.620 | 0.27 | 3.720 | model against extracted core | unmet, pending, 6.400 |
| Model: SFDR of a 4096-point record (dBc) | at least 70 (stretch) | 90.01 |  |  |  |  | model | stretch, met |
| Sampled noise, input-referred, an estimate (uV) | at most 200 (stretch) | 138.4 | 127.3 | 155.9 | 167.7 | 170.0 | extracted core | stretch, met |
| Controller: logic bench failures | at most 0 | 0 |  |  |  |  | RTL and gate netlist in Icarus | met |
| Controller: logic bench checks | at least 128 | 1248 |  |  |  |  | RTL and gate netlist in Icarus | met |
| Controller: unknown outputs after reset | at most 0 | 0 |  |  |  |  | gate netlist in Icarus | met |
| Controller: setup slack (ns) | at least 0 | 2.814 |  |  |  |  | stock OpenROAD flow | met |
| Controller: hold slack (ns) | at least 0 | 0.184 |  |  |  |  | stock OpenROAD flow | met |
| Controller: routing violations | at most 0 | 0 |  |  |  |  | stock OpenROAD flow | met |
| Buffer offset step across the pad band, 30 samples (mV) | at most 0.26 | 0.0849 (tt sample 1), 0.0824 (tt sample 2), 0.0951 (tt sample 3), 0.0441 (tt sample 4), 0.0585 (tt sample 5), 0.0665 (tt sample 6), 0.128 (tt sample 7), 0.186 (tt sample 8), 0.178 (tt sample 9), 0.239 (tt sample 10), 0.156 (tt sample 11), 0.0746 (tt sample 12), 0.0986 (tt sample 13), 0.124 (tt sample 14), 0.0677 (tt sample 15), 0.0647 (tt sample 16), 0.0557 (tt sample 17), 0.107 (tt sample 18), 0.113 (tt sample 19), 0.145 (tt sample 20), 0.0223 (tt sample 21), 0.103 (tt sample 22), 0.107 (tt sample 23), 0.144 (tt sample 24), 0.114 (tt sample 25), 0.0696 (tt sample 26), 0.173 (tt sample 27), 0.0792 (tt sample 28), 0.0505 (tt sample 29), 0.139 (tt sample 30) |  |  |  |  | schematic | met |
| Own devices, gate-source (V) | at most 1.95 | 1.857 | 1.773 | 1.764 | 1.944 | 1.764 | extracted core | met |
| Own devices, gate-drain (V) | at most 1.95 | 1.857 | 1.773 | 1.764 | 1.943 | 1.764 | extracted core | met |
| Own devices, drain-source (V) | at most 1.95 | 1.857 | 1.827 | 1.785 | 1.943 | 1.764 | extracted core | met |
| Own devices, junction forward bias (mV) | at most 0 | 59.49 | 63.29 | 57.47 | 53.81 | 57.41 | extracted core | unmet, out of reach, 63.29 |
| Gate-to-`a` voltage at track start (V) | at most 1.9 | 1.738 | 1.697 | 1.643 | 1.727 | 1.643 | extracted core | met |
| Boost top plate under vdd at the end of hold (mV) | at most 50 | 0.019 | 4.858 | 1.610 | -0.117 | 49.18 | extracted core | met |
| Charger gate above vdd (mV) | at most 900 | 829.9 | 876.1 | 853.5 | 759.8 | 733.7 | extracted core | met |
| `trk_e` lead over `trk` at the core's inputs, shortest (ps) | at least 150 | 215 | 277.9 | 278.5 | 178.3 | 278 | extracted core | met |
| `trk_e` lead over `trk` at the core's inputs, longest (ps) | at most 300 | 217.2 | 281.4 | 281 | 180.7 | 280.3 | extracted core | met |
| Non-overlap from `trk` falling to `hold` rising (ps) | at least 150 | 334.9 | 440.7 | 418.1 | 273.5 | 416.4 | extracted core | met |
| Non-overlap from `hold` falling to `trk` rising (ps) | at least 150 | 353.5 | 467.1 | 453 | 288 | 452.1 | extracted core | met |
| Test-mode SFDR of the test plates, tone block, 128 decimated points (dBc) | at least 60 | 71.17 | 68.18 | 72.63 | 96.25 | 75.10 | extracted core | met |
| Pad buffer unity-gain bandwidth, lowest (MHz) | at least 3 | 4.013 | 3.312 | 3.111 | 4.171 | 3.834 | schematic | met |
| Pad buffer unity-gain bandwidth, highest (MHz) | at most 6 | 4.719 | 4.417 | 3.708 | 4.646 | 4.546 | schematic | met |
| Lowest pad while `tvalid` is high (V) | at least 0.7 | 0.761 | 0.709 | 0.706 | 0.819 | 0.729 | extracted core | met |
| Highest pad while `tvalid` is high (V) | at most 1.1 | 1.027 | 0.99 | 0.988 | 1.070 | 0.975 | extracted core | met |
| Test capacitor droop over 640 ns (mV) | at most 0.3 | 0.0472 | 0.187 | 0.227 | 0.142 | 0.212 | extracted core | met |
| Reference opening to sample T-switch opening (ps) | at least 100 | 273.6 | 360.7 | 381.4 | 226.4 | 381.4 | extracted core | met |
| Readout opening to sample T-switch closing (ps) | at least 100 | 183.8 | 248.9 | 206.2 | 137.5 | 206.1 | extracted core | met |
| Sample T-switch opening to readout closing (ps) | at least 100 | 219 | 309.7 | 270.5 | 156.7 | 271.2 | extracted core | met |
| Higher pad at test entry in the pads bench (V) | at most 0.1 | 0.0173 | 0.0279 | 0.037 | 0.0185 | 0.0184 | extracted core | met |
| `vpark` against `vcm` in steady state (mV) | at most 20 | 0.0047 | 0.0013 | 0.0011 | 0.0107 | 0.0012 | schematic | met |
| Park divider power (uW) | at most 20 | 14.68 | 11.97 | 11.37 | 17.93 | 15.15 | schematic | met |
| Start-up `x` common mode against `vcm` after two cycles (mV) | at most 20 | 4.503 | 9.458 | 6.110 | 4.593 | 16.02 | extracted core | met |
| SFDR near Nyquist, core alone (dBc) | at least 64 | 89.49 | 70.35 | 78.11 | 90.84 |  | extracted core | met |
<!-- end of corner results -->

The start-up row is taken with the controller reset, `rst_n` low through the supply ramp. An unreset controller can start with the test sampler selected, after which the held value at ss_cold takes far longer than 4 cycles to settle.

The offset, function-typical, power and buffer offset-step rows are taken at tt alone, as the specification bounds them. The core-alone row runs in the core's own configuration, which has the four locked corners.

The drawn core passes DRC with no violation and LVS with 52 devices and 10 ports matched. Its area is 21,427 um2, and the extraction adds 748 fF of wiring capacitance (same run).

### Unmet rows

The four stress rows over all devices miss on the controller's kit cells, whose internal stack nodes are pushed above vdd and forward-bias their junctions (2.08 V at ff_hot). Our own devices meet their rows at the CI corners, with 1.944 V at worst (ff_hot), and miss them at 1.89 V and 0 C with slow transistors, where the core's tie gate reaches 1.9510 V (1.9496 V with typical transistors, stress bench, one run each on commit c5e0084). That crossing is listed in `signoff/pending`. Our own junctions forward-bias by 53.8 to 63.3 mV, where a node held at a rail takes an input edge's overlap current. That row stands as out of reach with three records in `doc/records/own_junctions/`. The locked rows on all devices give their attempts in a form that signoff cannot read as records, so they stand in `signoff/pending` with a `tool:` reason.

The model misses one row. Its 128-point record agrees with the transistors within 0.46 dB at ss_cold and 0.27 dB at ff_hot, but reads 6.40 dB high at tt, 5.62 dB at ss_hot and 3.72 dB at ss_hot_rc_low. The model bench prints each harmonic of both records with the phase between them. The transistors' HD3 at tt comes from the top plates' common-mode ripple, which each track phase inherits from the hold before it and from vcm and which modulates the early switch, and from the bottom plates' own third harmonic. The model carries neither fully yet, and its HD3 lies 1.8 rad off in phase there. The row stands in `signoff/pending`, and the attempts are recorded in `doc/failures.md`.

### Test mode

The test-mode row is met on transistors and by the model. At ss_cold, the worst corner, the whole circuit's test-mode record reads 65.67 dBc (`make test-record`, `doc/test_record.md`, on commit cba5dc5), the plate block of the CI run 68.18 dBc and the model 64.82 dBc. The model lies under the transistors because it takes the pad buffers' worst mismatch draw of 30 samples, where the transistor records have none. The plate block runs at every corner in CI and reads 68.18 to 96.25 dBc. The test capacitors join the top plates as track ends, two gates after `tsamp`, so their sharing settles within the hold phase at ss_cold.

### Sampled noise

ngspice has no periodic noise analysis, and its devices are silent in transient. The sampled noise is therefore an estimate, not a measurement of the sampled output. The noise bench (`tb/noise.sp`) works it out at each corner as follows:

- the gain g is measured in a short transient with an input that alternates every cycle,
- the hold capacitance Ch is read from an ac run of one side's four capacitor units at the corner, and the top plate's load as Ch(1 - g)/g,
- kT/C of the hold capacitor and that load, referred to the input, is printed as `ktc_uv`, with the `.noise` integral of the track network beside it (`track_uv`) as its cross-check,
- the `.noise` integral of the hold switch's loop is printed as `hold_uv`,
- the estimate is the root sum of squares of `ktc_uv` and `hold_uv`.

For the small-signal analysis the DC solution would leave the boost capacitors nearly empty and the main switches off. Ideal bench sources inside the core therefore hold each boost capacitor at the charge that it carries in track, near 0.84 vdd. The estimate rests on that assumption: those sources also short the boost capacitors for small signals.

## Plots

The held spectrum at the worst sfdr corner, from the CI run above (ss_cold, 70.35 dBc). The grey markers are a linear network run through the same deck, which shows the numerical floor.

![Held spectrum at ss_cold](held_spectrum.png)

The track settling of a 1 V differential step at the five corners, from the CI run above.

![Track settling](track_settling.png)

The pads at tt in test mode, from the CI run above. The supply ramps in 20 ns, tester pins hold both pads at vss until 1 ns before test entry at 37 ns, as after a long power-down, and the plot runs through the first decimated sample and a full-scale step to the second. During the ramp the output stages conduct while their drive gates lag the supply, and the pins keep that to a 0.09 V bump. After entry the output sinks come on before the drive gate `d2` has left vdd, because the first stage moves `d2` only as fast as it can charge the Miller capacitor, so the pads stay near vss until about 150 ns. The buffers then slew both pads up, and both are above 0.70 V by 318 ns, long before `tvalid` is asserted at 612 ns. A tester reads nothing of this, because the first pad value it may read comes 500 ns after the sample.

![Pad settling at tt](pad_settling.png)

The test-mode spectrum at the pads at the worst corner, from the model's record of 8192 samples holding 3903 cycles, decimated by 64, in the CI run above (ss_cold, 64.82 dBc).

![Test-mode spectrum at the pads](test_spectrum.png)

`make datasheet-plots` draws all four from the last sign-off run (`scripts/plot_datasheet.py`). It fails and names the file when an input is missing.

The drawn core:

![th_core layout](th_core_layout.png)
