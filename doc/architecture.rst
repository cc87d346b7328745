Architecture
============

Baobab-Guard is the protected analog input of a wearable ECG and bioimpedance chip on SKY130. Four electrode pads each have a ground-referenced dual-direction clamp, a series resistor and a secondary clamp, and a 4:1 transmission-gate mux routes one of them to the front end. Every device on the signal path is a 5 V device (g5v0d10v5). VDD is 3.0 V to 3.6 V, the select logic runs on VCCD (1.6 V to 1.95 V) and the junction temperature is 0 C to 85 C. No junction on a pad or a mux input leads to VDD, and none is forward biased within the signal range, so an unpowered chip does not load the electrodes.

::

   electrode                    bg_clamp (one per pad)                           bg_switch              front end
   10 kOhm -- PAD --+----------------- RS 1 kOhm -----------------+-- MUXIN -- TG --+-- AOUT -- 5 pF
                    |                                             |                 |  (shared by 4)
            primary MA/MB, p-well X                      secondary MC/MD, p-well Y  |  VWELL = max(VDD, MUXIN, AOUT)
            two-stage triggers TA/MNA/MPA, TB/MNB/MPB    CcC/CcD, MDC/MDD, guards   |  VG    = max(VDD, MUXIN, AOUT), gate rail
            edge detector RE/CE/KE, drivers MDA/MDB      RGC/RGD 500 kOhm, bleed RY |  PWELL switched, NMOS isolated
            CcA/CcB 2.5 pF, RGA/RGB 30 kOhm, bleed RX                               |
            guards ZA/ZB, trigger wells WS, SA, SB                                  |
   VSS -------------+---------------------------------------------+--- EN, ENB -- bg_lshift -- SEL -- bg_select (VCCD)
   bg_wells (in bg_channel): junctions of X, Y, WS, SA, SB

Blocks
------

The leaf cells are xschem schematics, the two levels above them are hand-written SPICE, and the select logic is SystemVerilog.

============ ============================ ============================================================
Block        Ports                        Contents
============ ============================ ============================================================
bg_clamp     PAD MUXIN VSS X Y WS SA SB   Primary pair with two-stage triggers, coupling capacitors,
                                          gate resistors and bleed, RS, secondary pair
bg_switch    MUXIN AOUT EN ENB VDD VSS    Transmission gate with an isolated NMOS, well and gate-rail
                                          selection, gate drivers
bg_lshift    IN OUT OUTB VCCD VDD VSS     VCCD to VDD level shifter, off while VCCD is absent once VDD is up
bg_wells     X Y WS SA SB VSS             Well junctions of bg_clamp, kept out of the drawn cell
bg_channel   PAD AOUT SEL VCCD VDD VSS    One electrode: bg_clamp, bg_wells, bg_lshift, bg_switch
baobab_guard PAD0..PAD3 AOUT SEL0..SEL3   Four bg_channel instances on one AOUT
             VCCD VDD VSS
bg_select    clk rst_n en ch[1:0] sel     Registered one-hot decode with one all-off cycle between
                                          channels
============ ============================ ============================================================

Clamp
-----

The primary clamp is a back-to-back pair of nfet_g5v0d10v5. MA connects PAD to the common node X and MB connects VSS to X, each 3600 um as 72 instances of one 50 um finger at L 1 um, so that the body resistance of each finger is that of the drawn device. Both sit in one isolated p-well that is X itself, inside a deep n-well tied to VSS. A res_high_po bleed RX of 100 kOhm holds X at VSS in normal operation. Each gate (GA, GB) is held at X by a 30 kOhm gate resistor.

Each gate has a two-stage trigger, drawn here for the pad side. A stack of four diode-connected 1/4 um devices runs from PAD to SA. The top device is the blocking device with its body on X, and the lower three sit in their own p-well, which is SA itself. RSA (6 MOhm) returns the stack current to X. Once SA is about 0.8 V above X, MNA (10/4) pulls PA down against RPA (3 MOhm), and MPA (20/1) drives GA from the pad until MA conducts. Because MNA needs only a fraction of a volt on SA, the knee is set by the stack and moves little with the gate threshold of MA. The VSS side mirrors it from VSS through SB, MNB, PB and MPB to GB. This sets the knee that the trigger bench measures, which must lie between 5.0 V and 7.5 V in each polarity.

Every PMOS of the triggers and the p-wells SA and SB sit in one deep n-well, WS. WS has no tap to a rail. It is formed by two p+ to n-well diodes, DWA from PAD and DWB from VSS, so it follows the higher of the two and no well junction conducts in either polarity. No gate of the trigger is tied to a rail or to WS, so no gate oxide sees the pad voltage. Diode-connected pairs limit the stress across the drive devices: KPA (two 40/1 PMOS) holds PAD to PA, KNA (two 10/1 NMOS) holds PA to PAD, and KSA (two 10/1 NMOS) holds SA to X. A 0.2 pF MIM CPA from PAD to PA carries about half the charge that PA needs on a fast edge. On a falling stress edge this keeps PA close enough to the pad for KNA to hold it, and on a rising one PA still lags enough to open MPA early, with KPA limiting the source-gate voltage to about 3 V. A 1 V/us edge leaves PA less than 0.5 V behind, which does not open MPA.

The pulse trigger is an edge detector on WS that drives all four gates. WS is already the higher of PAD and VSS, so one PMOS from WS to each gate lifts that gate towards whichever rail is high, in either polarity. The detector node E sits on a 4 pF MIM CE to X and returns to WS through RE (100 kOhm), and three diode-connected 10/1 PMOS (KE1 to KE3) hold WS - E to about 4 V. In normal operation E rests at WS and every driver is off. On a stress edge WS jumps with the pad (positive stress) or X falls with the pad (negative stress), CE holds E to X, and the drivers MDA and MDB (600/0.5 each, 30 fingers of 20 um) lift GA and GB within the 1 ns edge, while MDC and MDD (40/0.5) lift GC and GD. RE x CE of about 0.4 us holds the drive through the 100 ns pulse. Each gate has a guard of four diode-connected NMOS in series down to its own well (ZA to ZD, 20/0.5 for the primary and 40/0.5 for the secondary), which limits the gate-source voltage once the pad runs high. DWA and DWB are 1200 um2 each, because they now feed the drivers' current into WS for about a nanosecond.

A small MIM CcA of 2.5 pF (35 x 35 um) from PAD to GA, and its mirror CcB from VSS to GB, stay beside the drivers. On the rising edge GA follows the pad through CcA before MDA has lifted it, which keeps the gate-drain voltage of MA low, and the mirror keeps the two sides of the cell alike. The secondary keeps its 3.6 pF pair, CcC from MUXIN to GC and CcD from VSS to GD, beside MDC and MDD. Without them a negative pulse from a pad resting at 3.6 V took MUXIN of the selected channel to -5.7 V and the gate-source of the switch's well selector MWD1 to 9.0 V (stress bench, tt, schematic), because the drivers then start from a WS that has to discharge first. CcD holds GD near VSS while Y falls, as CcB does for GB. CcC sees only the small gate of MC in series, so it adds little capacitance to the pad. It does open the secondary on a fast in-range edge, such as a step of the electrode voltage or a ramp of about 1 V/us: CcC lifts GC above Y, and MC then conducts from MUXIN into Y and out through the body diode of MD, drawing current from the pad through RS until GC has discharged through RGC, for a few RGC x CcC (500 kOhm x 3.6 pF, 1.8 us). The same coupling sets the release after a pulse, because the pad's recovery edge opens the secondary after the primary gates have discharged. Taking CcA from 8 pF to 2.5 pF is the main saving on the pad. A 10 kHz tone of 1 V amplitude moves GA by about 7 mV (trigger bench, tt).

Under a positive stress MA conducts from PAD to X, and MB, with its gate driven from WS, returns the current from X to VSS through its channel. Under a negative stress the drivers lift both gates above X in the same way, and MA and MB conduct in the other direction. The return therefore crosses no p-well in either polarity. In the earlier arrangement the positive return crossed the p-well from the tap columns to the drains of MB through MB's body diode, and Magic's resistance extraction showed that path adding 1.3 V to 1.6 V at 1 A DC (design notes, Peaks on a resistance extraction of the clamp). Three other fixes were weighed. More tap columns quarter the drop for each halving of their pitch, and the layout now has twice as many, but the drop under the gate of MB remains. Butted p+ in the X source stripes still leaves about 1.2 Ohm of p-well under the 3600 um of MB, about 1 V at 1 A, and grows the row by a third. A MIM from PAD to GB would need about 8 pF more on the pad. The edge detector instead removes pad capacitance, and on the schematic it lowered the clamp's own peaks at 1 A from 7.55 V and 7.80 V to 5.90 V from a pad at 0 V, and from 9.21 V to 7.90 V from a pad at 3.6 V (clamp_stress pulse, tt). On Magic's resistance extraction, however, the gate of MB rises about 2 ns late through its gate network, and the cell alone still peaks at 10.0 V to 10.6 V (make rc_clamp), which is open. Its costs are a larger gate drive for an in-range edge faster than about 1 V/us, on the primary and, through CcC, on the secondary (the trigger bench prints the gate drive of MA on a 1 V/us and a 10 V/us edge, and nothing of the secondary) and the gate-source voltage of the primary at 2 A, where the guards hold GA - X and GB - X near 5.8 V at tt and 6.3 V at ff_hot.

The p-well and deep n-well junctions (X, Y, SA and SB to their deep n-wells, WS to the substrate) are not part of bg_clamp, because the drawn cell's extraction does not carry them. bg_wells in the channel level holds them. The junctions of X and Y conduct forward under a positive stress, so each sits behind the spreading resistance of its deep n-well to the ring that straps it to VSS on all four sides, 45 Ohm for X and 40 Ohm for Y, worked out in spice/bg_wells.spice. That holds each to a few milliamperes.

RS is a res_high_po of about 1 kOhm, 5.73 um wide. The secondary clamp behind it is a back-to-back pair MC (MUXIN to Y) and MD (VSS to Y), 200 um each as four 50 um fingers at L 1 um, in its own p-well Y with a 200 kOhm bleed. It has no DC trigger. MIM capacitors of 3.6 pF from MUXIN to GC and from VSS to GD and the edge detector's drivers MDC and MDD turn it on during a fast edge, and 500 kOhm gate resistors hold it through the pulse. It is sized to keep MUXIN, and with it the gate oxides of the switch, as close to VSS as the area allows.

Mux
---

Each bg_switch is a transmission gate of an 80 um pfet_g5v0d10v5 at L 0.5 um and a 60 um nfet_g5v0d10v5 at L 0.8 um. The PMOS n-well VWELL follows the highest of VDD, MUXIN and AOUT through three selector branches, each two PMOS in series: from VDD gated by MUXIN and AOUT, from MUXIN gated by VDD and AOUT, and from AOUT gated by VDD and MUXIN. A branch conducts only when its own node is the highest, so with VDD at 0 V a high pad lifts its own well but never reaches AOUT or the other channels.

When AOUT is within a threshold of VDD, every branch is subthreshold and the well junctions would pull VWELL a few hundred millivolts below AOUT. Two 40 um diode-connected PMOS from AOUT and from MUXIN hold VWELL near the higher of them. The gate of a deselected transmission-gate PMOS does not hang on VWELL. It is pulled up from a separate gate rail VG in its own n-well, with its own three-branch selector and 40 um diode-connected PMOS from AOUT and from MUXIN that hold it within about 0.1 V of the higher of them. The GN pull-up MPG is 2 um long, so that its off-current cannot lift the gate of a deselected NMOS.

The NMOS sits in its own p-well PWELL inside a deep n-well tied to VWELL. PWELL is tied to MUXIN while the channel is on, which removes the body effect from the on-resistance, and to the lower of VSS and MUXIN while it is off. The NMOS gate driver has PWELL as its low rail, so an unpowered or deselected switch stays off whatever the pad does.

bg_lshift shifts each select bit from VCCD to VDD with a cross-coupled latch of 5 V devices, driven from two inverters on VCCD. Once VDD is up, a detector pulls the latch to the off state while VCCD is absent. The detector's diode-connected MPS1 and the threshold of MNR keep it from acting until VDD exceeds about two device thresholds, so while VDD ramps up with VCCD absent the latch can settle selected for part of the ramp and join the electrodes through the mux. VCCD should therefore come up first. Such a ramp lies below the 3.0 V of the specification's supply range, so the circuit is left as it is. OUT and OUTB are both taken from one latch node, so that deselect is the fastest edge. bg_select registers the channel address, decodes it one-hot and inserts one clock cycle with every channel off whenever the channel changes. A mask forces every select low while more than one register bit is set, which can only happen before the first reset.

Select logic
------------

bg_select is a small synchronous block on VCCD. It takes a channel number and an enable from the front end's sequencer and drives the four select pins of the level shifters. Every select flip-flop has an asynchronous reset.

======== ========= ===== =====================================================
Port     Direction Width Function
======== ========= ===== =====================================================
clk      input     1     Clock from the front end's sequencer, 4 MHz
rst_n    input     1     Asynchronous reset, active low, clears every select
en       input     1     High to select channel ch, low to turn every channel off
ch       input     2     Channel number
sel      output    4     One-hot select, sel[k] selects PADk through bg_lshift
======== ========= ===== =====================================================

On each rising edge the register loads the request (the one-hot code of ch while en is high, else all off), except when a channel is on and the request differs from it. The register is then cleared. A change from channel 1 to channel 2 therefore gives channel 1, exactly one cycle with every channel off, then channel 2. Turning a channel on from the all-off state, or off with en low, takes one edge. A register state with more than one bit set can only exist before the first reset, and a mask holds sel at zero while it lasts. The next edge clears it. For co-simulation in the channel bench, bg_select_cosim flattens the ports into one 5-bit input vector (clk, rst_n, en, ch[1], ch[0], most significant bit first) and the 4-bit sel vector, because d_cosim maps its vectors by bit position.

The channel bench clocks the logic at 50 MHz to keep its transient short. Its co-simulation has no gate delays, so that rate says nothing about timing.

Testbench and reset test
~~~~~~~~~~~~~~~~~~~~~~~~

The self-checking testbench (tb/bg_select_tb.sv) drives bg_select in Icarus beside a reference model. The model keeps the channel that is on as a number and is written from the behaviour above, not from the RTL. It checks the following on every cycle after the first reset:

- no select bit is unknown, and at most one is high,
- sel equals the model's select,
- sel never moves from one channel to another without an all-off cycle,
- a change of channel that was requested while a channel was on, and held until the new channel came on, shows exactly one all-off cycle.

The last two checks do not use the model, so an error shared by the model and the RTL cannot hide a make-before-break. The directed part runs every pair of channels, enable low with the channel moving underneath, a request moved during the all-off cycle, a reset with a channel on and one in the middle of a change, and each of the 11 register states with two or more bits set, forced between two edges. Random requests from the fixed seed 20251223 then follow until 20,000 cycles have been checked. Each is held for 1 to 6 cycles, 13% of them have enable low, and 2% are a reset. The testbench counts how often each kind of sequence occurred and adds a failure for any kind that never did. It prints `failures = N`.

The reset test (tb/bg_select_reset_tb.sv) starts with every input and register unknown. It asserts reset while the clock, en and ch are still unknown, runs the clock through reset, releases reset with en low and ch unknown, selects channel 2, and drops en again with ch unknown. It samples every output bit twice a cycle over 18 cycles and counts each x or z. The test runs twice, on the RTL and on a netlist that Yosys maps onto sky130_fd_sc_hd cells, simulated with the PDK's functional cell models. Note that Icarus takes the else branch of an if whose condition is unknown, so the RTL alone can settle an unreset register to a known value. The cell models propagate the unknown instead. The bench prints `reset_unknowns = N`, the sum over both runs.

scripts/logic.tcl compiles and runs both tests and is the command of the logic bench. It stops with an error and prints no figure when a compile or a run fails, when a test stops before `$finish`, or when a count is missing, repeated or not a whole number. You run it with `make logic_bench`, or through the sign-off tool as the bench logic.

Flow
~~~~

flow/run.tcl takes bg_select through the stock OpenROAD flow scripts (platform sky130hd) from flow/config.mk and flow/constraint.sdc, in a work folder build/flow that it empties first. You run it with `make flow`, and it takes about one minute. The flow repairs timing at two Liberty corners of the PDK, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), with a hold margin of 0.1 ns. The slack is then read at four corners, slow and fast with cold (ss, 1.60 V, -40 C) and hot (ff, 1.95 V, 100 C), because at 1.60 V the cells are slower cold than hot and at 1.95 V faster hot than cold in some arcs, so neither temperature end alone bounds the 0 C to 85 C range. Each corner lies at or beyond the ends of the VCCD range (1.6 V to 1.95 V). The constraints are a 250 ns clock with 0.5 ns uncertainty, input and output delays of at most 50 ns (20% of the period) and at least zero, since a sequencer on the same clock can change an input one clock-to-output delay after the edge, a buf_2 driver on every input, 20 fF on every select output, and a timing derate of 5% (0.95 early, 1.05 late). A select changes at most once per sample of the front end, which samples at a few kHz, so a 4 MHz clock is ample. The die is fixed at 60 um by 60 um, because the core of a few dozen cells would be narrower than the pitch of the platform's power straps.

After the flow, flow/slack.tcl reads the final database and its parasitics, extracted by OpenRCX, with the four corners and the project's own constraints, and reports the worst setup and hold slack of each corner. The script prints the worst of each over the four corners. Its route_violations figure is the sum of the detailed router's remaining DRC violations, the nets with an antenna violation, and the signal nets of the final database that have no wire. The flow's own `make lvs` does not work as installed and is not run, and the flow's GDS is not checked by DRC or LVS in this project. The parasitics come from the platform's single extraction corner, so the corners differ in their cells only.

The table gives the results of `signoff sim signoff/baobab_guard.toml logic flow --corner tt --samples 0` for the logic rows on the commit "Run the select logic through the stock OpenROAD flow at the slow and fast corners, as the flow bench", and of `make flow` for the flow rows on the commit "Time the select logic at both temperature ends of each supply corner, with inputs and outputs that may change right after the edge". The logic figures come from the RTL and the mapped cells, and the flow figures from the routed layout with extracted parasitics.

============================================= ==================== ============
Figure                                        Result               Limit
============================================= ==================== ============
Testbench failures                            0                    0
Unknown output bits after reset (RTL, gates)  0                    0
Routing violations (DRC, antenna, unrouted)   0                    0
Worst setup slack                             192.52 ns (cold)     at least 0
Worst hold slack                              0.097 ns (fast)      at least 0
============================================= ==================== ============

After clock tree synthesis the flow found 8 hold endpoints below its margin of 0.1 ns and inserted 16 hold buffers, and the design area is 601 um2 (25% of the core). The worst hold path is at the fast corner, 0.097 ns, just under the flow's own margin because the sign-off timing adds the 5% derate.

Budgets
-------

============================= ============================ =====================================
Item                          Design                       Budget
============================= ============================ =====================================
MA, MB                        72 x 50 um, L 1 um           0.28 mA/um at 1 A
Trigger knee at 1 mA          6.7 V at tt                  5.0 V to 7.5 V at every corner
Pad at +1 A and -1 A          from 0 V, 2.5 V and 3.6 V    at most 10.5 V
Secondary                     MC, MD 200 um, 3.6 pF        MUXIN at most 6.5 V
Leakage at 3.6 V, 85 C        MA and MB 24 nA, stacks 5    50 nA in all, at ff_hot
                              nA, switch 7 nA
SFDR, 1 V amplitude           harmonic at most 100 uV      80 dB
Switch on-resistance          92 to 182 Ohm at ss, 85 C    at most 200 Ohm over 0.5 V to 2.5 V
Gate oxide under the stress   every probed 5 V device      7.5 V for 100 ns (doc/account.rst)
Static current, tt            level shifters and logic     1 uA
============================= ============================ =====================================

Benches
-------

Every bench is a plain ngspice deck on the whole baobab_guard unless the table says otherwise. Pads are driven through 10 kOhm, AOUT is loaded by a 5 pF kit MIM, and the select pins are driven by sky130_fd_sc_hd__buf_2 cells on VCCD.

========= ========================================= ===============================================
Bench     Stimulus                                  Figures
========= ========================================= ===============================================
stress    1.5 kV through 1.5 kOhm, 100 ns, 1 ns     pad_peak_v, mux_peak_v, oxide_peak_v with its
          edges, both polarities, powered and       device, AOUT and idle-pad peaks, channel and
          unpowered, channel selected and not,      impact-ionisation current per um of MA and MB
          pad settled at 0 V, 2.5 V and 3.6 V,
          and a pulse of each polarity followed
          by one of the other
clamp_    bg_clamp alone with the switch as its     pad_peak_v, mux_peak_v (configuration
stress    load, +1 A and -1 A                       bg_clamp, kind analog, extracted cell)
trigger   bg_clamp with bg_wells and bg_switch,     v_1ma_v (each polarity), match_v, current at
          ramps through 100 Ohm to +9 V and -9 V    3.6 V, the primary's own current at the
          in 1 ms, AC at 10 kHz, 1 V/us ramp        knee, gate swing at 10 kHz, gate drive
                                                    of MA and MPA on the ramp
leakage   DC sweep of PAD0 0 V to 3.6 V at 85 C,    pad_leak_na, current into the other pads
          selected, deselected and unpowered
sfdr      2 Vpp 10 kHz at 1.5 V, one settling and   sfdr_db
          eight recorded periods
idle      power-up, select, settle                  supply_na
channel   bg_select in d_cosim, both power-up       select_error_v
          orders, each channel in turn
logic     bg_select in Icarus, testbench and reset  failures, reset_unknowns (no SPICE corner)
          test (not a deck)
flow      bg_select through the OpenROAD flow       route_violations, setup_slack_ns,
          (not a deck)                              hold_slack_ns (no SPICE corner)
model     kit devices at the drawn sizes, slow      peak_error_v, the fitted parameters, peaks of
          current ramps of the extracted bg_clamp,  both polarities on each netlist (command
          the clamp_stress pulse on the extracted   bench, scripts/clamp_model.tcl fit)
          cell and on the model
pulse\_   the model from 0.1 A to 2 A in 0.1 A      doc/pulse_sweep.csv and doc/pulse_sweep.png,
sweep     steps, each polarity, and the extracted   outside sign-off (make pulse_sweep)
          cell at six of those currents
clamp\_dc the clamp cell alone at +1 A and -1 A DC,  pad_pos_v, pad_neg_v, x_pos_v, x_neg_v on four
          MUXIN loaded by a deselected bg_switch    netlists, outside sign-off (make rc_check,
                                                    doc/rc_check.txt)
========= ========================================= ===============================================

Drawn cell and later parts
--------------------------

The clamp cell with its trigger and secondary is drawn in Magic Tcl, symmetric for both polarities. MA and MB fingers alternate in the one p-well X and share the X sources, and the two triggers, MIMs and gate resistors mirror each other about one axis. A configuration of kind analog (signoff/bg_clamp.toml) checks its DRC and LVS and judges the extracted cell alone (capacitance only) in the clamp_stress bench. Its extracted netlist replaces the schematic in every bench of the whole channel. `make extracted` takes Magic's netlist through `signoff extract` and sets rs_int=0 on its two kit diodes (DWA and DWB), as the schematic does, and signoff/baobab_guard.toml names the result as the clamp's extracted view. The switch, the level shifter and the buffers that drive the select pins stay schematic. The benches read currents from copies of single devices driven by the clamp's own nodes, because the extracted devices carry layout names. A Verilog-A model of bg_clamp (Clamp model, below) takes its parameters from block simulations at the same corner, carries the stepped pulse sweep from 0.1 A to 2 A, and must agree with the extracted transistors within 0.5 V on the peak pad voltage at 1 A and typical. The select logic has its testbench, reset test and flow (see Select logic).

Clamp model
-----------

bg_clamp_va (model/bg_clamp_va.va) is the Verilog-A model of bg_clamp. `make model` compiles it with OpenVAF into build/model/bg_clamp_va.osdi, which signoff/baobab_guard.toml loads into every simulation. You instantiate it as an N device on PAD, MUXIN, VSS and X with a .model card of type bg_clamp_va. X stays a port so that the junction of the primary's p-well in bg_wells can be attached as in the channel. The model has no Y, WS, SA or SB. Its triggers are described by their I-V, so the trigger wells have no part in it, and the junction of Y is left out, so the secondary returns through MD alone.

Every finger of MA, MB, MC and MD carries the same channel, body diode and gate charge, with its gate voltage Vg and drain voltage Vd taken against its well (X for the primary pair, Y for the secondary). The channel is a symmetric EKV form with mobility reduction, output conductance and impact ionisation:

::

   pinch    = (Vg - vt0) / slope
   forward  = ln(1 + exp(pinch / 2Ut))
   reverse  = ln(1 + exp((pinch - Vd') / 2Ut))          Vd' = Vd above the well, vbody tanh(Vd / vbody) below it
   Ichannel = ispec (forward^2 - reverse^2) / (1 + theta Ut (forward + reverse))
   excess   = 0.1 ln(1 + exp((Vd - 2Ut forward) / 0.1))
   Id       = Ichannel (1 + lambda sqrt(Vd^2 + 0.01)) (1 + alpha excess exp(-vimpact / excess))

   Idiode   = isat (exp(Vj / ideality Ut) - 1)           Vj = V(well, drain) - rbody Idiode
   Qgate    = cinversion sinversion ln(1 + exp((Vg - vinversion) / sinversion))
            - caccumulation sflat ln(1 + exp((vflat - Vg) / sflat))

   Itrigger = idrive / (1 + exp((knee - V) / slope_trigger))

The slope factor that fits the forward channel also takes up the velocity saturation of the 1 um channel and comes out near 2.4, so on its own it would overstate the body effect of a forward-biased drain. That bias is therefore limited to about vbody. The impact-ionisation factor stands for the current that the kit model sends from the drain into the well, about 14 % of MA's current at the +1 A peak of clamp_stress. Each drain also has a junction capacitance cjunction and a gate overlap coverlap.

Each primary gate node holds its coupling MIM (CcA from PAD to GA, CcB from VSS to GB), its gate resistor to X, the gate charge of its fingers and the extracted wiring. The trigger of each side drives its gate from PAD (kneea, slopea, with V = V(PAD, X)) or from VSS (kneeb, slopeb, with V = V(VSS, X)), through a state that rises in 1 ns and decays with RPA x CPA, as PA holds MPA open after a fast edge. The secondary gates GC and GD have CcC, CcD, RGC and RGD, and no trigger. RS joins PAD to MUXIN, and RX and RY hold X and Y at VSS.

The edge detector is described as drawn. An internal node WS is fed from PAD and from VSS through the fitted well diodes, E sits on CE to X and on RE to WS, and the KE stack clamps WS - E. Each of the four drivers is the finger channel above, with its own card fitted to one 20/0.5 kit pfet, from WS into its gate with V(WS, E) as its gate drive, and each gate has its guard stack to its well as a fitted I-V:

::

   Iguard = istack ln(1 + exp((V - vstack) / sstack))^2

============================================ ====================================================================
Parameters                                   Taken from
============================================ ====================================================================
vt0, slope, ispec, theta, lambda, alpha,     DC sweep of one primary finger with its extracted junction geometry,
vimpact                                      kit model at the corner, gate 1 V to 6 V, drain 0.2 V to 11 V,
                                             least relative error
vbody                                        The same sweep, drain 0.4 V to 1.6 V below the well, gate from 1.5 V
                                             below to 0.5 V above it, with the fitted diode
isat, ideality, rbody                        The same sweep with the gate 2 V below the well
caccumulation, cinversion, vflat,            Gate ramp of the finger from -3 V to 6 V with its drain at 6 V
vinversion, sflat, sinversion
coverlap, cjunction                          1 MHz admittance of the finger, off, with its drain at 3 V
primary, secondary                           Fingers of MA and MC in the extracted netlist, which must equal
                                             those of MB and MD
cca, ccb, ccc, ccd, rga, rgb, rgc, rgd,      Kit MIM and res_high_po at the sizes read from the schematic netlist
rx, ry, rs, re, ce, cpa, rpa                 of bg_clamp, at the corner (model/devices.sp). A missing or
                                             unreadable device stops the bench
mda, mdb, mdc, mdd and the p parameters      Driver fingers counted in the schematic netlist, and a DC sweep of
                                             one 20/0.5 kit pfet fitted as the finger channel is
kistack and the z and s stack parameters     DC sweeps of the kit's diode-connected stacks KE, ZA and ZC at their
                                             drawn sizes
wisat, wideality, wrseries, wcap             DC sweep and capacitance of the kit diode DWA at its drawn size
idrive                                       Kit pfet of MPA's drawn 20/1 at 3 V source-gate, the clamp of KPA,
                                             and 3 V source-drain
kneea, slopea, kneeb, slopeb                 Slow current ramps of the extracted cell (model/clamp_dc.sp). From
                                             1 mA to 1 A of pad current, each gate voltage over its drawn gate
                                             resistor is the trigger current, fitted against the voltage across
                                             the trigger
cwpadx, cwxvss and the other cw parameters   Wiring capacitors of the extracted netlist between nodes of the model
============================================ ====================================================================

Every size comes from the schematic netlist, so a slip that both views share is followed by the model and only the rows on the cell can catch it. The planted fault model_driver_sign instead turns the sign of MDA's source-gate voltage in the model itself, which the model bench must show as a miss of model_agreement.

The model bench (`signoff sim signoff/baobab_guard.toml model --corner tt`, run folder build/signoff/model5, on the commit "Run the model bench's pulses with gear at reltol 1e-3, as the stress benches") ran the extracted cell and the model under the clamp_stress pulse at 0.3 A, 1 A and 2 A, each with bg_wells and a deselected bg_switch on MUXIN. Both netlists run gear at reltol 1e-3.

======================================== ================= =================
Figure at tt                             Extracted cell    Model
======================================== ================= =================
Peak pad voltage, +1 A                   5.875 V           6.158 V
Peak pad voltage, -1 A                   5.884 V           6.164 V
Peak MUXIN voltage, +1 A and -1 A        2.336 V, 2.396 V  2.378 V, 2.578 V
Peak pad voltage, +0.3 A and -0.3 A      4.427 V, 4.446 V  4.667 V, 4.741 V
Peak pad voltage, +2 A and -2 A          7.897 V, 7.908 V  8.404 V, 8.427 V
======================================== ================= =================

peak_error_v is 0.283 V, against the 0.5 V of the specification, mux_error_v 0.182 V and worst_error_v 0.519 V (at 2 A). The model reads high at every current, so it bounds the cell from above. Each run writes its fitted card to build/model/bg_clamp_va_CORNER.card, which is the card an integrator instantiates with the compiled OSDI file. The model is not ramped, because its trigger states stall the solver near the knee on a slow ramp (design notes), so the knee at 1 mA is given for the extracted cell only.

Pulse sweep
-----------

`make pulse_sweep` runs the model bench's fit at tt and then the model from 0.1 A to 2 A in 0.1 A steps in each polarity, through the clamp_stress source scaled in voltage (150 V per 0.1 A behind 1.5 kOhm). The extracted cell runs at 0.1, 0.3, 0.5, 1.0, 1.5 and 2.0 A as a check. Every point goes to doc/pulse_sweep.csv with its status, a failed simulation as "failed" with ngspice's message, and the target fails if any point failed. scripts/pulse_plot.tcl draws doc/pulse_sweep.png from the record. matplotlib is not installed on this machine, so the plot is drawn with ImageMagick.

.. image:: pulse_sweep.png

In the run recorded in doc/pulse_sweep.csv, at tt, no current up to 2 A takes the pad above 10.5 V or MUXIN above 6.5 V, and no point failed. The current of each step is the source's amplitude over 1.5 kOhm, so the clamp takes slightly less (about 4.5% less at 0.1 A, where the pad stands near 7 V). From 1 A up the model reads up to 0.03 V below the extracted cell, so there the extracted points, not the model, carry the conclusion. The largest model peaks are 9.63 V on the pad and 2.64 V on MUXIN, both at -2 A. The extracted cell gives 9.64 V and 2.61 V there, and from 1 A up the two agree within 0.07 V on MUXIN and 0.03 V on the pad.

