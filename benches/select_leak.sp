Essmir selection leakage into the active middle nodes and generator nodes
* ==============================================================================
* select_leak.sp                Leakage of idle parts into active nodes
* ==============================================================================
* One sink bank and one NMOS generator for each selected range. Each active
* middle node and generator node is held at a typical level by a source whose
* current is then only what the off lifts, clamps and junctions add, because
* the devices that carry the node's own current are held off (bank) or at
* zero VDS (generator M1 and M3).

vdd   vdd  0 {vdd}
vmid  mid  0 {vdd/2}
vneg  neg  0 -0.3
vhold hold 0 0.15
vgate gate 0 0.3

* replica of the converter resistor gives the master current at this corner
vrep  rep 0 0.2
xrep  rep 0 0 rhigh w=0.5u l=24.6u b=0 m=1

* lo range selected
xbank_lo vdd 0 vdd 0 0 neg 0 0
+ neg neg neg neg 0 0 0 0 0 0 0 0
+ mlo_l0 mlo_l1 mlo_l2 mlo_l3 mlo_m0 mlo_m1 mlo_m2 mlo_m3 mlo_h0 mlo_h1 mlo_h2 mlo_h3
+ mid mid mid mid nsink_bank
vn_lo0 hold mlo_l0 0
vn_lo1 hold mlo_l1 0
vn_lo2 hold mlo_l2 0
vn_lo3 hold mlo_l3 0
xgen_lo 0 0 vdd vdd g_lo c_lo g_lo_mid c_lo_mid g_lo_hi c_lo_hi x_lo x_lo_mid x_lo_hi nbias_gen
vg_lo gate g_lo 0
vc_lo gate c_lo 0
vx_lo gate x_lo 0

* mid range selected
xbank_mid vdd 0 0 vdd 0 0 neg 0
+ 0 0 0 0 neg neg neg neg 0 0 0 0
+ mmid_l0 mmid_l1 mmid_l2 mmid_l3 mmid_m0 mmid_m1 mmid_m2 mmid_m3 mmid_h0 mmid_h1 mmid_h2 mmid_h3
+ mid mid mid mid nsink_bank
vn_mid0 hold mmid_m0 0
vn_mid1 hold mmid_m1 0
vn_mid2 hold mmid_m2 0
vn_mid3 hold mmid_m3 0
xgen_mid 0 vdd 0 vdd g_mid_lo c_mid_lo g_mid c_mid g_mid_hi c_mid_hi x_mid_lo x_mid x_mid_hi nbias_gen
vg_mid gate g_mid 0
vc_mid gate c_mid 0
vx_mid gate x_mid 0

* hi range selected
xbank_hi vdd 0 0 0 vdd 0 0 neg
+ 0 0 0 0 0 0 0 0 neg neg neg neg
+ mhi_l0 mhi_l1 mhi_l2 mhi_l3 mhi_m0 mhi_m1 mhi_m2 mhi_m3 mhi_h0 mhi_h1 mhi_h2 mhi_h3
+ mid mid mid mid nsink_bank
vn_hi0 hold mhi_h0 0
vn_hi1 hold mhi_h1 0
vn_hi2 hold mhi_h2 0
vn_hi3 hold mhi_h3 0
xgen_hi 0 vdd vdd 0 g_hi_lo c_hi_lo g_hi_mid c_hi_mid g_hi c_hi x_hi_lo x_hi_mid x_hi nbias_gen
vg_hi gate g_hi 0
vc_hi gate c_hi 0
vx_hi gate x_hi 0

.control
op

* A failed let keeps its old value, so each figure starts at a failing one.
* Leakage is in percent of the segment's own current: Iu for a middle node,
* Iu/4 of the generator's M2 for its gate and cascode lines.
let scale = 1e-9
let scale = abs(i(vrep))/2.5e-6
let worst = 0
let mid_lo = 1000
let gen_lo = 1000
let iu_lo = 0.25e-6*scale
let mid_lo = 100*max(max(abs(i(vn_lo0)), abs(i(vn_lo1))), max(abs(i(vn_lo2)), abs(i(vn_lo3))))/iu_lo
let gen_lo = 100*max(abs(i(vg_lo)), abs(i(vc_lo)))/(iu_lo/4)
let gl_lo = 100*abs(i(vg_lo))/(iu_lo/4)
let cl_lo = 100*abs(i(vc_lo))/(iu_lo/4)
echo "range lo: middle node $&mid_lo %, gate line $&gl_lo %, cascode line $&cl_lo %"
let worst = max(worst, max(mid_lo, gen_lo))
let mid_mid = 1000
let gen_mid = 1000
let iu_mid = 2.5e-6*scale
let mid_mid = 100*max(max(abs(i(vn_mid0)), abs(i(vn_mid1))), max(abs(i(vn_mid2)), abs(i(vn_mid3))))/iu_mid
let gen_mid = 100*max(abs(i(vg_mid)), abs(i(vc_mid)))/(iu_mid/4)
let gl_mid = 100*abs(i(vg_mid))/(iu_mid/4)
let cl_mid = 100*abs(i(vc_mid))/(iu_mid/4)
echo "range mid: middle node $&mid_mid %, gate line $&gl_mid %, cascode line $&cl_mid %"
let worst = max(worst, max(mid_mid, gen_mid))
let mid_hi = 1000
let gen_hi = 1000
let iu_hi = 25e-6*scale
let mid_hi = 100*max(max(abs(i(vn_hi0)), abs(i(vn_hi1))), max(abs(i(vn_hi2)), abs(i(vn_hi3))))/iu_hi
let gen_hi = 100*max(abs(i(vg_hi)), abs(i(vc_hi)))/(iu_hi/4)
let gl_hi = 100*abs(i(vg_hi))/(iu_hi/4)
let cl_hi = 100*abs(i(vc_hi))/(iu_hi/4)
echo "range hi: middle node $&mid_hi %, gate line $&gl_hi %, cascode line $&cl_hi %"
let worst = max(worst, max(mid_hi, gen_hi))
echo "select_leak_pct = $&worst"
.endc
.end
