Sink bank alone, trim steps of every output on the 2.5 uA range
* ==============================================================================
* nsink_trim.sp                 Trim steps of the drawn bank on ideal lines
* ==============================================================================
* The 2.5 uA segments on, the other ranges off as the decoder leaves them.
* One scaler unit (Iu/16) feeds the 27-cell replica of the trim line, as the
* range scaler does. The bottom gate line comes from one bottom unit beside
* the bank that carries Iu/4 with its drain at the middle node, as the
* generator's unit does. Each middle node is held at 4.6 UT, where the
* generator holds it (bias_points bench), through an ammeter, and the
* cascodes are off, so each ammeter reads the bottom and the trim cells of
* one output. Static codes, one operating point each: the bank alone has no
* loop, and its steps do not wait on any line to settle.

vdd  vdd  0 {vdd}
ifeed vdd vgt 0.15625u
bmid nmid 0 v = 4.6*8.617333e-5*(temper + 273.15)
vpin pin  0 {vdd/2}

* the trim lines of the ranges that are off, fed as the range scaler's
* keep-alives feed them
xkeeplo vgtlo 0 vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
xkeephi vgthi 0 vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1

* bottom gate line: the unit's gate holds its drain at the middle node; the
* drive stays between the rails, since an unbounded one found a state with
* the gate at -11 V and the drain current in the junction
iunit vdd dref 0.625u
xunit dref vgn 0 0 sg13_lv_nmos w=6.4u l=10u ng=1
bgate vgn 0 v = min(max(100*(v(dref) - v(nmid)) + 0.3, 0), v(vdd))

* one source a bit, shared by the four outputs, each through the 1 kohm of
* a register output
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
rt00 b0 t0_0 1k
rt01 b1 t0_1 1k
rt02 b2 t0_2 1k
rt03 b3 t0_3 1k
rt04 b4 t0_4 1k
rt10 b0 t1_0 1k
rt11 b1 t1_1 1k
rt12 b2 t1_2 1k
rt13 b3 t1_3 1k
rt14 b4 t1_4 1k
rt20 b0 t2_0 1k
rt21 b1 t2_1 1k
rt22 b2 t2_2 1k
rt23 b3 t2_3 1k
rt24 b4 t2_4 1k
rt30 b0 t3_0 1k
rt31 b1 t3_1 1k
rt32 b2 t3_2 1k
rt33 b3 t3_3 1k
rt34 b4 t3_4 1k

xdut vdd 0 0 vdd 0 0 vgn 0 0 0 0 0 0 0 0 0 0 0 0 0
+ nl0 nl1 nl2 nl3 nm0 nm1 nm2 nm3 nh0 nh1 nh2 nh3
+ pin pin pin pin vgtlo vgt vgthi
+ t0_0 t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4
+ t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4
+ nsink_bank

vm0 nmid nm0 0
vm1 nmid nm1 0
vm2 nmid nm2 0
vm3 nmid nm3 0

.control
let supply = @vdd[dc]
let codes = vector(7)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 31
* output current of each output at each code, filled in turn
let level0 = vector(7)
let level1 = vector(7)
let level2 = vector(7)
let level3 = vector(7)
set home = $curplot

foreach index 0 1 2 3 4 5 6
  let code = codes[$index]
  let drive0 = supply*(code - 2*floor(code/2))
  let drive1 = supply*(floor(code/2) - 2*floor(code/4))
  let drive2 = supply*(floor(code/4) - 2*floor(code/8))
  let drive3 = supply*(floor(code/8) - 2*floor(code/16))
  let drive4 = supply*(floor(code/16) - 2*floor(code/32))
  alter vb0 dc = $&drive0
  alter vb1 dc = $&drive1
  alter vb2 dc = $&drive2
  alter vb3 dc = $&drive3
  alter vb4 dc = $&drive4
  op
  let i0 = i(vm0)
  let i1 = i(vm1)
  let i2 = i(vm2)
  let i3 = i(vm3)
  set point = $curplot
  setplot $home
  let level0[$index] = {$point}.i0
  let level1[$index] = {$point}.i1
  let level2[$index] = {$point}.i2
  let level3[$index] = {$point}.i3
end

* Step from code 0 to code 31 in % of the output at code 16, and DNL and
* INL of the codes built from the bit weights, as the trim bench takes them.
* A failed let keeps its old value, so every entry starts at a failing one:
* steps at 0 for the smallest and at 100 for the largest, DNL and INL at 100.
let low_steps  = vector(4)*0
let high_steps = vector(4)*0 + 100
let dnls = vector(4)*0 + 100
let inls = vector(4)*0 + 100
foreach output 0 1 2 3
  let level = abs(level$output)
  * an output with a missing reading keeps its failing entries
  if vecmin(level) > 0
    let step = (level[6] - level[0])/31
    let curve = vector(32)
    foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let c = $code
      let curve[$code] = level[0] + (c - 2*floor(c/2))*(level[1] - level[0]) + (floor(c/2) - 2*floor(c/4))*(level[2] - level[0]) + (floor(c/4) - 2*floor(c/8))*(level[3] - level[0]) + (floor(c/8) - 2*floor(c/16))*(level[4] - level[0]) + (floor(c/16) - 2*floor(c/32))*(level[5] - level[0])
    end
    let curve[31] = level[6]
    let line = level[0] + step*vector(32)
    let low_steps[$output] = 100*step/level[5]
    let high_steps[$output] = 100*step/level[5]
    let dnls[$output] = vecmax(abs((curve[1,31] - curve[0,30])/step - 1))
    let inls[$output] = vecmax(abs(curve - line)/step)
  end
end
let lsb_min = vecmin(low_steps)
let lsb_max = vecmax(high_steps)
let dnl = vecmax(dnls)
let inl = vecmax(inls)
echo "lsb_min_pct = $&lsb_min"
echo "lsb_max_pct = $&lsb_max"
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
.endc
.end
