model block: held test plate drift in test mode

* Copies of the test path, each sampling its own held difference in the first
* decimated sample after test entry. The buffers start from their bias-off
* state, as in the pads bench, because the plates' drift comes from the pfet
* input pairs' fold nodes that are still charging then.
.include operating.spice
vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}

* CLOCK AND SELECTS
rclock clksrc clk 50
xclock clk tclr tsel trk_e trk hold tclear tsamp vdd 0 clock_gen
.include droop.spice

.control
set num_threads=1
.include droop.control
.endc
.end
