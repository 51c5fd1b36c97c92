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
Figures from the release runs of 2026-12-26 (`signoff run signoff/NAME.toml --release` on the clean clone of commit 3b04808 right after its CI run, whose figures they repeat exactly).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ss_hot_rc_low | Source | Status |
|---|---|---|---|---|---|---|---|---|
| SFDR near Nyquist, whole circuit (dBc) | at least 64 | 89.44 | 70.12 | 78.02 | 90.79 | 80.21 | extracted core | met |
| Track settling of a 1 V step (mV) | at most 1 | 0.0556 | 0.0095 | 0.0842 | 0.0523 | 0.113 | extracted core | met |
| Held offset, 3 sigma of 30 mismatch samples (mV) | at least -4 and at most 4 | 0.989 (3sigma of 30 samples) |  |  |  |  | extracted core | met |
| Function, normal and test mode, typical (mV) | at most 5 | 0.95 |  |  |  |  | extracted core | met |
| Function, every corner (mV) | at most 5 | 0.95 | 0.856 | 0.83 | 1.069 | 0.988 | extracted core | met |
| Power in normal mode (mW) | at most 1.2 | 0.654 |  |  |  |  | extracted core | met |
| Largest gate-source voltage, all devices (V) | at most 1.95 | 1.960 | 1.867 | 1.855 | 2.080 | 1.854 | kit cells | not judged, pending |
| Largest gate-drain voltage, all devices (V) | at most 1.95 | 1.960 | 1.861 | 1.852 | 2.080 | 1.850 | kit cells | not judged, pending |
| Largest drain-source voltage, all devices (V) | at most 1.95 | 2.228 | 2.155 | 2.097 | 2.249 | 2.100 | kit cells | not judged, pending |
| Largest junction forward bias, all devices (mV) | at most 0 | 437.9 | 448.5 | 394.7 | 375.6 | 397.9 | kit cells | not judged, pending |
| Cycles to a settled held value after power-up (cycles) | at most 4 | 2 | 3 | 2 | 1 | 3 | extracted core | met |
| Pad settling 500 ns after the test sample (mV) | at most 1 | 0.0547 | 0.0113 | 0.0495 | 0.0521 | 0.0532 | extracted core | met |
| Pad buffer phase margin (deg) | at least 60 | 75.04 | 79.58 | 78.19 | 69.86 | 71.86 | schematic | met |
| Pad buffer gain margin (dB) | at least 10 | 44.48 | 43.65 | 44.83 | 44.35 | 45.32 | schematic | met |
| Model: test-mode SFDR at the pads, 8192 samples decimated by 64 (dBc) | at least 60 | 71.85 | 61.68 | 69.96 | 90.11 | 78.36 | model | met |
| Model: agreement with the transistors' 128-point record (dB) | at most 2 | 6.090 | 0.87 | 2.780 | 0.25 | 3.720 | model against extracted core | unmet, pending, 6.090 |
| Model: SFDR of a 4096-point record (dBc) | at least 70 (stretch) | 86.60 |  |  |  |  | model | stretch, met |
| Sampled noise, input-referred, an estimate (uV) | at most 200 (stretch) | 138.2 | 127.3 | 155.9 | 167.7 | 170.0 | extracted core | stretch, met |
| Controller: logic bench failures | at most 0 | 0 |  |  |  |  | RTL and gate netlist in Icarus | met |
| Controller: logic bench checks | at least 128 | 1248 |  |  |  |  | RTL and gate netlist in Icarus | met |
| Controller: unknown outputs after reset | at most 0 | 0 |  |  |  |  | gate netlist in Icarus | met |
| Controller: setup slack (ns) | at least 0 | 2.814 |  |  |  |  | stock OpenROAD flow | met |
| Controller: hold slack (ns) | at least 0 | 0.184 |  |  |  |  | stock OpenROAD flow | met |
| Controller: routing violations | at most 0 | 0 |  |  |  |  | stock OpenROAD flow | met |
| Buffer offset step across the pad band, 30 samples (mV) | at most 0.26 | 0.0849 (tt sample 1), 0.0824 (tt sample 2), 0.0951 (tt sample 3), 0.0441 (tt sample 4), 0.0585 (tt sample 5), 0.0665 (tt sample 6), 0.128 (tt sample 7), 0.186 (tt sample 8), 0.178 (tt sample 9), 0.239 (tt sample 10), 0.156 (tt sample 11), 0.0746 (tt sample 12), 0.0986 (tt sample 13), 0.124 (tt sample 14), 0.0677 (tt sample 15), 0.0647 (tt sample 16), 0.0557 (tt sample 17), 0.107 (tt sample 18), 0.113 (tt sample 19), 0.145 (tt sample 20), 0.0223 (tt sample 21), 0.103 (tt sample 22), 0.107 (tt sample 23), 0.144 (tt sample 24), 0.114 (tt sample 25), 0.0696 (tt sample 26), 0.173 (tt sample 27), 0.0792 (tt sample 28), 0.0505 (tt sample 29), 0.139 (tt sample 30) |  |  |  |  | schematic | met |
| Own devices, gate-source (V) | at most 1.95 | 1.857 | 1.773 | 1.764 | 1.943 | 1.764 | extracted core | met |
| Own devices, gate-drain (V) | at most 1.95 | 1.857 | 1.773 | 1.764 | 1.943 | 1.764 | extracted core | met |
| Own devices, drain-source (V) | at most 1.95 | 1.857 | 1.823 | 1.784 | 1.943 | 1.764 | extracted core | met |
| Own devices, junction forward bias (mV) | at most 0 | 58.35 | 63.06 | 57.30 | 53.88 | 57.46 | extracted core | unmet, out of reach, 63.06 |
| Gate-to-`a` voltage at track start (V) | at most 1.9 | 1.739 | 1.696 | 1.647 | 1.728 | 1.647 | extracted core | met |
| Boost top plate under vdd at the end of hold (mV) | at most 50 | 0.012 | 4.826 | 1.566 | -0.118 | 48.95 | extracted core | met |
| Charger gate above vdd (mV) | at most 900 | 830.5 | 876.5 | 853.2 | 759.5 | 733.5 | extracted core | met |
| `trk_e` lead over `trk` at the core's inputs, shortest (ps) | at least 150 | 215 | 278.1 | 278.5 | 178.1 | 278.1 | extracted core | met |
| `trk_e` lead over `trk` at the core's inputs, longest (ps) | at most 300 | 217.2 | 281.3 | 281.1 | 180.6 | 280.4 | extracted core | met |
| Non-overlap from `trk` falling to `hold` rising (ps) | at least 150 | 350 | 461.5 | 436 | 284.9 | 434.4 | extracted core | met |
| Non-overlap from `hold` falling to `trk` rising (ps) | at least 150 | 353.3 | 466.9 | 451.9 | 287.7 | 450.9 | extracted core | met |
| Pad buffer unity-gain bandwidth, lowest (MHz) | at least 3 | 4.013 | 3.312 | 3.111 | 4.171 | 3.834 | schematic | met |
| Pad buffer unity-gain bandwidth, highest (MHz) | at most 6 | 4.719 | 4.417 | 3.708 | 4.646 | 4.546 | schematic | met |
| Lowest pad while `tvalid` is high (V) | at least 0.7 | 0.769 | 0.715 | 0.715 | 0.828 | 0.738 | extracted core | met |
| Highest pad while `tvalid` is high (V) | at most 1.1 | 1.031 | 0.986 | 0.991 | 1.075 | 0.979 | extracted core | met |
| Test capacitor droop over 640 ns (mV) | at most 0.3 | 0.0419 | 0.201 | 0.188 | 0.157 | 0.194 | extracted core | met |
| Reference opening to sample T-switch opening (ps) | at least 100 | 306.4 | 396 | 425.2 | 259.2 | 425.3 | extracted core | met |
| Readout opening to sample T-switch closing (ps) | at least 100 | 344.3 | 467.1 | 413.3 | 266.4 | 413.2 | extracted core | met |
| Sample T-switch opening to readout closing (ps) | at least 100 | 217.4 | 309 | 269.1 | 154 | 269.8 | extracted core | met |
| Higher pad at test entry in the pads bench (V) | at most 0.1 | 0.0173 | 0.0279 | 0.037 | 0.0185 | 0.0184 | extracted core | met |
| `vpark` against `vcm` in steady state (mV) | at most 20 | 0.0086 | 0.0012 | 0.0015 | 0.0095 | 0.0013 | schematic | met |
| Park divider power (uW) | at most 20 | 14.68 | 11.97 | 11.37 | 17.93 | 15.15 | schematic | met |
| Start-up `x` common mode against `vcm` after two cycles (mV) | at most 20 | 4.519 | 9.567 | 6.154 | 4.601 | 15.86 | extracted core | met |
| SFDR near Nyquist, core alone (dBc) | at least 64 | 89.44 | 70.12 | 78.02 | 90.79 |  | extracted core | met |
<!-- end of corner results -->

The start-up row is taken with the controller reset, `rst_n` low through the supply ramp. An unreset controller can start with the test sampler selected, after which the held value at ss_cold takes far longer than 4 cycles to settle.

The offset, function-typical, power and buffer offset-step rows are taken at tt alone, as the specification bounds them. The core-alone row runs in the core's own configuration, which has the four locked corners.

The drawn core passes DRC with no violation and LVS with 52 devices and 10 ports matched. Its area is 21,427 um2, and the extraction adds 748 fF of wiring capacitance (same run).

### Unmet rows

The four stress rows over all devices miss on the controller's kit cells, whose internal stack nodes are pushed above vdd and forward-bias their junctions (2.08 V at ff_hot). Our own devices meet their rows at the CI corners, with 1.9432 V at worst (ff_hot), and miss them at 1.89 V and 0 C with slow transistors, where the core's tie gate reaches 1.9515 V (1.9495 V with typical transistors). That crossing is listed in `signoff/pending`. Our own junctions forward-bias by 53.9 to 63.1 mV, where a node held at a rail takes an input edge's overlap current. That row stands as out of reach with three records in `doc/records/own_junctions/`. The locked rows on all devices give their attempts in a form that signoff cannot read as records, so they stand in `signoff/pending` with a `tool:` reason.

The model misses one row. Its 128-point record agrees with the transistors within 0.87 dB at ss_cold and 0.25 dB at ff_hot, but reads 6.09 dB high at tt, 2.78 dB at ss_hot and 3.72 dB at ss_hot_rc_low. The model bench prints each harmonic of both records with the phase between them. The transistors' HD3 at tt comes from the top plates' common-mode ripple, which each track phase inherits from the hold before it and from vcm and which modulates the early switch, and from the bottom plates' own third harmonic. The model carries neither fully yet, and its HD3 lies about 2 rad off in phase there. The row stands in `signoff/pending`, and the attempts are recorded in `doc/failures.md`. The test-mode row is met at every corner, with 61.68 dBc at worst (ss_cold). It lost 8 dB at ss_cold when the clock generator was slowed to keep our own devices under 1.95 V (`doc/failures.md`).

### Sampled noise

ngspice has no periodic noise analysis, and its devices are silent in transient. The sampled noise is therefore an estimate, not a measurement of the sampled output. The noise bench (`tb/noise.sp`) works it out at each corner as follows:

- the gain g is measured in a short transient with an input that alternates every cycle,
- the hold capacitance Ch is read from an ac run of one side's four capacitor units at the corner, and the top plate's load as Ch(1 - g)/g,
- kT/C of the hold capacitor and that load, referred to the input, is printed as `ktc_uv`, with the `.noise` integral of the track network beside it (`track_uv`) as its cross-check,
- the `.noise` integral of the hold switch's loop is printed as `hold_uv`,
- the estimate is the root sum of squares of `ktc_uv` and `hold_uv`.

For the small-signal analysis the DC solution would leave the boost capacitors nearly empty and the main switches off. Ideal bench sources inside the core therefore hold each boost capacitor at the charge that it carries in track, near 0.84 vdd. The estimate rests on that assumption: those sources also short the boost capacitors for small signals.

## Plots

The held spectrum at the worst sfdr corner, from the release run above (ss_cold, 70.1 dBc). The grey markers are a linear network run through the same deck, which shows the numerical floor.

![Held spectrum at ss_cold](held_spectrum.png)

The track settling of a 1 V differential step at the five corners, from the release run above.

![Track settling](track_settling.png)

The pads at tt in test mode, from the release run above. The supply ramps in 20 ns, tester pins hold both pads at vss until 1 ns before test entry at 37 ns, as after a long power-down, and the plot runs through the first decimated sample and a full-scale step to the second. During the ramp the output stages conduct while their drive gates lag the supply, and the pins keep that to a 0.09 V bump. After entry the output sinks come on before the drive gate `d2` has left vdd, because the first stage moves `d2` only as fast as it can charge the Miller capacitor, so the pads stay near vss until about 120 ns. The buffers then slew both pads up, and both are above 0.70 V by 316 ns, long before `tvalid` is asserted at 612 ns. A tester reads nothing of this, because the first pad value it may read comes 500 ns after the sample.

![Pad settling at tt](pad_settling.png)

The test-mode spectrum at the pads at the worst corner, from the model's record of 8192 samples holding 3903 cycles, decimated by 64, in the release run above (ss_cold, 61.7 dBc).

![Test-mode spectrum at the pads](test_spectrum.png)

`make datasheet-plots` draws all four from the last sign-off run (`scripts/plot_datasheet.py`). It fails and names the file when an input is missing.

The drawn core:

![th_core layout](th_core_layout.png)
