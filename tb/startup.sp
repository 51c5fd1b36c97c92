track_hold start-up after a supply ramp, clock running and clock late

.include $ROOT/spice/track_hold.spice
.include $ROOT/build/decimator.spice

* DEVICES UNDER TEST
* Copy early sees the clock through the supply ramp, copy late sees it start
* 20 ns after the ramp. Each has its own supply, so neither loads the other.
xearly vdd_early 0 inp_early inn_early outp_early outn_early clk_early rst_n test_en iref_early padp_early padn_early tvalid_early track_hold
xlate vdd_late 0 inp_late inn_late outp_late outn_late clk_late rst_n test_en iref_late padp_late padn_late tvalid_late track_hold
vsupply_early vdd_early 0 pwl(0 0 100n {vdd})
vsupply_late vdd_late 0 pwl(0 0 100n {vdd})

* INPUT
* Full scale, sign alternating every cycle, changed in the middle of each hold
* phase. Common mode and swing follow the supply ramp, as from a driver on the
* same supply.
vramp ramp 0 pwl(0 0 100n 1)
vsign sign 0 pulse(-1 1 7.5n 100p 100p 9.9n 20n)
bsourcep srcp 0 v = v(ramp) * (0.9 + 0.25 * v(sign))
bsourcen srcn 0 v = v(ramp) * (0.9 - 0.25 * v(sign))
rsourcep_early srcp inp_early 50
rsourcen_early srcn inn_early 50
rsourcep_late srcp inp_late 50
rsourcen_late srcn inn_late 50

* CLOCKS AND CONTROLS
vclock_early clksrc_early 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
rclock_early clksrc_early clk_early 50
vclock_late clksrc_late 0 pulse(0 {vdd} 120n 50p 50p 4.95n 10n)
rclock_late clksrc_late clk_late 50
vreset rstsrc 0 pwl(0 0 100n 0 100.05n {vdd})
rreset rstsrc rst_n 1k
vtest test_en 0 0
* Each reference is a pfet mirror from its own supply, so the pin never rises
* above it while the mirror inside is still off.
ibias_early refgate_early 0 10u
xsource_diode_early refgate_early refgate_early vdd_early vdd_early sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsource_out_early iref_early refgate_early vdd_early vdd_early sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
ibias_late refgate_late 0 10u
xsource_diode_late refgate_late refgate_late vdd_late vdd_late sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsource_out_late iref_late refgate_late vdd_late vdd_late sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* LOADS
cloadp_early outp_early 0 0.5p
cloadn_early outn_early 0 0.5p
cpadp_early padp_early 0 20p
cpadn_early padn_early 0 20p
cloadp_late outp_late 0 0.5p
cloadn_late outn_late 0 0.5p
cpadp_late padp_late 0 20p
cpadn_late padn_late 0 20p

.control
set num_threads=1
save v(srcp) v(srcn) v(outp_early) v(outn_early) v(xearly.vcm) v(outp_late) v(outn_late) v(xlate.vcm) v(vdd_early) v(vdd_late)
* The default tolerance moved gain and offset by at most 14 uV at tt and
* ss_cold, far inside the 1 mV that counts a cycle as settled.
option reltol=1e-3
tran 20p 240n 0 100p

* HELD VALUES
* Cycle k is the track phase that starts k - 1 clock periods after the first
* edge that follows the ramp: 100 ns for copy early, 120 ns for copy late.
* Each held value is read 1 ns before the next track phase, against the input
* difference 1 ns before its own sampling instant.
let count = 12
let worst_cycles = 0
let worst_cm = 0
let worst_vcm = 0
let worst_vcm_final = 0
let input = v(srcp) - v(srcn)
let index = 0
while index < 2
  if index = 0
    set copy = early
    set reference = xearly.vcm
    let first = 100n
  else
    set copy = late
    set reference = xlate.vcm
    let first = 120n
  end
  let output = v(outp_$copy) - v(outn_$copy)
  let held = vector(count)
  let applied = vector(count)
  let k = 0
  while k < count
    let read = first + k * 10n + 9n
    let sampled = first + k * 10n + 4n
    let value = 1e3
    let level = 1e3
    meas tran value find output at=$&read
    meas tran level find input at=$&sampled
    if abs(value) > 10 or abs(level) > 10
      echo "startup_failed: $copy cycle $&k not read"
      quit 1
    end
    let held[k] = value
    let applied[k] = level
    let k = k + 1
  end

  * Gain and offset fitted over the last six cycles, three of each sign
  let upper = 0
  let lower = 0
  let k = count - 6
  while k < count
    if applied[k] > 0
      let upper = upper + held[k] / 3
    else
      let lower = lower + held[k] / 3
    end
    let k = k + 1
  end
  let gain = (upper - lower) / 1.0
  let offset = (upper + lower) / 2
  if gain < 0.5 or gain > 1.0
    echo "startup_failed: $copy settled gain $&gain out of range"
    quit 1
  end
  * Errors are divided by the gain, so that they count at the input.
  let input_error = (held - gain * applied - offset) / gain
  let k = count - 6
  while k < count
    if abs(input_error[k]) > 0.3e-3
      echo "startup_failed: $copy not settled at the end of the run"
      quit 1
    end
    let k = k + 1
  end

  * First cycle from which every held value is within 1 mV of the input
  let settled = count + 1
  let k = count - 1
  while k >= 0
    if abs(input_error[k]) > 1e-3
      break
    end
    let settled = k + 1
    let k = k - 1
  end
  if settled > worst_cycles
    let worst_cycles = settled
  end

  * Common mode of x against vcm at the end of the second track phase
  let common = (v(outp_$copy) + v(outn_$copy)) / 2 - v($reference)
  let check = first + 14.5n
  let error = 1e3
  meas tran error find common at=$&check
  if abs(error) > 10
    echo "startup_failed: $copy common mode not read"
    quit 1
  end
  if abs(error) > worst_cm
    let worst_cm = abs(error)
  end
  let error_mv = error * 1e3

  * vcm against half the supply at the same instant and at the last read
  let midpoint = v($reference) - v(vdd_$copy) / 2
  let level = 1e3
  let final = 1e3
  let last = first + (count - 1) * 10n + 9n
  meas tran level find midpoint at=$&check
  meas tran final find midpoint at=$&last
  if abs(level) > 10 or abs(final) > 10
    echo "startup_failed: $copy vcm not read"
    quit 1
  end
  if abs(level) > worst_vcm
    let worst_vcm = abs(level)
  end
  if abs(final) > worst_vcm_final
    let worst_vcm_final = abs(final)
  end
  let level_mv = level * 1e3
  let final_mv = final * 1e3
  echo "$copy: cycles $&settled, gain $&gain, offset $&offset, x common mode error $&error_mv mV, vcm error $&level_mv mV, then $&final_mv mV"
  let index = index + 1
end

let cm_error_mv = worst_cm * 1e3
let vcm_error_mv = worst_vcm * 1e3
let vcm_final_error_mv = worst_vcm_final * 1e3
echo "cycles = $&worst_cycles"
echo "cm_error_mv = $&cm_error_mv"
echo "vcm_error_mv = $&vcm_error_mv"
echo "vcm_final_error_mv = $&vcm_final_error_mv"
.endc
.end
