v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sink_boost: typed by tools/type_schematic.py from sink_boost.cir, edit that file} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=VGP_HI}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ENB_HI}
C {ipin.sym} -400 160 0 0 {name=p4 lab=VX_HI}
C {ipin.sym} -400 200 0 0 {name=p5 lab=NH}
C {opin.sym} -400 240 0 0 {name=p6 lab=VCB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT model=sg13_lv_pmos spiceprefix=X m=1 w=0.6u l=2u ng=1}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {1/53 of the generator unit, 0.29 uA at ff_hot, off when VGP_HI is clamped to VDD} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=2}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=F1}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=NH}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=TAIL}
T {PMOS for an input common mode of 0.1 to 0.16 V, 32 um2 for offset, own n-well at TAIL} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=2}
C {lab_pin.sym} 820 30 0 0 {name=l8 sig_type=std_logic lab=F2}
C {lab_pin.sym} 780 0 0 1 {name=l9 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 820 -30 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=TAIL}
T {matched to M1} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=4u ng=1}
C {lab_pin.sym} 1220 30 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1180 0 0 1 {name=l13 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
T {a quarter of the tail} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X m=1 w=0.5u l=25u ng=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1580 0 0 1 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {long, so the sinks run at low gm/I and add little offset} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X m=1 w=1.5u l=25u ng=3}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {three units of MNA, 0.75 of the tail, leaves 0.1 uA for the cascodes at ff_hot} 2060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X m=1 w=1.5u l=25u ng=3}
C {lab_pin.sym} 20 170 0 0 {name=l24 sig_type=std_logic lab=F2}
C {lab_pin.sym} -20 200 0 1 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {matched to MN1} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=4u ng=1}
C {lab_pin.sym} 420 230 0 0 {name=l28 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 380 200 0 1 {name=l29 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 420 170 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {a quarter of the tail} 460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=20u ng=1}
C {lab_pin.sym} 820 170 0 0 {name=l32 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 780 200 0 1 {name=l33 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 820 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {weak diode, puts the folding nodes 0.1 to 0.2 V above VSS} 860 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MC1 model=sg13_lv_nmos spiceprefix=X m=1 w=2u l=1u ng=1}
C {lab_pin.sym} 1220 170 0 0 {name=l36 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1180 200 0 1 {name=l37 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1220 230 0 0 {name=l38 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1220 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {wide, so its VGS is small and the folding nodes stay up} 1260 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MC2 model=sg13_lv_nmos spiceprefix=X m=1 w=2u l=1u ng=1}
C {lab_pin.sym} 1620 170 0 0 {name=l40 sig_type=std_logic lab=P}
C {lab_pin.sym} 1580 200 0 1 {name=l41 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1620 230 0 0 {name=l42 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1620 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {matched to MC1} 1660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=2u ng=1}
C {lab_pin.sym} 2020 230 0 0 {name=l44 sig_type=std_logic lab=P}
C {lab_pin.sym} 1980 200 0 1 {name=l45 sig_type=std_logic lab=P}
C {lab_pin.sym} 2020 170 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 200 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {short, so the mirror pole stays well above the loop unity gain} 2060 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=2u ng=1}
C {lab_pin.sym} 20 430 0 0 {name=l48 sig_type=std_logic lab=VCB}
C {lab_pin.sym} -20 400 0 1 {name=l49 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 370 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {matched to MP1} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MCL model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 420 370 0 0 {name=l52 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 380 400 0 1 {name=l53 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 420 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {holds the cascode gate at VSS, minimum length leaks least at 125 C} 460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MF1 model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 370 0 0 {name=l56 sig_type=std_logic lab=F1}
C {lab_pin.sym} 780 400 0 1 {name=l57 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 820 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {ties the folding node down when off, else it floats and the operating point fails at ss_cold} 860 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MF2 model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1220 370 0 0 {name=l60 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1180 400 0 1 {name=l61 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 1220 430 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {as MF1} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MFT model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1620 370 0 0 {name=l64 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1580 400 0 1 {name=l65 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 1620 430 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {ties the tail and the pair's n-well down when off, for the same reason} 1660 440 0 0 0.15 0.15 {}
