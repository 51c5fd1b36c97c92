.subckt clock_gen clk tclr tsel trk_e trk hold tclear tsamp vdd vss

* CLOCK INPUT
xinb_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ fanout of 4 slows clk_b
xinb_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ twice n
xinb_cn vss clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ damps the clock input's fast edge on clk_b

* TRACK NOR
* In each pfet stack the input that rises first sits at vdd, so the stack node
* is pulled down through the other device before it floats. The other order
* lets channel charge push that node about 0.2 V above vdd.
xtn_clk track_node clk_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ sets the sampling edge
xtn_hold track_node hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds track_node against the fall of clk_b
xtp_clk track_stack clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ series pair, rises first, narrower for less clock kick
xtp_hold track_node hold track_stack vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ series pair

* EARLY TRACK DRIVER
xea_n trk_e_b track_node vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ fanout about 4
xea_p trk_e_b track_node vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ twice n
xeb_n trk_e trk_e_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 150 fF, edges near 70 ps
xeb_p trk_e trk_e_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ twice n

* TRACK FALL DELAY
xda_n delay_1 track_node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xda_p delay_1 track_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum
xdb_n track_late delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 as=0.261 ad=0.261 ps=2.38 pd=2.38 $ delay with its load
xdb_p track_late delay_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 $ twice n
xdb_cn vss track_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay load, also absorbs the kick from trk_b
xdb_cp vdd track_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay load

* BOOTSTRAP ENABLE DRIVER
xkn_now trk_b track_node vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ starts trk; slow, since the fall of trk_b kicks track_late through xkp_late
xkn_late trk_b track_late vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ keeper only
xkp_now trk_stack track_node vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ series pair, rises first
xkp_late trk_b track_late trk_stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ series pair
xk_n trk trk_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 60 fF
xk_p trk trk_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ twice n; a slower rise costs sfdr at ss_cold

* NON-OVERLAP DELAY
xfa_n guard_1 trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xfa_p guard_1 trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum
xfb_n trk_guard guard_1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ holds trk_guard against the hold NOR's pfet channel
xfb_p trk_guard guard_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice n
xfb_cn vss trk_guard vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay load
xfb_cp vdd trk_guard vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay load

* HOLD NOR
* Hold waits for trk itself through the guard delay, and track waits for hold
* itself, so the non-overlap includes both drivers.
xhn_clk hold_node clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ ends hold, no faster than the test gates can follow
xhn_trk hold_node trk_guard vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ keeper only
xhp_clk hold_stack clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ series pair, rises first, small for less clock kick
xhp_trk hold_node trk_guard hold_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ series pair

* HOLD DRIVER
xha_n hold_b hold_node vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fanout about 4
xha_p hold_b hold_node vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ slower rise for less overshoot on hold
xhb_n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 80 fF
xhb_p hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ twice n

* SELECT LOADS
* The controller's flip-flops drive tclr and tsel with fast edges that
* overshoot vdd on a light load. These loads slow the edges, which is harmless
* because both change only during track.
xclr_cn vss tclr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclr_cp vdd tclr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsel_cn vss tsel vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsel_cp vdd tsel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* TEST CLEAR GATE
* Gated from hold_node, which leads hold, so tclear drops before trk_e rises.
* hold_node toggles every cycle and sits at the output end. The
* select device switches once in 64 cycles and sits at vss. It turns off during
* track with the stack node floating, so a half-size dummy on the inverted
* select takes its channel charge back.
xcn_sel clear_stack tclr vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.78 pd=3.78 $ twice its dummy
xcn_dummy clear_stack tclr_b clear_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ takes back the select device's charge
xclr_b_n tclr_b tclr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xclr_b_p tclr_b tclr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum
xcn_hold clear_b hold_node clear_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair
xcp_sel clear_b tclr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parallel leg
xcp_hold clear_b hold_node vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parallel leg, lifts clear_b against the fall of hold_node
xcb_cn vss clear_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ absorbs the channel charge of xcn_hold as it turns off
xc_n tclear clear_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 35 fF with the line, slow edges for the sampler's gates
xc_p tclear clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice n

* TEST SAMPLE GATE
* Gated from clk_b rather than hold_node, so tsamp rises as track ends and
* the test capacitors share the whole hold phase with the top plates, which
* their sharing needs to settle at ss_cold.
xsn_sel sample_stack tsel vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.78 pd=3.78 $ twice its dummy
xsn_dummy sample_stack tsel_b sample_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ takes back the select device's charge
xsel_b_n tsel_b tsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xsel_b_p tsel_b tsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum
xsn_clock sample_b clk_b sample_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair
xsp_sel sample_b tsel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parallel leg
xsp_clock sample_b clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parallel leg, lifts sample_b against the fall of clk_b
xsb_cn vss sample_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ absorbs the channel charge of xsn_clock as it turns off
xs_n tsamp sample_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 35 fF with the line, slow edges for the sampler's gates
xs_p tsamp sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice n

* ESTIMATED WIRING
* Until the block is drawn. trk_e, trk and hold run about 100 um of metal2
* from the drivers to both switches of the core, and tclear and tsamp about
* 200 um to the test sampler.
cwire_trk_e trk_e vss 10f
cwire_trk trk vss 10f
cwire_hold hold vss 10f
cwire_tclear tclear vss 20f
cwire_tsamp tsamp vss 20f
.ends clock_gen
