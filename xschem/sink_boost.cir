* ==============================================================================
* sink_boost.cir                Folded-cascode booster of a 25 uA sink cascode
* ==============================================================================
.port VDD    inout
.port VSS    inout
.port VGP_HI in
.port ENB_HI in
.port VX_HI  in
.port NH     in
.port VCB    out

* tail and input pair
MT   TAIL VGP_HI VDD  VDD  pmos w=0.6u l=2u   ng=1 ; 1/53 of the generator unit, 0.29 uA at ff_hot, off when VGP_HI is clamped to VDD
M1   F1   NH     TAIL TAIL pmos w=8u   l=4u   ng=2 ; PMOS for an input common mode of 0.1 to 0.16 V, 32 um2 for offset, own n-well at TAIL
M2   F2   VX_HI  TAIL TAIL pmos w=8u   l=4u   ng=2 ; matched to M1

* folding sinks
MPA  VBN  VGP_HI VDD  VDD  pmos w=0.3u l=4u   ng=1 ; a quarter of the tail
MNA  VBN  VBN    VSS  VSS  nmos w=0.5u l=25u  ng=1 ; long, so the sinks run at low gm/I and add little offset
MN1  F1   VBN    VSS  VSS  nmos w=1.5u l=25u  ng=3 ; three units of MNA, 0.75 of the tail, leaves 0.1 uA for the cascodes at ff_hot
MN2  F2   VBN    VSS  VSS  nmos w=1.5u l=25u  ng=3 ; matched to MN1

* cascodes and their gate bias
MPB  VBC  VGP_HI VDD  VDD  pmos w=0.3u l=4u   ng=1 ; a quarter of the tail
MNB  VBC  VBC    VSS  VSS  nmos w=0.3u l=20u  ng=1 ; weak diode, puts the folding nodes 0.1 to 0.2 V above VSS
MC1  VCB  VBC    F1   VSS  nmos w=2u   l=1u   ng=1 ; wide, so its VGS is small and the folding nodes stay up
MC2  P    VBC    F2   VSS  nmos w=2u   l=1u   ng=1 ; matched to MC1

* output mirror
MP1  P    P      VDD  VDD  pmos w=2u   l=2u   ng=1 ; short, so the mirror pole stays well above the loop unity gain
MP2  VCB  P      VDD  VDD  pmos w=2u   l=2u   ng=1 ; matched to MP1

* off clamps
MCL  VCB  ENB_HI VSS  VSS  nmos w=0.3u l=0.13u ng=1 ; holds the cascode gate at VSS, minimum length leaks least at 125 C
MF1  F1   ENB_HI VSS  VSS  nmos w=0.3u l=0.13u ng=1 ; ties the folding node down when off, else it floats and the operating point fails at ss_cold
MF2  F2   ENB_HI VSS  VSS  nmos w=0.3u l=0.13u ng=1 ; as MF1
MFT  TAIL ENB_HI VSS  VSS  nmos w=0.3u l=0.13u ng=1 ; ties the tail and the pair's n-well down when off, for the same reason
