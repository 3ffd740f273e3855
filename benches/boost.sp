Essmir sink booster loop gain on every range, broken at the cascode gates of sink 0
* ==============================================================================
* boost.sp                      Sink booster loop gain and phase margin
* ==============================================================================
.include spice/vtoi.spice
.include build/logic/range_decoder.spice

* macro with booster 0's three outputs brought out beside the cascode gates
.include build/spice/essmir_open.spice

* ------------------------------------------------------------------------------
* Supply, reference, range pins and sink 0
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vmid  mid   0 {vdd/2}
vsrc  vsrc  0 0.2
rsrc  vsrc  vref 10k
csrc  vref  0 1p
vrng0 rng0s 0 0
vrng1 rng1s 0 0
rrng0 rng0s rng0 1k
rrng1 rng1s rng1 1k
vpin  pin   0 {vdd/2}

x1 vdd 0 vref rng0 rng1 pin mid mid mid mid mid mid mid
+ vcbo_lo vcb_lo vcbo_mid vcb_mid vcbo_hi vcb_hi essmir_open

* one probe per range, each opened in turn
vprobe_lo  vcb_lo  vcbo_lo  dc 0 ac 0
iprobe_lo  0       vcb_lo   dc 0 ac 0
vprobe_mid vcb_mid vcbo_mid dc 0 ac 0
iprobe_mid 0       vcb_mid  dc 0 ac 0
vprobe_hi  vcb_hi  vcbo_hi  dc 0 ac 0
iprobe_hi  0       vcb_hi   dc 0 ac 0

.control
* Each range and pin level gets its own operating point, because one netlist
* with a macro for every case found none at ss_cold.
op
let half = v(mid)
let supply = v(vdd)
set half = "$&half"
set supply = "$&supply"

* Every case starts failing, and the worst case is kept. The running figures
* are variables, because each analysis opens a plot of its own.
set worst   = 1000
set fastest = 0
set lowest  = 1000
set failed  = 0

* Control-language if compares numbers, so ranges and pins go by index.
foreach index 0 1 2
  * range code, selected segment and generator nodes, nominal current
  if $index = 0
    set range = lo
    alter vrng0 dc = 0
    alter vrng1 dc = 0
    set sense = nl0
    set reference = vx_lo
    set unit = 0.25e-6
  end
  if $index = 1
    set range = mid
    alter vrng0 dc = $supply
    alter vrng1 dc = 0
    set sense = nm0
    set reference = vx_mid
    set unit = 2.5e-6
  end
  if $index = 2
    set range = hi
    alter vrng0 dc = 0
    alter vrng1 dc = $supply
    set sense = nh0
    set reference = vx_hi
    set unit = 25e-6
  end

  * pin at mid-rail, 0.3 V from VSS and near the knee
  foreach level 0 1 2
    if $level = 0
      set pin = mid
      alter vpin dc = $half
    end
    if $level = 1
      set pin = near
      alter vpin dc = 0.3
    end
    if $level = 2
      set pin = knee
      alter vpin dc = 0.25
    end
    set case = {$range}_{$pin}

    * operating point, loop closed through the probes
    op
    set point = $curplot
    let offset = abs(v(x1.$sense) - v(x1.$reference))
    let sink   = -i(vpin)/$unit

    * voltage injection
    alter vprobe_$range acmag = 1
    ac dec 50 1 1g
    set voltage = $curplot
    let tv = -v(vcbo_$range)/v(vcb_$range)
    alter vprobe_$range acmag = 0

    * current injection
    alter iprobe_$range acmag = 1
    ac dec 50 1 1g
    let ithrough = -i(vprobe_$range)
    alter iprobe_$range acmag = 0

    * loop gain after Middlebrook
    let ti = -ithrough/(ithrough + 1)
    let tv = {$voltage}.tv
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let freq  = real(frequency)
    let gain  = mag(loopgain)
    let phase = 180*cph(loopgain)/pi
    let npts  = length(freq)
    let gain_db = 20*log10(gain)
    wrdata boost_{$case}.txt gain_db phase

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
    let offset = {$point}.offset
    let sink   = {$point}.sink

    * A loop with positive feedback at DC, no crossing, a second crossing
    * above the first, or a booster out of regulation fails the case. The
    * sink is read in units of its range's nominal current.
    if fhigh > 1e29 or flow <= 0 or gain[0] <= 1 or dcph > 90 or peak >= 1 or offset > 0.01 or sink < 0.3
      set failed = 1
      echo "case $case: no valid crossing"
    else
      let frac = ln(glow)/(ln(glow) - ln(ghigh))
      let pm   = 180 + plow + frac*(phigh - plow)
      let ugf  = flow*exp(frac*ln(fhigh/flow))/1e6
      echo "case $case: margin $&pm deg, unity $&ugf MHz, loop gain $&dcdb dB"
      if pm < $worst
        set worst = "$&pm"
      end
      if ugf > $fastest
        set fastest = "$&ugf"
      end
    end
    if dcdb < $lowest
      set lowest = "$&dcdb"
    end
  end
end

if $failed > 0
  set worst   = -999
  set fastest = 0
end
echo "phase_margin_deg = $worst"
echo "unity_mhz = $fastest"
echo "dc_gain_db = $lowest"
.endc
.end
