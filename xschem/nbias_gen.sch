v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {nbias_gen: typed by tools/type_schematic.py from nbias_gen.cir, edit that file} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ENB_LO}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ENB_MID}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ENB_HI}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VGN_LO}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VCN_LO}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VGN_MID}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VCN_MID}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VGN_HI}
C {iopin.sym} -400 360 0 0 {name=p9 lab=VCN_HI}
C {opin.sym} -400 400 0 0 {name=p10 lab=VX_LO}
C {opin.sym} -400 440 0 0 {name=p11 lab=VX_MID}
C {opin.sym} -400 480 0 0 {name=p12 lab=VX_HI}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1H model=sg13_lv_nmos spiceprefix=X m=1 w=36u l=1u ng=6}
C {lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=VGN_HI}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=VGN_HI}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {m = 6 units of M2H, so IF/IR = 1 + 6(1 + 3) = 25} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2H model=sg13_lv_nmos spiceprefix=X m=1 w=6u l=1u ng=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=VGN_HI}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {unit, IC about 2 at 41.9 uA in the bank} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3H model=sg13_lv_nmos spiceprefix=X m=1 w=45u l=10u ng=3}
C {lab_pin.sym} 820 -30 0 0 {name=l8 sig_type=std_logic lab=VCN_HI}
C {lab_pin.sym} 780 0 0 1 {name=l9 sig_type=std_logic lab=VCN_HI}
C {lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {3 cascode units for Ib, density of the bank cascode} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MCGH model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 sig_type=std_logic lab=VGN_HI}
C {lab_pin.sym} 1180 0 0 1 {name=l13 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 1220 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2H} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MCCH model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 sig_type=std_logic lab=VCN_HI}
C {lab_pin.sym} 1580 0 0 1 {name=l17 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 1620 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2H} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M1M model=sg13_lv_nmos spiceprefix=X m=1 w=51.2u l=10u ng=8}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=VGN_MID}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=VGN_MID}
C {lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=VX_MID}
C {lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {m = 8 units of M2M, IF/IR = 33 for drain resistance} 2060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2M model=sg13_lv_nmos spiceprefix=X m=1 w=6.4u l=10u ng=1}
C {lab_pin.sym} 20 170 0 0 {name=l24 sig_type=std_logic lab=VX_MID}
C {lab_pin.sym} -20 200 0 1 {name=l25 sig_type=std_logic lab=VGN_MID}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {unit, IC about 2 at ff_hot, 64 um2, 10 um so the drawn generator keeps its area} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M3M model=sg13_lv_nmos spiceprefix=X m=1 w=18u l=20u ng=3}
C {lab_pin.sym} 420 170 0 0 {name=l28 sig_type=std_logic lab=VCN_MID}
C {lab_pin.sym} 380 200 0 1 {name=l29 sig_type=std_logic lab=VCN_MID}
C {lab_pin.sym} 420 230 0 0 {name=l30 sig_type=std_logic lab=VX_MID}
C {lab_pin.sym} 420 200 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {3 cascode units, density of the bank cascode} 460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MCGM model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 170 0 0 {name=l32 sig_type=std_logic lab=VGN_MID}
C {lab_pin.sym} 780 200 0 1 {name=l33 sig_type=std_logic lab=ENB_MID}
C {lab_pin.sym} 820 230 0 0 {name=l34 sig_type=std_logic lab=VX_MID}
C {lab_pin.sym} 820 200 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2M} 860 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MCCM model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1220 170 0 0 {name=l36 sig_type=std_logic lab=VCN_MID}
C {lab_pin.sym} 1180 200 0 1 {name=l37 sig_type=std_logic lab=ENB_MID}
C {lab_pin.sym} 1220 230 0 0 {name=l38 sig_type=std_logic lab=VX_MID}
C {lab_pin.sym} 1220 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2M} 1260 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M1L model=sg13_lv_nmos spiceprefix=X m=1 w=4.8u l=10u ng=8}
C {lab_pin.sym} 1620 170 0 0 {name=l40 sig_type=std_logic lab=VGN_LO}
C {lab_pin.sym} 1580 200 0 1 {name=l41 sig_type=std_logic lab=VGN_LO}
C {lab_pin.sym} 1620 230 0 0 {name=l42 sig_type=std_logic lab=VX_LO}
C {lab_pin.sym} 1620 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {m = 8 units of M2L, IF/IR = 1 + 8(1 + 3) = 33 for drain resistance} 1660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M2L model=sg13_lv_nmos spiceprefix=X m=1 w=0.6u l=10u ng=1}
C {lab_pin.sym} 2020 170 0 0 {name=l44 sig_type=std_logic lab=VX_LO}
C {lab_pin.sym} 1980 200 0 1 {name=l45 sig_type=std_logic lab=VGN_LO}
C {lab_pin.sym} 2020 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {unit, one hundredth of M2H in W/L} 2060 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3L model=sg13_lv_nmos spiceprefix=X m=1 w=3u l=16u ng=3}
C {lab_pin.sym} 20 370 0 0 {name=l48 sig_type=std_logic lab=VCN_LO}
C {lab_pin.sym} -20 400 0 1 {name=l49 sig_type=std_logic lab=VCN_LO}
C {lab_pin.sym} 20 430 0 0 {name=l50 sig_type=std_logic lab=VX_LO}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {3 cascode units, density of the bank cascode} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MCGL model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 420 370 0 0 {name=l52 sig_type=std_logic lab=VGN_LO}
C {lab_pin.sym} 380 400 0 1 {name=l53 sig_type=std_logic lab=ENB_LO}
C {lab_pin.sym} 420 430 0 0 {name=l54 sig_type=std_logic lab=VX_LO}
C {lab_pin.sym} 420 400 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2L} 460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MCCL model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 370 0 0 {name=l56 sig_type=std_logic lab=VCN_LO}
C {lab_pin.sym} 780 400 0 1 {name=l57 sig_type=std_logic lab=ENB_LO}
C {lab_pin.sym} 820 430 0 0 {name=l58 sig_type=std_logic lab=VX_LO}
C {lab_pin.sym} 820 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2L} 860 440 0 0 0.15 0.15 {}
