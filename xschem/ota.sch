v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota: typed by tools/type_schematic.py from ota.cir, edit that file} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=VREF}
C {ipin.sym} -400 120 0 0 {name=p3 lab=VR}
C {ipin.sym} -400 160 0 0 {name=p4 lab=PG}
C {opin.sym} -400 200 0 0 {name=p5 lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT model=sg13_lv_pmos spiceprefix=X m=1 w=4u l=2u ng=2}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {one master unit, tail of 2.5 uA} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=1u ng=4}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=VR}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=VDD}
T {weak inversion for gm, VSD 0.35 V at ss_cold against 0.1 V} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=1u ng=4}
C {lab_pin.sym} 820 30 0 0 {name=l8 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 0 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 820 -30 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {matched to M1} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X m=1 w=2u l=2u ng=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1180 0 0 1 {name=l13 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {mirror load, VGS 0.3 V leaves the pair its headroom} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X m=1 w=2u l=2u ng=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 sig_type=std_logic lab=X}
C {lab_pin.sym} 1580 0 0 1 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {matched to M3} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X m=1 w=4u l=2u ng=2}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {twice M4 for twice the current, no systematic offset} 2060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X m=1 w=4u l=2u ng=2}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=VG}
C {lab_pin.sym} -20 200 0 1 {name=l25 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 170 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {one master unit, 2.5 uA} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=RZ model=rhigh body=VSS m=1 w=0.5u l=14u b=0}
C {lab_pin.sym} 400 170 0 0 {name=l28 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 230 0 0 {name=l29 sig_type=std_logic lab=Z}
T {45 kohm, above 1/gm of M5 at every corner so the zero stays left} 460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CC model=cap_cmim m=1 w=18u l=18u}
C {lab_pin.sym} 800 170 0 0 {name=l30 sig_type=std_logic lab=Z}
C {lab_pin.sym} 800 230 0 0 {name=l31 sig_type=std_logic lab=VG}
T {0.49 pF, unity gain 4 to 10 MHz} 860 240 0 0 0.15 0.15 {}
