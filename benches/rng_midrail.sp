Essmir supply current with the range pins at mid-rail and at each rail
* ==============================================================================
* rng_midrail.sp                Supply current against range pin level
* ==============================================================================
.include benches/macro.inc

vdd   vdd  0 pwl(0 0 10u {vdd})

* both pins at VDD/2 until 150 us, at VSS (code 00) until 300 us, then at VDD
* (code 11)
vrng0 rng0s 0 pwl(0 0 10u {vdd/2} 150u {vdd/2} 151u 0 300u 0 301u {vdd})
vrng1 rng1s 0 pwl(0 0 10u {vdd/2} 150u {vdd/2} 151u 0 300u 0 301u {vdd})

* outputs at mid-rail
vmid  mid  0 pwl(0 0 10u {vdd/2})
.include benches/outputs_mid.inc

.control
save i(vdd) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3)
tran 0.2u 400u 0 0.5u
let outputs = i(vsrc0) + i(vsrc1) + i(vsrc2) + i(vsrc3)

* A failed measure keeps its old value, so each starts at a failing one.
let supply_mid = 1
let supply_vss = 1
let supply_vdd = 1
let out_mid = -1
let out_vss = -1
let out_vdd = -1
meas tran supply_mid avg i(vdd)  from=130u to=150u
meas tran supply_vss avg i(vdd)  from=280u to=300u
meas tran supply_vdd avg i(vdd)  from=380u to=400u
meas tran out_mid    avg outputs from=130u to=150u
meas tran out_vss    avg outputs from=280u to=300u
meas tran out_vdd    avg outputs from=380u to=400u

let mid_ua      = -1e6*supply_mid
let vss_ua      = -1e6*supply_vss
let vdd_ua      = -1e6*supply_vdd
let mid_out_ua  = 1e6*out_mid
let vss_out_ua  = 1e6*out_vss
let vdd_out_ua  = 1e6*out_vdd
echo "supply_pins_mid_ua = $&mid_ua"
echo "supply_pins_vss_ua = $&vss_ua"
echo "supply_pins_vdd_ua = $&vdd_ua"
echo "sources_pins_mid_ua = $&mid_out_ua"
echo "sources_pins_vss_ua = $&vss_out_ua"
echo "sources_pins_vdd_ua = $&vdd_out_ua"
.endc
.end
