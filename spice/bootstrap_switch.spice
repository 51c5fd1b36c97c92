.subckt bootstrap_switch in a trk hold vdd vss

* MAIN SWITCH
* 83 to 88 ohm at ss_hot with its 1.52 V of drive. Drawn as eight 2 um
* fingers, so the junctions are those of shared diffusions.
Xmain a gate in vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=2.32 ad=2.32 ps=32.6 pd=32.6

* BOOST CAPACITOR
* sets k = Cb/(Cb+Cp) near 0.84 against the gate node's own load
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* TRACK PATH
Xbottom_in bottom gate in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xbottom_early bottom trk in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtop_gate gate pgate top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xpgate_down pgate trk bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpgate_up pgate trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* GATE PRECHARGE
* Lifts the gate to about vdd - Vt from vdd as track starts, through the
* series device, so the pfet never sees the bottom plate rise under a
* discharged gate.
Xprecharge vdd trk discharge vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* HOLD PATH
* The series device keeps the boosted gate voltage off the discharge node.
* The gate falls into the bottom plate as soon as trk falls, so it never
* drops below the bottom plate while that plate still sits at the input.
Xprotect gate vdd discharge vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdischarge discharge pgate bottom vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdischarge_hold discharge hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BOTTOM PLATE TIE
* Driven from the discharge node rather than from a phase, so it holds the
* bottom plate through the non-overlap gap after hold falls, while the charger
* gate drops, and lets go only once the gate has been precharged. The discharge
* node sits only about 1 V high in track at ss_cold, so the inverter is skewed
* toward its nfet to keep the tie off there.
Xtie bottom tie_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.6 pd=16.6
Xtie_gate_n tie_gate discharge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xtie_gate_p tie_gate discharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* CHARGER AND KEEPER
* lvt, because the charger's source sits near vdd where the body effect
* leaves a regular device too little drive at ss_cold
Xcharger vdd pump top vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=1.74 ad=1.74 ps=24.6 pd=24.6
Xkeeper vdd vdd top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* CHARGER GATE PUMP
* Cross-coupled pair from vdd. The top plate can only reach the charger gate
* less the charger's threshold, so the pump capacitor is sized against the
* charger gate and the drawn pump wiring, and ss_cold with high capacitors
* gives the highest pump ratio. The pump_b capacitor must lift pump_b a
* threshold above vdd, or the pair never starts at ss_hot with low capacitors.
Xpump_left vdd pump_b pump vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpump_right vdd pump pump_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpump_cap pump hold sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
Xpump_cap_b pump_b trk sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

.ends bootstrap_switch
