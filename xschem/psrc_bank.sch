v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {psrc_bank: typed by tools/type_schematic.py from psrc_bank.cir, edit that file} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=EN_LO}
C {ipin.sym} -400 120 0 0 {name=p3 lab=EN_MID}
C {ipin.sym} -400 160 0 0 {name=p4 lab=EN_HI}
C {ipin.sym} -400 200 0 0 {name=p5 lab=VGP_LO}
C {ipin.sym} -400 240 0 0 {name=p6 lab=VGP_MID}
C {ipin.sym} -400 280 0 0 {name=p7 lab=VGP_HI}
C {ipin.sym} -400 320 0 0 {name=p8 lab=VCL0}
C {ipin.sym} -400 360 0 0 {name=p9 lab=VCL1}
C {ipin.sym} -400 400 0 0 {name=p10 lab=VCL2}
C {ipin.sym} -400 440 0 0 {name=p11 lab=VCL3}
C {ipin.sym} -400 480 0 0 {name=p12 lab=VCM0}
C {ipin.sym} -400 520 0 0 {name=p13 lab=VCM1}
C {ipin.sym} -400 560 0 0 {name=p14 lab=VCM2}
C {ipin.sym} -400 600 0 0 {name=p15 lab=VCM3}
C {ipin.sym} -400 640 0 0 {name=p16 lab=VCH0}
C {ipin.sym} -400 680 0 0 {name=p17 lab=VCH1}
C {ipin.sym} -400 720 0 0 {name=p18 lab=VCH2}
C {ipin.sym} -400 760 0 0 {name=p19 lab=VCH3}
C {opin.sym} -400 800 0 0 {name=p20 lab=PL0}
C {opin.sym} -400 840 0 0 {name=p21 lab=PL1}
C {opin.sym} -400 880 0 0 {name=p22 lab=PL2}
C {opin.sym} -400 920 0 0 {name=p23 lab=PL3}
C {opin.sym} -400 960 0 0 {name=p24 lab=PM0}
C {opin.sym} -400 1000 0 0 {name=p25 lab=PM1}
C {opin.sym} -400 1040 0 0 {name=p26 lab=PM2}
C {opin.sym} -400 1080 0 0 {name=p27 lab=PM3}
C {opin.sym} -400 1120 0 0 {name=p28 lab=PH0}
C {opin.sym} -400 1160 0 0 {name=p29 lab=PH1}
C {opin.sym} -400 1200 0 0 {name=p30 lab=PH2}
C {opin.sym} -400 1240 0 0 {name=p31 lab=PH3}
C {iopin.sym} -400 1280 0 0 {name=p32 lab=ISRC0}
C {iopin.sym} -400 1320 0 0 {name=p33 lab=ISRC1}
C {iopin.sym} -400 1360 0 0 {name=p34 lab=ISRC2}
C {iopin.sym} -400 1400 0 0 {name=p35 lab=ISRC3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0H model=sg13_lv_pmos spiceprefix=X m=1 w=64u l=1u ng=4}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=PH0}
C {lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {k = 4 units of M2H, IC about 2 at 41.9 uA} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MC0H model=sg13_lv_pmos spiceprefix=X m=1 w=9u l=0.5u ng=4}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=ISRC0}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=VCH0}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=PH0}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=VDD}
T {18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MS0H model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 30 0 0 {name=l8 sig_type=std_logic lab=PH0}
C {lab_pin.sym} 780 0 0 1 {name=l9 sig_type=std_logic lab=EN_HI}
C {lab_pin.sym} 820 -30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB0M model=sg13_lv_pmos spiceprefix=X m=1 w=28u l=4.4u ng=4}
C {lab_pin.sym} 1220 30 0 0 {name=l12 sig_type=std_logic lab=PM0}
C {lab_pin.sym} 1180 0 0 1 {name=l13 sig_type=std_logic lab=VGP_MID}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
T {k = 4 units of M2M, 123 um2 for 0.8% sigma} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MC0M model=sg13_lv_pmos spiceprefix=X m=1 w=3u l=0.5u ng=2}
C {lab_pin.sym} 1620 30 0 0 {name=l16 sig_type=std_logic lab=ISRC0}
C {lab_pin.sym} 1580 0 0 1 {name=l17 sig_type=std_logic lab=VCM0}
C {lab_pin.sym} 1620 -30 0 0 {name=l18 sig_type=std_logic lab=PM0}
C {lab_pin.sym} 1620 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {6 squares, one drain finger for little pin leakage} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MS0M model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 2020 30 0 0 {name=l20 sig_type=std_logic lab=PM0}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=EN_MID}
C {lab_pin.sym} 2020 -30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 2060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MB0L model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=5u ng=4}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=PL0}
C {lab_pin.sym} -20 200 0 1 {name=l25 sig_type=std_logic lab=VGP_LO}
C {lab_pin.sym} 20 170 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {k = 4 units of M2L} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MC0L model=sg13_lv_pmos spiceprefix=X m=1 w=1u l=0.5u ng=1}
C {lab_pin.sym} 420 230 0 0 {name=l28 sig_type=std_logic lab=ISRC0}
C {lab_pin.sym} 380 200 0 1 {name=l29 sig_type=std_logic lab=VCL0}
C {lab_pin.sym} 420 170 0 0 {name=l30 sig_type=std_logic lab=PL0}
C {lab_pin.sym} 420 200 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {2 squares, the smallest drain} 460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MS0L model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 230 0 0 {name=l32 sig_type=std_logic lab=PL0}
C {lab_pin.sym} 780 200 0 1 {name=l33 sig_type=std_logic lab=EN_LO}
C {lab_pin.sym} 820 170 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 860 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=XW0 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 1200 170 0 0 {name=l36 sig_type=std_logic lab=ISRC0}
C {lab_pin.sym} 1200 230 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {estimated wire load to the pin} 1260 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MB1H model=sg13_lv_pmos spiceprefix=X m=1 w=64u l=1u ng=4}
C {lab_pin.sym} 1620 230 0 0 {name=l38 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1580 200 0 1 {name=l39 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 1620 170 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 200 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {k = 4 units of M2H, IC about 2 at 41.9 uA} 1660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MC1H model=sg13_lv_pmos spiceprefix=X m=1 w=9u l=0.5u ng=4}
C {lab_pin.sym} 2020 230 0 0 {name=l42 sig_type=std_logic lab=ISRC1}
C {lab_pin.sym} 1980 200 0 1 {name=l43 sig_type=std_logic lab=VCH1}
C {lab_pin.sym} 2020 170 0 0 {name=l44 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 2020 200 0 0 {name=l45 sig_type=std_logic lab=VDD}
T {18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter} 2060 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MS1H model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 20 430 0 0 {name=l46 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -20 400 0 1 {name=l47 sig_type=std_logic lab=EN_HI}
C {lab_pin.sym} 20 370 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MB1M model=sg13_lv_pmos spiceprefix=X m=1 w=28u l=4.4u ng=4}
C {lab_pin.sym} 420 430 0 0 {name=l50 sig_type=std_logic lab=PM1}
C {lab_pin.sym} 380 400 0 1 {name=l51 sig_type=std_logic lab=VGP_MID}
C {lab_pin.sym} 420 370 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {k = 4 units of M2M, 123 um2 for 0.8% sigma} 460 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MC1M model=sg13_lv_pmos spiceprefix=X m=1 w=3u l=0.5u ng=2}
C {lab_pin.sym} 820 430 0 0 {name=l54 sig_type=std_logic lab=ISRC1}
C {lab_pin.sym} 780 400 0 1 {name=l55 sig_type=std_logic lab=VCM1}
C {lab_pin.sym} 820 370 0 0 {name=l56 sig_type=std_logic lab=PM1}
C {lab_pin.sym} 820 400 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {6 squares, one drain finger for little pin leakage} 860 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MS1M model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1220 430 0 0 {name=l58 sig_type=std_logic lab=PM1}
C {lab_pin.sym} 1180 400 0 1 {name=l59 sig_type=std_logic lab=EN_MID}
C {lab_pin.sym} 1220 370 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MB1L model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=5u ng=4}
C {lab_pin.sym} 1620 430 0 0 {name=l62 sig_type=std_logic lab=PL1}
C {lab_pin.sym} 1580 400 0 1 {name=l63 sig_type=std_logic lab=VGP_LO}
C {lab_pin.sym} 1620 370 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 400 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {k = 4 units of M2L} 1660 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MC1L model=sg13_lv_pmos spiceprefix=X m=1 w=1u l=0.5u ng=1}
C {lab_pin.sym} 2020 430 0 0 {name=l66 sig_type=std_logic lab=ISRC1}
C {lab_pin.sym} 1980 400 0 1 {name=l67 sig_type=std_logic lab=VCL1}
C {lab_pin.sym} 2020 370 0 0 {name=l68 sig_type=std_logic lab=PL1}
C {lab_pin.sym} 2020 400 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {2 squares, the smallest drain} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MS1L model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 20 630 0 0 {name=l70 sig_type=std_logic lab=PL1}
C {lab_pin.sym} -20 600 0 1 {name=l71 sig_type=std_logic lab=EN_LO}
C {lab_pin.sym} 20 570 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=XW1 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 400 570 0 0 {name=l74 sig_type=std_logic lab=ISRC1}
C {lab_pin.sym} 400 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {estimated wire load to the pin} 460 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MB2H model=sg13_lv_pmos spiceprefix=X m=1 w=64u l=1u ng=4}
C {lab_pin.sym} 820 630 0 0 {name=l76 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 780 600 0 1 {name=l77 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 820 570 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {k = 4 units of M2H, IC about 2 at 41.9 uA} 860 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MC2H model=sg13_lv_pmos spiceprefix=X m=1 w=9u l=0.5u ng=4}
C {lab_pin.sym} 1220 630 0 0 {name=l80 sig_type=std_logic lab=ISRC2}
C {lab_pin.sym} 1180 600 0 1 {name=l81 sig_type=std_logic lab=VCH2}
C {lab_pin.sym} 1220 570 0 0 {name=l82 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1220 600 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter} 1260 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MS2H model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1620 630 0 0 {name=l84 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1580 600 0 1 {name=l85 sig_type=std_logic lab=EN_HI}
C {lab_pin.sym} 1620 570 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l87 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 1660 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MB2M model=sg13_lv_pmos spiceprefix=X m=1 w=28u l=4.4u ng=4}
C {lab_pin.sym} 2020 630 0 0 {name=l88 sig_type=std_logic lab=PM2}
C {lab_pin.sym} 1980 600 0 1 {name=l89 sig_type=std_logic lab=VGP_MID}
C {lab_pin.sym} 2020 570 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 600 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {k = 4 units of M2M, 123 um2 for 0.8% sigma} 2060 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MC2M model=sg13_lv_pmos spiceprefix=X m=1 w=3u l=0.5u ng=2}
C {lab_pin.sym} 20 830 0 0 {name=l92 sig_type=std_logic lab=ISRC2}
C {lab_pin.sym} -20 800 0 1 {name=l93 sig_type=std_logic lab=VCM2}
C {lab_pin.sym} 20 770 0 0 {name=l94 sig_type=std_logic lab=PM2}
C {lab_pin.sym} 20 800 0 0 {name=l95 sig_type=std_logic lab=VDD}
T {6 squares, one drain finger for little pin leakage} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MS2M model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 420 830 0 0 {name=l96 sig_type=std_logic lab=PM2}
C {lab_pin.sym} 380 800 0 1 {name=l97 sig_type=std_logic lab=EN_MID}
C {lab_pin.sym} 420 770 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l99 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 460 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MB2L model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=5u ng=4}
C {lab_pin.sym} 820 830 0 0 {name=l100 sig_type=std_logic lab=PL2}
C {lab_pin.sym} 780 800 0 1 {name=l101 sig_type=std_logic lab=VGP_LO}
C {lab_pin.sym} 820 770 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {k = 4 units of M2L} 860 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MC2L model=sg13_lv_pmos spiceprefix=X m=1 w=1u l=0.5u ng=1}
C {lab_pin.sym} 1220 830 0 0 {name=l104 sig_type=std_logic lab=ISRC2}
C {lab_pin.sym} 1180 800 0 1 {name=l105 sig_type=std_logic lab=VCL2}
C {lab_pin.sym} 1220 770 0 0 {name=l106 sig_type=std_logic lab=PL2}
C {lab_pin.sym} 1220 800 0 0 {name=l107 sig_type=std_logic lab=VDD}
T {2 squares, the smallest drain} 1260 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MS2L model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 1620 830 0 0 {name=l108 sig_type=std_logic lab=PL2}
C {lab_pin.sym} 1580 800 0 1 {name=l109 sig_type=std_logic lab=EN_LO}
C {lab_pin.sym} 1620 770 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l111 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 1660 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 800 0 0 {name=XW2 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 2000 770 0 0 {name=l112 sig_type=std_logic lab=ISRC2}
C {lab_pin.sym} 2000 830 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {estimated wire load to the pin} 2060 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MB3H model=sg13_lv_pmos spiceprefix=X m=1 w=64u l=1u ng=4}
C {lab_pin.sym} 20 1030 0 0 {name=l114 sig_type=std_logic lab=PH3}
C {lab_pin.sym} -20 1000 0 1 {name=l115 sig_type=std_logic lab=VGP_HI}
C {lab_pin.sym} 20 970 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l117 sig_type=std_logic lab=VDD}
T {k = 4 units of M2H, IC about 2 at 41.9 uA} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MC3H model=sg13_lv_pmos spiceprefix=X m=1 w=9u l=0.5u ng=4}
C {lab_pin.sym} 420 1030 0 0 {name=l118 sig_type=std_logic lab=ISRC3}
C {lab_pin.sym} 380 1000 0 1 {name=l119 sig_type=std_logic lab=VCH3}
C {lab_pin.sym} 420 970 0 0 {name=l120 sig_type=std_logic lab=PH3}
C {lab_pin.sym} 420 1000 0 0 {name=l121 sig_type=std_logic lab=VDD}
T {18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter} 460 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MS3H model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 1030 0 0 {name=l122 sig_type=std_logic lab=PH3}
C {lab_pin.sym} 780 1000 0 1 {name=l123 sig_type=std_logic lab=EN_HI}
C {lab_pin.sym} 820 970 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l125 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 860 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MB3M model=sg13_lv_pmos spiceprefix=X m=1 w=28u l=4.4u ng=4}
C {lab_pin.sym} 1220 1030 0 0 {name=l126 sig_type=std_logic lab=PM3}
C {lab_pin.sym} 1180 1000 0 1 {name=l127 sig_type=std_logic lab=VGP_MID}
C {lab_pin.sym} 1220 970 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=l129 sig_type=std_logic lab=VDD}
T {k = 4 units of M2M, 123 um2 for 0.8% sigma} 1260 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MC3M model=sg13_lv_pmos spiceprefix=X m=1 w=3u l=0.5u ng=2}
C {lab_pin.sym} 1620 1030 0 0 {name=l130 sig_type=std_logic lab=ISRC3}
C {lab_pin.sym} 1580 1000 0 1 {name=l131 sig_type=std_logic lab=VCM3}
C {lab_pin.sym} 1620 970 0 0 {name=l132 sig_type=std_logic lab=PM3}
C {lab_pin.sym} 1620 1000 0 0 {name=l133 sig_type=std_logic lab=VDD}
T {6 squares, one drain finger for little pin leakage} 1660 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MS3M model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 2020 1030 0 0 {name=l134 sig_type=std_logic lab=PM3}
C {lab_pin.sym} 1980 1000 0 1 {name=l135 sig_type=std_logic lab=EN_MID}
C {lab_pin.sym} 2020 970 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1000 0 0 {name=l137 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 2060 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MB3L model=sg13_lv_pmos spiceprefix=X m=1 w=8u l=5u ng=4}
C {lab_pin.sym} 20 1230 0 0 {name=l138 sig_type=std_logic lab=PL3}
C {lab_pin.sym} -20 1200 0 1 {name=l139 sig_type=std_logic lab=VGP_LO}
C {lab_pin.sym} 20 1170 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l141 sig_type=std_logic lab=VDD}
T {k = 4 units of M2L} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MC3L model=sg13_lv_pmos spiceprefix=X m=1 w=1u l=0.5u ng=1}
C {lab_pin.sym} 420 1230 0 0 {name=l142 sig_type=std_logic lab=ISRC3}
C {lab_pin.sym} 380 1200 0 1 {name=l143 sig_type=std_logic lab=VCL3}
C {lab_pin.sym} 420 1170 0 0 {name=l144 sig_type=std_logic lab=PL3}
C {lab_pin.sym} 420 1200 0 0 {name=l145 sig_type=std_logic lab=VDD}
T {2 squares, the smallest drain} 460 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MS3L model=sg13_lv_pmos spiceprefix=X m=1 w=0.3u l=0.13u ng=1}
C {lab_pin.sym} 820 1230 0 0 {name=l146 sig_type=std_logic lab=PL3}
C {lab_pin.sym} 780 1200 0 1 {name=l147 sig_type=std_logic lab=EN_LO}
C {lab_pin.sym} 820 1170 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l149 sig_type=std_logic lab=VDD}
T {pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift} 860 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=XW3 model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 1200 1170 0 0 {name=l150 sig_type=std_logic lab=ISRC3}
C {lab_pin.sym} 1200 1230 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {estimated wire load to the pin} 1260 1240 0 0 0.15 0.15 {}
