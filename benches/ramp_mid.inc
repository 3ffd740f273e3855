* ==============================================================================
* ramp_mid.inc                  Supply ramp into code 01, outputs at mid-rail
* ==============================================================================
.include benches/macro.inc

vdd   vdd  0 pwl(0 0 10u {vdd})

* code 01 follows the supply ramp
vrng0 rng0s 0 pwl(0 0 10u {vdd})
vrng1 rng1s 0 0

* outputs at mid-rail
vmid  mid  0 pwl(0 0 10u {vdd/2})
.include benches/outputs_mid.inc
