* ==============================================================================
* psrc_bank.cir                 Four regulated PMOS sources with trim cells
* ==============================================================================
* Written by tools/bank_cir.py; do not edit.
.port VDD      inout
.port VSS      inout
.port EN_LO    in
.port EN_MID   in
.port EN_HI    in
.port VGP_LO   in
.port VGP_MID  in
.port VGP_HI   in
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
.port PL0      out
.port PL1      out
.port PL2      out
.port PL3      out
.port PM0      out
.port PM1      out
.port PM2      out
.port PM3      out
.port PH0      out
.port PH1      out
.port PH2      out
.port PH3      out
.port ISRC0    inout
.port ISRC1    inout
.port ISRC2    inout
.port ISRC3    inout
.port VGTP_LO  inout
.port VGTP_MID inout
.port VGTP_HI  inout
.port TRIMB0_0 in
.port TRIMB0_1 in
.port TRIMB0_2 in
.port TRIMB0_3 in
.port TRIMB0_4 in
.port TRIMB1_0 in
.port TRIMB1_1 in
.port TRIMB1_2 in
.port TRIMB1_3 in
.port TRIMB1_4 in
.port TRIMB2_0 in
.port TRIMB2_1 in
.port TRIMB2_2 in
.port TRIMB2_3 in
.port TRIMB2_4 in
.port TRIMB3_0 in
.port TRIMB3_1 in
.port TRIMB3_2 in
.port TRIMB3_3 in
.port TRIMB3_4 in

* source 0
MB0H  PH0 VGP_HI VDD VDD pmos w=48u l=1u ng=3 ; 3 units of M2H, IC about 2 at 41.9 uA
MF0H  PH0 VGP_HI XPH0 VDD pmos w=16u l=1u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ0H  XPH0 VGP_HI VDD VDD pmos w=96u l=1u ng=6 ; the six units over it
MC0H  ISRC0 VCH0 PH0 VDD pmos w=9u l=0.5u ng=4 ; 18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter
MS0H  PH0 EN_HI VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT0H4 PH0 VGTP_HI TPH0_4 VDD pmos w=25.6u l=11u ng=16 ; 16 cells
MW0H4 TPH0_4 TRIMB0_4 VDD VDD pmos w=4.8u l=0.13u ng=1 ; source switch scaled with the bit
MT0H3 PH0 VGTP_HI TPH0_3 VDD pmos w=12.8u l=11u ng=8 ; 8 cells
MW0H3 TPH0_3 TRIMB0_3 VDD VDD pmos w=2.4u l=0.13u ng=1 ; source switch scaled with the bit
MT0H2 PH0 VGTP_HI TPH0_2 VDD pmos w=6.4u l=11u ng=4 ; 4 cells
MW0H2 TPH0_2 TRIMB0_2 VDD VDD pmos w=1.2u l=0.13u ng=1 ; source switch scaled with the bit
MT0H1 PH0 VGTP_HI TPH0_1 VDD pmos w=3.2u l=11u ng=2 ; 2 cells
MW0H1 TPH0_1 TRIMB0_1 VDD VDD pmos w=0.6u l=0.13u ng=1 ; source switch scaled with the bit
MT0H0 PH0 VGTP_HI TPH0_0 VDD pmos w=1.6u l=11u ng=1 ; 17.6 um2, density of the segment
MW0H0 TPH0_0 TRIMB0_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; source switch scaled with the bit
MB0M  PM0 VGP_MID VDD VDD pmos w=21u l=4.4u ng=3 ; 3 units of M2M
MF0M  PM0 VGP_MID XPM0 VDD pmos w=7u l=4.4u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ0M  XPM0 VGP_MID VDD VDD pmos w=42u l=4.4u ng=6 ; the six units over it
MC0M  ISRC0 VCM0 PM0 VDD pmos w=3u l=0.5u ng=2 ; 6 squares, one drain finger for little pin leakage
MS0M  PM0 EN_MID VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT0M4 PM0 VGTP_MID TPM0_4 VDD pmos w=5.6u l=24.5u ng=16 ; 16 cells
MW0M4 TPM0_4 TRIMB0_4 UPM0_4 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV0M4 UPM0_4 TRIMB0_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU0M4 UPM0_4 TRIMB0_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT0M3 PM0 VGTP_MID TPM0_3 VDD pmos w=2.8u l=24.5u ng=8 ; 8 cells
MW0M3 TPM0_3 TRIMB0_3 UPM0_3 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV0M3 UPM0_3 TRIMB0_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU0M3 UPM0_3 TRIMB0_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT0M2 PM0 VGTP_MID TPM0_2 VDD pmos w=1.4u l=24.5u ng=4 ; 4 cells
MW0M2 TPM0_2 TRIMB0_2 UPM0_2 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV0M2 UPM0_2 TRIMB0_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU0M2 UPM0_2 TRIMB0_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT0M1 PM0 VGTP_MID TPM0_1 VDD pmos w=0.7u l=24.5u ng=2 ; 2 cells
MW0M1 TPM0_1 TRIMB0_1 UPM0_1 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV0M1 UPM0_1 TRIMB0_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU0M1 UPM0_1 TRIMB0_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT0M0 PM0 VGTP_MID TPM0_0 VDD pmos w=0.35u l=24.5u ng=1 ; 8.6 um2 for DNL at 3 sigma, density of the segment
MW0M0 TPM0_0 TRIMB0_0 UPM0_0 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV0M0 UPM0_0 TRIMB0_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU0M0 UPM0_0 TRIMB0_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MB0L  PL0 VGP_LO VDD VDD pmos w=6u l=5u ng=3 ; 3 units of M2L
MF0L  PL0 VGP_LO XPL0 VDD pmos w=2u l=5u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ0L  XPL0 VGP_LO VDD VDD pmos w=12u l=5u ng=6 ; the six units over it
MC0L  ISRC0 VCL0 PL0 VDD pmos w=1u l=0.5u ng=1 ; 2 squares, the smallest drain
MS0L  PL0 EN_LO VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT0L4 PL0 VGLP_LO TPL0_4 VDD pmos w=3.2u l=55u ng=16 ; 16 cells
MW0L4 TPL0_4 TRIMB0_4 UPL0_4 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV0L4 UPL0_4 TRIMB0_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU0L4 UPL0_4 TRIMB0_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT0L3 PL0 VGLP_LO TPL0_3 VDD pmos w=1.6u l=55u ng=8 ; 8 cells
MW0L3 TPL0_3 TRIMB0_3 UPL0_3 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV0L3 UPL0_3 TRIMB0_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU0L3 UPL0_3 TRIMB0_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT0L2 PL0 VGLP_LO TPL0_2 VDD pmos w=0.8u l=55u ng=4 ; 4 cells
MW0L2 TPL0_2 TRIMB0_2 UPL0_2 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV0L2 UPL0_2 TRIMB0_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU0L2 UPL0_2 TRIMB0_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT0L1 PL0 VGLP_LO TPL0_1 VDD pmos w=0.4u l=55u ng=2 ; 2 cells
MW0L1 TPL0_1 TRIMB0_1 UPL0_1 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV0L1 UPL0_1 TRIMB0_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU0L1 UPL0_1 TRIMB0_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT0L0 PL0 VGLP_LO TPL0_0 VDD pmos w=0.2u l=55u ng=1 ; 11 um2 for DNL at 3 sigma, density of the segment
MW0L0 TPL0_0 TRIMB0_0 UPL0_0 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV0L0 UPL0_0 TRIMB0_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU0L0 UPL0_0 TRIMB0_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
XW0   ISRC0 VSS cpara c=30f ; estimated wire load to the pin

* source 1
MB1H  PH1 VGP_HI VDD VDD pmos w=48u l=1u ng=3 ; 3 units of M2H, IC about 2 at 41.9 uA
MF1H  PH1 VGP_HI XPH1 VDD pmos w=16u l=1u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ1H  XPH1 VGP_HI VDD VDD pmos w=96u l=1u ng=6 ; the six units over it
MC1H  ISRC1 VCH1 PH1 VDD pmos w=9u l=0.5u ng=4 ; 18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter
MS1H  PH1 EN_HI VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT1H4 PH1 VGTP_HI TPH1_4 VDD pmos w=25.6u l=11u ng=16 ; 16 cells
MW1H4 TPH1_4 TRIMB1_4 VDD VDD pmos w=4.8u l=0.13u ng=1 ; source switch scaled with the bit
MT1H3 PH1 VGTP_HI TPH1_3 VDD pmos w=12.8u l=11u ng=8 ; 8 cells
MW1H3 TPH1_3 TRIMB1_3 VDD VDD pmos w=2.4u l=0.13u ng=1 ; source switch scaled with the bit
MT1H2 PH1 VGTP_HI TPH1_2 VDD pmos w=6.4u l=11u ng=4 ; 4 cells
MW1H2 TPH1_2 TRIMB1_2 VDD VDD pmos w=1.2u l=0.13u ng=1 ; source switch scaled with the bit
MT1H1 PH1 VGTP_HI TPH1_1 VDD pmos w=3.2u l=11u ng=2 ; 2 cells
MW1H1 TPH1_1 TRIMB1_1 VDD VDD pmos w=0.6u l=0.13u ng=1 ; source switch scaled with the bit
MT1H0 PH1 VGTP_HI TPH1_0 VDD pmos w=1.6u l=11u ng=1 ; 17.6 um2, density of the segment
MW1H0 TPH1_0 TRIMB1_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; source switch scaled with the bit
MB1M  PM1 VGP_MID VDD VDD pmos w=21u l=4.4u ng=3 ; 3 units of M2M
MF1M  PM1 VGP_MID XPM1 VDD pmos w=7u l=4.4u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ1M  XPM1 VGP_MID VDD VDD pmos w=42u l=4.4u ng=6 ; the six units over it
MC1M  ISRC1 VCM1 PM1 VDD pmos w=3u l=0.5u ng=2 ; 6 squares, one drain finger for little pin leakage
MS1M  PM1 EN_MID VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT1M4 PM1 VGTP_MID TPM1_4 VDD pmos w=5.6u l=24.5u ng=16 ; 16 cells
MW1M4 TPM1_4 TRIMB1_4 UPM1_4 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV1M4 UPM1_4 TRIMB1_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU1M4 UPM1_4 TRIMB1_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT1M3 PM1 VGTP_MID TPM1_3 VDD pmos w=2.8u l=24.5u ng=8 ; 8 cells
MW1M3 TPM1_3 TRIMB1_3 UPM1_3 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV1M3 UPM1_3 TRIMB1_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU1M3 UPM1_3 TRIMB1_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT1M2 PM1 VGTP_MID TPM1_2 VDD pmos w=1.4u l=24.5u ng=4 ; 4 cells
MW1M2 TPM1_2 TRIMB1_2 UPM1_2 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV1M2 UPM1_2 TRIMB1_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU1M2 UPM1_2 TRIMB1_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT1M1 PM1 VGTP_MID TPM1_1 VDD pmos w=0.7u l=24.5u ng=2 ; 2 cells
MW1M1 TPM1_1 TRIMB1_1 UPM1_1 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV1M1 UPM1_1 TRIMB1_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU1M1 UPM1_1 TRIMB1_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT1M0 PM1 VGTP_MID TPM1_0 VDD pmos w=0.35u l=24.5u ng=1 ; 8.6 um2 for DNL at 3 sigma, density of the segment
MW1M0 TPM1_0 TRIMB1_0 UPM1_0 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV1M0 UPM1_0 TRIMB1_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU1M0 UPM1_0 TRIMB1_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MB1L  PL1 VGP_LO VDD VDD pmos w=6u l=5u ng=3 ; 3 units of M2L
MF1L  PL1 VGP_LO XPL1 VDD pmos w=2u l=5u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ1L  XPL1 VGP_LO VDD VDD pmos w=12u l=5u ng=6 ; the six units over it
MC1L  ISRC1 VCL1 PL1 VDD pmos w=1u l=0.5u ng=1 ; 2 squares, the smallest drain
MS1L  PL1 EN_LO VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT1L4 PL1 VGLP_LO TPL1_4 VDD pmos w=3.2u l=55u ng=16 ; 16 cells
MW1L4 TPL1_4 TRIMB1_4 UPL1_4 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV1L4 UPL1_4 TRIMB1_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU1L4 UPL1_4 TRIMB1_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT1L3 PL1 VGLP_LO TPL1_3 VDD pmos w=1.6u l=55u ng=8 ; 8 cells
MW1L3 TPL1_3 TRIMB1_3 UPL1_3 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV1L3 UPL1_3 TRIMB1_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU1L3 UPL1_3 TRIMB1_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT1L2 PL1 VGLP_LO TPL1_2 VDD pmos w=0.8u l=55u ng=4 ; 4 cells
MW1L2 TPL1_2 TRIMB1_2 UPL1_2 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV1L2 UPL1_2 TRIMB1_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU1L2 UPL1_2 TRIMB1_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT1L1 PL1 VGLP_LO TPL1_1 VDD pmos w=0.4u l=55u ng=2 ; 2 cells
MW1L1 TPL1_1 TRIMB1_1 UPL1_1 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV1L1 UPL1_1 TRIMB1_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU1L1 UPL1_1 TRIMB1_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT1L0 PL1 VGLP_LO TPL1_0 VDD pmos w=0.2u l=55u ng=1 ; 11 um2 for DNL at 3 sigma, density of the segment
MW1L0 TPL1_0 TRIMB1_0 UPL1_0 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV1L0 UPL1_0 TRIMB1_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU1L0 UPL1_0 TRIMB1_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
XW1   ISRC1 VSS cpara c=30f ; estimated wire load to the pin

* source 2
MB2H  PH2 VGP_HI VDD VDD pmos w=48u l=1u ng=3 ; 3 units of M2H, IC about 2 at 41.9 uA
MF2H  PH2 VGP_HI XPH2 VDD pmos w=16u l=1u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ2H  XPH2 VGP_HI VDD VDD pmos w=96u l=1u ng=6 ; the six units over it
MC2H  ISRC2 VCH2 PH2 VDD pmos w=9u l=0.5u ng=4 ; 18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter
MS2H  PH2 EN_HI VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT2H4 PH2 VGTP_HI TPH2_4 VDD pmos w=25.6u l=11u ng=16 ; 16 cells
MW2H4 TPH2_4 TRIMB2_4 VDD VDD pmos w=4.8u l=0.13u ng=1 ; source switch scaled with the bit
MT2H3 PH2 VGTP_HI TPH2_3 VDD pmos w=12.8u l=11u ng=8 ; 8 cells
MW2H3 TPH2_3 TRIMB2_3 VDD VDD pmos w=2.4u l=0.13u ng=1 ; source switch scaled with the bit
MT2H2 PH2 VGTP_HI TPH2_2 VDD pmos w=6.4u l=11u ng=4 ; 4 cells
MW2H2 TPH2_2 TRIMB2_2 VDD VDD pmos w=1.2u l=0.13u ng=1 ; source switch scaled with the bit
MT2H1 PH2 VGTP_HI TPH2_1 VDD pmos w=3.2u l=11u ng=2 ; 2 cells
MW2H1 TPH2_1 TRIMB2_1 VDD VDD pmos w=0.6u l=0.13u ng=1 ; source switch scaled with the bit
MT2H0 PH2 VGTP_HI TPH2_0 VDD pmos w=1.6u l=11u ng=1 ; 17.6 um2, density of the segment
MW2H0 TPH2_0 TRIMB2_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; source switch scaled with the bit
MB2M  PM2 VGP_MID VDD VDD pmos w=21u l=4.4u ng=3 ; 3 units of M2M
MF2M  PM2 VGP_MID XPM2 VDD pmos w=7u l=4.4u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ2M  XPM2 VGP_MID VDD VDD pmos w=42u l=4.4u ng=6 ; the six units over it
MC2M  ISRC2 VCM2 PM2 VDD pmos w=3u l=0.5u ng=2 ; 6 squares, one drain finger for little pin leakage
MS2M  PM2 EN_MID VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT2M4 PM2 VGTP_MID TPM2_4 VDD pmos w=5.6u l=24.5u ng=16 ; 16 cells
MW2M4 TPM2_4 TRIMB2_4 UPM2_4 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV2M4 UPM2_4 TRIMB2_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU2M4 UPM2_4 TRIMB2_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT2M3 PM2 VGTP_MID TPM2_3 VDD pmos w=2.8u l=24.5u ng=8 ; 8 cells
MW2M3 TPM2_3 TRIMB2_3 UPM2_3 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV2M3 UPM2_3 TRIMB2_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU2M3 UPM2_3 TRIMB2_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT2M2 PM2 VGTP_MID TPM2_2 VDD pmos w=1.4u l=24.5u ng=4 ; 4 cells
MW2M2 TPM2_2 TRIMB2_2 UPM2_2 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV2M2 UPM2_2 TRIMB2_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU2M2 UPM2_2 TRIMB2_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT2M1 PM2 VGTP_MID TPM2_1 VDD pmos w=0.7u l=24.5u ng=2 ; 2 cells
MW2M1 TPM2_1 TRIMB2_1 UPM2_1 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV2M1 UPM2_1 TRIMB2_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU2M1 UPM2_1 TRIMB2_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT2M0 PM2 VGTP_MID TPM2_0 VDD pmos w=0.35u l=24.5u ng=1 ; 8.6 um2 for DNL at 3 sigma, density of the segment
MW2M0 TPM2_0 TRIMB2_0 UPM2_0 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV2M0 UPM2_0 TRIMB2_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU2M0 UPM2_0 TRIMB2_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MB2L  PL2 VGP_LO VDD VDD pmos w=6u l=5u ng=3 ; 3 units of M2L
MF2L  PL2 VGP_LO XPL2 VDD pmos w=2u l=5u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ2L  XPL2 VGP_LO VDD VDD pmos w=12u l=5u ng=6 ; the six units over it
MC2L  ISRC2 VCL2 PL2 VDD pmos w=1u l=0.5u ng=1 ; 2 squares, the smallest drain
MS2L  PL2 EN_LO VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT2L4 PL2 VGLP_LO TPL2_4 VDD pmos w=3.2u l=55u ng=16 ; 16 cells
MW2L4 TPL2_4 TRIMB2_4 UPL2_4 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV2L4 UPL2_4 TRIMB2_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU2L4 UPL2_4 TRIMB2_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT2L3 PL2 VGLP_LO TPL2_3 VDD pmos w=1.6u l=55u ng=8 ; 8 cells
MW2L3 TPL2_3 TRIMB2_3 UPL2_3 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV2L3 UPL2_3 TRIMB2_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU2L3 UPL2_3 TRIMB2_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT2L2 PL2 VGLP_LO TPL2_2 VDD pmos w=0.8u l=55u ng=4 ; 4 cells
MW2L2 TPL2_2 TRIMB2_2 UPL2_2 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV2L2 UPL2_2 TRIMB2_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU2L2 UPL2_2 TRIMB2_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT2L1 PL2 VGLP_LO TPL2_1 VDD pmos w=0.4u l=55u ng=2 ; 2 cells
MW2L1 TPL2_1 TRIMB2_1 UPL2_1 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV2L1 UPL2_1 TRIMB2_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU2L1 UPL2_1 TRIMB2_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT2L0 PL2 VGLP_LO TPL2_0 VDD pmos w=0.2u l=55u ng=1 ; 11 um2 for DNL at 3 sigma, density of the segment
MW2L0 TPL2_0 TRIMB2_0 UPL2_0 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV2L0 UPL2_0 TRIMB2_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU2L0 UPL2_0 TRIMB2_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
XW2   ISRC2 VSS cpara c=30f ; estimated wire load to the pin

* source 3
MB3H  PH3 VGP_HI VDD VDD pmos w=48u l=1u ng=3 ; 3 units of M2H, IC about 2 at 41.9 uA
MF3H  PH3 VGP_HI XPH3 VDD pmos w=16u l=1u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ3H  XPH3 VGP_HI VDD VDD pmos w=96u l=1u ng=6 ; the six units over it
MC3H  ISRC3 VCH3 PH3 VDD pmos w=9u l=0.5u ng=4 ; 18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter
MS3H  PH3 EN_HI VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT3H4 PH3 VGTP_HI TPH3_4 VDD pmos w=25.6u l=11u ng=16 ; 16 cells
MW3H4 TPH3_4 TRIMB3_4 VDD VDD pmos w=4.8u l=0.13u ng=1 ; source switch scaled with the bit
MT3H3 PH3 VGTP_HI TPH3_3 VDD pmos w=12.8u l=11u ng=8 ; 8 cells
MW3H3 TPH3_3 TRIMB3_3 VDD VDD pmos w=2.4u l=0.13u ng=1 ; source switch scaled with the bit
MT3H2 PH3 VGTP_HI TPH3_2 VDD pmos w=6.4u l=11u ng=4 ; 4 cells
MW3H2 TPH3_2 TRIMB3_2 VDD VDD pmos w=1.2u l=0.13u ng=1 ; source switch scaled with the bit
MT3H1 PH3 VGTP_HI TPH3_1 VDD pmos w=3.2u l=11u ng=2 ; 2 cells
MW3H1 TPH3_1 TRIMB3_1 VDD VDD pmos w=0.6u l=0.13u ng=1 ; source switch scaled with the bit
MT3H0 PH3 VGTP_HI TPH3_0 VDD pmos w=1.6u l=11u ng=1 ; 17.6 um2, density of the segment
MW3H0 TPH3_0 TRIMB3_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; source switch scaled with the bit
MB3M  PM3 VGP_MID VDD VDD pmos w=21u l=4.4u ng=3 ; 3 units of M2M
MF3M  PM3 VGP_MID XPM3 VDD pmos w=7u l=4.4u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ3M  XPM3 VGP_MID VDD VDD pmos w=42u l=4.4u ng=6 ; the six units over it
MC3M  ISRC3 VCM3 PM3 VDD pmos w=3u l=0.5u ng=2 ; 6 squares, one drain finger for little pin leakage
MS3M  PM3 EN_MID VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT3M4 PM3 VGTP_MID TPM3_4 VDD pmos w=5.6u l=24.5u ng=16 ; 16 cells
MW3M4 TPM3_4 TRIMB3_4 UPM3_4 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV3M4 UPM3_4 TRIMB3_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU3M4 UPM3_4 TRIMB3_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT3M3 PM3 VGTP_MID TPM3_3 VDD pmos w=2.8u l=24.5u ng=8 ; 8 cells
MW3M3 TPM3_3 TRIMB3_3 UPM3_3 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV3M3 UPM3_3 TRIMB3_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU3M3 UPM3_3 TRIMB3_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT3M2 PM3 VGTP_MID TPM3_2 VDD pmos w=1.4u l=24.5u ng=4 ; 4 cells
MW3M2 TPM3_2 TRIMB3_2 UPM3_2 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV3M2 UPM3_2 TRIMB3_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU3M2 UPM3_2 TRIMB3_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT3M1 PM3 VGTP_MID TPM3_1 VDD pmos w=0.7u l=24.5u ng=2 ; 2 cells
MW3M1 TPM3_1 TRIMB3_1 UPM3_1 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV3M1 UPM3_1 TRIMB3_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU3M1 UPM3_1 TRIMB3_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT3M0 PM3 VGTP_MID TPM3_0 VDD pmos w=0.35u l=24.5u ng=1 ; 8.6 um2 for DNL at 3 sigma, density of the segment
MW3M0 TPM3_0 TRIMB3_0 UPM3_0 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV3M0 UPM3_0 TRIMB3_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU3M0 UPM3_0 TRIMB3_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MB3L  PL3 VGP_LO VDD VDD pmos w=6u l=5u ng=3 ; 3 units of M2L
MF3L  PL3 VGP_LO XPL3 VDD pmos w=2u l=5u ng=1 ; a unit in series with six, six sevenths of a unit at every corner
MQ3L  XPL3 VGP_LO VDD VDD pmos w=12u l=5u ng=6 ; the six units over it
MC3L  ISRC3 VCL3 PL3 VDD pmos w=1u l=0.5u ng=1 ; 2 squares, the smallest drain
MS3L  PL3 EN_LO VSS VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MT3L4 PL3 VGLP_LO TPL3_4 VDD pmos w=3.2u l=55u ng=16 ; 16 cells
MW3L4 TPL3_4 TRIMB3_4 UPL3_4 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV3L4 UPL3_4 TRIMB3_4 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU3L4 UPL3_4 TRIMB3_4 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT3L3 PL3 VGLP_LO TPL3_3 VDD pmos w=1.6u l=55u ng=8 ; 8 cells
MW3L3 TPL3_3 TRIMB3_3 UPL3_3 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV3L3 UPL3_3 TRIMB3_3 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU3L3 UPL3_3 TRIMB3_3 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT3L2 PL3 VGLP_LO TPL3_2 VDD pmos w=0.8u l=55u ng=4 ; 4 cells
MW3L2 TPL3_2 TRIMB3_2 UPL3_2 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV3L2 UPL3_2 TRIMB3_2 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU3L2 UPL3_2 TRIMB3_2 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT3L1 PL3 VGLP_LO TPL3_1 VDD pmos w=0.4u l=55u ng=2 ; 2 cells
MW3L1 TPL3_1 TRIMB3_1 UPL3_1 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV3L1 UPL3_1 TRIMB3_1 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU3L1 UPL3_1 TRIMB3_1 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
MT3L0 PL3 VGLP_LO TPL3_0 VDD pmos w=0.2u l=55u ng=1 ; 11 um2 for DNL at 3 sigma, density of the segment
MW3L0 TPL3_0 TRIMB3_0 UPL3_0 VDD pmos w=0.3u l=0.13u ng=1 ; lower switch, its source pulled to VSS when off
MV3L0 UPL3_0 TRIMB3_0 VDD VDD pmos w=0.3u l=0.13u ng=1 ; upper switch
MU3L0 UPL3_0 TRIMB3_0 VSS VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle of the switch down when off
XW3   ISRC3 VSS cpara c=30f ; estimated wire load to the pin

* trim replicas, one scaler unit each
MRH   VGTP_HI VGTP_HI VDD VDD pmos w=43.2u l=11u ng=27 ; 27 cells set the trim line for one scaler unit
MRM   VGTP_MID VGTP_MID VDD VDD pmos w=9.45u l=24.5u ng=27 ; 27 cells set the trim line for one scaler unit
MRL   VGTP_LO VGLP_LO VDD VDD pmos w=5.4u l=55u ng=27 ; 27 cells give one scaler unit from their drain
MYL   VSS VGTP_LO VGLP_LO VDD pmos w=1u l=1u ng=1 ; follower, drain of the replica below the line
MXL   VGLP_LO VGP_LO VDD VDD pmos w=8u l=5u ng=4 ; follower bias, 4 units of M2L
CRL   VGTP_LO VDD cmim w=36u l=36u ; 2 pF on the replica drain, the loop's dominant pole
