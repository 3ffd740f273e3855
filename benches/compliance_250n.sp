Essmir output compliance on the 0.25 uA range
* ==============================================================================
* compliance_250n.sp            Output sweep, code 00
* ==============================================================================
.param code0 = 0
.param code1 = 0
.include benches/compliance.inc
.end
