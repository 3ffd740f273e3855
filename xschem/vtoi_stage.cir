* ==============================================================================
* vtoi_stage.cir                Follower, rhigh and master mirror of V-to-I
* ==============================================================================
.port VDD  inout
.port VSS  inout
.port VG   in
.port VR   out
.port PG   out
.port IMST out

* follower and resistor
MF   PG   VG   VR   VSS nmos w=10u l=1u ng=2 ; weak inversion, VG 0.53 V at ss_cold against 0.93 V allowed
R1   VR   VSS  VSS  rhigh w=0.5u l=24.6u b=0  ; 59 effective squares, 80 kohm at 1360 ohm/sq

* master mirror
MP   PG   PG   VDD  VDD pmos w=4u l=2u ng=2  ; master unit, VSG 0.54 V at ss_cold leaves the follower 0.34 V
MI   IMST PG   VDD  VDD pmos w=4u l=2u ng=2  ; IMST copy, 1 to 2.5% high from its larger VSD

* start-up
MS0  DIODE DIODE VDD   VDD pmos w=0.15u l=20u ng=1 ; diode drop holds the crowbar current near 20 nA at ff_hot
MS1  SENSE VG    DIODE VDD pmos w=0.15u l=20u ng=1 ; weak pull-up, wins only while VG is low
MS2  SENSE VG    VSS   VSS nmos w=0.5u  l=1u  ng=1 ; pulls SENSE low once the follower gate is up
MS3  PG    SENSE VSS   VSS nmos w=0.15u l=160u ng=1 ; injector, long so it stays under 0.25 uA at ff_cold with VREF at 0 V
