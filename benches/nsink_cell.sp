Sink bank alone, pin current with every segment off
* ==============================================================================
* nsink_cell.sp                 Off-state sink current at mid-rail
* ==============================================================================
* Off as the decoder, the generator clamps and the boosters leave the bank:
* enables low, bias and cascode gates at VSS. The lifts hold the middle nodes.
* The trim lines sit at VSS and every trim bit is driven high through 1 kohm,
* so every switch is on and the off trim cells leak straight into the middle
* nodes, the worst case for the pins.

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rtrim vdd trim 1k

xdut vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 nl0 nl1 nl2 nl3 nm0 nm1 nm2 nm3 nh0 nh1 nh2 nh3
+ snk0 snk1 snk2 snk3 0 0 0
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ nsink_bank

vsnk0 mid snk0 0
vsnk1 mid snk1 0
vsnk2 mid snk2 0
vsnk3 mid snk3 0

.control
op

* A failed let keeps its old value, so the figure starts at a failing one.
let worst = 1
let worst = max(max(abs(i(vsnk0)), abs(i(vsnk1))), max(abs(i(vsnk2)), abs(i(vsnk3))))
let off = 1e9*worst
echo "off_na = $&off"
.endc
.end
