* ==============================================================================
* psrc_bank.cir                 Four regulated PMOS sources, three ranges
* ==============================================================================
.port VDD     inout
.port VSS     inout
.port EN_LO   in
.port EN_MID  in
.port EN_HI   in
.port VGP_LO  in
.port VGP_MID in
.port VGP_HI  in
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
.port PL0     out
.port PL1     out
.port PL2     out
.port PL3     out
.port PM0     out
.port PM1     out
.port PM2     out
.port PM3     out
.port PH0     out
.port PH1     out
.port PH2     out
.port PH3     out
.port ISRC0   inout
.port ISRC1   inout
.port ISRC2   inout
.port ISRC3   inout

* source 0
MB0H  PH0    VGP_HI  VDD  VDD pmos w=64u  l=1u   ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC0H  ISRC0  VCH0    PH0  VDD pmos w=9u   l=0.5u ng=4  ; 18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter
MS0H  PH0    EN_HI   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MB0M  PM0    VGP_MID VDD  VDD pmos w=28u  l=4.4u ng=4  ; k = 4 units of M2M, 123 um2 for 0.8% sigma
MC0M  ISRC0  VCM0    PM0  VDD pmos w=3u   l=0.5u ng=2  ; 6 squares, one drain finger for little pin leakage
MS0M  PM0    EN_MID   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MB0L  PL0    VGP_LO  VDD  VDD pmos w=8u   l=5u   ng=4  ; k = 4 units of M2L
MC0L  ISRC0  VCL0    PL0  VDD pmos w=1u   l=0.5u ng=1  ; 2 squares, the smallest drain
MS0L  PL0    EN_LO   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
XW0   ISRC0 VSS cpara c=30f ; estimated wire load to the pin

* source 1
MB1H  PH1    VGP_HI  VDD  VDD pmos w=64u  l=1u   ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC1H  ISRC1  VCH1    PH1  VDD pmos w=9u   l=0.5u ng=4  ; 18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter
MS1H  PH1    EN_HI   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MB1M  PM1    VGP_MID VDD  VDD pmos w=28u  l=4.4u ng=4  ; k = 4 units of M2M, 123 um2 for 0.8% sigma
MC1M  ISRC1  VCM1    PM1  VDD pmos w=3u   l=0.5u ng=2  ; 6 squares, one drain finger for little pin leakage
MS1M  PM1    EN_MID   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MB1L  PL1    VGP_LO  VDD  VDD pmos w=8u   l=5u   ng=4  ; k = 4 units of M2L
MC1L  ISRC1  VCL1    PL1  VDD pmos w=1u   l=0.5u ng=1  ; 2 squares, the smallest drain
MS1L  PL1    EN_LO   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
XW1   ISRC1 VSS cpara c=30f ; estimated wire load to the pin

* source 2
MB2H  PH2    VGP_HI  VDD  VDD pmos w=64u  l=1u   ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC2H  ISRC2  VCH2    PH2  VDD pmos w=9u   l=0.5u ng=4  ; 18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter
MS2H  PH2    EN_HI   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MB2M  PM2    VGP_MID VDD  VDD pmos w=28u  l=4.4u ng=4  ; k = 4 units of M2M, 123 um2 for 0.8% sigma
MC2M  ISRC2  VCM2    PM2  VDD pmos w=3u   l=0.5u ng=2  ; 6 squares, one drain finger for little pin leakage
MS2M  PM2    EN_MID   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MB2L  PL2    VGP_LO  VDD  VDD pmos w=8u   l=5u   ng=4  ; k = 4 units of M2L
MC2L  ISRC2  VCL2    PL2  VDD pmos w=1u   l=0.5u ng=1  ; 2 squares, the smallest drain
MS2L  PL2    EN_LO   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
XW2   ISRC2 VSS cpara c=30f ; estimated wire load to the pin

* source 3
MB3H  PH3    VGP_HI  VDD  VDD pmos w=64u  l=1u   ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC3H  ISRC3  VCH3    PH3  VDD pmos w=9u   l=0.5u ng=4  ; 18 squares pass 17 uA at 0.25 V from VDD at ss_cold, 10.5 um of drain perimeter
MS3H  PH3    EN_HI   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MB3M  PM3    VGP_MID VDD  VDD pmos w=28u  l=4.4u ng=4  ; k = 4 units of M2M, 123 um2 for 0.8% sigma
MC3M  ISRC3  VCM3    PM3  VDD pmos w=3u   l=0.5u ng=2  ; 6 squares, one drain finger for little pin leakage
MS3M  PM3    EN_MID   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
MB3L  PL3    VGP_LO  VDD  VDD pmos w=8u   l=5u   ng=4  ; k = 4 units of M2L
MC3L  ISRC3  VCL3    PL3  VDD pmos w=1u   l=0.5u ng=1  ; 2 squares, the smallest drain
MS3L  PL3    EN_LO   VSS  VDD pmos w=0.3u l=0.13u ng=1 ; pulls the middle node down to about a PMOS threshold when idle; selected, its gate sits above its source and it leaks far less than an NMOS lift
XW3   ISRC3 VSS cpara c=30f ; estimated wire load to the pin
