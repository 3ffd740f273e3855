v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {source_boost: typed by tools/type_schematic.py from source_boost.cir, edit that file} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=VBB}
C {ipin.sym} -400 120 0 0 {name=p3 lab=OFF}
C {ipin.sym} -400 160 0 0 {name=p4 lab=OFFB}
C {ipin.sym} -400 200 0 0 {name=p5 lab=EN_LO}
C {ipin.sym} -400 240 0 0 {name=p6 lab=EN_MID}
C {ipin.sym} -400 280 0 0 {name=p7 lab=EN_HI}
C {ipin.sym} -400 320 0 0 {name=p8 lab=ENB_LO}
C {ipin.sym} -400 360 0 0 {name=p9 lab=ENB_MID}
C {ipin.sym} -400 400 0 0 {name=p10 lab=ENB_HI}
C {ipin.sym} -400 440 0 0 {name=p11 lab=VX_LO}
C {ipin.sym} -400 480 0 0 {name=p12 lab=VX_MID}
C {ipin.sym} -400 520 0 0 {name=p13 lab=VX_HI}
C {ipin.sym} -400 560 0 0 {name=p14 lab=PL}
C {ipin.sym} -400 600 0 0 {name=p15 lab=PM}
C {ipin.sym} -400 640 0 0 {name=p16 lab=PH}
C {opin.sym} -400 680 0 0 {name=p17 lab=VCL}
C {opin.sym} -400 720 0 0 {name=p18 lab=VCM}
C {opin.sym} -400 760 0 0 {name=p19 lab=VCH}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPT model=sg13_lv_pmos spiceprefix=X m=1 w=0.5u l=4u ng=1}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=VTN}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {a quarter unit of the line diode} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNT model=sg13_lv_nmos spiceprefix=X m=1 w=0.5u l=4u ng=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {diode} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MKT model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 -30 0 0 {name=l8 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 780 0 0 1 {name=l9 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {holds the diode low when the line is cut} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MGTL model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 sig_type=std_logic lab=TGL}
C {lab_pin.sym} 1180 0 0 1 {name=l13 sig_type=std_logic lab=EN_LO}
C {lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 1220 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {tail gate switch, carries no DC current} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MKTL model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 sig_type=std_logic lab=TGL}
C {lab_pin.sym} 1580 0 0 1 {name=l17 sig_type=std_logic lab=ENB_LO}
C {lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {holds the tail gate low when the range is idle} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MTL model=sg13_lv_nmos spiceprefix=X m=1 w=0.75u l=4u ng=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=TGL}
C {lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {1.5 diodes} 2060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSL model=sg13_lv_nmos spiceprefix=X m=1 w=8u l=8u ng=2}
C {lab_pin.sym} 20 170 0 0 {name=l24 sig_type=std_logic lab=DSL}
C {lab_pin.sym} -20 200 0 1 {name=l25 sig_type=std_logic lab=PL}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=TL}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {sense, one square for enough VGS at ff_hot, 64 um2 for 0.5 mV of pair offset} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MRL model=sg13_lv_nmos spiceprefix=X m=1 w=8u l=8u ng=2}
C {lab_pin.sym} 420 170 0 0 {name=l28 sig_type=std_logic lab=DRL}
C {lab_pin.sym} 380 200 0 1 {name=l29 sig_type=std_logic lab=VX_LO}
C {lab_pin.sym} 420 230 0 0 {name=l30 sig_type=std_logic lab=TL}
C {lab_pin.sym} 420 200 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {reference, matched to MSL} 460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MCTL model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 170 0 0 {name=l32 sig_type=std_logic lab=TL}
C {lab_pin.sym} 780 200 0 1 {name=l33 sig_type=std_logic lab=ENB_LO}
C {lab_pin.sym} 820 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {clamps the idle pair's source node} 860 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MWSL model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 1220 230 0 0 {name=l36 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1180 200 0 1 {name=l37 sig_type=std_logic lab=ENB_LO}
C {lab_pin.sym} 1220 170 0 0 {name=l38 sig_type=std_logic lab=DSL}
C {lab_pin.sym} 1220 200 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {drain switch, off when the range is idle} 1260 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MWRL model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 1620 230 0 0 {name=l40 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1580 200 0 1 {name=l41 sig_type=std_logic lab=ENB_LO}
C {lab_pin.sym} 1620 170 0 0 {name=l42 sig_type=std_logic lab=DRL}
C {lab_pin.sym} 1620 200 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {matched to MWSL} 1660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MKSL model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 2020 170 0 0 {name=l44 sig_type=std_logic lab=DSL}
C {lab_pin.sym} 1980 200 0 1 {name=l45 sig_type=std_logic lab=ENB_LO}
C {lab_pin.sym} 2020 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {ties the idle drain down} 2060 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MKRL model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 20 370 0 0 {name=l48 sig_type=std_logic lab=DRL}
C {lab_pin.sym} -20 400 0 1 {name=l49 sig_type=std_logic lab=ENB_LO}
C {lab_pin.sym} 20 430 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {matched to MKSL, so the active pair sees equal leaks} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MGTM model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 420 370 0 0 {name=l52 sig_type=std_logic lab=TGM}
C {lab_pin.sym} 380 400 0 1 {name=l53 sig_type=std_logic lab=EN_MID}
C {lab_pin.sym} 420 430 0 0 {name=l54 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 420 400 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {tail gate switch} 460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MKTM model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 370 0 0 {name=l56 sig_type=std_logic lab=TGM}
C {lab_pin.sym} 780 400 0 1 {name=l57 sig_type=std_logic lab=ENB_MID}
C {lab_pin.sym} 820 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {holds the tail gate low when idle} 860 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MTM model=sg13_lv_nmos spiceprefix=X m=1 w=0.75u l=4u ng=1}
C {lab_pin.sym} 1220 370 0 0 {name=l60 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1180 400 0 1 {name=l61 sig_type=std_logic lab=TGM}
C {lab_pin.sym} 1220 430 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {1.5 diodes} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MSM model=sg13_lv_nmos spiceprefix=X m=1 w=8u l=8u ng=2}
C {lab_pin.sym} 1620 370 0 0 {name=l64 sig_type=std_logic lab=DSM}
C {lab_pin.sym} 1580 400 0 1 {name=l65 sig_type=std_logic lab=PM}
C {lab_pin.sym} 1620 430 0 0 {name=l66 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1620 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {sense, as MSL} 1660 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MRM model=sg13_lv_nmos spiceprefix=X m=1 w=8u l=8u ng=2}
C {lab_pin.sym} 2020 370 0 0 {name=l68 sig_type=std_logic lab=DRM}
C {lab_pin.sym} 1980 400 0 1 {name=l69 sig_type=std_logic lab=VX_MID}
C {lab_pin.sym} 2020 430 0 0 {name=l70 sig_type=std_logic lab=TM}
C {lab_pin.sym} 2020 400 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {reference, matched to MSM} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MCTM model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 20 570 0 0 {name=l72 sig_type=std_logic lab=TM}
C {lab_pin.sym} -20 600 0 1 {name=l73 sig_type=std_logic lab=ENB_MID}
C {lab_pin.sym} 20 630 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {clamps the idle pair's source node} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MWSM model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 420 630 0 0 {name=l76 sig_type=std_logic lab=F1}
C {lab_pin.sym} 380 600 0 1 {name=l77 sig_type=std_logic lab=ENB_MID}
C {lab_pin.sym} 420 570 0 0 {name=l78 sig_type=std_logic lab=DSM}
C {lab_pin.sym} 420 600 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {drain switch} 460 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MWRM model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 820 630 0 0 {name=l80 sig_type=std_logic lab=F2}
C {lab_pin.sym} 780 600 0 1 {name=l81 sig_type=std_logic lab=ENB_MID}
C {lab_pin.sym} 820 570 0 0 {name=l82 sig_type=std_logic lab=DRM}
C {lab_pin.sym} 820 600 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {matched to MWSM} 860 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MKSM model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1220 570 0 0 {name=l84 sig_type=std_logic lab=DSM}
C {lab_pin.sym} 1180 600 0 1 {name=l85 sig_type=std_logic lab=ENB_MID}
C {lab_pin.sym} 1220 630 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {ties the idle drain down} 1260 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MKRM model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1620 570 0 0 {name=l88 sig_type=std_logic lab=DRM}
C {lab_pin.sym} 1580 600 0 1 {name=l89 sig_type=std_logic lab=ENB_MID}
C {lab_pin.sym} 1620 630 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {matched to MKSM} 1660 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MGTH model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 2020 570 0 0 {name=l92 sig_type=std_logic lab=TGH}
C {lab_pin.sym} 1980 600 0 1 {name=l93 sig_type=std_logic lab=EN_HI}
C {lab_pin.sym} 2020 630 0 0 {name=l94 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 2020 600 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {tail gate switch} 2060 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MKTH model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 20 770 0 0 {name=l96 sig_type=std_logic lab=TGH}
C {lab_pin.sym} -20 800 0 1 {name=l97 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 20 830 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {holds the tail gate low when idle} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MTH model=sg13_lv_nmos spiceprefix=X m=1 w=0.75u l=4u ng=1}
C {lab_pin.sym} 420 770 0 0 {name=l100 sig_type=std_logic lab=TH}
C {lab_pin.sym} 380 800 0 1 {name=l101 sig_type=std_logic lab=TGH}
C {lab_pin.sym} 420 830 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {1.5 diodes} 460 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MSH model=sg13_lv_nmos spiceprefix=X m=1 w=8u l=8u ng=2}
C {lab_pin.sym} 820 770 0 0 {name=l104 sig_type=std_logic lab=DSH}
C {lab_pin.sym} 780 800 0 1 {name=l105 sig_type=std_logic lab=PH}
C {lab_pin.sym} 820 830 0 0 {name=l106 sig_type=std_logic lab=TH}
C {lab_pin.sym} 820 800 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {sense, as MSL} 860 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MRH model=sg13_lv_nmos spiceprefix=X m=1 w=8u l=8u ng=2}
C {lab_pin.sym} 1220 770 0 0 {name=l108 sig_type=std_logic lab=DRH}
C {lab_pin.sym} 1180 800 0 1 {name=l109 sig_type=std_logic lab=VX_HI}
C {lab_pin.sym} 1220 830 0 0 {name=l110 sig_type=std_logic lab=TH}
C {lab_pin.sym} 1220 800 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {reference, matched to MSH} 1260 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MCTH model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1620 770 0 0 {name=l112 sig_type=std_logic lab=TH}
C {lab_pin.sym} 1580 800 0 1 {name=l113 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 1620 830 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {clamps the idle pair's source node} 1660 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MWSH model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 2020 830 0 0 {name=l116 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1980 800 0 1 {name=l117 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 2020 770 0 0 {name=l118 sig_type=std_logic lab=DSH}
C {lab_pin.sym} 2020 800 0 0 {name=l119 sig_type=std_logic lab=VDD}
T {drain switch} 2060 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MWRH model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 20 1030 0 0 {name=l120 sig_type=std_logic lab=F2}
C {lab_pin.sym} -20 1000 0 1 {name=l121 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 20 970 0 0 {name=l122 sig_type=std_logic lab=DRH}
C {lab_pin.sym} 20 1000 0 0 {name=l123 sig_type=std_logic lab=VDD}
T {matched to MWSH} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MKSH model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 420 970 0 0 {name=l124 sig_type=std_logic lab=DSH}
C {lab_pin.sym} 380 1000 0 1 {name=l125 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 420 1030 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {ties the idle drain down} 460 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MKRH model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 970 0 0 {name=l128 sig_type=std_logic lab=DRH}
C {lab_pin.sym} 780 1000 0 1 {name=l129 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 820 1030 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {matched to MKSH} 860 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X m=1 w=0.5u l=4u ng=1}
C {lab_pin.sym} 1220 970 0 0 {name=l132 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 1000 0 1 {name=l133 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 1220 1030 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {one diode, two thirds of a tail} 1260 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPA model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=10u ng=1}
C {lab_pin.sym} 1620 1030 0 0 {name=l136 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 1000 0 1 {name=l137 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620 970 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1000 0 0 {name=l139 sig_type=std_logic lab=VDD}
T {unit at IC about 2, so the sources need little more than 4 UT of VSD} 1660 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X m=1 w=4.5u l=10u ng=3}
C {lab_pin.sym} 2020 1030 0 0 {name=l140 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1980 1000 0 1 {name=l141 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2020 970 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1000 0 0 {name=l143 sig_type=std_logic lab=VDD}
T {2.25 units of MPA, 1.5 tails, so a slewing pair never starves its folding node} 2060 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X m=1 w=4.5u l=10u ng=3}
C {lab_pin.sym} 20 1230 0 0 {name=l144 sig_type=std_logic lab=F2}
C {lab_pin.sym} -20 1200 0 1 {name=l145 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1170 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l147 sig_type=std_logic lab=VDD}
T {matched to MP1} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=8u ng=1}
C {lab_pin.sym} 420 1170 0 0 {name=l148 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 380 1200 0 1 {name=l149 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 420 1230 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {about a quarter of a tail} 460 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPB model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=20u ng=1}
C {lab_pin.sym} 820 1230 0 0 {name=l152 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 780 1200 0 1 {name=l153 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 820 1170 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l155 sig_type=std_logic lab=VDD}
T {weak diode, puts the folding nodes about 0.2 V below VDD at ff_hot} 860 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MC1 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=1u ng=1}
C {lab_pin.sym} 1220 1230 0 0 {name=l156 sig_type=std_logic lab=VCBO}
C {lab_pin.sym} 1180 1200 0 1 {name=l157 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1220 1170 0 0 {name=l158 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1220 1200 0 0 {name=l159 sig_type=std_logic lab=VDD}
T {wide, so its VSG is small and the folding nodes stay near VDD} 1260 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MC2 model=sg13_lv_pmos spiceprefix=X m=1 w=2u l=1u ng=1}
C {lab_pin.sym} 1620 1230 0 0 {name=l160 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1580 1200 0 1 {name=l161 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1620 1170 0 0 {name=l162 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1620 1200 0 0 {name=l163 sig_type=std_logic lab=VDD}
T {matched to MC1} 1660 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MPC model=sg13_lv_pmos spiceprefix=X m=1 w=1u l=10u ng=1}
C {lab_pin.sym} 2020 1230 0 0 {name=l164 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 1980 1200 0 1 {name=l165 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2020 1170 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1200 0 0 {name=l167 sig_type=std_logic lab=VDD}
T {half a unit of MPA} 2060 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNC model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=60u ng=1}
C {lab_pin.sym} 20 1370 0 0 {name=l168 sig_type=std_logic lab=VBM}
C {lab_pin.sym} -20 1400 0 1 {name=l169 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 20 1430 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l171 sig_type=std_logic lab=VSS}
T {weak diode, leaves the mirror 0.1 to 0.2 V of VDS} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X m=1 w=2u l=2u ng=1}
C {lab_pin.sym} 420 1370 0 0 {name=l172 sig_type=std_logic lab=NG}
C {lab_pin.sym} 380 1400 0 1 {name=l173 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 420 1430 0 0 {name=l174 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 420 1400 0 0 {name=l175 sig_type=std_logic lab=VSS}
T {cascode, the plain NMOS mirror gave only 36 dB at ff_hot} 460 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MN4 model=sg13_lv_nmos spiceprefix=X m=1 w=2u l=2u ng=1}
C {lab_pin.sym} 820 1370 0 0 {name=l176 sig_type=std_logic lab=VCBO}
C {lab_pin.sym} 780 1400 0 1 {name=l177 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 820 1430 0 0 {name=l178 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 820 1400 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {matched to MN3} 860 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X m=1 w=1u l=32u ng=1}
C {lab_pin.sym} 1220 1370 0 0 {name=l180 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 1180 1400 0 1 {name=l181 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1220 1430 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {long, so it keeps 4 UT of VDS at ff_hot, 32 um2 for 0.57 mV referred to the input} 1260 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X m=1 w=1u l=32u ng=1}
C {lab_pin.sym} 1620 1370 0 0 {name=l184 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 1580 1400 0 1 {name=l185 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1620 1430 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1400 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {matched to MN1} 1660 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1400 0 0 {name=CC model=cap_cmim m=1 w=41u l=41u}
C {lab_pin.sym} 2000 1370 0 0 {name=l188 sig_type=std_logic lab=VCBO}
C {lab_pin.sym} 2000 1430 0 0 {name=l189 sig_type=std_logic lab=VSS}
T {about 2.5 pF, dominant on every range whatever cascode gate is selected} 2060 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNGL model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 20 1570 0 0 {name=l190 sig_type=std_logic lab=VCL}
C {lab_pin.sym} -20 1600 0 1 {name=l191 sig_type=std_logic lab=EN_LO}
C {lab_pin.sym} 20 1630 0 0 {name=l192 sig_type=std_logic lab=VCBO}
C {lab_pin.sym} 20 1600 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {transmission gate, NMOS half} 60 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPGL model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=1u ng=1}
C {lab_pin.sym} 420 1630 0 0 {name=l194 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 380 1600 0 1 {name=l195 sig_type=std_logic lab=ENB_LO}
C {lab_pin.sym} 420 1570 0 0 {name=l196 sig_type=std_logic lab=VCBO}
C {lab_pin.sym} 420 1600 0 0 {name=l197 sig_type=std_logic lab=VDD}
T {transmission gate, PMOS half} 460 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MKGL model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=1u ng=1}
C {lab_pin.sym} 820 1630 0 0 {name=l198 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 780 1600 0 1 {name=l199 sig_type=std_logic lab=EN_LO}
C {lab_pin.sym} 820 1570 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1600 0 0 {name=l201 sig_type=std_logic lab=VDD}
T {holds the idle cascode gate at VDD} 860 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MNGM model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1220 1570 0 0 {name=l202 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1180 1600 0 1 {name=l203 sig_type=std_logic lab=EN_MID}
C {lab_pin.sym} 1220 1630 0 0 {name=l204 sig_type=std_logic lab=VCBO}
C {lab_pin.sym} 1220 1600 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {transmission gate, NMOS half} 1260 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MPGM model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=1u ng=1}
C {lab_pin.sym} 1620 1630 0 0 {name=l206 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1580 1600 0 1 {name=l207 sig_type=std_logic lab=ENB_MID}
C {lab_pin.sym} 1620 1570 0 0 {name=l208 sig_type=std_logic lab=VCBO}
C {lab_pin.sym} 1620 1600 0 0 {name=l209 sig_type=std_logic lab=VDD}
T {transmission gate, PMOS half} 1660 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MKGM model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=1u ng=1}
C {lab_pin.sym} 2020 1630 0 0 {name=l210 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1980 1600 0 1 {name=l211 sig_type=std_logic lab=EN_MID}
C {lab_pin.sym} 2020 1570 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1600 0 0 {name=l213 sig_type=std_logic lab=VDD}
T {holds the idle cascode gate at VDD} 2060 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNGH model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 20 1770 0 0 {name=l214 sig_type=std_logic lab=VCH}
C {lab_pin.sym} -20 1800 0 1 {name=l215 sig_type=std_logic lab=EN_HI}
C {lab_pin.sym} 20 1830 0 0 {name=l216 sig_type=std_logic lab=VCBO}
C {lab_pin.sym} 20 1800 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {transmission gate, NMOS half} 60 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPGH model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=1u ng=1}
C {lab_pin.sym} 420 1830 0 0 {name=l218 sig_type=std_logic lab=VCH}
C {lab_pin.sym} 380 1800 0 1 {name=l219 sig_type=std_logic lab=ENB_HI}
C {lab_pin.sym} 420 1770 0 0 {name=l220 sig_type=std_logic lab=VCBO}
C {lab_pin.sym} 420 1800 0 0 {name=l221 sig_type=std_logic lab=VDD}
T {transmission gate, PMOS half} 460 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MKGH model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=1u ng=1}
C {lab_pin.sym} 820 1830 0 0 {name=l222 sig_type=std_logic lab=VCH}
C {lab_pin.sym} 780 1800 0 1 {name=l223 sig_type=std_logic lab=EN_HI}
C {lab_pin.sym} 820 1770 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1800 0 0 {name=l225 sig_type=std_logic lab=VDD}
T {holds the idle cascode gate at VDD} 860 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MCO model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=1u ng=1}
C {lab_pin.sym} 1220 1830 0 0 {name=l226 sig_type=std_logic lab=VCBO}
C {lab_pin.sym} 1180 1800 0 1 {name=l227 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1220 1770 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1800 0 0 {name=l229 sig_type=std_logic lab=VDD}
T {holds the output high, else it floats} 1260 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MKC model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1620 1830 0 0 {name=l230 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1580 1800 0 1 {name=l231 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1620 1770 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1800 0 0 {name=l233 sig_type=std_logic lab=VDD}
T {ties the cascode gates up when off} 1660 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MF1 model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 2020 1830 0 0 {name=l234 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1980 1800 0 1 {name=l235 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 2020 1770 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1800 0 0 {name=l237 sig_type=std_logic lab=VDD}
T {ties the folding node up when off} 2060 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MF2 model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 20 2030 0 0 {name=l238 sig_type=std_logic lab=F2}
C {lab_pin.sym} -20 2000 0 1 {name=l239 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 20 1970 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2000 0 0 {name=l241 sig_type=std_logic lab=VDD}
T {as MF1} 60 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MKA model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 420 2030 0 0 {name=l242 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 2000 0 1 {name=l243 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 420 1970 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2000 0 0 {name=l245 sig_type=std_logic lab=VDD}
T {ties the source gates up when off} 460 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MKN model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 1970 0 0 {name=l246 sig_type=std_logic lab=NG}
C {lab_pin.sym} 780 2000 0 1 {name=l247 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 820 2030 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2000 0 0 {name=l249 sig_type=std_logic lab=VSS}
T {ties the mirror gate low when off} 860 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MKM model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1220 1970 0 0 {name=l250 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 1180 2000 0 1 {name=l251 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1220 2030 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2000 0 0 {name=l253 sig_type=std_logic lab=VSS}
T {ties the mirror cascode gate low when off} 1260 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MKS1 model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 1620 1970 0 0 {name=l254 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 1580 2000 0 1 {name=l255 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1620 2030 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2000 0 0 {name=l257 sig_type=std_logic lab=VSS}
T {ties the node under the cut cascode down} 1660 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MKS2 model=sg13_lv_nmos spiceprefix=X m=1 w=0.3u l=0.5u ng=1}
C {lab_pin.sym} 2020 1970 0 0 {name=l258 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 1980 2000 0 1 {name=l259 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 2020 2030 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2000 0 0 {name=l261 sig_type=std_logic lab=VSS}
T {matched to MKS1} 2060 2040 0 0 0.15 0.15 {}
