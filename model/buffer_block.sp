model block: pad buffer offset against input, one mismatch sample

* A bias block and the two buffers that it serves, in unity gain as at the
* pads. The header switches the kit's mismatch on and sets this sample's seed.
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vcommon vcm 0 {vdd/2}
iref 0 iref 10u
xbias iref enable on off vbn vbp vsteer vdd 0 buffer_bias
vin in 0 0.9
xbufferp in outp outp on off vbn vbp vsteer vcm vdd 0 pad_buffer
xbuffern in outn outn on off vbn vbp vsteer vcm vdd 0 pad_buffer

.control
set num_threads=1
dc vin 0.65 1.15 0.01
write buffers.raw v(in) v(outp) v(outn)
.endc
.end
