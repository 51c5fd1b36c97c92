model block: sampling core and test sampler, driven by a staircase of DC levels or by a tone

* SAMPLING CORE AND TEST SAMPLER
* As in track_hold, with the decimation controller's select lines driven by
* the bench and the sampler in test mode from the start.
xcore inp inn outp outn trk_e trk hold vcm vdd 0 th_core
xreference vcm vpark vdd 0 vcm_ref
xclock clk tclr tsel trk_e trk hold tclear tsamp vdd 0 clock_gen
xtest outn outp testp testn clk tsamp tclear off vcm followp follown vdd 0 test_sampler
vsupply vdd 0 {vdd}
cwire_outp outp 0 10f
cwire_outn outn 0 10f

* CONTROLLER LOAD
* As in the sfdr deck, so that trk_e falls as it does under the record
cpins_clock trk_e 0 26f
cwire_clock trk_e 0 10f

* BUFFER INPUTS
* Each buffer's feedback input and the sampler's guard follow the held plate
* at once, so the plate reaches the value that the closed loop settles to
* after a few hundred nanoseconds.
xbias iref enable on off vbn vbp vsteer vdd 0 buffer_bias
xbufferp testp openp followp on off vbn vbp vsteer vcm vdd 0 pad_buffer
xbuffern testn openn follown on off vbn vbp vsteer vcm vdd 0 pad_buffer
efollowp followp 0 testp 0 1
efollown follown 0 testn 0 1
copenp openp 0 1p
copenn openn 0 1p
venable enable 0 {vdd}
iref 0 iref 10u

* INPUT AND SELECTS
.include schedule.spice
rsourcep srcp inp 50
rsourcen srcn inn 50

* CLOCK
vclock clksrc 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
rclock clksrc clk 50

* LOADS
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn) v(vcm) v(vdd) v(trk_e)
save v(testp) v(testn) v(xcore.xswitchp_gate) v(xcore.xswitchn_gate)
.include stop.spice
write core.raw
.endc
.end
