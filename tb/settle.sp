track_hold settling of a 1 V differential step in one track phase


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
* The step comes with the clock edge that starts the fourth track phase.
vsourcep srcp 0 pwl(0 0.65 40n 0.65 40.05n 1.15)
vsourcen srcn 0 pwl(0 1.15 40n 1.15 40.05n 0.65)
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
save v(srcp) v(srcn) v(outp) v(outn) v(trk_e) v(xcore.ap) v(xcore.an)
tran 5p 47n 0 20p

* The tracked value is the differential voltage across the hold capacitors.
let tracked = (v(xcore.ap) - v(outn)) - (v(xcore.an) - v(outp))
let final = v(srcp) - v(srcn)
let half = 0.85
let tend = -1
meas tran tend when v(trk_e)=half fall=1 td=41n
if tend < 41n
  echo "settle_failed: trk_e edge not found"
  quit 1
end
let vtracked = 1e9
let vfinal = 1e9
meas tran vtracked find tracked at=tend
meas tran vfinal find final at=tend
if abs(vtracked) > 10 or abs(vfinal) > 10
  echo "settle_failed: tracked or final value not read"
  quit 1
end
let err = 1000 * abs(vtracked - vfinal)
echo "error_mv = $&err"

* WAVEFORM FOR THE DATASHEET
* From just before the step to 1 ns after the end of track, on a 20 ps grid
set simulation = $curplot
let window_start = tend - 5.5n
setplot new
let time = {$simulation}.window_start + 20p * vector(330)
setscale time
let since_end = time - {$simulation}.tend
let tracked = interpolate({$simulation}.tracked)
let final = interpolate({$simulation}.final)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settle_track.txt since_end tracked final
.endc
.end
