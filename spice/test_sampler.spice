.subckt test_sampler x t tsamp tclear vcm guard park vdd vss

* PHASE DRIVERS
* Both polarities are rebuilt locally, so the clock generator sees one small
* gate on each phase line. The outer gate and the guard gate run two
* inverters behind the inner gate, so the inner gate alone sets the sampling
* instant and its charge can still flow back to x.
xsampb_n sampb tsamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsampb_p sampb tsamp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsamp_n samp sampb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsamp_p samp sampb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlateb_n lateb samp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlateb_p lateb samp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlate_n late lateb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlate_p late lateb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclearb_n clearb tclear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclearb_p clearb tclear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclear_n clear clearb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclear_p clear clearb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* SAMPLE T-SWITCH
* Regular-threshold gates do not conduct near 0.9 V at ss_cold, so the
* series gates are lvt. Their leakage is held off by the guard drive.
xs1_n x late mid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xs1_p x lateb mid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xs2_n mid samp t vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xs2_p mid sampb t vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xs3_n guard lateb mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs3_p guard late mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CLEAR T-SWITCH
xc1_n vcm clear midc vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xc1_p vcm clearb midc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xc2_n midc clear t vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xc2_p midc clearb t vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xc3_n guard clearb midc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc3_p guard clear midc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* NORMAL-MODE PARK
* Holds the test capacitor at vcm outside test mode, so that the first clear
* after entry does not pull vcm down and the first sample starts from the
* same common mode as the later ones. Small and long for little leakage.
xpark t park vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* TEST CAPACITOR
* The bottom plate is tied to vss, which shorts its own parasitic.
xct t vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends test_sampler
