# Results by corner

Written by doc/results.py from the values of `signoff run signoff/algshuntvga.toml`. Every figure comes from the schematic. Where a row runs at several codes or mismatch samples, a corner shows its worst value.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| gain_max | ≥ 18 | dB | 21.13 | 19.56 | 21.32 | 21.86 |
| bandwidth | ≥ 3 | GHz | 10.5 | 8.927 | 9.154 | 12.41 |
| s11 | ≤ -10 | dB | -18.07 | -14.42 | -16.33 | -20.29 |
| gain_step | ≤ 1 | dB | 0.1969 | 0.7186 | 0.1877 | 0.4999 |
| noise_figure | ≤ 6 | dB | 3.053 | 3.966 | 2.869 | 2.504 |
| stability | ≥ 1 |  | 1.508 | 1.692 | 1.607 | 1.397 |
| vce_max | ≤ 1.5 | V | 1.406 | 1.424 | 1.383 | 1.357 |
| function_tt | ≥ 18 | dB | 21.42 |  |  |  |
| function | ≥ 18 | dB | 21.42 | 19.9 | 21.72 | 22.09 |
| wake_up | ≤ 100 | ns | 58 | 59 | 59 | 58 |
| pd_current temp=100 | ≤ 20 | uA |  |  |  | 8.26 |
| pd_base | ≤ 0.1 | V | 0.004018 | 0.005706 | 0.003764 | 0.00308 |
| active_power | ≤ 90 | mW | 60.52 |  |  |  |
| gain_mismatch | ≥ 18 | dB | 20.51 |  |  |  |
| offset | reported | mV | 21.77 |  |  |  |
| gamma_match | ≤ 0.2 |  | 0.1379 |  |  |  |
| p1db | ≥ 0.6 | Vppd | 0.9518 | 0.9095 | 0.8167 | 0.9124 |
| gain_step_wide | ≤ 1 | dB | 1.15 | 2.008 | 1.271 | 0.6954 |
| wake_vdd_first | ≤ 100 | ns | 58 | 59 | 59 | 58 |
| wake_vddl_first | ≤ 100 | ns | 58 | 59 | 59 | 58 |

Rows with no figure in this run: model_gain, logic_bench, logic_reset, flow_violations, flow_setup, flow_hold, area_input_stage, area_gain_stage.
