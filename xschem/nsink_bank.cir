* ==============================================================================
* nsink_bank.cir                Four regulated NMOS sinks with trim cells
* ==============================================================================
* Written by tools/bank_cir.py; do not edit.
.port VDD      inout
.port VSS      inout
.port EN_LO    in
.port EN_MID   in
.port EN_HI    in
.port VGN_LO   in
.port VGN_MID  in
.port VGN_HI   in
.port VCL0     in
.port VCL1     in
.port VCL2     in
.port VCL3     in
.port VCM0     in
.port VCM1     in
.port VCM2     in
.port VCM3     in
.port VCH0     in
.port VCH1     in
.port VCH2     in
.port VCH3     in
.port NL0      out
.port NL1      out
.port NL2      out
.port NL3      out
.port NM0      out
.port NM1      out
.port NM2      out
.port NM3      out
.port NH0      out
.port NH1      out
.port NH2      out
.port NH3      out
.port ISNK0    inout
.port ISNK1    inout
.port ISNK2    inout
.port ISNK3    inout
.port VGT_LO   inout
.port VGT_MID  inout
.port VGT_HI   inout
.port TRIM0_0  in
.port TRIM0_1  in
.port TRIM0_2  in
.port TRIM0_3  in
.port TRIM0_4  in
.port TRIM1_0  in
.port TRIM1_1  in
.port TRIM1_2  in
.port TRIM1_3  in
.port TRIM1_4  in
.port TRIM2_0  in
.port TRIM2_1  in
.port TRIM2_2  in
.port TRIM2_3  in
.port TRIM2_4  in
.port TRIM3_0  in
.port TRIM3_1  in
.port TRIM3_2  in
.port TRIM3_3  in
.port TRIM3_4  in

* sink 0
MB0H  NH0 VGN_HI VSS VSS nmos w=18u l=1u ng=3 ; 3 units of M2H, IC about 2 at 41.9 uA
MF0H  NH0 VGN_HI XNH0 VSS nmos w=6u l=1u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ0H  XNH0 VGN_HI VSS VSS nmos w=36u l=1u ng=6 ; the six units under it
MC0H  ISNK0 VCH0 NH0 VSS nmos w=20u l=5u ng=2 ; 4 squares at the length of highest threshold, sized for ss_cold headroom with the booster at its ceiling and for idle leakage
MS0H  NH0 EN_HI VDD VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MT0H4 NH0 VGT_HI TNH0_4 VSS nmos w=9.6u l=11u ng=16 ; 16 cells
MW0H4 TNH0_4 TRIM0_4 VSS VSS nmos w=4.8u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT0H3 NH0 VGT_HI TNH0_3 VSS nmos w=4.8u l=11u ng=8 ; 8 cells
MW0H3 TNH0_3 TRIM0_3 VSS VSS nmos w=2.4u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT0H2 NH0 VGT_HI TNH0_2 VSS nmos w=2.4u l=11u ng=4 ; 4 cells
MW0H2 TNH0_2 TRIM0_2 VSS VSS nmos w=1.2u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT0H1 NH0 VGT_HI TNH0_1 VSS nmos w=1.2u l=11u ng=2 ; 2 cells
MW0H1 TNH0_1 TRIM0_1 VSS VSS nmos w=0.6u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT0H0 NH0 VGT_HI TNH0_0 VSS nmos w=0.6u l=11u ng=1 ; 6.6 um2 keeps DNL under 0.5 LSB at 3 sigma, density of the segment
MW0H0 TNH0_0 TRIM0_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MB0M  NM0 VGN_MID VSS VSS nmos w=19.2u l=10u ng=3 ; 3 units of M2M
MF0M  NM0 VGN_MID XNM0 VSS nmos w=6.4u l=10u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ0M  XNM0 VGN_MID VSS VSS nmos w=38.4u l=10u ng=6 ; the six units under it
MC0M  ISNK0 VCM0 NM0 VSS nmos w=5u l=5u ng=1 ; one square and one drain finger for little pin leakage
MS0M  NM0 EN_MID VDD VDD pmos w=0.15u l=2u ng=1 ; off lift
MT0M4 NM0 VGT_MID TNM0_4 VSS nmos w=5.12u l=55u ng=16 ; 16 cells
MW0M4 TNM0_4 TRIM0_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT0M3 NM0 VGT_MID TNM0_3 VSS nmos w=2.56u l=55u ng=8 ; 8 cells
MW0M3 TNM0_3 TRIM0_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT0M2 NM0 VGT_MID TNM0_2 VSS nmos w=1.28u l=55u ng=4 ; 4 cells
MW0M2 TNM0_2 TRIM0_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT0M1 NM0 VGT_MID TNM0_1 VSS nmos w=0.64u l=55u ng=2 ; 2 cells
MW0M1 TNM0_1 TRIM0_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT0M0 NM0 VGT_MID TNM0_0 VSS nmos w=0.32u l=55u ng=1 ; 17.6 um2 for DNL at 3 sigma, density of the segment
MW0M0 TNM0_0 TRIM0_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MB0L  NL0 VGN_LO VSS VSS nmos w=1.8u l=10u ng=3 ; 3 units of M2L
MF0L  NL0 VGN_LO XNL0 VSS nmos w=0.6u l=10u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ0L  XNL0 VGN_LO VSS VSS nmos w=3.6u l=10u ng=6 ; the six units under it
MC0L  ISNK0 VCL0 NL0 VSS nmos w=2.5u l=5u ng=1 ; half a square, one drain finger
MS0L  NL0 EN_LO VDD VDD pmos w=0.15u l=2u ng=1 ; off lift
MT0L4 NL0 VGL_LO TNL0_4 VSS nmos w=2.4u l=120u ng=16 ; 16 cells
MW0L4 TNL0_4 TRIM0_4 UNL0_4 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV0L4 UNL0_4 TRIM0_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU0L4 UNL0_4 TRIM0_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT0L3 NL0 VGL_LO TNL0_3 VSS nmos w=1.2u l=120u ng=8 ; 8 cells
MW0L3 TNL0_3 TRIM0_3 UNL0_3 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV0L3 UNL0_3 TRIM0_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU0L3 UNL0_3 TRIM0_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT0L2 NL0 VGL_LO TNL0_2 VSS nmos w=0.6u l=120u ng=4 ; 4 cells
MW0L2 TNL0_2 TRIM0_2 UNL0_2 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV0L2 UNL0_2 TRIM0_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU0L2 UNL0_2 TRIM0_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT0L1 NL0 VGL_LO TNL0_1 VSS nmos w=0.3u l=120u ng=2 ; 2 cells
MW0L1 TNL0_1 TRIM0_1 UNL0_1 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV0L1 UNL0_1 TRIM0_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU0L1 UNL0_1 TRIM0_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT0L0 NL0 VGL_LO TNL0_0 VSS nmos w=0.15u l=120u ng=1 ; 18 um2 for DNL at 3 sigma, at 0.4 of the segment density, which the source switch allows
MW0L0 TNL0_0 TRIM0_0 UNL0_0 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV0L0 UNL0_0 TRIM0_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU0L0 UNL0_0 TRIM0_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off

* sink 1
MB1H  NH1 VGN_HI VSS VSS nmos w=18u l=1u ng=3 ; 3 units of M2H, IC about 2 at 41.9 uA
MF1H  NH1 VGN_HI XNH1 VSS nmos w=6u l=1u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ1H  XNH1 VGN_HI VSS VSS nmos w=36u l=1u ng=6 ; the six units under it
MC1H  ISNK1 VCH1 NH1 VSS nmos w=20u l=5u ng=2 ; 4 squares at the length of highest threshold, sized for ss_cold headroom with the booster at its ceiling and for idle leakage
MS1H  NH1 EN_HI VDD VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MT1H4 NH1 VGT_HI TNH1_4 VSS nmos w=9.6u l=11u ng=16 ; 16 cells
MW1H4 TNH1_4 TRIM1_4 VSS VSS nmos w=4.8u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT1H3 NH1 VGT_HI TNH1_3 VSS nmos w=4.8u l=11u ng=8 ; 8 cells
MW1H3 TNH1_3 TRIM1_3 VSS VSS nmos w=2.4u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT1H2 NH1 VGT_HI TNH1_2 VSS nmos w=2.4u l=11u ng=4 ; 4 cells
MW1H2 TNH1_2 TRIM1_2 VSS VSS nmos w=1.2u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT1H1 NH1 VGT_HI TNH1_1 VSS nmos w=1.2u l=11u ng=2 ; 2 cells
MW1H1 TNH1_1 TRIM1_1 VSS VSS nmos w=0.6u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT1H0 NH1 VGT_HI TNH1_0 VSS nmos w=0.6u l=11u ng=1 ; 6.6 um2 keeps DNL under 0.5 LSB at 3 sigma, density of the segment
MW1H0 TNH1_0 TRIM1_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MB1M  NM1 VGN_MID VSS VSS nmos w=19.2u l=10u ng=3 ; 3 units of M2M
MF1M  NM1 VGN_MID XNM1 VSS nmos w=6.4u l=10u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ1M  XNM1 VGN_MID VSS VSS nmos w=38.4u l=10u ng=6 ; the six units under it
MC1M  ISNK1 VCM1 NM1 VSS nmos w=5u l=5u ng=1 ; one square and one drain finger for little pin leakage
MS1M  NM1 EN_MID VDD VDD pmos w=0.15u l=2u ng=1 ; off lift
MT1M4 NM1 VGT_MID TNM1_4 VSS nmos w=5.12u l=55u ng=16 ; 16 cells
MW1M4 TNM1_4 TRIM1_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT1M3 NM1 VGT_MID TNM1_3 VSS nmos w=2.56u l=55u ng=8 ; 8 cells
MW1M3 TNM1_3 TRIM1_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT1M2 NM1 VGT_MID TNM1_2 VSS nmos w=1.28u l=55u ng=4 ; 4 cells
MW1M2 TNM1_2 TRIM1_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT1M1 NM1 VGT_MID TNM1_1 VSS nmos w=0.64u l=55u ng=2 ; 2 cells
MW1M1 TNM1_1 TRIM1_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT1M0 NM1 VGT_MID TNM1_0 VSS nmos w=0.32u l=55u ng=1 ; 17.6 um2 for DNL at 3 sigma, density of the segment
MW1M0 TNM1_0 TRIM1_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MB1L  NL1 VGN_LO VSS VSS nmos w=1.8u l=10u ng=3 ; 3 units of M2L
MF1L  NL1 VGN_LO XNL1 VSS nmos w=0.6u l=10u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ1L  XNL1 VGN_LO VSS VSS nmos w=3.6u l=10u ng=6 ; the six units under it
MC1L  ISNK1 VCL1 NL1 VSS nmos w=2.5u l=5u ng=1 ; half a square, one drain finger
MS1L  NL1 EN_LO VDD VDD pmos w=0.15u l=2u ng=1 ; off lift
MT1L4 NL1 VGL_LO TNL1_4 VSS nmos w=2.4u l=120u ng=16 ; 16 cells
MW1L4 TNL1_4 TRIM1_4 UNL1_4 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV1L4 UNL1_4 TRIM1_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU1L4 UNL1_4 TRIM1_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT1L3 NL1 VGL_LO TNL1_3 VSS nmos w=1.2u l=120u ng=8 ; 8 cells
MW1L3 TNL1_3 TRIM1_3 UNL1_3 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV1L3 UNL1_3 TRIM1_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU1L3 UNL1_3 TRIM1_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT1L2 NL1 VGL_LO TNL1_2 VSS nmos w=0.6u l=120u ng=4 ; 4 cells
MW1L2 TNL1_2 TRIM1_2 UNL1_2 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV1L2 UNL1_2 TRIM1_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU1L2 UNL1_2 TRIM1_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT1L1 NL1 VGL_LO TNL1_1 VSS nmos w=0.3u l=120u ng=2 ; 2 cells
MW1L1 TNL1_1 TRIM1_1 UNL1_1 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV1L1 UNL1_1 TRIM1_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU1L1 UNL1_1 TRIM1_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT1L0 NL1 VGL_LO TNL1_0 VSS nmos w=0.15u l=120u ng=1 ; 18 um2 for DNL at 3 sigma, at 0.4 of the segment density, which the source switch allows
MW1L0 TNL1_0 TRIM1_0 UNL1_0 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV1L0 UNL1_0 TRIM1_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU1L0 UNL1_0 TRIM1_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off

* sink 2
MB2H  NH2 VGN_HI VSS VSS nmos w=18u l=1u ng=3 ; 3 units of M2H, IC about 2 at 41.9 uA
MF2H  NH2 VGN_HI XNH2 VSS nmos w=6u l=1u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ2H  XNH2 VGN_HI VSS VSS nmos w=36u l=1u ng=6 ; the six units under it
MC2H  ISNK2 VCH2 NH2 VSS nmos w=20u l=5u ng=2 ; 4 squares at the length of highest threshold, sized for ss_cold headroom with the booster at its ceiling and for idle leakage
MS2H  NH2 EN_HI VDD VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MT2H4 NH2 VGT_HI TNH2_4 VSS nmos w=9.6u l=11u ng=16 ; 16 cells
MW2H4 TNH2_4 TRIM2_4 VSS VSS nmos w=4.8u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT2H3 NH2 VGT_HI TNH2_3 VSS nmos w=4.8u l=11u ng=8 ; 8 cells
MW2H3 TNH2_3 TRIM2_3 VSS VSS nmos w=2.4u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT2H2 NH2 VGT_HI TNH2_2 VSS nmos w=2.4u l=11u ng=4 ; 4 cells
MW2H2 TNH2_2 TRIM2_2 VSS VSS nmos w=1.2u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT2H1 NH2 VGT_HI TNH2_1 VSS nmos w=1.2u l=11u ng=2 ; 2 cells
MW2H1 TNH2_1 TRIM2_1 VSS VSS nmos w=0.6u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT2H0 NH2 VGT_HI TNH2_0 VSS nmos w=0.6u l=11u ng=1 ; 6.6 um2 keeps DNL under 0.5 LSB at 3 sigma, density of the segment
MW2H0 TNH2_0 TRIM2_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MB2M  NM2 VGN_MID VSS VSS nmos w=19.2u l=10u ng=3 ; 3 units of M2M
MF2M  NM2 VGN_MID XNM2 VSS nmos w=6.4u l=10u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ2M  XNM2 VGN_MID VSS VSS nmos w=38.4u l=10u ng=6 ; the six units under it
MC2M  ISNK2 VCM2 NM2 VSS nmos w=5u l=5u ng=1 ; one square and one drain finger for little pin leakage
MS2M  NM2 EN_MID VDD VDD pmos w=0.15u l=2u ng=1 ; off lift
MT2M4 NM2 VGT_MID TNM2_4 VSS nmos w=5.12u l=55u ng=16 ; 16 cells
MW2M4 TNM2_4 TRIM2_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT2M3 NM2 VGT_MID TNM2_3 VSS nmos w=2.56u l=55u ng=8 ; 8 cells
MW2M3 TNM2_3 TRIM2_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT2M2 NM2 VGT_MID TNM2_2 VSS nmos w=1.28u l=55u ng=4 ; 4 cells
MW2M2 TNM2_2 TRIM2_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT2M1 NM2 VGT_MID TNM2_1 VSS nmos w=0.64u l=55u ng=2 ; 2 cells
MW2M1 TNM2_1 TRIM2_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT2M0 NM2 VGT_MID TNM2_0 VSS nmos w=0.32u l=55u ng=1 ; 17.6 um2 for DNL at 3 sigma, density of the segment
MW2M0 TNM2_0 TRIM2_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MB2L  NL2 VGN_LO VSS VSS nmos w=1.8u l=10u ng=3 ; 3 units of M2L
MF2L  NL2 VGN_LO XNL2 VSS nmos w=0.6u l=10u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ2L  XNL2 VGN_LO VSS VSS nmos w=3.6u l=10u ng=6 ; the six units under it
MC2L  ISNK2 VCL2 NL2 VSS nmos w=2.5u l=5u ng=1 ; half a square, one drain finger
MS2L  NL2 EN_LO VDD VDD pmos w=0.15u l=2u ng=1 ; off lift
MT2L4 NL2 VGL_LO TNL2_4 VSS nmos w=2.4u l=120u ng=16 ; 16 cells
MW2L4 TNL2_4 TRIM2_4 UNL2_4 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV2L4 UNL2_4 TRIM2_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU2L4 UNL2_4 TRIM2_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT2L3 NL2 VGL_LO TNL2_3 VSS nmos w=1.2u l=120u ng=8 ; 8 cells
MW2L3 TNL2_3 TRIM2_3 UNL2_3 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV2L3 UNL2_3 TRIM2_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU2L3 UNL2_3 TRIM2_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT2L2 NL2 VGL_LO TNL2_2 VSS nmos w=0.6u l=120u ng=4 ; 4 cells
MW2L2 TNL2_2 TRIM2_2 UNL2_2 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV2L2 UNL2_2 TRIM2_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU2L2 UNL2_2 TRIM2_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT2L1 NL2 VGL_LO TNL2_1 VSS nmos w=0.3u l=120u ng=2 ; 2 cells
MW2L1 TNL2_1 TRIM2_1 UNL2_1 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV2L1 UNL2_1 TRIM2_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU2L1 UNL2_1 TRIM2_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT2L0 NL2 VGL_LO TNL2_0 VSS nmos w=0.15u l=120u ng=1 ; 18 um2 for DNL at 3 sigma, at 0.4 of the segment density, which the source switch allows
MW2L0 TNL2_0 TRIM2_0 UNL2_0 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV2L0 UNL2_0 TRIM2_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU2L0 UNL2_0 TRIM2_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off

* sink 3
MB3H  NH3 VGN_HI VSS VSS nmos w=18u l=1u ng=3 ; 3 units of M2H, IC about 2 at 41.9 uA
MF3H  NH3 VGN_HI XNH3 VSS nmos w=6u l=1u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ3H  XNH3 VGN_HI VSS VSS nmos w=36u l=1u ng=6 ; the six units under it
MC3H  ISNK3 VCH3 NH3 VSS nmos w=20u l=5u ng=2 ; 4 squares at the length of highest threshold, sized for ss_cold headroom with the booster at its ceiling and for idle leakage
MS3H  NH3 EN_HI VDD VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MT3H4 NH3 VGT_HI TNH3_4 VSS nmos w=9.6u l=11u ng=16 ; 16 cells
MW3H4 TNH3_4 TRIM3_4 VSS VSS nmos w=4.8u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT3H3 NH3 VGT_HI TNH3_3 VSS nmos w=4.8u l=11u ng=8 ; 8 cells
MW3H3 TNH3_3 TRIM3_3 VSS VSS nmos w=2.4u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT3H2 NH3 VGT_HI TNH3_2 VSS nmos w=2.4u l=11u ng=4 ; 4 cells
MW3H2 TNH3_2 TRIM3_2 VSS VSS nmos w=1.2u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT3H1 NH3 VGT_HI TNH3_1 VSS nmos w=1.2u l=11u ng=2 ; 2 cells
MW3H1 TNH3_1 TRIM3_1 VSS VSS nmos w=0.6u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MT3H0 NH3 VGT_HI TNH3_0 VSS nmos w=0.6u l=11u ng=1 ; 6.6 um2 keeps DNL under 0.5 LSB at 3 sigma, density of the segment
MW3H0 TNH3_0 TRIM3_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch scaled with the bit, a few mV at most across it
MB3M  NM3 VGN_MID VSS VSS nmos w=19.2u l=10u ng=3 ; 3 units of M2M
MF3M  NM3 VGN_MID XNM3 VSS nmos w=6.4u l=10u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ3M  XNM3 VGN_MID VSS VSS nmos w=38.4u l=10u ng=6 ; the six units under it
MC3M  ISNK3 VCM3 NM3 VSS nmos w=5u l=5u ng=1 ; one square and one drain finger for little pin leakage
MS3M  NM3 EN_MID VDD VDD pmos w=0.15u l=2u ng=1 ; off lift
MT3M4 NM3 VGT_MID TNM3_4 VSS nmos w=5.12u l=55u ng=16 ; 16 cells
MW3M4 TNM3_4 TRIM3_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT3M3 NM3 VGT_MID TNM3_3 VSS nmos w=2.56u l=55u ng=8 ; 8 cells
MW3M3 TNM3_3 TRIM3_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT3M2 NM3 VGT_MID TNM3_2 VSS nmos w=1.28u l=55u ng=4 ; 4 cells
MW3M2 TNM3_2 TRIM3_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT3M1 NM3 VGT_MID TNM3_1 VSS nmos w=0.64u l=55u ng=2 ; 2 cells
MW3M1 TNM3_1 TRIM3_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MT3M0 NM3 VGT_MID TNM3_0 VSS nmos w=0.32u l=55u ng=1 ; 17.6 um2 for DNL at 3 sigma, density of the segment
MW3M0 TNM3_0 TRIM3_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; source switch, under 0.3 mV at 16 cells
MB3L  NL3 VGN_LO VSS VSS nmos w=1.8u l=10u ng=3 ; 3 units of M2L
MF3L  NL3 VGN_LO XNL3 VSS nmos w=0.6u l=10u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ3L  XNL3 VGN_LO VSS VSS nmos w=3.6u l=10u ng=6 ; the six units under it
MC3L  ISNK3 VCL3 NL3 VSS nmos w=2.5u l=5u ng=1 ; half a square, one drain finger
MS3L  NL3 EN_LO VDD VDD pmos w=0.15u l=2u ng=1 ; off lift
MT3L4 NL3 VGL_LO TNL3_4 VSS nmos w=2.4u l=120u ng=16 ; 16 cells
MW3L4 TNL3_4 TRIM3_4 UNL3_4 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV3L4 UNL3_4 TRIM3_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU3L4 UNL3_4 TRIM3_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT3L3 NL3 VGL_LO TNL3_3 VSS nmos w=1.2u l=120u ng=8 ; 8 cells
MW3L3 TNL3_3 TRIM3_3 UNL3_3 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV3L3 UNL3_3 TRIM3_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU3L3 UNL3_3 TRIM3_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT3L2 NL3 VGL_LO TNL3_2 VSS nmos w=0.6u l=120u ng=4 ; 4 cells
MW3L2 TNL3_2 TRIM3_2 UNL3_2 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV3L2 UNL3_2 TRIM3_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU3L2 UNL3_2 TRIM3_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT3L1 NL3 VGL_LO TNL3_1 VSS nmos w=0.3u l=120u ng=2 ; 2 cells
MW3L1 TNL3_1 TRIM3_1 UNL3_1 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV3L1 UNL3_1 TRIM3_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU3L1 UNL3_1 TRIM3_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off
MT3L0 NL3 VGL_LO TNL3_0 VSS nmos w=0.15u l=120u ng=1 ; 18 um2 for DNL at 3 sigma, at 0.4 of the segment density, which the source switch allows
MW3L0 TNL3_0 TRIM3_0 UNL3_0 VSS nmos w=0.3u l=0.13u ng=1 ; upper switch, its source lifted to VDD when off, so it leaks about 0.13 nA at ff_hot instead of 0.7 nA
MV3L0 UNL3_0 TRIM3_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; lower switch
MU3L0 UNL3_0 TRIM3_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; lifts the middle of the switch when off

* trim replicas, one scaler unit each
MRH   VGT_HI VGT_HI VSS VSS nmos w=16.2u l=11u ng=27 ; 27 cells set the trim line for one scaler unit
MRM   VGT_MID VGT_MID VSS VSS nmos w=8.64u l=55u ng=27 ; 27 cells set the trim line for one scaler unit
MRL   VGT_LO VGL_LO VSS VSS nmos w=4.05u l=120u ng=27 ; 27 cells take one scaler unit on their drain
MYL   VDD VGT_LO VGL_LO VSS nmos w=0.3u l=1u ng=1 ; follower, drain of the replica about 0.1 V above the line at ff_hot
MXL   VGL_LO VGN_LO VSS VSS nmos w=2.4u l=10u ng=4 ; follower bias, 4 units of M2L
CRL   VGT_LO VSS cmim w=36u l=36u ; 2 pF on the replica drain, the loop's dominant pole
