pad buffer loop gain in unity gain into 20 pF

* SUPPLY
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcommon vcm 0 {vdd/2}

* ONE BIAS BLOCK AND BOTH BUFFERS PER INPUT LEVEL
* Each loop is broken at the feedback input. A replica buffer in unity gain,
* with its own bias block, sets the operating point: the voltage-controlled
* source copies its output to the broken input, and the series source injects
* the test signal. The replica sees no signal, so the copy adds none. An
* inductor break is avoided because its ac solution at 1.15 V was numerical
* noise under the sign-off's ngspice settings.
* The out node loses the pair's gate load, about 0.08 pF beside the 20 pF pad.
.subckt loop_pair vin vdd en vcm
iref 0 iref 10u
xbias iref en on off vbn vbp vsteer vdd 0 buffer_bias
iref_rep 0 iref_rep 10u
xbias_rep iref_rep en on_rep off_rep vbn_rep vbp_rep vsteer_rep vdd 0 buffer_bias
xrep vin outrep outrep on_rep off_rep vbn_rep vbp_rep vsteer_rep vcm vdd 0 pad_buffer
crep outrep 0 20p
xpadp vin outp fbp on off vbn vbp vsteer vcm vdd 0 pad_buffer
xpadn vin outn fbn on off vbn vbp vsteer vcm vdd 0 pad_buffer
cpadp outp 0 20p
cpadn outn 0 20p
ecopyp fbdcp 0 outrep 0 1
ecopyn fbdcn 0 outrep 0 1
vinjp fbp fbdcp dc 0 ac 1
vinjn fbn fbdcn dc 0 ac 1
.ends loop_pair

vlow low 0 0.65
vmid mid 0 0.9
vhigh high 0 1.15
xlow low vdd en vcm loop_pair
xmid mid vdd en vcm loop_pair
xhigh high vdd en vcm loop_pair

.control
set num_threads=1
set failed = 0

* PFET PAIR CURRENT IN THE PAD BAND
save @m.xmid.xpadp.xfolda.msky130_fd_pr__nfet_01v8[id] @m.xmid.xpadp.xfoldb.msky130_fd_pr__nfet_01v8[id]
save @m.xmid.xpadn.xfolda.msky130_fd_pr__nfet_01v8[id] @m.xmid.xpadn.xfoldb.msky130_fd_pr__nfet_01v8[id]
dc vmid 0.70 1.10 0.01
let pfetp = @m.xmid.xpadp.xfolda.msky130_fd_pr__nfet_01v8[id] + @m.xmid.xpadp.xfoldb.msky130_fd_pr__nfet_01v8[id]
let pfetn = @m.xmid.xpadn.xfolda.msky130_fd_pr__nfet_01v8[id] + @m.xmid.xpadn.xfoldb.msky130_fd_pr__nfet_01v8[id]
let band_ua = 1e6*max(vecmax(pfetp), vecmax(pfetn))
if length(pfetp) < 41
  let band_ua = 1e6
  set failed = 1
end
set band = "$&band_ua"

* LOOP GAINS
save v(xlow.outp) v(xlow.fbp) v(xlow.outn) v(xlow.fbn) v(xmid.outp) v(xmid.fbp) v(xmid.outn) v(xmid.fbn) v(xhigh.outp) v(xhigh.fbp) v(xhigh.outn) v(xhigh.fbn)
ac dec 50 1 10g
let failed = $failed
let pm_worst = 1000
let gm_worst = 1000
let ugb_low = 1e12
let ugb_high = 0
foreach level xlow xmid xhigh
  foreach side p n
    let gain = -v({$level}.out{$side})/v({$level}.fb{$side})
    let mag = db(gain)
    let phase = 180/pi*cph(gain)
    let dcgain = mag[0]
    let freq = real(frequency)
    let count = length(mag)
    let ugb = -1
    let ph_ugb = -1000
    let f180 = -1
    let mag180 = 1000
    let i = 1
    while i < count
      if ugb < 0
        if mag[i-1] >= 0 & mag[i] < 0
          let w = mag[i-1]/(mag[i-1]-mag[i])
          let ugb = freq[i-1]*(freq[i]/freq[i-1])^w
          let ph_ugb = phase[i-1] + w*(phase[i]-phase[i-1])
        end
      end
      if f180 < 0
        if phase[i-1] > -180 & phase[i] <= -180
          let w = (phase[i-1]+180)/(phase[i-1]-phase[i])
          let f180 = freq[i-1]*(freq[i]/freq[i-1])^w
          let mag180 = mag[i-1] + w*(mag[i]-mag[i-1])
        end
      end
      let i = i + 1
    end
    let pm = 180 + ph_ugb
    if ph_ugb < -900
      let failed = 1
      let pm = -1000
    end
    if f180 < 0
      * phase never reaches -180 deg below 10 GHz: the gain there bounds the margin
      let gmargin = -mag[length(mag)-1]
    else
      let gmargin = -mag180
    end
    echo "loop $level $side: dc gain $&dcgain dB, ugb $&ugb Hz, pm $&pm deg, f180 $&f180 Hz, gm $&gmargin dB"
    if pm < pm_worst
      let pm_worst = pm
    end
    if gmargin < gm_worst
      let gm_worst = gmargin
    end
    if ugb < ugb_low
      let ugb_low = ugb
    end
    if ugb > ugb_high
      let ugb_high = ugb
    end
  end
end

if failed > 0
  let pm_worst = -1000
  let gm_worst = -1000
end
let ugb_min = ugb_low/1e6
let ugb_max = ugb_high/1e6
echo "phase_margin_deg = $&pm_worst"
echo "gain_margin_db = $&gm_worst"
echo "ugb_min_mhz = $&ugb_min"
echo "ugb_max_mhz = $&ugb_max"
echo "pfet_band_ua = $band"
.endc
.end
