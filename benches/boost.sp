Essmir booster loop gain on every range, broken at the cascode gates of sink 0 and source 0
* ==============================================================================
* boost.sp                      Booster loop gain and phase margin
* ==============================================================================
.include spice/vtoi.spice
.include build/logic/range_decoder.spice

* macro with the outputs of sink booster 0 and source booster 0 brought out
* beside the cascode gates they drive
.include build/spice/essmir_open.spice

* ------------------------------------------------------------------------------
* Supply, reference, range pins, sink 0 and source 0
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
vspin spin  0 {vdd/2}

* trim inputs at static codes
.include benches/trim_static.inc

x1 vdd 0 vref rng0 rng1 pin mid mid mid spin mid mid mid
+ tsnk0 tsnk1 tsnk2 tsnk3 tsnk4 tsnk5 tsnk6 tsnk7 tsnk8 tsnk9 tsnk10 tsnk11 tsnk12 tsnk13 tsnk14 tsnk15 tsnk16 tsnk17 tsnk18 tsnk19
+ tsrcb0 tsrcb1 tsrcb2 tsrcb3 tsrcb4 tsrcb5 tsrcb6 tsrcb7 tsrcb8 tsrcb9 tsrcb10 tsrcb11 tsrcb12 tsrcb13 tsrcb14 tsrcb15 tsrcb16 tsrcb17 tsrcb18 tsrcb19
+ vcbo_nlo vcb_nlo vcbo_nmid vcb_nmid vcbo_nhi vcb_nhi
+ vcbo_plo vcb_plo vcbo_pmid vcb_pmid vcbo_phi vcb_phi essmir_open

* one probe per bank and range, each opened in turn
vprobe_nlo  vcb_nlo  vcbo_nlo  dc 0 ac 0
iprobe_nlo  0        vcb_nlo   dc 0 ac 0
vprobe_nmid vcb_nmid vcbo_nmid dc 0 ac 0
iprobe_nmid 0        vcb_nmid  dc 0 ac 0
vprobe_nhi  vcb_nhi  vcbo_nhi  dc 0 ac 0
iprobe_nhi  0        vcb_nhi   dc 0 ac 0
vprobe_plo  vcb_plo  vcbo_plo  dc 0 ac 0
iprobe_plo  0        vcb_plo   dc 0 ac 0
vprobe_pmid vcb_pmid vcbo_pmid dc 0 ac 0
iprobe_pmid 0        vcb_pmid  dc 0 ac 0
vprobe_phi  vcb_phi  vcbo_phi  dc 0 ac 0
iprobe_phi  0        vcb_phi   dc 0 ac 0

.control
* Each range and pin level gets its own operating point, because one netlist
* with a macro for every case found none at ss_cold. Sink 0 and source 0 sit
* at the same distance from their own rails. Every ac analysis computes its
* own operating point, about 2,700 Newton iterations of the macro (design
* note 48); keepopinfo keeps that of the first one of each case as a plot of
* its own, which gives the case's offsets and currents, so no case takes a
* separate op. A reset drops the option, so it is set again after each.
option keepopinfo
let half = @vmid[dc]
let supply = @vdd[dc]
let near = supply - 0.3
let knee = supply - 0.25
set half = "$&half"
set supply = "$&supply"
set near = "$&near"
set knee = "$&knee"

* Every case starts failing, and the worst case of each bank is kept. The
* running figures are variables, because each analysis opens a plot of its own.
set worst_n   = 1000
set fastest_n = 0
set lowest_n  = 1000
set failed_n  = 0
set worst_p   = 1000
set fastest_p = 0
set lowest_p  = 1000
set failed_p  = 0
set worst_tn  = 1000
set failed_tn = 0
set worst_tp  = 1000
set failed_tp = 0

* Control-language if compares numbers, so ranges, levels and banks go by index.
* Cases 3 and 4 hold sink 0 and source 0 at the end trim codes on the
* 0.25 uA range, whose loops have the least margin at code 16: sink 0 at code
* 0 with source 0 at 31, then the other way round. They feed the trim rows
* only; a reset takes the new codes and drops every alter before it.
foreach index 0 1 2 3 4
  * end codes first, since the reset that takes them drops every alter
  if $index > 2
    if $index = 3
      set code_n = 0
      set code_p = 31
    else
      set code_n = 31
      set code_p = 0
    end
    alterparam trim0 = $code_n
    alterparam trim4 = $code_p
    reset
    option keepopinfo
  end

  * range code, selected segments and generator nodes, nominal current
  if $index = 0 or $index > 2
    set range = lo
    alter vrng0 dc = 0
    alter vrng1 dc = 0
    set sense_n = nl0
    set reference_n = vx_lo
    set sense_p = pl0
    set reference_p = vxp_lo
    set unit = 0.25e-6
  end
  if $index = 1
    set range = mid
    alter vrng0 dc = $supply
    alter vrng1 dc = 0
    set sense_n = nm0
    set reference_n = vx_mid
    set sense_p = pm0
    set reference_p = vxp_mid
    set unit = 2.5e-6
  end
  if $index = 2
    set range = hi
    alter vrng0 dc = 0
    alter vrng1 dc = $supply
    set sense_n = nh0
    set reference_n = vx_hi
    set sense_p = ph0
    set reference_p = vxp_hi
    set unit = 25e-6
  end

  * Pins at mid-rail and 0.3 V from their rail on every range, and at 0.25 V
  * on the 0.25 uA range, which the specification holds to that level. The
  * 25 uA source leaves its band above 0.25 V at ss, 125 C with bcs passives,
  * and a booster out of regulation has no loop to measure.
  if $index = 0
    set levels = ( 0 1 2 )
  else
    set levels = ( 0 1 )
  end
  if $index > 2
    set levels = ( 0 )
  end
  foreach level $levels
    if $level = 0
      set pin = mid
      alter vpin dc = $half
      alter vspin dc = $half
    end
    if $level = 1
      set pin = near
      alter vpin dc = 0.3
      alter vspin dc = $near
    end
    if $level = 2
      set pin = knee
      alter vpin dc = 0.25
      alter vspin dc = $knee
    end

    * Both boosters' loops are opened at once: the voltage injection into
    * sink booster 0 and source booster 0 in one analysis and the current
    * injection in a second, so each case takes two operating points in its
    * analyses rather than four. The two loops meet only on the shared bias
    * lines: at tt the fourteen margins and crossings agree with one loop
    * opened at a time within 0.003 deg and 0.001% (design note 48).
    alter vprobe_n$range acmag = 1
    alter vprobe_p$range acmag = 1
    ac dec 20 1 1g
    set voltage = $curplot
    * the operating point of the analysis, loops closed through the probes
    setplot previous
    set point = $curplot
    let offset_n = abs(v(x1.$sense_n) - v(x1.$reference_n))
    let offset_p = abs(v(x1.$sense_p) - v(x1.$reference_p))
    let current_n = -i(vpin)/$unit
    let current_p = i(vspin)/$unit
    setplot $voltage
    let tv_n = -v(vcbo_n$range)/v(vcb_n$range)
    let tv_p = -v(vcbo_p$range)/v(vcb_p$range)
    alter vprobe_n$range acmag = 0
    alter vprobe_p$range acmag = 0
    alter iprobe_n$range acmag = 1
    alter iprobe_p$range acmag = 1
    ac dec 20 1 1g
    set through = $curplot
    let ithrough_n = -i(vprobe_n$range)
    let ithrough_p = -i(vprobe_p$range)
    alter iprobe_n$range acmag = 0
    alter iprobe_p$range acmag = 0

    foreach bank 0 1
      if $bank = 0
        set side = n
        set case = {$range}_{$pin}
        if $index > 2
          set case = {$range}_{$pin}_code{$code_n}
        end
      else
        set side = p
        set case = source_{$range}_{$pin}
        if $index > 2
          set case = source_{$range}_{$pin}_code{$code_p}
        end
      end

      * loop gain after Middlebrook
      let ithrough = {$through}.ithrough_$side
      let ti = -ithrough/(ithrough + 1)
      let tv = {$voltage}.tv_$side
      let loopgain = (tv*ti - 1)/(tv + ti + 2)
      let freq  = real(frequency)
      let gain  = mag(loopgain)
      let phase = 180*cph(loopgain)/pi
      let npts  = length(freq)
      let gain_db = 20*log10(gain)
      wrdata boost_{$case}.txt gain_db phase

      * The crossing is found by vector arithmetic rather than meas, which
      * would keep a stale value where it finds nothing.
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
      let offset  = {$point}.offset_$side
      let current = {$point}.current_$side

      * A loop with positive feedback at DC, no crossing, a second crossing
      * above the first, or a booster out of regulation fails the case. The
      * output is read in units of its range's nominal current.
      set good = 0
      if fhigh > 1e29 or flow <= 0 or gain[0] <= 1 or dcph > 90 or peak >= 1 or offset > 0.01 or current < 0.3
        echo "case $case: no valid crossing"
      else
        set good = 1
        let frac = ln(glow)/(ln(glow) - ln(ghigh))
        let pm   = 180 + plow + frac*(phigh - plow)
        let ugf  = flow*exp(frac*ln(fhigh/flow))/1e6
        echo "case $case: margin $&pm deg, unity $&ugf MHz, loop gain $&dcdb dB, output $&current of nominal"
      end

      if $index > 2
        if $bank = 0
          if $good = 0
            set failed_tn = 1
          else
            if pm < $worst_tn
              set worst_tn = "$&pm"
            end
          end
        else
          if $good = 0
            set failed_tp = 1
          else
            if pm < $worst_tp
              set worst_tp = "$&pm"
            end
          end
        end
      else
        if $bank = 0
          if $good = 0
            set failed_n = 1
          else
            if pm < $worst_n
              set worst_n = "$&pm"
            end
            if ugf > $fastest_n
              set fastest_n = "$&ugf"
            end
          end
          if dcdb < $lowest_n
            set lowest_n = "$&dcdb"
          end
        else
          if $good = 0
            set failed_p = 1
          else
            if pm < $worst_p
              set worst_p = "$&pm"
            end
            if ugf > $fastest_p
              set fastest_p = "$&ugf"
            end
          end
          if dcdb < $lowest_p
            set lowest_p = "$&dcdb"
          end
        end
      end
    end
  end
end

if $failed_n > 0
  set worst_n   = -999
  set fastest_n = 0
end
if $failed_p > 0
  set worst_p   = -999
  set fastest_p = 0
end
if $failed_tn > 0
  set worst_tn = -999
end
if $failed_tp > 0
  set worst_tp = -999
end
echo "phase_margin_deg = $worst_n"
echo "unity_mhz = $fastest_n"
echo "dc_gain_db = $lowest_n"
echo "source_margin_deg = $worst_p"
echo "source_unity_mhz = $fastest_p"
echo "source_dc_gain_db = $lowest_p"
echo "trim_margin_deg = $worst_tn"
echo "trim_source_margin_deg = $worst_tp"
.endc
.end
