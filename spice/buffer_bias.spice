.subckt buffer_bias iref en on off vbn vbp vsteer vdd vss

* ENABLE BUFFERS
* The controller's flip-flop drives en with little load, so the edges of the
* gates behind it couple en over vdd. The gate load damps that, and en is
* quasi-static.
xen_cn vss en vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinv1_n off en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xinv1_p off en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinv2_n on off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xinv2_p on off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* REFERENCE INPUT
* In normal mode the pin is shunted to vss, so the bench source never runs
* to its compliance.
xpass iref on vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdump iref off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xvbn_off vbn off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58

* PFET BIAS
xpleg vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xvbp_off vbp on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* STEERING LEVEL
* An lvt diode tracks the nfet pair's own threshold, so the handover moves
* with the range in which the nfet pair alone can follow.
xsleg vsteer vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsdiode vsteer vsteer vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* ESTIMATED WIRING
* Until the block is drawn, about 200 um of metal2 from the bias block to both
* pad buffers.
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_vsteer vsteer vss 20f
.ends buffer_bias
