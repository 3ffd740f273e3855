* ==============================================================================
* nbias_gen.cir                 Minch NMOS cascode bias, three ranges
* ==============================================================================
.port VSS     inout
.port ENB_LO  in
.port ENB_MID in
.port ENB_HI  in
.port VGN_LO  inout
.port VCN_LO  inout
.port VGN_MID inout
.port VCN_MID inout
.port VGN_HI  inout
.port VCN_HI  inout
.port VX_LO   out
.port VX_MID  out
.port VX_HI   out

* 25 uA range
M1H  VGN_HI VGN_HI VX_HI VSS nmos w=36u l=1u  ng=6  ; m = 6 units of M2H, so IF/IR = 1 + 6(1 + 3) = 25
M2H  VX_HI  VGN_HI VSS   VSS nmos w=6u  l=1u  ng=1  ; unit, IC about 2 at 41.9 uA in the bank
M3H  VCN_HI VCN_HI VX_HI VSS nmos w=45u l=10u ng=3  ; 3 cascode units for Ib, density of the bank cascode
MCGH VGN_HI ENB_HI VX_HI VSS nmos w=0.3u l=0.13u ng=1 ; off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2H
MCCH VCN_HI ENB_HI VX_HI VSS nmos w=0.3u l=0.13u ng=1 ; off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2H

* 2.5 uA range
M1M  VGN_MID VGN_MID VX_MID VSS nmos w=51.2u l=10u ng=8 ; m = 8 units of M2M, IF/IR = 33 for drain resistance
M2M  VX_MID  VGN_MID VSS    VSS nmos w=6.4u l=10u ng=1 ; unit, IC about 2 at ff_hot, 64 um2, 10 um so the drawn generator keeps its area
M3M  VCN_MID VCN_MID VX_MID VSS nmos w=18u l=20u ng=3 ; 3 cascode units, density of the bank cascode
MCGM VGN_MID ENB_MID VX_MID VSS nmos w=0.3u l=0.13u ng=1 ; off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2M
MCCM VCN_MID ENB_MID VX_MID VSS nmos w=0.3u l=0.13u ng=1 ; off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2M

* 0.25 uA range
M1L  VGN_LO VGN_LO VX_LO VSS nmos w=4.8u l=10u ng=8 ; m = 8 units of M2L, IF/IR = 1 + 8(1 + 3) = 33 for drain resistance
M2L  VX_LO  VGN_LO VSS   VSS nmos w=0.6u l=10u ng=1 ; unit, one hundredth of M2H in W/L
M3L  VCN_LO VCN_LO VX_LO VSS nmos w=3u   l=16u ng=3 ; 3 cascode units, density of the bank cascode
MCGL VGN_LO ENB_LO VX_LO VSS nmos w=0.3u l=0.13u ng=1 ; off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2L
MCCL VCN_LO ENB_LO VX_LO VSS nmos w=0.3u l=0.13u ng=1 ; off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2L

