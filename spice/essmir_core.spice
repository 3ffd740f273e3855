* ==============================================================================
* essmir_core.spice             Essmir analog core with its trim inputs
* ==============================================================================
.subckt essmir_core VDD VSS VREF RNG0 RNG1 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3
+ TSNK0 TSNK1 TSNK2 TSNK3 TSNK4 TSNK5 TSNK6 TSNK7 TSNK8 TSNK9 TSNK10 TSNK11 TSNK12 TSNK13 TSNK14 TSNK15 TSNK16 TSNK17 TSNK18 TSNK19
+ TSRCB0 TSRCB1 TSRCB2 TSRCB3 TSRCB4 TSRCB5 TSRCB6 TSRCB7 TSRCB8 TSRCB9 TSRCB10 TSRCB11 TSRCB12 TSRCB13 TSRCB14 TSRCB15 TSRCB16 TSRCB17 TSRCB18 TSRCB19

xdecoder RNG0 RNG1 EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI OFF OFFB VDD VSS range_decoder

xvtoi VDD VSS VREF IMST vtoi

xscaler VDD VSS IMST EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI OFF OFFB
+ VGN_LO VCN_LO VGN_MID VCN_MID VGN_HI VCN_HI
+ VGP_LO VCP_LO VGP_MID VCP_MID VGP_HI VCP_HI VBB
+ VGT_LO VGT_MID VGT_HI VGTP_LO VGTP_MID VGTP_HI range_scaler

xnbias VSS ENB_LO ENB_MID ENB_HI VGN_LO VCN_LO VGN_MID VCN_MID VGN_HI VCN_HI VX_LO VX_MID VX_HI nbias_gen
xpbias VDD VSS EN_LO EN_MID EN_HI VGP_LO VCP_LO VGP_MID VCP_MID VGP_HI VCP_HI VXP_LO VXP_MID VXP_HI pbias_gen

xsinks VDD VSS EN_LO EN_MID EN_HI VGN_LO VGN_MID VGN_HI
+ VCL0 VCL1 VCL2 VCL3 VCM0 VCM1 VCM2 VCM3 VCH0 VCH1 VCH2 VCH3
+ NL0 NL1 NL2 NL3 NM0 NM1 NM2 NM3 NH0 NH1 NH2 NH3
+ ISNK0 ISNK1 ISNK2 ISNK3 VGT_LO VGT_MID VGT_HI
+ TSNK0 TSNK1 TSNK2 TSNK3 TSNK4 TSNK5 TSNK6 TSNK7 TSNK8 TSNK9 TSNK10 TSNK11 TSNK12 TSNK13 TSNK14 TSNK15 TSNK16 TSNK17 TSNK18 TSNK19 nsink_bank
xsources VDD VSS EN_LO EN_MID EN_HI VGP_LO VGP_MID VGP_HI
+ VSL0 VSL1 VSL2 VSL3 VSM0 VSM1 VSM2 VSM3 VSH0 VSH1 VSH2 VSH3
+ PL0 PL1 PL2 PL3 PM0 PM1 PM2 PM3 PH0 PH1 PH2 PH3
+ ISRC0 ISRC1 ISRC2 ISRC3 VGTP_LO VGTP_MID VGTP_HI
+ TSRCB0 TSRCB1 TSRCB2 TSRCB3 TSRCB4 TSRCB5 TSRCB6 TSRCB7 TSRCB8 TSRCB9 TSRCB10 TSRCB11 TSRCB12 TSRCB13 TSRCB14 TSRCB15 TSRCB16 TSRCB17 TSRCB18 TSRCB19 psrc_bank

* sink boosters, one per pin, regulating the selected segment
xboost0 VDD VSS VBB OFF OFFB EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI
+ VX_LO VX_MID VX_HI NL0 NM0 NH0 VCL0 VCM0 VCH0 sink_boost
xboost1 VDD VSS VBB OFF OFFB EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI
+ VX_LO VX_MID VX_HI NL1 NM1 NH1 VCL1 VCM1 VCH1 sink_boost
xboost2 VDD VSS VBB OFF OFFB EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI
+ VX_LO VX_MID VX_HI NL2 NM2 NH2 VCL2 VCM2 VCH2 sink_boost
xboost3 VDD VSS VBB OFF OFFB EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI
+ VX_LO VX_MID VX_HI NL3 NM3 NH3 VCL3 VCM3 VCH3 sink_boost

* source boosters, one per pin, regulating the selected segment
xsboost0 VDD VSS VBB OFF OFFB EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI
+ VXP_LO VXP_MID VXP_HI PL0 PM0 PH0 VSL0 VSM0 VSH0 source_boost
xsboost1 VDD VSS VBB OFF OFFB EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI
+ VXP_LO VXP_MID VXP_HI PL1 PM1 PH1 VSL1 VSM1 VSH1 source_boost
xsboost2 VDD VSS VBB OFF OFFB EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI
+ VXP_LO VXP_MID VXP_HI PL2 PM2 PH2 VSL2 VSM2 VSH2 source_boost
xsboost3 VDD VSS VBB OFF OFFB EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI
+ VXP_LO VXP_MID VXP_HI PL3 PM3 PH3 VSL3 VSM3 VSH3 source_boost

* enable lines across the macro
xwe1 EN_LO   VSS cparasitic c=40f
xwe2 EN_MID  VSS cparasitic c=40f
xwe3 EN_HI   VSS cparasitic c=40f
xwe4 ENB_LO  VSS cparasitic c=40f
xwe5 ENB_MID VSS cparasitic c=40f
xwe6 ENB_HI  VSS cparasitic c=40f
xwe7 OFF     VSS cparasitic c=5f
xwe8 OFFB    VSS cparasitic c=5f

* bias lines from the generators to the banks
xwb1  VGN_LO  VSS cparasitic c=30f
xwb2  VCN_LO  VSS cparasitic c=30f
xwb3  VGN_MID VSS cparasitic c=30f
xwb4  VCN_MID VSS cparasitic c=30f
xwb5  VGN_HI  VSS cparasitic c=30f
xwb6  VCN_HI  VSS cparasitic c=30f
xwb7  VGP_LO  VSS cparasitic c=30f
xwb8  VCP_LO  VSS cparasitic c=30f
xwb9  VGP_MID VSS cparasitic c=30f
xwb10 VCP_MID VSS cparasitic c=30f
xwb11 VGP_HI  VSS cparasitic c=30f
xwb12 VCP_HI  VSS cparasitic c=30f
xwb13 VX_HI   VSS cparasitic c=30f
xwb14 VX_MID  VSS cparasitic c=30f
xwb15 VX_LO   VSS cparasitic c=30f
xwb16 VBB     VSS cparasitic c=60f
xwb17 VXP_HI  VSS cparasitic c=30f
xwb18 VXP_MID VSS cparasitic c=30f
xwb19 VXP_LO  VSS cparasitic c=30f

* trim lines from the scaler to the replicas and the trim cells
xwt1 VGT_LO   VSS cparasitic c=30f
xwt2 VGT_MID  VSS cparasitic c=30f
xwt3 VGT_HI   VSS cparasitic c=30f
xwt4 VGTP_LO  VSS cparasitic c=30f
xwt5 VGTP_MID VSS cparasitic c=30f
xwt6 VGTP_HI  VSS cparasitic c=30f

* booster lines beside the bank
xwc0  VCL0 VSS cparasitic c=5f
xwc1  VCL1 VSS cparasitic c=5f
xwc2  VCL2 VSS cparasitic c=5f
xwc3  VCL3 VSS cparasitic c=5f
xwc4  VCM0 VSS cparasitic c=5f
xwc5  VCM1 VSS cparasitic c=5f
xwc6  VCM2 VSS cparasitic c=5f
xwc7  VCM3 VSS cparasitic c=5f
xwc8  VCH0 VSS cparasitic c=5f
xwc9  VCH1 VSS cparasitic c=5f
xwc10 VCH2 VSS cparasitic c=5f
xwc11 VCH3 VSS cparasitic c=5f
xwn0  NL0  VSS cparasitic c=5f
xwn1  NL1  VSS cparasitic c=5f
xwn2  NL2  VSS cparasitic c=5f
xwn3  NL3  VSS cparasitic c=5f
xwn4  NM0  VSS cparasitic c=5f
xwn5  NM1  VSS cparasitic c=5f
xwn6  NM2  VSS cparasitic c=5f
xwn7  NM3  VSS cparasitic c=5f
xwn8  NH0  VSS cparasitic c=5f
xwn9  NH1  VSS cparasitic c=5f
xwn10 NH2  VSS cparasitic c=5f
xwn11 NH3  VSS cparasitic c=5f

* source booster lines beside the bank
xws0  VSL0 VSS cparasitic c=5f
xws1  VSL1 VSS cparasitic c=5f
xws2  VSL2 VSS cparasitic c=5f
xws3  VSL3 VSS cparasitic c=5f
xws4  VSM0 VSS cparasitic c=5f
xws5  VSM1 VSS cparasitic c=5f
xws6  VSM2 VSS cparasitic c=5f
xws7  VSM3 VSS cparasitic c=5f
xws8  VSH0 VSS cparasitic c=5f
xws9  VSH1 VSS cparasitic c=5f
xws10 VSH2 VSS cparasitic c=5f
xws11 VSH3 VSS cparasitic c=5f
xwp0  PL0  VSS cparasitic c=5f
xwp1  PL1  VSS cparasitic c=5f
xwp2  PL2  VSS cparasitic c=5f
xwp3  PL3  VSS cparasitic c=5f
xwp4  PM0  VSS cparasitic c=5f
xwp5  PM1  VSS cparasitic c=5f
xwp6  PM2  VSS cparasitic c=5f
xwp7  PM3  VSS cparasitic c=5f
xwp8  PH0  VSS cparasitic c=5f
xwp9  PH1  VSS cparasitic c=5f
xwp10 PH2  VSS cparasitic c=5f
xwp11 PH3  VSS cparasitic c=5f

.ends essmir_core
