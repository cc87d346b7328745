Design review
=============

The plan of Baobab-Guard was read by reviewers who had no part in it and saw only the specification and the plan. The first review (R1 to R11) came before any design work and worked from the model cards by hand. A second reading of the same plan added S1 to S4. Once the first cut had changed the mux and the clamp, a fresh reviewer read the specification and the revised plan (doc/architecture.rst) and added F1 to F7, working from the model cards and small simulations of its own. A review of the benches of the first cut added V1 to V8, and a review of the two-stage trigger added T1 to T4. Once the trigger and the switch had changed, a fresh reviewer read the specification and the new plan and added N1 to N4. When the plan gained the clamp model, the select logic's flow and the whole channel on the extracted clamp, another fresh reviewer read the specification and that plan and added M1 to M10. Each row gives the failing case, its severity, the fix or the reason for none, and the bench that now covers it. A simulated figure is given where a bench produces one, with the corner and the netlist that it comes from.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 15 15

   * - No
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - Simulated figure
   * - R1
     - serious
     - The switch NMOS drain in the substrate is a diode from VSS to MUXIN. The negative trigger sweep reached 1 mA near -1.7 V and about 9 mA of the -1 A stress rode that junction.
     - NMOS in its own p-well in deep n-well. PWELL follows MUXIN while on and the lower of VSS and MUXIN while off, and is the NMOS driver's low rail.
     - trigger bench, negative sweep with bg_switch attached (v_1ma_v)
     - Negative knee 6.498 V, primary carries 0.9995 mA of the 1 mA (trigger, tt, schematic)
   * - R2
     - serious
     - PAD0 at 3.6 V with VDD 3.0 V and channel 0 selected put AOUT above VDD and forward biased each deselected PMOS into a well held at VDD.
     - VWELL follows the highest of VDD, MUXIN and AOUT through series-PMOS branches.
     - leakage bench at 85 C, selected and deselected (pad_leak_na)
     - Switch alone 6.2 nA at ss_cold, 11.2 nA at tt (leakage, 85 C, clamp reduced to RS). The whole channel misses the row because of the clamp (F1).
   * - R3
     - serious
     - A secondary with a DC stack one device shorter drew 2 uA to 8 uA at 3.6 V and 85 C and cost SFDR.
     - Secondary with no DC trigger, turned on by MIM coupling and held by its gate resistors.
     - leakage, sfdr and stress benches
     - sfdr_db 99.2 dB (sfdr, tt, schematic). mux_peak_v 5.49 V (stress, tt)
   * - R4
     - serious
     - The primary stack with 100 kOhm gate resistors and a 5.4 V knee at ff_hot drew 0.1 uA to 0.7 uA at 3.6 V and 85 C.
     - The stack drives a current source (MNA, MPA) in place of the gate, so it can be long and weak (four 1/4 um devices).
     - trigger bench (i_stack_3v6_na), leakage bench at 85 C
     - Stack 0.49 nA at 3.6 V and 27 C, 4.7 nA at ff_hot (trigger). Pad leakage 23.2 nA (leakage, tt, 85 C)
   * - R5
     - serious
     - A microampere stack cannot charge the gate of MA on a 1 ns edge, so the pad reached 15 V to 18 V.
     - MIM of 2.5 pF from PAD to GA and from VSS to GB.
     - stress bench, both polarities, powered and unpowered (pad_peak_v)
     - pad_peak_v 8.42 V tt, 8.40 V ss_cold, 8.37 V ff_hot (stress, schematic)
   * - R6
     - serious
     - The DC budget left out body effect in the stack, and the model's impact ionisation would carry most of the current near 9 V, so a survival account of channel conduction alone would be false.
     - The pulse trigger drives the gate. The account argues from peak voltages and current per um.
     - stress bench extras, doc/account.rst
     - Per finger, MA peaks at 0.250 mA/um of channel and 0.160 mA/um of impact-ionisation current, about half impact ionisation from a pad at 3.6 V and 9 % from 0 V (stress, tt, schematic)
   * - R7
     - serious
     - At ss_cold body effect left the switch with under 0.15 V of overdrive and 750 Ohm to 1000 Ohm at 1.5 V.
     - NMOS p-well tied to MUXIN while on, NMOS 40 um and PMOS 80 um.
     - on-resistance sweep of bg_switch while sizing, sfdr bench
     - 66 Ohm to 174 Ohm over 0.5 V to 2.5 V at ss_cold (ron bench through signoff sim, schematic)
   * - R8
     - moderate
     - The floating node X rectified its leakage into a second harmonic at ff_hot.
     - res_high_po bleeds RX and RY of 200 kOhm.
     - sfdr bench at ff_hot
     - 99.19 dB tt, 88.45 dB ss_cold, 72.98 dB ff_hot (sfdr, schematic). The ff_hot miss comes from the trigger stack (F2).
   * - R9
     - moderate
     - With a secondary knee below the primary's, the trigger bench could measure the secondary through RS.
     - The secondary has no DC path, and the trigger bench prints the primary's own current.
     - trigger bench (i_primary_pos_ma, i_primary_neg_ma)
     - Primary current 1.000 mA and 0.9995 mA at the knees (trigger, tt)
   * - R10
     - moderate
     - One 72-finger instance put 31 Ohm behind the body diode, 1.3 V between schematic and extracted peaks.
     - MA, MB, MC and MD are repeated one-finger instances.
     - stress bench; model agreement later
     - Covered by construction. The extracted comparison comes with the drawn cell.
   * - R11
     - moderate
     - Under +1 A with MUXIN near 6 V, switch devices saw about 6 V gate-source.
     - Secondary keeps MUXIN low. The stress bench prints oxide_peak_v over the clamp pairs and the switch's transmission-gate, selector and gate-rail devices.
     - stress bench (oxide_peak_v, mux_peak_v)
     - oxide_peak_v 5.74 V (MA gate-drain), worst switch device 5.52 V (stress, tt, schematic), against the 7.5 V limit of S3
   * - S1
     - serious
     - The stress started from an unbiased pad. A powered pad rests at up to 3.6 V with GA settled, so the same rise needed for gate drive lifts the peak by the resting voltage.
     - The stress bench runs the powered cases also from 2.5 V and 3.6 V and takes them into both figures.
     - stress bench, biased cases
     - pad_peak_v 8.42 V and mux_peak_v 5.49 V from 3.6 V at tt, 8.40 V and 5.56 V at ss_cold (stress, schematic)
   * - S2
     - serious
     - With VDD at 0 V and PAD0 at 3 V, the VDD-gated selector PMOS joined VWELL0 to AOUT and on to the other channels, so PAD0 fed hundreds of uA into the other electrodes.
     - Every selector branch is two PMOS in series, so a branch conducts only when its own node is the highest.
     - leakage bench extras (unpowered_other_pads_3v_na)
     - 0.13 nA into the other pads, AOUT at 43 mV (leakage, tt, 85 C). Unfixed selector in the same deck: 112 uA.
   * - S3
     - serious
     - A -1 A pulse could put 8.6 V to 10 V across 5 V gate oxides in the mux, and no row judged it.
     - The secondary was enlarged. The row oxide_peak holds every probed 5 V device in every channel to 7.5 V, a factor of 1.5 under the DC breakdown field of the oxide (the trigger and survival account, section Gate-oxide limit).
     - stress bench (oxide_peak_v)
     - 7.25 V at tt, 7.59 V at ss_cold (TA1 gate-source, a -1 A pulse after a +1 A pulse) and 6.88 V at ff_hot (MNA gate-drain) with the two-stage trigger (stress, schematic, 16 cases, sign-off run of .ci/run). The row is missed at ss_cold and listed in signoff/pending (N2).
   * - S4
     - moderate
     - CcA of 2.5 pF through 1 MOhm moves GA by about 157 mV at 10 kHz, which modulates the subthreshold current of MA.
     - Gate resistors of 100 kOhm.
     - trigger bench (ga_swing_10k_mv), sfdr bench
     - GA swing 23.3 mV (trigger, tt). sfdr_db 99.2 dB (sfdr, tt)
   * - F1
     - serious
     - Pad leakage at 85 C: MA alone leaks 80 nA (tt) to 175 nA (ff) at L 0.5 um, and the stack carries 0.2 uA to 1.0 uA at 3.6 V, against 50 nA. The budget gave the clamp nothing.
     - Two-stage trigger, MA and MB at L 1 um, MC and MD at L 1 um, switch changes A and B2 (design notes, Attempt 2).
     - leakage bench
     - 23.2 nA at tt, 15.9 nA at ss_cold, 37.6 nA at ff_hot, 85 C (leakage, schematic). The first cut had 895 nA and 1636 nA.
   * - F2
     - serious
     - SFDR at ff_hot is 72.9 dB in a hand-built fragment, because the stack conducts exponentially near the 2.5 V peak.
     - Same as F1. The sfdr bench runs at ff_hot.
     - sfdr bench at ff_hot
     - 93.31 dB at ff_hot, 89.70 dB at ss_cold, 99.88 dB at tt (sfdr, schematic). The first cut had 72.98 dB at ff_hot.
   * - F3
     - moderate
     - With this trigger topology the knee window and the leakage limit conflict. A stack sized for leakage moves the knee to 8.3 V at ss_cold.
     - The two-stage trigger holds the knee because MNA needs only a fraction of a volt on SA. make trade plots every arrangement tried.
     - trigger and leakage benches
     - Knee 7.11 V at ss_cold and 5.97 V at ff_hot with 37.6 nA of leakage at ff_hot (trigger and leakage, schematic)
   * - F4
     - moderate
     - The plan had no part for the Verilog-A model, the stepped pulse sweep, the drawn clamp or its extraction.
     - The plan names them under Drawn cell and later parts. The clamp cell is drawn (doc/layout.rst). The model and the pulse sweep are built (Clamp model and Pulse sweep in doc/architecture.rst).
     - signoff/bg_clamp.toml (drc, lvs, pex, clamp_peak), model bench (model_agreement), make pulse_sweep
     - Clamp cell drawn, zero DRC errors in both decks and an LVS match (signoff run signoff/bg_clamp.toml). Model against the extracted cell 0.024 V on the peak pad voltage at 1 A (model, tt, signoff sim). No current of the sweep to 2 A takes the pad above 10.5 V (make pulse_sweep, model)
   * - F5
     - moderate
     - A 24-run stress matrix on the whole top would take about 21 minutes a corner.
     - The stress bench runs 14 cases of 160 ns, since every peak lies within the pulse or its edges.
     - stress bench CPU time
     - 81 s of simulation and 6 s of measurement at tt (stress, signoff sim)
   * - F6
     - minor
     - A short VCCD detector PMOS would draw microamperes against the 1 uA idle limit.
     - The detector uses 0.42/20 um devices in weak inversion.
     - idle bench (supply_na)
     - 0.45 nA (idle, tt, schematic)
   * - F7
     - minor
     - The one-hot select register powers up at random, and before reset two bits could join two electrodes.
     - A mask forces every select low whenever more than one register bit is set.
     - channel bench, logic bench (every register state with two or more bits set)
     - select_error_v 0.050 mV at tt and 0.058 mV at ss_cold (channel, schematic). failures 0 with all 11 such states forced between two edges (logic, RTL)
   * - V2
     - serious
     - A stress on the selected pad reaches the front end and the other electrodes, and no row judged it. From 3.6 V with channel 0 selected AOUT reaches 5.51 V, a negative pulse takes it to -2.03 V, and the deselected switches pass about 90 uA into each idle electrode, which falls to -0.90 V.
     - The stress bench prints aout_high_v, aout_low_v and the peak of each idle pad, and scans every device of the deselected channels. Not fixed in the circuit. The positive excursion equals the mux input through the closed switch and is bounded by the mux_peak row. In the negative one AOUT at -2.03 V forward biases the AOUT junction of each deselected NMOS into its isolated p-well, PWELL and GN (tied to PWELL while off) fall to -1.40 V, and the NMOS conducts from MUXIN at -1.0 V to AOUT with 0.63 V of gate drive. It lasts only the 100 ns pulse, about 9 pC into a 10 kOhm electrode. The worst device of an idle channel sees 5.50 V. The front end that AOUT feeds must tolerate the same 5.5 V and -2.0 V for 100 ns.
     - stress bench (aout_high_v, aout_low_v, pad1_peak_v to pad3_peak_v, oxide_peak_v)
     - AOUT 5.51 V and -2.03 V, idle pads 0.90 V, worst idle-channel oxide 5.50 V (stress, tt, schematic). AOUT 5.37 V and -2.00 V, idle pads 0.78 V (ff_hot)
   * - V3
     - serious
     - Every biased case was selected. A positive pulse from 3.6 V with channel 0 deselected gives 8.443 V on the pad, 5.521 V on MUXIN and 5.743 V of oxide, above the bench's own worst, and the two unpowered selected cases repeated the unpowered deselected ones within 10 uV.
     - The unpowered selected cases were dropped, and deselected cases from 2.5 V and 3.6 V were added in both polarities (14 cases).
     - stress bench
     - pad_peak_v 8.443 V, mux_peak_v 5.521 V, oxide_peak_v 5.743 V, all from 3.6 V deselected (stress, tt, schematic)
   * - V4
     - moderate
     - The biased cases did not start from rest. Channel 0 was selected 2 ns into the run, so AOUT charged from the pad through 2.5 kOhm and PAD0 stood at 3.13 V, not 3.6 V, when the pulse began.
     - The select pins are held from the operating point on, so the pad, AOUT and GA are settled when the pulse starts at 30 ns. The measurement prints the largest difference between the pad and its resting voltage just before the pulse.
     - stress bench (pad_rest_error_v)
     - 0.31 mV at tt, 2.4 mV at ff_hot (stress, schematic)
   * - V5
     - minor
     - The oxide probe of MBNEG had its pins swapped and took MUXIN as the gate, whose gate is VSS.
     - The probe table lists each device's drain, gate, source and body once, in the order of its netlist line, and the scan reads them from there.
     - stress bench probe table
     - MBNEG 5.52 V gate-drain (stress, tt, schematic)
   * - V6
     - moderate
     - The trigger and survival account claimed that the stress bench printed impact-ionisation current apart from channel current, and it did not.
     - One finger of MA and of MB is copied outside the IP and driven from the terminal voltages of the real finger, and the bench prints its channel and impact-ionisation current per um.
     - stress bench (ma_channel_ma_per_um, ma_impact_ma_per_um, ma_impact_share and the same for MB)
     - MA 0.250 mA/um and 0.160 mA/um, MB 0.251 mA/um and 0.045 mA/um (stress, tt, schematic)
   * - V7
     - moderate
     - The oxide scan was 150 hand-written lines with no test, and the worst-case picks of the leakage and channel decks had none either.
     - The decks write their waveforms, and scripts/stress.tcl, scripts/leakage.tcl and scripts/select_error.tcl take the figures, with known-answer tests, worst picks in both orders and refusals of missing or garbled records under tests/.
     - tests/run.tcl
     - 59 tests pass
   * - V8
     - minor
     - The three leaf schematics joined every device through labels, with no wire, so they showed no topology.
     - bg_lshift, bg_switch and bg_clamp are redrawn as circuits with wires, signal left to right and supplies at top and bottom, with labels kept on internal nets so that every net keeps its name. Each netlist is the same device for device as before the redraw.
     - sorted netlist comparison before and after
     - Same devices, nets and sizes
   * - V1
     - moderate
     - The well junctions were pd2nw stand-ins sized for capacitance, which carry 190 to 2000 times less forward current than the p-well junction, so the return path of the 1 A through X into the deep n-well was not modelled.
     - Partly fixed. The well junctions of the clamp moved to bg_wells in the channel level, since the extraction of the drawn cell does not carry them, and every junction diode has rs_int=0. An n+ to p-well stand-in for X behind an estimated 400 Ohm tap per quarter conducted within a factor of two of pw2dn and showed that the X junction carries under 9 mA of the 1 A, because the deep n-well between the well and its ring limits it. That stand-in stalled the stress transient at Y and the channel bench at power-up at X, so X and Y are back on capacitance-sized pd2nw stand-ins, which understate the junction current. The return path through MB does not depend on it (doc/account.rst, section Where the stress current returns). Withdrawn in part by C1 below: the capacitance-sized stand-in had no series resistance and carried about half of the +1 A, so the 9 mA and "understate" statements were false. Each stand-in now sits behind its deep n-well's spreading resistance.
     - stress bench (X peak and the current of the X junction)
     - Under +1 A X peaks at 1.25 V and its junction carries at most 8.6 mA, so the 1 A returns through MB (stress copy, tt, schematic).
   * - T1
     - serious
     - The well switch of the two-stage trigger had its gate on VSS and its source on PAD, so its oxide saw 9.91 V under +1 A and 8.97 V under -1 A.
     - No well switch. The PMOS well and stack deep n-well WS is formed by the p+ to n-well diodes DWA (from PAD) and DWB (from VSS), and no trigger gate is tied to a rail or to WS.
     - stress bench, trigger devices
     - Trigger devices at most 3.61 V gate-source and 6.92 V gate-drain over every case and corner (stress copy, schematic)
   * - T2
     - serious
     - RPA and RSA lag a fast edge, so MP turned on by lag with 7.77 V source-gate, MN saw 5.73 V under -1 A, and a pad edge faster than about 1 V/us turned MP on.
     - Diode-connected clamps KPA (PAD to PA), KNA (PA to PAD) and KSA (SA to X), MN at 10/4 so that a lagging SA cannot pull more than the clamp takes, and a 0.2 pF MIM CPA from PAD to PA.
     - stress bench, trigger bench (edge_ga_mv, edge_pa_mv on a 1 V/us ramp)
     - MPA at most 2.90 V source-gate under the stress. On a 1 V/us ramp MPA sees at most 437 mV and MA 341 mV (trigger, ss_cold, schematic)
   * - T3
     - moderate
     - L 1 doubles the gate capacitance of MA, so a 2.5 pF CcA coupled half as much and the pad reached about 10 V.
     - CcA and CcB 8 pF with 30 kOhm gate resistors, CcC and CcD 3.6 pF. The case from a pad resting at 3.6 V needed the larger value (see the design notes).
     - stress bench, trigger bench (ga_swing_10k_mv)
     - pad_peak_v 9.39 V tt, 9.38 V ss_cold, 9.56 V ff_hot, mux_peak_v at most 5.87 V (stress copy, schematic). GA swing 15 mV to 22 mV (trigger)
   * - T4
     - serious
     - 26.9 nA of clamp, 1.1 nA of MC and MD and 23 nA of switch made 51 nA at ff, 85 C, with no room for mismatch or lower pad voltages.
     - Switch changes A and B2 (bias diodes, NMOS at L 0.8 um) and the two-stage trigger.
     - leakage bench at every corner
     - pad_leak_na 23.2 tt, 15.9 ss_cold, 37.6 ff_hot at 85 C (leakage, schematic). Mismatch of the leakage is not run.
   * - N1
     - serious
     - The n+ to p-well stand-in of the X junction stalled a +1 A transient in a reviewer's deck (no result after 90 s), and sized for capacitance it conducts 2.8 times the current of pw2dn at 0.5 V, about the same at 0.7 V and 0.27 times at 0.9 V.
     - Every stand-in carries rs_int=0. The n+ to p-well stand-in stalled the project's own benches too (stress at Y, channel at X), so X and Y use the pd2nw stand-in sized for capacitance, and the account bounds the real junction current by its tap resistance (V1; corrected by C1 below, since the stand-in then had no resistance and carried about half of the +1 A). Other stalls came from a zero-volt VSS source in the stress decks and from the kit's default internal resistance of the extracted diodes DWA and DWB (design notes).
     - stress and clamp_stress benches at every corner in CI
     - With the n+ to p-well stand-in, X junction at most 8.6 mA under +1 A while MB carries the rest of the 1 A (stress copy, tt, schematic). Every bench of the whole channel runs at every corner in CI
   * - N2
     - moderate
     - WS is fed only through diodes, so it keeps the peak of a positive pulse for a long time. A -1 A pulse that follows a +1 A pulse then meets the VSS-side PMOS with their body far above their source (MPB 6.07 V to 6.14 V source-gate in the reviewer's deck).
     - No circuit change. The stress bench gained cases 15 and 16, a pulse of each polarity followed 170 ns later by one of the other from a pad at 3.6 V. They show that the blocking device TA1, whose source node NA1 also keeps its charge, takes the larger stress. On the clamp schematic it missed 7.5 V at ss_cold. On the extracted clamp, which the channel now simulates, MA stays on after the first pulse, the pad rests near 0.7 V when the second starts and NA1 follows it, so the row is met. Bleeding NA1 and WS, or clamping NA1 to PAD, stays the fix if a layout change brings the miss back.
     - stress bench, cases 15 and 16 (oxide_peak_v)
     - TA1 gate-source 5.95 V at tt and 6.04 V at ss_cold in case 15, worst 6.10 V at ff_hot on the switch's MWD1 (stress, extracted clamp, run build/signoff/full1). On the clamp schematic 7.25 V and 7.59 V (earlier sign-off run of .ci/run)
   * - N3
     - moderate
     - The plan named a 100 ns oxide limit without a number, so MA gate-drain 6.66 V, MNA drain-gate 7.87 V and MPB source-gate 6.1 V in the reviewer's deck could not be judged.
     - The project's row oxide_peak holds every probed 5 V device of every channel to 7.5 V (the trigger and survival account, section Gate-oxide limit), with the trigger, stack and clamp devices in the probe table.
     - stress bench (oxide_peak_v)
     - See S3
   * - N4
     - minor
     - A stress generator resting at 0 V through 1.5 kOhm pulls a pad meant to rest at 2.5 V or 3.6 V down to under 0.5 V, which hides the worst case (9.35 V to 9.56 V from 3.6 V against 7.7 V to 8.4 V from 0 V in the reviewer's deck).
     - The generator of the stress bench rests at the pad's baseline from the operating point on, and the bench prints the pad's distance from its resting voltage just before the pulse.
     - stress bench (pad_rest_error_v)
     - 6.4 uV at tt; pad_peak_v 9.08 V at tt and 9.31 V at ff_hot, from 3.6 V (stress, extracted clamp, run build/signoff/full1)
   * - M1
     - moderate
     - The SFDR budget allots nothing to the clamp, and the PAD-X junction of MA alone gives a second harmonic of 46 uV (-86.8 dBc) with minimum drains and 110 uV (-79.2 dBc) with 1 um drains, in the reviewer's clamp-only deck.
     - No change. The drawn MA has minimum drain diffusion, and the sfdr bench runs on the extracted clamp at every corner. The 90 dB stretch goal stays missed at ss_cold.
     - sfdr bench, extracted clamp
     - 93.1 dB tt, 89.8 dB ss_cold, 91.4 dB ff_hot (sfdr, extracted clamp, run build/signoff/full1)
   * - M2
     - moderate
     - The extraction is capacitance only, so the resistance of the 1 A path and an uneven share between fingers are not seen. 0.43 Ohm in series would use the 0.86 V margin of the -2 A sweep point.
     - Open, and listed in signoff/pending. The wires of the 1 A path are sized by the current-density rule of the layout document, and every sign-off figure comes from the capacitance-only extraction (the default of the sign-off tool). A first resistance extraction of the clamp cell raised its pulse peaks by about 1.7 V at ff_hot (next column). At 1 A DC most of the rise comes from the net X, where Magic reaches each MOS body through the p-well, and the PAD and VSS wiring adds 0.2 V to 0.35 V, so the cause is the positive return through the body diode of MB across the p-well, not the metal (design notes, Peaks on a resistance extraction of the clamp). The resistors above 1 MOhm are pieces of the p-well and the substrate. The fix, not yet made, is to carry that return in the channel of MB with its gate driven, or to butt p+ taps into the X source strips.
     - clamp_dc on four netlists (make rc_check, outside CI); clamp_stress on an rc extraction through a scratch configuration, outside CI
     - Clamp cell alone under the pulse at ff_hot: 9.89 V (+1 A) and 10.17 V (-1 A) on the rc extraction against 8.16 V on the capacitance-only one; tt and ss_cold did not finish in 30 minutes. At +1 A DC (doc/rc_check.txt): 7.18, 7.56, 6.53 V (tt, ss_cold, ff_hot) capacitance only; 8.63, 9.01, 8.22 V with resistance; 7.30, 7.63, 6.60 V with X at 1 mOhm; 8.40 V (tt) and 7.88 V (ff_hot) with PAD and VSS at 1 mOhm.
   * - M3
     - minor
     - The plan gives no CPU time, and 78 separate stress runs at 24 s each would take 31 minutes.
     - The stress bench runs its 16 cases in one ngspice run per corner with alterparam, so a corner takes about 6 to 8 minutes. The whole .ci/run took 20.7 minutes on 8 cores.
     - .ci/run
     - 20 min 40 s for .ci/run in a clean clone (commit "State that the pad rating of the datasheet rests on simulation")
   * - M4
     - minor
     - The flow's slow corner at 100 C does not bound setup, because at 1.60 V the cells are up to 24% slower at -40 C, and at 1.95 V some arcs are faster at 100 C than at -40 C.
     - The flow bench reads the slack at four corners: ss at 1.60 V and ff at 1.95 V, each at -40 C and 100 C.
     - flow bench (setup_slack_ns, hold_slack_ns)
     - Setup 192.67 ns slow, 192.52 ns cold. Hold 0.097 ns fast, 0.140 ns hot (make flow)
   * - M5
     - minor
     - One 50 ns input and output delay served as both earliest and latest arrival, so every port hold check passed by about 50 ns.
     - The constraints give an earliest arrival of zero on every input and output, and the flow repairs hold against it.
     - flow bench (hold_slack_ns)
     - 8 hold endpoints repaired with 16 buffers, worst hold 0.097 ns at fast (make flow)
   * - M6
     - minor
     - The switch's on-resistance is worst at slow and hot, not slow and cold (93 to 188 Ohm at ss, 85 C in the reviewer's deck).
     - The budget names ss at 85 C, and the datasheet gives both.
     - ron bench with --at temp=85
     - 92 to 182 Ohm at ss, 3.0 V, 85 C against 68 to 173 Ohm at 0 C (ron, schematic switch)
   * - M7
     - minor
     - The model's gate charge is fitted with the drain at 6 V, so it already holds the gate-drain overlap that the model adds again as coverlap (about 1.1 pF of 12.9 pF).
     - Not fixed. It lowers the gate lift on an edge by about 5%, which raises the model's peak and errs on the safe side.
     - model bench
     - peak_error_v 0.024 V at tt (model)
   * - M8
     - minor
     - The channel fit starts at a gate of 1 V, where MA already carries 14.7 mA, so the model's knee at 1 mA is an extrapolation.
     - Not fixed. The knee is not the agreement figure, and the datasheet gives the knee from the extracted clamp.
     - trigger bench (extracted), model bench
     - Knee 6.753 V model against 6.691 V extracted at tt
   * - M9
     - minor
     - Copies of single devices on the clamp's own nodes would load the circuit they measure.
     - Each copy is driven through voltage-controlled sources from the clamp's nodes, so it loads nothing. The plan says so.
     - trigger and stress benches
     - By construction, since the controlling inputs of the sources draw no current. Knee 6.692 V at tt with the copies (trigger, extracted clamp)
   * - M10
     - minor
     - The pulse sweep's current is the source's amplitude over 1.5 kOhm, not the clamp current, and above 1 A the model reads slightly below the extracted cell, so it is not an upper bound there.
     - The plan and the datasheet say both, and that the sweep is at tt. From 1 A up the extracted points carry the conclusion.
     - make pulse_sweep
     - -2 A: pad 9.63 V model, 9.64 V extracted (pulse sweep, tt)

Return-path review
------------------

A review of the landed clamp found that its peaks rested on two flattering parasitics (C1 to C5), that the model copied the drawn gate networks and did not follow the cell (F1 to F4 of this review), and that some stress cases and probes were missing (SIG-3, SIG-5). The change that followed drives both gates of each pair from an edge detector on WS. A review of that drive, on the project's own exploratory decks, added P1 to P4. Once the plan was rewritten, a fresh reviewer read the specification and the new plan and added RV1 to RV4, working by hand from the model cards and from reduced decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 15 15

   * - No
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
     - Simulated figure
   * - C1
     - serious
     - The stand-in for the junction of X (pd2nw, 10600 um2, no series resistance) carried 0.38 A at 1.00 V and about half of the +1 A, which the deep n-well behind it cannot pass.
     - The spreading resistance of each deep n-well, strapped to VSS on all four sides, is in series with the stand-ins of X (45 Ohm) and Y (40 Ohm), worked out in spice/bg_wells.spice. The account, V1 and N1 are corrected.
     - every bench that holds bg_wells
     - X sits at 0.8 V to 1.0 V under +1 A, so the junction carries a few milliamperes at most (hand calculation from the bench's X peak)
   * - C2
     - serious
     - Both polarities returned through a body diode across the p-well, which a resistance extraction showed as 1.3 V to 1.6 V at 1 A DC.
     - An edge detector on WS (RE, CE, KE) drives GA and GB through 600/0.5 PMOS, so the return runs through the channels of MA and MB (doc/architecture.rst, Clamp). The tap columns are twice as dense. Chosen over butted taps (about 1 V left under MB's gate) and a pad-to-GB MIM (8 pF more on the pad).
     - clamp_stress (sign-off of bg_clamp), stress bench, make rc_clamp
     - Clamp cell alone, +1 A and -1 A: 5.88 V and 5.89 V at tt, 5.82 V at ss_cold (+1 A), 6.06 V and 6.06 V at ff_hot, against 7.49 V, 7.74 V and 8.16 V before (clamp_stress, extracted, capacitance only). On the resistance extraction 10.44 V and 10.00 V at tt and 10.61 V and 10.20 V at ff_hot, because GB rises about 2 ns late through its gate network (make rc_clamp); open in signoff/pending
   * - C3
     - moderate
     - The 1 A path on X was not sized: one via1 cut at each column end on a 0.4 um ring, about 7 mA per cut.
     - The X ring is 1.2 um on metal1 and on metal2, every well and tap column ends in a via1 array of nine cuts, and X is in the current table of doc/layout.rst with a pulse rule for vias.
     - doc/layout.rst, DRC and LVS of bg_clamp
     - By construction (drawn widths against the rule)
   * - C4
     - moderate
     - The trigger NMOS share the p-well X with the fingers, 5 um to 25 um from drains that are forward biased at 1 A, with no collector between.
     - Partly fixed. The deep n-well ring and the substrate ring are now strapped to VSS on all four sides, and the account describes the vertical npn of the negative polarity. The p-well island for the trigger NMOS and the guards is not drawn yet, and is listed in signoff/pending.
     - none yet
     - none
   * - C5
     - moderate
     - Floating trigger nodes keep their charge after a pulse, and only a 1 V/us in-range edge was tested.
     - The trigger bench now runs a 10 V/us edge and prints its gate drive. NA1 and WS get no bleed, because any bleed to VSS draws pad leakage at 3.6 V. With the new drive TA1 reaches 6.59 V on a second pulse (case 15) against 7.25 V before (stress, tt, schematic of the clamp).
     - trigger bench (edge10_ga_mv, edge10_ma_na), stress cases 15 and 16
     - 10 V/us edge: GA 0.67 V above X and MA at 72 uA at tt, 0.62 V and 236 uA at ff_hot, against 0.92 V and 4.2 mA on the earlier cell (trigger, sign-off run, extracted)
   * - F1
     - serious
     - "No current up to 2 A takes the pad above 10.5 V" rested on the clamp alone, from 0 V, at tt.
     - make stress_sweep runs the whole channel's stress bench at 1.5 A and 2 A of each polarity from 0 V, 2.5 V and 3.6 V and records every case, failures too, in doc/stress_sweep.csv.
     - make stress_sweep (outside CI)
     - Earlier clamp at tt: 10.63 V at +2 A from 3.6 V, 10.04 V at +1.5 A. Edge-detector clamp: see doc/stress_sweep.csv
   * - SIG-3
     - moderate
     - Unpowered stress ran only from 0 V, and no case had another channel selected or VDD floating.
     - Seven cases added (23 in all): unpowered from 3.6 V in both polarities, channel 0 deselected beside a selected channel 1 resting at 0 V and 3.6 V, and VDD reached only through 1 MOhm.
     - stress bench
     - pad_peak_v 8.04 V, 8.03 V, 8.12 V and oxide_peak_v 6.22 V, 6.10 V, 6.41 V over the 23 cases (tt, ss_cold, ff_hot, sign-off run, extracted)
   * - SIG-5
     - minor
     - The MIM voltages were not compared with the kit's rating, and the idle bench did not show that its current had settled.
     - The stress bench prints mim_peak_v with its device against the kit's 5.0 V model range, and the idle bench averages two windows and prints their difference.
     - stress bench (mim_peak_v), idle bench (supply_drift_na)
     - mim_peak_v 5.69 V, 5.61 V, 5.78 V (tt, ss_cold, ff_hot, sign-off run, extracted), above 5.0 V and open; earlier clamp: switch CW 5.80 V. Idle drift +0.005 nA over 10 us (tt, extracted)
   * - P1
     - serious
     - At 2 A the drivers could overpower the gate guards, taking the primary gates to 7.1 V from a rail.
     - The guards stay at four 20/0.5 devices, since three-device stacks stalled the solver (design notes). On the schematic the gates sit 5.8 V above X at 2 A (tt, 6.3 V at ff_hot) and MA's gate-drain reaches 6.9 V (tt) and 7.3 V (ff_hot) at -2 A, under the 7.5 V of the oxide row, which judges 1 A only.
     - make stress_sweep (oxide_peak_v at 1.5 A and 2 A)
     - Clamp alone at 2 A, schematic: GA - X 5.82 V (tt), 6.26 V (ff_hot)
   * - P2
     - serious
     - Without CcA, GA lags the pad on the 1 ns edge and MA's gate-drain reaches 6.7 V from 3.6 V.
     - CcA and CcB are kept at 2.5 pF each, mirrored.
     - stress bench (oxide_peak_v)
     - MA gate-drain 5.71 V at +1 A from 3.6 V (clamp alone, tt, schematic)
   * - P3
     - moderate
     - With trapezoidal integration the 2 A cases did not finish.
     - The stress benches and clamp_stress run with gear. Trapezoidal steps stall on the new cell's edges even at 1 A. On the earlier cell gear and trapezoidal agreed within 1.8 mV on the pad at 1 A. make stress_sweep reruns a stalled trapezoidal case with gear at reltol 1e-3 and records which one it used.
     - stress, clamp_stress, stress_sweep
     - Earlier cell, 1 A: 7.7414 V (gear) against 7.7396 V (trapezoidal), stress sweep at tt
   * - P4
     - moderate
     - Dropping only CcA and CcC makes the cell lopsided and the secondary weak in one polarity.
     - Every coupling pair is mirrored. A cut without CcC and CcD took MUXIN to -5.74 V and MWD1 to 9.04 V (design notes), so both are back at 3.6 pF.
     - stress bench
     - MUXIN within 5.39 V, worst oxide 6.59 V (stress, tt, schematic of the clamp)
   * - F2
     - serious
     - The model's gate networks and drive were typed into a device deck, so a slip that only moves MUXIN was never compared.
     - The model bench reads every size from the schematic netlist of bg_clamp and stops on a missing or unreadable device. It prints the MUXIN peak error (mux_error_v). The planted model slip model_driver_sign (sign of MDA's source-gate voltage) must miss model_agreement. The former fault_model is no longer caught, because the model now follows both views, and the circuit fault that must move a model figure is listed in signoff/pending.
     - model bench, fault model_driver_sign
     - See the model section of doc/architecture.rst
   * - F3
     - moderate
     - The fitted card was not kept, and the model's trigger had no memory, so below 1 A it read up to 0.72 V high.
     - Each model run writes its card to build/model/bg_clamp_va_CORNER.card. The trigger has a continuous-time state with the CPA-RPA time constant. The bench runs 0.3 A, 1 A and 2 A and prints worst_error_v.
     - model bench
     - See the model section of doc/architecture.rst
   * - F4
     - moderate
     - Nothing tied the Tcl transcript of the model's equations to the compiled Verilog-A.
     - tests/test_model.tcl compiles one Verilog-A finger with OpenVAF, sweeps it in ngspice with a fixed card and compares it with the Tcl functions.
     - unit tests
     - Agreement within 0.1 % above 1 nA (test allows 1 %)
   * - RV1
     - serious
     - The plan's model section still described a static trigger, so the model could not follow a cell whose peak fell to 5.9 V.
     - The model now has WS, E with RE and CE, the KE clamp, the four drivers and the guard stacks (model section of doc/architecture.rst).
     - model bench (model_agreement)
     - See the model section of doc/architecture.rst
   * - RV2
     - serious
     - WS only charges up, so a pulse that follows an earlier stress within milliseconds gets little drive (reduced deck: GA - X 1.05 V at tt against 6.44 V from rest).
     - Open. A cross-gated PMOS selector that returns WS to the higher of PAD and VSS, and stress cases that carry WS over from a pulse 1 us and 1 ms earlier, are listed in signoff/pending. The stress bench's cases 15 and 16 (170 ns apart) met every row.
     - stress cases 15 and 16 only
     - Reviewer's reduced deck (not the project's netlist)
   * - RV3
     - moderate
     - The guards hold the gates against X, while the source of the primary under stress is PAD or VSS. The reduced deck gave GA - PAD of 7.24 V at -1 A.
     - The oxide row already judges every gate against its source, drain and body, so the project's figure covers it. On the whole channel with the extracted clamp the worst oxide is given in the README. A guard from GA to PAD is not added.
     - stress bench (oxide_peak_v)
     - 6.41 V worst at ff_hot (sign-off run, extracted)
   * - RV4
     - minor
     - KE does not hold WS - E to about 4 V during the 1 ns edge: the drivers' source-gate reaches 4.6 V at 1 A and 5.8 V at 2 A in the reduced deck.
     - The plan is corrected. The drivers are in the oxide scan (MDA to MDD), which judges them against 7.5 V.
     - stress bench (oxide_peak_v)
     - Reviewer's reduced deck
   * - D1
     - moderate
     - Documents claimed quiet in-range edges, the earlier clamp's release, and every channel off without VCCD during a VDD ramp.
     - Documents corrected, circuit unchanged.
     - release bench
     - 4.05 us (+1 A), 4.96 us (-1 A), tt, extracted
