* ==============================================================================
* psrc_bank.cir                 Four cascoded PMOS sources, three ranges
* ==============================================================================
.port VDD     inout
.port VSS     inout
.port ENB_LO  in
.port ENB_MID in
.port ENB_HI  in
.port VGP_LO  in
.port VCP_LO  in
.port VGP_MID in
.port VCP_MID in
.port VGP_HI  in
.port VCP_HI  in
.port ISRC0   inout
.port ISRC1   inout
.port ISRC2   inout
.port ISRC3   inout

* source 0
MB0H  PH0 VGP_HI  VDD  VDD pmos w=64u  l=1u  ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC0H  ISRC0 VCP_HI PH0 VDD pmos w=36u l=0.5u ng=16 ; 16 units of M3H, short to keep drain leakage on the pin low at 125 C
MS0H  PH0 ENB_HI  VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
MB0M  PM0 VGP_MID VDD  VDD pmos w=28u  l=4.4u ng=4 ; k = 4 units of M2M, 123 um2 for 0.8% sigma
MC0M  ISRC0 VCP_MID PM0 VDD pmos w=7.2u l=1u ng=16 ; 16 units of M3M, short for the same reason
MS0M  PM0 ENB_MID VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
MB0L  PL0 VGP_LO  VDD  VDD pmos w=8u l=5u ng=4 ; k = 4 units of M2L
MC0L  ISRC0 VCP_LO PL0 VDD pmos w=7.2u l=2.5u ng=16 ; 16 units of M3L, short to keep drain leakage on the pin low
MS0L  PL0 ENB_LO  VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
XW0   ISRC0 VSS cpara c=30f ; estimated wire load to the pin

* source 1
MB1H  PH1 VGP_HI  VDD  VDD pmos w=64u  l=1u  ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC1H  ISRC1 VCP_HI PH1 VDD pmos w=36u l=0.5u ng=16 ; 16 units of M3H, short to keep drain leakage on the pin low at 125 C
MS1H  PH1 ENB_HI  VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
MB1M  PM1 VGP_MID VDD  VDD pmos w=28u  l=4.4u ng=4 ; k = 4 units of M2M, 123 um2 for 0.8% sigma
MC1M  ISRC1 VCP_MID PM1 VDD pmos w=7.2u l=1u ng=16 ; 16 units of M3M, short for the same reason
MS1M  PM1 ENB_MID VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
MB1L  PL1 VGP_LO  VDD  VDD pmos w=8u l=5u ng=4 ; k = 4 units of M2L
MC1L  ISRC1 VCP_LO PL1 VDD pmos w=7.2u l=2.5u ng=16 ; 16 units of M3L, short to keep drain leakage on the pin low
MS1L  PL1 ENB_LO  VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
XW1   ISRC1 VSS cpara c=30f ; estimated wire load to the pin

* source 2
MB2H  PH2 VGP_HI  VDD  VDD pmos w=64u  l=1u  ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC2H  ISRC2 VCP_HI PH2 VDD pmos w=36u l=0.5u ng=16 ; 16 units of M3H, short to keep drain leakage on the pin low at 125 C
MS2H  PH2 ENB_HI  VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
MB2M  PM2 VGP_MID VDD  VDD pmos w=28u  l=4.4u ng=4 ; k = 4 units of M2M, 123 um2 for 0.8% sigma
MC2M  ISRC2 VCP_MID PM2 VDD pmos w=7.2u l=1u ng=16 ; 16 units of M3M, short for the same reason
MS2M  PM2 ENB_MID VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
MB2L  PL2 VGP_LO  VDD  VDD pmos w=8u l=5u ng=4 ; k = 4 units of M2L
MC2L  ISRC2 VCP_LO PL2 VDD pmos w=7.2u l=2.5u ng=16 ; 16 units of M3L, short to keep drain leakage on the pin low
MS2L  PL2 ENB_LO  VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
XW2   ISRC2 VSS cpara c=30f ; estimated wire load to the pin

* source 3
MB3H  PH3 VGP_HI  VDD  VDD pmos w=64u  l=1u  ng=4  ; k = 4 units of M2H, IC about 2 at 41.9 uA
MC3H  ISRC3 VCP_HI PH3 VDD pmos w=36u l=0.5u ng=16 ; 16 units of M3H, short to keep drain leakage on the pin low at 125 C
MS3H  PH3 ENB_HI  VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
MB3M  PM3 VGP_MID VDD  VDD pmos w=28u  l=4.4u ng=4 ; k = 4 units of M2M, 123 um2 for 0.8% sigma
MC3M  ISRC3 VCP_MID PM3 VDD pmos w=7.2u l=1u ng=16 ; 16 units of M3M, short for the same reason
MS3M  PM3 ENB_MID VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
MB3L  PL3 VGP_LO  VDD  VDD pmos w=8u l=5u ng=4 ; k = 4 units of M2L
MC3L  ISRC3 VCP_LO PL3 VDD pmos w=7.2u l=2.5u ng=16 ; 16 units of M3L, short to keep drain leakage on the pin low
MS3L  PL3 ENB_LO  VSS  VSS nmos w=0.3u l=0.13u ng=1 ; pulls the middle node down when off, minimum length leaks least at 125 C
XW3   ISRC3 VSS cpara c=30f ; estimated wire load to the pin
