# Results by corner

Written by doc/results.py from the values of `signoff run signoff/algshuntvga.toml`. Every figure comes from the schematic. Where a row runs at several codes or mismatch samples, a corner shows its worst value.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| gain_max | ≥ 18 | dB | 21.65 | 21.82 | 21.96 | 21.26 |
| bandwidth | ≥ 3 | GHz | 10.07 | 8.079 | 8.797 | 12.23 |
| s11 | ≤ -10 | dB | -18.58 | -16.78 | -17.04 | -20.4 |
| gain_step | ≤ 1 | dB | 0.4551 | 0.3788 | 0.364 | 0.5099 |
| noise_figure | ≤ 6 | dB | 2.85 | 3.521 | 2.641 | 2.397 |
| stability | ≥ 1 |  | 1.464 | 1.497 | 1.539 | 1.395 |
| vce_max | ≤ 1.5 | V | 1.392 | 1.446 | 1.329 | 1.378 |
| function_tt | ≥ 18 | dB | 22.41 |  |  |  |
| function | ≥ 18 | dB | 22.41 | 22.5 | 22.95 | 22.06 |
| wake_up | ≤ 100 | ns | 58 | 58 | 58 | 58 |
| pd_current temp=100 | ≤ 20 | uA |  |  |  | 3.311 |
| pd_base | ≤ 0.1 | V | 0.004018 | 0.005705 | 0.003764 | 0.00308 |
| active_power | ≤ 90 | mW | 65.23 |  |  |  |
| gain_mismatch | ≥ 18 | dB | 21.1 |  |  |  |
| offset | reported | mV | 31.37 |  |  |  |
| gamma_match | ≤ 0.2 |  | 0.1446 |  |  |  |
| p1db | ≥ 0.6 | Vppd | 0.9916 | 0.7612 | 0.8945 | 0.8356 |
| gain_step_wide | ≤ 1 | dB | 0.6229 | 0.8242 | 0.7228 | 0.6413 |
| wake_vdd_first | ≤ 100 | ns | 58 | 59 | 59 | 58 |
| wake_vddl_first | ≤ 100 | ns | 58 | 59 | 59 | 58 |
| source_temperature | ≥ 289.5 | K | 290 | 290 | 290 | 290 |
| source_temperature_noiseparam | ≥ 289.5 | K | 290 | 290 | 290 | 290 |
| wake_vce | ≤ 1.5 | V | 2.011 | 2.41 | 1.92 | 2.13 |
| wake_vdd_first_vce | ≤ 1.5 | V | 2.009 | 2.235 | 1.92 | 2.131 |
| wake_vddl_first_vce | ≤ 1.5 | V | 2.011 | 2.265 | 1.921 | 2.132 |
| rppd_density | ≤ 1.2 | mA/um | 0.7557 | 0.8886 | 0.6259 | 0.6572 |
| bias_error | ≤ 5 | % | 0.5617 | 3.58 | 2.083 | 3.338 |
| feedback_margin | ≥ 0.5 |  | 0.9443 | 0.906 | 0.9419 | 0.9493 |
| gamma_match_corners | ≤ 0.2 |  | 0.1446 | 0.1512 | 0.1659 | 0.1281 |

Rows with no figure in this run: model_gain, logic_bench, logic_reset, flow_violations, flow_setup, flow_hold, area_input_stage, area_gain_stage.
