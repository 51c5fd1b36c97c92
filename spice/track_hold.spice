.subckt track_hold vdd vss inp inn outp outn clk rst_n test_en iref padp padn tvalid

* SAMPLING
xcore inp inn outp outn trk_e trk hold vcm vdd vss th_core
xreference vcm vpark vdd vss vcm_ref
xclock clk tclr tsel trk_e trk hold tclear tsamp vdd vss clock_gen

* DECIMATION CONTROLLER
xlogic trk_e rst_n test_en tclr tsel tvalid test_on vdd vss decimator

* TEST PATH
* The sampler inverts once more, so its side on outn holds testp for padp.
xtest outn outp testp testn clk tsamp tclear off vcm padp padn vdd vss test_sampler
xbias iref test_on on off vbn vbp vsteer vdd vss buffer_bias
xbufferp testp padp padp on off vbn vbp vsteer vpark vdd vss pad_buffer
xbuffern testn padn padn on off vbn vbp vsteer vpark vdd vss pad_buffer

* ESTIMATED WIRING
* Routes from the core's outputs to the test sampler and from the clock
* generator to the controller, about 100 um of metal2 each.
cwire_outp outp vss 10f
cwire_outn outn vss 10f
cwire_clock trk_e vss 10f
.ends track_hold
