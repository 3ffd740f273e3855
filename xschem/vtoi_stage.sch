v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vtoi_stage: typed by tools/type_schematic.py from vtoi_stage.cir, edit that file} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=VG}
C {opin.sym} -400 120 0 0 {name=p3 lab=VR}
C {opin.sym} -400 160 0 0 {name=p4 lab=PG}
C {opin.sym} -400 200 0 0 {name=p5 lab=IMST}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF model=sg13_lv_nmos spiceprefix=X m=1 w=10u l=1u ng=2}
C {lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {weak inversion, VG 0.53 V at ss_cold against 0.93 V allowed} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R1 model=rhigh body=VSS m=1 w=0.5u l=24.6u b=0}
C {lab_pin.sym} 400 -30 0 0 {name=l4 sig_type=std_logic lab=VR}
C {lab_pin.sym} 400 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {59 effective squares, 80 kohm at 1360 ohm/sq} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP model=sg13_lv_pmos spiceprefix=X m=1 w=4u l=2u ng=2}
C {lab_pin.sym} 820 30 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 780 0 0 1 {name=l7 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 -30 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {master unit, VSG 0.54 V at ss_cold leaves the follower 0.34 V} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI model=sg13_lv_pmos spiceprefix=X m=1 w=4u l=2u ng=2}
C {lab_pin.sym} 1220 30 0 0 {name=l10 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 1180 0 0 1 {name=l11 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {IMST copy, 1 to 2.5% high from its larger VSD} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MS0 model=sg13_lv_pmos spiceprefix=X m=1 w=0.15u l=20u ng=1}
C {lab_pin.sym} 1620 30 0 0 {name=l14 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1580 0 0 1 {name=l15 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {diode drop holds the crowbar current near 20 nA at ff_hot} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MS1 model=sg13_lv_pmos spiceprefix=X m=1 w=0.15u l=20u ng=1}
C {lab_pin.sym} 2020 30 0 0 {name=l18 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1980 0 0 1 {name=l19 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 2020 0 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {weak pull-up, wins only while VG is low} 2060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X m=1 w=0.5u l=1u ng=1}
C {lab_pin.sym} 20 170 0 0 {name=l22 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -20 200 0 1 {name=l23 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {pulls SENSE low once the follower gate is up} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MS3 model=sg13_lv_nmos spiceprefix=X m=1 w=0.15u l=160u ng=1}
C {lab_pin.sym} 420 170 0 0 {name=l26 sig_type=std_logic lab=PG}
C {lab_pin.sym} 380 200 0 1 {name=l27 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 420 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {injector, long so it stays under 0.25 uA at ff_cold with VREF at 0 V} 460 240 0 0 0.15 0.15 {}
