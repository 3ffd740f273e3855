# Crossings

Written by make crossings on commit de005af. Each case runs the benches loop, startup_bound, bias_points, compliance_25u, compliance_250n, boost, function once; the drawn cells are simulated from their extracted netlists and the others from their schematics.

## ss_cold at 1.32 V

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=115.44, unity_gain_mhz=6.4784, dc_gain_db=60.606 |
| startup_bound | injector_na=77.453, follower_leak_na=4.8367 |
| bias_points | nbias_v_ut=4.6114, pbias_v_ut=3.8113, nbias_diode_ut=9.6409, pbias_diode_ut=17.887 |
| compliance_25u | sink_mv=90, source_mv=220, sink_rout_mohm=623.07 |
| compliance_250n | sink_mv=152.5, source_mv=112.5, sink_rout_mohm=531.72 |
| boost | phase_margin_deg=66.045, unity_mhz=0.45564, dc_gain_db=50.186 |
| function | err_pct=0.69552, unit_err_pct=30.521, off_na=0.0020291, range_ratio=99.142, settle_pct=0.00013811, track_pct=2.0787 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | met, held at tt only | 0.695524 % (at most 1) at ss_cold vdd=1.32 |
| function | met | 0.695524 % (at most 1) at ss_cold vdd=1.32 |
| function_unit_typ | missed, held at tt only | 30.5211 % (at most 5) at ss_cold vdd=1.32 |
| function_off | met | 0.00202911 nA (at most 2.5) at ss_cold vdd=1.32 |
| range_ratio | met, stretch, gates nothing | 99.1423 (at least 97, at most 103) at ss_cold vdd=1.32 |
| sink_compliance_25u | met | 90 mV (at most 300) at ss_cold vdd=1.32 |
| source_compliance_25u | met | 220 mV (at most 300) at ss_cold vdd=1.32 |
| sink_compliance_250n | met | 152.5 mV (at most 250) at ss_cold vdd=1.32 |
| source_compliance_250n | met | 112.5 mV (at most 250) at ss_cold vdd=1.32 |
| sink_rout | met | 623.068 Mohm (at least 5) at ss_cold vdd=1.32 |
| sink_compliance_25u_stretch | met, stretch, gates nothing | 90 mV (at most 250) at ss_cold vdd=1.32 |
| source_compliance_25u_stretch | met, stretch, gates nothing | 220 mV (at most 250) at ss_cold vdd=1.32 |
| loop_phase_margin | met | 115.442 deg (at least 55) at ss_cold vdd=1.32 |
| boost_phase_margin | met | 66.0449 deg (at least 55) at ss_cold vdd=1.32 |
| output_tracking | met | 2.07865 % (at most 10) at ss_cold vdd=1.32 |
| range_settling | met | 0.000138111 % (at most 0.1) at ss_cold vdd=1.32 |
| nbias_middle_node | met | 4.61143 (at least 3.22) at ss_cold vdd=1.32 |
| pbias_middle_node | met | 3.81129 (at least 3.22) at ss_cold vdd=1.32 |
| nbias_diode_saturation | met | 9.64087 (at least 4) at ss_cold vdd=1.32 |
| pbias_diode_saturation | met | 17.8867 (at least 4) at ss_cold vdd=1.32 |
| startup_bound | met | 77.4529 nA (at most 250) at ss_cold vdd=1.32 |

## ff_hot at 1.08 V

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=68.832, unity_gain_mhz=6.6875, dc_gain_db=52.818 |
| startup_bound | injector_na=23.02, follower_leak_na=331.42 |
| bias_points | nbias_v_ut=4.4207, pbias_v_ut=3.9456, nbias_diode_ut=0.96637, pbias_diode_ut=4.1525 |
| compliance_25u | sink_mv=172.5, source_mv=285, sink_rout_mohm=79.212 |
| compliance_250n | sink_mv=277.5, source_mv=220, sink_rout_mohm=121.29 |
| boost | phase_margin_deg=76.434, unity_mhz=0.51065, dc_gain_db=41.409 |
| function | err_pct=0.81741, unit_err_pct=72.788, off_na=3.1354, range_ratio=98.469, settle_pct=4.6612e-06, track_pct=3.1026 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | met, held at tt only | 0.817406 % (at most 1) at ff_hot vdd=1.08 |
| function | met | 0.817406 % (at most 1) at ff_hot vdd=1.08 |
| function_unit_typ | missed, held at tt only | 72.7878 % (at most 5) at ff_hot vdd=1.08 |
| function_off | missed | 3.13539 nA (at most 2.5) at ff_hot vdd=1.08 |
| range_ratio | met, stretch, gates nothing | 98.4687 (at least 97, at most 103) at ff_hot vdd=1.08 |
| sink_compliance_25u | met | 172.5 mV (at most 300) at ff_hot vdd=1.08 |
| source_compliance_25u | met | 285 mV (at most 300) at ff_hot vdd=1.08 |
| sink_compliance_250n | missed | 277.5 mV (at most 250) at ff_hot vdd=1.08 |
| source_compliance_250n | met | 220 mV (at most 250) at ff_hot vdd=1.08 |
| sink_rout | met | 79.2117 Mohm (at least 5) at ff_hot vdd=1.08 |
| sink_compliance_25u_stretch | met, stretch, gates nothing | 172.5 mV (at most 250) at ff_hot vdd=1.08 |
| source_compliance_25u_stretch | missed, stretch, gates nothing | 285 mV (at most 250) at ff_hot vdd=1.08 |
| loop_phase_margin | met | 68.8315 deg (at least 55) at ff_hot vdd=1.08 |
| boost_phase_margin | met | 76.4344 deg (at least 55) at ff_hot vdd=1.08 |
| output_tracking | met | 3.10263 % (at most 10) at ff_hot vdd=1.08 |
| range_settling | met | 4.66124e-06 % (at most 0.1) at ff_hot vdd=1.08 |
| nbias_middle_node | met | 4.42069 (at least 3.22) at ff_hot vdd=1.08 |
| pbias_middle_node | met | 3.94561 (at least 3.22) at ff_hot vdd=1.08 |
| nbias_diode_saturation | missed | 0.966371 (at least 4) at ff_hot vdd=1.08 |
| pbias_diode_saturation | met | 4.15247 (at least 4) at ff_hot vdd=1.08 |
| startup_bound | met | 23.0196 nA (at most 250) at ff_hot vdd=1.08 |

## ff_cold at 1.08 V

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=100.92, unity_gain_mhz=9.5648, dc_gain_db=58.862 |
| startup_bound | injector_na=84.869, follower_leak_na=4.4877 |
| bias_points | nbias_v_ut=4.8979, pbias_v_ut=4.0819, nbias_diode_ut=7.377, pbias_diode_ut=13.724 |
| compliance_25u | sink_mv=97.5, source_mv=227.5, sink_rout_mohm=177.06 |
| compliance_250n | sink_mv=152.5, source_mv=122.5, sink_rout_mohm=270.7 |
| boost | phase_margin_deg=73.534, unity_mhz=0.7892, dc_gain_db=44.754 |
| function | err_pct=0.57934, unit_err_pct=16.351, off_na=0.021117, range_ratio=99.346, settle_pct=4.6656e-06, track_pct=1.6392 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | met, held at tt only | 0.579345 % (at most 1) at ff_cold vdd=1.08 |
| function | met | 0.579345 % (at most 1) at ff_cold vdd=1.08 |
| function_unit_typ | missed, held at tt only | 16.3506 % (at most 5) at ff_cold vdd=1.08 |
| function_off | met | 0.0211167 nA (at most 2.5) at ff_cold vdd=1.08 |
| range_ratio | met, stretch, gates nothing | 99.3456 (at least 97, at most 103) at ff_cold vdd=1.08 |
| sink_compliance_25u | met | 97.5 mV (at most 300) at ff_cold vdd=1.08 |
| source_compliance_25u | met | 227.5 mV (at most 300) at ff_cold vdd=1.08 |
| sink_compliance_250n | met | 152.5 mV (at most 250) at ff_cold vdd=1.08 |
| source_compliance_250n | met | 122.5 mV (at most 250) at ff_cold vdd=1.08 |
| sink_rout | met | 177.06 Mohm (at least 5) at ff_cold vdd=1.08 |
| sink_compliance_25u_stretch | met, stretch, gates nothing | 97.5 mV (at most 250) at ff_cold vdd=1.08 |
| source_compliance_25u_stretch | met, stretch, gates nothing | 227.5 mV (at most 250) at ff_cold vdd=1.08 |
| loop_phase_margin | met | 100.924 deg (at least 55) at ff_cold vdd=1.08 |
| boost_phase_margin | met | 73.5341 deg (at least 55) at ff_cold vdd=1.08 |
| output_tracking | met | 1.63922 % (at most 10) at ff_cold vdd=1.08 |
| range_settling | met | 4.66559e-06 % (at most 0.1) at ff_cold vdd=1.08 |
| nbias_middle_node | met | 4.89786 (at least 3.22) at ff_cold vdd=1.08 |
| pbias_middle_node | met | 4.08187 (at least 3.22) at ff_cold vdd=1.08 |
| nbias_diode_saturation | met | 7.37705 (at least 4) at ff_cold vdd=1.08 |
| pbias_diode_saturation | met | 13.7241 (at least 4) at ff_cold vdd=1.08 |
| startup_bound | met | 84.8692 nA (at most 250) at ff_cold vdd=1.08 |

## ss at 125 C, bcs passives

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=68.496, unity_gain_mhz=6.5123, dc_gain_db=54.11 |
| startup_bound | injector_na=25.199, follower_leak_na=72.888 |
| bias_points | nbias_v_ut=4.8879, pbias_v_ut=3.9982, nbias_diode_ut=2.2172, pbias_diode_ut=7.0321 |
| compliance_25u | sink_mv=172.5, source_mv=292.5, sink_rout_mohm=209.12 |
| compliance_250n | sink_mv=260, source_mv=215, sink_rout_mohm=166.85 |
| boost | phase_margin_deg=71.51, unity_mhz=0.47114, dc_gain_db=47.913 |
| function | err_pct=0.88657, unit_err_pct=71.897, off_na=2.6195, range_ratio=97.742, settle_pct=2.6643e-06, track_pct=2.5713 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | met, held at tt only | 0.886569 % (at most 1) at ss_hot_bcs |
| function | met | 0.886569 % (at most 1) at ss_hot_bcs |
| function_unit_typ | missed, held at tt only | 71.8973 % (at most 5) at ss_hot_bcs |
| function_off | missed | 2.61945 nA (at most 2.5) at ss_hot_bcs |
| range_ratio | met, stretch, gates nothing | 97.7423 (at least 97, at most 103) at ss_hot_bcs |
| sink_compliance_25u | met | 172.5 mV (at most 300) at ss_hot_bcs |
| source_compliance_25u | met | 292.5 mV (at most 300) at ss_hot_bcs |
| sink_compliance_250n | missed | 260 mV (at most 250) at ss_hot_bcs |
| source_compliance_250n | met | 215 mV (at most 250) at ss_hot_bcs |
| sink_rout | met | 209.124 Mohm (at least 5) at ss_hot_bcs |
| sink_compliance_25u_stretch | met, stretch, gates nothing | 172.5 mV (at most 250) at ss_hot_bcs |
| source_compliance_25u_stretch | missed, stretch, gates nothing | 292.5 mV (at most 250) at ss_hot_bcs |
| loop_phase_margin | met | 68.496 deg (at least 55) at ss_hot_bcs |
| boost_phase_margin | met | 71.5097 deg (at least 55) at ss_hot_bcs |
| output_tracking | met | 2.57129 % (at most 10) at ss_hot_bcs |
| range_settling | met | 2.66433e-06 % (at most 0.1) at ss_hot_bcs |
| nbias_middle_node | met | 4.88788 (at least 3.22) at ss_hot_bcs |
| pbias_middle_node | met | 3.99819 (at least 3.22) at ss_hot_bcs |
| nbias_diode_saturation | missed | 2.21718 (at least 4) at ss_hot_bcs |
| pbias_diode_saturation | met | 7.03209 (at least 4) at ss_hot_bcs |
| startup_bound | met | 25.1991 nA (at most 250) at ss_hot_bcs |

## Rows not met at a crossing

- function_off at ff_hot at 1.08 V: missed, 3.13539 nA (at most 2.5) at ff_hot vdd=1.08
- sink_compliance_250n at ff_hot at 1.08 V: missed, 277.5 mV (at most 250) at ff_hot vdd=1.08
- nbias_diode_saturation at ff_hot at 1.08 V: missed, 0.966371 (at least 4) at ff_hot vdd=1.08
- function_off at ss at 125 C, bcs passives: missed, 2.61945 nA (at most 2.5) at ss_hot_bcs
- sink_compliance_250n at ss at 125 C, bcs passives: missed, 260 mV (at most 250) at ss_hot_bcs
- nbias_diode_saturation at ss at 125 C, bcs passives: missed, 2.21718 (at least 4) at ss_hot_bcs
