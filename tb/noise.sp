track_hold sampled noise estimate from kT/C and .noise in track and hold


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
* The steps are zero at the operating point and alternate a 0.25 V
* differential input every cycle in the transient that measures the gain.
vsourcep srcdcp 0 dc 0.9 ac 1
vsourcen srcdcn 0 dc 0.9
vstepp srcp srcdcp pulse(0 0.125 12n 50p 50p 9.95n 20n)
vstepn srcn srcdcn pulse(0 -0.125 12n 50p 50p 9.95n 20n)
rsourcep srcp inp 50
rsourcen srcn inn 50

* CLOCK
* A static clock level sets the phase of each noise analysis, clk high for
* track and low for hold. The step clocks the transient only.
vclock clkdc 0 dc {vdd}
vclockstep clksrc clkdc pulse(0 {-vdd} 5n 50p 50p 4.95n 10n)
rclock clksrc clk 50

* HOLD CAPACITOR
* The four units of one side's hold capacitor, alone at the corner, to read
* their capacitance
vmeter meter 0 dc 0.9 ac 1
xunit1 meter 0 sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xunit2 meter 0 sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xunit3 meter 0 sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xunit4 meter 0 sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55

* LOADS
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* BOOST CHARGE
* The DC solution leaves the boost capacitors nearly empty and the main
* switches nearly off. These bench sources put back the charge that each
* capacitor holds in track, near 0.84 vdd, so that .noise sees the switches as
* they conduct. The estimate rests on them: they are ideal sources inside the
* core, they short the boost capacitors for small signals (which a 0.34 pF
* capacitor against the gate's own load nearly does too), and they hold the
* boost charge in the gain transient as well.
vchargep xcore.xswitchp_top xcore.xswitchp_bottom dc {0.84 * vdd}
vchargen xcore.xswitchn_top xcore.xswitchn_bottom dc {0.84 * vdd}

* SENSE
* Unity sensors of the voltage across each hold capacitor, for the noise output only
etrackp sensep 0 xcore.ap outn 1
etrackn sensen 0 xcore.an outp 1
btemperature celsius 0 v=temper

.control
set num_threads=1
option itl1=1000 gminsteps=50
save v(outp) v(outn) v(sensep) v(sensen) i(vmeter)

* GAIN
* Held difference over the input difference, from cycles that alternate the
* input, so that the offset drops out
tran 10p 50n 0 20p
let held = v(outp) - v(outn)
let h29 = 1e9
let h39 = 1e9
let h49 = 1e9
meas tran h29 find held at=29n
meas tran h39 find held at=39n
meas tran h49 find held at=49n
if abs(h29) > 10 or abs(h39) > 10 or abs(h49) > 10
  echo "noise_failed: held samples not read"
  quit 1
end
let gain = (abs(h39 - h29) + abs(h39 - h49)) / 2 / 0.25
if gain < 0.3 or gain > 1
  echo "noise_failed: gain $&gain out of range"
  quit 1
end

* CAPACITANCES
ac lin 1 1meg 1meg
let hold_c = abs(imag(i(vmeter))) / (2 * pi * 1e6)
if hold_c < 0.5e-12
  echo "noise_failed: hold capacitance not read"
  quit 1
end
let x_c = hold_c * (1 - tran1.gain) / tran1.gain

* TRACK NETWORK
* The noise analyses keep their own vectors, which the save list above would drop.
delete all
op
noise v(sensep, sensen) vsourcep dec 20 1k 1000g

* HOLD LOOP
* The hold switch joins the two top plates. Its noise reaches the outputs
* through the series hold capacitors.
alter vclock dc = 0
noise v(outp, outn) vsourcep dec 20 1k 1000g

* FIGURES
* ngspice gives the integrated noise in volts rms, with no sqrnoise set.
setplot const
let kelvin = 273.15 + op1.v(celsius)
let hold_c_pf = 1e12 * ac1.hold_c
let x_load_pf = 1e12 * ac1.x_c
let gain = tran1.gain
echo "gain = $&gain"
echo "hold_c_pf = $&hold_c_pf"
echo "x_load_pf = $&x_load_pf"

* Charge frozen on the hold capacitor and the output plate's load when the
* early switch opens, referred to the input through the gain
let ktc_uv = 1e6 * sqrt(2 * 1.380649e-23 * kelvin * (hold_c_pf + x_load_pf) * 1e-12) / (hold_c_pf * 1e-12)
echo "ktc_uv = $&ktc_uv"
let track_uv = 1e6 * noise2.onoise_total
echo "track_uv = $&track_uv"
let hold_uv = 1e6 * noise4.onoise_total / gain
echo "hold_uv = $&hold_uv"

* kT/C of the track network plus the .noise integral of the hold loop. The
* track network's .noise integral is printed beside kT/C as its cross-check.
let estimate_uv = sqrt(ktc_uv * ktc_uv + hold_uv * hold_uv)
echo "note: noise.estimate_uv is an estimate from kT/C and .noise with bench sources holding the boost charge, not a periodic noise analysis"
echo "estimate_uv = $&estimate_uv"
.endc
.end
