.subckt th_core inp inn outp outn trk_e trk hold vcm vdd vss

* The held value is taken from the opposite top plates so that the gain is
* positive: outn is the p side's top plate and outp the n side's.

* MAIN SWITCHES
xswitchp inp ap trk hold vdd vss bootstrap_switch
xswitchn inn an trk hold vdd vss bootstrap_switch

* HOLD CAPACITORS
* 1.5 pF a side in four units, bottom plate (metal3) on the switch side
xholdp1 outn ap sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xholdp2 outn ap sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xholdp3 outn ap sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xholdp4 outn ap sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xholdn1 outp an sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xholdn2 outp an sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xholdn3 outp an sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xholdn4 outp an sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55

* EARLY SWITCH
* Sets the sampling instant. Both plates sit at vcm, where the body effect
* leaves little overdrive at ss_cold: about 100 ohm there at this width. Its
* third harmonic grows with the square of that resistance. In hold its gate is
* about 0.6 V or more below both plates.
xearly outn trk_e outp vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 as=9.28 ad=9.28 ps=128.6 pd=128.6

* COMMON-MODE TIES
* lvt for the same overdrive at vcm. Sized to bring the top plates to vcm within
* two cycles of a start from any state.
xtiep outn trk_e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtien outp trk_e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* HOLD SWITCH
* lvt for its overdrive at 0.9 V: about 1.2 kohm at ss_cold with both bottom
* plates there
xshort ap hold an vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends th_core
