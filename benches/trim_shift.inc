* ==============================================================================
* trim_shift.inc                Serial frame into the trim register
* ==============================================================================
* Written by tools/trim_lines.py; do not edit.
* Codes 31 16 16 16 0 16 16 16 for outputs 0 to 7, output 0 first and
* most significant bit first. SDI changes on the falling edge of SCK, CSB
* falls half a period before the first rising edge and rises half a period
* after the last falling edge, all after the supply has settled.
vsdi  sdid 0 pwl(0.000u {vdd*0} 60.000u {vdd*0} 60.010u {vdd*1} 66.000u {vdd*1} 66.010u {vdd*0} 70.000u {vdd*0} 70.010u {vdd*1} 71.000u {vdd*1} 71.010u {vdd*0} 75.000u {vdd*0} 75.010u {vdd*1} 76.000u {vdd*1} 76.010u {vdd*0} 85.000u {vdd*0} 85.010u {vdd*1} 86.000u {vdd*1} 86.010u {vdd*0} 90.000u {vdd*0} 90.010u {vdd*1} 91.000u {vdd*1} 91.010u {vdd*0} 95.000u {vdd*0} 95.010u {vdd*1} 96.000u {vdd*1} 96.010u {vdd*0} 100.000u {vdd*0} 100.010u {vdd*0})
vcsb  csbd 0 pwl(0.000u {vdd*1} 60.000u {vdd*1} 60.010u {vdd*0} 100.500u {vdd*0} 100.510u {vdd*1})
vsck  sckd 0 pulse(0 {vdd} 60.500u 10n 10n 0.490u 1.000u 40)
rsdi  sdid sdi 1k
rcsb  csbd csb 1k
rsck  sckd sck 1k
