* ==============================================================================
* range_scaler.cir              Decade mirrors feeding the bias generators
* ==============================================================================
.port VDD     inout
.port VSS     inout
.port IMST    inout
.port EN_LO   in
.port EN_MID  in
.port EN_HI   in
.port ENB_LO  in
.port ENB_MID in
.port ENB_HI  in
.port OFF     in
.port OFFB    in
.port VGN_LO  inout
.port VCN_LO  inout
.port VGN_MID inout
.port VCN_MID inout
.port VGN_HI  inout
.port VCN_HI  inout
.port VGP_LO  inout
.port VCP_LO  inout
.port VGP_MID inout
.port VCP_MID inout
.port VGP_HI  inout
.port VCP_HI  inout
.port VBB     out
.port VGT_LO   out
.port VGT_MID  out
.port VGT_HI   out
.port VGTP_LO  out
.port VGTP_MID out
.port VGTP_HI  out

* references, unit Iu/16 of the 2.5 uA range each
MNR  VNR  VNR  VSS  VSS nmos w=16u l=4u ng=16 ; 16 units of 1u/4u take IMST, IC about 1
MNRC IMST IMST VNR  VSS nmos w=32u l=2u ng=16 ; cascode diode, so every NMOS leg sees VDS = VNR
MNP  NPX  VNR  VSS  VSS nmos w=16u l=4u ng=16 ; copy of IMST for the PMOS reference
MNPC VPRG IMST NPX  VSS nmos w=32u l=2u ng=16 ; cascode of the copy
MPR  PRX  VPRG VDD  VDD pmos w=32u l=4u ng=16 ; 16 units of 2u/4u, IC about 1.5
MPRC VPRG VCASP PRX VDD pmos w=64u l=2u ng=16 ; cascode, so the reference and the legs see the same VSD
MNB  NBX  VNR  VSS  VSS nmos w=1u l=4u ng=1 ; one unit for the PMOS cascode bias
MNBC VCASP IMST NBX VSS nmos w=2u l=2u ng=1 ; cascode of the bias copy
MPB  VCASP VCASP VDD VDD pmos w=0.3u l=6u ng=1 ; narrow diode, VSG about 0.15 V above the cascodes

* NMOS leg gates
MGNL GNL EN_LO  VNLR VSS nmos w=0.3u l=0.13u ng=1 ; gate switch from the 0.25 uA reference, carries no DC current
MGNM GNM EN_MID VNR VSS nmos w=0.3u l=0.13u ng=1 ; gate switch
MGNH GNH EN_HI  VNR VSS nmos w=0.3u l=0.13u ng=1 ; gate switch
MKNL GNL ENB_LO  VSS VSS nmos w=0.3u l=0.13u ng=1 ; holds the leg gates low when off
MKNM GNM ENB_MID VSS VSS nmos w=0.3u l=0.13u ng=1 ; holds the leg gates low when off
MKNH GNH ENB_HI  VSS VSS nmos w=0.3u l=0.13u ng=1 ; holds the leg gates low when off

* PMOS leg gates
MGPL GPL ENB_LO  VPRG VDD pmos w=0.3u l=0.5u ng=1 ; gate switch, carries no DC current
MGPM GPM ENB_MID VPRG VDD pmos w=0.3u l=0.5u ng=1 ; gate switch
MGPH GPH ENB_HI  VPRG VDD pmos w=0.3u l=0.5u ng=1 ; gate switch
MKPL GPL EN_LO  VDD VDD pmos w=0.3u l=0.5u ng=1 ; holds the leg gates high when off
MKPM GPM EN_MID VDD VDD pmos w=0.3u l=0.5u ng=1 ; holds the leg gates high when off
MKPH GPH EN_HI  VDD VDD pmos w=0.3u l=0.5u ng=1 ; holds the leg gates high when off

* booster bias line, on for every range and off with code 11
MGNB GNB  OFFB VNR  VSS nmos w=0.3u l=0.13u ng=1 ; gate switch
MKNB GNB  OFF  VSS  VSS nmos w=0.3u l=0.13u ng=1 ; holds the leg gate low when off
MNBB NBB  GNB  VSS  VSS nmos w=2u l=4u ng=2 ; two units, Iu/8 of the 2.5 uA range whatever the range
MNBBC VBB IMST NBB  VSS nmos w=4u l=2u ng=2 ; leg cascode
MPBB VBB  VBB  VDD  VDD pmos w=4u l=4u ng=2 ; diode of two 2u/4u units, each booster tail mirrors one
MKBB VBB  OFFB VDD  VDD pmos w=0.3u l=0.5u ng=1 ; pulls the line to VDD when off, so every booster tail is cut

* 2.5 uA range feeds
MNCM NCM GNM VSS VSS nmos w=3u  l=4u ng=3  ; Ib = 3 units into the PMOS generator cascode diode
MNCMC VCP_MID IMST NCM VSS nmos w=6u l=2u ng=3 ; leg cascode
MNGM NGM GNM VSS VSS nmos w=1u  l=4u ng=1  ; Ib/n = 1 unit into the PMOS generator M1
MNGMC VGP_MID IMST NGM VSS nmos w=2u l=2u ng=1 ; leg cascode
MPCM PCM GPM VDD VDD pmos w=6u  l=4u ng=3  ; Ib = 3 units into the NMOS generator cascode diode
MPCMC VCN_MID VCASP PCM VDD pmos w=12u l=2u ng=3 ; leg cascode
MPGM PGM GPM VDD VDD pmos w=2u  l=4u ng=1  ; Ib/n = 1 unit into the NMOS generator M1
MPGMC VGN_MID VCASP PGM VDD pmos w=4u l=2u ng=1 ; leg cascode

* 25 uA range feeds
MNCH NCH GNH VSS VSS nmos w=30u l=4u ng=30 ; ten times the 2.5 uA legs
MNCHC VCP_HI IMST NCH VSS nmos w=60u l=2u ng=30 ; leg cascode
MNGH NGH GNH VSS VSS nmos w=10u l=4u ng=10 ; ten times
MNGHC VGP_HI IMST NGH VSS nmos w=20u l=2u ng=10 ; leg cascode
MPCH PCH GPH VDD VDD pmos w=60u l=4u ng=30 ; ten times
MPCHC VCN_HI VCASP PCH VDD pmos w=120u l=2u ng=30 ; leg cascode
MPGH PGH GPH VDD VDD pmos w=20u l=4u ng=10 ; ten times
MPGHC VGN_HI VCASP PGH VDD pmos w=40u l=2u ng=10 ; leg cascode

* 0.25 uA range feeds, ten units in series for one tenth
MPCL0 PCL_1 GPL VDD VDD pmos w=6u l=4u ng=3 ; series unit 1 of 10
MPCL1 PCL_2 GPL PCL_1 VDD pmos w=6u l=4u ng=3 ; series unit 2 of 10
MPCL2 PCL_3 GPL PCL_2 VDD pmos w=6u l=4u ng=3 ; series unit 3 of 10
MPCL3 PCL_4 GPL PCL_3 VDD pmos w=6u l=4u ng=3 ; series unit 4 of 10
MPCL4 PCL_5 GPL PCL_4 VDD pmos w=6u l=4u ng=3 ; series unit 5 of 10
MPCL5 PCL_6 GPL PCL_5 VDD pmos w=6u l=4u ng=3 ; series unit 6 of 10
MPCL6 PCL_7 GPL PCL_6 VDD pmos w=6u l=4u ng=3 ; series unit 7 of 10
MPCL7 PCL_8 GPL PCL_7 VDD pmos w=6u l=4u ng=3 ; series unit 8 of 10
MPCL8 PCL_9 GPL PCL_8 VDD pmos w=6u l=4u ng=3 ; series unit 9 of 10
MPCL9 PCL_10 GPL PCL_9 VDD pmos w=6u l=4u ng=3 ; series unit 10 of 10
MPGL0 PGL_1 GPL VDD VDD pmos w=2u l=4u ng=1 ; series unit 1 of 10
MPGL1 PGL_2 GPL PGL_1 VDD pmos w=2u l=4u ng=1 ; series unit 2 of 10
MPGL2 PGL_3 GPL PGL_2 VDD pmos w=2u l=4u ng=1 ; series unit 3 of 10
MPGL3 PGL_4 GPL PGL_3 VDD pmos w=2u l=4u ng=1 ; series unit 4 of 10
MPGL4 PGL_5 GPL PGL_4 VDD pmos w=2u l=4u ng=1 ; series unit 5 of 10
MPGL5 PGL_6 GPL PGL_5 VDD pmos w=2u l=4u ng=1 ; series unit 6 of 10
MPGL6 PGL_7 GPL PGL_6 VDD pmos w=2u l=4u ng=1 ; series unit 7 of 10
MPGL7 PGL_8 GPL PGL_7 VDD pmos w=2u l=4u ng=1 ; series unit 8 of 10
MPGL8 PGL_9 GPL PGL_8 VDD pmos w=2u l=4u ng=1 ; series unit 9 of 10
MPGL9 PGL_10 GPL PGL_9 VDD pmos w=2u l=4u ng=1 ; series unit 10 of 10

MPCLC VCN_LO VCASP PCL_10 VDD pmos w=1.2u l=2u ng=1 ; leg cascode
MPGLC VGN_LO VCASP PGL_10 VDD pmos w=0.4u l=2u ng=1 ; leg cascode

* 0.25 uA range NMOS reference, fed by a PMOS stack because NMOS stacks read 7% low at tt
MPLR0 PLR_1 GPL VDD VDD pmos w=8u l=4u ng=4 ; series unit 1 of 10
MPLR1 PLR_2 GPL PLR_1 VDD pmos w=8u l=4u ng=4 ; series unit 2 of 10
MPLR2 PLR_3 GPL PLR_2 VDD pmos w=8u l=4u ng=4 ; series unit 3 of 10
MPLR3 PLR_4 GPL PLR_3 VDD pmos w=8u l=4u ng=4 ; series unit 4 of 10
MPLR4 PLR_5 GPL PLR_4 VDD pmos w=8u l=4u ng=4 ; series unit 5 of 10
MPLR5 PLR_6 GPL PLR_5 VDD pmos w=8u l=4u ng=4 ; series unit 6 of 10
MPLR6 PLR_7 GPL PLR_6 VDD pmos w=8u l=4u ng=4 ; series unit 7 of 10
MPLR7 PLR_8 GPL PLR_7 VDD pmos w=8u l=4u ng=4 ; series unit 8 of 10
MPLR8 PLR_9 GPL PLR_8 VDD pmos w=8u l=4u ng=4 ; series unit 9 of 10
MPLR9 PLR_10 GPL PLR_9 VDD pmos w=8u l=4u ng=4 ; series unit 10 of 10
MPLRC NLR  VCASP PLR_10 VDD pmos w=0.8u l=2u ng=1 ; leg cascode, four tenths of a unit
MNLR  VNLR VNLR VSS    VSS nmos w=2u   l=20u ng=4 ; 4 units of 0.5u/20u, IC about 1 so VNLR stays near 0.15 V at ff_hot
MNLRC NLR  NLR  VNLR   VSS nmos w=1.2u l=24u ng=4 ; cascode diode at IC about 2, saturated by its own VGS
MNCL  NCL  GNL  VSS    VSS nmos w=1.5u l=20u ng=3 ; Ib = 3 units into the PMOS generator cascode diode
MNCLC VCP_LO NLR NCL   VSS nmos w=0.9u l=24u ng=3 ; leg cascode, density of MNLRC
MNGL  NGL  GNL  VSS    VSS nmos w=0.5u l=20u ng=1 ; Ib/n = 1 unit into the PMOS generator M1
MNGLC VGP_LO NLR NGL   VSS nmos w=0.3u l=24u ng=1 ; leg cascode

* trim line feeds, one unit of each range into the replica of each bank
MPTM  PTM  GPM  VDD VDD pmos w=2u  l=4u ng=1  ; one unit into the sink trim replica
MPTMC VGT_MID VCASP PTM VDD pmos w=4u l=2u ng=1 ; leg cascode
MPTH  PTH  GPH  VDD VDD pmos w=20u l=4u ng=10 ; ten units, one unit of the 25 uA range
MPTHC VGT_HI VCASP PTH VDD pmos w=40u l=2u ng=10 ; leg cascode
MNTM  NTM  GNM  VSS VSS nmos w=1u  l=4u ng=1  ; one unit into the source trim replica
MNTMC VGTP_MID IMST NTM VSS nmos w=2u l=2u ng=1 ; leg cascode
MNTH  NTH  GNH  VSS VSS nmos w=10u l=4u ng=10 ; ten units, one unit of the 25 uA range
MNTHC VGTP_HI IMST NTH VSS nmos w=20u l=2u ng=10 ; leg cascode
MNTL  NTL  GNL  VSS VSS nmos w=0.5u l=20u ng=1 ; one unit of the 0.25 uA range
MNTLC VGTP_LO NLR NTL VSS nmos w=0.3u l=24u ng=1 ; leg cascode
MPTL0 PTL_1 GPL VDD VDD pmos w=2u l=4u ng=1 ; series unit 1 of 10
MPTL1 PTL_2 GPL PTL_1 VDD pmos w=2u l=4u ng=1 ; series unit 2 of 10
MPTL2 PTL_3 GPL PTL_2 VDD pmos w=2u l=4u ng=1 ; series unit 3 of 10
MPTL3 PTL_4 GPL PTL_3 VDD pmos w=2u l=4u ng=1 ; series unit 4 of 10
MPTL4 PTL_5 GPL PTL_4 VDD pmos w=2u l=4u ng=1 ; series unit 5 of 10
MPTL5 PTL_6 GPL PTL_5 VDD pmos w=2u l=4u ng=1 ; series unit 6 of 10
MPTL6 PTL_7 GPL PTL_6 VDD pmos w=2u l=4u ng=1 ; series unit 7 of 10
MPTL7 PTL_8 GPL PTL_7 VDD pmos w=2u l=4u ng=1 ; series unit 8 of 10
MPTL8 PTL_9 GPL PTL_8 VDD pmos w=2u l=4u ng=1 ; series unit 9 of 10
MPTL9 PTL_10 GPL PTL_9 VDD pmos w=2u l=4u ng=1 ; series unit 10 of 10
MPTLC VGT_LO VCASP PTL_10 VDD pmos w=0.4u l=2u ng=1 ; leg cascode

* trim line keep-alives: a range that is off still feeds its trim replicas a
* little, so no trim line floats on the leakage of a replica diode without
* current (design note 43). Each is of the other type from a clamp to the
* line's own rail, so that with its range on it sees a gate drive of zero
* and leaks pA; an NMOS clamp at VGS = 0 (0.3u/1u) leaked 8.4 nA at ff_hot
* with 60 mV across it, half the 15.6 nA of the 0.25 uA sink replica.
MZTL VGT_LO   EN_LO  VDD VDD pmos w=0.15u l=20u ng=1 ; feeds the sink replica when off, 30 pA at ff_hot when on
MZTM VGT_MID  EN_MID VDD VDD pmos w=0.15u l=20u ng=1 ; feeds the sink replica when off
MZTH VGT_HI   EN_HI  VDD VDD pmos w=0.15u l=20u ng=1 ; feeds the sink replica when off
MZPL VGTP_LO  ENB_LO  VSS VSS nmos w=0.15u l=100u ng=1 ; feeds the source replica when off
MZPM VGTP_MID ENB_MID VSS VSS nmos w=0.15u l=100u ng=1 ; feeds the source replica when off
MZPH VGTP_HI  ENB_HI  VSS VSS nmos w=0.15u l=100u ng=1 ; feeds the source replica when off

* inner loads
XW1 IMST VSS cpara c=20f ; estimated wire load from the converter
XW2 VPRG VSS cpara c=10f ; estimated wire load
XW3 VCASP VSS cpara c=10f ; estimated wire load
XW4 VBB   VSS cpara c=40f ; estimated wire load to eight boosters
