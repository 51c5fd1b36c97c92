model block: track-phase devices of the extracted core at DC

* The main switches, early switch and ties are copies of the extracted
* core's own devices.
.include replica.spice
.include operating.spice

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}

* MAIN SWITCHES
* Current against input level and drop, with the gate at the boosted level
* that the core block measured. Three copies a side step the gate from that
* level, because the boost also depends on the previous sample.
vlevel level 0 0.9
vdrop drop 0 0
.include switches.spice

* EARLY SWITCH AND TIES
* Top plates either side of their common mode at the sampling instant, and
* of that common mode moved by a step either way
vdifference difference 0 0
.include early.spice
vtie tie 0 {xcm}
vsensetp tie tiep 0
vsensetn tie tien 0
xtiep tiep vcm vdd 0 tie_p
xtien tien vcm vdd 0 tie_n

.control
set num_threads=1
.include switches.control
dc vdifference -0.08 0.08 0.002
.include early.control
dc vtie 0.75 1.05 0.005
write ties.raw i(vsensetp) i(vsensetn) v(tie)
.endc
.end
