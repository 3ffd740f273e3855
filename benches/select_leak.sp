Essmir selection leakage into the active middle nodes and generator nodes
* ==============================================================================
* select_leak.sp                Leakage of off lifts and clamps into active nodes
* ==============================================================================
* One sink bank, one source bank and both generators for each selected range,
* each twice. Every active middle node and generator node is held at a typical
* level by a source, with the devices that carry its own current held off
* (banks) or at zero VDS (generator M1 and M3). In the second copy the gates
* of the selected lifts and clamps are driven 0.3 V past their rail, which
* cuts their leakage a thousandfold, so the difference between the two copies
* is what the lifts and clamps add, and the junctions of the node cancel.

vdd   vdd   0 {vdd}
vmid  mid   0 {vdd/2}
vneg  neg   0 -0.3
vpos  pos   0 {vdd + 0.3}
vhold hold  0 0.15
vphld phold 0 {vdd - 0.15}
vgate gate  0 0.3
vpgat pgate 0 {vdd - 0.3}

* replica of the converter resistor gives the master current at this corner
vrep  rep 0 0.2
xrep  rep 0 0 rhigh w=0.5u l=24.6u b=0 m=1

* lo range selected
xbank_lo vdd 0 vdd 0 0 neg 0 0
+ neg neg neg neg 0 0 0 0 0 0 0 0
+ mlo_l0 mlo_l1 mlo_l2 mlo_l3 mlo_m0 mlo_m1 mlo_m2 mlo_m3 mlo_h0 mlo_h1 mlo_h2 mlo_h3
+ mid mid mid mid nsink_bank
xsbank_lo vdd 0 vdd 0 0 pos vdd vdd
+ pos pos pos pos vdd vdd vdd vdd vdd vdd vdd vdd
+ plo_l0 plo_l1 plo_l2 plo_l3 plo_m0 plo_m1 plo_m2 plo_m3 plo_h0 plo_h1 plo_h2 plo_h3
+ mid mid mid mid psrc_bank
vn_lo0 hold mlo_l0 0
vn_lo1 hold mlo_l1 0
vn_lo2 hold mlo_l2 0
vn_lo3 hold mlo_l3 0
vpn_lo0 phold plo_l0 0
vpn_lo1 phold plo_l1 0
vpn_lo2 phold plo_l2 0
vpn_lo3 phold plo_l3 0
xgen_lo 0 0 vdd vdd g_lo c_lo g_lo_mid c_lo_mid g_lo_hi c_lo_hi x_lo x_lo_mid x_lo_hi nbias_gen
vg_lo gate g_lo 0
vc_lo gate c_lo 0
vx_lo gate x_lo 0
xpgen_lo vdd 0 vdd 0 0 pg_lo pc_lo pg_lo_mid pc_lo_mid pg_lo_hi pc_lo_hi px_lo px_lo_mid px_lo_hi pbias_gen
vpg_lo pgate pg_lo 0
vpc_lo pgate pc_lo 0
vpx_lo pgate px_lo 0

* lo range selected, lifts and clamps overdriven
xbanko_lo vdd 0 pos 0 0 neg 0 0
+ neg neg neg neg 0 0 0 0 0 0 0 0
+ molo_l0 molo_l1 molo_l2 molo_l3 molo_m0 molo_m1 molo_m2 molo_m3 molo_h0 molo_h1 molo_h2 molo_h3
+ mid mid mid mid nsink_bank
xsbanko_lo vdd 0 pos 0 0 pos vdd vdd
+ pos pos pos pos vdd vdd vdd vdd vdd vdd vdd vdd
+ polo_l0 polo_l1 polo_l2 polo_l3 polo_m0 polo_m1 polo_m2 polo_m3 polo_h0 polo_h1 polo_h2 polo_h3
+ mid mid mid mid psrc_bank
vno_lo0 hold molo_l0 0
vno_lo1 hold molo_l1 0
vno_lo2 hold molo_l2 0
vno_lo3 hold molo_l3 0
vpno_lo0 phold polo_l0 0
vpno_lo1 phold polo_l1 0
vpno_lo2 phold polo_l2 0
vpno_lo3 phold polo_l3 0
xgeno_lo 0 neg vdd vdd go_lo co_lo go_lo_mid co_lo_mid go_lo_hi co_lo_hi xo_lo xo_lo_mid xo_lo_hi nbias_gen
vgo_lo gate go_lo 0
vco_lo gate co_lo 0
vxo_lo gate xo_lo 0
xpgeno_lo vdd 0 pos 0 0 pgo_lo pco_lo pgo_lo_mid pco_lo_mid pgo_lo_hi pco_lo_hi pxo_lo pxo_lo_mid pxo_lo_hi pbias_gen
vpgo_lo pgate pgo_lo 0
vpco_lo pgate pco_lo 0
vpxo_lo pgate pxo_lo 0

* mid range selected
xbank_mid vdd 0 0 vdd 0 0 neg 0
+ 0 0 0 0 neg neg neg neg 0 0 0 0
+ mmid_l0 mmid_l1 mmid_l2 mmid_l3 mmid_m0 mmid_m1 mmid_m2 mmid_m3 mmid_h0 mmid_h1 mmid_h2 mmid_h3
+ mid mid mid mid nsink_bank
xsbank_mid vdd 0 0 vdd 0 vdd pos vdd
+ vdd vdd vdd vdd pos pos pos pos vdd vdd vdd vdd
+ pmid_l0 pmid_l1 pmid_l2 pmid_l3 pmid_m0 pmid_m1 pmid_m2 pmid_m3 pmid_h0 pmid_h1 pmid_h2 pmid_h3
+ mid mid mid mid psrc_bank
vn_mid0 hold mmid_m0 0
vn_mid1 hold mmid_m1 0
vn_mid2 hold mmid_m2 0
vn_mid3 hold mmid_m3 0
vpn_mid0 phold pmid_m0 0
vpn_mid1 phold pmid_m1 0
vpn_mid2 phold pmid_m2 0
vpn_mid3 phold pmid_m3 0
xgen_mid 0 vdd 0 vdd g_mid_lo c_mid_lo g_mid c_mid g_mid_hi c_mid_hi x_mid_lo x_mid x_mid_hi nbias_gen
vg_mid gate g_mid 0
vc_mid gate c_mid 0
vx_mid gate x_mid 0
xpgen_mid vdd 0 0 vdd 0 pg_mid_lo pc_mid_lo pg_mid pc_mid pg_mid_hi pc_mid_hi px_mid_lo px_mid px_mid_hi pbias_gen
vpg_mid pgate pg_mid 0
vpc_mid pgate pc_mid 0
vpx_mid pgate px_mid 0

* mid range selected, lifts and clamps overdriven
xbanko_mid vdd 0 0 pos 0 0 neg 0
+ 0 0 0 0 neg neg neg neg 0 0 0 0
+ momid_l0 momid_l1 momid_l2 momid_l3 momid_m0 momid_m1 momid_m2 momid_m3 momid_h0 momid_h1 momid_h2 momid_h3
+ mid mid mid mid nsink_bank
xsbanko_mid vdd 0 0 pos 0 vdd pos vdd
+ vdd vdd vdd vdd pos pos pos pos vdd vdd vdd vdd
+ pomid_l0 pomid_l1 pomid_l2 pomid_l3 pomid_m0 pomid_m1 pomid_m2 pomid_m3 pomid_h0 pomid_h1 pomid_h2 pomid_h3
+ mid mid mid mid psrc_bank
vno_mid0 hold momid_m0 0
vno_mid1 hold momid_m1 0
vno_mid2 hold momid_m2 0
vno_mid3 hold momid_m3 0
vpno_mid0 phold pomid_m0 0
vpno_mid1 phold pomid_m1 0
vpno_mid2 phold pomid_m2 0
vpno_mid3 phold pomid_m3 0
xgeno_mid 0 vdd neg vdd go_mid_lo co_mid_lo go_mid co_mid go_mid_hi co_mid_hi xo_mid_lo xo_mid xo_mid_hi nbias_gen
vgo_mid gate go_mid 0
vco_mid gate co_mid 0
vxo_mid gate xo_mid 0
xpgeno_mid vdd 0 0 pos 0 pgo_mid_lo pco_mid_lo pgo_mid pco_mid pgo_mid_hi pco_mid_hi pxo_mid_lo pxo_mid pxo_mid_hi pbias_gen
vpgo_mid pgate pgo_mid 0
vpco_mid pgate pco_mid 0
vpxo_mid pgate pxo_mid 0

* hi range selected
xbank_hi vdd 0 0 0 vdd 0 0 neg
+ 0 0 0 0 0 0 0 0 neg neg neg neg
+ mhi_l0 mhi_l1 mhi_l2 mhi_l3 mhi_m0 mhi_m1 mhi_m2 mhi_m3 mhi_h0 mhi_h1 mhi_h2 mhi_h3
+ mid mid mid mid nsink_bank
xsbank_hi vdd 0 0 0 vdd vdd vdd pos
+ vdd vdd vdd vdd vdd vdd vdd vdd pos pos pos pos
+ phi_l0 phi_l1 phi_l2 phi_l3 phi_m0 phi_m1 phi_m2 phi_m3 phi_h0 phi_h1 phi_h2 phi_h3
+ mid mid mid mid psrc_bank
vn_hi0 hold mhi_h0 0
vn_hi1 hold mhi_h1 0
vn_hi2 hold mhi_h2 0
vn_hi3 hold mhi_h3 0
vpn_hi0 phold phi_h0 0
vpn_hi1 phold phi_h1 0
vpn_hi2 phold phi_h2 0
vpn_hi3 phold phi_h3 0
xgen_hi 0 vdd vdd 0 g_hi_lo c_hi_lo g_hi_mid c_hi_mid g_hi c_hi x_hi_lo x_hi_mid x_hi nbias_gen
vg_hi gate g_hi 0
vc_hi gate c_hi 0
vx_hi gate x_hi 0
xpgen_hi vdd 0 0 0 vdd pg_hi_lo pc_hi_lo pg_hi_mid pc_hi_mid pg_hi pc_hi px_hi_lo px_hi_mid px_hi pbias_gen
vpg_hi pgate pg_hi 0
vpc_hi pgate pc_hi 0
vpx_hi pgate px_hi 0

* hi range selected, lifts and clamps overdriven
xbanko_hi vdd 0 0 0 pos 0 0 neg
+ 0 0 0 0 0 0 0 0 neg neg neg neg
+ mohi_l0 mohi_l1 mohi_l2 mohi_l3 mohi_m0 mohi_m1 mohi_m2 mohi_m3 mohi_h0 mohi_h1 mohi_h2 mohi_h3
+ mid mid mid mid nsink_bank
xsbanko_hi vdd 0 0 0 pos vdd vdd pos
+ vdd vdd vdd vdd vdd vdd vdd vdd pos pos pos pos
+ pohi_l0 pohi_l1 pohi_l2 pohi_l3 pohi_m0 pohi_m1 pohi_m2 pohi_m3 pohi_h0 pohi_h1 pohi_h2 pohi_h3
+ mid mid mid mid psrc_bank
vno_hi0 hold mohi_h0 0
vno_hi1 hold mohi_h1 0
vno_hi2 hold mohi_h2 0
vno_hi3 hold mohi_h3 0
vpno_hi0 phold pohi_h0 0
vpno_hi1 phold pohi_h1 0
vpno_hi2 phold pohi_h2 0
vpno_hi3 phold pohi_h3 0
xgeno_hi 0 vdd vdd neg go_hi_lo co_hi_lo go_hi_mid co_hi_mid go_hi co_hi xo_hi_lo xo_hi_mid xo_hi nbias_gen
vgo_hi gate go_hi 0
vco_hi gate co_hi 0
vxo_hi gate xo_hi 0
xpgeno_hi vdd 0 0 0 pos pgo_hi_lo pco_hi_lo pgo_hi_mid pco_hi_mid pgo_hi pco_hi pxo_hi_lo pxo_hi_mid pxo_hi pbias_gen
vpgo_hi pgate pgo_hi 0
vpco_hi pgate pco_hi 0
vpxo_hi pgate pxo_hi 0

.control
op

* A failed let keeps its old value, so each figure starts at a failing one.
* Leakage is in percent of the segment's own current: Iu for a middle node,
* Iu/4 of the generator's M2 for its gate and cascode lines.
let scale = 0
let scale = abs(i(vrep))/2.5e-6
let worst = 0
let mid_lo = 1000
let gen_lo = 1000
let iu_lo = 0.25e-6*scale
let mid_lo = 100*max(max(max(abs(i(vn_lo0) - i(vno_lo0)), abs(i(vn_lo1) - i(vno_lo1))), max(abs(i(vn_lo2) - i(vno_lo2)), abs(i(vn_lo3) - i(vno_lo3)))), max(max(abs(i(vpn_lo0) - i(vpno_lo0)), abs(i(vpn_lo1) - i(vpno_lo1))), max(abs(i(vpn_lo2) - i(vpno_lo2)), abs(i(vpn_lo3) - i(vpno_lo3)))))/iu_lo
let gen_lo = 100*max(max(abs(i(vg_lo) - i(vgo_lo)), abs(i(vc_lo) - i(vco_lo))), max(abs(i(vpg_lo) - i(vpgo_lo)), abs(i(vpc_lo) - i(vpco_lo))))/(iu_lo/4)
echo "range lo: middle node $&mid_lo %, generator line $&gen_lo %"
let worst = max(worst, max(mid_lo, gen_lo))
let mid_mid = 1000
let gen_mid = 1000
let iu_mid = 2.5e-6*scale
let mid_mid = 100*max(max(max(abs(i(vn_mid0) - i(vno_mid0)), abs(i(vn_mid1) - i(vno_mid1))), max(abs(i(vn_mid2) - i(vno_mid2)), abs(i(vn_mid3) - i(vno_mid3)))), max(max(abs(i(vpn_mid0) - i(vpno_mid0)), abs(i(vpn_mid1) - i(vpno_mid1))), max(abs(i(vpn_mid2) - i(vpno_mid2)), abs(i(vpn_mid3) - i(vpno_mid3)))))/iu_mid
let gen_mid = 100*max(max(abs(i(vg_mid) - i(vgo_mid)), abs(i(vc_mid) - i(vco_mid))), max(abs(i(vpg_mid) - i(vpgo_mid)), abs(i(vpc_mid) - i(vpco_mid))))/(iu_mid/4)
echo "range mid: middle node $&mid_mid %, generator line $&gen_mid %"
let worst = max(worst, max(mid_mid, gen_mid))
let mid_hi = 1000
let gen_hi = 1000
let iu_hi = 25e-6*scale
let mid_hi = 100*max(max(max(abs(i(vn_hi0) - i(vno_hi0)), abs(i(vn_hi1) - i(vno_hi1))), max(abs(i(vn_hi2) - i(vno_hi2)), abs(i(vn_hi3) - i(vno_hi3)))), max(max(abs(i(vpn_hi0) - i(vpno_hi0)), abs(i(vpn_hi1) - i(vpno_hi1))), max(abs(i(vpn_hi2) - i(vpno_hi2)), abs(i(vpn_hi3) - i(vpno_hi3)))))/iu_hi
let gen_hi = 100*max(max(abs(i(vg_hi) - i(vgo_hi)), abs(i(vc_hi) - i(vco_hi))), max(abs(i(vpg_hi) - i(vpgo_hi)), abs(i(vpc_hi) - i(vpco_hi))))/(iu_hi/4)
echo "range hi: middle node $&mid_hi %, generator line $&gen_hi %"
let worst = max(worst, max(mid_hi, gen_hi))
* a missing replica leaves no scale, and the figure fails
if scale < 0.1
  let worst = 1000
end
echo "select_leak_pct = $&worst"
.endc
.end
