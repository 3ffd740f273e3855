* ==============================================================================
* sink_boost.cir                Booster of one sink pin, three ranges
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
.port NL      in
.port NM      in
.port NH      in
.port VCL     out
.port VCM     out
.port VCH     out

* lo range input pair
MGTL  TGL  ENB_LO VBB  VDD pmos w=0.3u l=0.13u ng=1 ; tail gate switch, carries no DC current
MKTL  TGL  EN_LO  VDD  VDD pmos w=0.3u l=0.13u ng=1 ; holds the tail gate high when the range is idle
MTL   TL   TGL    VDD  VDD pmos w=2u   l=4u   ng=4 ; one unit of the bias line diode, drawn as four 0.5u units so it shares a row with MPA and MPB
MSL   F1    NL      TL  VDD pmos w=16u  l=4u   ng=2 ; sense, well at VDD so an idle pair with its source clamped low stays off
MRL   F2    VX_LO   TL  VDD pmos w=16u  l=4u   ng=2 ; reference, matched to MSL, 64 um2 for 0.4 mV of pair offset
MCTL  TL   ENB_LO VSS  VSS nmos w=0.3u l=0.13u ng=1 ; clamps the idle pair's source node

* mid range input pair
MGTM  TGM  ENB_MID VBB  VDD pmos w=0.3u l=0.13u ng=1 ; tail gate switch, carries no DC current
MKTM  TGM  EN_MID  VDD  VDD pmos w=0.3u l=0.13u ng=1 ; holds the tail gate high when the range is idle
MTM   TM   TGM    VDD  VDD pmos w=2u   l=4u   ng=4 ; one unit of the bias line diode, drawn as four 0.5u units so it shares a row with MPA and MPB
MSM   F1    NM      TM  VDD pmos w=16u  l=4u   ng=2 ; sense, well at VDD so an idle pair with its source clamped low stays off
MRM   F2    VX_MID   TM  VDD pmos w=16u  l=4u   ng=2 ; reference, matched to MSM, 64 um2 for 0.4 mV of pair offset
MCTM  TM   ENB_MID VSS  VSS nmos w=0.3u l=0.13u ng=1 ; clamps the idle pair's source node

* hi range input pair
MGTH  TGH  ENB_HI VBB  VDD pmos w=0.3u l=0.13u ng=1 ; tail gate switch, carries no DC current
MKTH  TGH  EN_HI  VDD  VDD pmos w=0.3u l=0.13u ng=1 ; holds the tail gate high when the range is idle
MTH   TH   TGH    VDD  VDD pmos w=2u   l=4u   ng=4 ; one unit of the bias line diode, drawn as four 0.5u units so it shares a row with MPA and MPB
MSH   F1    NH      TH  VDD pmos w=16u  l=4u   ng=2 ; sense, well at VDD so an idle pair with its source clamped low stays off
MRH   F2    VX_HI   TH  VDD pmos w=16u  l=4u   ng=2 ; reference, matched to MSH, 64 um2 for 0.4 mV of pair offset
MCTH  TH   ENB_HI VSS  VSS nmos w=0.3u l=0.13u ng=1 ; clamps the idle pair's source node

* folding sinks
MPA  VBN  VBB  VDD  VDD  pmos w=0.5u l=4u   ng=1 ; a quarter of a tail
MNA  VBN  VBN  VSS  VSS  nmos w=0.5u l=25u  ng=1 ; long, so the sinks run at low gm/I and add little offset
MN1  F1   VBN  VSS  VSS  nmos w=1.5u l=25u  ng=1 ; three times MNA, 0.75 of the tail, one finger so the long row stays short
MN2  F2   VBN  VSS  VSS  nmos w=1.5u l=25u  ng=1 ; matched to MN1

* cascodes and their gate bias
MPB  VBC  VBB  VDD  VDD  pmos w=0.5u l=4u   ng=1 ; a quarter of a tail
MNB  VBC  VBC  VSS  VSS  nmos w=0.5u l=25u  ng=1 ; weak diode, puts the folding nodes 0.1 to 0.2 V above VSS, in the row of MNA
MC1  VCBO VBC  F1   VSS  nmos w=2u   l=1u   ng=1 ; wide, so its VGS is small and the folding nodes stay up
MC2  P    VBC  F2   VSS  nmos w=2u   l=1u   ng=1 ; matched to MC1

* output mirror
MP1  P    P    VDD  VDD  pmos w=2u   l=2u   ng=1 ; short, so the mirror pole stays well above the loop unity gain
MP2  VCBO P    VDD  VDD  pmos w=2u   l=2u   ng=1 ; matched to MP1

* compensation, ahead of the range gates
CC1  VCBO VSS  cmim w=14u l=60u ; half of 2.5 pF, dominant on every range whatever cascode gate is selected
CC2  VCBO VSS  cmim w=14u l=60u ; other half, two narrow plates keep the cell near square

* lo range cascode gate
MNGL  VCL  EN_LO  VCBO VSS  nmos w=0.3u l=0.13u ng=1 ; transmission gate, NMOS half
MPGL  VCL  ENB_LO VCBO VDD  pmos w=0.3u l=0.13u ng=1 ; transmission gate, PMOS half
MKGL  VCL  ENB_LO VSS  VSS  nmos w=0.3u l=0.13u ng=1 ; holds the idle cascode gate at VSS

* mid range cascode gate
MNGM  VCM  EN_MID  VCBO VSS  nmos w=0.3u l=0.13u ng=1 ; transmission gate, NMOS half
MPGM  VCM  ENB_MID VCBO VDD  pmos w=0.3u l=0.13u ng=1 ; transmission gate, PMOS half
MKGM  VCM  ENB_MID VSS  VSS  nmos w=0.3u l=0.13u ng=1 ; holds the idle cascode gate at VSS

* hi range cascode gate
MNGH  VCH  EN_HI  VCBO VSS  nmos w=0.3u l=0.13u ng=1 ; transmission gate, NMOS half
MPGH  VCH  ENB_HI VCBO VDD  pmos w=0.3u l=0.13u ng=1 ; transmission gate, PMOS half
MKGH  VCH  ENB_HI VSS  VSS  nmos w=0.3u l=0.13u ng=1 ; holds the idle cascode gate at VSS

* off clamps, code 11
MCO  VCBO OFF  VSS  VSS  nmos w=0.3u l=0.13u ng=1 ; holds the output low, else it floats and the operating point fails at ss_cold
MF1  F1   OFF  VSS  VSS  nmos w=0.3u l=0.13u ng=1 ; ties the folding node down when off
MF2  F2   OFF  VSS  VSS  nmos w=0.3u l=0.13u ng=1 ; as MF1
MKP  P    OFFB VDD  VDD  pmos w=0.3u l=0.13u ng=1 ; ties the mirror gate high when off
