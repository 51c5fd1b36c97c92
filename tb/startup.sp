track_hold start-up after a supply ramp

.include $ROOT/spice/th_core.spice
.include $ROOT/spice/track_hold.spice
.include $ROOT/build/decimator.spice

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn clk rst_n test_en iref padp padn tvalid track_hold
vsupply vdd 0 pwl(0 0 100n {vdd})

* INPUT
* A 0.4 V differential level that follows the supply's common mode on the way up
vsourcep srcp 0 pwl(0 0 100n 1.1)
vsourcen srcn 0 pwl(0 0 100n 0.7)
rsourcep srcp inp 50
rsourcen srcn inn 50

* CLOCK AND CONTROLS
* The clock runs through the ramp, so cycle 1 is the first that starts after it.
vclock clksrc 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
rclock clksrc clk 50
vreset rstsrc 0 pwl(0 0 100n 0 100.05n {vdd})
rreset rstsrc rst_n 1k
vtest test_en 0 0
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
save v(outp) v(outn)
tran 20p 230n 0 100p

* Held value 1 ns before each track phase, cycles 1 to 12 after the ramp
let output = v(outp) - v(outn)
let cycles = 12
let held = vector(cycles)
let k = 0
while k < cycles
  let read = 109n + k * 10n
  let value = 1e3
  meas tran value find output at=$&read
  if value = 1e3
    echo "startup: held value not measured"
    quit 1
  end
  let held[k] = value
  let k = k + 1
end

* First cycle after which every held value is within 1 mV of the settled one
let settled = held[cycles - 1]
let first = cycles + 1
let k = cycles - 1
while k >= 0
  if abs(held[k] - settled) > 1e-3
    break
  end
  let first = k + 1
  let k = k - 1
end
let gain_check = settled / 0.4
echo "cycles = $&first"
echo "held_gain = $&gain_check"
.endc
.end
