# Design failures

Each note gives what was seen in simulation, its cause and the fix now in the circuit.

## Bootstrap switch

- **Bottom plate pulled below vss at track start.** The boost capacitor's bottom plate floated while the gate charged from the top plate, and was pulled below vss. Cause: the bottom plate was tied to the input only through the device whose gate it was still raising. Fix: `Xbottom_early`, gated by `trk`, ties the bottom plate to the input as soon as track begins.
- **Gate above the top plate at hold start.** The boosted gate discharged more slowly than the bottom plate fell, so it rose above the top plate that holds the pfet's well, and that junction conducted. Fix: `Xbottom_down` is a small device, so the bottom plate falls after the gate.
- **Dummies late by the non-overlap gap.** Dummies driven from `trk` took back the channel charge only after the non-overlap gap, and the released nodes dipped below vss. Fix: the dummies are driven from a local inverter of `hold`.

- **Pfet between gate and top plate at 2.30 V.** At hold start the gate discharged to vss while the bottom plate still fell, so `Xtop_gate` saw 2.22 V (tt) to 2.30 V (ff_hot) drain-source. Three attempts, each read from the stress bench on the schematic:
  1. An lvt charger and a gate precharge from vdd at track start cut `Xtop_gate` to 1.89 V, but when hold fell the charger gate's fall pulled both boost plates down together, and the bottom plate dipped 116 mV below vss. The `hold_b` inverter that drove the dummies overshot its own junctions by about 100 mV.
  2. The gate discharged into the bottom plate, with a bottom-plate tie driven from a slow long-channel inverter. Stress improved, but the tie leaked in track while its inverter sat near threshold, the gate fell slowly at hold start, and sfdr at ss_cold fell to 62 to 71 dBc.
  3. Kept: a fast skewed inverter from the discharge node drives the tie, and the hold-side discharge device is 1 um (4 um gave 1.99 V on `Xprotect` at tt). sfdr at ss_cold returned to 78.8 dBc and `Xtop_gate` reads 1.889 V at ff_hot. Some pairs still reach 1.94 to 1.95 V at ff_hot through the overshoot of `pgate` and `hold`, and junctions forward-bias by up to 75 mV (the `Xpgate_up` drain at track start, `Xtop_gate` during the supply ramp).
  Dead ends: tying the bottom plate through a pgate-gated device ran away at track start (pgate 2.5 V), a local trk inverter driving a tie dipped the bottom plate 0.35 V with the gate's charging current, and driving `pgate_down` from `trk_e` gained 7 mV because `trk_e` leads `trk` by only 15 ps at ff_hot. The dummies driven by opposite phases were removed, because every released node is now held through the gap or released while another device drives it, and the dummies' own inverter overshot.
- **Boost capacitor short of vdd at ss_cold.** The regular-threshold charger, its source near vdd, had too little drive through the body effect, and the top plate reached vdd less 165 mV in hold. Fix: an lvt charger of 12 um, with the pump capacitor grown to drive its gate. The boost bench reads vdd less 21.8 mV at ss_cold, with the charger gate 0.84 V above vdd.

- **Charger gate pump did not start on the drawn core.** The first drawing put 7.6 and 5.3 fF of wiring on pump nodes of 6.5 and 8 fF, and the pump nodes start at 0 V, so the pair never lifted the charger gate and the core record read 16.6 dBc at tt and 5.3 dBc at ss_cold. The drawing was repacked so the pump and sequencing nets take the lowest, shortest tracks, and the pump capacitor was swept on the extraction at ss_cold (2.2 um left the top plate 395 mV under vdd, 2.75 um 12 mV, 3.2 um took the charger gate 0.95 V over vdd). With the pump_b capacitor still at 2 um, the pair did not start at ss_hot with low capacitors, the top plate stayed near 1 V, and the settle bench read 509 mV there. Fix: pump_b capacitor 2.75 um and pump capacitor 2.9 um. On the extraction the boost bench then read the top plate 4.6 mV under vdd at ss_cold with the charger gate 0.88 V over vdd, and 48.6 mV under at ss_hot_rc_low.
- **trk pulled below vss by hold on the drawn core.** trk and hold ran side by side with 30 fF between them, so hold's falling edge pulled trk to -0.10 V and the core's worst pair read 2.007 V. Fix: a vdd line runs between them, which leaves 0.4 fF.

## Sampling core and common mode

- **Early and hold switches nearly off at ss_cold.** Both switches work at the common mode, about 0.9 V, with the gate at vdd. At ss_cold a regular nfet there reads about 1 kohm (early switch, w=24) and 26 kohm (hold switch, w=4), against budgets of 250 ohm and 1.5 kohm, and the held record at ss_cold read 27 dBc. Fix: the early switch, the ties and the hold switch are nfet_01v8_lvt, and the hold switch is 10 um wide (about 240 ohm and 1.2 kohm at ss_cold). The sfdr bench at ss_cold then read 50.1 dBc, and 59.7 dBc with the stiffer `vcm` below, still short of the row.
- **Common mode pulled down at start and at the first clear.** With a 20 kohm source, `vcm` fell to 0.62 V when the ties first charged the top plates and when the first test-mode clear took the test capacitors' charge, and needed about 200 ns to recover. The first decimated sample after entry then reached the pads at 0.45 and 0.77 V, partly below the buffers' input range. Fix: a 5 kohm divider, 0.32 mW at tt.

- **Early switch sets HD3 at ss_cold.** With 26 um the early switch read 244 ohm at ss_cold with `x` at 0.86 V, and the sfdr record read 59.7 dBc. Doubling the main switch, tying its body to its input or doubling the boost capacitor moved it by 1.5 dB or less. Fix: 64 um, 98 ohm there. The schematic then read 78.8 dBc at ss_cold and 84 to 92 dBc at the other CI corners.
- **Slow common mode from a hold-phase start.** With 1 um ties the top plates' common mode sat at 1.12 V at the first track at ss_cold and took about 30 cycles to reach `vcm`, halving the held difference meanwhile. The start-up bench missed it, because its clock ran through the ramp and its DC input was held right even while the boost and the common mode were wrong. Fix: 4 um ties, and the start-up bench runs both ways with an input that alternates full scale every cycle. It reads 2 cycles at ss_cold and a common-mode error of 1.8 mV after two cycles.

## Clock generator and controller gates

- **Delay stage overshoot with long channels.** Long-channel delay inverters gave slow edges whose Miller charge pushed the next stage's output above vdd. Fix: minimum inverters with a separate long-channel load device.
- **Minimum inverter chain overshoot.** A chain of minimum inverters driving the large drivers overshot vdd by about 20 mV through the gate-drain capacitance. Fix: a fanout of about four in each driver chain.
- **Weak delay outputs.** The first delay outputs were too weak to hold the NOR inputs through the other input's edge. Fix: a second stage sized for its own load.
- **NOR stack order.** With the late input at vdd in the pfet stack, channel charge pushed the stack node about 0.2 V above vdd. Fix: the input that rises first sits at vdd, so the stack node is pulled down through the other device before it floats.
- **NAND stack order in the test gates.** The select device on top of the nfet stack let the stack node go about 0.15 V below vss at ff_hot. Fix: the select device is at vss and is minimum size.
- **Junction areas a million times too large.** The first gate netlist writer read the kit's `w=420000u` as metres and wrote areas scaled by 1e6. Fix: `scripts/gates_to_spice.py` writes the areas in micrometres under the models' scale.
- **Guard delay output below vss.** At ff_hot `trk_guard` dipped about 90 mV below vss when the clock's rising edge pulled `hold_node` down through the conducting pfet of the hold NOR, whose channel couples to its gate. The delay load's pfet then saw 1.98 V gate to channel. Cause: a 1 um nfet held `trk_guard` low against that coupling. Fix: the guard inverter's nfet is 3 um. The worst own gate voltage at ff_hot then moved to `xtn_clk` (1.971 V), so the own rows still miss by about 20 mV (stress bench, ff_hot, single run).
- **Input inverter halved (not kept).** With the clock input inverter at 0.75/1.5 um, `clk_b` no longer overshot, but the worst own figure moved to `xtn_hold` at 1.972 V and `xhp_trk` at 1.966 V. Nodes of the generator overshoot the rails by 60 to 80 mV at ff_hot through the gate-drain capacitance of their loads whenever a 50 ps edge passes, which leaves 60 mV of margin at 1.89 V. The change gave no net gain and was dropped.
- **Test gate stack nodes below vss.** The select devices of the clear and sample gates turn off during track with their stack node floating, which pulled the node 0.15 to 0.16 V below vss at ff_hot. Fix: the select device is 0.84 um and a half-size dummy on the inverted select takes its charge back. The own junction figure at ff_hot then came from the bootstrap switch (0.127 V at `xpgate_up`).
- **Kit cells' stack nodes.** The controller's kit cells forward-bias internal stack nodes and push them above vdd, because channel charge lands on nodes of a fraction of a femtofarad. Three attempts, each a stress bench run at ff_hot:
  1. The kit cells simulated from their extracted layout (`parasitics = "c"`) in place of estimated junctions: forward bias 0.347 V (0.50 V with the estimate), 2.08 V gate-source. Kept, because it is the drawn cell.
  2. A kit clock buffer (clkbuf_2) between `trk_e` and the controller, so the cells see the edges they were characterised with: 0.361 V and 2.09 V. No gain, not kept.
  3. The controller mapped to two-input cells only (no three- and four-input gates or and-or-invert cells): 0.296 V and 2.02 V, now on the stack node of a nand2_1. Not kept, because every stacked cell of the kit shows it.
  The floating stack node carries about 0.1 fF of diffusion and 10 aF of wiring against a gate overlap of a few tenths of a femtofarad, so a falling gate pulls it below vss until its own junction clamps it. This is inherent in the kit's stacked cells, and the locked stress rows stay printed as unmet on the kit cells. Our own devices are held by their own rows.
- **Low-power cells picked by the mapper.** ABC mapped parts of the controller to lpflow cells, which the gate netlist cannot feed from a plain supply pair. Fix: the synthesis script keeps the lpflow, probe and delay cells out of the mapping.

- **Rail overshoot in the clock generator and the test sampler.** At ff_hot every switching node overshoots a rail by 20 to 150 mV, through the driver's own gate-drain overlap at 50 ps edges, and the worst own figure read 2.036 V on the test sampler's readout gate. The readout gate's inputs were reordered (the last to move at the output device), the clock input inverter was halved with a 2 um keeper on the track NOR, pfets on floating stack nodes were shrunk and given small gate loads, and the controller's `tclr` and `tsel` got small loads. The worst own figure at ff_hot is about 1.99 V on the reference gate's stack node. Three attempts on that node: a dummy driven from a new inverter (its own node went 166 mV below vss), a small discharge device gated by the clock (worse, 2.12 V), and smaller pfets with a gate load (163 to 102 mV of forward bias). The node floats when the select rises about 200 ps after the clock, and the kick is set by a ratio of capacitances that does not shrink with width.
- **Clear gate reordered (not kept).** With `tclear` at the vdd end of the clear gate's stack, the bias block's `off` net went 145 mV below vss.

## Own devices under 1.95 V

At ff_hot the stress bench read 1.992, 1.992 and 1.999 V on our own devices (run of 2026-12-25), 30 of them over 1.95 V and 106 over 1.93 V. Two causes were at work. Stack nodes floated at a rail when an input that changes once in 64 cycles moved while the other device of the stack was off, and fast internal edges coupled through the gate-drain overlap of small drivers onto lightly loaded nodes.

The test sampler's reference, inner and outer gates now take the pull-up of their clock pfet from a driven select node (`sel`, `samp`) instead of a series pfet, so those stack nodes no longer exist. The readout gate is a two-input NOR of `sel` and `read_delay`, with `sel` at the vdd end moving only while `read_delay` holds the output-end pfet on. In the clock generator the test gates keep `hold_node`, which toggles every cycle, at the output end and the select at vss with its half-size dummy. The dummies' drivers (`tclr_b`, `tsel_b`) stay within 32 mV of the rails at ff_cold_high_vdd.

With that rework alone the stress bench read 1.9431, 1.9454 and 1.9431 V at ff_hot and 1.9518 V at the ff_cold_high_vdd crossing (2026-12-26). The `trk_e` lead over `trk` read 176.6 to 179.4 ps at ff_hot, 162.6 ps at ff_cold_high_vdd and 281.3 and 281.7 ps at ss_cold and ss_hot, so the delay path was left alone wherever possible.

We then changed one group at a time in copies of the ff_cold_high_vdd run folder, cut at 340 ns so that they hold the `tclear` and `tsamp` cycles, and read the worst own pair and the worst nodes (2026-12-26). Each step below adds to the one before unless it says otherwise.

| Try | Change | Read |
|---|---|---|
| 1 | test gate pfets 1 um (from 0.5) | `clear_b` 53.0 mV under vss (61.8 before), but faster `tclear` and `tsamp` edges lifted the sampler's `sel_b` gate pair to 1.9532 V and `samp_delay` to 60.4 mV over vdd; not kept alone |
| 2 | instead, a 1/0.5 um gate load on `clear_b` and `sample_b` | 56.9 and 54.7 mV, worst 1.9481 V |
| 3 | both, the sampler's `sel_b` nfets 1 um, loads on `samp_in_b` and `samp_b` | `read_stack` 61.7 mV over vdd, 1.9504 V, from the 40 ps rise of `sel` |
| 4 | a load on `clk_b`, `hold_node` pull-down 1 um | `clear_b` 36 mV, `clk_b` under 44 mV (55 before); `read_stack` 60.2 mV |
| 5 | a 2/0.5 um load on `sel` | `read_stack` 49.7 mV; worst outside the core 1.9427 V, the core's tie gate 1.9480 V |
| 6 | `tclear` and `tsamp` drivers 1/2 um (from 1.5/3) | 1.9421 V outside the core |
| 7 | `trk` pull-up 7 um (from 10) | the core's tie gate 55.1 mV (1.9451 V), but the `trk_e` lead fell to 146.2 ps because `trk_b` lost load, and `track_late` reached 55.4 mV; not kept alone |
| 8 | from 6, a load on `delay_1` and lighter `track_late` loads | `track_late` 59.8 mV under vss, 1.9498 V; not kept |
| 9 | from 6, `trk` pull-up 7 um with a 3 um gate load on `trk_b` for the load it lost | lead 161.7 ps, core 1.9452 V, outside the core 1.9425 V |
| 10 | the `track_late` stage 0.9/1.8 um with 1/1 um loads (from 0.75/1.5 and 0.8/1) | `track_late` 46.7 mV, lead 164.7 ps, outside the core 1.9412 V; kept |

Try 10 passed the own rows at every corner, but `track_late` dipped 81.7 mV under vss at ss_cold, where the slow `delay_1` stage and the fall of `trk_b` (through the overlap of `xkp_late`) land on it together. On copies of the ss_cold run folder cut at 200 ns:

| Try | Change | Read |
|---|---|---|
| 11 | the `track_late` stage 1.2/2.4 um with 2/1 um loads | dip 59.6 mV, but the `trk_e` lead 309.4 ps, over the 300 ps row; not kept |
| 12 | `xkn_now` 0.6 um (from 1), so `trk_b` falls more slowly | dip 56.7 mV, lead 276.0 to 278.9 ps |
| 13 | with 12, the `hold_node` keeper 1 um and heavier loads on the sampler's `clk_delay_b` | `clk_delay_b` under 53 mV, but `hold_node` 60.7 mV under vss through the keeper's own overlap, so the keeper stays at 0.5 um; at ff_cold_high_vdd 1.9448 V |

Kept: try 10 with `xkn_now` at 0.6 um and the heavier `clk_delay_b` loads.

That circuit met every stress and clock row, and the function bench (0.956 mV at tt, 1.066 mV at ff_hot) and the pads bench at ff_hot (reference to sample 235.9 ps, readout to sample 260.6 ps, sample to readout 154.5 ps) still met theirs, but the sfdr bench at ss_cold read 69.78 dBc against 71.00 dBc before. On copies of that sfdr run folder (2026-12-26):

| Copy | sfdr at ss_cold (dBc) |
|---|---|
| as run | 69.78 |
| generator and sampler as on main before this work | 71.00 |
| generator as before, sampler as now | 70.97 |
| `xkn_now` 1 um | 69.86 |
| `xkn_now` 1 um, `trk` pull-up 10 um without the load on `trk_b` | 70.23 |
| the same without the estimated wiring on `trk_e`, `trk` and `hold` | 70.40 |
| the same with the `hold_node` pull-down at 1.5 um and no load on `clk_b` | 70.23 |
| the same with the clock input inverter at 0.75/1.5 um, the track NOR's clock pfet at 6 um and the hold NOR's at 2.5 um | 70.71 |
| the same with the delay stage and `trk_b` nfets as before (the `trk_e` lead path) | 70.30 |
| `trk` pull-up 10 um alone, and the track NOR's clock pfet at 4.5 um | 70.24 |

The record at ss_cold loses where the track phase starts later: a slower rise of `trk` cost 0.37 dB and the smaller clock input inverter and track NOR pfet about 0.5 dB, while the wiring estimate costs 0.17 dB. The input inverter and the NOR pfets at their earlier sizes took the stress figure at ff_cold_high_vdd to 1.9545 V (`hold_stack` 61.9 mV and `delay_1` 60.8 mV over vdd), so they stay small. The `trk` pull-up went back to 10 um, which costs the core's tie gate 3 mV (1.9477 V at ff_cold_high_vdd on a copy cut at 340 ns).

The stress bench on the kept circuit, with the `trk` pull-up at 10 um (one run per corner, 2026-12-26):

| Corner | Gate-source (V) | Gate-drain (V) | Drain-source (V) | Forward bias (mV) | `trk_e` lead (ps) | `trk` fall to `hold` rise (ps) | `hold` fall to `trk` rise (ps) |
|---|---|---|---|---|---|---|---|
| tt | 1.8571 | 1.8571 | 1.8571 | 58.5 | 214.5 to 217.2 | 350.0 | 353.2 |
| ss_cold | 1.7733 | 1.7733 | 1.8254 | 63.3 | 277.4 to 281.2 | 461.2 | 467.0 |
| ss_hot | 1.7635 | 1.7635 | 1.7838 | 57.2 | 278.3 to 281.1 | 436.0 | 452.0 |
| ss_hot_rc_low | 1.7633 | 1.7633 | 1.7633 | 57.5 | 277.8 to 280.4 | 434.4 | 451.0 |
| ff_hot | 1.9432 | 1.9432 | 1.9432 | 53.9 | 177.9 to 180.6 | 285.1 | 287.8 |
| ff_cold_high_vdd | 1.9477 | 1.9477 | 1.9477 | 57.8 | 164.7 to 166.8 | 280.9 | 277.3 |

With it the sfdr bench read 70.11 dBc at ss_cold, the function bench 0.952 mV at tt and 1.068 mV at ff_hot, and the pads bench at ff_hot met its rows (reference to sample 236.0 ps, readout to sample 260.8 ps, sample to readout 154.5 ps, pads 0.842 to 1.080 V, settling 0.034 mV).

The worst own figure at every fast corner and the forward bias at every corner now come from the bootstrap switch in the core. Its tie gate, which a 0.42 um pfet holds at vdd while the precharge lifts the discharge node at track start, reads 57.7 mV over vdd at ff_cold_high_vdd and 63.3 mV at ss_cold, and `pgate`, pulled up through a 1 um pfet as `trk` falls, reads 53.9 to 58.5 mV and sets the forward bias at the other corners and at ff_cold_high_vdd. Outside the core the stack nodes read at most 47.1 mV past a rail at ff_cold_high_vdd (`read_stack` in the `tsamp` cycle) and 50.9 mV at ss_cold (`hold_stack`, ordinary cycles). At ss_cold several nodes of the generator and the sampler still pass a rail by 51 to 59 mV (`delay_1`, `track_late`, `trk_guard`, `hold_node`, `clear_b`, `sample_b`, `read_b`, `samp_delay`), because slow devices answer fast input edges late. The stress rows hold there by more than 120 mV.

Run once each at the other crossings at 1.89 V (2026-12-26), the own rows read 1.9445 V at ss_hot_high_vdd and 1.9432 V at ff_hot_rc_high, but 1.9515 V at ss_cold_high_vdd, where the core's tie gate reaches 61.5 mV over vdd. That node is set inside the bootstrap switch (the 0.42 um pfet of its tie-gate inverter against the 2 um nfet's overlap), and is open.

- **Test-mode SFDR lost with the slower generator.** After the changes above the model bench at ss_cold read a test-mode SFDR of 61.15 dBc, against 69.30 dBc with the generator and the test sampler as they were before (model bench, ss_cold, 2026-12-26, one run each on copies of the project). The record's SFDR went from 70.95 to 70.10 dBc in the same runs. One block restored at a time:

  | Copy, model bench at ss_cold | Test-mode SFDR (dBc) | Record SFDR (dBc) |
  |---|---|---|
  | both blocks as now | 61.15 | 70.10 |
  | the test sampler as before, the generator as now | 61.59 | 70.10 |
  | the generator as before, the test sampler as now | 68.39 | 70.99 |
  | `tclear` and `tsamp` drivers back at 1.5/3 um | 61.53 | 70.10 |
  | the hold NOR's clock devices back at 1.5 um (nfet) and 2.5 um (pfet) | 66.35 | 70.52 |
  | the hold NOR's clock nfet alone back at 1.5 um | 60.70 | 70.12 |

  The faster start of hold from the 2.5 um clock pfet gives back 5.2 dB of it, but with it the stress bench read 1.9485 V at ff_hot and 1.9523 V at ff_cold_high_vdd, over the 1.95 V row at that crossing, so the generator stays as it is. The test-mode row (at least 60 dBc) was then met with 1.15 dB in hand at ss_cold. The test sampler's sharing waited for that later start of hold. It no longer does, since `tsamp` is gated from the clock ("Test-mode SFDR on transistors 56.2 dBc at ss_cold", under Test path).

## Test path

- **Pad buffers biased a microsecond late.** With the output sink and the tails at L = 2 um, the 10 uA reference charged about 17 pF of gate on `vbn`, so the buffers came up about 1.3 us after test entry and the first decimated sample never reached the pads. The function bench showed the pads near 0 V until 800 ns. Fix: the mirror on `vbn` uses L = 0.5 um, which leaves about 1 pF of gate load.
- **Pad buffer loop at ss_hot with low passives.** At 1.15 V input, one of the two identical buffers in the loop bench read 1.2 MHz of bandwidth and 1.4 dB of gain margin while the other read 5 MHz and 39 dB. The case went away when the buffers gained their `vcm` port, and both then read 39.4 dB. It came back later and was then traced to the bench's inductor break (see the loop bench entry below).
- **First decimated sample after entry from pads at vss.** In normal mode the pads were pulled to vss, so the first sample after entry was a step of up to 1 V, and the T-switch guards, driven from the pads, sat at vss when the first sample was taken. At ss_cold the pad still moved 2.4 mV between 500 ns and the next clear. Fix: small lvt devices gated by `off` park the pads and the test capacitors at `vcm` in normal mode. The pads bench then read 0.02 mV at tt and at ss_cold.
- **Pads above the held value.** Each T-switch's inner gate opens onto the test capacitor with charge that depends on the sampled level, so the pads read 8 to 24 % above the shared value on `x`, and by a different factor for a sample that follows a parked pad than for one that follows an earlier sample. The function bench at tt read 5.8 mV with 12 um gates and no parking. With all four gates at 6, 4 and 2 um it read 6.8, 7.5 and 8.4 mV, with the inner gate alone at 4 and 3 um 8.1 and 8.3 mV, with a later test entry 5.9 mV, and with the pads and test capacitors parked 13.8 mV, where the freely fitted alpha of 0.970 lies above the capacitor range. Fix: the test capacitors are sampled bottom-plate (below).
- **Output stage as one device with m.** The first output stage used `m` copies, which share one mismatch draw. Fix: fingered devices (`nf`) with their shared diffusions.

- **Test sample taken after the reset (sampler).** With the reference switch driven from `tsamp`, it opened about 180 ps after `tsamp` fell at ff_hot, when `trk_e` had already started to reset `x`. Fix: the reference gate is a NOR of the rising clock and the select, so it falls one gate after the clock edge.
- **Outer sample gate inverted.** An odd inverter chain left the outer T-switch on in normal mode. Fix: the chain was corrected.
- **Pad common mode 30 to 60 mV low.** Once `t` floats, `s` carries only about 65 fF, so the T-switch and reference charge moved the floating pair. Fix: dummies on `t` and `s`.
- **Slow inner p-gate edge.** It overlapped the readout and moved `s` by 116 mV. Fix: normal drive.
- **Junction leakage on the held plates at ff_hot.** About 42 pA on each `t` and 84 pA on each `s`, 0.38 mV over 640 ns. Fix: the switches on `t` and `s` use two fingers with those nodes on the shared middle diffusion.
- **Droop read on a clock glitch.** Each rising clock edge puts a 1 mV, 0.3 ns glitch on `t`, and the droop window started on one (0.48 mV at tt). Fix: the window starts 2.5 ns later.
- **Test-mode SFDR 59.89 dBc at ss_cold.** The model's test record missed 60 dBc at ss_cold on the third harmonic. Its plate fit had a cubic term of -0.0186 per V squared against a gain of 0.706, and a memory of 0.61 % of the previous sample where tt has under 0.01 %. We changed one device at a time in copies of the model's core block at ss_cold and read the cubic term (-0.0176 on the unchanged copy). A 6 um readout switch and sample gates with four times the pull-up gave -0.0176 and -0.0174. Linear 20 fF loads in place of the pad buffers gave -0.0140. Clear switches of 6 um gave -0.0132 and cut the memory to 0.05 %. A reference T-switch of 24 um gave -0.0133 on `t` alone, -0.0156 on the `vcm` side alone and -0.0113 on both. Two causes follow. The 2 um clear switches, with little overdrive at `vcm`, did not finish clearing `s`, and since the staircase alternates in sign the fit folds that memory into the cubic term. The reference T-switch had not returned `t` to `vcm` when it opened (2.8 mV left at 0.3 V of difference on `s`, decaying with about 0.9 ns), and that residue grows faster than the level. We widened the outer reference devices rather than those on `t`, because the latter set the sampling edge and add junction leakage to the held plate. Three attempts, each a model bench run at ss_cold with the stress bench at ff_hot:
  1. Clear switches of 6 um in two fingers with `s` on the middle diffusion, outer reference devices of 24 um and their inverter doubled: 66.06 dBc, model agreement 1.60 dB (0.02 dB before), 1.9938 V drain-source on `xref_pb` (1.9906 V before). As the wider outer devices closed, `vcm` stepped up by 19 to 25 mV in the core block (14 to 15 mV before), which lifted the pads' common mode (highest pad 0.998 V at ss_cold, 0.990 V before). It also moved the core block's fit of the top plates' common mode against the squared level, because the staircase levels shrink with time while `vcm` carries these steps. That fit alone took the model's held record from 71.10 to 69.57 dBc, with the transistors unchanged at 71.17 dBc. Not kept.
  2. The same with the original inverter: 64.96 dBc, agreement 1.51 dB, 1.9932 V on `xref_pb`, highest pad 1.0886 V at ff_hot (1.0797 V before). Not kept.
  3. The same with half-size dummies on `vcm`, driven from `ref_late_b`, whose inverter grew to 1/2 um: 66.28 dBc, agreement 0.15 dB, steps on `vcm` of 11 to 16 mV. The pads bench read a highest pad of 1.0817 V at ff_hot and a lowest of 0.7262 V at ss_cold (0.7264 V before), a reference-to-sample gap 2 ps shorter (193.4 ps at ff_hot), and pad settling and droop no higher than before. Kept.

  The own drain-source figure at ff_hot is 1.9989 V on `xref_pb` (1.9906 V before). The reference gate's stack node peaks at 1.9917 V as before, but `ref_late`, now loaded with twice the gate, falls about 90 ps later and pulls `ref` 7 mV below vss through the overlap of `xrp1` at that peak. Before, the same dip (11 mV) came 95 ps earlier. This is open. At tt the model bench reads 70.83 dBc on the test record (71.20 dBc before), 4.44 dB of agreement (4.80 dB before) and 86.32 dBc on the stretch record (90.52 dBc before), with the transistors' record at 89.18 dBc.
- **Pad buffer memory of the previous sample.** At the sampling instant the buffer is unbalanced (input at `vcm`, output at the old pad), so its input pair's gate charge depends on the old pad and redistributes onto `t` as the loop settles. Each pad sample read -7.3 % of the previous pad difference, 4.0 mV of function error at tt. Fix: a smaller nfet pair (0.9/0.6 um, four a side) and a 3 fF MIM from the input to the mirror node, whose swing takes back the rest. The memory is -0.24 % and the function error 0.24 mV at tt. On the way, 1/0.25 um pairs failed the buffer's offset-step row (2 of 30 samples over 0.26 mV), and 1/0.5 um pairs gave loop results that differed between two identical buffers at ff_hot, which sits on a model bin edge.
- **Test-mode SFDR on transistors 56.2 dBc at ss_cold, where the model read 61.7 dBc.** The whole-circuit test record at ss_cold (`make test-record`, 2026-12-26) read 56.17 dBc, set by HD3, against the 60 dBc row. The model took its plate transfer from a staircase of DC levels held through the clear and sample cycles, and no transistor bench ran the test path with the record's tone. A block of the core, the generator and the test sampler driven by that tone, with a clear, sample, readout and ordinary cycle in turn, read the same (plates -56.3 dBc HD3). There the held value at the end of the shared hold read -59.5 dBc HD3 against -70.2 dBc in the hold before it, and the top plates and `s` were both still settling when the clock rose. The same block with the tone's levels held as DC through each cycle read -61.6 dBc on the plates, and with those levels alternating and changed at the start of track -61.1 dBc, so it is the input's slope that matters, not the alternation. The early switch carries the sampling current, so the top plates enter the shared hold from a state that follows the slope, and a sharing that began four gates after `tsamp`, 0.8 ns into hold, did not finish. One change at a time in copies of that block at ss_cold (one run each, HD3 of the held value 0.1 ns before the clock edge and of the plates after the readout):

  | Copy of the tone block, ss_cold | Held value (dBc) | Plates (dBc) |
  |---|---|---|
  | as built | -59.5 | -56.3 |
  | hold switch doubled | -67.6 | -60.7 |
  | reference T-switches doubled | -58.2 | -56.3 |
  | sample T-switches doubled | -50.2 | -49.1 |
  | sample T-switches halved | -62.3 | -48.0 |
  | sample T-switch nfets doubled | -51.0 | -50.7 |
  | `tsamp` gated from `clk_b` instead of `hold_node` | -66.1 | -62.9 |
  | `tsamp` gated from `trk_e_b` | -65.2 | -61.9 |
  | the same, with the T-switches closing two gates after `tsamp` | -66.6 | -63.3 |
  | the same, with the T-switch nfets halved | -69.8 | -67.8 |
  | the same, with the nfets at a quarter | -70.1 | -56.6 |
  | the same, with the nfets halved and the pfets at three quarters | -68.8 | -62.2 |

  The hold switch belongs to the drawn core, and a wider T-switch nfet adds a charge that depends on the level, so the mend lies in the sampler's timing and its nfets. Gated from `trk_e_b`, `tsamp` also fell a gate after `trk_e` rose, and the readout gate's output then dipped 67.6 mV under vss at ff_hot (1.9576 V on `xread_cp`). Gated from `clk_b` it falls with the clock edge as before, and the stress bench read 1.9448 V at ff_hot. With the nfets halved, 6 um nfet dummies on `s` lifted the pads' common mode by 25 to 30 mV (highest pad 1.103 V at ff_hot). At ss_cold `window_b` dipped 65.3 mV under vss as `window` fell (59.0 mV before the change, stress bench, one run each), which made it the worst own forward bias. A slower rise of `samp_b` (its pfet at 0.84 and 0.42 um) left it at 64.9 and 65.0 mV, and a 3/0.5 um pfet load on `window_b` in place of 2/0.5 um took it under the core's 63.3 mV. Fix: `tsamp` is gated from `clk_b`, the T-switches close two gates after it, the T-switch nfets are 8 um, the nfet dummies on `s` 3 um, a 2/0.5 um load on `samp_b` keeps the T-switches 137.5 ps behind the readout switch at ff_hot (124.1 ps without it), and `window_b` has the larger load. In the CI run of commit c5e0084 the tone block, now the model bench's plate block, reads 68.18 dBc at ss_cold and 71.17 dBc at tt, and the whole circuit's test-mode record at ss_cold reads 65.67 dBc (`make test-record` on commit cba5dc5). With `tsamp` no longer waiting for `hold`, the loss of the slower generator (above) no longer reaches the test path.
- **Loop bench break numerically unsound.** In the sign-off run the n-side loop at 1.15 V at ss_hot read 1.08 MHz with no -180 deg crossing, while its identical p-side twin read 80 deg and 37 dB, so the margin rows printed -1000. Cause, found on a copy of the run folder: the bench broke each loop with a 1 GH inductor and fed it through a 1 F capacitor, and under the sign-off's ngspice start-up file (`ngbehavior=hsa`) the ac solution of that network was numerical noise above about 1 kHz; the two identical loops differed by up to 81 dB. Run by hand without that file, the same deck gave equal loops and 78.6 deg. A 1 mF capacitor still left 41 dB between them. Fix: a replica buffer in unity gain with its own bias block sets the operating point, a controlled source copies its output to the broken input, and a series source injects the signal; the two loops then agree to 1e-9 dB, and ss_hot reads 78.2 deg and 44.9 dB, ss_hot_rc_low 71.9 deg and 45.4 dB (`signoff sim signoff/track_hold.toml loop`, one corner each). The earlier splits between identical buffers at ss_hot_rc_low and ff_hot were the same artefact.

## Benches

- **Icarus reads one bit of an array word as unknown.** In the reset test, `$isunknown` on one bit of an array word with variable indices returned true for a known 0 (Icarus 13), which gave 3 false unknown outputs. Fix: the word is copied to a local variable and each bit compared with `!==`.
- **Half-updated outputs at reset.** The RTL and the gate netlist take their reset values at different points of the same time step, so a check on every change saw a mix of old and new outputs. Fix: the outputs are read 1 ps after each change.
- **The flow failed under `make test`.** With the configurations run by a parent `make -j 2`, its job server and flags reached the stock flow's own make through `MAKEFLAGS`, and the flow stopped on a missing floorplan file (no rule to make `2_1_floorplan.sdc`), so the three flow rows gave no value in the clean-clone CI run. Run by `signoff sim` alone it had passed. Fix: `flow/run.sh` unsets `MAKEFLAGS`, `MFLAGS` and `MAKELEVEL` before it calls the flow; under a `make -j 2` parent it then printed 2.814 ns, 0.184 ns and 0 violations.
- **`make test` ran no sign-off and passed.** The first parallel form used a pattern rule for the phony `signoff-th_core` and `signoff-track_hold` targets, and make skips the implicit rule search for phony targets, so it said "Nothing to be done" and exited 0. Fix: a static pattern rule.
- **`make` ended with an error.** On a clean clone `make` did not build the core's GDS, so the function bench stopped at once, and `signoff sim` also exits 1 whenever a row misses. Fix: `all` depends on the GDS, and `scripts/run_summary.py` prints the figures and rows as a table and sets the exit code (0 when every row was measured).

- **Reference pin at 36 V during the supply ramp.** An ideal 10 uA source drove `iref` while every device on the pin was still off. Fix: the benches feed `iref` from a pfet mirror on the supply, as a tester's source with its compliance would.
- **Pad final value read at the next clear.** The pads bench read the final value 630 ns after the sample, when the next clear had already begun. Fix: it is read 1 ns before `tclear` rises.
- **Stress scan inside the kit's resistor models.** The device scan walked into the kit's resistor subcircuit and stopped on its body. Fix: every kit primitive other than a MOS is left unexpanded, with a test case.

- **`trk_e` driven lighter in the core decks than in the product.** The sfdr, core, settle and offset decks drove `trk_e` without the controller's flip-flop clock pins and without the route of `track_hold`. With the controller's gate netlist in the settle deck, its pins drew 23.9 fF of charge per `trk_e` edge at ss_cold, 24.8 fF at tt and 26.2 fF at ff_hot (settle bench copies, 2026-12-26), but that deck ran five times slower. Fix: the decks load `trk_e` with 26 fF for the pins and 10 fF for the route. The sfdr bench at ss_cold read 71.00 dBc with the load against 71.16 dBc without (2026-12-26).
- **Noise estimate from typed capacitances.** The noise bench took 1.5 and 0.55 pF as typed values, while the measured gain implied about 0.63 pF of top-plate load, and printed the larger of kT/C and the `.noise` integral. Fix: it measures the gain in a transient with an alternating input, reads the hold capacitance from an ac run of one side's four units at the corner and the top-plate load as Ch(1 - g)/g, and prints kT/C, the track network's `.noise` integral as its cross-check, the hold loop's integral and their root sum of squares (138.19 uV at tt, 2026-12-26).
- **Stand-in figures on an unread value.** The settle and offset decks printed 1000 when a measure found nothing, which a row would judge as a figure. Fix: each prints what it could not read and quits with status 1.

## Model

- **First model missed agreement at ss_cold.** A DC staircase with the input step inside the shared hold, one sampling instant and linear capacitances read 73.58 dBc against the transistors' 71.13 at ss_cold (2.45 dB), and 51.2 dBc of test-mode SFDR, because the plate fit was confounded by the memory of the previous sample. It met at tt (0.70 dB). Fix: the early switch's turn-off is integrated through the `trk_e` fall, every staircase level gets a readout cycle, and the plate fit gets a memory term.
- **Turn-off with the whole bottom-plate integration.** Integrating the bottom plates through the turn-off window read 0.44 dB at ss_cold but 84.8 against 89.0 dBc at tt, and the Icarus runs became 15 times slower. Fix: the turn-off integrates the top-plate charge alone, with the bottom plates from the track integration.
- **Agreement still missed at four corners (open).** With the charge formulation ss_cold agrees within 0.28 dB, but tt, ss_hot, ff_hot and ss_hot_rc_low read 2.2 to 4.4 dB above the transistors. A 420 ns sfdr run at tt with node saves splits the transistors' held third harmonic (11.8 uV) into 16.9 uV from the bottom plates, where the 50 ohm drop itself carries 3.6 uV a side, less 8.2 uV from the top plates, where the early switch is modulated by the top plates' common mode following a 0.37 mV ripple at twice the signal frequency on `vcm`. The model gets 7.2 and 4.5 uV, because its common-mode term comes from the staircase (0.26 mV where the record shows 0.43 mV) and its capacitances are small-signal values. A ripple term on `vcm` and large-signal capacitances are the next mechanisms to add.
- **Test plates fitted on DC levels.** The staircase held each level through the clear and the sample cycle, so the plate fit never saw the input move while the shared hold settled, and the model read 61.68 dBc at ss_cold where the transistors' record read 56.17 dBc. Fix: a plate block runs the core block's circuit with the record's own tone and a decimated sample every fourth cycle, and the plate difference is fitted against the held value that a harmonic fit over the plain cycles gives for each sample cycle and against the input's slope at the sampling instant. The clear's memory of the last decimated sample still comes from the staircase. On the plate block at ss_cold, one run on the mended circuit before its last two load changes, the plates' own harmonics read HD3 -68.6 and HD5 -71.7 dBc, and the fits read:

  | Fit of the plate difference | Largest residual (uV) | HD3 of the fit (dBc) | HD5 of the fit (dBc) |
  |---|---|---|---|
  | cubic in the held value | 214 | -74.9 | -93.5 |
  | the same, plus the slope times 1 and the held value squared | 82 | -68.6 | -93.6 |
  | quintic in the held value, plus the slope times 1, its square and its fourth power | 28 | -68.6 | -71.7 |

  The last is kept. A fit against the held value of the cycle before, which alternates with the slope in the record, matched as closely on the circuit as built, but it would read a staircase, which holds still, as moving. The transfer holds for the record's tone and amplitude.
- **Thirty buffer pairs in one deck.** The pairs went into gmin stepping at every sweep point and took over 3 minutes. Fix: one deck for each seed, 0.9 s each.
- **Six core copies in one capacitance deck.** The operating point took 24 s. Fix: one copy and six ac runs with `alter`, 1.4 s.
- **Main switch fit outside its range.** The polynomial went negative at the start of track, where the drop is 0.3 V. Fix: the drop terms are clamped at the fit's edge.
- **Boost fit with unsettled cycles.** At ss_hot_rc_low the boost fit took in the first level's cycles (148 mV of residual), and the model read 62.17 dBc. Fix: the first level is left out, and the fit fails above 3 mV of residual.
- **Icarus limits.** `case` on a string compared wrongly, and functions cannot have output arguments. Fix: if-else chains and tasks.
- **Droop term from a DC leakage block.** The model's droop came from a DC sweep of the held plate with the buffers settled, about 8 uV over 640 ns at tt, where the pads bench reads 0.187 mV (0.021 mV differential over its window). We changed one device or source at a time in a copy of the pads run folder and read the plates over the bench's window after the first decimated sample:

  | Copy of the pads run | droop over 640 ns (mV) | `testp` (uV) | `testn` (uV) | difference (uV) |
  |---|---|---|---|---|
  | as signed off, tt | 0.187 | +14.2 | +35.6 | -21.4 |
  | clock stopped after the sample | 0.186 | +14.1 | +35.5 | -21.4 |
  | guards held at the pads' final values by ideal sources | 0.187 | +14.2 | +35.6 | -21.4 |
  | both buffers fed from a copy of their plate | 0.026 | -5.0 | -4.5 | -0.5 |
  | pfet input pairs alone fed from a copy | 0.029 | -5.4 | -5.4 | -0.1 |
  | nfet input pairs alone fed from a copy | 0.194 | +15.4 | +37.0 | -21.6 |
  | cancel capacitors alone fed from a copy | 0.174 | +13.2 | +33.3 | -20.1 |
  | buffers biased from the start, no bias-off state at entry | 0.066 | -12.7 | -7.7 | -5.0 |
  | as signed off, ff_hot | 0.100 | -19.1 | -12.8 | -6.3 |
  | ff_hot, pfet input pairs alone fed from a copy | 0.143 | -27.3 | -26.6 | -0.6 |

  The clock edges put about 2 mV on each plate within a cycle, but the drift read at any fixed phase of the cycle is the same, and stopping the clock changes nothing. Cause: over the pad band the pfet input pairs are steered off or barely conduct, so their fold node `pb` carries only subthreshold current. After test entry it starts from its bias-off level of about 0.15 V and charges slowly while its plate sits low, where the pfets still conduct weakly (to 0.37 V at 700 ns for a plate at 0.78 V, 0.44 V when settled), and it pulls the plate through the input pfets' gate capacitance. The DC block held the plates with every buffer node settled, and it could not see the leakage of the floating `sp`-`sn` pair either, which reaches both plates through the test capacitors (the common-mode fall at ff_hot). The differential part reaches the pads, and it has a term in the cube of the held difference. Fix: the droop block is now a transient of five copies of the test path (sampler, bias, both buffers and 20 pF pads) behind one clock generator. It enters test mode from the bias-off state and takes the first decimated sample at held differences from -0.3 to 0.3 V, which take the plates to full scale. Each plate is read from 502.5 ns after the sample over the whole clock cycles before the next clear, because at ss_cold the clear comes late enough for a read 1 ns before it to land on the glitch of the hold edge (2.8 mV over 640 ns on the block). The drift is fitted a side as a cubic in the plate level, since a quadratic a side keeps only the linear part of the difference. The block reads, over 640 ns:

  | Corner | droop (mV) | difference (mV) | cubic residual (V/s) |
  |---|---|---|---|
  | tt | 0.153 | 0.095 | 11 |
  | ss_cold | 0.179 | 0.091 | 107 |
  | ss_hot | 0.067 | 0.077 | 65 |
  | ff_hot | 0.119 | 0.030 | 3 |
  | ss_hot_rc_low | 0.055 | 0.088 | 51 |

  The block's outer plates sit at 0.79 and 1.05 V at tt, where the bench's sit at 0.78 and 1.03 V, and the drift falls steeply with the level there, so the block reads less than the bench's 0.187 mV. At the slow corners it peaks near 0.80 V, between the levels that the bench's two samples visit, and the cubic follows that peak only to the residual above (0.07 mV over 640 ns at ss_cold). With the block the model's test record at tt reads 72.05 dBc (71.20 with the DC block), and the held records do not change. The block ran for about 3 minutes alone, and its clock now stops through most of the hold (under Sign-off run time). It carries the drift of the first hold after entry, which is larger than in later holds (the bench's second window reads 0.146 mV at tt).


## Model agreement at tt and ff_hot

The model bench read 3.82 dB of agreement at tt (model bench, tt, 2026-12-26), the transistors' record at 89.79 dBc and the model at 93.61 dBc. The bench now prints each harmonic of both held records, with the phase between them taken against the fundamental. That run read:

| Harmonic | Transistors (dBc) | Model (dBc) | Phase error (rad) |
|---|---|---|---|
| HD2 | -95.72 | -93.61 | -0.80 |
| HD3 | -89.79 | -93.93 | -2.50 |
| HD5 | -105.97 | -150.77 | 1.27 |

We saved the bottom plates, the top plates, vcm and the inputs on copies of that run's record folder and read each at the 128 sampling instants. Each copy changed one thing (sfdr record, tt, 2026-12-26):

| Copy of the record | SFDR (dBc) | HD3 held (uV) | HD3 bottom plates (uV) | HD3 across the early switch (uV) | top plates' common mode at 2f (uV) | vcm at 2f (uV) |
|---|---|---|---|---|---|---|
| unchanged | 89.69 | 11.5 | 12.0 | 7.2 | 402 | 350 |
| vcm_ref replaced by an ideal 0.90125 V source | 89.06 | 12.4 | 12.8 | 4.7 | 302 | 0 |

- The inputs carry 6.7 uV of HD3 1 ns before the instant, the drop of a nonlinear input charge across the 50 ohm source.
- The model with that run's parameters read 7.9 uV across the early switch, 2.3 rad away from the transistors' phase, from a common-mode ripple of 465 uV in opposite phase to theirs. With the early switch's common-mode term set to zero, its HD3 across the early switch fell to 0.4 uV, so the common mode carries all of it. With the sign of the common-mode fit reversed (a diagnostic, not kept) the model read 10.1 uV of held HD3, 1.1 dB under the record.
- Over the track phase of the ideal-vcm copy the common-mode ripple reads 1820 uV 4 ns before the instant and falls to 302 uV with about 2 ns, the ties' time constant (4.42 pF of common-mode capacitance on the top plates against 2.46 mS of ties). The held common mode moves by 76 mV per V squared of the held level (core block, normal cycles, tt), and each track phase starts from it.

The third harmonic is therefore set by the top plates' common mode that each track phase inherits from the hold before it and from vcm, which modulates the early switch, together with the bottom plates' third harmonic. The staircase fits that common mode on its test-mode cycles, with the level held through the track phase, and gets the phase of its ripple wrong (2.97 rad from the transistors' at tt). The attempts below (2026-12-26) were read either on the model alone against the record of a bench run at the same corner, or as model bench runs:

1. The core block opens with 24 normal cycles, each at a new level, and its `trk_e` carries the controller's load as in the sfdr deck. The top plates' common mode is fitted there at the start of the model's track window against the squares of the level at the start of the track phase and of the two levels before. The model lets it decay through the ties and adds the bottom plates' common mode through the hold capacitors. At tt (model alone) 93.57 dBc, 3.78 dB, HD3 -101.65 dBc with a phase error of 1.67 rad. The ripple at the instant came out at 79 uV and -1.50 rad.
2. The own capacitances of the inputs and bottom plates from a charge block, a transient in which each input and its bottom plate follow one ideal 20 MHz sine with the boost circuits working, in place of AC fits at four common levels with the boosted gates driven by ideal sources. The inputs' quadratic term reads -46 and -49 fF per V squared (the AC fits gave -36 and -17), the bottom plates' 2.6 and 2.5 (21 and 1.3). Bench at tt 3.48 dB, HD3 -100.44 dBc, phase error 0.54 rad, and at ff_hot 2.44 dB, with HD2 2.45 dB over the record's.
3. The held transfer fitted on normal cycles instead of the staircase's clear cycles. Its quadratic term reads -4.19e-5 against -6.08e-5 per V at tt, and -7.18e-5 against -9.98e-5 at ff_hot. HD2 then agrees (bench, tt -96.48 against -95.72 dBc, ff_hot -91.51 against -91.09), and ff_hot agrees within 0.42 dB. At tt the model's SFDR is then set by its low HD3, and the agreement reads 6.69 dB.
4. The common-mode fit takes the window-start value of the cycle before as a further term, because vcm recovers over more than a cycle (0.47 of it is kept at tt). The model's ripple at the window start reads 405 uV at -2.57 rad, where the transistors read 502 uV at -2.22 rad, but it still decayed to 126 uV by the instant. At tt (model alone) HD3 -98.61 dBc, phase error 0.46 rad.
5. The top plates share their common mode with vcm through the ties, instead of decaying towards a fixed level. vcm's own capacitance is read from a known charge (15 fC) put on it in the core block's last hold, 2.09 pF at tt. At tt the ripple at the instant reads 285 uV at -2.22 rad and vcm's 287 uV at -2.38 rad (transistors 402 uV at -1.89 rad and 350 uV at -1.96 rad). Bench: tt 4.15 dB (HD3 -93.94 dBc, phase error 0.45 rad), ff_hot 0.42 dB, ss_cold 4.55 dB (model 66.45 against 71.00 dBc, HD3 phase error -0.78 rad).

At ss_cold the top plates sit 42 mV under vcm, because the ties cannot restore them within a track phase, and the fit of attempts 4 and 5 leaves 434 uV of residual. Its result moved from 66.45 to 68.99 and 75.39 dBc as the first 8, 10 and 12 normal cycles were left out of it, and with 8 idle cycles more before the normal ones it read 77.37 dBc (model alone, ss_cold). The same run of the model as it stood before these attempts read 71.00 dBc, 0.00 dB (bench, ss_cold), although with an HD3 phase error of -1.67 rad. The common-mode terms of attempts 1, 4 and 5 were therefore taken out again, and the model keeps the staircase's fit at the instant. Attempts 2 and 3 and the controller's load on `trk_e` are kept, with the normal cycles after the staircase, so that the staircase sees the same history as before. The model bench then read (one run a corner, 2026-12-26):

| Corner | Transistors (dBc) | Model (dBc) | Agreement (dB) | HD3 phase error (rad) | CPU (s) |
|---|---|---|---|---|---|
| tt | 89.79 | 94.69 | 4.90 | -2.03 | 494 |
| ss_cold | 71.00 | 70.73 | 0.27 | -1.69 | 552 |
| ss_hot | 78.87 | 79.61 | 0.74 | 2.98 | 492 |
| ff_hot | 91.09 | 91.24 | 0.15 | -1.00 | 516 |
| ss_hot_rc_low | 81.06 | 81.50 | 0.44 | 2.20 | 471 |

The CPU time is that of the whole `signoff sim` command, which took 435 s at tt and 495 s at ss_cold before these changes. At the slow corners the amplitudes agree while the phase does not, so the staircase's common-mode term there is also not the transistors' mechanism.

With the park reference, the clock generator and the test sampler as they stand after the merge of 2026-12-26, the same bench read (one run a corner, same day):

| Corner | Transistors (dBc) | Model (dBc) | Agreement (dB) | HD3 phase error (rad) | Test-mode SFDR (dBc) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 89.44 | 94.69 | 5.25 | -2.01 | 71.83 | 594 |
| ss_cold | 70.10 | 70.19 | 0.09 | -1.67 | 61.15 | 544 |
| ss_hot | 78.08 | 79.97 | 1.89 | 3.05 | 69.07 | 503 |
| ff_hot | 90.71 | 91.02 | 0.32 | -1.01 | 89.59 | 553 |
| ss_hot_rc_low | 80.20 | 82.16 | 1.96 | 2.24 | 78.83 | 502 |

ss_hot and ss_hot_rc_low now agree with little margin, and the test-mode record at ss_cold reads 61.15 dBc, where it read 69.15 dBc on the same model before the merge.

Also not kept: vcm's own value at the window start fitted as the top plates' is (HD3 -94.37 dBc at tt, model alone), a ramp block (36 normal cycles, the input ramping through each track phase, tt), which predicts 184 uV of ripple at -2.62 rad at the instant, and a fit against the squared level at ten delays from the ramp block, which was ill-conditioned.

Open at tt: the top plates' common-mode ripple at the instant, which a staircase with the level held or ramped through the track phase does not reproduce, and the bottom plates' HD3. 80 ps before the instant the model's input terminals carry 5.5 uV of HD3 and its bottom plates 5.9 uV, where the transistors' carry 10.0 and 18.2 uV, all in phase. At that point the transistors' sampling edge has begun (1 ns earlier their inputs read 6.7 uV, near the charge block's 5.4 uV). The next steps are a common-mode model that holds at ss_cold as well as at tt (the ties' large-signal current against the top plates' offset from vcm, and vcm's own capacitance), and a copy of the record with the early switch's gate driven from a separate ideal edge, to find what the falling `trk_e` adds to the bottom plates' HD3.

After the test sampler's sample gate moved to `clk_b` (CI run of 2026-12-26, commit c5e0084), the agreement read 6.40 dB at tt, 0.46 dB at ss_cold, 5.62 dB at ss_hot (2.78 dB before), 0.27 dB at ff_hot and 3.72 dB at ss_hot_rc_low. The fitted sampling delay grew by 17 to 22 ps, and the top plates' common-mode terms changed by a fifth to two fifths at tt and ss_hot. In the staircase's sample cycles the T-switches now close near the sampling instant, so we refitted that run's blocks with the sampling-instant, common-mode and turn-off fits on other cycles and ran the model's record against the same transistor records:

| Sampling-instant fits on | tt (dB) | ss_cold (dB) | ss_hot (dB) | ff_hot (dB) | ss_hot_rc_low (dB) |
|---|---|---|---|---|---|
| clear and sample cycles, kept | 6.40 | 0.46 | 5.62 | 0.27 | 3.72 |
| clear cycles alone | 0.90 | 8.25 | 0.99 | 0.27 | 11.09 |
| clear and readout cycles | 6.40 | 0.27 | 5.68 | 0.27 | 7.35 |
| clear and the closing normal cycles | 5.90 | 1.59 | 7.92 | 0.27 | 15.73 |

Leaving the sample cycles out does not restore ss_hot, so their T-switches are not the cause. The spread between these fits, from under 1 dB to 15.7 dB on the same blocks, shows how far the model's held record rests on the top plates' common mode at the instant.

## Sign-off run time

The clean-clone run of 2026-12-25 took 32.6 minutes and 221 CPU minutes on 8 cores. Each try below is one run folder copied from that run, with its `.spiceinit` (SPICE_USERINIT_DIR), changed in one place and run alone beside it.

- **Looser tolerance on the 128-point record (not kept).** At reltol 1e-4 instead of 1e-5 the sfdr record at ss_cold ran 33 % faster, but read 70.80 against 71.12 dBc while its linear reference stayed at 130 dBc. The switch's charge is not converged at 1e-4, so the records keep 1e-5.
- **Longer maximum step on the record (not kept).** At 40 ps instead of 20 ps the same record ran 14 % faster, read 71.17 dBc and its floor rose from 128 to 114 dBc.
- **Gear integration on the record (not kept).** With method=gear the sfdr record at ss_cold read 71.14 dBc but took 319 s against 278 s with the trapezoidal rule, run side by side.
- **Pads bench at the default tolerance (not kept).** At reltol 1e-3 the pads bench at ss_hot ran in about half the time with the same settling (0.167 mV), but the droop read 0.759 against 0.150 mV over 640 ns. The droop is tens of microvolts in a window, so the bench keeps 1e-4.
- **Kept.** The function, startup and power benches run at the default tolerance, which moved their figures by at most 14 uV (function 1.175 against 1.161 mV at ss_cold, startup cycles unchanged at tt and ss_cold, power 0.6309 against 0.6303 mW). The function bench took 57 % of its time at tt. The startup bench stops after 12 cycles of the late copy, enough to fit its settled gain over the last 6, and took 47 % of its time at tt. The power average spans 20 cycles instead of 50, which moved it by 0.3 uW, and that run took 49 s at the default tolerance against 80 s at 1e-4. The pads bench stops at 1350 ns, 4 ns after the last clear it reads.
- **Droop block as long as the transistor record.** With the clock running through the whole hold, the model's droop block took 7.5 minutes at tt in the clean-clone run of 2026-12-25, longer than the record beside it, and the model command took 10 minutes at three corners. Fix: the clock stops high from two cycles after the sample until two cycles before the next clear. On a copy of that run's block the fit's coefficients moved by at most 0.02 %, the droop over 640 ns read 0.151 against 0.149 mV, and the block ran in 39 s alone.

## Park reference and the pads from power-up

The pads used to be parked at `vcm`, so their 20 pF pulled `vcm` down at power-up and a tester pin on a pad in normal mode would have moved the core's common mode. They are now parked at `vpark`, a second divider in `vcm_ref`. Each try below names its run, all of 2026-12-26.

- **Park divider power.** A DC operating point of `vcm_ref` alone read 16.3 uW at tt and 19.92 uW at ff_hot with eighteen units of the common-mode divider's resistor in each leg, inside the 20 uW budget by 0.1 uW. With twenty units it reads 14.68 (tt), 11.97 (ss_cold), 11.37 (ss_hot), 17.93 (ff_hot) and 15.15 uW (ss_hot_rc_low), with `vpark` equal to `vcm` at each corner. Kept.
- **`vcm` after power-up.** The start-up bench reads `vcm` against half the supply at the end of the second track phase and at its last read, 240 ns into the run. At ss_cold, with the pads parked at `vcm`, it read -61.8 and -59.0 mV at two cycles (the early and late copies) and still -61.0 and -59.0 mV at the end. With `vpark` it reads -5.9 and -26.2 mV at two cycles, where the ties' first charge is still recovering in the late copy, and -1.9 and -2.2 mV at the end.
- **Start-up criterion referred to the input.** Dividing the held error by the fitted gain (0.725 at ss_cold) moved the early copy from 1 to 2 cycles at ss_cold, on the circuit with the pads on `vcm` and on the one with `vpark` alike. The late copy read 3 cycles either way, so the row's figure stayed at 3. The `x` common-mode error after two cycles read 8.42 mV with the pads on `vcm` and 7.28 mV with `vpark`.
- **Pads not near vss after power-up.** With test mode entered 17 ns after a 20 ns supply ramp, the pads already sat at 0.577 V (tt) and 0.510 V (ss_cold) at entry. On a copy of the tt run, cut at 45 ns, the drive gate `d2` lagged the supply by up to 0.8 V, because the 1 um disable pfet on it turns on only once `on` has settled low near 12 ns and must then charge the Miller capacitor and the drive's gate. The lvt drive pfet conducts meanwhile. A 4 um disable pfet left the pads at 0.321 V, an lvt one of 1 um at 0.572 V and of 4 um at 0.300 V, and a 100 ns ramp with the present device at 0.489 V. No size of that device keeps the pads near vss through a fast ramp, and a slow ramp parks them at `vpark` anyway, so the pads sit at vss only after a long power-down. The bench therefore holds each pad at vss through a 50 ohm tester pin until 1 ns before entry. The circuit was not changed.
- **First sample from pads at vss under the pad band at ss_cold and ss_hot.** With the pads held at vss until entry, the pads bench reads a lowest pad of 0.7404 V at tt and 0.6872 V at ss_cold, where the parked entry read 0.781 V (main's bench at tt) and 0.726 V (ss_cold, CI run of 2026-12-25). Settling is met (0.047 and 0.013 mV). The first sample's pads sit 38 mV under `vcm` in common mode at ss_cold, while their difference is within 2 % of the second sample's, and the second sample is unchanged. We cut a copy of the ss_cold run at 610 ns and read the pads 500 ns after the first sample (`padp` / `padn`):

  | Copy of the pads run, ss_cold | `padp` (V) | `padn` (V) | common mode (V) |
  |---|---|---|---|
  | as run, pads from vss | 0.947 | 0.687 | 0.817 |
  | guard inputs of the test sampler held at those pad levels by ideal sources | 0.978 | 0.720 | 0.849 |
  | both buffers fed from a copy of their plate | 0.976 | 0.697 | 0.837 |
  | pins holding the pads at 0.855 V (`vcm`) until entry | 0.990 | 0.733 | 0.862 |

  A copy cut at 112 ns, with `vcm` saved, found the larger part. Outside the reference phases the middle node of each reference T-switch follows its pad, so with the pads near vss it sits near vss. Each time the outer reference devices close, at the clear and again a few nanoseconds before the sampling instant, both middle nodes are charged from `vcm`, which then dips by 22 to 25 mV and recovers through the divider's 2.5 kohm. At the sampling instant (100.08 ns) `vcm` read 0.827 V with the pads from vss and 0.859 V with the pins at `vcm`, and the plates were sampled 29 mV low in common mode accordingly. The plates then lose another 8 to 11 mV between 300 and 400 ns, as the pads come within 0.3 V of them and the buffers' input stages leave their unbalanced state. The buffers are enabled about 50 ns before the sample, sink the pads back to vss until about 130 ns, and then slew up at about 3.5 V/us. Two tries on `vcm_ref` in the same copy, read at 600 ns:
  1. Decoupling capacitor doubled (44 by 44 um): `vcm` 0.822 V at the sampling instant and pads at 0.943 and 0.683 V, worse. Not kept.
  2. Divider resistance halved (two units in parallel a leg, 0.32 mW more at tt): `vcm` 0.840 V at the sampling instant and pads at 0.959 and 0.700 V, still on the band's edge. Not kept.

  Open: the fix belongs where the middle nodes are charged, in the test sampler (for example by keeping them at `vcm` until the pads are in the band), or in a later first sample after entry. The pad band row misses at ss_cold (0.687 V) and ss_hot (0.688 V) until then.
- **Middle nodes of the reference T-switches charged a cycle ahead.** We confirmed the mechanism of the previous entry on copies of the ss_cold pads run of this netlist, cut at 610 ns. Each row reads `vcm` as the reference gate falls at the first sample and both pads 500 ns after it. The full bench on the unchanged netlist read a lowest pad of 0.6854 V and a droop of 0.237 mV at ss_cold.

  | Copy of the pads run, ss_cold | `vcm` at the sampling instant (V) | `padp` (V) | `padn` (V) |
  |---|---|---|---|
  | as run | 0.8212 | 0.9415 | 0.6826 |
  | both middle nodes driven from a copy of `vcm` by ideal sources, guard devices removed | 0.8516 | 0.9684 | 0.7109 |
  | guard devices removed, so the middle nodes stay at `vcm` after the first clear | 0.8498 | 0.9690 | 0.7128 |
  | outer devices closed from the clear to the sample (the fix below) | 0.8491 | 0.9684 | 0.7122 |

  The draw at the clear alone costs little, because `vcm` recovers over the 15 ns before the sampling instant. The draw a few nanoseconds before the sample sets the error. Fix: a set-reset latch (`window`) in the test sampler drives the outer reference devices, their `vcm` dummies and the guard in place of the reference gate. `clear` sets it, and `clear` is also high in normal mode. `release`, high while the clock is high and `samp` has not yet fallen, resets it once the reference gate has fallen at the sampling instant. The middle nodes therefore sit at `vcm` from normal mode or the clear until the sample, and follow the pads from the sample to the next clear as before. At ss_cold `release` is high for 427 ps, `window` falls 57 ps after it rises, and `ref_late` falls 472 ps after `ref` (283 ps before).

  The first latch had a two-pfet stack on `window`. The stress bench at ff_hot (2026-12-26) kept our own devices under 1.95 V (1.9462 V gate-source on the stack's output-end pfet) but raised the own rail excursion to 87.2 mV, where a copy of the same run with the unchanged sampler read 50.0 mV on the core. `window_b` went 87.2 mV under vss as `window` fell, and the stack node 53.8 mV over vdd as `release` rose. We read each latch node's largest excursion past a rail on copies of that run cut at 335 ns, one change at a time:

  | Copy of the stress run, ff_hot | `window` over vdd (mV) | `window_b` under vss (mV) | `release_b` over vdd (mV) |
  |---|---|---|---|
  | no stack: the 2 um pull-up of `window` takes its source from a new inverter `release_b` | 31.0 | 129.4 | 38.7 |
  | the same, with `window_b`'s 1 um pull-down at 0.42 um and a 2/0.5 um nfet load on `window_b` | 33.3 | 174.3 | 40.3 |
  | no stack, with a 1/0.5 um nfet load on `window` and a 2/0.5 um pfet load on `window_b` | 22.2 | 83.7 | 30.1 |
  | the same loads at twice the size | 17.7 | 60.6 | 30.5 |
  | 1/0.5 and 2/0.5 um loads, pull-up of `window` at 0.42 um | 20.9 | 41.2 | 49.4 |
  | the same without the load on `window` | 31.3 | 50.4 | 57.7 |
  | 1/0.5 and 2/0.5 um loads, 0.42 um pull-up, a 1/0.5 um nfet load on `release_b` | 16.4 | 38.0 | 38.0 |

  While the pull-up of `window` conducts, its gate-channel capacitance couples the fall of `window` and of its source onto `window_b`, so it is the size of that device that sets the dip. An nfet load on a node that sits at vss holds little charge, which is why the second row was worse. We kept the last row. It sets `window` more slowly, which costs nothing because the set comes a cycle before the sample. With it the stress bench at ff_hot reads 1.9398 V gate-source, 1.9399 V gate-drain and 1.9398 V drain-source on our own devices and an own rail excursion of 49.8 mV, all on the core and the clock generator, where the unchanged sampler read 1.9400 V and 50.0 mV. At the other corners the largest own figure is 1.8562 V (tt), 1.8156 V (ss_cold), 1.7757 V (ss_hot) and 1.7627 V (ss_hot_rc_low), each on the core.

  With the first latch the pads bench read a lowest pad of 0.7144 V at ss_cold, 0.7147 V at ss_hot and 0.8280 V at ff_hot, with droops of 0.213, 0.186 and 0.152 mV, and the function bench read 0.956 mV at tt and 0.855 mV at ss_cold. With the kept latch (`signoff sim`, 2026-12-26):

  | Corner | lowest pad (V) | highest pad (V) | droop over 640 ns (mV) | settling (mV) | reference to sample (ps) | readout to sample (ps) | sample to readout (ps) |
  |---|---|---|---|---|---|---|---|
  | tt | 0.7690 | 1.0313 | 0.042 | 0.055 | 306.3 | 345.1 | 217.2 |
  | ss_cold | 0.7146 | 0.9863 | 0.213 | 0.011 | 396.2 | 467.2 | 309.0 |
  | ss_hot | 0.7149 | 0.9912 | 0.186 | 0.050 | 425.3 | 412.6 | 268.8 |
  | ff_hot | 0.8281 | 1.0754 | 0.152 | 0.052 | 259.2 | 265.9 | 154.1 |
  | ss_hot_rc_low | 0.7378 | 0.9791 | 0.102 | 0.053 | 425.4 | 413.4 | 269.4 |

  The reference-to-sample gap grew by about 40 ps at ss_cold, because `clk_delay_b` now also drives `release`. The pads bench took 440 to 501 s a corner on a loaded machine, where the unchanged netlist took 477 s at ss_cold beside the same load, so the latch adds no measurable run time. The function bench reads 0.956 mV at tt and 0.855 mV at ss_cold, with the pads' part at 0.452 and 0.773 mV. In normal mode the latch holds the outer devices closed with the middle nodes at `vcm`, so the sfdr bench was run as well: 69.79 dBc at ss_cold against 69.81 dBc on a copy of the same run with the unchanged sampler, and 89.03 dBc at tt.
- **Droop of the first sample.** From pads at vss the droop over 640 ns reads 0.042 mV at tt, 0.061 mV at ss_cold, 0.147 mV at ff_hot and 0.146 and 0.151 mV at ss_hot and ss_hot_rc_low, where the parked entry read 0.184, 0.060 and 0.089 mV at tt, ss_cold and ff_hot. At tt the buffers' pfet pairs conduct fully while the pads slew up, so their fold nodes are charged before the droop window, where after a parked entry they still charged through subthreshold current. The parked entry's larger droop at tt is no longer in the pads bench. At ff_hot the droop rose instead, which we have not traced. The model's droop block still enters from bias-off with the plates at the pad level (0.151 mV at tt).
- **Pads bench run time.** The pads bench ran for 423 s at tt from the parked operating point and 415 s from power-up with the pins (`signoff sim`, one corner, beside other runs on the machine), so the 20 ns added in front cost little. From the parked operating point it took 444 s at ss_cold and 407 s at ff_hot. On copies of the tt run, run by ngspice directly:
  1. Maximum step 200 ps instead of 100 ps: 354 s against 406 s for ngspice in the unchanged run, with every figure as before to the printed digit (settling 0.047 mV, droop 0.0419 mV over 640 ns, band 0.7404 to 1.0352 V, gaps 302.9, 227.4 and 196.4 ps, `vpark` error 0.009 against 0.005 mV, both noise in the average). At ss_cold through `signoff sim` it took 382 s against 399 s, with the lowest pad at 0.68720 against 0.68718 V and the gaps within 0.1 ps. Kept.
  2. Maximum step 400 ps: 348 s, with the band's ends moved by 0.03 mV and one gap by 0.1 ps. Not kept, because it gained only 2 % more.

  Every saved vector is read by a measurement, so none was dropped. The bench's steps are set by the clock edges of its 137 cycles, so the step limit only thins the quiet parts of each cycle. With the 200 ps step the five corners took 379 (tt), 382 (ss_cold), 410 (ss_hot), 348 (ff_hot) and 345 s (ss_hot_rc_low), 31 minutes in all, and 10 to 14 % less than the parked bench at the three corners run both ways.
