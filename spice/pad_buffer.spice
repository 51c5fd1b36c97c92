.subckt pad_buffer in out fb on off vbn vbp vsteer vpark vdd vss

* NFET INPUT PAIR
* The nfet pair alone sets the offset in the pad band, so each side is four
* repeated devices rather than one instance with m.
xna1 d1 fb tn vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.6 as=0.261 ad=0.261 ps=2.38 pd=2.38
xna2 d1 fb tn vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.6 as=0.261 ad=0.261 ps=2.38 pd=2.38
xna3 d1 fb tn vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.6 as=0.261 ad=0.261 ps=2.38 pd=2.38
xna4 d1 fb tn vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.6 as=0.261 ad=0.261 ps=2.38 pd=2.38
xnb1 d2 in tn vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.6 as=0.261 ad=0.261 ps=2.38 pd=2.38
xnb2 d2 in tn vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.6 as=0.261 ad=0.261 ps=2.38 pd=2.38
xnb3 d2 in tn vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.6 as=0.261 ad=0.261 ps=2.38 pd=2.38
xnb4 d2 in tn vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.6 as=0.261 ad=0.261 ps=2.38 pd=2.38
xntail tn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* GATE CHARGE CANCELLATION
* The held plate is released with the pair unbalanced (in at vcm, fb still at
* the previous pad), so the in device's gate charge then follows the old pad
* and reaches the plate as the loop settles. The pair is kept small, and the
* mirror node, which moves the other way with the same imbalance, takes the
* rest back through a small capacitor on in.
xcancel in d1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
cbottom_cancel d1 vss 0.15f  $ estimated bottom-plate parasitic of xcancel, 5 %

* PFET INPUT PAIR
xpa1 pa fb tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpa2 pa fb tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpa3 pa fb tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpa4 pa fb tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpb1 pb in tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpb2 pb in tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpb3 pb in tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpb4 pb in tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xptail tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* Tail steering: above about vsteer the pfet tail current leaves through
* this device, so the pfet pair is off across the pad band.
xsteer1 vss vsteer tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsteer2 vss vsteer tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsteer3 vss vsteer tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsteer4 vss vsteer tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* PFET PAIR FOLD
xfolda pa pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfoldb pb pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfolda_out d2 pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfoldb_out d1 pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* MIRROR LOAD
xla d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlb d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* OUTPUT STAGE
* Sixty load units at 5 uA each give 300 uA with no systematic offset.
* Fingered devices, with shared diffusions between fingers.
xdrive out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=20 as=38.3 ad=34.8 ps=30.1 pd=5.8
* Short channels keep the gate load on vbn near 1 pF by area. At L = 2 um it
* was about 17 pF, and the 10 uA reference took over a microsecond to bias it.
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 as=18.6 ad=17.4 ps=17.3 pd=8.7

* COMPENSATION
xrz d2 z vss sky130_fd_pr__res_high_po w=0.69 l=2
xcc z out sky130_fd_pr__cap_mim_m3_1 w=36 l=36
cbottom out vss 0.13p  $ estimated bottom-plate parasitic of xcc, 5 %

* DISABLE
xoff_gate d2 on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The pad is parked at vpark in normal mode, so that a tester pin on it
* never reaches vcm. About 30 to 60 kohm over the corners.
xpark_pad out off vpark vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends pad_buffer
