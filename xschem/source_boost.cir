* ==============================================================================
* source_boost.cir              Booster of one source pin, three ranges
* ==============================================================================
.port VDD     inout
.port VSS     inout
.port VBB     in
.port OFF     in
.port OFFB    in
.port EN_LO   in
.port EN_MID  in
.port EN_HI   in
.port ENB_LO  in
.port ENB_MID in
.port ENB_HI  in
.port VX_LO   in
.port VX_MID  in
.port VX_HI   in
.port PL      in
.port PM      in
.port PH      in
.port VCL     out
.port VCM     out
.port VCH     out

* local NMOS bias from the line
MPT   VTN  VBB    VDD  VDD  pmos w=0.5u  l=4u    ng=1 ; a quarter unit of the line diode
MNT   VTN  VTN    VSS  VSS  nmos w=0.5u  l=4u    ng=1 ; diode
MKT   VTN  OFF    VSS  VSS  nmos w=0.3u  l=0.13u ng=1 ; holds the diode low when the line is cut

* lo range input pair
* The drain switches cut an idle pair off the folding nodes. An idle generator's
* VX is not held and can sit near VDD, where it turns the reference device on.
MGTL  TGL  EN_LO  VTN  VSS  nmos w=0.3u  l=0.13u ng=1 ; tail gate switch, carries no DC current
MKTL  TGL  ENB_LO VSS  VSS  nmos w=0.3u  l=0.13u ng=1 ; holds the tail gate low when the range is idle
MTL   TL   TGL    VSS  VSS  nmos w=0.75u l=4u    ng=1 ; 1.5 diodes
MSL   DSL  PL     TL   VSS  nmos w=8u    l=8u    ng=2 ; sense, one square for enough VGS at ff_hot, 64 um2 for 0.5 mV of pair offset
MRL   DRL  VX_LO  TL   VSS  nmos w=8u    l=8u    ng=2 ; reference, matched to MSL
MCTL  TL   ENB_LO VSS  VSS  nmos w=0.3u  l=0.13u ng=1 ; clamps the idle pair's source node
MWSL  F1   ENB_LO DSL  VDD  pmos w=0.3u  l=0.5u  ng=1 ; drain switch, off when the range is idle
MWRL  F2   ENB_LO DRL  VDD  pmos w=0.3u  l=0.5u  ng=1 ; matched to MWSL
MKSL  DSL  ENB_LO VSS  VSS  nmos w=0.3u  l=0.13u ng=1 ; ties the idle drain down
MKRL  DRL  ENB_LO VSS  VSS  nmos w=0.3u  l=0.13u ng=1 ; matched to MKSL, so the active pair sees equal leaks

* mid range input pair
MGTM  TGM  EN_MID  VTN VSS  nmos w=0.3u  l=0.13u ng=1 ; tail gate switch
MKTM  TGM  ENB_MID VSS VSS  nmos w=0.3u  l=0.13u ng=1 ; holds the tail gate low when idle
MTM   TM   TGM    VSS  VSS  nmos w=0.75u l=4u    ng=1 ; 1.5 diodes
MSM   DSM  PM     TM   VSS  nmos w=8u    l=8u    ng=2 ; sense, as MSL
MRM   DRM  VX_MID TM   VSS  nmos w=8u    l=8u    ng=2 ; reference, matched to MSM
MCTM  TM   ENB_MID VSS VSS  nmos w=0.3u  l=0.13u ng=1 ; clamps the idle pair's source node
MWSM  F1   ENB_MID DSM VDD  pmos w=0.3u  l=0.5u  ng=1 ; drain switch
MWRM  F2   ENB_MID DRM VDD  pmos w=0.3u  l=0.5u  ng=1 ; matched to MWSM
MKSM  DSM  ENB_MID VSS VSS  nmos w=0.3u  l=0.13u ng=1 ; ties the idle drain down
MKRM  DRM  ENB_MID VSS VSS  nmos w=0.3u  l=0.13u ng=1 ; matched to MKSM

* hi range input pair
MGTH  TGH  EN_HI  VTN  VSS  nmos w=0.3u  l=0.13u ng=1 ; tail gate switch
MKTH  TGH  ENB_HI VSS  VSS  nmos w=0.3u  l=0.13u ng=1 ; holds the tail gate low when idle
MTH   TH   TGH    VSS  VSS  nmos w=0.75u l=4u    ng=1 ; 1.5 diodes
MSH   DSH  PH     TH   VSS  nmos w=8u    l=8u    ng=2 ; sense, as MSL
MRH   DRH  VX_HI  TH   VSS  nmos w=8u    l=8u    ng=2 ; reference, matched to MSH
MCTH  TH   ENB_HI VSS  VSS  nmos w=0.3u  l=0.13u ng=1 ; clamps the idle pair's source node
MWSH  F1   ENB_HI DSH  VDD  pmos w=0.3u  l=0.5u  ng=1 ; drain switch
MWRH  F2   ENB_HI DRH  VDD  pmos w=0.3u  l=0.5u  ng=1 ; matched to MWSH
MKSH  DSH  ENB_HI VSS  VSS  nmos w=0.3u  l=0.13u ng=1 ; ties the idle drain down
MKRH  DRH  ENB_HI VSS  VSS  nmos w=0.3u  l=0.13u ng=1 ; matched to MKSH

* folding sources
MNA   VBP  VTN    VSS  VSS  nmos w=0.5u  l=4u    ng=1 ; one diode, two thirds of a tail
MPA   VBP  VBP    VDD  VDD  pmos w=2u    l=10u   ng=1 ; unit at IC about 2, so the sources need little more than 4 UT of VSD
MP1   F1   VBP    VDD  VDD  pmos w=4.5u  l=10u   ng=3 ; 2.25 units of MPA, 1.5 tails, so a slewing pair never starves its folding node
MP2   F2   VBP    VDD  VDD  pmos w=4.5u  l=10u   ng=3 ; matched to MP1

* cascodes and their gate bias
MNB   VBC  VTN    VSS  VSS  nmos w=0.3u  l=8u    ng=1 ; about a quarter of a tail
MPB   VBC  VBC    VDD  VDD  pmos w=0.3u  l=20u   ng=1 ; weak diode, puts the folding nodes about 0.2 V below VDD at ff_hot
MC1   VCBO VBC    F1   VDD  pmos w=2u    l=1u    ng=1 ; wide, so its VSG is small and the folding nodes stay near VDD
MC2   NG   VBC    F2   VDD  pmos w=2u    l=1u    ng=1 ; matched to MC1

* output mirror, low-voltage cascode
MPC   VBM  VBP    VDD  VDD  pmos w=1u    l=10u   ng=1 ; half a unit of MPA
MNC   VBM  VBM    VSS  VSS  nmos w=0.3u  l=60u   ng=1 ; weak diode, leaves the mirror 0.1 to 0.2 V of VDS
MN3   NG   VBM    NS1  VSS  nmos w=2u    l=2u    ng=1 ; cascode, the plain NMOS mirror gave only 36 dB at ff_hot
MN4   VCBO VBM    NS2  VSS  nmos w=2u    l=2u    ng=1 ; matched to MN3
MN1   NS1  NG     VSS  VSS  nmos w=1u    l=32u   ng=1 ; long, so it keeps 4 UT of VDS at ff_hot, 32 um2 for 0.57 mV referred to the input
MN2   NS2  NG     VSS  VSS  nmos w=1u    l=32u   ng=1 ; matched to MN1

* compensation, ahead of the range gates
CC    VCBO VSS    cmim w=41u l=41u ; about 2.5 pF, dominant on every range whatever cascode gate is selected

* lo range cascode gate
* The PMOS halves and clamps are long. At VSG = 0 the minimum length ones leaked
* about 15 nA into the output at ff_hot, which is 5 mV of offset.
MNGL  VCL  EN_LO  VCBO VSS  nmos w=0.3u  l=0.13u ng=1 ; transmission gate, NMOS half
MPGL  VCL  ENB_LO VCBO VDD  pmos w=0.3u  l=1u    ng=1 ; transmission gate, PMOS half
MKGL  VCL  EN_LO  VDD  VDD  pmos w=0.3u  l=1u    ng=1 ; holds the idle cascode gate at VDD

* mid range cascode gate
MNGM  VCM  EN_MID  VCBO VSS nmos w=0.3u  l=0.13u ng=1 ; transmission gate, NMOS half
MPGM  VCM  ENB_MID VCBO VDD pmos w=0.3u  l=1u    ng=1 ; transmission gate, PMOS half
MKGM  VCM  EN_MID  VDD  VDD pmos w=0.3u  l=1u    ng=1 ; holds the idle cascode gate at VDD

* hi range cascode gate
MNGH  VCH  EN_HI  VCBO VSS  nmos w=0.3u  l=0.13u ng=1 ; transmission gate, NMOS half
MPGH  VCH  ENB_HI VCBO VDD  pmos w=0.3u  l=1u    ng=1 ; transmission gate, PMOS half
MKGH  VCH  EN_HI  VDD  VDD  pmos w=0.3u  l=1u    ng=1 ; holds the idle cascode gate at VDD

* off clamps, code 11
MCO   VCBO OFFB   VDD  VDD  pmos w=0.3u  l=1u    ng=1 ; holds the output high, else it floats
MKC   VBC  OFFB   VDD  VDD  pmos w=0.3u  l=0.13u ng=1 ; ties the cascode gates up when off
MF1   F1   OFFB   VDD  VDD  pmos w=0.3u  l=0.13u ng=1 ; ties the folding node up when off
MF2   F2   OFFB   VDD  VDD  pmos w=0.3u  l=0.13u ng=1 ; as MF1
MKA   VBP  OFFB   VDD  VDD  pmos w=0.3u  l=0.13u ng=1 ; ties the source gates up when off
MKN   NG   OFF    VSS  VSS  nmos w=0.3u  l=0.13u ng=1 ; ties the mirror gate low when off
MKM   VBM  OFF    VSS  VSS  nmos w=0.3u  l=0.13u ng=1 ; ties the mirror cascode gate low when off
* MKS1 and MKS2 are longer than the other clamps. At minimum length one mismatch
* sample stopped on a timestep error during the supply ramp.
MKS1  NS1  OFF    VSS  VSS  nmos w=0.3u  l=0.5u  ng=1 ; ties the node under the cut cascode down
MKS2  NS2  OFF    VSS  VSS  nmos w=0.3u  l=0.5u  ng=1 ; matched to MKS1
