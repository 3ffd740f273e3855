Essmir sink booster loop gain, broken at the cascode gate of sink 0
* ==============================================================================
* boost.sp                      Sink booster loop gain and phase margin
* ==============================================================================
.include spice/vtoi.spice
.include build/logic/range_decoder.spice

* macro with booster 0 driving VCBO0 and the cascode gate VCB0 brought out
.include build/spice/essmir_open.spice

* ------------------------------------------------------------------------------
* Supply and code 10
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vsrc  vsrc 0 0.2
vrng0 rng0s 0 0
vrng1 rng1s 0 {vdd}
vmid  mid  0 {vdd/2}
vnear near 0 0.3

* ------------------------------------------------------------------------------
* Two macros, sink 0 at mid-rail in one and 0.3 V from VSS in the other
* ------------------------------------------------------------------------------
* Each macro has its own reference and range pin network, so that the two
* loops do not meet at a common node.
.subckt pins vsrc rng0s rng1s vref rng0 rng1
rsrc  vsrc vref 10k
csrc  vref 0 1p
rrng0 rng0s rng0 1k
rrng1 rng1s rng1 1k
.ends pins

xpmid  vsrc rng0s rng1s vref_mid rng0_mid rng1_mid pins
xmid   vdd 0 vref_mid rng0_mid rng1_mid pin_mid mid mid mid mid mid mid mid vcbo_mid vcb_mid essmir_open
vpmid  pin_mid mid 0
vprobe_mid vcb_mid vcbo_mid dc 0 ac 1
iprobe_mid 0       vcb_mid  dc 0 ac 0

xpnear vsrc rng0s rng1s vref_near rng0_near rng1_near pins
xnear  vdd 0 vref_near rng0_near rng1_near pin_near mid mid mid mid mid mid mid vcbo_near vcb_near essmir_open
vpnear pin_near near 0
vprobe_near vcb_near vcbo_near dc 0 ac 1
iprobe_near 0        vcb_near  dc 0 ac 0

.control
save vcb_mid vcbo_mid vprobe_mid#branch vpmid#branch xmid.nh0 xmid.vx_hi
save vcb_near vcbo_near vprobe_near#branch vpnear#branch xnear.nh0 xnear.vx_hi

* operating point, loops closed through the probes
op
let offset_mid  = abs(v(xmid.nh0) - v(xmid.vx_hi))
let offset_near = abs(v(xnear.nh0) - v(xnear.vx_hi))
let sink_mid    = -i(vpmid)
let sink_near   = -i(vpnear)

* voltage injection
ac dec 50 1 1g
let tv_mid  = -v(vcbo_mid)/v(vcb_mid)
let tv_near = -v(vcbo_near)/v(vcb_near)

* current injection
alter vprobe_mid  acmag = 0
alter vprobe_near acmag = 0
alter iprobe_mid  acmag = 1
alter iprobe_near acmag = 1
ac dec 50 1 1g
let ithrough_mid  = -i(vprobe_mid)
let ithrough_near = -i(vprobe_near)

* Every case starts failing, and the worst case is kept.
let worst   = 1000
let fastest = 0
let lowest  = 1000
let failed  = 0

foreach pin mid near
  * loop gain after Middlebrook
  let ti = -ithrough_$pin/(ithrough_$pin + 1)
  let tv = ac1.tv_$pin
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let freq  = real(frequency)
  let gain  = mag(loopgain)
  let phase = 180*cph(loopgain)/pi
  let npts  = length(freq)
  let gain_db = 20*log10(gain)
  wrdata boost_{$pin}.txt gain_db phase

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
  let offset = op1.offset_$pin
  let sink   = op1.sink_$pin

  * A loop with positive feedback at DC, no crossing, a second crossing above
  * the first, or a booster out of regulation fails the case.
  if fhigh > 1e29 or flow <= 0 or gain[0] <= 1 or dcph > 90 or peak >= 1 or offset > 0.01 or sink < 1e-6
    let failed = 1
    echo "case $pin: no valid crossing"
  else
    let frac = ln(glow)/(ln(glow) - ln(ghigh))
    let pm   = 180 + plow + frac*(phigh - plow)
    let ugf  = flow*exp(frac*ln(fhigh/flow))/1e6
    echo "case $pin: margin $&pm deg, unity $&ugf MHz, loop gain $&dcdb dB"
    let worst   = min(worst, pm)
    let fastest = max(fastest, ugf)
  end
  let lowest = min(lowest, dcdb)
end

if failed > 0
  let worst   = -999
  let fastest = 0
end
echo "phase_margin_deg = $&worst"
echo "unity_mhz = $&fastest"
echo "dc_gain_db = $&lowest"
.endc
.end
