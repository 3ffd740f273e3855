# Crossings

Written by make crossings on commit 3b0d890. Each case runs the benches loop, startup_bound, bias_points, compliance_25u, compliance_250n, boost, function once; the drawn cells are simulated from their extracted netlists and the others from their schematics.

## ss_cold at 1.32 V

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=115.44, unity_gain_mhz=6.4784, dc_gain_db=60.606 |
| startup_bound | injector_na=77.453, follower_leak_na=4.8367 |
| bias_points | nbias_v_ut=4.6116, pbias_v_ut=3.8114, nbias_diode_ut=9.6409, pbias_diode_ut=17.887 |
| compliance_25u | sink_mv=97.5, source_mv=100, sink_rout_mohm=317.73 |
| compliance_250n | sink_mv=92.5, source_mv=72.5, sink_rout_mohm=40452 |
| boost | phase_margin_deg=82.817, unity_mhz=0.079877, dc_gain_db=42.034, source_margin_deg=83.72, source_unity_mhz=0.062055, source_dc_gain_db=57.329 |
| function | err_pct=0.00824, unit_err_pct=30.501, off_na=0.00053032, range_ratio=99.287, settle_pct=0.00016553, track_pct=2.0067 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | met, held at tt only | 0.00824001 % (at most 1) at ss_cold vdd=1.32 |
| function | met | 0.00824001 % (at most 1) at ss_cold vdd=1.32 |
| function_unit_typ | missed, held at tt only | 30.5007 % (at most 5) at ss_cold vdd=1.32 |
| function_off | met | 0.000530317 nA (at most 2.5) at ss_cold vdd=1.32 |
| range_ratio | met, stretch, gates nothing | 99.2867 (at least 97, at most 103) at ss_cold vdd=1.32 |
| sink_compliance_25u | met | 97.5 mV (at most 300) at ss_cold vdd=1.32 |
| source_compliance_25u | met | 100 mV (at most 300) at ss_cold vdd=1.32 |
| sink_compliance_250n | met | 92.5 mV (at most 250) at ss_cold vdd=1.32 |
| source_compliance_250n | met | 72.5 mV (at most 250) at ss_cold vdd=1.32 |
| sink_rout | met | 317.733 Mohm (at least 5) at ss_cold vdd=1.32 |
| sink_compliance_25u_stretch | met, stretch, gates nothing | 97.5 mV (at most 250) at ss_cold vdd=1.32 |
| source_compliance_25u_stretch | met, stretch, gates nothing | 100 mV (at most 250) at ss_cold vdd=1.32 |
| loop_phase_margin | met | 115.442 deg (at least 55) at ss_cold vdd=1.32 |
| boost_phase_margin | met | 82.8172 deg (at least 55) at ss_cold vdd=1.32 |
| output_tracking | met | 2.00673 % (at most 10) at ss_cold vdd=1.32 |
| range_settling | met | 0.000165532 % (at most 0.1) at ss_cold vdd=1.32 |
| nbias_middle_node | met | 4.61164 (at least 3.22) at ss_cold vdd=1.32 |
| pbias_middle_node | met | 3.81142 (at least 3.22) at ss_cold vdd=1.32 |
| nbias_diode_saturation | met | 9.6409 (at least 4) at ss_cold vdd=1.32 |
| pbias_diode_saturation | met | 17.8867 (at least 4) at ss_cold vdd=1.32 |
| startup_bound | met | 77.4529 nA (at most 250) at ss_cold vdd=1.32 |
| source_boost_phase_margin | met | 83.7197 deg (at least 55) at ss_cold vdd=1.32 |

## ff_hot at 1.08 V

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=68.832, unity_gain_mhz=6.6875, dc_gain_db=52.818 |
| startup_bound | injector_na=23.02, follower_leak_na=331.42 |
| bias_points | nbias_v_ut=4.4275, pbias_v_ut=3.9459, nbias_diode_ut=0.96889, pbias_diode_ut=4.1548 |
| compliance_25u | sink_mv=235, source_mv=232.5, sink_rout_mohm=68.906 |
| compliance_250n | sink_mv=175, source_mv=132.5, sink_rout_mohm=6900.6 |
| boost | phase_margin_deg=80.072, unity_mhz=0.13903, dc_gain_db=28.908, source_margin_deg=83.169, source_unity_mhz=0.072226, source_dc_gain_db=31.226 |
| function | err_pct=0.17605, unit_err_pct=75.587, off_na=0.82026, range_ratio=97.957, settle_pct=0.00018525, track_pct=4.7729 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | met, held at tt only | 0.176047 % (at most 1) at ff_hot vdd=1.08 |
| function | met | 0.176047 % (at most 1) at ff_hot vdd=1.08 |
| function_unit_typ | missed, held at tt only | 75.587 % (at most 5) at ff_hot vdd=1.08 |
| function_off | met | 0.820257 nA (at most 2.5) at ff_hot vdd=1.08 |
| range_ratio | met, stretch, gates nothing | 97.957 (at least 97, at most 103) at ff_hot vdd=1.08 |
| sink_compliance_25u | met | 235 mV (at most 300) at ff_hot vdd=1.08 |
| source_compliance_25u | met | 232.5 mV (at most 300) at ff_hot vdd=1.08 |
| sink_compliance_250n | met | 175 mV (at most 250) at ff_hot vdd=1.08 |
| source_compliance_250n | met | 132.5 mV (at most 250) at ff_hot vdd=1.08 |
| sink_rout | met | 68.9064 Mohm (at least 5) at ff_hot vdd=1.08 |
| sink_compliance_25u_stretch | met, stretch, gates nothing | 235 mV (at most 250) at ff_hot vdd=1.08 |
| source_compliance_25u_stretch | met, stretch, gates nothing | 232.5 mV (at most 250) at ff_hot vdd=1.08 |
| loop_phase_margin | met | 68.8315 deg (at least 55) at ff_hot vdd=1.08 |
| boost_phase_margin | met | 80.0715 deg (at least 55) at ff_hot vdd=1.08 |
| output_tracking | met | 4.77291 % (at most 10) at ff_hot vdd=1.08 |
| range_settling | met | 0.000185249 % (at most 0.1) at ff_hot vdd=1.08 |
| nbias_middle_node | met | 4.42745 (at least 3.22) at ff_hot vdd=1.08 |
| pbias_middle_node | met | 3.94593 (at least 3.22) at ff_hot vdd=1.08 |
| nbias_diode_saturation | missed | 0.968887 (at least 4) at ff_hot vdd=1.08 |
| pbias_diode_saturation | met | 4.1548 (at least 4) at ff_hot vdd=1.08 |
| startup_bound | met | 23.0196 nA (at most 250) at ff_hot vdd=1.08 |
| source_boost_phase_margin | met | 83.1695 deg (at least 55) at ff_hot vdd=1.08 |

## ff_cold at 1.08 V

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=100.92, unity_gain_mhz=9.5648, dc_gain_db=58.862 |
| startup_bound | injector_na=84.869, follower_leak_na=4.4877 |
| bias_points | nbias_v_ut=4.8999, pbias_v_ut=4.0823, nbias_diode_ut=7.3773, pbias_diode_ut=13.724 |
| compliance_25u | sink_mv=110, source_mv=125, sink_rout_mohm=547.79 |
| compliance_250n | sink_mv=100, source_mv=77.5, sink_rout_mohm=39223 |
| boost | phase_margin_deg=74.02, unity_mhz=0.21156, dc_gain_db=54.267, source_margin_deg=82.069, source_unity_mhz=0.11117, source_dc_gain_db=53.224 |
| function | err_pct=0.0024018, unit_err_pct=16.26, off_na=0.0055171, range_ratio=99.31, settle_pct=6.5036e-05, track_pct=1.5599 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | met, held at tt only | 0.00240182 % (at most 1) at ff_cold vdd=1.08 |
| function | met | 0.00240182 % (at most 1) at ff_cold vdd=1.08 |
| function_unit_typ | missed, held at tt only | 16.2598 % (at most 5) at ff_cold vdd=1.08 |
| function_off | met | 0.00551712 nA (at most 2.5) at ff_cold vdd=1.08 |
| range_ratio | met, stretch, gates nothing | 99.3098 (at least 97, at most 103) at ff_cold vdd=1.08 |
| sink_compliance_25u | met | 110 mV (at most 300) at ff_cold vdd=1.08 |
| source_compliance_25u | met | 125 mV (at most 300) at ff_cold vdd=1.08 |
| sink_compliance_250n | met | 100 mV (at most 250) at ff_cold vdd=1.08 |
| source_compliance_250n | met | 77.5 mV (at most 250) at ff_cold vdd=1.08 |
| sink_rout | met | 547.786 Mohm (at least 5) at ff_cold vdd=1.08 |
| sink_compliance_25u_stretch | met, stretch, gates nothing | 110 mV (at most 250) at ff_cold vdd=1.08 |
| source_compliance_25u_stretch | met, stretch, gates nothing | 125 mV (at most 250) at ff_cold vdd=1.08 |
| loop_phase_margin | met | 100.924 deg (at least 55) at ff_cold vdd=1.08 |
| boost_phase_margin | met | 74.0196 deg (at least 55) at ff_cold vdd=1.08 |
| output_tracking | met | 1.55991 % (at most 10) at ff_cold vdd=1.08 |
| range_settling | met | 6.50364e-05 % (at most 0.1) at ff_cold vdd=1.08 |
| nbias_middle_node | met | 4.89986 (at least 3.22) at ff_cold vdd=1.08 |
| pbias_middle_node | met | 4.08234 (at least 3.22) at ff_cold vdd=1.08 |
| nbias_diode_saturation | met | 7.37727 (at least 4) at ff_cold vdd=1.08 |
| pbias_diode_saturation | met | 13.7242 (at least 4) at ff_cold vdd=1.08 |
| startup_bound | met | 84.8692 nA (at most 250) at ff_cold vdd=1.08 |
| source_boost_phase_margin | met | 82.069 deg (at least 55) at ff_cold vdd=1.08 |

## ss at 125 C, bcs passives

| Bench | Figures |
|---|---|
| loop | phase_margin_deg=68.496, unity_gain_mhz=6.5123, dc_gain_db=54.11 |
| startup_bound | injector_na=25.199, follower_leak_na=72.888 |
| bias_points | nbias_v_ut=4.8879, pbias_v_ut=3.9983, nbias_diode_ut=2.2173, pbias_diode_ut=7.0322 |
| compliance_25u | sink_mv=232.5, source_mv=265, sink_rout_mohm=119.38 |
| compliance_250n | sink_mv=172.5, source_mv=135, sink_rout_mohm=14626 |
| boost | phase_margin_deg=79.543, unity_mhz=0.14178, dc_gain_db=36.182, source_margin_deg=82.226, source_unity_mhz=0.077594, source_dc_gain_db=11.494 |
| function | err_pct=0.33493, unit_err_pct=71.751, off_na=0.68431, range_ratio=97.977, settle_pct=0.0007843, track_pct=2.4841 |

| Row | Verdict | Figure |
|---|---|---|
| function_typ | met, held at tt only | 0.334928 % (at most 1) at ss_hot_bcs |
| function | met | 0.334928 % (at most 1) at ss_hot_bcs |
| function_unit_typ | missed, held at tt only | 71.7512 % (at most 5) at ss_hot_bcs |
| function_off | met | 0.684308 nA (at most 2.5) at ss_hot_bcs |
| range_ratio | met, stretch, gates nothing | 97.9765 (at least 97, at most 103) at ss_hot_bcs |
| sink_compliance_25u | met | 232.5 mV (at most 300) at ss_hot_bcs |
| source_compliance_25u | met | 265 mV (at most 300) at ss_hot_bcs |
| sink_compliance_250n | met | 172.5 mV (at most 250) at ss_hot_bcs |
| source_compliance_250n | met | 135 mV (at most 250) at ss_hot_bcs |
| sink_rout | met | 119.376 Mohm (at least 5) at ss_hot_bcs |
| sink_compliance_25u_stretch | met, stretch, gates nothing | 232.5 mV (at most 250) at ss_hot_bcs |
| source_compliance_25u_stretch | missed, stretch, gates nothing | 265 mV (at most 250) at ss_hot_bcs |
| loop_phase_margin | met | 68.496 deg (at least 55) at ss_hot_bcs |
| boost_phase_margin | met | 79.5434 deg (at least 55) at ss_hot_bcs |
| output_tracking | met | 2.48412 % (at most 10) at ss_hot_bcs |
| range_settling | met | 0.000784303 % (at most 0.1) at ss_hot_bcs |
| nbias_middle_node | met | 4.88788 (at least 3.22) at ss_hot_bcs |
| pbias_middle_node | met | 3.99825 (at least 3.22) at ss_hot_bcs |
| nbias_diode_saturation | missed | 2.2173 (at least 4) at ss_hot_bcs |
| pbias_diode_saturation | met | 7.03216 (at least 4) at ss_hot_bcs |
| startup_bound | met | 25.1991 nA (at most 250) at ss_hot_bcs |
| source_boost_phase_margin | met | 82.2261 deg (at least 55) at ss_hot_bcs |

## Rows not met at a crossing

- nbias_diode_saturation at ff_hot at 1.08 V: missed, 0.968887 (at least 4) at ff_hot vdd=1.08
- nbias_diode_saturation at ss at 125 C, bcs passives: missed, 2.2173 (at least 4) at ss_hot_bcs
