NMOS generator alone, middle node on the 25 uA range
* ==============================================================================
* nbias_cell.sp                 Generator middle node fed as by the scaler
* ==============================================================================
* The scaler feeds Ib = 3 Iu/16 into VCN and Ib/n = Iu/16 into VGN through
* PMOS cascode legs, so ideal current sources stand in for them here. The two
* idle ranges are held by their own clamps.
.param iu = 25u

vdd  vdd 0 {vdd}
ivcn 0 vcn_hi {3*iu/16}
ivgn 0 vgn_hi {iu/16}

xdut 0 vdd vdd 0 vgn_lo vcn_lo vgn_mid vcn_mid vgn_hi vcn_hi vx_lo vx_mid vx_hi nbias_gen

* thermal voltage at the run temperature
but ut 0 v = 8.617333e-5*(temper + 273.15)

.control
op

* A failed let keeps its old value, so the figure starts at a failing one.
let v_ut = -1000
let v_ut = v(vx_hi)/v(ut)
echo "v_hi_ut = $&v_ut"
.endc
.end
