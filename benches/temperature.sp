Essmir unit current against temperature on the 2.5 uA range
* ==============================================================================
* temperature.sp                Unit current over temperature, code 01
* ==============================================================================
.include benches/ramp_mid.inc

* replica of the converter resistor gives VREF/R at each temperature
vrep  rep 0 0.2
xrep  rep 0 0 rhigh w=0.5u l=24.6u b=0 m=1

.control
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vrep)

* ------------------------------------------------------------------------------
* One supply ramp per temperature
* ------------------------------------------------------------------------------
* Each temperature starts from its own supply ramp, because an operating point
* at -40 C can settle the idle segments into a wrong state.
let count   = 8
let celsius = vector(count)
let sink0   = vector(count)
let sink1   = vector(count)
let sink2   = vector(count)
let sink3   = vector(count)
let source0 = vector(count)
let source1 = vector(count)
let source2 = vector(count)
let source3 = vector(count)
let replica = vector(count)
let k = 0
foreach t -40 -20 0 27 50 75 100 125
  option temp=$t
  tran 0.2u 100u 0 0.5u
  let npts = length(time)
  let celsius[k] = $t
  let sink0[k]   = -i(vsnk0)[npts - 1]
  let sink1[k]   = -i(vsnk1)[npts - 1]
  let sink2[k]   = -i(vsnk2)[npts - 1]
  let sink3[k]   = -i(vsnk3)[npts - 1]
  let source0[k] = i(vsrc0)[npts - 1]
  let source1[k] = i(vsrc1)[npts - 1]
  let source2[k] = i(vsrc2)[npts - 1]
  let source3[k] = i(vsrc3)[npts - 1]
  let replica[k] = -i(vrep)[npts - 1]
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Table and spread
* ------------------------------------------------------------------------------
setplot const
setscale celsius
wrdata temperature.txt sink0 sink1 sink2 sink3 source0 source1 source2 source3 replica
let low  = 1e6*vecmin(sink0)
let high = 1e6*vecmax(sink0)
echo "sink0_min_ua = $&low"
echo "sink0_max_ua = $&high"
.endc
.end
