# Results by corner

Written by doc/results.py from the values of `signoff run signoff/algshuntvga.toml, the clean-clone CI run on ff40c52`. Every simulated figure comes from the extracted layouts of gain_stage and input_stage (Magic, capacitance only, as each run's cells.spice holds them) with the schematics of the other blocks; values.csv marks the netlist of the simulated rows configured, schematic and that of the rows on the drawing configured. The model rows come from the real-number model in Icarus, built from block runs at the same corner, and the logic and flow rows from Icarus and OpenROAD, at no corner. Where a row runs at several codes or mismatch samples, a corner shows its worst value.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| gain_max | ≥ 18 | dB | 21.61 | 21.77 | 21.91 | 21.23 |
| bandwidth | ≥ 3 | GHz | 9.475 | 7.638 | 8.281 | 11.46 |
| s11 | ≤ -10 | dB | -19.08 | -17.18 | -17.47 | -21.01 |
| gain_step | ≤ 1 | dB | 0.3853 | 0.2952 | 0.2871 | 0.452 |
| noise_figure | ≤ 6 | dB | 2.85 | 3.522 | 2.642 | 2.397 |
| stability | ≥ 1 |  | 1.468 | 1.502 | 1.544 | 1.397 |
| vce_max | ≤ 1.5 | V | 1.392 | 1.448 | 1.329 | 1.378 |
| wake_vce | ≤ 1.5 | V | 2.053 | 2.449 | 1.92 | 2.13 |
| wake_vdd_first_vce | ≤ 1.5 | V | 2.009 | 2.448 | 1.919 | 2.131 |
| wake_vddl_first_vce | ≤ 1.5 | V | 2.011 | 2.451 | 1.921 | 2.132 |
| function_tt | ≥ 18 | dB | 22.4 |  |  |  |
| function | ≥ 18 | dB | 22.4 | 22.5 | 22.94 | 22.06 |
| wake_up | ≤ 100 | ns | 58 | 58 | 58 | 58 |
| pd_current temp=100 | ≤ 20 | uA |  |  |  | 3.506 |
| pd_base | ≤ 0.1 | V | 0.004018 | 0.005705 | 0.003764 | 0.00308 |
| active_power | ≤ 90 | mW | 65.24 |  |  |  |
| gain_mismatch | ≥ 18 | dB | 20.78 |  |  |  |
| offset | reported | mV | 26.77 |  |  |  |
| model_gain | ≤ 0.5 | dB | 0.007067 | 0.00914 | 0.009822 | 0.004752 |
| logic_bench | ≤ 0 |  | 0 |  |  |  |
| logic_reset | ≤ 0 |  | 0 |  |  |  |
| flow_violations | ≤ 0 |  | 0 |  |  |  |
| flow_setup | ≥ 0 | ns | 0.9799 |  |  |  |
| flow_hold | ≥ 0 | ns | 0.1252 |  |  |  |
| gamma_match | ≤ 0.2 |  | 0.1439 |  |  |  |
| p1db | ≥ 0.6 | Vppd | 0.9914 | 0.7608 | 0.8939 | 0.8348 |
| gain_step_wide | ≤ 1 | dB | 0.927 | 1.276 | 1.158 | 0.6404 |
| wake_vdd_first | ≤ 100 | ns | 58 | 59 | 59 | 58 |
| wake_vddl_first | ≤ 100 | ns | 58 | 59 | 59 | 58 |
| source_temperature | ≥ 289.5 | K | 290 | 290 | 290 | 290 |
| source_temperature_noiseparam | ≥ 289.5 | K | 290 | 290 | 290 | 290 |
| ramp_enable | ≤ 0.3 | V | 0.001958 | 0.002839 | 0.002738 | 0.00147 |
| ramp_base | ≤ 0.1 | V | 0.007447 | 0.01465 | 0.007517 | 0.002847 |
| ramp_overstress | ≤ 10 | uA | 0.006854 | 0.01727 | 0.02321 | 0.001488 |
| rppd_density | ≤ 1.2 | mA/um | 0.7559 | 0.8886 | 0.6259 | 0.6574 |
| bias_error | ≤ 5 | % | 0.5617 | 3.581 | 2.083 | 3.338 |
| feedback_margin | ≥ 0.5 |  | 0.8926 | 0.8583 | 0.8912 | 0.8961 |
| gamma_match_corners | ≤ 0.2 |  | 0.1439 | 0.1502 | 0.165 | 0.1276 |
| model_gain_code3 | ≥ 18 | dB | 21.91 | 22.22 | 22.29 | 21.43 |

Rows on the drawn layouts, at no corner: area_input_stage 4149.2 um2, area_gain_stage 3283.3 um2.
