.subckt test_sampler xp xn tp tn clk tsamp tclear park vcm guardp guardn vdd vss

* SELECT
* tclear and tsamp each change once in 64 cycles. tclear sits at vdd, and both
* of its edges come while tsamp is low, so the stack node is driven through the
* output-end pfet whenever it moves.
xselb_na sel_b tsamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls the stack node down with sel_b
xselb_nb sel_b tclear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xselb_pa sel_stack tclear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xselb_pb sel_b tsamp sel_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsel_n sel sel_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsel_p sel sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ supplies the reference gate's pull-up
xsel_cn vss sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ slows the rise of sel, whose edge would kick read_stack over vdd

* REFERENCE GATES
* At ff_hot tsamp falls only about 110 ps before trk_e starts to reset x, so
* the reference gate falls one stage after the rising clock itself. That edge
* is the sampling instant, and the window latch below opens the vcm side and
* closes the guard after it. The select changes while the clock pfet is off,
* so that pfet takes its source from the driven sel node rather than from a
* series pfet whose stack node would float.
xref_na ref clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xref_nb ref sel_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xref_p ref clk sel vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefb_n ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefb_p ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xreflb_n ref_late_b window vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ also drives the vcm dummies
xreflb_p ref_late_b window vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefl_n ref_late ref_late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrefl_p ref_late ref_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* REFERENCE WINDOW
* The outer reference devices close with clear, which park also asserts, and
* open only after the sample has been taken. The middle nodes therefore take
* their charge from vcm a whole cycle before the sampling instant, which
* matters when the pads start from vss. release is high once the clock has
* risen with samp still high, after the reference gate has fallen.
xrel_na release clk_delay_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrel_nb release samp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrel_p release clk_delay_b samp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ source on the driven samp node, no stack
xrelb_n release_b release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrelb_p release_b release vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xrelb_cn vss release_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ takes the kick of the rise of release
xwin_na window release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xwin_nb window window_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xwin_p window window_b release_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, since its channel couples the fall of window onto window_b
xwin_cn vss window vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ slows the fall of window
xwinb_na window_b clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xwinb_nb window_b window vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xwinb_p window_b window clear_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ source on the driven clear_b node, no stack
xwinb_cp vdd window_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ holds window_b near vss as window falls

* SAMPLE GATES
* The T-switch gates follow tsamp through two loaded stages, which keeps them
* behind the readout switch and no later, because the sharing must settle
* within the hold phase.
xsampb_n samp_b tsamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsampb_p samp_b tsamp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xsampb_cn vss samp_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps the T-switches 100 ps behind the readout switch at fast corners
xsamp_n samp samp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsamp_p samp samp_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ supplies the inner and outer pull-ups
xsamp_cn vss samp vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ samp drives only diffusion otherwise

* Opening follows the clock through two stages, behind the reference switch,
* first for the inner devices on s and two loaded stages later for the outer
* ones and the guard. samp_b rises while the clock pfets are off, so they take
* their source from the driven samp node.
xclkd1_n clk_delay_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclkd1_p clk_delay_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xclkd1_cn vss clk_delay_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ damps the clock input's fast edge on clk_delay_b
xclkd1_cp vdd clk_delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
xclkd2_n clk_delay clk_delay_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclkd2_p clk_delay clk_delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xclkd3_n clk_late_b clk_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclkd3_p clk_late_b clk_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xclkd3_cn vss clk_late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclkd3_cp vdd clk_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclkd4_n clk_late clk_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclkd4_p clk_late clk_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xclkd4_cn vss clk_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclkd4_cp vdd clk_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinner_na inner clk_delay vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinner_nb inner samp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinner_p inner clk_delay samp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinnerb_n inner_b inner vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinnerb_p inner_b inner vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xouter_na outer clk_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xouter_nb outer samp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xouter_p outer clk_late samp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xouterb_n outer_b outer vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xouterb_p outer_b outer vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* READOUT GATES
* Off in tclear and in tsamp, back on two loaded stages behind the outer sample
* devices. sel rises only while read_delay holds the output-end pfet on, and
* falls into a stack node that its own pfet then drives, so the stack node
* never floats at vdd while a gate moves.
xreadd1_n read_delay_b outer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xreadd1_p read_delay_b outer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xreadd1_cn vss read_delay_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreadd1_cp vdd read_delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreadd2_n read_delay read_delay_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds read_delay against the fall of read
xreadd2_p read_delay read_delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreadd2_cn vss read_delay vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreadd2_cp vdd read_delay vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xread_na read sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xread_nb read read_delay vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xread_pa read_stack sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xread_pb read read_delay read_stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xread_cn vss read vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ read load
xread_cp vdd read vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreadb_n read_b read vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreadb_p read_b read vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* CLEAR GATES
* On in tclear and in normal mode
xclearb_na clear_b tclear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclearb_nb clear_b park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclearb_pa clear_stack park vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xclearb_pb clear_b tclear clear_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small on the output for less kick from tclear
xclear_n clear clear_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclear_p clear clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* TEST CAPACITORS
* Top plate on the held node, bottom plate (metal3) on the switched one
xctp tp sp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xctn tn sn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
cbottomp sp vss 7f  $ estimated bottom-plate parasitic, about 3 % of the 250 fF plate
cbottomn sn vss 7f

* REFERENCE T-SWITCHES
* Both ends sit at vcm, so nfet_01v8_lvt alone conducts at every corner and
* its channel charge does not depend on the signal. A half-size dummy on t
* takes that charge back. From the sample to the next clear its middle node
* follows the pad, so the device on t sees only the buffer's offset. The held
* plates sit on the shared middle diffusions to halve their junction leakage.
* The outer devices switch at the clear and after the sample, and half-size
* dummies on vcm return their channel charge, which would otherwise move the
* pads' common mode.
xrp1 tp ref midrp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 pd=0.58 as=3.48 ps=13.16
xrpd tp ref_b tp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 pd=0.58 as=1.74 ps=7.16
xrp2 midrp ref_late vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ settles t by the sampling instant at ss_cold
xrp2d vcm ref_late_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ half of xrp2
xrp3_n guardp ref_late_b midrp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrp3_p guardp ref_late midrp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrn1 tn ref midrn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 pd=0.58 as=3.48 ps=13.16
xrnd tn ref_b tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 pd=0.58 as=1.74 ps=7.16
xrn2 midrn ref_late vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
xrn2d vcm ref_late_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xrn3_n guardn ref_late_b midrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrn3_p guardn ref_late midrn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SAMPLE T-SWITCHES
* Whatever the inner devices leave on s after the sampling instant moves the
* pad common mode, since the floating pair then carries it to t. The dummies
* on s take most of it back. Their widths were set on the whole circuit at tt
* and ff_hot, where the pads then sit within 10 mV of vcm. The nfets are kept
* well under the pfets, because wider ones left the sharing with the top plates
* still settling at the end of hold at ss_cold, by an amount that depends on
* the level.
xsp1_n xp outer midsp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsp1_p xp outer_b midsp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xsp2_n sp inner midsp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 pd=0.58 as=2.32 ps=9.16
xsp2_p sp inner_b midsp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 pd=0.58 as=5.8 ps=21.16
xspd_n sp inner_b sp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 pd=0.58 as=0.87 ps=3.58
xspd_p sp inner sp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 pd=0.58 as=2.9 ps=11.16
xsp3_n vcm outer_b midsp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsp3_p vcm outer midsp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn1_n xn outer midsn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsn1_p xn outer_b midsn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xsn2_n sn inner midsn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 pd=0.58 as=2.32 ps=9.16
xsn2_p sn inner_b midsn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 pd=0.58 as=5.8 ps=21.16
xsnd_n sn inner_b sn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 pd=0.58 as=0.87 ps=3.58
xsnd_p sn inner sn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 pd=0.58 as=2.9 ps=11.16
xsn3_n vcm outer_b midsn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn3_p vcm outer midsn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CLEAR SWITCHES
xclrp_n sp clear vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 pd=0.58 as=1.74 ps=7.16 $ 2 um left 0.6 % of the last sample at ss_cold
xclrp_p sp clear_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 pd=0.58 as=1.74 ps=7.16
xclrn_n sn clear vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 pd=0.58 as=1.74 ps=7.16
xclrn_p sn clear_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 pd=0.58 as=1.74 ps=7.16

* READOUT SWITCH
xread_switch_n sp read sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xread_switch_p sp read_b sn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* NORMAL-MODE PARK
* Holds the held plates at vcm outside test mode. Small and long for little
* leakage.
xparkp tp park vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xparkn tn park vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ESTIMATED WIRING
* The readout route runs between the two sides.
cwire_sp sp vss 10f
cwire_sn sn vss 10f
cwire_tp tp vss 5f
cwire_tn tn vss 5f
.ends test_sampler
