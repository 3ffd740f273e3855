* ==============================================================================
* nsink_bank.cir                Four cascoded NMOS sinks, three ranges
* ==============================================================================
.port VDD     inout
.port VSS     inout
.port EN_LO   in
.port EN_MID  in
.port EN_HI   in
.port VGN_LO  in
.port VCN_LO  in
.port VGN_MID in
.port VCN_MID in
.port VGN_HI  in
.port VCB0    in
.port VCB1    in
.port VCB2    in
.port VCB3    in
.port NH0     out
.port NH1     out
.port NH2     out
.port NH3     out
.port ISNK0   inout
.port ISNK1   inout
.port ISNK2   inout
.port ISNK3   inout

* sink 0
MB0H  NH0 VGN_HI  VSS  VSS nmos w=24u  l=1u  ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC0H  ISNK0 VCB0 NH0 VSS nmos w=76.8u l=3.2u ng=16 ; W/L of 24 at a tenth of the first area, gm ro of 37 at ff_hot, the booster adds the gain
MS0H  NH0 EN_HI   VDD  VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MB0M  NM0 VGN_MID VSS  VSS nmos w=25.6u l=10u ng=4  ; k = 4 units of M2M, 256 um2
MC0M  ISNK0 VCN_MID NM0 VSS nmos w=96u l=20u ng=16 ; 16 units of M3M, IC about 1 and 20 um for gm ro of 55 at ff_hot
MS0M  NM0 EN_MID  VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift
MB0L  NL0 VGN_LO  VSS  VSS nmos w=2.4u l=10u ng=4  ; k = 4 units of M2L
MC0L  ISNK0 VCN_LO NL0 VSS nmos w=16u l=16u ng=16 ; 16 units of M3L, IC about 0.5 for a low knee
MS0L  NL0 EN_LO   VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift

* sink 1
MB1H  NH1 VGN_HI  VSS  VSS nmos w=24u  l=1u  ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC1H  ISNK1 VCB1 NH1 VSS nmos w=76.8u l=3.2u ng=16 ; W/L of 24 at a tenth of the first area, gm ro of 37 at ff_hot, the booster adds the gain
MS1H  NH1 EN_HI   VDD  VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MB1M  NM1 VGN_MID VSS  VSS nmos w=25.6u l=10u ng=4  ; k = 4 units of M2M, 256 um2
MC1M  ISNK1 VCN_MID NM1 VSS nmos w=96u l=20u ng=16 ; 16 units of M3M, IC about 1 and 20 um for gm ro of 55 at ff_hot
MS1M  NM1 EN_MID  VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift
MB1L  NL1 VGN_LO  VSS  VSS nmos w=2.4u l=10u ng=4  ; k = 4 units of M2L
MC1L  ISNK1 VCN_LO NL1 VSS nmos w=16u l=16u ng=16 ; 16 units of M3L, IC about 0.5 for a low knee
MS1L  NL1 EN_LO   VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift

* sink 2
MB2H  NH2 VGN_HI  VSS  VSS nmos w=24u  l=1u  ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC2H  ISNK2 VCB2 NH2 VSS nmos w=76.8u l=3.2u ng=16 ; W/L of 24 at a tenth of the first area, gm ro of 37 at ff_hot, the booster adds the gain
MS2H  NH2 EN_HI   VDD  VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MB2M  NM2 VGN_MID VSS  VSS nmos w=25.6u l=10u ng=4  ; k = 4 units of M2M, 256 um2
MC2M  ISNK2 VCN_MID NM2 VSS nmos w=96u l=20u ng=16 ; 16 units of M3M, IC about 1 and 20 um for gm ro of 55 at ff_hot
MS2M  NM2 EN_MID  VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift
MB2L  NL2 VGN_LO  VSS  VSS nmos w=2.4u l=10u ng=4  ; k = 4 units of M2L
MC2L  ISNK2 VCN_LO NL2 VSS nmos w=16u l=16u ng=16 ; 16 units of M3L, IC about 0.5 for a low knee
MS2L  NL2 EN_LO   VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift

* sink 3
MB3H  NH3 VGN_HI  VSS  VSS nmos w=24u  l=1u  ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC3H  ISNK3 VCB3 NH3 VSS nmos w=76.8u l=3.2u ng=16 ; W/L of 24 at a tenth of the first area, gm ro of 37 at ff_hot, the booster adds the gain
MS3H  NH3 EN_HI   VDD  VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MB3M  NM3 VGN_MID VSS  VSS nmos w=25.6u l=10u ng=4  ; k = 4 units of M2M, 256 um2
MC3M  ISNK3 VCN_MID NM3 VSS nmos w=96u l=20u ng=16 ; 16 units of M3M, IC about 1 and 20 um for gm ro of 55 at ff_hot
MS3M  NM3 EN_MID  VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift
MB3L  NL3 VGN_LO  VSS  VSS nmos w=2.4u l=10u ng=4  ; k = 4 units of M2L
MC3L  ISNK3 VCN_LO NL3 VSS nmos w=16u l=16u ng=16 ; 16 units of M3L, IC about 0.5 for a low knee
MS3L  NL3 EN_LO   VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift
