model block: capacitances of the extracted core held in its track state

* Each matrix node is driven alone in turn, so that the currents of one run
* give one column of the capacitance matrix.
.include replica.spice
.include operating.spice
vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
.include capacitance.spice

.control
set num_threads=1
.include capacitance.control
.endc
.end
