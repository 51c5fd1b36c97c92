track_hold pad settling after test entry and after a full-scale step between decimated samples

.include $ROOT/spice/th_core.spice
.include $ROOT/spice/track_hold.spice
.include $ROOT/build/decimator.spice

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn clk rst_n test_en iref padp padn tvalid track_hold
vsupply vdd 0 {vdd}

* INPUT
* +0.5 V differential for the first decimated sample, taken with the buffers
* just out of their bias-off state and the pads parked at vcm, then -0.5 V
* for the second, a full-scale step at each pad.
vsourcep srcp 0 pwl(0 1.15 400n 1.15 401n 0.65)
vsourcen srcn 0 pwl(0 0.65 400n 0.65 401n 1.15)
rsourcep srcp inp 50
rsourcen srcn inn 50

* CLOCK AND CONTROLS
vclock clksrc 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
rclock clksrc clk 50
vreset rstsrc 0 pwl(0 0 15n 0 15.05n {vdd})
rreset rstsrc rst_n 1k
vtest testsrc 0 pwl(0 0 17n 0 17.05n {vdd})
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
save v(padp) v(padn) v(xdut.tsamp) v(xdut.tclear) v(xdut.testp) v(xdut.testn)
tran 20p 1400n 0 100p

* Each pad 500 ns after each of the first two decimated samples, against its
* final value 1 ns before the next clear starts
let worst = 0
let droop = 0
foreach sample 1 2
  let sampled = -1
  meas tran sampled when v(xdut.tsamp)=0.9 fall=$sample
  if sampled = -1
    echo "pads: test sample $sample not found"
    quit 1
  end
  let cleared = -1
  meas tran cleared when v(xdut.tclear)=0.9 rise=1 td=$&sampled
  if cleared = -1
    echo "pads: clear after test sample $sample not found"
    quit 1
  end
  let at_limit = sampled + 500n
  let at_final = cleared - 1n
  foreach pad padp padn
    let early = 1e3
    let late = 1e3
    meas tran early find v($pad) at=$&at_limit
    meas tran late find v($pad) at=$&at_final
    if early = 1e3
      quit 1
    end
    if late = 1e3
      quit 1
    end
    if abs(early - late) > worst
      let worst = abs(early - late)
    end
  end
  foreach node testp testn
    let start = 1e3
    let stop = 1e3
    meas tran start find v(xdut.$node) at=$&at_limit
    meas tran stop find v(xdut.$node) at=$&at_final
    if start = 1e3
      quit 1
    end
    if stop = 1e3
      quit 1
    end
    if abs(stop - start) > droop
      let droop = abs(stop - start)
    end
  end
end
let settle_mv = worst * 1e3
let droop_mv = droop * 1e3
echo "settle_error_mv = $&settle_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
