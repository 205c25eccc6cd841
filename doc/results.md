# Results

Every figure here comes from one clean-clone CI run, `bash .ci/run` on commit d21f5c3 with an
empty HOME and CI=true on this project's 8-core machine. It ended SIGNOFF OPEN, and every failing
item was listed in signoff/pending. Each cell is the worst value of the row over that
corner's runs (both ends of the junction range, the mismatch samples, the VREG points). The
From column says whether the figure comes from the schematic, from the settling run's
schematic with its fitted ring and dividers, from the sampled loop model fed by schematic block
runs at that corner, or from the RTL. The lock rows are the worst ten cycles over the settling
run's 1 us hold (Loop bench notes). No figure comes from an extracted layout; the drawn ring's
rows are in Ring layout. Open marks the rows listed in signoff/pending. Stretch rows are left
out.

The table is written by `scripts/results_table.py` from that run's
build/signoff/mostrel/spec/values.csv.

| Row | Limit | Unit | tt | slow | fast | From | Open |
|---|---|---|---|---|---|---|---|
| loop_lv_rating | at most 1.32 | V | 1.491 | 1.403 | 1.565 | schematic | listed |
| loop_hbt_rating | at most 1.5 | V | 1.278 | 1.284 | 1.305 | schematic |  |
| loop_handover | 0.2 to 1 | us | 0.4999 | 0.6001 | 0.4698 | settling run, fitted ring and dividers |  |
| loop_static_phase_error | at most 60 | ps | 8.96 | 9.11 | 3.94 | settling run, fitted ring and dividers |  |
| loop_pull_in_error | at most 2.5 | ns | 0.984 | 0.98 | 1.34 | settling run, fitted ring and dividers |  |
| loop_pull_in_slips | 0 to 0 | cycles | 0 | 0 | 0 | settling run, fitted ring and dividers |  |
| loop_wide_error | 0.8 to 1.2 | ns | 0.984 | 0.98 | 0.994 | settling run, fitted ring and dividers |  |
| loop_transistor_count_min | 32 to 32 | cycles | 32 | 32 | 32 | schematic |  |
| loop_transistor_count_max | 32 to 32 | cycles | 32 | 32 | 32 | schematic |  |
| loop_transistor_opening | 150 to 250 | ps | 200.3 | 202.1 | 200.2 | schematic |  |
| loop_transistor_correction | at least 0.01 | mV | 2.459 | 2.862 | 1.584 | schematic |  |
| loop_transistor_phase | at most 10 | deg | 7.21 | 7.275 | 7.209 | schematic |  |
| vctrl_drift_cold_to_hot | 0.3 to 0.9 | V | 0.4597 | 0.4738 | 0.4319 | model |  |
| vctrl_drift_hot_to_cold | 0.3 to 0.9 | V | 0.4686 | 0.4632 | 0.5055 | model |  |
| cpn_mismatch | at most 5 | % | 0.973 | 0.7823 | 2.028 | schematic |  |
| cpw_mismatch | at most 5 | % | 0.4666 | 0.4325 | 1.604 | schematic |  |
| cpn_up_current | 52 to 78 | uA | 55.59 | 53.97 | 57.68 | schematic |  |
| cpn_down_current | 52 to 78 | uA | 55.84 | 54.29 | 57.73 | schematic |  |
| cpw_up_current | 272 to 408 | uA | 343.6 | 333.9 | 355.7 | schematic |  |
| cpw_down_current | 272 to 408 | uA | 342.9 | 333.2 | 354.9 | schematic |  |
| cp_off_leakage | at most 50 | nA | 0.01582 | 1.605 | 0.03764 | schematic |  |
| cp_lv_rating | at most 1.32 | V | 1.2 | 1.14 | 1.26 | schematic |  |
| rs_switch_resistance | at most 200 | ohm | 76.46 | 124.5 | 50.49 | schematic |  |
| preset_switch_resistance | at most 200 | ohm | 81.88 | 133.7 | 54.31 | schematic |  |
| loop_filter_kick_fall | at most 5 | mV | 1.796 | 2.022 | 1.688 | schematic |  |
| loop_filter_kick_rise | at most 5 | mV | 1.272 | 1.381 | 1.183 | schematic |  |
| loop_filter_lv_rating | at most 1.32 | V | 1.245 | 1.189 | 1.303 | schematic |  |
| static_phase_error_window_low | at most 60 | ps | 14.53 |  |  | schematic |  |
| pfdcp_lv_rating | at most 1.32 | V | 1.223 | 1.163 | 1.283 | schematic |  |
| ring_kvco_f_min | at least 0.2175 | 1/V | 0.2327 | 0.2303 | 0.2289 | schematic |  |
| ring_kvco_f_max | at most 0.377 | 1/V | 0.349 | 0.3399 | 0.3738 | schematic |  |
| ring_pushing | at most 150 | MHz/V | 81.26 | 144.7 | 58.88 | schematic |  |
| ring_half_window | at least 5.1 | % | 7.663 | 7.486 | 7.634 | schematic |  |
| ring_divider_error | at most 1 | % | 0.00118 | 0.003407 | 0.002879 | schematic |  |
| ring_buffer_swing | at least 300 | mV | 364.4 | 380.7 | 339.3 | schematic |  |
| ring_lv_vmax | at most 1.32 | V | 1.2 | 1.24 | 1.26 | schematic |  |
| ring_hbt_vce_max | at most 1.5 | V | 1.359 | 1.366 | 1.405 | schematic |  |
| ring_step_settle | at most 100 | ns | 7.5 | 41 | 39.5 | schematic |  |
| ring_step_slow | -5 to 5 | % | -0.1501 | -3.279 | 1.204 | schematic |  |
| ring_div_fmax | at least 6 | GHz | 10 | 9 | 10 | schematic |  |
| pfd_reset_pulse | 150 to 300 | ps | 213.4 | 284.5 | 165.6 | schematic |  |
| pfd_up_1ns | 1.1 to 1.35 | ns | 1.201 | 1.269 | 1.154 | schematic |  |
| pfd_lv_rating | at most 1.32 | V | 1.26 | 1.198 | 1.318 | schematic |  |
| lsi_delay_0ps | 0.3 to 0.6 | us | 0.4356 | 0.5213 | 0.35 | schematic |  |
| lsi_delay_60ps | 0.3 to 0.6 | us | 0.449 | 0.5325 | 0.3641 | schematic |  |
| lsi_holds_wide | at most 0.3 | V | 0.005141 | 0.00616 | 0.00574 | schematic |  |
| lsi_held_release | at most 0.3 | V | 0.005442 | 0.006234 | 0.006059 | schematic |  |
| lsi_lv_rating | at most 1.32 | V | 1.259 | 1.199 | 1.318 | schematic |  |
| handover_first_up | at most 0.5 | ns | 0.2861 | 0.3803 | 0.2105 | schematic |  |
| handover_first_up_force_n | at most 0.5 | ns | 0.2861 | 0.3803 | 0.2105 | schematic |  |
| handover_first_up_force_w | at most 0.5 | ns | 0.2861 | 0.3803 | 0.2105 | schematic |  |
| handover_force_w_wide | at most 2 | ns | 0.6538 | 0.9276 | 0.4727 | schematic |  |
| handover_lv_rating | at most 1.32 | V | 1.267 | 1.207 | 1.325 | schematic | listed |
| tspc_div6 | 6 to 6 | edges | 6 | 6 | 6 | schematic |  |
| tspc_div7 | 7 to 7 | edges | 7 | 7 | 7 | schematic |  |
| tspc_div8 | 8 to 8 | edges | 8 | 8 | 8 | schematic |  |
| tspc_div2 | 2 to 2 | edges | 2 | 2 | 2 | schematic |  |
| tspc_reset_latency | 1 to 1 | edges | 1 | 1 | 1 | schematic |  |
| tspc_fmax | at least 2.1 | GHz | 3.178 | 2.586 | 3.178 | schematic |  |
| tspc_fmax_fast | at least 3.07 | GHz |  |  | 3.178 | schematic |  |
| tspc_div2_fmax | at least 0.46 | GHz | 2.772 | 1.973 | 3.252 | schematic |  |
| tspc_lv_rating | at most 1.32 | V | 1.518 | 1.445 | 1.576 | schematic | listed |
| c2c_duty_low | at least 45 | % | 49.28 | 48.48 | 49.14 | schematic |  |
| c2c_duty_high | at most 55 | % | 50.24 | 49.98 | 49.9 | schematic |  |
| c2c_input_common_mode | 0.45 to 0.75 | V | 0.611 | 0.569 | 0.647 | schematic |  |
| c2c_lv_rating | at most 1.32 | V | 1.239 | 1.181 | 1.299 | schematic |  |
| c2c_hbt_rating | at most 1.5 | V | 0.756 | 0.737 | 0.828 | schematic |  |
| chain_ring_per_fb | 16 to 16 | edges | 16 | 16 | 16 | schematic |  |
| chain_lv_rating | at most 1.32 | V | 1.538 | 1.538 | 1.567 | schematic | listed |
| chain_hbt_rating | at most 1.5 | V | 1.44 | 1.392 | 1.434 | schematic |  |
| bandgap_vbg | 1.023 to 1.065 | V | 1.044 | 1.05 | 1.041 | schematic |  |
| bandgap_vbg_mismatch | 1.023 to 1.065 | V | 1.059 |  |  | schematic |  |
| bandgap_startup | 1.023 to 1.065 | V | 1.044 | 1.05 | 1.041 | schematic |  |
| bandgap_hbt_vce | at most 1.5 | V | 0.6728 | 0.5492 | 0.755 | schematic |  |
| bias_current_tt | 19 to 21 | uA | 20.23 |  |  | schematic |  |
| bias_current | 15 to 25 | uA | 20.23 | 18.1 | 22.62 | schematic |  |
| bias_copy_error | at most 2 | % | 0.009798 | 0.005355 | 0.02123 | schematic |  |
| bias_vmid | 0.57 to 0.63 | V | 0.6001 | 0.6025 | 0.5986 | schematic |  |
| bias_vmid_rout | at most 300 | ohm | 2.823 | 4.074 | 2.164 | schematic |  |
| bias_buffer_off | at most 1 | uA | 0.003529 | 0.02109 | 0.002802 | schematic |  |
| bias_vmid_settle | at most 50 | ns | 23.95 | 32.95 | 17.45 | schematic |  |
| bias_vmid_preset | 0.57 to 0.63 | V | 0.6001 | 0.6025 | 0.5986 | schematic |  |
| bias_lv_vmax | at most 1.32 | V | 0.4628 | 0.4618 | 0.4483 | schematic |  |
| bias_hbt_vce | at most 1.5 | V | 0.7456 | 0.6368 | 0.8161 | schematic |  |
| ldo_vreg_full_load | 2.45 to 2.55 | V | 2.501 | 2.513 | 2.494 | schematic |  |
| ldo_vreg_mismatch | 2.45 to 2.55 | V | 2.539 |  |  | schematic |  |
| ldo_vreg_light_load | 2.45 to 2.55 | V | 2.503 | 2.516 | 2.496 | schematic |  |
| ldo_psrr | at least 14 | dB | 30.04 | 23.47 | 27.9 | schematic |  |
| ldo_pgood_threshold | 2.2 to 2.4 | V | 2.303 | 2.319 | 2.292 | schematic |  |
| ldo_pgood_ramp_max | at most 1.32 | V | 1.201 | 1.141 | 1.261 | schematic |  |
| ldo_pgood_vdd33_off | at least 0.92 | V | 1.2 | 1.14 | 1.26 | schematic |  |
| ldo_pgood_on | at most 0.2 | V | 0.008154 | 0.0105 | 0.006851 | schematic |  |
| ldo_lv_vmax | at most 1.32 | V | 1.202 | 1.142 | 1.263 | schematic |  |
| ldo_hbt_vce | at most 1.5 | V | 0.6728 | 0.5492 | 0.7551 | schematic |  |
| ldo_band_recovery | at most 60 | ns | 132.4 | 195.2 | 89.72 | schematic | listed |
| ldo_band_dip | at most 25 | mV | 12.59 | 13.78 | 12.02 | schematic |  |
| ldo_band_rise | at most 25 | mV | 12.5 | 13.7 | 11.99 | schematic |  |
| ldo_band_ring | at most 20 | % | 0 | 0 | 15.75 | schematic |  |
| ldo_step_up_min | at least 2.2 | V | 2.321 | 2.322 | 2.322 | schematic |  |
| ldo_step_up_recovery | at most 1000 | ns | 197.9 | 264.2 | 147.4 | schematic |  |
| ldo_step_down_peak | at most 2.75 | V | 2.661 | 2.691 | 2.646 | schematic |  |
| ldo_step_down_recovery | at most 1000 | ns | 198.1 | 276.7 | 144.6 | schematic |  |
| ldo_step_pgood | at most 0.2 | V | 0.008154 | 0.0105 | 0.006851 | schematic |  |
| ring_cover_low | at most 2.4 | GHz | 1.92 | 1.603 | 2.343 | schematic |  |
| ring_cover_high | at least 3.2 | GHz | 4.288 | 3.566 | 5.225 | schematic |  |
| ring_band_overlap | at least 30 | % | 42.58 | 42.44 | 42.87 | schematic |  |
| relock | at most 10 | us | 3.16 | 1.83 | 3.1 | model |  |
| bw_narrow | 2.5 to 5.5 | MHz | 5.221 | 4.713 | 3.097 | model |  |
| peaking_narrow | at most 1.5 | dB | 0.8477 | 0.7491 | 1.188 | model |  |
| bw_wide_ratio | at least 3 | x | 3.088 | 3.446 | 3.545 | model |  |
| bw_wide | at most 20 | MHz | 16.29 | 16.44 | 15.12 | model |  |
| rj | at most 8 | ps |  | 2.176 |  | model |  |
| static_phase_error | at most 60 | ps | 25.3 |  |  | schematic |  |
| static_phase_error_corners | at most 60 | ps | 9.63 | 13.05 | 16.78 | schematic |  |
| ref_spur | at most -35 | dBc | -78.51 | -73.06 | -81.81 | schematic |  |
| power | at most 70 | mW | 49.87 |  |  | schematic |  |
| lock_tt_phase | at most 10 | deg | 0.7952 |  |  | settling run, fitted ring and dividers |  |
| lock_tt_freq | at most 100 | ppm | 58.23 |  |  | settling run, fitted ring and dividers |  |
| lock_phase | at most 10 | deg | 0.7952 | 0.4575 | 0.9418 | settling run, fitted ring and dividers |  |
| lock_freq | at most 100 | ppm | 58.23 | 65.26 | 72.59 | settling run, fitted ring and dividers |  |
| model_match | at most 20 | % | 6.58 | 7.74 | 12.72 | model |  |
| logic_failures | at most 0 | cases | 0 |  |  | RTL |  |
| logic_cases | at least 6 | cases | 32 |  |  | RTL |  |
| reset_unknowns | at most 0 | outputs | 0 |  |  | RTL |  |
