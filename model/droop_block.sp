model block: held test plate leakage after readout

* The sampler sits as it does between a readout and the next clear: tsamp,
* tclear and park low, so the reference switches are open, the readout
* switch joins the s pair and the guards follow the pads. Each plate is held
* by a source, whose current is the plate's leakage, the other plate mirrored
* about vcm.
.include operating.spice
vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
venable enable 0 {vdd}
iref 0 iref 10u
xtest vcm vcm testp testn 0 0 0 0 vcm padp padn vdd 0 test_sampler
xbias iref enable on off vbn vbp vsteer vdd 0 buffer_bias
xbufferp testp padp padp on off vbn vbp vsteer vcm vdd 0 pad_buffer
xbuffern testn padn padn on off vbn vbp vsteer vcm vdd 0 pad_buffer
cpadp padp 0 20p
cpadn padn 0 20p
vplatep testp 0 dc {vcm} ac 1
bplaten testn 0 v = 2*{vcm} - v(testp)

.control
set num_threads=1
dc vplatep 0.70 1.10 0.02
write droop.raw v(testp) i(vplatep) i(bplaten)
ac lin 1 1meg 1meg
let plate_capacitance = -imag(i(vplatep))/(2*pi*1e6)
set wr_vecnames
option numdgt=12
wrdata plate.txt plate_capacitance
.endc
.end
