v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {range_scaler: typed by tools/type_schematic.py from range_scaler.cir, edit that file} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p2 lab=IMST}
C {ipin.sym} -400 120 0 0 {name=p3 lab=EN_LO}
C {ipin.sym} -400 160 0 0 {name=p4 lab=EN_MID}
C {ipin.sym} -400 200 0 0 {name=p5 lab=EN_HI}
C {ipin.sym} -400 240 0 0 {name=p6 lab=ENB_LO}
C {ipin.sym} -400 280 0 0 {name=p7 lab=ENB_MID}
C {ipin.sym} -400 320 0 0 {name=p8 lab=ENB_HI}
C {ipin.sym} -400 360 0 0 {name=p9 lab=OFF}
C {ipin.sym} -400 400 0 0 {name=p10 lab=OFFB}
C {iopin.sym} -400 440 0 0 {name=p11 lab=VGN_LO}
C {iopin.sym} -400 480 0 0 {name=p12 lab=VCN_LO}
C {iopin.sym} -400 520 0 0 {name=p13 lab=VGN_MID}
C {iopin.sym} -400 560 0 0 {name=p14 lab=VCN_MID}
C {iopin.sym} -400 600 0 0 {name=p15 lab=VGN_HI}
C {iopin.sym} -400 640 0 0 {name=p16 lab=VCN_HI}
C {iopin.sym} -400 680 0 0 {name=p17 lab=VGP_LO}
C {iopin.sym} -400 720 0 0 {name=p18 lab=VCP_LO}
C {iopin.sym} -400 760 0 0 {name=p19 lab=VGP_MID}
C {iopin.sym} -400 800 0 0 {name=p20 lab=VCP_MID}
C {iopin.sym} -400 840 0 0 {name=p21 lab=VGP_HI}
C {iopin.sym} -400 880 0 0 {name=p22 lab=VCP_HI}
C {opin.sym} -400 920 0 0 {name=p23 lab=VBB}
C {opin.sym} -400 960 0 0 {name=p24 lab=VGT_LO}
C {opin.sym} -400 1000 0 0 {name=p25 lab=VGT_MID}
C {opin.sym} -400 1040 0 0 {name=p26 lab=VGT_HI}
C {opin.sym} -400 1080 0 0 {name=p27 lab=VGTP_LO}
C {opin.sym} -400 1120 0 0 {name=p28 lab=VGTP_MID}
C {opin.sym} -400 1160 0 0 {name=p29 lab=VGTP_HI}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNR model=sg13_lv_nmos spiceprefix=X m=1 w=16u l=4u ng=16}
C {lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=VNR}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {16 units of 1u/4u take IMST, IC about 1} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNRC model=sg13_lv_nmos spiceprefix=X m=1 w=32u l=2u ng=16}
C {lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {cascode diode, so every NMOS leg sees VDS = VNR} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNP model=sg13_lv_nmos spiceprefix=X m=1 w=16u l=4u ng=16}
C {lab_pin.sym} 820 -30 0 0 {name=l8 sig_type=std_logic lab=NPX}
C {lab_pin.sym} 780 0 0 1 {name=l9 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {copy of IMST for the PMOS reference} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNPC model=sg13_lv_nmos spiceprefix=X m=1 w=32u l=2u ng=16}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 sig_type=std_logic lab=VPRG}
C {lab_pin.sym} 1180 0 0 1 {name=l13 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=NPX}
C {lab_pin.sym} 1220 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {cascode of the copy} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPR model=sg13_lv_pmos spiceprefix=X m=1 w=32u l=4u ng=16}
C {lab_pin.sym} 1620 30 0 0 {name=l16 sig_type=std_logic lab=PRX}
C {lab_pin.sym} 1580 0 0 1 {name=l17 sig_type=std_logic lab=VPRG}
C {lab_pin.sym} 1620 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {16 units of 2u/4u, IC about 1.5} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPRC model=sg13_lv_pmos spiceprefix=X m=1 w=64u l=2u ng=16}
C {lab_pin.sym} 2020 30 0 0 {name=l20 sig_type=std_logic lab=VPRG}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 2020 -30 0 0 {name=l22 sig_type=std_logic lab=PRX}
C {lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {cascode, so the reference and the legs see the same VSD} 2060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X m=1 w=1u l=4u ng=1}
C {lab_pin.sym} 20 170 0 0 {name=l24 sig_type=std_logic lab=NBX}
C {lab_pin.sym} -20 200 0 1 {name=l25 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {one unit for the PMOS cascode bias} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNBC model=sg13_lv_nmos spiceprefix=X m=1 w=2u l=2u ng=1}
C {lab_pin.sym} 420 170 0 0 {name=l28 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 380 200 0 1 {name=l29 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 420 230 0 0 {name=l30 sig_type=std_logic lab=NBX}
C {lab_pin.sym} 420 200 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {cascode of the bias copy} 460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=6u ng=1}
C {lab_pin.sym} 820 230 0 0 {name=l32 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 780 200 0 1 {name=l33 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 820 170 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {narrow diode, VSG about 0.15 V above the cascodes} 860 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MGNL model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1220 170 0 0 {name=l36 sig_type=std_logic lab=GNL}
C {lab_pin.sym} 1180 200 0 1 {name=l37 sig_type=std_logic lab=EN_LO}
C {lab_pin.sym} 1220 230 0 0 {name=l38 sig_type=std_logic lab=VNLR}
C {lab_pin.sym} 1220 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {gate switch from the 0.25 uA reference, carries no DC current} 1260 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MGNM model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1620 170 0 0 {name=l40 sig_type=std_logic lab=GNM}
C {lab_pin.sym} 1580 200 0 1 {name=l41 sig_type=std_logic lab=EN_MID}
C {lab_pin.sym} 1620 230 0 0 {name=l42 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 1620 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {gate switch} 1660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MGNH model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 2020 170 0 0 {name=l44 sig_type=std_logic lab=GNH}
C {lab_pin.sym} 1980 200 0 1 {name=l45 sig_type=std_logic lab=EN_HI}
C {lab_pin.sym} 2020 230 0 0 {name=l46 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 2020 200 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {gate switch} 2060 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MKNL model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 20 370 0 0 {name=l48 sig_type=std_logic lab=GNL}
C {lab_pin.sym} -20 400 0 1 {name=l49 sig_type=std_logic lab=ENB_LO}
C {lab_pin.sym} 20 430 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {holds the leg gates low when off} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MKNM model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 420 370 0 0 {name=l52 sig_type=std_logic lab=GNM}
C {lab_pin.sym} 380 400 0 1 {name=l53 sig_type=std_logic lab=ENB_MID}
C {lab_pin.sym} 420 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {holds the leg gates low when off} 460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MKNH model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 370 0 0 {name=l56 sig_type=std_logic lab=GNH}
C {lab_pin.sym} 780 400 0 1 {name=l57 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 820 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {holds the leg gates low when off} 860 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MGPL model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 1220 430 0 0 {name=l60 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1180 400 0 1 {name=l61 sig_type=std_logic lab=ENB_LO}
C {lab_pin.sym} 1220 370 0 0 {name=l62 sig_type=std_logic lab=VPRG}
C {lab_pin.sym} 1220 400 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {gate switch, carries no DC current} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MGPM model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 1620 430 0 0 {name=l64 sig_type=std_logic lab=GPM}
C {lab_pin.sym} 1580 400 0 1 {name=l65 sig_type=std_logic lab=ENB_MID}
C {lab_pin.sym} 1620 370 0 0 {name=l66 sig_type=std_logic lab=VPRG}
C {lab_pin.sym} 1620 400 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {gate switch} 1660 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MGPH model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 2020 430 0 0 {name=l68 sig_type=std_logic lab=GPH}
C {lab_pin.sym} 1980 400 0 1 {name=l69 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 2020 370 0 0 {name=l70 sig_type=std_logic lab=VPRG}
C {lab_pin.sym} 2020 400 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {gate switch} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MKPL model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 20 630 0 0 {name=l72 sig_type=std_logic lab=GPL}
C {lab_pin.sym} -20 600 0 1 {name=l73 sig_type=std_logic lab=EN_LO}
C {lab_pin.sym} 20 570 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {holds the leg gates high when off} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MKPM model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 420 630 0 0 {name=l76 sig_type=std_logic lab=GPM}
C {lab_pin.sym} 380 600 0 1 {name=l77 sig_type=std_logic lab=EN_MID}
C {lab_pin.sym} 420 570 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {holds the leg gates high when off} 460 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MKPH model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 820 630 0 0 {name=l80 sig_type=std_logic lab=GPH}
C {lab_pin.sym} 780 600 0 1 {name=l81 sig_type=std_logic lab=EN_HI}
C {lab_pin.sym} 820 570 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {holds the leg gates high when off} 860 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MGNB model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1220 570 0 0 {name=l84 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1180 600 0 1 {name=l85 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1220 630 0 0 {name=l86 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 1220 600 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {gate switch} 1260 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MKNB model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1620 570 0 0 {name=l88 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1580 600 0 1 {name=l89 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1620 630 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {holds the leg gate low when off} 1660 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNBB model=sg13_lv_nmos spiceprefix=X m=1 w=2u l=4u ng=2}
C {lab_pin.sym} 2020 570 0 0 {name=l92 sig_type=std_logic lab=NBB}
C {lab_pin.sym} 1980 600 0 1 {name=l93 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 2020 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {two units, Iu/8 of the 2.5 uA range whatever the range} 2060 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNBBC model=sg13_lv_nmos spiceprefix=X m=1 w=4u l=2u ng=2}
C {lab_pin.sym} 20 770 0 0 {name=l96 sig_type=std_logic lab=VBB}
C {lab_pin.sym} -20 800 0 1 {name=l97 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 20 830 0 0 {name=l98 sig_type=std_logic lab=NBB}
C {lab_pin.sym} 20 800 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {leg cascode} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPBB model=sg13_lv_pmos spiceprefix=X m=1 w=4u l=4u ng=2}
C {lab_pin.sym} 420 830 0 0 {name=l100 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 380 800 0 1 {name=l101 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 420 770 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {diode of two 2u/4u units, each booster tail mirrors one} 460 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MKBB model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 820 830 0 0 {name=l104 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 780 800 0 1 {name=l105 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 820 770 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l107 sig_type=std_logic lab=VDD}
T {pulls the line to VDD when off, so every booster tail is cut} 860 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNCM model=sg13_lv_nmos spiceprefix=X m=1 w=3u l=4u ng=3}
C {lab_pin.sym} 1220 770 0 0 {name=l108 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 1180 800 0 1 {name=l109 sig_type=std_logic lab=GNM}
C {lab_pin.sym} 1220 830 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {Ib = 3 units into the PMOS generator cascode diode} 1260 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNCMC model=sg13_lv_nmos spiceprefix=X m=1 w=6u l=2u ng=3}
C {lab_pin.sym} 1620 770 0 0 {name=l112 sig_type=std_logic lab=VCP_MID}
C {lab_pin.sym} 1580 800 0 1 {name=l113 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 1620 830 0 0 {name=l114 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 1620 800 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {leg cascode} 1660 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNGM model=sg13_lv_nmos spiceprefix=X m=1 w=1u l=4u ng=1}
C {lab_pin.sym} 2020 770 0 0 {name=l116 sig_type=std_logic lab=NGM}
C {lab_pin.sym} 1980 800 0 1 {name=l117 sig_type=std_logic lab=GNM}
C {lab_pin.sym} 2020 830 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {Ib/n = 1 unit into the PMOS generator M1} 2060 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNGMC model=sg13_lv_nmos spiceprefix=X m=1 w=2u l=2u ng=1}
C {lab_pin.sym} 20 970 0 0 {name=l120 sig_type=std_logic lab=VGP_MID}
C {lab_pin.sym} -20 1000 0 1 {name=l121 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 20 1030 0 0 {name=l122 sig_type=std_logic lab=NGM}
C {lab_pin.sym} 20 1000 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {leg cascode} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPCM model=sg13_lv_pmos spiceprefix=X m=1 w=6u l=4u ng=3}
C {lab_pin.sym} 420 1030 0 0 {name=l124 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 380 1000 0 1 {name=l125 sig_type=std_logic lab=GPM}
C {lab_pin.sym} 420 970 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=l127 sig_type=std_logic lab=VDD}
T {Ib = 3 units into the NMOS generator cascode diode} 460 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPCMC model=sg13_lv_pmos spiceprefix=X m=1 w=12u l=2u ng=3}
C {lab_pin.sym} 820 1030 0 0 {name=l128 sig_type=std_logic lab=VCN_MID}
C {lab_pin.sym} 780 1000 0 1 {name=l129 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 820 970 0 0 {name=l130 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 820 1000 0 0 {name=l131 sig_type=std_logic lab=VDD}
T {leg cascode} 860 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPGM model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 1220 1030 0 0 {name=l132 sig_type=std_logic lab=PGM}
C {lab_pin.sym} 1180 1000 0 1 {name=l133 sig_type=std_logic lab=GPM}
C {lab_pin.sym} 1220 970 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=l135 sig_type=std_logic lab=VDD}
T {Ib/n = 1 unit into the NMOS generator M1} 1260 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPGMC model=sg13_lv_pmos spiceprefix=X m=1 w=4u l=2u ng=1}
C {lab_pin.sym} 1620 1030 0 0 {name=l136 sig_type=std_logic lab=VGN_MID}
C {lab_pin.sym} 1580 1000 0 1 {name=l137 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1620 970 0 0 {name=l138 sig_type=std_logic lab=PGM}
C {lab_pin.sym} 1620 1000 0 0 {name=l139 sig_type=std_logic lab=VDD}
T {leg cascode} 1660 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNCH model=sg13_lv_nmos spiceprefix=X m=1 w=30u l=4u ng=30}
C {lab_pin.sym} 2020 970 0 0 {name=l140 sig_type=std_logic lab=NCH}
C {lab_pin.sym} 1980 1000 0 1 {name=l141 sig_type=std_logic lab=GNH}
C {lab_pin.sym} 2020 1030 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1000 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {ten times the 2.5 uA legs} 2060 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNCHC model=sg13_lv_nmos spiceprefix=X m=1 w=60u l=2u ng=30}
C {lab_pin.sym} 20 1170 0 0 {name=l144 sig_type=std_logic lab=VCP_HI}
C {lab_pin.sym} -20 1200 0 1 {name=l145 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 20 1230 0 0 {name=l146 sig_type=std_logic lab=NCH}
C {lab_pin.sym} 20 1200 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {leg cascode} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNGH model=sg13_lv_nmos spiceprefix=X m=1 w=10u l=4u ng=10}
C {lab_pin.sym} 420 1170 0 0 {name=l148 sig_type=std_logic lab=NGH}
C {lab_pin.sym} 380 1200 0 1 {name=l149 sig_type=std_logic lab=GNH}
C {lab_pin.sym} 420 1230 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {ten times} 460 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNGHC model=sg13_lv_nmos spiceprefix=X m=1 w=20u l=2u ng=10}
C {lab_pin.sym} 820 1170 0 0 {name=l152 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 780 1200 0 1 {name=l153 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 820 1230 0 0 {name=l154 sig_type=std_logic lab=NGH}
C {lab_pin.sym} 820 1200 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {leg cascode} 860 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPCH model=sg13_lv_pmos spiceprefix=X m=1 w=60u l=4u ng=30}
C {lab_pin.sym} 1220 1230 0 0 {name=l156 sig_type=std_logic lab=PCH}
C {lab_pin.sym} 1180 1200 0 1 {name=l157 sig_type=std_logic lab=GPH}
C {lab_pin.sym} 1220 1170 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l159 sig_type=std_logic lab=VDD}
T {ten times} 1260 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPCHC model=sg13_lv_pmos spiceprefix=X m=1 w=120u l=2u ng=30}
C {lab_pin.sym} 1620 1230 0 0 {name=l160 sig_type=std_logic lab=VCN_HI}
C {lab_pin.sym} 1580 1200 0 1 {name=l161 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1620 1170 0 0 {name=l162 sig_type=std_logic lab=PCH}
C {lab_pin.sym} 1620 1200 0 0 {name=l163 sig_type=std_logic lab=VDD}
T {leg cascode} 1660 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MPGH model=sg13_lv_pmos spiceprefix=X m=1 w=20u l=4u ng=10}
C {lab_pin.sym} 2020 1230 0 0 {name=l164 sig_type=std_logic lab=PGH}
C {lab_pin.sym} 1980 1200 0 1 {name=l165 sig_type=std_logic lab=GPH}
C {lab_pin.sym} 2020 1170 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1200 0 0 {name=l167 sig_type=std_logic lab=VDD}
T {ten times} 2060 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPGHC model=sg13_lv_pmos spiceprefix=X m=1 w=40u l=2u ng=10}
C {lab_pin.sym} 20 1430 0 0 {name=l168 sig_type=std_logic lab=VGN_HI}
C {lab_pin.sym} -20 1400 0 1 {name=l169 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 20 1370 0 0 {name=l170 sig_type=std_logic lab=PGH}
C {lab_pin.sym} 20 1400 0 0 {name=l171 sig_type=std_logic lab=VDD}
T {leg cascode} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPCL0 model=sg13_lv_pmos spiceprefix=X m=1 w=6u l=4u ng=3}
C {lab_pin.sym} 420 1430 0 0 {name=l172 sig_type=std_logic lab=PCL_1}
C {lab_pin.sym} 380 1400 0 1 {name=l173 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 420 1370 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1400 0 0 {name=l175 sig_type=std_logic lab=VDD}
T {series unit 1 of 10} 460 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MPCL1 model=sg13_lv_pmos spiceprefix=X m=1 w=6u l=4u ng=3}
C {lab_pin.sym} 820 1430 0 0 {name=l176 sig_type=std_logic lab=PCL_2}
C {lab_pin.sym} 780 1400 0 1 {name=l177 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 820 1370 0 0 {name=l178 sig_type=std_logic lab=PCL_1}
C {lab_pin.sym} 820 1400 0 0 {name=l179 sig_type=std_logic lab=VDD}
T {series unit 2 of 10} 860 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPCL2 model=sg13_lv_pmos spiceprefix=X m=1 w=6u l=4u ng=3}
C {lab_pin.sym} 1220 1430 0 0 {name=l180 sig_type=std_logic lab=PCL_3}
C {lab_pin.sym} 1180 1400 0 1 {name=l181 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1220 1370 0 0 {name=l182 sig_type=std_logic lab=PCL_2}
C {lab_pin.sym} 1220 1400 0 0 {name=l183 sig_type=std_logic lab=VDD}
T {series unit 3 of 10} 1260 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPCL3 model=sg13_lv_pmos spiceprefix=X m=1 w=6u l=4u ng=3}
C {lab_pin.sym} 1620 1430 0 0 {name=l184 sig_type=std_logic lab=PCL_4}
C {lab_pin.sym} 1580 1400 0 1 {name=l185 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1620 1370 0 0 {name=l186 sig_type=std_logic lab=PCL_3}
C {lab_pin.sym} 1620 1400 0 0 {name=l187 sig_type=std_logic lab=VDD}
T {series unit 4 of 10} 1660 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MPCL4 model=sg13_lv_pmos spiceprefix=X m=1 w=6u l=4u ng=3}
C {lab_pin.sym} 2020 1430 0 0 {name=l188 sig_type=std_logic lab=PCL_5}
C {lab_pin.sym} 1980 1400 0 1 {name=l189 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 2020 1370 0 0 {name=l190 sig_type=std_logic lab=PCL_4}
C {lab_pin.sym} 2020 1400 0 0 {name=l191 sig_type=std_logic lab=VDD}
T {series unit 5 of 10} 2060 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPCL5 model=sg13_lv_pmos spiceprefix=X m=1 w=6u l=4u ng=3}
C {lab_pin.sym} 20 1630 0 0 {name=l192 sig_type=std_logic lab=PCL_6}
C {lab_pin.sym} -20 1600 0 1 {name=l193 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 20 1570 0 0 {name=l194 sig_type=std_logic lab=PCL_5}
C {lab_pin.sym} 20 1600 0 0 {name=l195 sig_type=std_logic lab=VDD}
T {series unit 6 of 10} 60 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPCL6 model=sg13_lv_pmos spiceprefix=X m=1 w=6u l=4u ng=3}
C {lab_pin.sym} 420 1630 0 0 {name=l196 sig_type=std_logic lab=PCL_7}
C {lab_pin.sym} 380 1600 0 1 {name=l197 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 420 1570 0 0 {name=l198 sig_type=std_logic lab=PCL_6}
C {lab_pin.sym} 420 1600 0 0 {name=l199 sig_type=std_logic lab=VDD}
T {series unit 7 of 10} 460 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPCL7 model=sg13_lv_pmos spiceprefix=X m=1 w=6u l=4u ng=3}
C {lab_pin.sym} 820 1630 0 0 {name=l200 sig_type=std_logic lab=PCL_8}
C {lab_pin.sym} 780 1600 0 1 {name=l201 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 820 1570 0 0 {name=l202 sig_type=std_logic lab=PCL_7}
C {lab_pin.sym} 820 1600 0 0 {name=l203 sig_type=std_logic lab=VDD}
T {series unit 8 of 10} 860 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPCL8 model=sg13_lv_pmos spiceprefix=X m=1 w=6u l=4u ng=3}
C {lab_pin.sym} 1220 1630 0 0 {name=l204 sig_type=std_logic lab=PCL_9}
C {lab_pin.sym} 1180 1600 0 1 {name=l205 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1220 1570 0 0 {name=l206 sig_type=std_logic lab=PCL_8}
C {lab_pin.sym} 1220 1600 0 0 {name=l207 sig_type=std_logic lab=VDD}
T {series unit 9 of 10} 1260 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MPCL9 model=sg13_lv_pmos spiceprefix=X m=1 w=6u l=4u ng=3}
C {lab_pin.sym} 1620 1630 0 0 {name=l208 sig_type=std_logic lab=PCL_10}
C {lab_pin.sym} 1580 1600 0 1 {name=l209 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1620 1570 0 0 {name=l210 sig_type=std_logic lab=PCL_9}
C {lab_pin.sym} 1620 1600 0 0 {name=l211 sig_type=std_logic lab=VDD}
T {series unit 10 of 10} 1660 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MPGL0 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 2020 1630 0 0 {name=l212 sig_type=std_logic lab=PGL_1}
C {lab_pin.sym} 1980 1600 0 1 {name=l213 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 2020 1570 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1600 0 0 {name=l215 sig_type=std_logic lab=VDD}
T {series unit 1 of 10} 2060 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPGL1 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 20 1830 0 0 {name=l216 sig_type=std_logic lab=PGL_2}
C {lab_pin.sym} -20 1800 0 1 {name=l217 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 20 1770 0 0 {name=l218 sig_type=std_logic lab=PGL_1}
C {lab_pin.sym} 20 1800 0 0 {name=l219 sig_type=std_logic lab=VDD}
T {series unit 2 of 10} 60 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPGL2 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 420 1830 0 0 {name=l220 sig_type=std_logic lab=PGL_3}
C {lab_pin.sym} 380 1800 0 1 {name=l221 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 420 1770 0 0 {name=l222 sig_type=std_logic lab=PGL_2}
C {lab_pin.sym} 420 1800 0 0 {name=l223 sig_type=std_logic lab=VDD}
T {series unit 3 of 10} 460 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MPGL3 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 820 1830 0 0 {name=l224 sig_type=std_logic lab=PGL_4}
C {lab_pin.sym} 780 1800 0 1 {name=l225 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 820 1770 0 0 {name=l226 sig_type=std_logic lab=PGL_3}
C {lab_pin.sym} 820 1800 0 0 {name=l227 sig_type=std_logic lab=VDD}
T {series unit 4 of 10} 860 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPGL4 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 1220 1830 0 0 {name=l228 sig_type=std_logic lab=PGL_5}
C {lab_pin.sym} 1180 1800 0 1 {name=l229 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1220 1770 0 0 {name=l230 sig_type=std_logic lab=PGL_4}
C {lab_pin.sym} 1220 1800 0 0 {name=l231 sig_type=std_logic lab=VDD}
T {series unit 5 of 10} 1260 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPGL5 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 1620 1830 0 0 {name=l232 sig_type=std_logic lab=PGL_6}
C {lab_pin.sym} 1580 1800 0 1 {name=l233 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1620 1770 0 0 {name=l234 sig_type=std_logic lab=PGL_5}
C {lab_pin.sym} 1620 1800 0 0 {name=l235 sig_type=std_logic lab=VDD}
T {series unit 6 of 10} 1660 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MPGL6 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 2020 1830 0 0 {name=l236 sig_type=std_logic lab=PGL_7}
C {lab_pin.sym} 1980 1800 0 1 {name=l237 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 2020 1770 0 0 {name=l238 sig_type=std_logic lab=PGL_6}
C {lab_pin.sym} 2020 1800 0 0 {name=l239 sig_type=std_logic lab=VDD}
T {series unit 7 of 10} 2060 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPGL7 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 20 2030 0 0 {name=l240 sig_type=std_logic lab=PGL_8}
C {lab_pin.sym} -20 2000 0 1 {name=l241 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 20 1970 0 0 {name=l242 sig_type=std_logic lab=PGL_7}
C {lab_pin.sym} 20 2000 0 0 {name=l243 sig_type=std_logic lab=VDD}
T {series unit 8 of 10} 60 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MPGL8 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 420 2030 0 0 {name=l244 sig_type=std_logic lab=PGL_9}
C {lab_pin.sym} 380 2000 0 1 {name=l245 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 420 1970 0 0 {name=l246 sig_type=std_logic lab=PGL_8}
C {lab_pin.sym} 420 2000 0 0 {name=l247 sig_type=std_logic lab=VDD}
T {series unit 9 of 10} 460 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MPGL9 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 820 2030 0 0 {name=l248 sig_type=std_logic lab=PGL_10}
C {lab_pin.sym} 780 2000 0 1 {name=l249 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 820 1970 0 0 {name=l250 sig_type=std_logic lab=PGL_9}
C {lab_pin.sym} 820 2000 0 0 {name=l251 sig_type=std_logic lab=VDD}
T {series unit 10 of 10} 860 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MPCLC model=sg13_lv_pmos spiceprefix=X m=1 w=1.2u l=2u ng=1}
C {lab_pin.sym} 1220 2030 0 0 {name=l252 sig_type=std_logic lab=VCN_LO}
C {lab_pin.sym} 1180 2000 0 1 {name=l253 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1220 1970 0 0 {name=l254 sig_type=std_logic lab=PCL_10}
C {lab_pin.sym} 1220 2000 0 0 {name=l255 sig_type=std_logic lab=VDD}
T {leg cascode} 1260 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=MPGLC model=sg13_lv_pmos spiceprefix=X m=1 w=0.4u l=2u ng=1}
C {lab_pin.sym} 1620 2030 0 0 {name=l256 sig_type=std_logic lab=VGN_LO}
C {lab_pin.sym} 1580 2000 0 1 {name=l257 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1620 1970 0 0 {name=l258 sig_type=std_logic lab=PGL_10}
C {lab_pin.sym} 1620 2000 0 0 {name=l259 sig_type=std_logic lab=VDD}
T {leg cascode} 1660 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MPLR0 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=4}
C {lab_pin.sym} 2020 2030 0 0 {name=l260 sig_type=std_logic lab=PLR_1}
C {lab_pin.sym} 1980 2000 0 1 {name=l261 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 2020 1970 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2000 0 0 {name=l263 sig_type=std_logic lab=VDD}
T {series unit 1 of 10} 2060 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPLR1 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=4}
C {lab_pin.sym} 20 2230 0 0 {name=l264 sig_type=std_logic lab=PLR_2}
C {lab_pin.sym} -20 2200 0 1 {name=l265 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 20 2170 0 0 {name=l266 sig_type=std_logic lab=PLR_1}
C {lab_pin.sym} 20 2200 0 0 {name=l267 sig_type=std_logic lab=VDD}
T {series unit 2 of 10} 60 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=MPLR2 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=4}
C {lab_pin.sym} 420 2230 0 0 {name=l268 sig_type=std_logic lab=PLR_3}
C {lab_pin.sym} 380 2200 0 1 {name=l269 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 420 2170 0 0 {name=l270 sig_type=std_logic lab=PLR_2}
C {lab_pin.sym} 420 2200 0 0 {name=l271 sig_type=std_logic lab=VDD}
T {series unit 3 of 10} 460 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=MPLR3 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=4}
C {lab_pin.sym} 820 2230 0 0 {name=l272 sig_type=std_logic lab=PLR_4}
C {lab_pin.sym} 780 2200 0 1 {name=l273 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 820 2170 0 0 {name=l274 sig_type=std_logic lab=PLR_3}
C {lab_pin.sym} 820 2200 0 0 {name=l275 sig_type=std_logic lab=VDD}
T {series unit 4 of 10} 860 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MPLR4 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=4}
C {lab_pin.sym} 1220 2230 0 0 {name=l276 sig_type=std_logic lab=PLR_5}
C {lab_pin.sym} 1180 2200 0 1 {name=l277 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1220 2170 0 0 {name=l278 sig_type=std_logic lab=PLR_4}
C {lab_pin.sym} 1220 2200 0 0 {name=l279 sig_type=std_logic lab=VDD}
T {series unit 5 of 10} 1260 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MPLR5 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=4}
C {lab_pin.sym} 1620 2230 0 0 {name=l280 sig_type=std_logic lab=PLR_6}
C {lab_pin.sym} 1580 2200 0 1 {name=l281 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1620 2170 0 0 {name=l282 sig_type=std_logic lab=PLR_5}
C {lab_pin.sym} 1620 2200 0 0 {name=l283 sig_type=std_logic lab=VDD}
T {series unit 6 of 10} 1660 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2200 0 0 {name=MPLR6 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=4}
C {lab_pin.sym} 2020 2230 0 0 {name=l284 sig_type=std_logic lab=PLR_7}
C {lab_pin.sym} 1980 2200 0 1 {name=l285 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 2020 2170 0 0 {name=l286 sig_type=std_logic lab=PLR_6}
C {lab_pin.sym} 2020 2200 0 0 {name=l287 sig_type=std_logic lab=VDD}
T {series unit 7 of 10} 2060 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPLR7 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=4}
C {lab_pin.sym} 20 2430 0 0 {name=l288 sig_type=std_logic lab=PLR_8}
C {lab_pin.sym} -20 2400 0 1 {name=l289 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 20 2370 0 0 {name=l290 sig_type=std_logic lab=PLR_7}
C {lab_pin.sym} 20 2400 0 0 {name=l291 sig_type=std_logic lab=VDD}
T {series unit 8 of 10} 60 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MPLR8 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=4}
C {lab_pin.sym} 420 2430 0 0 {name=l292 sig_type=std_logic lab=PLR_9}
C {lab_pin.sym} 380 2400 0 1 {name=l293 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 420 2370 0 0 {name=l294 sig_type=std_logic lab=PLR_8}
C {lab_pin.sym} 420 2400 0 0 {name=l295 sig_type=std_logic lab=VDD}
T {series unit 9 of 10} 460 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MPLR9 model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=4u ng=4}
C {lab_pin.sym} 820 2430 0 0 {name=l296 sig_type=std_logic lab=PLR_10}
C {lab_pin.sym} 780 2400 0 1 {name=l297 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 820 2370 0 0 {name=l298 sig_type=std_logic lab=PLR_9}
C {lab_pin.sym} 820 2400 0 0 {name=l299 sig_type=std_logic lab=VDD}
T {series unit 10 of 10} 860 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPLRC model=sg13_lv_pmos spiceprefix=X m=1 w=0.8u l=2u ng=1}
C {lab_pin.sym} 1220 2430 0 0 {name=l300 sig_type=std_logic lab=NLR}
C {lab_pin.sym} 1180 2400 0 1 {name=l301 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1220 2370 0 0 {name=l302 sig_type=std_logic lab=PLR_10}
C {lab_pin.sym} 1220 2400 0 0 {name=l303 sig_type=std_logic lab=VDD}
T {leg cascode, four tenths of a unit} 1260 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MNLR model=sg13_lv_nmos spiceprefix=X m=1 w=2u l=20u ng=4}
C {lab_pin.sym} 1620 2370 0 0 {name=l304 sig_type=std_logic lab=VNLR}
C {lab_pin.sym} 1580 2400 0 1 {name=l305 sig_type=std_logic lab=VNLR}
C {lab_pin.sym} 1620 2430 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2400 0 0 {name=l307 sig_type=std_logic lab=VSS}
T {4 units of 0.5u/20u, IC about 1 so VNLR stays near 0.15 V at ff_hot} 1660 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MNLRC model=sg13_lv_nmos spiceprefix=X m=1 w=1.2u l=24u ng=4}
C {lab_pin.sym} 2020 2370 0 0 {name=l308 sig_type=std_logic lab=NLR}
C {lab_pin.sym} 1980 2400 0 1 {name=l309 sig_type=std_logic lab=NLR}
C {lab_pin.sym} 2020 2430 0 0 {name=l310 sig_type=std_logic lab=VNLR}
C {lab_pin.sym} 2020 2400 0 0 {name=l311 sig_type=std_logic lab=VSS}
T {cascode diode at IC about 2, saturated by its own VGS} 2060 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNCL model=sg13_lv_nmos spiceprefix=X m=1 w=1.5u l=20u ng=3}
C {lab_pin.sym} 20 2570 0 0 {name=l312 sig_type=std_logic lab=NCL}
C {lab_pin.sym} -20 2600 0 1 {name=l313 sig_type=std_logic lab=GNL}
C {lab_pin.sym} 20 2630 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l315 sig_type=std_logic lab=VSS}
T {Ib = 3 units into the PMOS generator cascode diode} 60 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=MNCLC model=sg13_lv_nmos spiceprefix=X m=1 w=0.9u l=24u ng=3}
C {lab_pin.sym} 420 2570 0 0 {name=l316 sig_type=std_logic lab=VCP_LO}
C {lab_pin.sym} 380 2600 0 1 {name=l317 sig_type=std_logic lab=NLR}
C {lab_pin.sym} 420 2630 0 0 {name=l318 sig_type=std_logic lab=NCL}
C {lab_pin.sym} 420 2600 0 0 {name=l319 sig_type=std_logic lab=VSS}
T {leg cascode, density of MNLRC} 460 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=MNGL model=sg13_lv_nmos spiceprefix=X m=1 w=0.5u l=20u ng=1}
C {lab_pin.sym} 820 2570 0 0 {name=l320 sig_type=std_logic lab=NGL}
C {lab_pin.sym} 780 2600 0 1 {name=l321 sig_type=std_logic lab=GNL}
C {lab_pin.sym} 820 2630 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2600 0 0 {name=l323 sig_type=std_logic lab=VSS}
T {Ib/n = 1 unit into the PMOS generator M1} 860 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MNGLC model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=24u ng=1}
C {lab_pin.sym} 1220 2570 0 0 {name=l324 sig_type=std_logic lab=VGP_LO}
C {lab_pin.sym} 1180 2600 0 1 {name=l325 sig_type=std_logic lab=NLR}
C {lab_pin.sym} 1220 2630 0 0 {name=l326 sig_type=std_logic lab=NGL}
C {lab_pin.sym} 1220 2600 0 0 {name=l327 sig_type=std_logic lab=VSS}
T {leg cascode} 1260 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2600 0 0 {name=MPTM model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 1620 2630 0 0 {name=l328 sig_type=std_logic lab=PTM}
C {lab_pin.sym} 1580 2600 0 1 {name=l329 sig_type=std_logic lab=GPM}
C {lab_pin.sym} 1620 2570 0 0 {name=l330 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2600 0 0 {name=l331 sig_type=std_logic lab=VDD}
T {one unit into the sink trim replica} 1660 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2600 0 0 {name=MPTMC model=sg13_lv_pmos spiceprefix=X m=1 w=4u l=2u ng=1}
C {lab_pin.sym} 2020 2630 0 0 {name=l332 sig_type=std_logic lab=VGT_MID}
C {lab_pin.sym} 1980 2600 0 1 {name=l333 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 2020 2570 0 0 {name=l334 sig_type=std_logic lab=PTM}
C {lab_pin.sym} 2020 2600 0 0 {name=l335 sig_type=std_logic lab=VDD}
T {leg cascode} 2060 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPTH model=sg13_lv_pmos spiceprefix=X m=1 w=20u l=4u ng=10}
C {lab_pin.sym} 20 2830 0 0 {name=l336 sig_type=std_logic lab=PTH}
C {lab_pin.sym} -20 2800 0 1 {name=l337 sig_type=std_logic lab=GPH}
C {lab_pin.sym} 20 2770 0 0 {name=l338 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2800 0 0 {name=l339 sig_type=std_logic lab=VDD}
T {ten units, one unit of the 25 uA range} 60 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=MPTHC model=sg13_lv_pmos spiceprefix=X m=1 w=40u l=2u ng=10}
C {lab_pin.sym} 420 2830 0 0 {name=l340 sig_type=std_logic lab=VGT_HI}
C {lab_pin.sym} 380 2800 0 1 {name=l341 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 420 2770 0 0 {name=l342 sig_type=std_logic lab=PTH}
C {lab_pin.sym} 420 2800 0 0 {name=l343 sig_type=std_logic lab=VDD}
T {leg cascode} 460 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=MNTM model=sg13_lv_nmos spiceprefix=X m=1 w=1u l=4u ng=1}
C {lab_pin.sym} 820 2770 0 0 {name=l344 sig_type=std_logic lab=NTM}
C {lab_pin.sym} 780 2800 0 1 {name=l345 sig_type=std_logic lab=GNM}
C {lab_pin.sym} 820 2830 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2800 0 0 {name=l347 sig_type=std_logic lab=VSS}
T {one unit into the source trim replica} 860 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MNTMC model=sg13_lv_nmos spiceprefix=X m=1 w=2u l=2u ng=1}
C {lab_pin.sym} 1220 2770 0 0 {name=l348 sig_type=std_logic lab=VGTP_MID}
C {lab_pin.sym} 1180 2800 0 1 {name=l349 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 1220 2830 0 0 {name=l350 sig_type=std_logic lab=NTM}
C {lab_pin.sym} 1220 2800 0 0 {name=l351 sig_type=std_logic lab=VSS}
T {leg cascode} 1260 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=MNTH model=sg13_lv_nmos spiceprefix=X m=1 w=10u l=4u ng=10}
C {lab_pin.sym} 1620 2770 0 0 {name=l352 sig_type=std_logic lab=NTH}
C {lab_pin.sym} 1580 2800 0 1 {name=l353 sig_type=std_logic lab=GNH}
C {lab_pin.sym} 1620 2830 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2800 0 0 {name=l355 sig_type=std_logic lab=VSS}
T {ten units, one unit of the 25 uA range} 1660 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=MNTHC model=sg13_lv_nmos spiceprefix=X m=1 w=20u l=2u ng=10}
C {lab_pin.sym} 2020 2770 0 0 {name=l356 sig_type=std_logic lab=VGTP_HI}
C {lab_pin.sym} 1980 2800 0 1 {name=l357 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 2020 2830 0 0 {name=l358 sig_type=std_logic lab=NTH}
C {lab_pin.sym} 2020 2800 0 0 {name=l359 sig_type=std_logic lab=VSS}
T {leg cascode} 2060 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNTL model=sg13_lv_nmos spiceprefix=X m=1 w=0.5u l=20u ng=1}
C {lab_pin.sym} 20 2970 0 0 {name=l360 sig_type=std_logic lab=NTL}
C {lab_pin.sym} -20 3000 0 1 {name=l361 sig_type=std_logic lab=GNL}
C {lab_pin.sym} 20 3030 0 0 {name=l362 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3000 0 0 {name=l363 sig_type=std_logic lab=VSS}
T {one unit of the 0.25 uA range} 60 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MNTLC model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=24u ng=1}
C {lab_pin.sym} 420 2970 0 0 {name=l364 sig_type=std_logic lab=VGTP_LO}
C {lab_pin.sym} 380 3000 0 1 {name=l365 sig_type=std_logic lab=NLR}
C {lab_pin.sym} 420 3030 0 0 {name=l366 sig_type=std_logic lab=NTL}
C {lab_pin.sym} 420 3000 0 0 {name=l367 sig_type=std_logic lab=VSS}
T {leg cascode} 460 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=MPTL0 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 820 3030 0 0 {name=l368 sig_type=std_logic lab=PTL_1}
C {lab_pin.sym} 780 3000 0 1 {name=l369 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 820 2970 0 0 {name=l370 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3000 0 0 {name=l371 sig_type=std_logic lab=VDD}
T {series unit 1 of 10} 860 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MPTL1 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 1220 3030 0 0 {name=l372 sig_type=std_logic lab=PTL_2}
C {lab_pin.sym} 1180 3000 0 1 {name=l373 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1220 2970 0 0 {name=l374 sig_type=std_logic lab=PTL_1}
C {lab_pin.sym} 1220 3000 0 0 {name=l375 sig_type=std_logic lab=VDD}
T {series unit 2 of 10} 1260 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3000 0 0 {name=MPTL2 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 1620 3030 0 0 {name=l376 sig_type=std_logic lab=PTL_3}
C {lab_pin.sym} 1580 3000 0 1 {name=l377 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1620 2970 0 0 {name=l378 sig_type=std_logic lab=PTL_2}
C {lab_pin.sym} 1620 3000 0 0 {name=l379 sig_type=std_logic lab=VDD}
T {series unit 3 of 10} 1660 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3000 0 0 {name=MPTL3 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 2020 3030 0 0 {name=l380 sig_type=std_logic lab=PTL_4}
C {lab_pin.sym} 1980 3000 0 1 {name=l381 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 2020 2970 0 0 {name=l382 sig_type=std_logic lab=PTL_3}
C {lab_pin.sym} 2020 3000 0 0 {name=l383 sig_type=std_logic lab=VDD}
T {series unit 4 of 10} 2060 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPTL4 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 20 3230 0 0 {name=l384 sig_type=std_logic lab=PTL_5}
C {lab_pin.sym} -20 3200 0 1 {name=l385 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 20 3170 0 0 {name=l386 sig_type=std_logic lab=PTL_4}
C {lab_pin.sym} 20 3200 0 0 {name=l387 sig_type=std_logic lab=VDD}
T {series unit 5 of 10} 60 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=MPTL5 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 420 3230 0 0 {name=l388 sig_type=std_logic lab=PTL_6}
C {lab_pin.sym} 380 3200 0 1 {name=l389 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 420 3170 0 0 {name=l390 sig_type=std_logic lab=PTL_5}
C {lab_pin.sym} 420 3200 0 0 {name=l391 sig_type=std_logic lab=VDD}
T {series unit 6 of 10} 460 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=MPTL6 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 820 3230 0 0 {name=l392 sig_type=std_logic lab=PTL_7}
C {lab_pin.sym} 780 3200 0 1 {name=l393 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 820 3170 0 0 {name=l394 sig_type=std_logic lab=PTL_6}
C {lab_pin.sym} 820 3200 0 0 {name=l395 sig_type=std_logic lab=VDD}
T {series unit 7 of 10} 860 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=MPTL7 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 1220 3230 0 0 {name=l396 sig_type=std_logic lab=PTL_8}
C {lab_pin.sym} 1180 3200 0 1 {name=l397 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1220 3170 0 0 {name=l398 sig_type=std_logic lab=PTL_7}
C {lab_pin.sym} 1220 3200 0 0 {name=l399 sig_type=std_logic lab=VDD}
T {series unit 8 of 10} 1260 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3200 0 0 {name=MPTL8 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 1620 3230 0 0 {name=l400 sig_type=std_logic lab=PTL_9}
C {lab_pin.sym} 1580 3200 0 1 {name=l401 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 1620 3170 0 0 {name=l402 sig_type=std_logic lab=PTL_8}
C {lab_pin.sym} 1620 3200 0 0 {name=l403 sig_type=std_logic lab=VDD}
T {series unit 9 of 10} 1660 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3200 0 0 {name=MPTL9 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=4u ng=1}
C {lab_pin.sym} 2020 3230 0 0 {name=l404 sig_type=std_logic lab=PTL_10}
C {lab_pin.sym} 1980 3200 0 1 {name=l405 sig_type=std_logic lab=GPL}
C {lab_pin.sym} 2020 3170 0 0 {name=l406 sig_type=std_logic lab=PTL_9}
C {lab_pin.sym} 2020 3200 0 0 {name=l407 sig_type=std_logic lab=VDD}
T {series unit 10 of 10} 2060 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPTLC model=sg13_lv_pmos spiceprefix=X m=1 w=0.4u l=2u ng=1}
C {lab_pin.sym} 20 3430 0 0 {name=l408 sig_type=std_logic lab=VGT_LO}
C {lab_pin.sym} -20 3400 0 1 {name=l409 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 20 3370 0 0 {name=l410 sig_type=std_logic lab=PTL_10}
C {lab_pin.sym} 20 3400 0 0 {name=l411 sig_type=std_logic lab=VDD}
T {leg cascode} 60 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 3400 0 0 {name=XW1 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 400 3370 0 0 {name=l412 sig_type=std_logic lab=IMST}
C {lab_pin.sym} 400 3430 0 0 {name=l413 sig_type=std_logic lab=VSS}
T {estimated wire load from the converter} 460 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 3400 0 0 {name=XW2 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 800 3370 0 0 {name=l414 sig_type=std_logic lab=VPRG}
C {lab_pin.sym} 800 3430 0 0 {name=l415 sig_type=std_logic lab=VSS}
T {estimated wire load} 860 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3400 0 0 {name=XW3 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1200 3370 0 0 {name=l416 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1200 3430 0 0 {name=l417 sig_type=std_logic lab=VSS}
T {estimated wire load} 1260 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3400 0 0 {name=XW4 model=cparasitic spiceprefix=X C=40f}
C {lab_pin.sym} 1600 3370 0 0 {name=l418 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 1600 3430 0 0 {name=l419 sig_type=std_logic lab=VSS}
T {estimated wire load to eight boosters} 1660 3440 0 0 0.15 0.15 {}
