v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pbias_gen: typed by tools/type_schematic.py from pbias_gen.cir, edit that file} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=EN_LO}
C {ipin.sym} -400 120 0 0 {name=p3 lab=EN_MID}
C {ipin.sym} -400 160 0 0 {name=p4 lab=EN_HI}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VGP_LO}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VCP_LO}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VGP_MID}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VCP_MID}
C {iopin.sym} -400 360 0 0 {name=p9 lab=VGP_HI}
C {iopin.sym} -400 400 0 0 {name=p10 lab=VCP_HI}
C {opin.sym} -400 440 0 0 {name=p11 lab=VX_LO}
C {opin.sym} -400 480 0 0 {name=p12 lab=VX_MID}
C {opin.sym} -400 520 0 0 {name=p13 lab=VX_HI}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1H model=sg13_lv_pmos spiceprefix=X m=1 w=96u l=1u ng=6}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {m = 6 units of M2H, so IF/IR = 25} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2H model=sg13_lv_pmos spiceprefix=X m=1 w=16u l=1u ng=1}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=VDD}
T {unit, IC about 2 at 41.9 uA in the bank} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3H model=sg13_lv_pmos spiceprefix=X m=1 w=6.75u l=0.5u ng=3}
C {lab_pin.sym} 820 30 0 0 {name=l8 sig_type=std_logic lab=VCP_HI}
C {lab_pin.sym} 780 0 0 1 {name=l9 sig_type=std_logic lab=VCP_HI}
C {lab_pin.sym} 820 -30 0 0 {name=l10 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {3 cascode units, PMOS gain allows L = 0.5u} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MCGH model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=2u ng=1}
C {lab_pin.sym} 1220 30 0 0 {name=l12 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 1180 0 0 1 {name=l13 sig_type=std_logic lab=EN_HI}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 1220 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
T {off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2H} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MCCH model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=2u ng=1}
C {lab_pin.sym} 1620 30 0 0 {name=l16 sig_type=std_logic lab=VCP_HI}
C {lab_pin.sym} 1580 0 0 1 {name=l17 sig_type=std_logic lab=EN_HI}
C {lab_pin.sym} 1620 -30 0 0 {name=l18 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 1620 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2H} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M1M model=sg13_lv_pmos spiceprefix=X m=1 w=42u l=4.4u ng=6}
C {lab_pin.sym} 2020 30 0 0 {name=l20 sig_type=std_logic lab=VGP_MID}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=VGP_MID}
C {lab_pin.sym} 2020 -30 0 0 {name=l22 sig_type=std_logic lab=VX_MID}
C {lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {m = 6 units of M2M} 2060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2M model=sg13_lv_pmos spiceprefix=X m=1 w=7u l=4.4u ng=1}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=VX_MID}
C {lab_pin.sym} -20 200 0 1 {name=l25 sig_type=std_logic lab=VGP_MID}
C {lab_pin.sym} 20 170 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {unit, one tenth of M2H in W/L, 31 um2 for matching} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M3M model=sg13_lv_pmos spiceprefix=X m=1 w=1.35u l=1u ng=3}
C {lab_pin.sym} 420 230 0 0 {name=l28 sig_type=std_logic lab=VCP_MID}
C {lab_pin.sym} 380 200 0 1 {name=l29 sig_type=std_logic lab=VCP_MID}
C {lab_pin.sym} 420 170 0 0 {name=l30 sig_type=std_logic lab=VX_MID}
C {lab_pin.sym} 420 200 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {3 cascode units} 460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MCGM model=sg13_lv_pmos spiceprefix=X m=1 w=0.15u l=4u ng=1}
C {lab_pin.sym} 820 230 0 0 {name=l32 sig_type=std_logic lab=VGP_MID}
C {lab_pin.sym} 780 200 0 1 {name=l33 sig_type=std_logic lab=EN_MID}
C {lab_pin.sym} 820 170 0 0 {name=l34 sig_type=std_logic lab=VX_MID}
C {lab_pin.sym} 820 200 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2M} 860 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MCCM model=sg13_lv_pmos spiceprefix=X m=1 w=0.15u l=4u ng=1}
C {lab_pin.sym} 1220 230 0 0 {name=l36 sig_type=std_logic lab=VCP_MID}
C {lab_pin.sym} 1180 200 0 1 {name=l37 sig_type=std_logic lab=EN_MID}
C {lab_pin.sym} 1220 170 0 0 {name=l38 sig_type=std_logic lab=VX_MID}
C {lab_pin.sym} 1220 200 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2M} 1260 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M1L model=sg13_lv_pmos spiceprefix=X m=1 w=12u l=5u ng=6}
C {lab_pin.sym} 1620 230 0 0 {name=l40 sig_type=std_logic lab=VGP_LO}
C {lab_pin.sym} 1580 200 0 1 {name=l41 sig_type=std_logic lab=VGP_LO}
C {lab_pin.sym} 1620 170 0 0 {name=l42 sig_type=std_logic lab=VX_LO}
C {lab_pin.sym} 1620 200 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {m = 6 units of M2L} 1660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M2L model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=5u ng=1}
C {lab_pin.sym} 2020 230 0 0 {name=l44 sig_type=std_logic lab=VX_LO}
C {lab_pin.sym} 1980 200 0 1 {name=l45 sig_type=std_logic lab=VGP_LO}
C {lab_pin.sym} 2020 170 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 200 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {unit, IC about 0.75 at 0.42 uA for a short knee} 2060 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3L model=sg13_lv_pmos spiceprefix=X m=1 w=1.35u l=2.5u ng=3}
C {lab_pin.sym} 20 430 0 0 {name=l48 sig_type=std_logic lab=VCP_LO}
C {lab_pin.sym} -20 400 0 1 {name=l49 sig_type=std_logic lab=VCP_LO}
C {lab_pin.sym} 20 370 0 0 {name=l50 sig_type=std_logic lab=VX_LO}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {3 cascode units} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MCGL model=sg13_lv_pmos spiceprefix=X m=1 w=0.15u l=4u ng=1}
C {lab_pin.sym} 420 430 0 0 {name=l52 sig_type=std_logic lab=VGP_LO}
C {lab_pin.sym} 380 400 0 1 {name=l53 sig_type=std_logic lab=EN_LO}
C {lab_pin.sym} 420 370 0 0 {name=l54 sig_type=std_logic lab=VX_LO}
C {lab_pin.sym} 420 400 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2L} 460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MCCL model=sg13_lv_pmos spiceprefix=X m=1 w=0.15u l=4u ng=1}
C {lab_pin.sym} 820 430 0 0 {name=l56 sig_type=std_logic lab=VCP_LO}
C {lab_pin.sym} 780 400 0 1 {name=l57 sig_type=std_logic lab=EN_LO}
C {lab_pin.sym} 820 370 0 0 {name=l58 sig_type=std_logic lab=VX_LO}
C {lab_pin.sym} 820 400 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2L} 860 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=XW1 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 1200 370 0 0 {name=l60 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 1200 430 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {estimated wire load} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=XW2 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 1600 370 0 0 {name=l62 sig_type=std_logic lab=VCP_HI}
C {lab_pin.sym} 1600 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {estimated wire load} 1660 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=XW3 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 2000 370 0 0 {name=l64 sig_type=std_logic lab=VGP_MID}
C {lab_pin.sym} 2000 430 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {estimated wire load} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=XW4 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 0 570 0 0 {name=l66 sig_type=std_logic lab=VCP_MID}
C {lab_pin.sym} 0 630 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=XW5 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 400 570 0 0 {name=l68 sig_type=std_logic lab=VGP_LO}
C {lab_pin.sym} 400 630 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {estimated wire load} 460 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=XW6 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 800 570 0 0 {name=l70 sig_type=std_logic lab=VCP_LO}
C {lab_pin.sym} 800 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {estimated wire load} 860 640 0 0 0.15 0.15 {}
