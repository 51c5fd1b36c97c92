track_hold test-mode record, six decimated samples at the pads for one phase of the tone

* The runner (analysis/test_record.py) writes this deck into each run folder
* behind the corner's header, the cells and the tone's phase in degrees
* (.param phase). The controller's kit cells come from the cells as extracted,
* so decimator.spice holds its gate netlist alone.
.include $ROOT/spice/track_hold.spice
.include decimator.spice

* DEVICE UNDER TEST
xdut vdd 0 inp inn outp outn clk rst_n test_en iref padp padn tvalid track_hold
vsupply vdd 0 pwl(0 0 20n {vdd})

* INPUT
* 47.64404296875 MHz (3903 cycles of 8192 at 100 MS/s), 1.0 Vpp differential
vsourcep srcp 0 sin(0.9 0.25 47.64404296875meg 0 0 {phase})
vsourcen srcn 0 sin(0.9 -0.25 47.64404296875meg 0 0 {phase})
rsourcep srcp inp 50
rsourcen srcn inn 50

* CLOCK AND CONTROLS
vclock clksrc 0 pulse(0 {vdd} 30n 50p 50p 4.95n 10n)
rclock clksrc clk 50
vreset rstsrc 0 pwl(0 0 35n 0 35.05n {vdd})
rreset rstsrc rst_n 1k
vtest testsrc 0 pwl(0 0 20n 0 20.05n {vdd})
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
save v(padp) v(padn) v(tvalid) v(vdd) v(xdut.trk_e) v(xdut.tsamp)
tran 20p 3870n 0 200p

* SAMPLES
* Each decimated sample is taken by the core at the fall of trk_e, which comes
* within a gate of the rise of tsamp, and its pad difference is read 550 ns
* after tsamp falls.
let half = vecmax(v(vdd)) / 2
let pad_difference = v(padp) - v(padn)
let instant = vector(6)
let difference = vector(6)
let place = 0
foreach sample 1 2 3 4 5 6
  let rose = -1
  meas tran rose when v(xdut.tsamp)=$&half rise=$sample
  if rose = -1
    echo "test_record: rise of tsamp $sample not found"
    quit 1
  end
  let fell = -1
  meas tran fell when v(xdut.tsamp)=$&half fall=1 td=$&rose
  if fell = -1
    echo "test_record: fall of tsamp $sample not found"
    quit 1
  end
  let track = rose - 4n
  let sampled = -1
  meas tran sampled when v(xdut.trk_e)=$&half fall=1 td=$&track
  if sampled = -1 or sampled > rose + 1n
    echo "test_record: fall of trk_e before sample $sample not found"
    quit 1
  end

  let read = fell + 550n
  let valid = -1
  meas tran valid find v(tvalid) at=$&read
  if valid < half
    echo "test_record: tvalid not high 550 ns after sample $sample"
    quit 1
  end
  let value = 1e3
  meas tran value find pad_difference at=$&read
  if value = 1e3
    echo "test_record: pads not read 550 ns after sample $sample"
    quit 1
  end
  let instant[place] = sampled
  let difference[place] = value
  let place = place + 1
end

* RECORD
* wrdata needs a plot whose scale is the sample's place after test entry.
set simulation = $curplot
setplot new
let place = vector(6) + 1
let instant = {$simulation}.instant
let difference = {$simulation}.difference
setscale place
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata test_samples.txt instant difference
.endc
.end
