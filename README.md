# Essmir

Essmir is a programmable cascoded bias-distribution macro for IHP SG13G2. A
V-to-I converter turns a 0.2 V reference into a 2.5 uA master current, a range
scaler copies it by decades into a unit current of 0.25, 2.5 or 25 uA (or off),
and two low-voltage cascode bias generators after Minch bias four cascoded NMOS
sinks and four cascoded PMOS sources. Every device is sg13_lv, the supply is
1.08 to 1.32 V and the temperature range is -40 to 125 C.

Each range has its own generator segment and its own segment in every output,
so the generators keep their fixed IF/IR at every current. The segments of the
ranges not selected are held off, with the middle node of each idle output
segment lifted to the opposite rail. On the 25 uA range each sink has a
booster amplifier (sink_boost) that holds its middle node at the generator's
own middle node VX_HI by driving the sink's cascode gate. The NMOS generator,
the sink bank and the boosters are drawn from the kit's PCells by
`layout/draw_core.py`, and every bench simulates them from their extracted
layouts.

```
            +--------+  IMST   +--------------+ feeds per range +-----------+ VGN,VCN x3 +------------+
 VREF ----->|  vtoi  |-------->| range_scaler |---------------->| nbias_gen |----------->| nsink_bank |--> ISNK[3:0]
            +--------+  2.5uA  |              |                 +-----------+            +------------+
                               |              |                   VX_HI |            NH[3:0] |  ^ VCB[3:0]
                               |              |                         v                    v  |
                               |              |                    +--------------------------------+
                               |              |      VGP_HI ------>| sink_boost x4 (25 uA range)    |
                               |              |   (from pbias_gen) +--------------------------------+
                               |              |---------------->+-----------+ VGP,VCP x3 +------------+
                               +--------------+                 | pbias_gen |----------->| psrc_bank  |--> ISRC[3:0]
                                                                +-----------+            +------------+
 RNG[1:0] -->[range_decoder]--> EN_LO EN_MID EN_HI and complements, to scaler, generators, banks and boosters
```

## 1. Results

The table below is taken from `spec/table.md` of `signoff run
signoff/essmir.toml` in `make test` on commit 399d924. The column Netlist says
how the blocks were simulated. "Extracted core" means that nbias_gen,
nsink_bank and sink_boost were simulated from Magic's capacitance-only
extraction of their drawn layouts and the other blocks from their schematics,
with estimated wire loads between blocks. "Schematic" rows simulate only the
V-to-I converter, which is not drawn yet. signoff's own table words every row
of this configuration "on the schematic"; the netlists in its run folders show
the extracted drawn cells in every bench of the macro. Rows
marked missed are listed with their reasons and recorded attempts in
`signoff/pending`; the configuration ends SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Worst output error at 0.3 V from rail, three ranges, typical | at most 1 | 0.574 | % | tt | extracted core | met |
| Worst output error at 0.3 V from rail, three ranges | at most 1 | 1.078 | % | ff_hot | extracted core | missed |
| Worst output error against 0.25, 2.5 or 25 uA at mid-rail, typical | at most 5 | 2.69 | % | tt | extracted core | met |
| Largest output current with the scaler off (code 11) | at most 2.5 | 3.80 | nA | ff_hot | extracted core | missed |
| Ratio of the 25 uA range to the 0.25 uA range (stretch) | 97 to 103 | 97.41 | | ss_hot | extracted core | met |
| Sink compliance, 25 uA range | at most 300 | 172.5 | mV | ff_hot | extracted core | met |
| Source compliance, 25 uA range | at most 300 | 295 | mV | ff_hot | extracted core | met |
| Sink compliance, 0.25 uA range | at most 250 | 292.5 | mV | ff_hot | extracted core | missed |
| Source compliance, 0.25 uA range | at most 250 | 232.5 | mV | ff_hot | extracted core | met |
| Sink output resistance at mid-rail, 25 uA range | at least 5 | 87.8 | Mohm | ff_hot | extracted core | met |
| Sink compliance at 0.25 V, 25 uA range (stretch) | at most 250 | 172.5 | mV | ff_hot | extracted core | met |
| Source compliance at 0.25 V, 25 uA range (stretch) | at most 250 | 295 | mV | ff_hot | extracted core | missed |
| Sink mismatch sigma, 2.5 uA range, 40 samples | at most 1 | 0.667 | % | tt | extracted core | met |
| Source mismatch sigma, 2.5 uA range, 40 samples | at most 1 | 0.390 | % | tt | extracted core | met |
| V-to-I loop phase margin | at least 55 | 68.5 | deg | ff_hot | schematic | met |
| Sink booster loop phase margin | at least 55 | 66.8 | deg | ss_cold | extracted core | met |
| Master current to 90% from a 10 us supply ramp | at most 20 | 10.4 | us | ss_cold | schematic | met |
| Supply current less outputs, 2.5 uA range | at most 35 | 14.1 | uA | tt | extracted core | met |
| EKV model compliance against transistors | at most 30 | 22.5 | mV | ff_cold | model, extracted core | met |
| Decoder bench failures, unknown outputs after power-up | at most 0 | 0, 0 | | | RTL | met |
| Decoder setup and hold slack, 5% derate | at least 0 | 5.10, 0.258 | ns | | routed | met |
| Decoder detailed-route violations | at most 0 | 0 | | | routed | met |

The model row comes from `signoff sim signoff/essmir.toml model` at the five
corners on commit 91780f2; the circuit rows are those of 399d924, whose
circuits are unchanged since. The error model (`model/essmir_model.py`) is
described with its agreement table in section 6 of `doc/datasheet.rst`. Its
mismatch sigma on the 2.5 uA range at tt is 0.61% for the sinks and 0.44% for
the sources, printed as stretch rows beside the mismatch rows, and its output
noise estimate from `.noise` is 3.8 pA/rtHz (sinks) and 6.6 pA/rtHz (sources)
at 1 kHz. The planted fault `tests/faults/generator_m1_units.patch` (M1H of
the NMOS generator with 60 units instead of 6) fails the model row.

The project adds rows of its own at every corner, listed below.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Output current against VREF/R of a replica rhigh | at most 10% | 4.35% | ff_hot | extracted core | met |
| Change between two readings 50 us apart | at most 0.1% | 0.00012% | ss_cold | extracted core | met |
| NMOS generator middle node | at least 3.22 UT | 4.34 UT | ss_hot | extracted core | met |
| PMOS generator middle node | at least 3.22 UT | 3.74 UT | ss_hot | extracted core | met |
| NMOS generator M1 and M3 drain voltage | at least 4 UT | 0.97 UT | ff_hot | extracted core | missed |
| PMOS generator M1 and M3 drain voltage | at least 4 UT | 4.17 UT | ff_hot | extracted core | met |
| Start-up from the held zero-current state | at most 20 us | 5.50 us | ss_cold | extracted core | met |
| Start-up injector current with VREF at 0 V | at most 250 nA | 141 nA | ff_cold | schematic | met |
| Start-up branch current once running | at most 100 nA | 19.3 nA | ff_hot | schematic | met |

The drawn cells have configurations of their own (`signoff/nbias_gen.toml`,
`signoff/nsink_bank.toml`, `signoff/sink_boost.toml`), each with DRC, LVS,
extraction and one row on the block alone. All three end SIGNOFF PASS on the
same commit. The table below lists them.

| Cell | Area | Row on the block alone | Worst | Limit |
|---|---|---|---|---|
| nbias_gen | 14,962 um2 (limit 16,000) | 25 uA middle node in thermal voltages | 4.05 at ff_hot | at least 3.22 |
| nsink_bank | 96,127 um2 (limit 112,000) | sink pin current with every segment off | 0.30 nA at ff_hot | at most 2.5 nA |
| sink_boost | 23,217 um2 (limit 24,000) | supply current of one booster | 0.68 uA at ff_hot | at most 1 uA |

The layout fault `tests/faults/track_pitch_halved.patch` is caught by LVS of
nsink_bank. The own rules in `rules/essmir_own.drc` find no marker in any
drawn cell.

## 2. Use

The project needs ngspice, xschem, KLayout (with its Python module), Magic,
Netgen, Yosys, Icarus Verilog, OpenROAD-flow-scripts with the ihp-sg13g2
platform, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off tool
`signoff`. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failure is on the list in `signoff/pending`.

The main job builds the netlists from the xschem sources, draws the core
cells into `build/layout/` and runs the whole-macro function bench at the
typical corner:

```
make
```

The tests run the unit tests, the project's own layout rules on every drawn
cell, and `signoff run` on every configuration in `signoff/`, as CI does
(`.ci/run` calls it):

```
make test
```

Two recorded runs are too long for CI and are kept in `runs/`:
`make crossings` runs the shortest bench of each block at four corner
crossings, and `make mismatch-200` runs the mismatch bench with 200 samples.
`make layout-plots` redraws the layout pictures in `doc/plots/`.
`make datasheet` reruns every bench behind the datasheet curves, the
200-sample mismatch run among them, and redraws the curves in `doc/plots/`.
It also writes the supply current with the range pins at mid-rail into
`doc/plots/usage_figures.txt`. Benches that feed no row are kept in
`doc/plots/datasheet.toml`, outside `signoff run`.

The error model runs as the bench `model` of the macro configuration, for
example `signoff sim signoff/essmir.toml model --corner ff_hot`. Each run
folder keeps the model's parameters (`params.json`) and its curves
(`model_iv.txt`), and `python3 model/model_bench.py --refit FOLDER` fits the
model again from the simulations that a run left in FOLDER.

## 3. Layout of the sources

The table below lists where each part lives.

| Path | Contents |
|---|---|
| `xschem/*.cir`, `xschem/*.sch` | leaf cells; each schematic is typed from its device list by `tools/type_schematic.py` |
| `spice/` | hand-written levels above the leaves (`vtoi`, `essmir`) |
| `rtl/` | range decoder (SystemVerilog), mapped to kit cells at build time |
| `benches/` | ngspice benches, testbench and the figure script |
| `flow/` | OpenROAD flow settings for the decoder |
| `layout/` | the script that draws nbias_gen, nsink_bank and sink_boost, and the one that plots them |
| `rules/` | the project's own KLayout rules (latch-up tie distance, wide-metal spacing) |
| `tools/` | schematic typing, decoder netlist, the opened booster macro, crossing record and rule report scripts |
| `signoff/` | sign-off configurations (the macro and each drawn cell), the locked limits and the open list |
| `model/` | EKV error model, its characterisation and its command bench |
| `doc/` | datasheet, architecture, design review, design notes, and the datasheet curves with their script (`doc/plots/`) |
| `runs/` | records of runs too long for CI, each naming its make target |
| `tests/` | unit tests, test cases and planted faults |
