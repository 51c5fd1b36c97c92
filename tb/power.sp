track_hold supply power in normal mode

.include $ROOT/spice/track_hold.spice
.include $ROOT/build/decimator.spice

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn clk rst_n test_en iref padp padn tvalid track_hold
vsupply vdd 0 {vdd}

* INPUT
vsourcep srcp 0 sin(0.9 0.25 1.26953125meg)
vsourcen srcn 0 sin(0.9 -0.25 1.26953125meg)
rsourcep srcp inp 50
rsourcen srcn inn 50

* CLOCK AND CONTROLS
vclock clksrc 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
rclock clksrc clk 50
vreset rstsrc 0 pwl(0 0 25n 0 25.05n {vdd})
rreset rstsrc rst_n 1k
vtest test_en 0 0
* The reference is a pfet mirror from the tester's own supply, so the pin
* never rises above it and its current is not counted as the IP's power.
vtester tester 0 {vdd}
ibias refgate 0 10u
xsource_diode refgate refgate tester tester sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsource_out iref refgate tester tester sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* LOADS
cloadp outp 0 0.5p
cloadn outn 0 0.5p
cpadp padp 0 20p
cpadn padn 0 20p

.control
set num_threads=1
save i(vsupply) v(vdd) v(iref)

* Twenty cycles after start-up, edge to edge
* The default tolerance moved the figure by 0.4 uW at tt.
option reltol=1e-3
tran 20p 260n 0 100p
let drawn = -v(vdd) * i(vsupply)
let supply = -1
meas tran supply avg drawn from=60n to=260n
if supply = -1
  echo "power: average supply power not measured"
  quit 1
end
meas tran iref_pin max v(iref) from=60n to=260n
let power_mw = supply * 1e3
echo "power_mw = $&power_mw"
echo "iref_pin_v = $&iref_pin"
.endc
.end
