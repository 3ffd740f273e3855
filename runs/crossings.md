# Crossings

Written by make crossings on commit c81f1e5. Each case runs the benches loop, startup_bound, bias_points, compliance_25u, compliance_250n, function once; the drawn cells are simulated from their extracted netlists and the others from their schematics.

## ss_cold at 1.32 V

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=115.44, unity_gain_mhz=6.4784, dc_gain_db=60.606 |
| startup_bound | injector_na=77.453, follower_leak_na=4.8367 |
| bias_points | nbias_v_ut=4.3209, pbias_v_ut=3.8113, nbias_diode_ut=9.4643, pbias_diode_ut=17.887 |
| compliance_25u | sink_mv=257.5, source_mv=220, sink_rout_mohm=3.088 |
| compliance_250n | sink_mv=182.5, source_mv=112.5, sink_rout_mohm=404.26 |
| function | err_pct=0.86772, unit_err_pct=32.093, off_na=0.0026335, range_ratio=99.359, settle_pct=0.00014444, track_pct=2.2245 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | met, held at tt only | 0.86772 % (at most 1) at ss_cold vdd=1.32 |
| function | met | 0.86772 % (at most 1) at ss_cold vdd=1.32 |
| function_unit_typ | missed, held at tt only | 32.0935 % (at most 5) at ss_cold vdd=1.32 |
| function_off | met | 0.0026335 nA (at most 2.5) at ss_cold vdd=1.32 |
| range_ratio | met | 99.3593 (at least 97, at most 103) at ss_cold vdd=1.32 |
| sink_compliance_25u | met | 257.5 mV (at most 300) at ss_cold vdd=1.32 |
| source_compliance_25u | met | 220 mV (at most 300) at ss_cold vdd=1.32 |
| sink_compliance_250n | met | 182.5 mV (at most 250) at ss_cold vdd=1.32 |
| source_compliance_250n | met | 112.5 mV (at most 250) at ss_cold vdd=1.32 |
| sink_rout | missed | 3.08805 Mohm (at least 5) at ss_cold vdd=1.32 |
| sink_compliance_25u_stretch | missed | 257.5 mV (at most 250) at ss_cold vdd=1.32 |
| source_compliance_25u_stretch | met | 220 mV (at most 250) at ss_cold vdd=1.32 |
| loop_phase_margin | met | 115.442 deg (at least 55) at ss_cold vdd=1.32 |
| output_tracking | met | 2.22446 % (at most 10) at ss_cold vdd=1.32 |
| range_settling | met | 0.000144444 % (at most 0.1) at ss_cold vdd=1.32 |
| nbias_middle_node | met | 4.3209 (at least 3.22) at ss_cold vdd=1.32 |
| pbias_middle_node | met | 3.81129 (at least 3.22) at ss_cold vdd=1.32 |
| nbias_diode_saturation | met | 9.46435 (at least 4) at ss_cold vdd=1.32 |
| pbias_diode_saturation | met | 17.8867 (at least 4) at ss_cold vdd=1.32 |
| startup_bound | met | 77.4529 nA (at most 250) at ss_cold vdd=1.32 |

## ff_hot at 1.08 V

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=68.832, unity_gain_mhz=6.6875, dc_gain_db=52.818 |
| startup_bound | injector_na=23.02, follower_leak_na=331.42 |
| bias_points | nbias_v_ut=4.2154, pbias_v_ut=3.9456, nbias_diode_ut=1.0641, pbias_diode_ut=4.1525 |
| compliance_25u | sink_mv=302.5, source_mv=285, sink_rout_mohm=1.0276 |
| compliance_250n | sink_mv=290, source_mv=220, sink_rout_mohm=101.87 |
| function | err_pct=1.7892, unit_err_pct=72.705, off_na=2.9278, range_ratio=98.516, settle_pct=1.0599e-05, track_pct=3.0531 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | missed, held at tt only | 1.78917 % (at most 1) at ff_hot vdd=1.08 |
| function | missed | 1.78917 % (at most 1) at ff_hot vdd=1.08 |
| function_unit_typ | missed, held at tt only | 72.7047 % (at most 5) at ff_hot vdd=1.08 |
| function_off | missed | 2.92775 nA (at most 2.5) at ff_hot vdd=1.08 |
| range_ratio | met | 98.5158 (at least 97, at most 103) at ff_hot vdd=1.08 |
| sink_compliance_25u | missed | 302.5 mV (at most 300) at ff_hot vdd=1.08 |
| source_compliance_25u | met | 285 mV (at most 300) at ff_hot vdd=1.08 |
| sink_compliance_250n | missed | 290 mV (at most 250) at ff_hot vdd=1.08 |
| source_compliance_250n | met | 220 mV (at most 250) at ff_hot vdd=1.08 |
| sink_rout | missed | 1.02756 Mohm (at least 5) at ff_hot vdd=1.08 |
| sink_compliance_25u_stretch | missed | 302.5 mV (at most 250) at ff_hot vdd=1.08 |
| source_compliance_25u_stretch | missed | 285 mV (at most 250) at ff_hot vdd=1.08 |
| loop_phase_margin | met | 68.8315 deg (at least 55) at ff_hot vdd=1.08 |
| output_tracking | met | 3.05308 % (at most 10) at ff_hot vdd=1.08 |
| range_settling | met | 1.0599e-05 % (at most 0.1) at ff_hot vdd=1.08 |
| nbias_middle_node | met | 4.2154 (at least 3.22) at ff_hot vdd=1.08 |
| pbias_middle_node | met | 3.94561 (at least 3.22) at ff_hot vdd=1.08 |
| nbias_diode_saturation | missed | 1.06411 (at least 4) at ff_hot vdd=1.08 |
| pbias_diode_saturation | met | 4.15247 (at least 4) at ff_hot vdd=1.08 |
| startup_bound | met | 23.0196 nA (at most 250) at ff_hot vdd=1.08 |

## ff_cold at 1.08 V

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=100.92, unity_gain_mhz=9.5648, dc_gain_db=58.862 |
| startup_bound | injector_na=84.869, follower_leak_na=4.4877 |
| bias_points | nbias_v_ut=4.6149, pbias_v_ut=4.0819, nbias_diode_ut=7.378, pbias_diode_ut=13.724 |
| compliance_25u | sink_mv=197.5, source_mv=227.5, sink_rout_mohm=1.6412 |
| compliance_250n | sink_mv=160, source_mv=122.5, sink_rout_mohm=206.89 |
| function | err_pct=0.92632, unit_err_pct=16.491, off_na=0.026843, range_ratio=99.346, settle_pct=2.4288e-05, track_pct=3.9304 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | met, held at tt only | 0.926318 % (at most 1) at ff_cold vdd=1.08 |
| function | met | 0.926318 % (at most 1) at ff_cold vdd=1.08 |
| function_unit_typ | missed, held at tt only | 16.4905 % (at most 5) at ff_cold vdd=1.08 |
| function_off | met | 0.0268428 nA (at most 2.5) at ff_cold vdd=1.08 |
| range_ratio | met | 99.3462 (at least 97, at most 103) at ff_cold vdd=1.08 |
| sink_compliance_25u | met | 197.5 mV (at most 300) at ff_cold vdd=1.08 |
| source_compliance_25u | met | 227.5 mV (at most 300) at ff_cold vdd=1.08 |
| sink_compliance_250n | met | 160 mV (at most 250) at ff_cold vdd=1.08 |
| source_compliance_250n | met | 122.5 mV (at most 250) at ff_cold vdd=1.08 |
| sink_rout | missed | 1.64123 Mohm (at least 5) at ff_cold vdd=1.08 |
| sink_compliance_25u_stretch | met | 197.5 mV (at most 250) at ff_cold vdd=1.08 |
| source_compliance_25u_stretch | met | 227.5 mV (at most 250) at ff_cold vdd=1.08 |
| loop_phase_margin | met | 100.924 deg (at least 55) at ff_cold vdd=1.08 |
| output_tracking | met | 3.93039 % (at most 10) at ff_cold vdd=1.08 |
| range_settling | met | 2.42884e-05 % (at most 0.1) at ff_cold vdd=1.08 |
| nbias_middle_node | met | 4.61488 (at least 3.22) at ff_cold vdd=1.08 |
| pbias_middle_node | met | 4.08187 (at least 3.22) at ff_cold vdd=1.08 |
| nbias_diode_saturation | met | 7.378 (at least 4) at ff_cold vdd=1.08 |
| pbias_diode_saturation | met | 13.7241 (at least 4) at ff_cold vdd=1.08 |
| startup_bound | met | 84.8692 nA (at most 250) at ff_cold vdd=1.08 |

## ss at 125 C, bcs passives

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=68.496, unity_gain_mhz=6.5123, dc_gain_db=54.11 |
| startup_bound | injector_na=25.199, follower_leak_na=72.888 |
| bias_points | nbias_v_ut=4.6567, pbias_v_ut=3.9982, nbias_diode_ut=2.2572, pbias_diode_ut=7.0321 |
| compliance_25u | sink_mv=305, source_mv=292.5, sink_rout_mohm=1.0944 |
| compliance_250n | sink_mv=270, source_mv=215, sink_rout_mohm=130.89 |
| function | err_pct=1.804, unit_err_pct=72.083, off_na=2.4461, range_ratio=97.781, settle_pct=2.2844e-06, track_pct=2.6821 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | missed, held at tt only | 1.80398 % (at most 1) at ss_hot_bcs |
| function | missed | 1.80398 % (at most 1) at ss_hot_bcs |
| function_unit_typ | missed, held at tt only | 72.0831 % (at most 5) at ss_hot_bcs |
| function_off | met | 2.4461 nA (at most 2.5) at ss_hot_bcs |
| range_ratio | met | 97.7815 (at least 97, at most 103) at ss_hot_bcs |
| sink_compliance_25u | missed | 305 mV (at most 300) at ss_hot_bcs |
| source_compliance_25u | met | 292.5 mV (at most 300) at ss_hot_bcs |
| sink_compliance_250n | missed | 270 mV (at most 250) at ss_hot_bcs |
| source_compliance_250n | met | 215 mV (at most 250) at ss_hot_bcs |
| sink_rout | missed | 1.09444 Mohm (at least 5) at ss_hot_bcs |
| sink_compliance_25u_stretch | missed | 305 mV (at most 250) at ss_hot_bcs |
| source_compliance_25u_stretch | missed | 292.5 mV (at most 250) at ss_hot_bcs |
| loop_phase_margin | met | 68.496 deg (at least 55) at ss_hot_bcs |
| output_tracking | met | 2.68214 % (at most 10) at ss_hot_bcs |
| range_settling | met | 2.28442e-06 % (at most 0.1) at ss_hot_bcs |
| nbias_middle_node | met | 4.65672 (at least 3.22) at ss_hot_bcs |
| pbias_middle_node | met | 3.99818 (at least 3.22) at ss_hot_bcs |
| nbias_diode_saturation | missed | 2.25724 (at least 4) at ss_hot_bcs |
| pbias_diode_saturation | met | 7.03209 (at least 4) at ss_hot_bcs |
| startup_bound | met | 25.1991 nA (at most 250) at ss_hot_bcs |

## Rows not met at a crossing

- sink_rout at ss_cold at 1.32 V: missed, 3.08805 Mohm (at least 5) at ss_cold vdd=1.32
- sink_compliance_25u_stretch at ss_cold at 1.32 V: missed, 257.5 mV (at most 250) at ss_cold vdd=1.32
- function at ff_hot at 1.08 V: missed, 1.78917 % (at most 1) at ff_hot vdd=1.08
- function_off at ff_hot at 1.08 V: missed, 2.92775 nA (at most 2.5) at ff_hot vdd=1.08
- sink_compliance_25u at ff_hot at 1.08 V: missed, 302.5 mV (at most 300) at ff_hot vdd=1.08
- sink_compliance_250n at ff_hot at 1.08 V: missed, 290 mV (at most 250) at ff_hot vdd=1.08
- sink_rout at ff_hot at 1.08 V: missed, 1.02756 Mohm (at least 5) at ff_hot vdd=1.08
- sink_compliance_25u_stretch at ff_hot at 1.08 V: missed, 302.5 mV (at most 250) at ff_hot vdd=1.08
- source_compliance_25u_stretch at ff_hot at 1.08 V: missed, 285 mV (at most 250) at ff_hot vdd=1.08
- nbias_diode_saturation at ff_hot at 1.08 V: missed, 1.06411 (at least 4) at ff_hot vdd=1.08
- sink_rout at ff_cold at 1.08 V: missed, 1.64123 Mohm (at least 5) at ff_cold vdd=1.08
- function at ss at 125 C, bcs passives: missed, 1.80398 % (at most 1) at ss_hot_bcs
- sink_compliance_25u at ss at 125 C, bcs passives: missed, 305 mV (at most 300) at ss_hot_bcs
- sink_compliance_250n at ss at 125 C, bcs passives: missed, 270 mV (at most 250) at ss_hot_bcs
- sink_rout at ss at 125 C, bcs passives: missed, 1.09444 Mohm (at least 5) at ss_hot_bcs
- sink_compliance_25u_stretch at ss at 125 C, bcs passives: missed, 305 mV (at most 250) at ss_hot_bcs
- source_compliance_25u_stretch at ss at 125 C, bcs passives: missed, 292.5 mV (at most 250) at ss_hot_bcs
- nbias_diode_saturation at ss at 125 C, bcs passives: missed, 2.25724 (at least 4) at ss_hot_bcs
