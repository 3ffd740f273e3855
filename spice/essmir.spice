* ==============================================================================
* essmir.spice                  Essmir bias-distribution macro top
* ==============================================================================
.subckt essmir VDD VSS VREF RNG0 RNG1 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3

xdecoder RNG0 RNG1 EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI OFF OFFB VDD VSS range_decoder

xvtoi VDD VSS VREF IMST vtoi

xscaler VDD VSS IMST EN_LO EN_MID EN_HI ENB_LO ENB_MID ENB_HI
+ VGN_LO VCN_LO VGN_MID VCN_MID VGN_HI VCN_HI
+ VGP_LO VCP_LO VGP_MID VCP_MID VGP_HI VCP_HI range_scaler

xnbias VSS ENB_LO ENB_MID ENB_HI VGN_LO VCN_LO VGN_MID VCN_MID VGN_HI VCN_HI VX_HI nbias_gen
xpbias VDD VSS EN_LO EN_MID EN_HI VGP_LO VCP_LO VGP_MID VCP_MID VGP_HI VCP_HI pbias_gen

xsinks VDD VSS EN_LO EN_MID EN_HI VGN_LO VCN_LO VGN_MID VCN_MID VGN_HI
+ VCB0 VCB1 VCB2 VCB3 NH0 NH1 NH2 NH3
+ ISNK0 ISNK1 ISNK2 ISNK3 nsink_bank
xsources VDD VSS ENB_LO ENB_MID ENB_HI VGP_LO VCP_LO VGP_MID VCP_MID VGP_HI VCP_HI
+ ISRC0 ISRC1 ISRC2 ISRC3 psrc_bank

* sink cascode boosters, 25 uA range
xboost0 VDD VSS VGP_HI ENB_HI VX_HI NH0 VCB0 sink_boost
xboost1 VDD VSS VGP_HI ENB_HI VX_HI NH1 VCB1 sink_boost
xboost2 VDD VSS VGP_HI ENB_HI VX_HI NH2 VCB2 sink_boost
xboost3 VDD VSS VGP_HI ENB_HI VX_HI NH3 VCB3 sink_boost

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

* booster lines beside the bank
xwc0 VCB0 VSS cparasitic c=5f
xwc1 VCB1 VSS cparasitic c=5f
xwc2 VCB2 VSS cparasitic c=5f
xwc3 VCB3 VSS cparasitic c=5f
xwn0 NH0  VSS cparasitic c=5f
xwn1 NH1  VSS cparasitic c=5f
xwn2 NH2  VSS cparasitic c=5f
xwn3 NH3  VSS cparasitic c=5f

.ends essmir
