* ==============================================================================
* nsink_bank.cir                Four regulated NMOS sinks, three ranges
* ==============================================================================
.port VDD     inout
.port VSS     inout
.port EN_LO   in
.port EN_MID  in
.port EN_HI   in
.port VGN_LO  in
.port VGN_MID in
.port VGN_HI  in
.port VCL0    in
.port VCL1    in
.port VCL2    in
.port VCL3    in
.port VCM0    in
.port VCM1    in
.port VCM2    in
.port VCM3    in
.port VCH0    in
.port VCH1    in
.port VCH2    in
.port VCH3    in
.port NL0     out
.port NL1     out
.port NL2     out
.port NL3     out
.port NM0     out
.port NM1     out
.port NM2     out
.port NM3     out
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
MC0H  ISNK0 VCH0 NH0 VSS nmos w=20u l=5u ng=2 ; 4 squares at the length of highest threshold, sized for ss_cold headroom with the booster at its ceiling and for idle leakage
MS0H  NH0 EN_HI   VDD  VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MB0M  NM0 VGN_MID VSS  VSS nmos w=25.6u l=10u ng=4  ; k = 4 units of M2M, 256 um2
MC0M  ISNK0 VCM0 NM0 VSS nmos w=5u l=5u ng=1 ; one square and one drain finger for little pin leakage
MS0M  NM0 EN_MID  VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift
MB0L  NL0 VGN_LO  VSS  VSS nmos w=2.4u l=10u ng=4  ; k = 4 units of M2L
MC0L  ISNK0 VCL0 NL0 VSS nmos w=2.5u l=5u ng=1 ; half a square, one drain finger
MS0L  NL0 EN_LO   VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift

* sink 1
MB1H  NH1 VGN_HI  VSS  VSS nmos w=24u  l=1u  ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC1H  ISNK1 VCH1 NH1 VSS nmos w=20u l=5u ng=2 ; 4 squares at the length of highest threshold, sized for ss_cold headroom with the booster at its ceiling and for idle leakage
MS1H  NH1 EN_HI   VDD  VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MB1M  NM1 VGN_MID VSS  VSS nmos w=25.6u l=10u ng=4  ; k = 4 units of M2M, 256 um2
MC1M  ISNK1 VCM1 NM1 VSS nmos w=5u l=5u ng=1 ; one square and one drain finger for little pin leakage
MS1M  NM1 EN_MID  VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift
MB1L  NL1 VGN_LO  VSS  VSS nmos w=2.4u l=10u ng=4  ; k = 4 units of M2L
MC1L  ISNK1 VCL1 NL1 VSS nmos w=2.5u l=5u ng=1 ; half a square, one drain finger
MS1L  NL1 EN_LO   VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift

* sink 2
MB2H  NH2 VGN_HI  VSS  VSS nmos w=24u  l=1u  ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC2H  ISNK2 VCH2 NH2 VSS nmos w=20u l=5u ng=2 ; 4 squares at the length of highest threshold, sized for ss_cold headroom with the booster at its ceiling and for idle leakage
MS2H  NH2 EN_HI   VDD  VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MB2M  NM2 VGN_MID VSS  VSS nmos w=25.6u l=10u ng=4  ; k = 4 units of M2M, 256 um2
MC2M  ISNK2 VCM2 NM2 VSS nmos w=5u l=5u ng=1 ; one square and one drain finger for little pin leakage
MS2M  NM2 EN_MID  VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift
MB2L  NL2 VGN_LO  VSS  VSS nmos w=2.4u l=10u ng=4  ; k = 4 units of M2L
MC2L  ISNK2 VCL2 NL2 VSS nmos w=2.5u l=5u ng=1 ; half a square, one drain finger
MS2L  NL2 EN_LO   VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift

* sink 3
MB3H  NH3 VGN_HI  VSS  VSS nmos w=24u  l=1u  ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC3H  ISNK3 VCH3 NH3 VSS nmos w=20u l=5u ng=2 ; 4 squares at the length of highest threshold, sized for ss_cold headroom with the booster at its ceiling and for idle leakage
MS3H  NH3 EN_HI   VDD  VDD pmos w=0.15u l=2u ng=1 ; lifts the middle node when off, so the cascode is reverse biased
MB3M  NM3 VGN_MID VSS  VSS nmos w=25.6u l=10u ng=4  ; k = 4 units of M2M, 256 um2
MC3M  ISNK3 VCM3 NM3 VSS nmos w=5u l=5u ng=1 ; one square and one drain finger for little pin leakage
MS3M  NM3 EN_MID  VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift
MB3L  NL3 VGN_LO  VSS  VSS nmos w=2.4u l=10u ng=4  ; k = 4 units of M2L
MC3L  ISNK3 VCL3 NL3 VSS nmos w=2.5u l=5u ng=1 ; half a square, one drain finger
MS3L  NL3 EN_LO   VDD  VDD pmos w=0.15u l=2u ng=1 ; off lift
