.subckt vcm_ref vcm vpark vdd vss

* COMMON-MODE DIVIDER
* About 5 kohm each, 0.32 mW at tt. The ties charge both top plates from vcm
* after the clock starts, so the source is 2.5 kohm, near 5 ns with the
* decoupling capacitor. At 20 kohm vcm fell to 0.74 V and was still 75 mV
* low 180 ns later.
xupper vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xlower vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=10.6

* DECOUPLING
xdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* PARK DIVIDER
* Twenty units of the common-mode divider's resistor in each leg keep it under
* 20 uW at every corner (17.9 uW at ff_hot, pads bench, 2026-12-26). The pads
* see about 50 kohm through it at tt, and only the park devices load vpark.
xpark_upper1 vdd park_upper1 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper2 park_upper1 park_upper2 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper3 park_upper2 park_upper3 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper4 park_upper3 park_upper4 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper5 park_upper4 park_upper5 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper6 park_upper5 park_upper6 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper7 park_upper6 park_upper7 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper8 park_upper7 park_upper8 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper9 park_upper8 park_upper9 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper10 park_upper9 park_upper10 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper11 park_upper10 park_upper11 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper12 park_upper11 park_upper12 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper13 park_upper12 park_upper13 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper14 park_upper13 park_upper14 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper15 park_upper14 park_upper15 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper16 park_upper15 park_upper16 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper17 park_upper16 park_upper17 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper18 park_upper17 park_upper18 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper19 park_upper18 park_upper19 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_upper20 park_upper19 vpark vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower1 vpark park_lower1 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower2 park_lower1 park_lower2 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower3 park_lower2 park_lower3 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower4 park_lower3 park_lower4 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower5 park_lower4 park_lower5 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower6 park_lower5 park_lower6 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower7 park_lower6 park_lower7 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower8 park_lower7 park_lower8 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower9 park_lower8 park_lower9 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower10 park_lower9 park_lower10 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower11 park_lower10 park_lower11 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower12 park_lower11 park_lower12 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower13 park_lower12 park_lower13 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower14 park_lower13 park_lower14 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower15 park_lower14 park_lower15 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower16 park_lower15 park_lower16 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower17 park_lower16 park_lower17 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower18 park_lower17 park_lower18 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower19 park_lower18 park_lower19 vss sky130_fd_pr__res_high_po w=0.69 l=10.6
xpark_lower20 park_lower19 vss vss sky130_fd_pr__res_high_po w=0.69 l=10.6

* ESTIMATED WIRING
* Until the block is drawn, vcm carries about 200 um of metal2 to the core and
* the test sampler, and vpark about 300 um to the two pad buffers.
cwire_vcm vcm vss 20f
cwire_vpark vpark vss 30f
.ends vcm_ref
