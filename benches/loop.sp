Essmir V-to-I loop gain, broken at the follower gate
* ==============================================================================
* loop.sp                       V-to-I loop gain and phase margin
* ==============================================================================

* supply and reference
vdd   vdd  0 {vdd}
vsrc  vsrc 0 0.2
rsrc  vsrc vref 10k
csrc  vref 0 1p

* loop, opened at the follower gate
xota   vdd 0 vref vr pg vgo ota
xstage vdd 0 vgf vr pg imst vtoi_stage
vprobe vgf vgo dc 0 ac 1
iprobe 0   vgf dc 0 ac 0

* wire loads as in vtoi
xwvg vgo 0 cparasitic c=5f
xwvr vr  0 cparasitic c=5f
xwpg pg  0 cparasitic c=10f

* range scaler reference
xwim imst 0 cparasitic c=5f
xmnr imst imst 0 0 sg13_lv_nmos w=16u l=4u ng=16

.nodeset v(vr)=0.2

.control
save vr vgo vgf vprobe#branch

* operating point
op
let vr_op = v(vr)

* voltage injection
ac dec 50 10 1g
let tv = -v(vgo)/v(vgf)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10 1g
let ithrough = -i(vprobe)
let ti = -ithrough/(ithrough + 1)

* loop gain after Middlebrook
let loopgain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let freq  = real(frequency)
let gain  = mag(loopgain)
let phase = 180*cph(loopgain)/pi
let npts  = length(freq)
let gain_db = 20*log10(gain)
wrdata loop.txt gain_db phase

* The crossing is found by vector arithmetic rather than meas, which would
* keep a stale value where it finds nothing.
let below = gain lt 1
let fhigh = vecmin(freq + (1 - below)*1e30)
let flow  = vecmax(freq*(freq lt fhigh))
let glow  = mean((freq eq flow)*gain)*npts
let ghigh = mean((freq eq fhigh)*gain)*npts
let plow  = mean((freq eq flow)*phase)*npts
let phigh = mean((freq eq fhigh)*phase)*npts
let peak  = vecmax((freq gt fhigh)*gain)
let dcdb  = 20*log10(gain[0])
let dcph  = abs(phase[0])

* A loop with positive feedback at DC, no crossing, a second crossing above
* the first or a converter that did not start prints a failing margin.
if fhigh > 1e29 or flow <= 0 or gain[0] <= 1 or dcph > 90 or peak >= 1 or abs(op1.vr_op - 0.2) > 0.01
  echo "phase_margin_deg = -999"
  echo "unity_gain_mhz = 0"
else
  let frac = ln(glow)/(ln(glow) - ln(ghigh))
  let pm   = 180 + plow + frac*(phigh - plow)
  let ugf  = flow*exp(frac*ln(fhigh/flow))/1e6
  echo "phase_margin_deg = $&pm"
  echo "unity_gain_mhz = $&ugf"
end
echo "dc_gain_db = $&dcdb"
.endc
.end
