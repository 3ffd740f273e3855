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

The table below is `spec/table.md` of `signoff run signoff/essmir.toml` in
`make test` of `.ci/run` on a fresh clone of commit 3b7c056, with an empty
HOME beside a copy of `../shared`; `make test` took 5074 s of that run on
this 8-core machine, over the 30 minutes it is meant to keep (row
`ci_run_time` in `signoff/pending`). nbias_gen, nsink_bank and sink_boost were simulated
from Magic's capacitance-only extraction of their drawn layouts, and the
other blocks from their schematics, with estimated wire loads between
blocks. signoff's own table words every row of this configuration "on the
schematic"; the netlists in its run folders show the extracted drawn cells
in every bench of the macro. The rows come in the order of the
configuration: the specification's, then the project's own. Rows marked
missed are listed with their reasons and recorded attempts in
`signoff/pending`, and the configuration ends SIGNOFF OPEN. The trim figures
are explained in section 7 of the datasheet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, worst output error at 0.3 V from rail, three ranges, typical | at most 1 | 0.0045032 | % | tt | 0.0045032 | 0.0045032 | met on the schematic |
| Whole circuit, worst output error at 0.3 V from rail, three ranges | at most 1 | 0.15505 | % | ff_hot | 0.0024091 | 0.15505 | met on the schematic |
| Whole circuit, worst output error against 0.25, 2.5 or 25 uA at mid-rail, typical | at most 5 | 2.3644 | % | tt | 2.3644 | 2.3644 | met on the schematic |
| Whole circuit, largest output current with the scaler off (code 11) | at most 2.5 | 0.99367 | nA | ff_hot | 0.001023 | 0.99367 | met on the schematic |
| Ratio of the 25 uA range to the 0.25 uA range, worst output | at least 97, at most 103 | 97.566 |  | ss_hot | 97.566 | 99.344 | met on the schematic (stretch) |
| Sink compliance, 1% from mid-rail value, 25 uA range | at most 300 | 239.74 | mV | ff_hot | 118.06 | 239.74 | met on the schematic |
| Source compliance, 1% from mid-rail value, 25 uA range | at most 300 | 208.54 | mV | ff_hot | 119.62 | 208.54 | met on the schematic |
| Sink compliance, 1% from mid-rail value, 0.25 uA range | at most 250 | 186.7 | mV | ff_hot | 97.002 | 186.7 | met on the schematic |
| Source compliance, 1% from mid-rail value, 0.25 uA range | at most 250 | 142.24 | mV | ff_hot | 80.622 | 142.24 | met on the schematic |
| Sink output resistance at mid-rail, 25 uA range, worst output | at least 5 | 114.83 | Mohm | ff_hot | 114.83 | 541.72 | met on the schematic |
| Sink compliance at 0.25 V, 25 uA range | at most 250 | 239.74 | mV | ff_hot | 118.06 | 239.74 | met on the schematic (stretch) |
| Source compliance at 0.25 V, 25 uA range | at most 250 | 208.54 | mV | ff_hot | 119.62 | 208.54 | met on the schematic (stretch) |
| Sink output-to-output mismatch sigma, 2.5 uA range, 27 C | at most 1 | 0.7259 | % | tt, sigma of 40 samples | 0.7259 | 0.7259 | met on the schematic |
| Source output-to-output mismatch sigma, 2.5 uA range, 27 C | at most 1 | 0.41032 | % | tt, sigma of 40 samples | 0.41032 | 0.41032 | met on the schematic |
| V-to-I converter loop phase margin | at least 55 | 68.486 | deg | ff_hot | 68.486 | 114.39 | met on the schematic |
| Sink cascode booster loop phase margin, 25 uA range, pin at mid-rail and 0.3 V | at least 55 | 74.239 | deg | ff_cold | 74.239 | 82.958 | met on the schematic |
| Time for the master current to reach 90%, from the start of a 10 us supply ramp | at most 20 | 10.336 | us | ss_cold | 4.8854 | 10.336 | met on the schematic |
| Supply current less output currents, 2.5 uA range | at most 35 | 22.324 | uA | tt | 22.324 | 22.324 | met on the schematic |
| EKV model compliance against transistor compliance | at most 30 | 28.06 | mV | ss_cold | 8.542 | 28.06 | met on the schematic |
| Range decoder bench failures against its model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after power-up in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 5.1818 | ns | tt | 5.1818 | 5.1818 | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1804 | ns | tt | 0.1804 | 0.1804 | met |
| Detailed-route violations of the routed decoder | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output current at mid-rail against VREF/R of a replica rhigh, worst output and range | at most 10 | 5.095 | % | ff_hot | 0.93231 | 5.095 | met on the schematic |
| Change between two mid-rail readings 50 us apart at the end of each range dwell | at most 0.1 | 0.0015363 | % | ss_hot | 7.2439e-05 | 0.0015363 | met on the schematic |
| NMOS generator middle node V in thermal voltages, lowest range (ln 25 = 3.22 for IF/IR = 25) | at least 3.22 | 4.3429 |  | ss_hot | 4.3429 | 4.9131 | met on the schematic |
| PMOS generator middle node in thermal voltages, lowest range | at least 3.22 | 3.7421 |  | ss_hot | 3.7421 | 4.0964 | met on the schematic |
| NMOS generator M1 and M3 drain-source voltage in thermal voltages, lowest range | at least 4 | 0.97051 |  | ff_hot | 0.97051 | 9.6171 | missed on the schematic |
| PMOS generator M1 and M3 source-drain voltage in thermal voltages, lowest range | at least 4 | 4.1544 |  | ff_hot | 4.1544 | 17.86 | met on the schematic |
| Time for VR to reach 0.9 VREF from the zero-current state at full supply | at most 20 | 12.765 | us | ss_cold | 0.17533 | 12.765 | met on the schematic |
| Start-up injector drain current with VREF held at 0 V, 10% of the master current | at most 250 | 140.69 | nA | ff_cold | 1.9473 | 140.69 | met on the schematic |
| Start-up branch current once the converter runs | at most 100 | 19.315 | nA | ff_hot | 0.0046875 | 19.315 | met on the schematic |
| Source booster loop phase margin, worst of the three ranges with the pin at mid-rail and 0.3 V from VDD, and 0.25 V on the 0.25 uA range | at least 55 | 81.233 | deg | ff_cold | 81.233 | 84.423 | met on the schematic |
| Sink booster loop phase margin on the 0.25 uA range at trim codes 0 and 31, pin at mid-rail, the range with the least margin at code 16 | at least 55 | 74 | deg | ff_cold | 74 | 82.875 | met on the schematic |
| Source booster loop phase margin on the 0.25 uA range at trim codes 0 and 31, pin at mid-rail, the range with the least margin at code 16 | at least 55 | 81.136 | deg | ff_cold | 81.136 | 84.302 | met on the schematic |
| Change of the pin current from mid-rail to 0.25 V from the rail with every segment idle (code 11), 0.3% of 0.25 uA | at most 0.75 | 0.60877 | nA | ff_hot | 0.35093 | 0.60877 | met on the schematic |
| Current added to an active middle node or generator line by the off lifts and clamps, in percent of that segment's current | at most 0.25 | 0.042099 | % | ff_hot | 0.042099 | 0.042099 | met on the schematic |
| Trim register bench failures against its model, RTL and kit cells | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown trim register outputs and SDO after power-up and a mid-frame reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Smallest trim step of any output on any range, in percent of the untrimmed output | at least 0.2 | 0.2067 | % | ss_cold | 0.2067 | 0.22061 | met on the schematic |
| Largest trim step of any output on any range, in percent of the untrimmed output | at most 0.25 | 0.23443 | % | ff_hot | 0.22134 | 0.23443 | met on the schematic |
| Output at trim code 16 against the untrimmed four-unit bottom at the same bias, worst output and range | at most 0.25 | 0.33931 | % | ss_hot | 0.15256 | 0.33931 | missed on the schematic |
| Worst trim DNL of any output on any range, codes from the bit weights | at most 0.5 | 0.26084 | LSB | ss_hot | 0.18701 | 0.26084 | met on the schematic |
| Worst trim INL of any output on any range against the line from code 0 to code 31 | at most 1 | 0.22878 | LSB | ff_hot | 0.10781 | 0.22878 | met on the schematic |
| Worst trim DNL over seeded mismatch samples | at most 0.5 | 0.28761 | LSB | tt sample 3 | 0.23829 | 0.28761 | met on the schematic |
| Worst trim INL over seeded mismatch samples | at most 1 | 0.19039 | LSB | tt sample 1 | 0.14386 | 0.19039 | met on the schematic |
| Frame shifted through the transistor-level trim register: worst output change against its code change | at most 2 |  | LSB |  |  |  | not measured |
| Output at code 0 against the fixed bottom alone, the leakage of the off trim cells and their switches, in percent of the output | at most 0.25 | 0.12625 | % | ff_hot | 0.12625 | 0.12625 | met on the schematic |
| Sink compliance on the 25 uA range, worst of trim codes 0 and 31 | at most 300 | 232.5 | mV | ff_hot | 187.5 | 232.5 | met on the schematic |
| Source compliance on the 25 uA range, worst of trim codes 0 and 31 | at most 300 | 207.5 | mV | ff_hot | 195 | 207.5 | met on the schematic |
| Sink compliance on the 0.25 uA range, worst of trim codes 0 and 31 | at most 250 | 177.5 | mV | ff_hot | 157.5 | 177.5 | met on the schematic |
| Source compliance on the 0.25 uA range, worst of trim codes 0 and 31 | at most 250 | 132.5 | mV | ff_hot | 125 | 132.5 | met on the schematic |
| EKV model, sink output-to-output mismatch sigma, 2.5 uA range, 27 C | at most 1 | 0.5418 | % | tt | 0.5418 | 0.5418 | met on the schematic (stretch) |
| EKV model, source output-to-output mismatch sigma, 2.5 uA range, 27 C | at most 1 | 0.3893 | % | tt | 0.3893 | 0.3893 | met on the schematic (stretch) |
| EKV model, sink output-to-output sigma after trimming to the bank mean, 2.5 uA range, 27 C | at most 0.15 | 0.09094 | % | tt | 0.09094 | 0.09094 | met on the schematic (stretch) |
| EKV model, source output-to-output sigma after trimming to the bank mean, 2.5 uA range, 27 C | at most 0.15 | 0.0915 | % | tt | 0.0915 | 0.0915 | met on the schematic (stretch) |
| Sink output-to-output sigma after the trim search, 2.5 uA range, 27 C | at most 0.15 | 0.09053 | % | tt, sigma of 40 samples | 0.09053 | 0.09053 | met on the schematic |
| Source output-to-output sigma after the trim search, 2.5 uA range, 27 C | at most 0.15 | 0.090247 | % | tt, sigma of 40 samples | 0.090247 | 0.090247 | met on the schematic |
| Outputs whose best code is 0 or 31 and still more than half a step from the bank mean, every sample | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |

The code 11 row reads every pin at mid-rail and at 0.3 V from its own rail.
The source pins' leakage rises as a pin moves towards VSS, and a sink pin held
near VSS passes current out of the pin.

The error model (`model/essmir_model.py`) takes a regulated segment on every
range for both banks, with each booster's transfer characterised at each
corner; its rows are the model rows of the table above. The planted fault
`tests/faults/generator_m1_units.patch` (M1H of the NMOS generator with 60
units instead of 6) fails the model row at every corner.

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
nsink_bank. The sink bank's configuration also runs its trim cells alone on
ideal lines (`benches/nsink_trim.sp`): steps of 0.216 to 0.238% and a DNL of
at most 0.30 LSB over the corners, extracted ({commit}), and the planted trim
fault `tests/faults/trim_bit_doubled.patch` is judged there. The own rules in `rules/essmir_own.drc` find no marker in any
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
