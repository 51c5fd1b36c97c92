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
* Bottom-plate parasitic of each 750 um2 plate, estimated from metal3 area and fringe
cbottomp ap vss 40f
cbottomn an vss 40f

* EARLY SWITCH
* sets the sampling instant; under 250 ohm at ss_cold with both plates at vcm
xearly outn trk_e outp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 as=3.48 ad=3.48 ps=48.6 pd=48.6

* COMMON-MODE TIES
xtiep outn trk_e vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtien outp trk_e vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* HOLD SWITCH
* under 1.5 kohm at ss_cold with both bottom plates at 0.9 V
xshort ap hold an vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ESTIMATED WIRING
cwire_ap ap vss 5f
cwire_an an vss 5f
cwire_outp outp vss 10f
cwire_outn outn vss 10f
.ends th_core
