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
segment lifted towards the opposite rail. Every output pin has a booster
amplifier (sink_boost or source_boost) with one input pair per range, which
holds the selected segment's middle node at its generator's own middle node by
driving that segment's cascode gate, so every output is regulated on every
range. Every output also has a 5-bit fine-trim code (0 to 31, 16 after reset)
that adds 2^b trim cells to the fixed bottom of each of its segments, each cell
about 0.22% of Iu. The cells of each range sit on a trim line of their own,
set by a replica that takes one scaler unit, and are switched in their
sources, so no switch loads a generator line. The 40 code bits arrive through
a serial register (SCK, SDI, CSB, RSTN, SDO). The NMOS generator, the sink bank and the sink boosters are drawn from
the kit's PCells by `layout/draw_core.py`, and every bench simulates them from
their extracted layouts. The source side is simulated from its schematics.

```
            +--------+  IMST   +--------------+ feeds per range +-----------+ VGN,VCN x3 +------------+
 VREF ----->|  vtoi  |-------->| range_scaler |---------------->| nbias_gen |----------->| nsink_bank |--> ISNK[3:0]
            +--------+  2.5uA  |              |                 +-----------+            +------------+
                               |              |             VX_LO,MID,HI |        N*[3:0] |  ^ VC*[3:0]
                               |              |                          v                v  |
                               |              |   VBB     +-----------------------------------------+
                               |              |---------->| sink_boost x4, source_boost x4           |
                               |              |           +-----------------------------------------+
                               |              |             VXP_LO,MID,HI ^        P*[3:0] ^  | VS*[3:0]
                               |              |                           |                |  v
                               |              |---------------->+-----------+ VGP,VCP x3 +------------+
                               +--------------+                 | pbias_gen |----------->| psrc_bank  |--> ISRC[3:0]
                                                                +-----------+            +------------+
 RNG[1:0] -->[range_decoder]--> EN_*, ENB_*, OFF, OFFB to scaler, generators, banks and boosters
 SCK SDI CSB RSTN -->[trim_register]--> TSNK[19:0] to nsink_bank, TSRCB[19:0] to psrc_bank; SDO
 range_scaler --> VGT_*, VGTP_* trim lines to the replicas and trim cells of both banks
```

## 1. Results

The table below is taken from `spec/table.md` of `signoff run
signoff/essmir.toml` in `make test` of `.ci/run` on a fresh clone of commit
1b5b41f, before the fine trim was built; no whole run of the trimmed macro
had finished when this page was last written. The trim figures, from
schematic runs of the trim benches, are in section 7 of the datasheet, and
the rows not met are listed in `signoff/pending`. The column Netlist says how the blocks were simulated.
"Extracted sinks" means that nbias_gen, nsink_bank and sink_boost were
simulated from Magic's capacitance-only extraction of their drawn layouts and
the other blocks from their schematics, with estimated wire loads between
blocks. "Schematic" rows simulate only the V-to-I converter, which is not
drawn yet. signoff's own table words every row of this configuration "on the
schematic"; the netlists in its run folders show the extracted drawn cells in
every bench of the macro. Rows marked missed are listed with their reasons
and recorded attempts in `signoff/pending`, and the configuration ends
SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Worst output error at 0.3 V from rail, three ranges, typical | at most 1 | 0.0046 | % | tt | extracted sinks | met |
| Worst output error at 0.3 V from rail, three ranges | at most 1 | 0.157 | % | ff_hot | extracted sinks | met |
| Worst output error against 0.25, 2.5 or 25 uA at mid-rail, typical | at most 5 | 2.50 | % | tt | extracted sinks | met |
| Largest output current with the scaler off (code 11) | at most 2.5 | 0.99 | nA | ff_hot | extracted sinks | met |
| Ratio of the 25 uA range to the 0.25 uA range (stretch) | 97 to 103 | 97.62 | | ss_hot | extracted sinks | met |
| Sink compliance, 25 uA range | at most 300 | 232.5 | mV | ff_hot | extracted sinks | met |
| Source compliance, 25 uA range | at most 300 | 205 | mV | ff_hot | extracted sinks | met |
| Sink compliance, 0.25 uA range | at most 250 | 177.5 | mV | ff_hot | extracted sinks | met |
| Source compliance, 0.25 uA range | at most 250 | 132.5 | mV | ff_hot | extracted sinks | met |
| Sink output resistance at mid-rail, 25 uA range | at least 5 | 130 | Mohm | ff_hot | extracted sinks | met |
| Sink compliance at 0.25 V, 25 uA range (stretch) | at most 250 | 232.5 | mV | ff_hot | extracted sinks | met |
| Source compliance at 0.25 V, 25 uA range (stretch) | at most 250 | 205 | mV | ff_hot | extracted sinks | met |
| Sink mismatch sigma, 2.5 uA range, 40 samples | at most 1 | 0.747 | % | tt | extracted sinks | met |
| Source mismatch sigma, 2.5 uA range, 40 samples | at most 1 | 0.486 | % | tt | extracted sinks | met |
| V-to-I loop phase margin | at least 55 | 68.5 | deg | ff_hot | schematic | met |
| Sink booster loop phase margin, three ranges | at least 55 | 73.8 | deg | ff_cold | extracted sinks | met |
| Master current to 90% from a 10 us supply ramp | at most 20 | 10.4 | us | ss_cold | schematic | met |
| Supply current less outputs, 2.5 uA range | at most 35 | 18.5 | uA | tt | extracted sinks | met |
| EKV model compliance against transistors | at most 30 | 7.5 | mV | tt | model, extracted sinks | met |
| Decoder bench failures, unknown outputs after power-up | at most 0 | 0, 0 | | | RTL | met |
| Decoder setup and hold slack, 5% derate | at least 0 | 5.10, 0.258 | ns | | routed | met |
| Decoder detailed-route violations | at most 0 | 0 | | | routed | met |

The error model (`model/essmir_model.py`) takes a regulated segment on every
range for both banks, with each booster's transfer characterised at each
corner. Its mismatch sigma on the 2.5 uA range at tt is 0.61% for the sinks
and 0.44% for the sources, printed as stretch rows beside the mismatch rows,
and its output noise estimate from `.noise` is 3.8 pA/rtHz (sinks) and
6.6 pA/rtHz (sources) at 1 kHz. The planted fault
`tests/faults/generator_m1_units.patch` (M1H of the NMOS generator with 60
units instead of 6) fails the model row at every corner.

The project adds rows of its own, listed below.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Output current against VREF/R of a replica rhigh | at most 10% | 5.37% | ff_hot | extracted sinks | met |
| Change between two readings 50 us apart | at most 0.1% | 0.0009% | ss_hot | extracted sinks | met |
| NMOS generator middle node | at least 3.22 UT | 4.34 UT | ss_hot | extracted sinks | met |
| PMOS generator middle node | at least 3.22 UT | 3.74 UT | ss_hot | extracted sinks | met |
| NMOS generator M1 and M3 drain voltage | at least 4 UT | 0.98 UT | ff_hot | extracted sinks | missed |
| PMOS generator M1 and M3 drain voltage | at least 4 UT | 4.17 UT | ff_hot | extracted sinks | met |
| Start-up from the held zero-current state | at most 20 us | 12.8 us | ss_cold | extracted sinks | met |
| Start-up injector current with VREF at 0 V | at most 250 nA | 141 nA | ff_cold | schematic | met |
| Start-up branch current once running | at most 100 nA | 19.3 nA | ff_hot | schematic | met |
| Source booster loop phase margin, three ranges | at least 55 deg | 81.7 deg | ff_cold | extracted sinks | met |
| Idle pin current change, mid-rail to 0.25 V, code 11 | at most 0.75 nA | 0.61 nA | ff_hot | extracted sinks | met |
| Selection leakage of off lifts and clamps into active nodes | at most 0.25% | 0.042% | ff_hot | extracted sinks | met |

The drawn cells have configurations of their own (`signoff/nbias_gen.toml`,
`signoff/nsink_bank.toml`, `signoff/sink_boost.toml`), each with DRC, LVS,
extraction and one row on the block alone. All three end SIGNOFF PASS on the
same commit. The table below lists them.

| Cell | Area | Row on the block alone | Worst | Limit |
|---|---|---|---|---|
| nbias_gen | 15,288 um2 (limit 16,000) | 25 uA middle node in thermal voltages | 4.05 at ff_hot | at least 3.22 |
| nsink_bank | 96,308 um2 (limit 112,000) | sink pin current with every segment off | 0.037 nA at ff_hot | at most 2.5 nA |
| sink_boost | 19,736 um2 (limit 24,000) | supply current of one booster | 0.64 uA at ff_hot | at most 1 uA |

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

Three recorded runs are too long for CI or outside signoff and are kept in
`runs/`: `make crossings` runs the shortest bench of each block at four corner
crossings, `make mismatch-200` runs the mismatch bench with 200 samples, and
`make booster-offset` splits the sink booster's offset between its matched
pairs.
`make layout-plots` redraws the layout pictures in `doc/plots/`.
`make datasheet` reruns every bench behind the datasheet curves, the
200-sample mismatch run among them, and redraws the curves in `doc/plots/`.
It also writes the supply current with the range pins at mid-rail into
`doc/plots/usage_figures.txt`. Benches that feed no row are kept in
`doc/plots/datasheet.toml`, outside `signoff run`.

The serial trim register (`rtl/trim_register.sv`) is mapped to kit cells by
`make netlists`, which writes `build/logic/trim_register.spice`. Its
testbench runs on the RTL and on the kit-cell netlist with `make
trim-logic-bench` (the bench `trim_logic` of the macro configuration), and
`make flow-report` places and routes the register with the range decoder and
times both at the slow and fast corners.

The error model runs as the bench `model` of the macro configuration, for
example `signoff sim signoff/essmir.toml model --corner ff_hot`. Each run
folder keeps the model's parameters (`params.json`) and its curves
(`model_iv.txt`), and `python3 model/model_bench.py --refit FOLDER` fits the
model again from the simulations that a run left in FOLDER.

The trim search runs as the bench `trim_search`, one seeded mismatch sample
a run, for example `signoff sim signoff/essmir.toml trim_search --corner tt
--schematic -j 3`. A sample takes about 35 s on one core, in two ngspice runs,
and `python3 model/trim_search.py --refit FOLDER` reads its runs again.

## 3. Layout of the sources

The table below lists where each part lives.

| Path | Contents |
|---|---|
| `xschem/*.cir`, `xschem/*.sch` | leaf cells; each schematic is typed from its device list by `tools/type_schematic.py` |
| `spice/` | hand-written levels above the leaves (`vtoi`, `essmir_core`, the analog core with its trim inputs, and `essmir`, the core with the trim register) |
| `rtl/` | range decoder, serial trim register and the top that holds both for the flow (SystemVerilog), mapped to kit cells at build time |
| `benches/` | ngspice benches, the decoder and trim register testbenches, and the figure script |
| `flow/` | OpenROAD flow settings, constraints and corner timing script for the decoder and trim register |
| `layout/` | the script that draws nbias_gen, nsink_bank and sink_boost (unit rows, folded rows, upright segment rows, trim blocks and MIM capacitors), and the one that plots them |
| `rules/` | the project's own KLayout rules (latch-up tie distance, wide-metal spacing) |
| `tools/` | schematic typing, the bank device lists and the trim includes of the benches (each generated, with a test that holds the committed files equal), decoder and trim register netlists, the opened booster macro, the generated selection-leakage bench, crossing record, booster offset split and rule report scripts |
| `signoff/` | sign-off configurations (the macro and each drawn cell), the locked limits and the open list |
| `model/` | EKV error model, its characterisation and its command bench, and the trim search |
| `doc/` | datasheet, architecture, design review, design notes, and the datasheet curves with their script (`doc/plots/`) |
| `runs/` | records of runs too long for CI, each naming its make target |
| `tests/` | unit tests, test cases and planted faults |
