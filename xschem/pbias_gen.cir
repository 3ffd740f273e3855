* ==============================================================================
* pbias_gen.cir                 Minch PMOS cascode bias, three ranges
* ==============================================================================
.port VDD     inout
.port VSS     inout
.port EN_LO   in
.port EN_MID  in
.port EN_HI   in
.port VGP_LO  inout
.port VCP_LO  inout
.port VGP_MID inout
.port VCP_MID inout
.port VGP_HI  inout
.port VCP_HI  inout
.port VX_LO   out
.port VX_MID  out
.port VX_HI   out

* 25 uA range
M1H  VGP_HI VGP_HI VX_HI VDD pmos w=96u l=1u ng=6 ; m = 6 units of M2H, so IF/IR = 25
M2H  VX_HI  VGP_HI VDD   VDD pmos w=16u l=1u ng=1 ; unit, IC about 2 at 41.9 uA in the bank
M3H  VCP_HI VCP_HI VX_HI VDD pmos w=6.75u l=0.5u ng=3 ; 3 cascode units, PMOS gain allows L = 0.5u
MCGH VGP_HI EN_HI VX_HI VDD pmos w=0.3u l=2u ng=1 ; off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2H
MCCH VCP_HI EN_HI VX_HI VDD pmos w=0.3u l=2u ng=1 ; off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2H

* 2.5 uA range
M1M  VGP_MID VGP_MID VX_MID VDD pmos w=42u  l=4.4u ng=6 ; m = 6 units of M2M
M2M  VX_MID  VGP_MID VDD    VDD pmos w=7u   l=4.4u ng=1 ; unit, one tenth of M2H in W/L, 31 um2 for matching
M3M  VCP_MID VCP_MID VX_MID VDD pmos w=1.35u l=1u  ng=3 ; 3 cascode units
MCGM VGP_MID EN_MID VX_MID VDD pmos w=0.15u l=4u ng=1 ; off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2M
MCCM VCP_MID EN_MID VX_MID VDD pmos w=0.15u l=4u ng=1 ; off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2M

* 0.25 uA range
M1L  VGP_LO VGP_LO VX_LO VDD pmos w=12u l=5u ng=6 ; m = 6 units of M2L
M2L  VX_LO  VGP_LO VDD   VDD pmos w=2u  l=5u ng=1 ; unit, IC about 0.75 at 0.42 uA for a short knee
M3L  VCP_LO VCP_LO VX_LO VDD pmos w=1.35u l=2.5u ng=3 ; 3 cascode units
MCGL VGP_LO EN_LO VX_LO VDD pmos w=0.15u l=4u ng=1 ; off clamp of the gate line to its own middle node, so its leakage when selected still flows through M2L
MCCL VCP_LO EN_LO VX_LO VDD pmos w=0.15u l=4u ng=1 ; off clamp of the cascode line to its own middle node, so its leakage when selected still flows through M2L

* bias line loads
XW1 VGP_HI  VSS cpara c=20f ; estimated wire load
XW2 VCP_HI  VSS cpara c=20f ; estimated wire load
XW3 VGP_MID VSS cpara c=20f ; estimated wire load
XW4 VCP_MID VSS cpara c=20f ; estimated wire load
XW5 VGP_LO  VSS cpara c=20f ; estimated wire load
XW6 VCP_LO  VSS cpara c=20f ; estimated wire load
