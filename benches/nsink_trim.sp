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
* Each code and its four output currents go to nsink_trim.txt as print
* lines, which keep ten digits where echo keeps six, and
* benches/trim_figures.py bank takes the steps, DNL and INL from them as it
* does for the macro's trim bench.
let supply = @vdd[dc]
let codes = vector(7)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 31
set home = $curplot
echo "* each code, then the currents of outputs 0 to 3 in A" > nsink_trim.txt

foreach index 0 1 2 3 4 5 6
  let now = codes[$index]
  set held = "$&now"
  let drive0 = supply*(now - 2*floor(now/2))
  let drive1 = supply*(floor(now/2) - 2*floor(now/4))
  let drive2 = supply*(floor(now/4) - 2*floor(now/8))
  let drive3 = supply*(floor(now/8) - 2*floor(now/16))
  let drive4 = supply*(floor(now/16) - 2*floor(now/32))
  alter vb0 dc = $&drive0
  alter vb1 dc = $&drive1
  alter vb2 dc = $&drive2
  alter vb3 dc = $&drive3
  alter vb4 dc = $&drive4
  op
  * a reading that fails is missing from the file, which then fails
  let code = $held
  let i0 = i(vm0)
  let i1 = i(vm1)
  let i2 = i(vm2)
  let i3 = i(vm3)
  print code i0 i1 i2 i3 >> nsink_trim.txt
  setplot $home
end
.endc
.end
