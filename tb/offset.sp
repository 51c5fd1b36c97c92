track_hold held offset with zero differential input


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
* 0.2 V differential for the first three cycles gives the gain, zero after.
vsourcep srcp 0 pwl(0 1.0 40n 1.0 40.05n 0.9)
vsourcen srcn 0 pwl(0 0.8 40n 0.8 40.05n 0.9)
rsourcep srcp inp 50
rsourcen srcn inn 50

* CLOCK
vclock clksrc 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
rclock clksrc clk 50

* LOADS
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn)
tran 5p 69.5n 0 20p

* Held values read 1 ns before the next track phase
let held = v(outp) - v(outn)
let vstep = 1e9
let vzero = 1e9
meas tran vstep find held at=39n
meas tran vzero find held at=69n
if abs(vstep) > 10 or abs(vzero) > 10
  echo "offset_failed: held value not read"
  quit 1
end

* The offset is referred to the input by dividing by the gain g of this run.
let gain = (vstep - vzero) / 0.2
if gain < 0.5 or gain > 1.0
  echo "offset_failed: gain $&gain out of range"
  quit 1
end
let offset = 1000 * vzero / gain
echo "offset_mv = $&offset"
.endc
.end
