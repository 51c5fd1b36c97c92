Design review record
====================

The plan was reviewed against the specification before design work, by working concrete cases through it at the worst corner with real loads. A second reading of the plan added five cases (C1 to C5). Each finding below has its failing case, its severity, the fix in the circuit or the reason for none, and the bench or run that covers it with its result now.

Results in the sections up to "Earlier changes of the plan" are from the sign-off run of 2026-12-25 (``make test`` on a clean clone, the core extracted from its layout), unless a row names another run. The newest section gives results from the clean-clone CI run of 2026-12-26 at commit c5e0084 and from ``make test-record`` on commit cba5dc5, and the three before it from the clean-clone CI run of 2026-12-26 at commit 3b04808. Where a row of an earlier section was changed by a later one it says so. "Not run yet" means that nothing in the project covers the case so far.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - R1
     - The test capacitors are never cleared, so each pad sample keeps about a tenth of the previous one and misses its held value by about 40 mV at 1.27 MHz.
     - serious
     - The test capacitors are cleared to ``vcm`` in the hold of the cycle before the selected one (``tclr``, ``tclear``).
     - Function bench, two decimated samples of opposite sign 640 ns apart, 0.956 mV at tt and at most 1.032 mV over the corners (last clean-clone CI run of 2026-12-25). On a synthetic record with the clear missing, the post script reads more than 5 mV (its unit test). Met. The model's test-mode record (8192 samples, 3903 cycles, decimated by 64, clear included) reads 69.34 (ss_cold) to 89.77 (ff_hot) dBc over the corners in the same run.
   * - R2
     - At track start ``a`` sits at the common mode while the gate is at the input plus k vdd, which reaches 1.95 V or more at ff_hot with the input at 1.15 V and k of 0.9 or more.
     - serious
     - k between 0.80 and 0.87, and the main switch sized for the lower drive at ss_hot.
     - Stress bench, input at 1.15 V at every track start, clock started 20 ns after the supply ramp; the gate_to_a row holds the largest gate voltage over the ``a`` nodes at 1.9 V: 1.742 V at worst over the CI corners, on the extracted core. Met.
   * - R3
     - An nfet charger pumped to twice vdd sees 2.08 V at ff_hot, and a pfet charger forward-biases its vdd diffusion.
     - serious
     - nfet charger pumped to at most vdd + 0.9 V, with a diode-connected keeper from vdd.
     - Same stress bench. The chargers peaked at 1.09 V gate-source and 1.42 V gate-drain, the keepers at 0.84 V (same ff_hot run). In the sign-off run the bootstrap pfet between gate and top plate reads 2.30 V drain-source at hold start at ff_hot. Open and listed under stress_vds.
   * - R4
     - Nodes released from vss dip below it, and kit cells driven by fast edges overshoot vdd, so the junction row cannot read 0 mV.
     - serious
     - Half-size dummies on released nodes and release ordering; the scan keeps every device; an inherent overshoot goes the three-attempt way.
     - The stress post script names the worst device for each figure, for all devices, our own and the kit cells. Junctions: 0.46 V at ss_cold on a kit cell's stack node; our own devices 95 to 112 mV, on the test sampler's reference-gate stack node. Open and listed.
   * - R5
     - A plain transmission gate leaks up to 1 nA at ff_hot, and 1 mV of droop over 500 ns gives HD3 near -53 dBc at the tester.
     - serious
     - T-switch with its middle node driven from the pad, and a droop term in the model.
     - The pads bench prints the droop scaled to 640 ns under a project row of 0.3 mV: 0.060 to 0.184 mV over the corners (last CI run). The reference T-switch is built. The droop is not leakage. Copies of the pads run showed that it comes from the pad buffers' pfet input pairs, whose fold nodes are still charging after test entry and pull the plates through the pairs' gate capacitance (doc/failures.md). The model now takes its droop from a transient block of five test-path copies that enter test mode from bias-off and hold a decimated sample, fitted per side as a cubic in plate level: 0.151 mV over 640 ns at tt against 0.184 mV in the pads bench (same run). At ss_cold the cubic misses the drift by up to 104 V/s between the levels that the bench's samples visit (same run), about 0.07 mV over 640 ns. Met.
   * - R6
     - Where both input pairs conduct the buffer's gm doubles, so a buffer sized for the range edges runs twice as fast mid-range with less phase margin.
     - serious
     - 3 to 6 MHz over the range at every corner, output stage of 170 uA or more.
     - Loop bench at 0.65, 0.9 and 1.15 V at every corner: phase margin 69.0 deg or more, gain margin 37.8 dB or more, unity-gain bandwidth 3.8 to 5.2 MHz. Output stage 300 uA. Met.
   * - R7
     - The n-to-p handover inside the pad band turns pair mismatch into an offset step, for a median test-path SFDR of 49 to 62 dBc.
     - serious
     - Handover below the pad band by tail steering, large-area pairs.
     - Tail steering is built, and the pfet pair carries 0.06 to 0.17 uA across the pad band against a 10 uA tail (loop bench). The buffer offset bench holds the offset's largest deviation from a line across the pad band at 0.26 mV over 30 mismatch samples (0.246 mV). The model command runs the same offset-against-input sweep over 30 mismatch samples at each corner and takes the worst draw into its test-mode record: 69.34 (ss_cold) to 89.77 (ff_hot) dBc, over the 60 dBc row (last CI run). Met.
   * - R8
     - A model without the early switch misses the transistors by far more than 2 dB, and a loose reltol puts the numerical floor near the spurs.
     - serious
     - The model carries the early switch's current; transistor records at reltol 1e-5 with a maximum step.
     - The sfdr deck runs a linear RC network through the same run: its floor was 137 to 142 dBc against circuit spurs at 59.7 to 91.1 dBc, so at least 45 dB under them, and the post script fails a floor less than 10 dB under. The model carries the early switch's current against ``xp - xn`` and integrates its turn-off. Agreement with the transistors' record at each corner (last CI run of 2026-12-25): 0.15 dB at ss_cold, 0.23 dB at ss_hot_rc_low, 1.14 dB at ss_hot, 2.25 dB at ff_hot and 4.44 dB at tt. Within 2 dB at the three slow corners. Three attempts are recorded in doc/failures.md. Open and listed.
   * - R9
     - A function bench that waits a full decimation period before ``tvalid`` takes 6.5 min a corner, as do stress and pads.
     - serious
     - First decimated sample within four cycles of entry, per-bench budgets, faults on short benches.
     - The time of each bench is in the README. The last clean-clone CI run of 2026-12-25, with the drawn core, the model, the logic bench, the flow and the four faults, took 23.4 minutes on 8 cores, within the 30 minutes, and 171 CPU minutes, over the 160 CPU minute budget (27.6 minutes and 204 CPU minutes in the run before it, with the same figures). The function, startup and power benches run at the default tolerance, the startup and power runs are shorter, the model's droop block stops its clock through the hold, and the faults are aimed at the loop, power, logic and LVS checks. Three transistor records a corner remain, because benches share no results, and looser settings on them moved the sfdr figure (doc/failures.md). The CPU budget is open and listed (ci_budget).
   * - R10
     - If the controller's clock-to-q beats the generator's hold fall, ``tsel`` rises while the previous hold is still high and ``tsamp`` glitches.
     - minor
     - The controller is clocked by the rising edge of ``trk_e``.
     - The controller is clocked by ``trk_e``. The function bench at ff_hot reads 1.032 mV with both decimated samples (last CI run), and the pads bench holds the gaps between the sampler's phases at 138.8 ps or more there. The logic bench checks that outputs change only on a rising clock edge or at reset, on the RTL and on the gate netlist: 0 failures over 1248 checks. Met.
   * - R11
     - Raised at cycle 50, ``tvalid`` comes 490 ns after the sample, before the pads are due.
     - minor
     - ``tvalid`` from 52 cycles after the selected cycle.
     - The controller raises ``tvalid`` 52 cycles after the selected cycle, and the function post script reads the pads only while ``tvalid`` is high. The logic bench checks that ``tvalid`` rises exactly 52 cycles after ``tsel`` and holds until the next ``tclr``, and the planted fault that raises it one cycle early is caught by it (0 failures over 1248 checks on the clean design). Met.
   * - R12
     - The noise basis leaves out the top-plate load and the hold switch's loop.
     - minor
     - Ch = 1.5 pF; hold-phase .noise added, referred to the input.
     - Noise bench (an estimate): 144 to 182 uV input-referred, largest at ss_hot, under the 200 uV stretch row. The ``op`` of the track network needs ngspice's transient fallback, which the sign-off run notes.
   * - R13
     - The hold switch has about 0.8 V of gate drive at 0.9 V against a threshold near 0.8 V at ss_cold.
     - minor
     - Its own budget of 1.5 kohm at ss_cold.
     - The hold switch is now lvt and 10 um wide, about 1.2 kohm at ss_cold. Settle bench 0.024 mV at ss_cold. The function bench at ss_cold misses for other reasons (listed).
   * - R14
     - With the mirror off, an open ``iref`` path drives the pin to the source's compliance.
     - minor
     - The current is steered to vss in normal mode.
     - In normal mode the power bench reads the ``iref`` pin at 3.9 mV, fed from a pfet mirror with the supply's compliance. Met.
   * - R15
     - With Ch = 2 pF the held ``x`` range leaves only 12 mV to the buffers' range.
     - minor
     - Ch = 1.5 pF.
     - Ch = 1.5 pF. The held common mode sits 30 to 70 mV under ``vcm`` after the main switches' injection, so with a full-scale sample at ss_hot the lower pad reads 0.642 V, just under the buffers' 0.65 V range (pads bench). The pad still settles, to 0.02 mV. Open and listed (pad_range).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - C1
     - The function bench compared each pad with its own test capacitor, so a missed clear, a late ``tsamp`` or a leaking T-switch would pass.
     - serious
     - Each pad sample is compared with alpha times the held value expected from the input, with alpha fitted within the range the capacitors allow (0.66 to 0.75 for the bottom-plate sampler), on two samples of opposite sign 640 ns apart. Fixed.
     - Tests cover a missed clear, a pad gain of half and of 0.86 and a swapped sign. The row reads 0.956 mV at tt (last CI run). Fixed.
   * - C2
     - The model's test path has ideal switches, while the T-switches' injection is strongly nonlinear, so the 60 dBc row could pass with the pads short of it.
     - serious
     - The model's test path is to take the held voltage against input from a clear, share and open sweep of the transistor test sampler at each corner. Still open and listed.
     - The model command runs a clear, share and open sweep of the transistor test sampler on the extracted core over the pad band at each corner, and the model's test path takes its held voltage against input from it. In the CI run before the change the sweep showed a compressive transfer at ss_cold (59.89 dBc), from a clear that left 0.61 % of the previous sample and a reference switch that had not settled the plate. With wider clear switches and outer reference devices, and dummies on ``vcm``, the model's test-mode SFDR reads 69.34 (ss_cold) to 89.77 (ff_hot) dBc (last CI run of 2026-12-25). Met.
   * - C3
     - Nothing made the sfdr bench use the extracted core, so a schematic record could pass the main row.
     - serious
     - The rule is in the sfdr bench's description. Not built yet and listed.
     - Built: the sfdr and core decks read the boosted gate by its flat extracted name, so a run on the schematic fails. Fixed.
   * - C4
     - Plain complementary pairs hand over inside the pad band, and no row saw it.
     - serious
     - Tail steering sends the pfet pair's tail current to vss above a level set by an lvt diode, so the pfet pair is off across the pad band; the loop bench prints the pfet pair's current across the band at every corner. Fixed.
     - Loop bench at every corner: pfet pair current in the band 0.06 to 0.17 uA. Fixed.
   * - C5
     - The crossings left out fast transistors with high passives, which raise k and the gate-to-``a`` voltage of the main switch.
     - serious
     - Slow transistors with low passives are a corner of the CI run; fast transistors with high passives were run once in a whole run. Fixed.
     - A short core-only run at ff, 1.89 V, 100 C with high MIM capacitance read 1.74 V gate-to-``a`` against 1.61 V with low capacitance. `make crossings` of 2026-12-25 on the extracted core (doc/crossings.md): ff_hot_rc_high reads 1.731 V gate-to-``a``, and the highest of the seven crossings is 1.876 V at ss_cold_high_vdd, under the 1.9 V row. ss_hot_rc_low is a CI corner. Fixed.

Review of the first whole circuit
---------------------------------

The first whole circuit was run in CI on a clean clone, and its netlists, benches and waveforms were read, with diagnostic runs of the sfdr and function decks at ss_cold on copies of the schematic. The plan was changed for each case below. Results are from the sign-off run of 2026-12-25 on a clean clone, with the core extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - V1
     - The T-switch opened onto the held test capacitor, so its level-dependent channel charge raised the pads 8 to 24 % above the shared value (function 13.8 mV at tt).
     - serious
     - One sampler for both sides samples the test capacitors bottom-plate. A reference switch holds ``t`` at ``vcm`` and opens first, one gate after the rising clock, then the sample T-switch opens, then a readout switch joins ``sp`` to ``sn``. Dummies on ``t`` and ``s`` take back the switches' charge.
     - Function bench at every corner on the extracted core: 0.956 mV at tt, at most 1.032 mV (ff_hot), last CI run, pads compared with alpha times the expected held value, alpha fitted within 0.66 to 0.75 (0.70 at tt). The pad buffer's input pair was shrunk and given a 3 fF cancelling capacitor, because its gate charge carried 7.3 % of the previous pad sample (doc/failures.md). Met.
   * - V2
     - The 26 um early switch has little overdrive at ss_cold, and its resistance, modulated by the sampling current, gave HD3 at -59.7 dBc on the schematic.
     - serious
     - The early switch is 64 um of nfet_01v8_lvt, 98 ohm at ss_cold with ``x`` at 0.86 V (26 um read 244 ohm).
     - sfdr on the extracted core: 71.16 dBc at ss_cold, 78.9 to 90.9 dBc at the other CI corners; core_sfdr on the core alone 71.16 dBc at ss_cold (th_core run of the last clean-clone CI run of 2026-12-25, SIGNOFF PASS). The schematic read 78.8 dBc at ss_cold before drawing. Met.
   * - V3
     - From a hold-phase start at ss_cold the top plates' common mode took about 30 cycles to reach ``vcm`` and the held difference was halved meanwhile. The start-up bench missed it.
     - serious
     - Ties of 4 um. The start-up bench runs both ways (clock through the supply ramp, clock starting after it) with an input that alternates full scale every cycle, and prints the common-mode error after two cycles.
     - Start-up bench, both ways, on the extracted core: 3 cycles at ss_cold, 1 to 2 elsewhere; the common-mode error after two cycles reads 8.4 mV at ss_cold (signoff sim run). Function at ss_cold 1.167 mV. Met.
   * - V4
     - The boost capacitor's top plate reached about 1.57 V of 1.71 V in hold at ss_cold.
     - serious
     - An lvt charger of 12 um, and a charger gate pump sized on the extraction (pump capacitor 2.9 um, pump_b capacitor 2.75 um, which the pair needs to start at low capacitance). A boost bench prints the top plate's drop under vdd at the end of every hold phase and the charger gate's rise over vdd.
     - Boost bench on the extracted core (signoff sim run at five corners): top plate 4.6 mV under vdd at ss_cold, 48.6 mV at ss_hot_rc_low, charger gate at most 0.88 V over vdd. Met.
   * - V5
     - Own devices overstressed: the bootstrap pfet saw 2.22 to 2.30 V drain-source at hold start, the pgate pull-up's drain and the clock generator's test gates forward-biased by 0.15 to 0.17 V, a delay load saw 1.98 V.
     - serious
     - The gate is precharged from vdd at track start and discharges into the bottom plate at hold start, with a bottom-plate tie driven from the discharge node. The dummies driven by opposite phases were removed, because each released node is now held through the gap. A vdd line shields ``trk`` from ``hold`` in the drawn core. In the clock generator and the test sampler, stack order, small gate loads and half-size dummies on the test gates' select nodes. The stress post script prints our own devices and the kit cells apart, with project rows on our own devices and on the gate-to-``a`` voltage (1.9 V).
     - Stress bench, own devices: the bootstrap pfet no longer sets the figure, and the gate-to-``a`` row reads 1.742 V at worst (met). Own devices then still reached 1.99 V at ff_hot. After X1 and X2 they read 1.9432 V at worst and forward-bias by 53.9 to 63.1 mV (CI run of 2026-12-26): the stress rows are met, and the junction row stands as out of reach with three records.
   * - V6
     - The controller's kit cells forward-biased stack nodes by 0.44 to 0.52 V and saw up to 2.30 V.
     - serious
     - The kit cells are simulated from their extracted layout. A kit clock buffer ahead of the controller and a mapping to two-input cells were tried and not kept (doc/failures.md). The floating stack nodes are inherent in the kit's stacked cells, so the locked stress rows stay unmet on the kit cells, and our own devices have their own rows.
     - Stress bench: the kit cells read 2.08 V and 0.37 to 0.46 V of forward bias, with three attempts recorded. Open and listed as unmet on the kit cells.
   * - V7
     - The sfdr, settle and offset decks loaded the outputs with 0.5 pF only, and the lower pad read 0.642 V at ss_hot.
     - minor
     - Those decks, and the core deck, carry the parked test sampler and the routing estimate of ``track_hold``. The readout switch sets the pad common mode to ``vcm`` (W2). The pads bench prints the pad band.
     - Settle 0.064 mV at worst and offset 1.0 mV at tt with the product's loads; core_sfdr met. The pad band is held by project rows from the pads bench (0.73 to 1.09 V in the sampler's runs at tt, ss_cold, ss_hot and ff_hot). Met.

Review of the changed plan
--------------------------

One fresh reader, given only the specification and the changed plan, worked the new test path and budgets by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - W1
     - The pad polarity could be read as the sampler on ``xn`` driving ``padp``, which gives pads of the wrong sign.
     - serious
     - Stated by port: the side of the sampler on ``outn`` drives ``padp``.
     - Function bench: pads of the same sign as the held value, alpha 0.70 at tt; the post script's swapped-sign test. Met.
   * - W2
     - With each ``s`` returned to ``vcm`` at readout, ``t`` carries the held common mode's error, and the top pad reaches 1.12 to 1.13 V at ff_hot.
     - serious
     - The readout joins ``sp`` to ``sn``, keeping the pair's common mode, so the pad common mode is ``vcm``.
     - Pads bench prints the pad band under project rows of 0.70 to 1.10 V; the sampler's runs read 0.73 to 1.09 V. Met.
   * - W3
     - At k = 0.87 the formula gives 1.99 V gate-to-``a`` at ff_hot once the switch's injection is counted.
     - serious, checked
     - No change. The stress bench holds the figure at every corner under its own row of 1.9 V.
     - Stress bench, gate_to_a row: 1.742 V at worst over the CI corners. Met.
   * - W4
     - The pads bench needs about 121 whole-circuit cycles and cannot fit 5 minutes.
     - minor
     - Budgeted at about 8 minutes; the whole run's CPU time is watched.
     - CPU time of the whole run in the README.
   * - W5
     - The ties cannot bring ``x`` within 1 mV of the settled ``vcm`` in two cycles, because their first charge bumps ``vcm``.
     - minor
     - The start-up budget is stated on the held difference and on ``x`` within 20 mV of ``vcm`` after two cycles.
     - Start-up bench prints the common-mode error after two cycles (8.4 mV at ss_cold).

Earlier changes of the plan
---------------------------


The plan was changed to park the test capacitors at ``vcm`` in normal mode, to make the early switch, the ties and the hold switch lvt, to stiffen the ``vcm`` divider to 5 kohm a side, and to add a fifth corner (ss_hot_rc_low). The changed plan was then reviewed with only the specification and the plan in hand, and the cases below were worked from them. One small DC circuit was simulated at ss_cold and ff_hot to size the lvt switches and the park device (found no fault), and the rest was worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - F1
     - The fifth corner pairs slow transistors with low passives, while track, hold and pad settling are worst with high passives.
     - minor
     - Already handled: the locked corners ss_cold and ss_hot carry high resistors and capacitors and ff_hot low ones, so the fifth corner adds the opposite direction. It showed a gain-margin case on one buffer of the loop bench, which was traced to the bench's 1 GH inductor break giving a numerically noisy ac solution under the sign-off's ngspice settings; the bench now breaks the loop with a replica buffer and a copying source (doc/failures.md).
     - The fifth corner runs in CI; every row met there except those that also miss at a locked corner.
   * - F2
     - With high MIM capacitance at ff_hot, k rises to about 0.88 and the gate-to-``a`` voltage to about 1.92 V by the plan's formula.
     - minor
     - Already handled: the drawn k is lower than the plan's, and the crossing was simulated.
     - 1.74 V in the core-only run above.
   * - F3
     - The first decimated sample after entry starts from a pad at vss, a step of up to 1.1 V, which a Miller buffer of 2 to 4 V/us cannot settle to 1 mV in 500 ns at ss_cold.
     - serious
     - The pads and the test capacitors are parked at ``vcm`` in normal mode, so the first step is a quarter volt at most.
     - Fixed after the review by parking the pads, then changed by Y1: the pads bench now enters test mode with the pads at vss and reads 0.055 mV or less at every corner (CI run of 2026-12-26), the buffers slewing from vss. Met.
   * - F4
     - Five corners and the model's record leave little of the 30 minutes.
     - minor
     - Watched: the whole run is timed in CI.
     - 200.5 CPU minutes and 26.8 minutes of wall time for the clean-clone CI run of 2026-12-26 (171 and 23.4 on 2026-12-25); within the 30 minutes, over the 160 CPU minute budget, listed as ci_budget (X5).

A second change parked the pads at ``vcm`` too, in place of the pull-down to vss. It was reviewed in the same way, with a small circuit of the divider, the parking devices and the pad loads simulated at four corners, and these cases were found. The parking devices read 31 to 60 kohm rather than the 100 kohm first written, and the comment in the pad buffer was corrected.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - P1
     - At power-up the pads' 20 pF, parked through 30 to 60 kohm, pull ``vcm`` about 0.1 V low for several microseconds, so single-ended outputs settle late.
     - minor
     - Fixed by X3: the pads are parked at ``vpark``, a divider of their own.
     - Start-up bench of the clean-clone CI run of 2026-12-26: common-mode error at most 15.86 mV, and ``vcm`` 2.2 to 3.4 mV under half the supply at the last read (start-up runs of 2026-12-26). Met.
   * - P2
     - A tester driving a pad in normal mode drags ``vcm`` by up to 0.26 V through the parking device.
     - minor
     - Fixed by X3: a tester pin on a pad now drags only ``vpark``.
     - ``vpark`` against ``vcm`` in the pads bench, 0.0095 mV at worst (CI run of 2026-12-26). Met.
   * - P3
     - On a fast supply collapse the charged pads forward-bias the output pfet's drain into the well.
     - minor
     - No fix. The stress rows cover power-up, not power-down.
     - Worked by hand, not simulated.

Review after the third landing
------------------------------

The whole sign-off was run on a clean clone of the landed design with an empty home folder, and the stress bench's waveforms at ff_hot were scanned for every device of our own. Two tones that no bench runs (63 and 53 cycles in 128 at ss_cold, through the extracted core) read 71.13 and 74.62 dBc. Results now are from the clean-clone CI run of 2026-12-26 (``CI=true bash .ci/run`` at commit 3b04808) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - X1
     - In the decimated cycle the test sampler's reference NOR saw ``sel_b`` rise after ``clk``. The stack node floated at vdd and took the channel charge of the pfet at the vdd end, 102 mV over vdd at ff_hot, so the output-end pfet saw 1.999 V.
     - serious
     - The test sampler's reference, inner and outer gates take the source of their clock pfet from a driven select node (``sel``, ``samp``), so no stack node floats. In every gate the input that toggles every cycle sits at the output end, and an input that changes once in 64 cycles sits at the rail end, moving while the other device conducts or beside a half-size dummy.
     - Stress bench, own devices: 1.9432 V gate-source, gate-drain and drain-source at ff_hot, 1.7635 V or less at the slow corners. The worst own device is now in the core or the generator, none in the test sampler. Met.
   * - X2
     - 30 of our own devices exceeded 1.95 V at ff_hot and 106 exceeded 1.93 V. Large drivers with 50 ps edges coupled through their overlap onto lightly loaded nodes of the test sampler, the clock generator and the bias block.
     - serious
     - Internal drivers sized near a fanout of four, gate loads on fast lightly loaded nodes, slower ``tclear`` and ``tsamp`` drivers, and a damped clock input in the generator (doc/failures.md, "Own devices under 1.95 V").
     - Own stress rows met at every CI corner (1.9432 V at worst, ff_hot). At the 1.89 V crossings, one stress run each (2026-12-26): 1.9477 V at ff_cold_high_vdd on the final circuit, 1.9445 V at ss_hot_high_vdd, 1.9432 V at ff_hot_rc_high, and 1.9515 V at ss_cold_high_vdd on the core's tie gate, which is listed in ``signoff/pending``. The slower generator cost the test-mode SFDR 8 dB at ss_cold (61.68 dBc, row met) and the record 0.9 dB (doc/failures.md).
   * - X3
     - The pads were parked at ``vcm``. At power-up their 40 pF pulled ``vcm`` about 0.1 V down for microseconds, and a tester pin driving a pad in normal mode moved the core's common mode.
     - serious
     - A second divider in ``vcm_ref`` (twenty units of the common-mode divider's resistor a leg) gives ``vpark``, which parks the pads through their park devices. ``vcm`` no longer sees the pads.
     - ``vpark`` within 0.0095 mV of ``vcm`` and at most 17.93 uW (ff_hot), the start-up bench's common-mode error at most 15.86 mV (ss_hot_rc_low) against 20 mV. In the start-up runs of 2026-12-26 ``vcm`` sat 2.2 to 3.4 mV under half the supply at the last read, against about 60 mV low with the pads on ``vcm``. Met.
   * - X4
     - The model read 4.44 dB high at tt and 2.25 dB low at ff_hot, and its HD3 phase at tt was 2.5 rad off the transistors', so its third-harmonic mechanism was not the one that set the record.
     - serious
     - The model bench prints HD2, HD3 and HD5 of the model and of the record with the phase between them. The inputs' and bottom plates' capacitances come from a charge block with the boost circuits working, and the held transfer is fitted on normal cycles. A model of the top plates' common-mode ripple brought the HD3 phase at tt within 0.45 rad but moved ss_cold by 4.5 dB and was taken out again (five attempts in doc/failures.md).
     - Model agreement 6.09 dB at tt, 2.78 dB at ss_hot and 3.72 dB at ss_hot_rc_low, 0.87 dB at ss_cold and 0.25 dB at ff_hot. Open and listed. The HD3 phase still lies about 2 rad off at tt.
   * - X5
     - The run took 157 to 171 CPU minutes against 160, before the power-down bench and the other drawn blocks.
     - serious
     - The pads bench takes a 200 ps step limit, which moved no figure at tt. CPU minutes per bench are written into the README from each run by ``scripts/run_times.py``.
     - 26.8 minutes of wall time and 200.5 CPU minutes on 8 cores (GNU time), within the 30 minute budget and over the 160 CPU minute one. The model command grew with its charge block and normal cycles. Open and listed (``ci_budget``).
   * - X6
     - The junction rows ask for zero forward bias, but a node held at a rail by a conducting device sits past it by the overlap current times the device's resistance whenever an input edge couples in.
     - serious, out of reach
     - The own junction row carries its three recorded attempts as out of reach and stays printed with its figure. Our own nodes keep the 50 mV overshoot budget.
     - Own junctions 53.9 to 63.1 mV over the corners, down from 95 to 112 mV, on the core's ``pgate`` and tie gate. Printed as out of reach with three records in doc/records/own_junctions/.
   * - X7
     - The controller's kit cells reach 2.08 V gate-source and 2.25 V drain-source on their stack nodes at ff_hot.
     - serious, out of reach
     - The locked stress rows carry the three attempts. Our own devices are held by their own rows.
     - Stress bench: the kit cells read 2.08 V at ff_hot. The locked rows' attempts are sentences where signoff reads file paths, so the items cannot be judged as out of reach and stand in ``signoff/pending`` with a ``tool:`` reason.
   * - X8
     - Over four fixed-seed mismatch samples at ss_cold the sfdr record read 67.39 to 71.48 dBc, the spread all in HD3.
     - serious
     - The devices whose mismatch moves HD3 are to be found one group at a time, and the design changed so that the worst of ten samples reads at least 70 dBc on the extraction.
     - Not run yet. ``make sfdr-mismatch`` does not exist yet.

Review of the plan for power-down, ``vpark`` and more drawn blocks
------------------------------------------------------------------

One fresh reader, given only the specification, the changed plan and this record, worked power-down, ``vpark``, the amplitude sweep, the device budgets and the CPU budget by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - Y1
     - Under 20 uW ``vpark`` has about 40 kohm of source resistance, so after power-up or a long power-down the pads sit near vss, and a first decimated sample soon after entry starts 0.25 to 0.9 V low. A pads bench started from a parked operating point cannot see it.
     - serious
     - The pads bench enters test mode right after power-up, with tester pins holding both pads at vss until 1 ns before entry, and meets the pad rows on that first sample. A latch in the test sampler holds the outer reference devices closed from the clear to the sample, so the reference T-switches' middle nodes draw their charge from ``vcm`` a cycle ahead of the sampling instant.
     - Pads bench at every corner from pads at vss (at most 0.037 V at entry): lowest pad 0.7145 V at ss_cold, highest 1.0755 V at ff_hot, settling at most 0.055 mV, droop at most 0.201 mV (ss_cold). Met. Without the latch the lowest pad read 0.687 V at ss_cold (doc/failures.md).
   * - Y2
     - With the clock running in power-down, the test samplers' delay chains and the generator's input inverter toggle at 100 MHz, about 12 uA at tt against 2 uA.
     - serious
     - ``clk`` gated by ``pd`` in one input stage that feeds the generator and both test samplers.
     - Not run yet. Power-down is not built yet and stands in ``signoff/pending``.
   * - Y3
     - The run's 157 to 171 CPU minutes, plus a power-down bench and four more drawn blocks, would come to 186 to 219.
     - serious
     - The pads bench keeps its length (20 ns more for the supply ramp) and runs with a 200 ps step limit. No bench lost a corner.
     - As X5.
   * - Y4
     - The rule "first-switching input at the rail end" would put ``clk`` at the vdd end of the reference NOR, so the 0.1 V kick of once in 64 cycles would come every cycle.
     - serious
     - Stack order set gate by gate as in X1. The stress post script prints each stack node's worst excursion apart for power-up, ordinary cycles and ``tclear`` and ``tsamp`` cycles.
     - Stack nodes at most 47.1 mV past a rail at ff_cold_high_vdd and 50.9 mV at ss_cold (stress bench runs of 2026-12-26). Own stress rows met.
   * - Y5
     - The model is noiseless, so its amplitude sweep would print 110 to 150 dBc at -40 dBFS with SINAD equal to THD.
     - serious
     - The sweep adds the corner's noise estimate as fixed-seed samples, labelled as an estimate.
     - Not run yet. The amplitude sweep is not built yet and stands in ``signoff/pending``.
   * - Y6
     - A device whose source is kicked 0.10 V over vdd and whose drain sits 7 mV under vss meets a 50 mV node budget yet reads 2.00 V.
     - minor
     - The stress post script names the worst own device with each terminal's excursion past a rail and prints the largest two-terminal sum (``own_rail_sum_mv``).
     - Largest two-terminal sum 53.9 mV at ff_hot and 57.8 mV at ff_cold_high_vdd, but 63.3 mV at ss_cold on the core's tie gate, over the 60 mV budget (stress bench runs of 2026-12-26). Open, with the crossing in ``signoff/pending``, because the tie gate lies in the drawn core.

A designer's reading of the netlists and benches
------------------------------------------------

One fresh reader went through every block, bench, post script and document, as at a design review, and ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - Z1
     - No bench printed the clock phases, so the ``trk_e`` to ``trk`` lead and the ``trk`` to ``hold`` non-overlap, on which bottom-plate sampling rests, were never measured.
     - serious
     - The stress bench, which runs the whole circuit at every corner, prints the ``trk_e`` to ``trk`` lead and both non-overlaps at the core's inputs over every cycle. Rows of the project's own: lead 150 to 300 ps, each non-overlap at least 150 ps.
     - Lead 178.1 ps (ff_hot) to 281.3 ps (ss_cold), non-overlap at least 284.9 ps (``trk`` falling to ``hold`` rising) and 287.7 ps (``hold`` falling to ``trk`` rising), both at ff_hot. Met.
   * - Z2
     - The sfdr, core, settle and offset decks drove ``trk_e`` without the controller's clock pins and wiring, and the clock generator, the reference and the bias block carried no estimated wiring.
     - serious
     - Those decks load ``trk_e`` with 26 fF for the controller's thirteen clock pins (24 to 26 fF of charge per edge, measured with the gate netlist in the settle deck at tt, ss_cold and ff_hot) and 10 fF of route. The clock generator, the reference and the bias block carry estimated wiring on their phase, reference and bias lines.
     - sfdr 70.12 dBc at ss_cold on the extracted core, core_sfdr 70.12 dBc. The generator's wiring estimate alone cost 0.17 dB there (doc/failures.md). Met.
   * - Z3
     - The boost top plate's drop, the charger gate's lift, the buffers' unity-gain bandwidth and the start-up common-mode error were printed but held by no row.
     - serious
     - Rows of the project's own at the plan's budgets: ``boost_top_drop`` (50 mV), ``boost_charger_lift`` (0.9 V), ``buffer_ugb_low`` and ``buffer_ugb_high`` (3 to 6 MHz), ``startup_cm_error`` (20 mV).
     - Boost top plate at most 48.95 mV under vdd (ss_hot_rc_low), charger gate at most 876.5 mV over vdd (ss_cold), buffer bandwidth 3.11 to 4.72 MHz, start-up common-mode error at most 15.86 mV. Met.
   * - Z4
     - The start-up bench counted a cycle as settled at 1 mV of the held output, about 1.4 mV at the input.
     - minor
     - The held error is divided by the gain fitted in the same run, so the 1 mV criterion applies at the input.
     - Start-up row 3 cycles at ss_cold, 1 to 3 elsewhere. Met.
   * - Z5
     - The noise bench held the boost charge with ideal sources, typed its capacitances and reported the larger of kT/C and the .noise figure.
     - minor
     - The gain is measured in a transient with an alternating input, the hold capacitance from an ac run of its four units at the corner, and the top plate's load as Ch(1 - g)/g. kT/C, the track network's .noise integral and the hold loop's are printed, and the estimate is kT/C and the hold loop's root sum of squares. The bench and the datasheet state that bench sources hold the boost charge for the small-signal analysis.
     - Noise estimate 127.3 to 170.0 uV over the corners (stretch row of 200 uV). Met.
   * - Z6
     - The review table, the README and the datasheet disagreed with the run that they named, and a pending reason claimed three attempts where two were recorded.
     - minor
     - ``make results RUN=...`` writes the README's results and run-time tables and the datasheet's corner table from the run's reports and run folders (``scripts/results_table.py``, ``scripts/run_times.py``, with unit tests). The review table and the pending reasons were read against the same run.
     - The README's and the datasheet's tables name the run that made them. The review table and the pending reasons were read against the CI run above.
   * - Z7
     - Sizing comments disagreed with their devices, and several comments carried history.
     - minor
     - Comments give the reason for each size as drawn, and the history moved to ``doc/failures.md``.
     - Comments of the core, the bootstrap switch, the benches, the test sampler and the pad buffer read against their devices. Done.

Review of the test path's sample timing
---------------------------------------

The test sampler's T-switches now close two gates after ``tsamp``, which rises two gates after the clock falls, where they waited for ``hold`` before, and their nfets are 8 um. One fresh reader, given only the specification and the changed plan, worked the timing, the charge on the plates, the model's fit and the records through, with small decks of its own. T1 is the fault that led to the change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - T1
     - Transistors' test-mode record at ss_cold 56.17 dBc: the shared hold still settling at the clock edge.
     - serious
     - ``tsamp`` gated from ``clk_b``, T-switches two gates later, 8 um nfets.
     - ``test_plate_sfdr``: 68.18 dBc at ss_cold to 96.25 dBc at ff_hot. ``make test-record``: 65.67 dBc at ss_cold (56.17 dBc before). Met.
   * - T2
     - Readout opening and T-switch closing both two gates after ``tsamp``, which can overlap and short ``xp`` to ``xn`` through both switches.
     - serious, checked
     - Both paths are three gates deep, and the T-switches' follows ``samp``, which carries an 8/1 um load, so the readout opens first. A 2/0.5 um load on ``samp_b`` widens the gap at fast corners.
     - ``test_phase_gap_close`` at every corner: 137.5 ps at worst (ff_hot). At the crossings (pads bench, one run each on commit c5e0084): 153.6 ps at ff_cold_high_vdd and at ff_hot_low_vdd, 202.6 ps at ss_cold_high_vdd. Met.
   * - T3
     - Read as 24 cycles, the plate block would give five samples, all on one side of the swing, for nine coefficients.
     - serious, checked
     - The block runs 24 sample cycles (96 cycles), 22 of them fitted. The fit now fails with fewer than twice as many samples as terms, with a rank deficit, or with samples that miss either end of the swing.
     - Unit tests on a synthetic tone block, one of which cuts it to seven samples and must fail. Met.
   * - T4
     - The plate transfer is fitted on one tone, and the clear's memory would be counted twice.
     - minor
     - The memory from the staircase, which CI runs at each corner, is taken off the plates before the fit. The transfer is stated to hold for the record's tone and amplitude (``doc/failures.md``).
     - ``test_extract.py`` recovers a known memory from a staircase, and a known transfer and slope term from a tone block with that memory taken off. Done.
   * - T5
     - Nothing compares the model with transistors in test mode, and the CI row sees neither the buffers nor the whole circuit.
     - minor
     - ``make test-record`` runs the whole circuit. Its figure is set beside the model's and the plate block's at ss_cold in the datasheet. No gated agreement, because the model takes the buffers' worst mismatch draw.
     - At ss_cold the whole circuit's record reads 65.67 dBc, the plate block 68.18 dBc and the model 64.82 dBc (datasheet, "Test mode"). Done.
