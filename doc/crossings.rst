Corner crossings
================

This page is written by ``make crossings`` (scripts/crossings.tcl) and is not edited by hand. It records every run, failures too. Each block's shortest bench runs once at the crossings that the specification's ranges allow, outside CI. Every figure comes from the netlists named under each run (schematic or extracted), through ``signoff sim`` with ``--samples 0``, and each verdict is the one that ``signoff sim`` printed for the row at that crossing.

The transistor, supply and temperature crossings take the CI corners with ``--at``. The passive crossings need corners that CI does not hold, so the configurations in scripts/crossings include the CI configuration and add two corners, ff_hot_rc_high (ff, 3.6 V, 85 C, resistors and capacitors high) and ss_cold_rc_low (ss, 3.0 V, 0 C, resistors and capacitors low). ``make signoff`` reads only signoff/, so these corners never reach CI.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 20 35 15 15

   * - Crossing
     - Conditions
     - Corner
     - Settings
   * - ss_hot
     - slow transistors at 85 C
     - ss_cold
     - temp=85
   * - ff_cold
     - fast transistors at 0 C
     - ff_hot
     - temp=0
   * - ss_cold_high_vdd
     - slow and cold at VDD 3.6 V, VCCD 1.6 V
     - ss_cold
     - vdd=3.6
   * - ff_hot_low_vdd
     - fast and hot at VDD 3.0 V, VCCD 1.95 V
     - ff_hot
     - vdd=3.0
   * - shifter_tt_low_vccd
     - typical, VCCD 1.6 V against VDD 3.6 V
     - tt
     - vdd=3.6, vccd=1.6
   * - shifter_tt_high_vccd
     - typical, VCCD 1.95 V against VDD 3.0 V
     - tt
     - vdd=3.0, vccd=1.95
   * - shifter_ss_high_vccd
     - slow and cold, VCCD 1.95 V against VDD 3.0 V
     - ss_cold
     - vccd=1.95
   * - shifter_ff_low_vccd
     - fast and hot, VCCD 1.6 V against VDD 3.6 V
     - ff_hot
     - vccd=1.6
   * - ff_hot_rc_high
     - fast transistors with high resistors and capacitors
     - ff_hot_rc_high
     - none
   * - ss_cold_rc_low
     - slow transistors with low resistors and capacitors
     - ss_cold_rc_low
     - none

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 15 10 45 30

   * - Crossing
     - Bench
     - Figures
     - Rows and exit status
   * - ss_hot
     - clamp_stress
     - pad_peak_v=7.7661..7.999, mux_peak_v=2.354..2.3756 (Extracted netlists)
     - clamp_peak, met: 7.99904 V (at most 10.5) at ss_cold temp=85.0; 2 values from 7.7661 to 7.999. Exit 0.
   * - ss_hot
     - trigger
     - vpos=6.3179, ppos=0.00098054, vneg=-6.3167, pneg=0.00091082, edgegate=0.40774, edgelag=0.47845, v_1ma_v=6.3167..6.3179, match_v=0.00114, i_3v6_na=11.584, i_stack_3v6_na=1.8557, i_primary_pos_ma=0.98054, i_primary_neg_ma=0.91082, ga_swing_10k_mv=26.178, x_swing_10k_mv=90.157, edge_ga_mv=407.74, edge_pa_mv=478.45 (Schematic of bg_lshift, bg_switch)
     - trigger, met on the schematic: 6.31788 V (at least 5, at most 7.5) at ss_cold temp=85.0; 2 values from 6.3167 to 6.3179. trigger_match, met on the schematic: 0.00114 V (at most 0.3) at ss_cold temp=85.0. Exit 0.
   * - ss_hot
     - ron
     - ron_max_ohm=181.99, ron_min_ohm=92.381, ron_mid_ohm=150.55 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - no row judges this bench. Exit 0.
   * - ff_cold
     - clamp_stress
     - pad_peak_v=7.4195..7.6817, mux_peak_v=2.514..2.5257 (Extracted netlists)
     - clamp_peak, met: 7.68172 V (at most 10.5) at ff_hot temp=0.0; 2 values from 7.4195 to 7.6817. Exit 0.
   * - ff_cold
     - trigger
     - vpos=6.7633, ppos=0.0009736, vneg=-6.7533, pneg=0.00087594, edgegate=0.26662, edgelag=0.39879, v_1ma_v=6.7533..6.7633, match_v=0.01002, i_3v6_na=0.85938, i_stack_3v6_na=0.29156, i_primary_pos_ma=0.97361, i_primary_neg_ma=0.87594, ga_swing_10k_mv=16.995, x_swing_10k_mv=60.998, edge_ga_mv=266.62, edge_pa_mv=398.79 (Schematic of bg_lshift, bg_switch)
     - trigger, met on the schematic: 6.76332 V (at least 5, at most 7.5) at ff_hot temp=0.0; 2 values from 6.7533 to 6.7633. trigger_match, met on the schematic: 0.01002 V (at most 0.3) at ff_hot temp=0.0. Exit 0.
   * - ff_cold
     - ron
     - ron_max_ohm=87.53, ron_min_ohm=52.36, ron_mid_ohm=72.552 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - no row judges this bench. Exit 0.
   * - ss_cold_high_vdd
     - clamp_stress
     - pad_peak_v=7.2291..7.492, mux_peak_v=2.419..2.4274 (Extracted netlists)
     - clamp_peak, met: 7.49201 V (at most 10.5) at ss_cold vdd=3.6; 2 values from 7.2291 to 7.492. Exit 0.
   * - ss_cold_high_vdd
     - trigger
     - vpos=7.1109, ppos=0.00097718, vneg=-7.0963, pneg=0.00073575, edgegate=0.39342, edgelag=0.50939, v_1ma_v=7.0963..7.1109, match_v=0.01459, i_3v6_na=0.564, i_stack_3v6_na=0.087234, i_primary_pos_ma=0.97718, i_primary_neg_ma=0.73575, ga_swing_10k_mv=25.137, x_swing_10k_mv=88.32, edge_ga_mv=393.42, edge_pa_mv=509.38 (Schematic of bg_lshift, bg_switch)
     - trigger, met on the schematic: 7.11093 V (at least 5, at most 7.5) at ss_cold vdd=3.6; 2 values from 7.0963 to 7.1109. trigger_match, met on the schematic: 0.01459 V (at most 0.3) at ss_cold vdd=3.6. Exit 0.
   * - ss_cold_high_vdd
     - ron
     - ron_max_ohm=106.34, ron_min_ohm=55.368, ron_mid_ohm=82.831 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - no row judges this bench. Exit 0.
   * - ss_cold_high_vdd
     - leakage
     - leak_deselected_na=12.059, leak_selected_na=16.029, leak_unpowered_high_na=11.807, leak_unpowered_low_na=11.807, unpowered_other_pads_na=0.2643, unpowered_other_pads_3v_na=0.054387, unpowered_aout_3v_v=0.019366, pad_leak_na=16.029 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - leakage, met on the schematic: 16.0295 nA (at most 50) at ss_cold temp=85 vdd=3.6. Exit 0.
   * - ff_hot_low_vdd
     - clamp_stress
     - pad_peak_v=7.9265..8.1585, mux_peak_v=2.4728..2.5006 (Extracted netlists)
     - clamp_peak, met: 8.15847 V (at most 10.5) at ff_hot vdd=3.0; 2 values from 7.9265 to 8.1585. Exit 0.
   * - ff_hot_low_vdd
     - trigger
     - vpos=5.9871, ppos=0.00097774, vneg=-5.9888, pneg=0.00089543, edgegate=0.27612, edgelag=0.3705, v_1ma_v=5.9871..5.9888, match_v=0.00171, i_3v6_na=29.98, i_stack_3v6_na=4.683, i_primary_pos_ma=0.97774, i_primary_neg_ma=0.89543, ga_swing_10k_mv=17.719, x_swing_10k_mv=61.043, edge_ga_mv=276.12, edge_pa_mv=370.5 (Schematic of bg_lshift, bg_switch)
     - trigger, met on the schematic: 5.98709 V (at least 5, at most 7.5) at ff_hot vdd=3.0; 2 values from 5.9871 to 5.9888. trigger_match, met on the schematic: 0.00171 V (at most 0.3) at ff_hot vdd=3.0. Exit 0.
   * - ff_hot_low_vdd
     - ron
     - ron_max_ohm=148.79, ron_min_ohm=85.517, ron_mid_ohm=123.05 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - no row judges this bench. Exit 0.
   * - ff_hot_low_vdd
     - leakage
     - leak_deselected_na=30.499, leak_selected_na=38.078, leak_unpowered_high_na=30.837, leak_unpowered_low_na=30.837, unpowered_other_pads_na=0.65151, unpowered_other_pads_3v_na=0.16972, unpowered_aout_3v_v=0.019485, pad_leak_na=38.078 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - leakage, met on the schematic: 38.0776 nA (at most 50) at ff_hot temp=85 vdd=3.0. Exit 0.
   * - shifter_tt_low_vccd
     - ron
     - ron_max_ohm=101.11, ron_min_ohm=59.48, ron_mid_ohm=83.74 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - no row judges this bench. Exit 0.
   * - shifter_tt_high_vccd
     - ron
     - ron_max_ohm=156.57, ron_min_ohm=73.085, ron_mid_ohm=125.11 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - no row judges this bench. Exit 0.
   * - shifter_ss_high_vccd
     - ron
     - ron_max_ohm=172.88, ron_min_ohm=68.444, ron_mid_ohm=134.38 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - no row judges this bench. Exit 0.
   * - shifter_ff_low_vccd
     - ron
     - ron_max_ohm=101.82, ron_min_ohm=70.195, ron_mid_ohm=89.412 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - no row judges this bench. Exit 0.
   * - ff_hot_rc_high
     - clamp_stress
     - pad_peak_v=7.652..7.8848, mux_peak_v=2.2643..2.2873 (Extracted netlists)
     - clamp_peak, met: 7.88475 V (at most 10.5) at ff_hot_rc_high; 2 values from 7.652 to 7.8848. Exit 0.
   * - ff_hot_rc_high
     - trigger
     - vpos=5.84, ppos=0.00098312, vneg=-5.8715, pneg=0.00092231, edgegate=0.43781, edgelag=0.46266, v_1ma_v=5.84..5.8715, match_v=0.03146, i_3v6_na=29.837, i_stack_3v6_na=4.5483, i_primary_pos_ma=0.98312, i_primary_neg_ma=0.92231, ga_swing_10k_mv=28.178, x_swing_10k_mv=92.654, edge_ga_mv=437.81, edge_pa_mv=462.66 (Schematic of bg_lshift, bg_switch)
     - trigger, met on the schematic: 5.84 V (at least 5, at most 7.5) at ff_hot_rc_high; 2 values from 5.84 to 5.8715. trigger_match, met on the schematic: 0.03146 V (at most 0.3) at ff_hot_rc_high. Exit 0.
   * - ff_hot_rc_high
     - ron
     - ron_max_ohm=101.82, ron_min_ohm=70.195, ron_mid_ohm=89.412 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - no row judges this bench. Exit 0.
   * - ff_hot_rc_high
     - leakage
     - leak_deselected_na=30.989, leak_selected_na=37.161, leak_unpowered_high_na=30.702, leak_unpowered_low_na=30.702, unpowered_other_pads_na=0.65154, unpowered_other_pads_3v_na=0.16973, unpowered_aout_3v_v=0.019486, pad_leak_na=37.161 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - leakage, met on the schematic: 37.1613 nA (at most 50) at ff_hot_rc_high temp=85. Exit 0.
   * - ss_cold_rc_low
     - clamp_stress
     - pad_peak_v=7.5255..7.7879, mux_peak_v=2.6014..2.6108 (Extracted netlists)
     - clamp_peak, met: 7.78789 V (at most 10.5) at ss_cold_rc_low; 2 values from 7.5255 to 7.7879. Exit 0.
   * - ss_cold_rc_low
     - trigger
     - vpos=7.2303, ppos=0.00096984, vneg=-7.1684, pneg=0.00081727, edgegate=0.24806, edgelag=0.41165, v_1ma_v=7.1684..7.2303, match_v=0.06191, i_3v6_na=0.56584, i_stack_3v6_na=0.0873, i_primary_pos_ma=0.96984, i_primary_neg_ma=0.81727, ga_swing_10k_mv=15.766, x_swing_10k_mv=57.322, edge_ga_mv=248.06, edge_pa_mv=411.65 (Schematic of bg_lshift, bg_switch)
     - trigger, met on the schematic: 7.23027 V (at least 5, at most 7.5) at ss_cold_rc_low; 2 values from 7.1684 to 7.2303. trigger_match, met on the schematic: 0.06191 V (at most 0.3) at ss_cold_rc_low. Exit 0.
   * - ss_cold_rc_low
     - ron
     - ron_max_ohm=172.88, ron_min_ohm=68.444, ron_mid_ohm=134.38 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - no row judges this bench. Exit 0.
   * - ss_cold_rc_low
     - leakage
     - leak_deselected_na=11.779, leak_selected_na=15.614, leak_unpowered_high_na=11.829, leak_unpowered_low_na=11.829, unpowered_other_pads_na=0.2643, unpowered_other_pads_3v_na=0.054386, unpowered_aout_3v_v=0.019366, pad_leak_na=15.614 (Schematic of sky130_fd_sc_hd__buf_2, bg_lshift, bg_switch)
     - leakage, met on the schematic: 15.6139 nA (at most 50) at ss_cold_rc_low temp=85. Exit 0.

Failures and misses
-------------------

Every run printed its figures and every row that judges them was met.
