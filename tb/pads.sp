track_hold pad settling after test entry and after a full-scale step between decimated samples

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
save v(padp) v(padn) v(xdut.tsamp) v(xdut.tclear) v(xdut.testp) v(xdut.testn) v(tvalid) v(vdd)
save v(clk) v(xdut.xtest.ref) v(xdut.xtest.inner) v(xdut.xtest.inner_b) v(xdut.xtest.outer) v(xdut.xtest.outer_b) v(xdut.xtest.read) v(xdut.xtest.read_b)
tran 20p 1350n 0 100p

* Each pad 500 ns after each of the first two decimated samples, against its
* final value 1 ns before the next clear starts
let held_difference = v(xdut.testp) - v(xdut.testn)
let worst = 0
let droop = 0
let droop_hold = 0
let droop_difference = 0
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

  * The held plates take a short glitch from every rising clock edge, so the
  * droop window starts mid-cycle. Its slope is also scaled to the 640 ns hold.
  let from = at_limit + 2.5n
  let window = at_final - from
  foreach node testp testn
    let start = 1e3
    let stop = 1e3
    meas tran start find v(xdut.$node) at=$&from
    meas tran stop find v(xdut.$node) at=$&at_final
    if start = 1e3
      quit 1
    end
    if stop = 1e3
      quit 1
    end
    if abs(stop - start) > droop
      let droop = abs(stop - start)
      let droop_hold = droop * 640n / window
    end
  end
  let start = 1e3
  let stop = 1e3
  meas tran start find held_difference at=$&from
  meas tran stop find held_difference at=$&at_final
  if start = 1e3
    quit 1
  end
  if stop = 1e3
    quit 1
  end
  if abs(stop - start) > droop_difference
    let droop_difference = abs(stop - start)
  end
end

* PHASE ORDER
* Gaps between the sampler's switches around the second decimated sample,
* each from the last gate of one switch to cross half the supply to the first
* gate of the next. A switch with two gates is off when both have crossed.
let half = vecmax(v(vdd)) / 2
let rose = -1
let fell = -1
meas tran rose when v(xdut.tsamp)=$&half rise=2
meas tran fell when v(xdut.tsamp)=$&half fall=2
if rose = -1
  quit 1
end
if fell = -1
  quit 1
end
let before_rise = rose - 1n
let edge = -1
meas tran edge when v(clk)=$&half rise=1 td=$&before_rise
if edge = -1
  quit 1
end
let before_end = edge - 0.1n
foreach name read_off read_b_off inner_on inner_b_on outer_on outer_b_on
  let $name = -1
end
meas tran read_off when v(xdut.xtest.read)=$&half fall=1 td=$&before_rise
meas tran read_b_off when v(xdut.xtest.read_b)=$&half rise=1 td=$&before_rise
meas tran inner_on when v(xdut.xtest.inner)=$&half rise=1 td=$&before_rise
meas tran inner_b_on when v(xdut.xtest.inner_b)=$&half fall=1 td=$&before_rise
meas tran outer_on when v(xdut.xtest.outer)=$&half rise=1 td=$&before_rise
meas tran outer_b_on when v(xdut.xtest.outer_b)=$&half fall=1 td=$&before_rise
foreach name reference_off inner_off inner_b_off outer_off outer_b_off read_on read_b_on
  let $name = -1
end
meas tran reference_off when v(xdut.xtest.ref)=$&half fall=1 td=$&before_end
meas tran inner_off when v(xdut.xtest.inner)=$&half fall=1 td=$&before_end
meas tran inner_b_off when v(xdut.xtest.inner_b)=$&half rise=1 td=$&before_end
meas tran outer_off when v(xdut.xtest.outer)=$&half fall=1 td=$&before_end
meas tran outer_b_off when v(xdut.xtest.outer_b)=$&half rise=1 td=$&before_end
meas tran read_on when v(xdut.xtest.read)=$&half rise=1 td=$&before_end
meas tran read_b_on when v(xdut.xtest.read_b)=$&half fall=1 td=$&before_end
foreach name read_off read_b_off inner_on inner_b_on outer_on outer_b_on reference_off inner_off inner_b_off outer_off outer_b_off read_on read_b_on
  if $name = -1
    echo "pads: switch edge $name not found"
    quit 1
  end
end
let readout_open = max(read_off, read_b_off)
let sample_close = min(min(inner_on, inner_b_on), min(outer_on, outer_b_on))
let sample_start = min(inner_off, inner_b_off)
let sample_open = max(max(inner_off, inner_b_off), max(outer_off, outer_b_off))
let readout_close = min(read_on, read_b_on)
let readout_to_sample_ps = (sample_close - readout_open) * 1e12
let reference_to_sample_ps = (sample_start - reference_off) * 1e12
let sample_to_readout_ps = (readout_close - sample_open) * 1e12
let reference_after_clock_ps = (reference_off - edge) * 1e12

* PAD BAND
* Lowest and highest pad while tvalid is high. Points outside those intervals
* are pushed 10 V away so that vecmin and vecmax skip them.
let valid = v(tvalid) gt (vecmax(v(vdd)) / 2)
if vecmax(valid) < 1
  echo "pads: tvalid never high"
  quit 1
end
let away = (1 - valid) * 10
let band_low_v = vecmin(v(padp) + away)
let band_high_v = vecmax(v(padp) - away)
if vecmin(v(padn) + away) < band_low_v
  let band_low_v = vecmin(v(padn) + away)
end
if vecmax(v(padn) - away) > band_high_v
  let band_high_v = vecmax(v(padn) - away)
end

let settle_mv = worst * 1e3
let droop_mv = droop * 1e3
let droop_640ns_mv = droop_hold * 1e3
let droop_difference_mv = droop_difference * 1e3
echo "settle_error_mv = $&settle_mv"
echo "droop_mv = $&droop_mv"
echo "droop_640ns_mv = $&droop_640ns_mv"
echo "droop_difference_mv = $&droop_difference_mv"
echo "band_low_v = $&band_low_v"
echo "band_high_v = $&band_high_v"
echo "readout_to_sample_ps = $&readout_to_sample_ps"
echo "reference_to_sample_ps = $&reference_to_sample_ps"
echo "sample_to_readout_ps = $&sample_to_readout_ps"
echo "reference_after_clock_ps = $&reference_after_clock_ps"

* WAVEFORM FOR THE DATASHEET
* The whole run on a 2 ns grid
set simulation = $curplot
setplot new
let time = 2n * vector(700)
setscale time
let padp = interpolate({$simulation}.padp)
let padn = interpolate({$simulation}.padn)
let tvalid = interpolate({$simulation}.tvalid)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pads_waveform.txt padp padn tvalid
.endc
.end
