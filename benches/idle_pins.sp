Essmir pin current with every segment of every pin idle
* ==============================================================================
* idle_pins.sp                  Output sweep, code 11
* ==============================================================================
.param code0 = 1
.param code1 = 1
.include benches/compliance.inc
.end
