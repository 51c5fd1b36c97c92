track_hold pad settling after test entry with the pads at vss and after a full-scale step between decimated samples

.include $ROOT/spice/track_hold.spice
.include $ROOT/build/decimator.spice

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn clk rst_n test_en iref padp padn tvalid track_hold
vsupply vdd 0 pwl(0 0 20n {vdd})

* INPUT
* +0.5 V differential for the first decimated sample, then -0.5 V for the
* second, a full-scale step at each pad. The source rises with the supply, as
* from a driver on the same rail.
vsourcep srcp 0 pwl(0 0 20n 1.15 420n 1.15 421n 0.65)
vsourcen srcn 0 pwl(0 0 20n 0.65 420n 0.65 421n 1.15)
rsourcep srcp inp 50
rsourcen srcn inn 50

* CLOCK AND CONTROLS
vclock clksrc 0 pulse(0 {vdd} 30n 50p 50p 4.95n 10n)
rclock clksrc clk 50
vreset rstsrc 0 pwl(0 0 35n 0 35.05n {vdd})
rreset rstsrc rst_n 1k
vtest testsrc 0 pwl(0 0 37n 0 37.05n {vdd})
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

* TESTER PINS
* Each pin holds its pad at vss through the supply ramp and normal mode, as
* after a long power-down, and lets go 1 ns before test entry. The output
* stages conduct while their gates lag the ramp, so without the pins the pads
* would start near 0.5 V.
vpins pins 0 pwl(0 1 36n 1 36.05n 0)
spinp padp 0 pins 0 tester_pin
spinn padn 0 pins 0 tester_pin
.model tester_pin sw vt=0.5 vh=0 ron=50 roff=1e12

.control
set num_threads=1
save v(padp) v(padn) v(xdut.tsamp) v(xdut.tclear) v(xdut.testp) v(xdut.testn) v(tvalid) v(vdd)
save v(test_en) v(xdut.vcm) v(xdut.vpark) @r.xdut.xreference.xpark_upper1.rbody[i]
save v(clk) v(xdut.xtest.ref) v(xdut.xtest.inner) v(xdut.xtest.inner_b) v(xdut.xtest.outer) v(xdut.xtest.outer_b) v(xdut.xtest.read) v(xdut.xtest.read_b)
tran 20p 1370n 0 200p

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
      echo "pads: $pad not read 500 ns after sample $sample"
      quit 1
    end
    if late = 1e3
      echo "pads: $pad not read before the clear after sample $sample"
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
      echo "pads: $node not read at the droop window start"
      quit 1
    end
    if stop = 1e3
      echo "pads: $node not read at the droop window end"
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
    echo "pads: held difference not read at the droop window start"
    quit 1
  end
  if stop = 1e3
    echo "pads: held difference not read at the droop window end"
    quit 1
  end
  if abs(stop - start) > droop_difference
    let droop_difference = abs(stop - start)
  end
end

* PADS AT ENTRY
let half = vecmax(v(vdd)) / 2
let entry = -1
meas tran entry when v(test_en)=$&half rise=1
if entry = -1
  echo "pads: test entry not found"
  quit 1
end
let entry_pad_v = 0
foreach pad padp padn
  let level = 1e3
  meas tran level find v($pad) at=$&entry
  if level = 1e3
    echo "pads: $pad not read at test entry"
    quit 1
  end
  if level > entry_pad_v
    let entry_pad_v = level
  end
end

* PARK REFERENCE
* vpark against vcm, and the park divider's power, over the last five cycles
* before the final read, where both have long settled.
let park_from = at_final - 50n
let park_power = v(vdd) * @r.xdut.xreference.xpark_upper1.rbody[i]
let vcm_mean = 1e3
let vpark_mean = 1e3
let power_mean = 1e3
meas tran vcm_mean avg v(xdut.vcm) from=$&park_from to=$&at_final
meas tran vpark_mean avg v(xdut.vpark) from=$&park_from to=$&at_final
meas tran power_mean avg park_power from=$&park_from to=$&at_final
if vcm_mean = 1e3 or vpark_mean = 1e3 or power_mean = 1e3
  echo "pads: park reference not read"
  quit 1
end
let vpark_error_mv = abs(vpark_mean - vcm_mean) * 1e3
let park_power_uw = power_mean * 1e6

* PHASE ORDER
* Gaps between the sampler's switches around the second decimated sample,
* each from the last gate of one switch to cross half the supply to the first
* gate of the next. A switch with two gates is off when both have crossed.
let rose = -1
let fell = -1
meas tran rose when v(xdut.tsamp)=$&half rise=2
meas tran fell when v(xdut.tsamp)=$&half fall=2
if rose = -1
  echo "pads: second tsamp rise not found"
  quit 1
end
if fell = -1
  echo "pads: second tsamp fall not found"
  quit 1
end
let before_rise = rose - 1n
let edge = -1
meas tran edge when v(clk)=$&half rise=1 td=$&before_rise
if edge = -1
  echo "pads: clock edge before the second sample not found"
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
echo "entry_pad_v = $&entry_pad_v"
echo "vpark_error_mv = $&vpark_error_mv"
echo "park_power_uw = $&park_power_uw"

* WAVEFORM FOR THE DATASHEET
* The whole run on a 2 ns grid
set simulation = $curplot
setplot new
let time = 2n * vector(685)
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
