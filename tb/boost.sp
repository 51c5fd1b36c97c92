track_hold boost capacitor recharge in hold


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

* INPUT
* Full scale, sign alternating every cycle and changed in the middle of each
* hold phase, so each switch starts every other track phase at 1.15 V.
vsourcep srcp 0 pulse(0.65 1.15 7.5n 100p 100p 9.9n 20n)
vsourcen srcn 0 pulse(1.15 0.65 7.5n 100p 100p 9.9n 20n)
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
save v(vdd) v(hold) v(xcore.xswitchp_top) v(xcore.xswitchn_top) v(xcore.xswitchp_pump) v(xcore.xswitchn_pump)
tran 10p 200n 0 20p

* TOP PLATE AT THE END OF HOLD
* Hold phases 9 to 19, read 100 ps before hold crosses half supply, ahead of
* the charger gate's fall
let supply = v(vdd)[0]
let half = 0.5 * supply
let worst = -1
let k = 9
while k < 20
  let start = k * 10n - 1n
  let edge = -1
  meas tran edge when v(hold)=$&half fall=1 td=$&start
  if edge < start
    echo "boost_failed: end of hold phase $&k not found"
    quit 1
  end
  let read = edge - 100p
  foreach node xcore.xswitchp_top xcore.xswitchn_top
    let plate = -1
    meas tran plate find v($node) at=$&read
    if plate < 0
      echo "boost_failed: $node not read"
      quit 1
    end
    if supply - plate > worst
      let worst = supply - plate
    end
  end
  let k = k + 1
end

* CHARGER GATE
let pump = -1
foreach node xcore.xswitchp_pump xcore.xswitchn_pump
  let peak = -1
  meas tran peak max v($node) from=80n to=200n
  if peak < 0
    echo "boost_failed: $node not read"
    quit 1
  end
  if peak > pump
    let pump = peak
  end
end

let top_drop_mv = worst * 1e3
let pump_over_mv = (pump - supply) * 1e3
echo "top_drop_mv = $&top_drop_mv"
echo "pump_over_mv = $&pump_over_mv"
.endc
.end
