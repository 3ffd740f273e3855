* ==============================================================================
* ota.cir                       Two-stage Miller OTA of the V-to-I loop
* ==============================================================================
.port VDD  inout
.port VSS  inout
.port VREF in
.port VR   in
.port PG   in
.port VG   out

* first stage
MT   TAIL PG   VDD  VDD pmos w=4u  l=2u ng=2 ; one master unit, tail of 2.5 uA
M1   N1   VR   TAIL VDD pmos w=8u  l=1u ng=4 ; weak inversion for gm, VSD 0.35 V at ss_cold against 0.1 V
M2   X    VREF TAIL VDD pmos w=8u  l=1u ng=4 ; matched to M1
M3   N1   N1   VSS  VSS nmos w=2u  l=2u ng=1 ; mirror load, VGS 0.3 V leaves the pair its headroom
M4   X    N1   VSS  VSS nmos w=2u  l=2u ng=1 ; matched to M3

* second stage
M5   VG   X    VSS  VSS nmos w=4u  l=2u ng=2 ; twice M4 for twice the current, no systematic offset
M6   VG   PG   VDD  VDD pmos w=4u  l=2u ng=2 ; one master unit, 2.5 uA

* compensation
RZ   X    Z    VSS  rhigh w=0.5u l=14u b=0    ; 45 kohm, above 1/gm of M5 at every corner so the zero stays left
CC   Z    VG   cmim w=18u l=18u               ; 0.49 pF, unity gain 4 to 10 MHz
