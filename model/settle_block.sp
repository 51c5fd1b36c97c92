model block: pad buffer settling into 20 pF after a full pad step

vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vcommon vcm 0 {vdd/2}
iref 0 iref 10u
xbias iref enable on off vbn vbp vsteer vdd 0 buffer_bias
vin in 0 pwl(0 {vdd/2-0.13} 20n {vdd/2-0.13} 20.1n {vdd/2+0.13})
xbuffer in pad pad on off vbn vbp vsteer vcm vdd 0 pad_buffer
cpad pad 0 20p

.control
set num_threads=1
tran 0.1n 620n 0 1n
write settle.raw v(in) v(pad)
.endc
.end
