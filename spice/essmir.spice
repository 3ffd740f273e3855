* ==============================================================================
* essmir.spice                  Essmir bias-distribution macro top
* ==============================================================================
.subckt essmir VDD VSS VREF RNG0 RNG1 SCK SDI CSB RSTN SDO ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3

xcore VDD VSS VREF RNG0 RNG1 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3
+ TSNK0 TSNK1 TSNK2 TSNK3 TSNK4 TSNK5 TSNK6 TSNK7 TSNK8 TSNK9 TSNK10 TSNK11 TSNK12 TSNK13 TSNK14 TSNK15 TSNK16 TSNK17 TSNK18 TSNK19
+ TSRCB0 TSRCB1 TSRCB2 TSRCB3 TSRCB4 TSRCB5 TSRCB6 TSRCB7 TSRCB8 TSRCB9 TSRCB10 TSRCB11 TSRCB12 TSRCB13 TSRCB14 TSRCB15 TSRCB16 TSRCB17 TSRCB18 TSRCB19 essmir_core

xtrim SCK SDI CSB RSTN SDO
+ TSNK0 TSNK1 TSNK2 TSNK3 TSNK4 TSNK5 TSNK6 TSNK7 TSNK8 TSNK9 TSNK10 TSNK11 TSNK12 TSNK13 TSNK14 TSNK15 TSNK16 TSNK17 TSNK18 TSNK19
+ TSRCB0 TSRCB1 TSRCB2 TSRCB3 TSRCB4 TSRCB5 TSRCB6 TSRCB7 TSRCB8 TSRCB9 TSRCB10 TSRCB11 TSRCB12 TSRCB13 TSRCB14 TSRCB15 TSRCB16 TSRCB17 TSRCB18 TSRCB19 VDD VSS trim_register

* serial pins to the register
xws1 SCK  VSS cparasitic c=20f
xws2 SDI  VSS cparasitic c=20f
xws3 CSB  VSS cparasitic c=20f
xws4 RSTN VSS cparasitic c=20f

* trim lines from the register across the banks
xwn0 TSNK0  VSS cparasitic c=10f
xwn1 TSNK1  VSS cparasitic c=10f
xwn2 TSNK2  VSS cparasitic c=10f
xwn3 TSNK3  VSS cparasitic c=10f
xwn4 TSNK4  VSS cparasitic c=10f
xwn5 TSNK5  VSS cparasitic c=10f
xwn6 TSNK6  VSS cparasitic c=10f
xwn7 TSNK7  VSS cparasitic c=10f
xwn8 TSNK8  VSS cparasitic c=10f
xwn9 TSNK9  VSS cparasitic c=10f
xwn10 TSNK10  VSS cparasitic c=10f
xwn11 TSNK11  VSS cparasitic c=10f
xwn12 TSNK12  VSS cparasitic c=10f
xwn13 TSNK13  VSS cparasitic c=10f
xwn14 TSNK14  VSS cparasitic c=10f
xwn15 TSNK15  VSS cparasitic c=10f
xwn16 TSNK16  VSS cparasitic c=10f
xwn17 TSNK17  VSS cparasitic c=10f
xwn18 TSNK18  VSS cparasitic c=10f
xwn19 TSNK19  VSS cparasitic c=10f
xwp0 TSRCB0 VSS cparasitic c=10f
xwp1 TSRCB1 VSS cparasitic c=10f
xwp2 TSRCB2 VSS cparasitic c=10f
xwp3 TSRCB3 VSS cparasitic c=10f
xwp4 TSRCB4 VSS cparasitic c=10f
xwp5 TSRCB5 VSS cparasitic c=10f
xwp6 TSRCB6 VSS cparasitic c=10f
xwp7 TSRCB7 VSS cparasitic c=10f
xwp8 TSRCB8 VSS cparasitic c=10f
xwp9 TSRCB9 VSS cparasitic c=10f
xwp10 TSRCB10 VSS cparasitic c=10f
xwp11 TSRCB11 VSS cparasitic c=10f
xwp12 TSRCB12 VSS cparasitic c=10f
xwp13 TSRCB13 VSS cparasitic c=10f
xwp14 TSRCB14 VSS cparasitic c=10f
xwp15 TSRCB15 VSS cparasitic c=10f
xwp16 TSRCB16 VSS cparasitic c=10f
xwp17 TSRCB17 VSS cparasitic c=10f
xwp18 TSRCB18 VSS cparasitic c=10f
xwp19 TSRCB19 VSS cparasitic c=10f
.ends essmir
