Essmir output compliance and output resistance on the 25 uA range
* ==============================================================================
* compliance_25u.sp             Output sweep, code 10
* ==============================================================================
.param code0 = 0
.param code1 = 1
.include benches/compliance.inc
.end
