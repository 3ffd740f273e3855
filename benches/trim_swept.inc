* ==============================================================================
* trim_swept.inc                Every trim code set by the voltage of node code
* ==============================================================================
* Written by tools/trim_lines.py; do not edit.
* Output k takes its code from node code<k>. One volt is one code step.
* Each bit is exact at whole codes and changes smoothly in between, so a
* ramped code needs no step in the solution.
* output 0
btr0_0 tdrv0_0 0 v = v(vdd)*min(max(0.5 - 0.6*sin(3.14159*(v(code0) + 0.5)), 0), 1)
rtr0_0 tdrv0_0 tsnk0 1k
btr0_1 tdrv0_1 0 v = v(vdd)*min(max(0.5 - 0.8485*sin(1.5708*(v(code0) + 0.5)), 0), 1)
rtr0_1 tdrv0_1 tsnk1 1k
btr0_2 tdrv0_2 0 v = v(vdd)*min(max(0.5 - 1.568*sin(0.785398*(v(code0) + 0.5)), 0), 1)
rtr0_2 tdrv0_2 tsnk2 1k
btr0_3 tdrv0_3 0 v = v(vdd)*min(max(0.5 - 3.075*sin(0.392699*(v(code0) + 0.5)), 0), 1)
rtr0_3 tdrv0_3 tsnk3 1k
btr0_4 tdrv0_4 0 v = v(vdd)*min(max(0.5 - 6.121*sin(0.19635*(v(code0) + 0.5)), 0), 1)
rtr0_4 tdrv0_4 tsnk4 1k
* output 1
btr1_0 tdrv1_0 0 v = v(vdd)*min(max(0.5 - 0.6*sin(3.14159*(v(code1) + 0.5)), 0), 1)
rtr1_0 tdrv1_0 tsnk5 1k
btr1_1 tdrv1_1 0 v = v(vdd)*min(max(0.5 - 0.8485*sin(1.5708*(v(code1) + 0.5)), 0), 1)
rtr1_1 tdrv1_1 tsnk6 1k
btr1_2 tdrv1_2 0 v = v(vdd)*min(max(0.5 - 1.568*sin(0.785398*(v(code1) + 0.5)), 0), 1)
rtr1_2 tdrv1_2 tsnk7 1k
btr1_3 tdrv1_3 0 v = v(vdd)*min(max(0.5 - 3.075*sin(0.392699*(v(code1) + 0.5)), 0), 1)
rtr1_3 tdrv1_3 tsnk8 1k
btr1_4 tdrv1_4 0 v = v(vdd)*min(max(0.5 - 6.121*sin(0.19635*(v(code1) + 0.5)), 0), 1)
rtr1_4 tdrv1_4 tsnk9 1k
* output 2
btr2_0 tdrv2_0 0 v = v(vdd)*min(max(0.5 - 0.6*sin(3.14159*(v(code2) + 0.5)), 0), 1)
rtr2_0 tdrv2_0 tsnk10 1k
btr2_1 tdrv2_1 0 v = v(vdd)*min(max(0.5 - 0.8485*sin(1.5708*(v(code2) + 0.5)), 0), 1)
rtr2_1 tdrv2_1 tsnk11 1k
btr2_2 tdrv2_2 0 v = v(vdd)*min(max(0.5 - 1.568*sin(0.785398*(v(code2) + 0.5)), 0), 1)
rtr2_2 tdrv2_2 tsnk12 1k
btr2_3 tdrv2_3 0 v = v(vdd)*min(max(0.5 - 3.075*sin(0.392699*(v(code2) + 0.5)), 0), 1)
rtr2_3 tdrv2_3 tsnk13 1k
btr2_4 tdrv2_4 0 v = v(vdd)*min(max(0.5 - 6.121*sin(0.19635*(v(code2) + 0.5)), 0), 1)
rtr2_4 tdrv2_4 tsnk14 1k
* output 3
btr3_0 tdrv3_0 0 v = v(vdd)*min(max(0.5 - 0.6*sin(3.14159*(v(code3) + 0.5)), 0), 1)
rtr3_0 tdrv3_0 tsnk15 1k
btr3_1 tdrv3_1 0 v = v(vdd)*min(max(0.5 - 0.8485*sin(1.5708*(v(code3) + 0.5)), 0), 1)
rtr3_1 tdrv3_1 tsnk16 1k
btr3_2 tdrv3_2 0 v = v(vdd)*min(max(0.5 - 1.568*sin(0.785398*(v(code3) + 0.5)), 0), 1)
rtr3_2 tdrv3_2 tsnk17 1k
btr3_3 tdrv3_3 0 v = v(vdd)*min(max(0.5 - 3.075*sin(0.392699*(v(code3) + 0.5)), 0), 1)
rtr3_3 tdrv3_3 tsnk18 1k
btr3_4 tdrv3_4 0 v = v(vdd)*min(max(0.5 - 6.121*sin(0.19635*(v(code3) + 0.5)), 0), 1)
rtr3_4 tdrv3_4 tsnk19 1k
* output 4
btr4_0 tdrv4_0 0 v = v(vdd)*(1 - min(max(0.5 - 0.6*sin(3.14159*(v(code4) + 0.5)), 0), 1))
rtr4_0 tdrv4_0 tsrcb0 1k
btr4_1 tdrv4_1 0 v = v(vdd)*(1 - min(max(0.5 - 0.8485*sin(1.5708*(v(code4) + 0.5)), 0), 1))
rtr4_1 tdrv4_1 tsrcb1 1k
btr4_2 tdrv4_2 0 v = v(vdd)*(1 - min(max(0.5 - 1.568*sin(0.785398*(v(code4) + 0.5)), 0), 1))
rtr4_2 tdrv4_2 tsrcb2 1k
btr4_3 tdrv4_3 0 v = v(vdd)*(1 - min(max(0.5 - 3.075*sin(0.392699*(v(code4) + 0.5)), 0), 1))
rtr4_3 tdrv4_3 tsrcb3 1k
btr4_4 tdrv4_4 0 v = v(vdd)*(1 - min(max(0.5 - 6.121*sin(0.19635*(v(code4) + 0.5)), 0), 1))
rtr4_4 tdrv4_4 tsrcb4 1k
* output 5
btr5_0 tdrv5_0 0 v = v(vdd)*(1 - min(max(0.5 - 0.6*sin(3.14159*(v(code5) + 0.5)), 0), 1))
rtr5_0 tdrv5_0 tsrcb5 1k
btr5_1 tdrv5_1 0 v = v(vdd)*(1 - min(max(0.5 - 0.8485*sin(1.5708*(v(code5) + 0.5)), 0), 1))
rtr5_1 tdrv5_1 tsrcb6 1k
btr5_2 tdrv5_2 0 v = v(vdd)*(1 - min(max(0.5 - 1.568*sin(0.785398*(v(code5) + 0.5)), 0), 1))
rtr5_2 tdrv5_2 tsrcb7 1k
btr5_3 tdrv5_3 0 v = v(vdd)*(1 - min(max(0.5 - 3.075*sin(0.392699*(v(code5) + 0.5)), 0), 1))
rtr5_3 tdrv5_3 tsrcb8 1k
btr5_4 tdrv5_4 0 v = v(vdd)*(1 - min(max(0.5 - 6.121*sin(0.19635*(v(code5) + 0.5)), 0), 1))
rtr5_4 tdrv5_4 tsrcb9 1k
* output 6
btr6_0 tdrv6_0 0 v = v(vdd)*(1 - min(max(0.5 - 0.6*sin(3.14159*(v(code6) + 0.5)), 0), 1))
rtr6_0 tdrv6_0 tsrcb10 1k
btr6_1 tdrv6_1 0 v = v(vdd)*(1 - min(max(0.5 - 0.8485*sin(1.5708*(v(code6) + 0.5)), 0), 1))
rtr6_1 tdrv6_1 tsrcb11 1k
btr6_2 tdrv6_2 0 v = v(vdd)*(1 - min(max(0.5 - 1.568*sin(0.785398*(v(code6) + 0.5)), 0), 1))
rtr6_2 tdrv6_2 tsrcb12 1k
btr6_3 tdrv6_3 0 v = v(vdd)*(1 - min(max(0.5 - 3.075*sin(0.392699*(v(code6) + 0.5)), 0), 1))
rtr6_3 tdrv6_3 tsrcb13 1k
btr6_4 tdrv6_4 0 v = v(vdd)*(1 - min(max(0.5 - 6.121*sin(0.19635*(v(code6) + 0.5)), 0), 1))
rtr6_4 tdrv6_4 tsrcb14 1k
* output 7
btr7_0 tdrv7_0 0 v = v(vdd)*(1 - min(max(0.5 - 0.6*sin(3.14159*(v(code7) + 0.5)), 0), 1))
rtr7_0 tdrv7_0 tsrcb15 1k
btr7_1 tdrv7_1 0 v = v(vdd)*(1 - min(max(0.5 - 0.8485*sin(1.5708*(v(code7) + 0.5)), 0), 1))
rtr7_1 tdrv7_1 tsrcb16 1k
btr7_2 tdrv7_2 0 v = v(vdd)*(1 - min(max(0.5 - 1.568*sin(0.785398*(v(code7) + 0.5)), 0), 1))
rtr7_2 tdrv7_2 tsrcb17 1k
btr7_3 tdrv7_3 0 v = v(vdd)*(1 - min(max(0.5 - 3.075*sin(0.392699*(v(code7) + 0.5)), 0), 1))
rtr7_3 tdrv7_3 tsrcb18 1k
btr7_4 tdrv7_4 0 v = v(vdd)*(1 - min(max(0.5 - 6.121*sin(0.19635*(v(code7) + 0.5)), 0), 1))
rtr7_4 tdrv7_4 tsrcb19 1k
