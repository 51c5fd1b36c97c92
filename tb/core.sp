th_core SFDR of 128 held samples, 61 cycles at 100 MS/s, extracted core alone

* The core is the netlist extracted from its layout in the same run. The clock
* generator, the reference and the test samplers are schematic.
.include $ROOT/spice/clock_gen.spice
.include $ROOT/spice/vcm_ref.spice
.include $ROOT/spice/test_sampler.spice
.options reltol=1e-5

* SAMPLING CORE
xcore inp inn outp outn trk_e trk hold vcm vdd 0 th_core
xreference vcm vpark vdd 0 vcm_ref
xclock clk 0 0 trk_e trk hold tclear tsamp vdd 0 clock_gen
vsupply vdd 0 {vdd}

* CONTROLLER LOAD
* The controller's thirteen flip-flop clock pins draw the charge of 24 to 26 fF
* per trk_e edge (its gate netlist in place of this capacitor in the settle
* bench at tt, ss_cold and ff_hot). The route is the 10 fF of track_hold.
cpins_clock trk_e 0 26f
cwire_clock trk_e 0 10f

* PARKED TEST SAMPLER
* Normal mode, as in track_hold: tclear and tsamp stay low, park is high, the
* test capacitors sit at vcm, and the guards see the pads parked at vcm.
xtest outn outp testp testn clk tsamp tclear vdd vcm vcm vcm vdd 0 test_sampler
cwire_outp outp 0 10f
cwire_outn outn 0 10f

* INPUT
* 47.65625 MHz, 1.0 Vpp differential
vsourcep srcp 0 sin(0.9 0.25 47.65625meg 0 0 0)
vsourcen srcn 0 sin(0.9 -0.25 47.65625meg 0 0 0)
rsourcep srcp inp 50
rsourcen srcn inn 50

* CLOCK
* Starts in track, so that the operating point has both top plates at vcm and
* vcm_ref is not pulled away from vdd/2 for hundreds of nanoseconds.
vclock clksrc 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
rclock clksrc clk 50

* LOADS
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* LINEAR REFERENCE
* Ideal RC of the track time constant on the same source, read at the same
* instants. Its spurs show the numerical floor of the run.
rlinearp srcp linp 160
clinearp linp 0 1.5p
rlinearn srcn linn 160
clinearn linn 0 1.5p

.control
set num_threads=1
save v(outp) v(outn) v(linp) v(linn) v(xcore.xswitchp_gate)
tran 10p 1450n 0 20p

* EXTRACTED CORE
let boost_gate = -1
meas tran boost_gate max v(xcore.xswitchp_gate) from=179n
if boost_gate < 0
  echo "sfdr_failed: the extracted core's boosted gate was not read"
  quit 1
end
echo "boost_gate_max_v = $&boost_gate"

* SAMPLES
* Held value read 1 ns before each track phase, after 16 settling cycles
let held_diff = v(outp) - v(outn)
let linear_diff = v(linp) - v(linn)
let held = vector(128)
let reference = vector(128)
let k = 0
while k < 128
  let t = 179e-9 + 10e-9 * k
  let vh = 1e9
  let vl = 1e9
  meas tran vh find held_diff at=$&t
  meas tran vl find linear_diff at=$&t
  if abs(vh) > 10
    echo "core_failed: sample $&k not read"
    quit 1
  end
  if abs(vl) > 10
    echo "core_failed: reference sample $&k not read"
    quit 1
  end
  let held[k] = vh
  let reference[k] = vl
  let k = k + 1
end

* RECORD
* wrdata needs a plot whose scale is the sample index.
set simulation = $curplot
setplot new
let index = vector(128)
let held = {$simulation}.held
let reference = {$simulation}.reference
setscale index
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sfdr_samples.txt held reference
.endc
.end
