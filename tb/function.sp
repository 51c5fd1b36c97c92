track_hold function at one corner, normal then test mode

.include $ROOT/spice/track_hold.spice
.include $ROOT/build/decimator.spice

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn clk rst_n test_en iref padp padn tvalid track_hold
vsupply vdd 0 {vdd}

* INPUT
* 1.26953125 MHz, 1.0 Vpp differential. The phase puts the two decimated
* samples near +0.24 V and -0.31 V differential, 640 ns apart.
vsourcep srcp 0 sin(0.9 0.25 1.26953125meg 0 0 -23.38)
vsourcen srcn 0 sin(0.9 -0.25 1.26953125meg 0 0 -23.38)
rsourcep srcp inp 50
rsourcen srcn inn 50

* CLOCK AND CONTROLS
vclock clksrc 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
rclock clksrc clk 50
vreset rstsrc 0 pwl(0 0 25n 0 25.05n {vdd})
rreset rstsrc rst_n 1k
vtest testsrc 0 pwl(0 0 57n 0 57.05n {vdd})
rtest testsrc test_en 1k
* The reference is a pfet mirror from vdd, so the pin never rises above the
* supply, as with a tester's source, while the mirror inside is still off.
ibias refgate 0 10u
xsource_diode refgate refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsource_out iref refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* LOADS
cloadp outp 0 0.5p
cloadn outn 0 0.5p
cpadp padp 0 20p
cpadn padn 0 20p

.control
set num_threads=1
save v(srcp) v(srcn) v(outp) v(outn) v(padp) v(padn) v(tvalid) v(xdut.trk_e) v(xdut.tsamp) v(xdut.tclear) v(vdd)
* The 5 mV bound needs no more than the default tolerance, which moved the
* figure by 1 uV at tt and 14 uV at ss_cold and took 57 % of the time at tt.
option reltol=1e-3
tran 100p 1300n 0 100p
write function.raw
.endc
.end
