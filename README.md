# Essmir

Essmir is a programmable cascoded bias-distribution macro for IHP SG13G2. A
V-to-I converter turns a 0.2 V reference into a 2.5 uA master current, a range
scaler copies it by decades into a unit current of 0.25, 2.5 or 25 uA (or off),
and two low-voltage cascode bias generators after Minch bias four cascoded NMOS
sinks and four cascoded PMOS sources. Every device is sg13_lv, the supply is
1.08 to 1.32 V and the temperature range is -40 to 125 C.

Each range has its own generator segment and its own segment in every output,
sized to the same inversion level, so the generators keep their fixed IF/IR at
every current. The segments of the ranges not selected are held off, with the
middle node of each idle output segment lifted to the opposite rail.

```
            +--------+  IMST   +--------------+ feeds per range +-----------+ VGN,VCN x3 +------------+
 VREF ----->|  vtoi  |-------->| range_scaler |---------------->| nbias_gen |----------->| nsink_bank |--> ISNK[3:0]
            +--------+  2.5uA  |              |---------------->| pbias_gen |----------->| psrc_bank  |--> ISRC[3:0]
                               +--------------+                 +-----------+ VGP,VCP x3 +------------+
 RNG[1:0] -->[range_decoder]--> EN_LO EN_MID EN_HI and complements, to scaler, generators and banks
```

## 1. Results

The table below is `spec/table.md` of `signoff run signoff/essmir.toml` on
commit 2465af0 (first cut, all blocks simulated from their schematics with
estimated wire loads; nothing is drawn or extracted yet). Binding rows marked missed
are listed with their reasons in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Worst output error at 0.3 V from rail, three ranges, typical | at most 1 | 0.762 | % | tt | met on the schematic |
| Worst output error at 0.3 V from rail, three ranges | at most 1 | 2.08 | % | ff_hot | missed on the schematic |
| Worst output error against 0.25, 2.5 or 25 uA at mid-rail, typical | at most 5 | 2.47 | % | tt | met on the schematic |
| Largest output current with the scaler off (code 11) | at most 2.5 | 3.80 | nA | ff_hot | missed on the schematic |
| Ratio of the 25 uA range to the 0.25 uA range (stretch) | 97 to 103 | 97.41 | | ss_hot | met on the schematic |
| Sink compliance, 25 uA range | at most 300 | 322.5 | mV | ff_hot | missed on the schematic |
| Source compliance, 25 uA range | at most 300 | 295 | mV | ff_hot | met on the schematic |
| Sink compliance, 0.25 uA range | at most 250 | 315 | mV | ff_hot | missed on the schematic |
| Source compliance, 0.25 uA range | at most 250 | 232.5 | mV | ff_hot | met on the schematic |
| Sink output resistance at mid-rail, 25 uA range | at least 5 | 1.20 | Mohm | ff_hot | missed on the schematic |
| Sink compliance at 0.25 V, 25 uA range (stretch) | at most 250 | 322.5 | mV | ff_hot | missed on the schematic |
| Source compliance at 0.25 V, 25 uA range (stretch) | at most 250 | 295 | mV | ff_hot | missed on the schematic |
| Sink mismatch sigma, 2.5 uA range, 40 samples | at most 1 | 0.451 | % | tt | met on the schematic |
| Source mismatch sigma, 2.5 uA range, 40 samples | at most 1 | 0.336 | % | tt | met on the schematic |
| V-to-I loop phase margin | at least 55 | 68.6 | deg | ff_hot | met on the schematic |
| Master current to 90% from a 10 us supply ramp | at most 20 | 7.72 | us | ss_cold | met on the schematic |
| Supply current less outputs, 2.5 uA range | at most 35 | 14.1 | uA | tt | met on the schematic |
| EKV model compliance against transistors | at most 30 | | mV | | not built |
| Decoder bench failures, unknown outputs after power-up | at most 0 | 0, 0 | | | met |
| Decoder setup and hold slack, 5% derate | at least 0 | 5.10, 0.258 | ns | | met |
| Decoder detailed-route violations | at most 0 | 0 | | | met |

The project adds rows of its own at every corner: output current against
VREF/R of a replica rhigh (worst 4.5% at ff_hot, limit 10%), settling between
two readings 50 us apart (limit 0.1%), the start-up branch current once running
(worst 27 nA at ff_hot, limit 100 nA), the start-up time from a clamped
zero-current state (limit 20 us), and the middle node and diode drain
voltage of both generators in thermal voltages.

## 2. Use

The project needs ngspice, xschem, Yosys, Icarus Verilog, OpenROAD-flow-scripts
with the ihp-sg13g2 platform, the IHP SG13G2 PDK under `$PDK_ROOT`, and the
sign-off tool `signoff`. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failure is on the list in `signoff/pending`.

The main job builds the netlists from the xschem sources and runs the
whole-macro function bench at the typical corner:

```
make
```

The tests run the unit tests and `signoff run` on every configuration in
`signoff/`, as CI does (`.ci/run` calls it):

```
make test
```

## 3. Layout of the sources

The table below lists where each part lives.

| Path | Contents |
|---|---|
| `xschem/*.cir`, `xschem/*.sch` | leaf cells; each schematic is typed from its device list by `tools/type_schematic.py` |
| `spice/` | hand-written levels above the leaves (`vtoi`, `essmir`) |
| `rtl/` | range decoder (SystemVerilog), mapped to kit cells at build time |
| `benches/` | ngspice benches, testbench and the figure script |
| `flow/` | OpenROAD flow settings for the decoder |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `doc/` | architecture, design review and design notes |
| `runs/` | records of runs too long for CI, each naming its make target |
| `tests/` | unit tests, test cases and planted faults |
