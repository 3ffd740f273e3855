* ==============================================================================
* outputs_mid.inc               Every output held at mid-rail by node mid
* ==============================================================================
vsnk0 snk0 mid 0
vsnk1 snk1 mid 0
vsnk2 snk2 mid 0
vsnk3 snk3 mid 0
vsrc0 src0 mid 0
vsrc1 src1 mid 0
vsrc2 src2 mid 0
vsrc3 src3 mid 0
