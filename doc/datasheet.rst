Baobab-Guard datasheet
======================

Baobab-Guard is a protected analog input for ECG and bioimpedance electrodes on SKY130. It takes four electrodes, protects each one with its own clamp, and passes one of them at a time to your front end through a 4:1 transmission-gate mux. Each pad is designed to survive a 1 A, 100 ns pulse with 1 ns edges in either polarity, which stands for 1.5 kV human-body model through 1.5 kOhm, with the chip powered or unpowered. That is shown in simulation only (see What was not simulated). The signal path keeps at least 80 dB SFDR for a 2 Vpp tone from a 10 kOhm electrode.

Each pad has a dual-direction clamp of 5 V devices (bg_clamp). A back-to-back NMOS pair in one isolated p-well carries the pulse in both polarities. On a fast edge an edge detector drives the gates of both devices, so the pulse current runs through their channels. For slow signals a trigger built from a stack of diode-connected 5 V NMOS turns the pair on near 6.7 V, well below the breakdown of its junctions. A 1 kOhm poly resistor and a small secondary clamp behind it protect the mux. The mux switch (bg_switch) holds its wells at the highest of VDD, its input and its output, so no junction ties a pad to an unpowered VDD. The select pins pass through a level shifter (bg_lshift) from VCCD to VDD, and the select logic (bg_select) breaks one channel before it makes the next.

Connecting it
-------------

Instantiate baobab_guard, which contains the four channels and the well junctions of each clamp. Connect each electrode lead to its PAD pin and your front end input to AOUT. The clamp needs no supply, so the pads are protected whether or not VDD and VCCD are up.

* PAD0 to PAD3 carry the full stress current. The cell brings PAD and VSS out on 40 um metal3 strips at its top and bottom edges. Land on each with at least 7.5 um of metal3, or the same current capacity on another layer, because the 1 A path is sized for that (Clamp cell layout, section Current rule on the 1 A path).
* VSS is the return of the stress current. Give it a low-impedance path to the package ground. The stress results assume 0.1 Ohm.
* VDD (3.0 V to 3.6 V) supplies the switches and the level shifters only. With VDD at 0 V the pads draw no more than when powered.
* VCCD (1.6 V to 1.95 V) supplies the select logic and the input stage of each level shifter. Once VDD is up, every channel is off while VCCD is absent. While VDD ramps up with VCCD absent, the level shifters can come up selected for part of the ramp and join the electrodes through the mux, so bring VCCD up first.
* SEL0 to SEL3 are VCCD-level inputs, and SELk high selects PADk. Drive them from bg_select. The benches drive each pin from a sky130_fd_sc_hd__buf_2 on VCCD.
* AOUT is shared by the four channels. Load it with your front end input, about 5 pF. During a stress on the selected pad AOUT swings from -2.2 V to +5.7 V for the length of the pulse (see Stress), and your front end input must tolerate that.

bg_select runs on VCCD. Assert rst_n after power-up and before the first selection. A change of channel passes through one clock cycle with every channel off, so two electrodes are never joined. Its clock is constrained to 4 MHz, which is ample for one change per sample of the front end.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - PAD0 to PAD3
     - analog
     - Electrode inputs, each with its own clamp
   * - AOUT
     - analog output
     - Selected electrode, to the front end input
   * - SEL0 to SEL3
     - input
     - Channel selects at VCCD level, high selects the channel
   * - VDD
     - supply
     - Switch and level shifter supply, 3.0 V to 3.6 V
   * - VCCD
     - supply
     - Select logic supply, 1.6 V to 1.95 V
   * - VSS
     - ground
     - Ground and return of the stress current

.. list-table:: bg_select
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Clock, up to 4 MHz
   * - rst_n
     - input
     - Asynchronous reset, active low, clears every select
   * - en
     - input
     - High to select channel ch, low to turn every channel off
   * - ch[1:0]
     - input
     - Channel number
   * - sel[3:0]
     - output
     - One-hot select, to SEL0 to SEL3

Operating conditions
--------------------

============================== ========= ========= ========= =====
Parameter                      Minimum   Typical   Maximum   Unit
============================== ========= ========= ========= =====
VDD                            3.0       3.3       3.6       V
VCCD                           1.6       1.8       1.95      V
Junction temperature           0         27        85        C
Pad voltage, signal            0                   3.6       V
Electrode source impedance               10                  kOhm
AOUT load                                5                   pF
============================== ========= ========= ========= =====

The results below are simulated at three corners: tt (3.3 V, 27 C, VCCD 1.8 V), ss_cold (slow process, 3.0 V, 0 C, VCCD 1.6 V, high resistance and capacitance) and ff_hot (fast process, 3.6 V, 85 C, VCCD 1.95 V, low resistance and capacitance). The leakage row runs at 85 C at every corner. Every figure is untrimmed.

Results
-------

The clamp has since been redrawn with an edge-detector gate drive. The rows of the specification on the redrawn clamp, from its own sign-off run, are in the README, together with its pad capacitance (section Pad capacitance below) and its peaks on a resistance extraction. The tables of this section, other than Pad capacitance and Release after a pulse, are from the earlier clamp with its 8 pF coupling capacitor and were not rerun; the datasheet plots (``make datasheet``) were not redrawn either.

Each result names the run that made it and the netlist that the run simulated. The runs are these:

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Run
     - Command
     - Netlist
   * - sign-off
     - ``signoff run signoff/baobab_guard.toml`` at tt, ss_cold and ff_hot, with 20 fixed-seed mismatch samples at tt, on the commit "Drop the open item of the whole channel on the extracted clamp, and mend the border of the attempt 2 table"
     - bg_clamp extracted from its layout (capacitance only), bg_switch and bg_lshift schematics
   * - clamp cell
     - ``signoff sim signoff/bg_clamp.toml clamp_stress --corner tt,ss_cold,ff_hot`` on the same circuit
     - bg_clamp extracted from its layout, loaded by a deselected bg_switch schematic
   * - logic
     - ``signoff sim signoff/baobab_guard.toml logic flow --corner tt --samples 0`` on the commit "Run the select logic through the stock OpenROAD flow at the slow and fast corners, as the flow bench", and ``make flow`` for the slack rows on the commit "Time the select logic at both temperature ends of each supply corner, with inputs and outputs that may change right after the edge"
     - bg_select RTL and its netlist mapped on sky130_fd_sc_hd cells, and the routed block with extracted parasitics
   * - model
     - ``signoff sim signoff/baobab_guard.toml model --corner tt`` on the commit "Verilog-A model of the clamp, fitted from kit devices and the extracted cell, and its agreement bench", and ``make pulse_sweep`` for the sweep recorded in doc/pulse_sweep.csv
     - Verilog-A model bg_clamp_va beside the extracted bg_clamp, each with its well junctions and a deselected bg_switch schematic
   * - datasheet
     - ``make datasheet``, which runs the trigger, leakage, sfdr and release benches at tt and the ron bench at every corner, on the same circuit as the sign-off run
     - As the sign-off run, and the bg_switch schematic with bg_lshift for the on-resistance

The table gives every row of the specification, the project's own gate-oxide row and the clamp cell's row. Minimum and maximum are taken over the three corners, with the corner where each occurs. Where a row gives a figure for each polarity, both are shown.

.. list-table::
   :header-rows: 1
   :widths: 22 11 15 13 15 10 14

   * - Row
     - Limit
     - Minimum
     - Typical (tt)
     - Maximum
     - Run
     - Status
   * - Peak pad voltage under the stress, powered and unpowered (pad_peak)
     - at most 10.5 V
     - 8.95 V (ss_cold)
     - 9.08 V
     - 9.31 V (ff_hot)
     - sign-off
     - met
   * - Peak mux input voltage under the stress (mux_peak)
     - at most 6.5 V
     - 5.78 V (ff_hot)
     - 5.80 V
     - 5.82 V (ss_cold)
     - sign-off
     - met
   * - Pad voltage at 1 mA clamp current, each polarity (trigger)
     - 5.0 V to 7.5 V
     - 5.99 V (ff_hot)
     - 6.69 V, 6.69 V
     - 7.11 V (ss_cold)
     - sign-off
     - met
   * - Trigger voltage over 20 mismatch samples at tt (trigger_mismatch)
     - 5.0 V to 7.5 V
     - 6.666 V
     -
     - 6.703 V
     - sign-off
     - met
   * - Pad leakage, 0 V to 3.6 V at 85 C, powered and unpowered (leakage)
     - at most 50 nA
     - 15.6 nA (ss_cold)
     - 22.8 nA
     - 37.3 nA (ff_hot)
     - sign-off
     - met
   * - SFDR, 2 Vpp 10 kHz at 1.5 V from 10 kOhm into 5 pF (sfdr)
     - at least 80 dB
     - 89.8 dB (ss_cold)
     - 93.1 dB
     - 93.1 dB (tt)
     - sign-off
     - met
   * - Static current of VDD and VCCD (idle_current)
     - at most 1000 nA
     -
     - 0.46 nA
     -
     - sign-off, tt only
     - met
   * - Selection error at typical (function_tt)
     - at most 5 mV
     -
     - 0.091 mV
     -
     - sign-off, tt only
     - met
   * - Selection error (function)
     - at most 5 mV
     - 0.064 mV (ff_hot)
     - 0.091 mV
     - 0.106 mV (ss_cold)
     - sign-off
     - met
   * - Model against extracted clamp, peak pad voltage at 1 A (model_agreement)
     - at most 0.5 V
     -
     - 0.024 V
     -
     - model, tt only
     - met
   * - Select logic testbench failures (logic_bench)
     - 0
     -
     - 0
     -
     - logic
     - met
   * - Unknown select outputs after reset (logic_reset)
     - 0
     -
     - 0
     -
     - logic
     - met
   * - Routing violations of the select logic (flow_violations)
     - 0
     -
     - 0
     -
     - logic
     - met
   * - Setup slack of the select logic, 5% derate (flow_setup)
     - at least 0 ns
     - 192.52 ns (cold)
     -
     -
     - logic
     - met
   * - Hold slack of the select logic, 5% derate (flow_hold)
     - at least 0 ns
     - 0.097 ns (fast)
     -
     -
     - logic
     - met
   * - Gate oxide of every 5 V device under the stress (oxide_peak, project row)
     - at most 7.5 V
     - 5.95 V (tt)
     - 5.95 V
     - 6.10 V (ff_hot)
     - sign-off
     - met
   * - Peak pad voltage of the clamp cell alone (clamp_peak)
     - at most 10.5 V
     - 7.49 V (ss_cold)
     - 7.74 V
     - 8.16 V (ff_hot)
     - clamp cell
     - met
   * - Stretch: trigger voltages match (trigger_match)
     - at most 0.3 V
     - 1.7 mV (ff_hot)
     - 6.3 mV
     - 9.0 mV (ss_cold)
     - sign-off
     - met
   * - Stretch: trigger match over 20 mismatch samples (trigger_match_mismatch)
     - at most 0.3 V
     - 2.5 mV
     -
     - 36.6 mV
     - sign-off
     - met
   * - Stretch: SFDR (sfdr_stretch)
     - at least 90 dB
     - 89.8 dB (ss_cold)
     - 93.1 dB
     - 93.1 dB (tt)
     - sign-off
     - missed at ss_cold

The slack rows give the worst of four Liberty corners (ss and ff at 1.60 V and 1.95 V, each at -40 C and 100 C), and the logic rows from a digital simulation, so neither has a SPICE corner. The model row is judged at typical only, as the specification asks. Note that the sign-off tool labels the whole-channel figures "schematic" because the switch and the level shifter are not drawn, although the clamp in those runs is the extracted cell.

Trigger
-------

For slow signals the clamp stays off across the signal range, and it conducts 1 mA at 6.7 V at tt in either polarity. The trigger bench ramps the pad through 100 Ohm to +9 V and to -9 V in 1 ms each, with the clamp's well junctions and a deselected switch attached.

.. figure:: plots/trigger_iv.png

   Pad current against pad voltage on both ramps (datasheet run, trigger bench, tt, extracted bg_clamp with the bg_switch and bg_lshift schematics). The floor near 0.15 uA is the ramp's charging current of the pad capacitance. Below VSS the pad draws tens of microamperes through the body diode of MA and the 100 kOhm bleed of the p-well, which is outside the signal range.

=============================================== ========== ========== ==========
Figure (sign-off run)                           tt         ss_cold    ff_hot
=============================================== ========== ========== ==========
Pad voltage at 1 mA, positive (V)               6.692      7.111      5.987
Pad voltage at 1 mA, negative (V)               6.686      7.102      5.989
Clamp current at 3.6 V, corner temperature (nA) 1.43       0.57       30.0
Gate swing of MA for 1 V at 10 kHz (mV)         21.2       25.1       17.7
Gate drive of MA on a 1 V/us edge (mV)          332        393        276
=============================================== ========== ========== ==========

A signal edge of 1 V/us lifts the gate of MA by a few hundred millivolts, which leaves it well below threshold. The secondary pair is not as quiet. A fast in-range edge, such as a step of the electrode voltage or a ramp of about 1 V/us, lifts the gate of MC through CcC and opens the secondary, which then draws current from the pad through RS until GC has discharged through RGC, for a few RGC x CcC (500 kOhm x 3.6 pF, 1.8 us). The trigger bench does not measure the gate of MC or this current.

Leakage
-------

The pad current stays below the 50 nA limit from 0 V to 3.6 V at 85 C at every corner, with the chip powered or unpowered. Most of it is the subthreshold and junction leakage of the primary pair.

.. figure:: plots/leakage.png

   Current into PAD0 at 85 C while PAD0 is swept from 0 V to 3.6 V (datasheet run, leakage bench, tt process, extracted bg_clamp with the bg_switch and bg_lshift schematics).

============================================ ========== ========== ==========
Largest pad current at 85 C (sign-off run)   tt         ss_cold    ff_hot
============================================ ========== ========== ==========
Powered, channel selected (nA)               22.8       15.6       37.3
Powered, channel deselected (nA)             18.8       11.8       31.1
Unpowered (nA)                               18.9       11.8       30.8
Into the other electrodes, unpowered (nA)    0.47       0.26       0.65
============================================ ========== ========== ==========

With the chip unpowered and PAD0 at 3.0 V, AOUT stays below 20 mV, so an unpowered channel does not feed the other electrodes.

Pad capacitance
---------------

The small-signal capacitance that a pad presents to the electrode at 10 kHz is the figure to use for the bioimpedance drive and for the pole that the electrode impedance forms with the pad. The padcap bench biases PAD0 of the whole baobab_guard through 10 kOhm, with VDD and VCCD up, and takes the capacitance from the imaginary part of the pad's admittance in an AC analysis at 10 kHz. With the channel selected, the figure includes the 5 pF front-end load on AOUT and the three deselected switches behind the series resistor.

========================================= ========= ========= =========
Pad capacitance at 10 kHz, tt (padcap)    0.5 V     1.5 V     2.5 V
========================================= ========= ========= =========
Channel deselected (pF)                   11.02     10.91     10.85
Channel selected, with the 5 pF load (pF) 17.05     17.05     17.01
========================================= ========= ========= =========

These come from ``signoff sim signoff/baobab_guard.toml padcap --corner tt --samples 0`` on the commit "State the resistance-extraction peaks in the plan", with the extracted clamp. The earlier clamp, with an 8 pF MIM from the pad to the gate of MA, gave 15.4 pF to 15.6 pF deselected and 21.5 pF to 21.6 pF selected in the same bench. Most of the rest is the drain junctions and gate overlap of the 3600 um of MA, the 2.5 pF CcA in series with the gate of MA, and the secondary and switch behind RS.

On-resistance
-------------

.. figure:: plots/ron.png

   On-resistance of one selected switch with 100 uA forced through it (datasheet run, ron bench, bg_switch and bg_lshift schematics).

========================================== ========== ========== ==========
Switch on-resistance, 0.5 V to 2.5 V       tt         ss_cold    ff_hot
========================================== ========== ========== ==========
Lowest (Ohm)                               65         68         70
At 1.5 V (Ohm)                             99         134        89
Highest (Ohm)                              130        173        102
========================================== ========== ========== ==========

The slow process is worst hot rather than cold: at ss, 3.0 V and 85 C the switch measures 92 Ohm to 182 Ohm, 151 Ohm at 1.5 V (`signoff sim signoff/baobab_guard.toml ron --corner ss_cold --at temp=85`). The series resistor of the clamp adds about 1 kOhm ahead of the switch, and your front end sees the electrode impedance in series with both.

Linearity
---------

The SFDR row is met at every corner. The largest spur is the second harmonic at tt and ff_hot and the fourth harmonic at ss_cold (sign-off run).

.. figure:: plots/sfdr_spectrum.png

   Spectrum of AOUT for a 2 Vpp, 10 kHz tone at 1.5 V from 10 kOhm into 5 pF, channel 0 selected (datasheet run, sfdr bench, tt, extracted bg_clamp with the bg_switch and bg_lshift schematics). The record holds 4096 samples over eight coherent periods. It is transformed by the same DFT as the SFDR figure (scripts/sfdr.tcl, rectangular window), and each bin is shown relative to the tone. SFDR is 93.1 dB.

Stress
------

The stress bench applies 1.5 kV through 1.5 kOhm (1 A for 100 ns with 1 ns edges) to PAD0 in 16 cases: both polarities, powered and unpowered, channel 0 selected or not, from a pad resting at 0 V, 2.5 V and 3.6 V, and a pulse of each polarity followed 170 ns later by one of the other. The table gives the worst case at each corner.

================================================== ========== ========== ==========
Figure (sign-off run)                              tt         ss_cold    ff_hot
================================================== ========== ========== ==========
Peak pad voltage (V)                               9.08       8.95       9.31
Peak mux input voltage (V)                         5.80       5.82       5.78
Worst gate oxide of a 5 V device (V)               5.95       6.04       6.10
Worst drain-source voltage (V)                     8.07       7.92       8.36
Channel current of MA per um of width (mA/um)      0.274      0.274      0.274
AOUT highest (V)                                   5.74       5.74       5.72
AOUT lowest (V)                                    -2.12      -2.05      -2.18
Largest excursion of an idle pad (V)               0.27       0.24       0.27
================================================== ========== ========== ==========

Every drain-source voltage stays below the 12.6 V junction breakdown of the device models. The clamp cell alone, without the rest of the channel, peaks at 7.74 V at tt and 8.16 V at ff_hot (clamp cell run).

Release after a pulse
---------------------

After a pulse the gates of the primary pair discharge through their 30 kOhm gate resistors, but the release is set by the secondary. The pad's recovery towards its rest is a fast edge, which opens the secondary through CcC as in section Trigger, and the secondary holds MUXIN, and through RS the pad, below the rest for a few RGC x CcC after the primary gates have discharged. The release bench stresses the extracted clamp with its well junctions and a deselected switch from a pad resting at 3.6 V, through the 1.5 kOhm of the stress source, which also holds the rest.

.. figure:: plots/release.png

   Pad voltage and gate drive of the primary pair after +1 A and -1 A from a pad resting at 3.6 V (datasheet run, release bench, tt, the earlier extracted bg_clamp with its 8 pF CcA and no edge detector, with the bg_switch schematic). The present clamp releases more slowly (table below).

========================================================== ========
Figure (release bench, tt, present clamp)                  Result
========================================================== ========
Time from the end of a +1 A pulse to within 0.1 V of rest  4.05 us
Time from the end of a -1 A pulse to within 0.1 V of rest  4.96 us
========================================================== ========

These come from ``signoff sim signoff/baobab_guard.toml release --corner tt`` on the commit "Put the comment of rc_stress back above its own target", with the extracted clamp (capacitance only). ss_cold and ff_hot were not rerun on the present clamp. The earlier clamp released in 1.79 us and 1.06 us in the same bench.

A source of higher impedance, such as a 10 kOhm electrode alone, was not simulated.

Pulse sweep
-----------

The Verilog-A model of the clamp (bg_clamp_va) carries the stepped pulse sweep from 0.1 A to 2 A in 0.1 A steps in each polarity, through the stress source scaled in voltage behind 1.5 kOhm. The extracted cell runs at six of those currents beside it as a check. No current up to 2 A takes the pad above 10.5 V or MUXIN above 6.5 V.

.. figure:: pulse_sweep.png

   Peak pad and MUXIN voltage against pulse current, 100 ns with 1 ns edges (model run, ``make pulse_sweep``, tt, Verilog-A model with the extracted bg_clamp at six currents).

============================ ============ ============ ============ ============
Peak pad voltage (model run) Model, +     Model, -     Extracted, + Extracted, -
============================ ============ ============ ============ ============
0.5 A (V)                    6.53         6.59         5.81         5.87
1.0 A (V)                    7.47         7.73         7.49         7.74
1.5 A (V)                    8.36         8.83         8.39         8.85
2.0 A (V)                    8.94         9.63         8.96         9.64
============================ ============ ============ ============ ============

From 1 A up the model and the extracted cell agree within 0.03 V on the pad. Below 1 A the model's peak is up to 0.72 V higher, because its trigger is described by a static I-V and does not hold the gate after the edge as the transistors do, so there the model bounds the clamp from above. MUXIN peaks at 2.64 V in the model and 2.61 V in the extracted cell, both at -2 A. Note that the clamp cell runs alone here, so these peaks lie below those of the whole channel in the stress results.

Area
----

The clamp cell is 521.3 um by 210.6 um, and the IP holds four of them. The switch and the level shifter are not drawn yet, so their area is not known. The select logic is routed on a 60 um by 60 um die with 480 um^2 of cells.

.. figure:: bg_clamp_layout.png

   Layout of bg_clamp, drawn by ``make layout`` and plotted by ``make png``. It passes DRC in KLayout and Magic and matches its schematic in LVS (Clamp cell layout, section Checks).

What was not simulated
----------------------

The device models carry channel conduction, the body diodes, impact ionisation and a junction breakdown near 12.6 V. They carry no snapback, no second breakdown and no self-heating, so the clamp is designed to hold the pad far below breakdown by channel conduction alone, and survival is argued from peak voltages and current per finger width (Trigger and survival account, section Survival argument). No part has been measured on silicon.

The well junctions of the clamp (the p-wells X and Y and the stack p-wells to their deep n-wells, and the trigger well to the substrate) are not extracted from the layout. They are modelled by PDK diode stand-ins, and the junctions of X and Y sit behind the estimated spreading resistance of their deep n-wells (Trigger and survival account, section Where the stress current returns). The extraction of the clamp holds capacitance only, with no wire resistance, and its two well diodes DWA and DWB have no internal series resistance, as in the schematic. No stress pulse has finished on a resistance extraction of the present cell within 25 minutes, so the stress figures of this datasheet rest on the capacitance-only extraction, and this stays open (design review, rows C2 and M2). The switch and the level shifter are simulated from their schematics with estimated wire loads. WS keeps its charge for milliseconds after a pulse, so a second pulse within that time gets less gate drive than the first. Only a second pulse 170 ns after the first is simulated (design review, row RV2).
