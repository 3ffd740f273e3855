Essmir V-to-I start-up injector with the reference held at 0 V
* ==============================================================================
* startup_bound.sp              Injector and follower current at VREF = 0
* ==============================================================================
.include spice/vtoi.spice

vdd   vdd  0 pwl(0 0 10u {vdd})
vref  vref 0 0
xdut  vdd 0 vref imst vtoi
xwim  imst 0 cparasitic c=5f
xmnr  imst imst 0 0 sg13_lv_nmos w=16u l=4u ng=16

.control
save @n.xdut.xstage.xms3.nsg13_lv_nmos[ids] @n.xdut.xstage.xmf.nsg13_lv_nmos[ids] i(vdd)
tran 50n 40u 0 50n

* A failed let keeps its old value, so each figure starts at a failing one.
let npts     = length(time)
let injector = 1e6
let follower = 1e6
let injector = 1e9*abs(@n.xdut.xstage.xms3.nsg13_lv_nmos[ids][npts - 1])
let follower = 1e9*abs(@n.xdut.xstage.xmf.nsg13_lv_nmos[ids][npts - 1])
echo "injector_na = $&injector"
echo "follower_leak_na = $&follower"
.endc
.end
