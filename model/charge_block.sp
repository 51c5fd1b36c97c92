model block: charge of the inputs and bottom plates against level, boost circuits working

* Each input and its bottom plate follow one ideal sine, so the main switch
* carries no current and each source delivers its own node's charge. The
* boost capacitors take their charge in the first clock cycles, and hold it
* while the clock stays in track. Gear integration, because the trapezoidal
* rule rings on capacitors driven by ideal sources.
.options reltol=1e-5 method=gear
.include replica.spice
.include operating.spice
vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
vtopp outp 0 {xcm}
vtopn outn 0 {xcm}

* CLOCK
* The sampling edge loaded as in the sfdr deck
rclock clksrc clk 50
xclock clk 0 0 trk_e trk hold tclear tsamp vdd 0 clock_gen
cpins_clock trk_e 0 26f
cwire_clock trk_e 0 10f

* CORE
xcore inp inn outp outn trk_e trk hold vcm vdd 0 ap an th_core_plates
.include charge.spice

.control
set num_threads=1
.include charge.control
.endc
.end
