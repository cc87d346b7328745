# Baobab-Guard

Baobab-Guard is the protected analog input of a wearable ECG and bioimpedance chip on SKY130. Four electrode pads each have a low-trigger dual-direction clamp built from 5 V devices, a poly series resistor and a small secondary clamp, and a 4:1 transmission-gate mux routes one electrode to the front end. Each pad is meant to survive a 1 A transmission-line pulse (1.5 kV HBM through 1.5 kOhm) while the signal path keeps 80 dB SFDR. VDD is 3.0 V to 3.6 V, the select logic runs on VCCD (1.6 V to 1.95 V), and the junction temperature is 0 C to 85 C.

The clamp follows the low-trigger dual-direction circuit of Wang and Tsay ("An On-Chip ESD Protection Circuit with Low Trigger Voltage in BiCMOS Technology", IEEE Journal of Solid-State Circuits, 2001, Section II). The thyristor pair becomes two back-to-back nfet_g5v0d10v5 in one isolated p-well, and the Zener trigger becomes a stack of diode-connected 5 V NMOS behind a blocking device. As the Zener of the original drives its current source, the stack drives a small NMOS and PMOS pair that turns the gate of the main device on, and MIM capacitors lift the gates on the fast edge of a pulse. [doc/account.rst](doc/account.rst) explains why.

```
 electrode                    bg_clamp (one per pad)                           bg_switch              front end
 10 kOhm -- PAD --+----------------- RS 1 kOhm -----------------+-- MUXIN -- TG --+-- AOUT -- 5 pF
                  |                                             |                 |  (shared by 4)
          primary MA/MB, p-well X                      secondary MC/MD, p-well Y  |  VWELL, VG = max(VDD, MUXIN, AOUT)
          two-stage triggers, wells WS/SA/SB           CcC/CcD, MDC/MDD, RGC/RGD  |  PWELL switched, NMOS isolated
          edge detector on WS, drivers MDA/MDB         bleed RY                   |
          CcA/CcB, RGA/RGB, bleed RX                                              |
 VSS -------------+---------------------------------------------+--- EN, ENB -- bg_lshift -- SEL -- bg_select (VCCD)
```

## Results

The whole-channel rows come from `signoff run signoff/baobab_guard.toml` (run folder build/signoff/baobab_guard, commit "Run the stress benches with gear at reltol 1e-3, stop ramping the model, and list the open parts of the return-path review") at the corners tt, ss_cold and ff_hot. That run was stopped in the model bench, so its stress, trigger, leakage, sfdr, channel and idle benches finished and its model, logic and flow benches and faults did not. Every channel simulates the clamp extracted from its layout (`make extracted`), with the switch, the level shifter and the select buffers from their schematics. signoff labels such rows "on the schematic" because part of the channel is schematic; the clamp in each run's cells.spice is Magic's netlist. The clamp cell's own row comes from `signoff run signoff/bg_clamp.toml` (SIGNOFF PASS, same commit). Rows marked open are listed with their reason in [signoff/pending](signoff/pending), and the datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the rest of the figures.

| Row | Limit | tt | Worst (corner) | Netlist | Status |
|---|---|---|---|---|---|
| Peak pad voltage, +1 A and -1 A, powered, unpowered and with VDD floating, pad settled at 0 V, 2.5 V and 3.6 V | at most 10.5 V | 8.04 V | 8.12 V (ff_hot) | extracted clamp | met |
| Peak mux input voltage under the same stress | at most 6.5 V | 5.45 V | 5.49 V (ss_cold) | extracted clamp | met |
| Peak pad voltage of the clamp cell alone, +1 A and -1 A | at most 10.5 V | 5.87 V | 6.05 V (ff_hot) | extracted clamp | met |
| Pad voltage at 1 mA clamp current, each polarity | 5.0 V to 7.5 V | 6.69 V, 6.69 V | 5.99 V (ff_hot), 7.10 V (ss_cold) | extracted clamp | met |
| Trigger voltage over 20 mismatch samples | 5.0 V to 7.5 V | 6.667 V to 6.711 V | 6.711 V (tt) | extracted clamp | met |
| Pad leakage, 0 V to 3.6 V at 85 C, powered and unpowered | at most 50 nA | 23.3 nA | 38.2 nA (ff_hot) | extracted clamp | met |
| SFDR, 2 Vpp 10 kHz from 10 kOhm into 5 pF | at least 80 dB | 81.2 dB | 81.2 dB (tt) | extracted clamp | met |
| Static supply current, VDD and VCCD | at most 1000 nA | 0.46 nA | tt only | extracted clamp | met |
| Channel selection error, typical | at most 5 mV | 0.085 mV | tt only | extracted clamp | met |
| Channel selection error, every corner | at most 5 mV | 0.085 mV | 0.103 mV (ss_cold) | extracted clamp | met |
| Gate oxide of every 5 V device under the stress (project row) | at most 7.5 V | 6.22 V | 6.41 V (ff_hot) | extracted clamp | met |
| Model against extracted clamp, peak pad voltage at 1 A | at most 0.5 V | 0.283 V | tt only | model and extracted clamp | met |
| Select logic testbench failures | 0 | | 0 (Icarus, no corner) | RTL | met |
| Unknown select outputs after reset | 0 | | 0 (Icarus, no corner) | RTL and mapped cells | met |
| Routing violations of the select logic | 0 | | 0 (routed once) | routed layout | met |
| Setup slack of the select logic, 5% derate | at least 0 ns | | 192.52 ns (cold) | routed layout, extracted | met |
| Hold slack of the select logic, 5% derate | at least 0 ns | | 0.097 ns (fast) | routed layout, extracted | met |
| Stretch: trigger voltages match | at most 0.3 V | 1.7 mV | 25 mV (tt mismatch) | extracted clamp | met |
| Stretch: SFDR | at least 90 dB | 81.2 dB | 81.2 dB (tt) | extracted clamp | missed |

The clamp now drives the gates of both primary devices from an edge detector on its trigger well, so both polarities return through channels and no longer through a body diode across the p-well ([doc/architecture.rst](doc/architecture.rst), section Clamp). On the capacitance-only extraction this lowered the clamp cell's peaks from 7.74 V, 7.49 V and 8.16 V to 5.87 V, 5.82 V and 6.05 V (tt, ss_cold, ff_hot), and the whole channel's from 9.08 V, 8.95 V and 9.31 V to 8.04 V, 8.03 V and 8.12 V. It also took the pad capacitance at 10 kHz from about 15.5 pF to 10.9 pF with the channel deselected (padcap bench, tt). Two things got worse. SFDR fell from 93.1 dB, 89.8 dB and 91.4 dB to 81.2 dB, 83.1 dB and 82.4 dB, still above the 80 dB row, and the largest voltage across a MIM reached 5.78 V (switch CW, ff_hot) against the kit's 5.0 V model range (design notes).

On Magic's resistance extraction the clamp cell alone still peaks at 10.44 V (+1 A) and 10.00 V (-1 A) at tt, and at 10.61 V and 10.20 V at ff_hot (`make rc_clamp`, [doc/rc_clamp.txt](doc/rc_clamp.txt)), because the gate of MB rises about 2 ns late through its resistive gate network. That item stays open in signoff/pending with these figures, together with the p-well island of the trigger devices and the discharge of the trigger well between pulses (design review, rows C2, C4 and RV2).

The select logic rows come from `signoff sim signoff/baobab_guard.toml logic flow --corner tt --samples 0` (commit "Run the select logic through the stock OpenROAD flow at the slow and fast corners, as the flow bench") and, for the slack after the constraints gained their earliest arrivals and cold and hot corners, from `make flow` (commit "Time the select logic at both temperature ends of each supply corner, with inputs and outputs that may change right after the edge"). The logic bench runs in Icarus and the flow bench times its own slow and fast Liberty corners, so neither has a SPICE corner ([doc/architecture.rst](doc/architecture.rst), section Select logic).

The model row comes from the model bench alone (`signoff sim signoff/baobab_guard.toml model --corner tt`, run folder build/signoff/model5, commit "Run the model bench's pulses with gear at reltol 1e-3, as the stress benches"), with the model and the extracted clamp cell under the clamp_stress pulse: 6.16 V against 5.87 V at +1 A and 6.16 V against 5.88 V at -1 A. MUXIN differs by at most 0.18 V, and over 0.3 A, 1 A and 2 A the pad differs by at most 0.52 V, at 2 A, where the model reads high. The model now reads every size from the clamp's schematic netlist and describes the edge detector and its drivers (section Clamp model of [doc/architecture.rst](doc/architecture.rst)). The stepped pulse sweep in [doc/pulse_sweep.csv](doc/pulse_sweep.csv) is from the earlier clamp and model and was not rerun.


The stress bench runs 23 cases, among them unpowered from 3.6 V, deselected beside a selected channel 1, and VDD reached only through 1 MOhm. `make stress_sweep` runs the whole channel at 1.5 A and 2 A and records every case in [doc/stress_sweep.csv](doc/stress_sweep.csv). Its record is from the earlier clamp at tt, where the pad first crossed 10.5 V at +2 A from a pad at 3.6 V (10.63 V); it was not rerun on the present clamp. The switch on-resistance is 68 Ohm to 173 Ohm over 0.5 V to 2.5 V at ss_cold (the ron bench, `signoff sim signoff/baobab_guard.toml ron --corner ss_cold`, on the schematics; the clamp is not in its path). `make crossings` ([doc/crossings.rst](doc/crossings.rst)) was run on the earlier clamp and not rerun. The trade between the knee at ss_cold and the leakage at ff_hot of every trigger arrangement tried is plotted by `make trade` into [doc/trade/trade.png](doc/trade/trade.png) from the recorded figures in doc/trade/trade.csv.

The drawn clamp cell is 521.3 um by 210.6 um ([doc/layout.rst](doc/layout.rst)):

![bg_clamp layout](doc/bg_clamp_layout.png)

## Blocks

| Block | View | Ports | Contents |
|---|---|---|---|
| bg_clamp | xschem, [xschem/bg_clamp.sch](xschem/bg_clamp.sch), and layout, [layout/bg_clamp.tcl](layout/bg_clamp.tcl) | PAD MUXIN VSS X Y WS SA SB | Primary pair MA/MB (72 x 50 um each, L 1 um), two-stage triggers, edge detector RE/CE/KE with drivers MDA to MDD and gate guards, CcA to CcD, gate resistors, bleeds, RS, secondary pair MC/MD |
| bg_switch | xschem, [xschem/bg_switch.sch](xschem/bg_switch.sch) | MUXIN AOUT EN ENB VDD VSS | Transmission gate (PMOS 80 um, NMOS 60 um at L 0.8 um), well and gate-rail selectors, gate drivers |
| bg_lshift | xschem, [xschem/bg_lshift.sch](xschem/bg_lshift.sch) | IN OUT OUTB VCCD VDD VSS | VCCD to VDD level shifter, off while VCCD is absent once VDD is up |
| bg_wells | SPICE, [spice/bg_wells.spice](spice/bg_wells.spice) | X Y WS SA SB VSS | Well junctions of bg_clamp, X and Y behind the spreading resistance of their deep n-wells |
| bg_channel | SPICE, [spice/bg_channel.spice](spice/bg_channel.spice) | PAD AOUT SEL VCCD VDD VSS | One electrode channel |
| baobab_guard | SPICE, [spice/baobab_guard.spice](spice/baobab_guard.spice) | PAD0..PAD3 AOUT SEL0..SEL3 VCCD VDD VSS | Four channels on one AOUT |
| bg_select | SystemVerilog, [rtl/bg_select.sv](rtl/bg_select.sv) | clk rst_n en ch[1:0] sel[3:0] | Registered one-hot select with one all-off cycle between channels |
| bg_clamp_va | Verilog-A, [model/bg_clamp_va.va](model/bg_clamp_va.va) | PAD MUXIN VSS X | Model of bg_clamp, fitted at each corner by the model bench from kit devices and the extracted cell |

SEL0 to SEL3 are VCCD-level inputs, and sel[k] high selects PADk. The select logic breaks before it makes, so a change of channel never joins two electrodes through the mux, and a select register state with more than one bit set (possible only before the first reset) turns every channel off.

The plan of the design is in [doc/architecture.rst](doc/architecture.rst), the review findings and the runs that cover them in [doc/design_review.rst](doc/design_review.rst), and the failures met during the design in [doc/design_notes.rst](doc/design_notes.rst).

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), xschem, ngspice with the XSPICE code models and Icarus co-simulation (ivlng), OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Magic, Netgen, KLayout, Tcl 8.6 with tcllib, and `signoff`, the project's sign-off tool. Then:

```
make
make test
```

`make` netlists the xschem cells into build/xschem, draws the clamp cell into build/layout/bg_clamp.gds with Magic, compiles the select logic for co-simulation, compiles the clamp model into build/model/bg_clamp_va.osdi with OpenVAF, and runs the whole channel at typical (the channel bench through `signoff sim`). `make test` runs the project's own tests (the SFDR, stress, leakage and selection measurements and the clamp model fit) and then `signoff run` on each configuration in signoff/. A design is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failure is on the list of open items in [signoff/pending](signoff/pending), which `.ci/run` prints. `make crossings` runs the shortest bench of each block at the crossings of the corners, outside CI, and writes [doc/crossings.rst](doc/crossings.rst). While you work, run one bench at one corner:

```
signoff sim signoff/baobab_guard.toml stress --corner tt
```

`make logic_bench` runs the testbench and the reset test of the select logic, and `make flow` takes it through the OpenROAD flow into build/flow in about a minute.

`make trade` redraws the plot of the trigger arrangements and needs matplotlib from PyPI (set PYTHON to an interpreter that has it). `make pulse_sweep` runs the clamp model's stepped pulse sweep at typical, outside CI, in a few minutes, and writes doc/pulse_sweep.csv and doc/pulse_sweep.png. matplotlib is not installed on this machine, so that plot is drawn by scripts/pulse_plot.tcl with ImageMagick's convert.

`make rc_clamp` runs the clamp_stress pulse on the clamp cell's resistance extraction at the three corners and writes doc/rc_clamp.txt (about 10 minutes). `make rc_stress` runs the whole channel's stress bench on it and writes doc/rc_stress.txt; it did not finish its first case in 30 minutes. `make stress_sweep` runs the whole channel at 1.5 A and 2 A into doc/stress_sweep.csv. `make rc_check` extracts the clamp cell with resistance and runs clamp_dc on the capacitance-only netlist, on that extraction, and on two copies of it with the resistors of X, or of PAD and VSS, at 1 mOhm, each at three corners (about 45 minutes on eight cores), and writes what signoff sim printed, failures and time-outs too, to doc/rc_check.txt.

`make datasheet` runs the benches behind the datasheet plots one at a time (about 15 minutes), creates a virtual environment in build/venv with matplotlib and numpy from PyPI, and redraws the plots in doc/plots.

The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C, high resistance and capacitance) and ff_hot (3.6 V, 85 C, low resistance and capacitance), with VCCD at 1.8 V, 1.6 V and 1.95 V. The leakage row runs at 85 C at every corner.

## Benches

| Bench | Deck | What it does |
|---|---|---|
| stress | [benches/stress.sp](benches/stress.sp) | 1.5 kV through 1.5 kOhm into PAD0, 100 ns with 1 ns edges, both polarities, powered and unpowered, channel selected and not, from pads settled at 0 V, 2.5 V and 3.6 V, and a pulse of each polarity followed by one of the other (23 cases, also unpowered from 3.6 V, deselected beside a selected channel 1, and with VDD floating), measured by [scripts/stress.tcl](scripts/stress.tcl) from the probe table [benches/stress_probes.txt](benches/stress_probes.txt) |
| clamp_stress | [benches/clamp_stress.sp](benches/clamp_stress.sp) | The extracted bg_clamp alone, its MUXIN loaded by a deselected bg_switch, +1 A and -1 A (configuration signoff/bg_clamp.toml) |
| trigger | [benches/trigger.sp](benches/trigger.sp) | bg_clamp with its well junctions, loaded by a deselected bg_switch, ramps through 100 Ohm to +9 V and -9 V in 1 ms, knee at 1 mA in each polarity, gate swing at 10 kHz, gate drive of MA and MPA on a 1 V/us ramp |
| leakage | [benches/leakage.sp](benches/leakage.sp) | DC sweep of PAD0 from 0 V to 3.6 V at 85 C, selected, deselected and unpowered |
| sfdr | [benches/sfdr.sp](benches/sfdr.sp) | 2 Vpp 10 kHz tone at 1.5 V through 10 kOhm, eight coherent periods, spectrum by [scripts/sfdr.tcl](scripts/sfdr.tcl) |
| idle | [benches/idle.sp](benches/idle.sp) | Power-up, select, settle, static current of VDD and VCCD averaged over two windows to show that it has settled |
| channel | [benches/channel.sp](benches/channel.sp) | bg_select in Icarus through d_cosim, both power-up orders, each channel selected in turn, measured by [scripts/select_error.tcl](scripts/select_error.tcl) |
| logic | [scripts/logic.tcl](scripts/logic.tcl) | The self-checking testbench [tb/bg_select_tb.sv](tb/bg_select_tb.sv) and the reset test [tb/bg_select_reset_tb.sv](tb/bg_select_reset_tb.sv) in Icarus, the reset test on the RTL and on mapped sky130_fd_sc_hd cells |
| flow | [flow/run.tcl](flow/run.tcl) | bg_select through the stock OpenROAD flow on sky130hd, then the worst slack of the routed block at four corners (ss and ff, each at -40 C and 100 C) by [flow/slack.tcl](flow/slack.tcl) |
| model | command [scripts/clamp_model.tcl](scripts/clamp_model.tcl) fit, decks in [model/](model) | Kit devices at the drawn sizes and slow current ramps of the extracted bg_clamp, the fit of bg_clamp_va, then the clamp_stress pulse on the extracted cell and on the model, peak_error_v |
| pulse_sweep | command scripts/clamp_model.tcl sweep | The model from 0.1 A to 2 A in 0.1 A steps in each polarity, and the extracted cell at six of those currents, outside sign-off |
| clamp_dc | [benches/clamp_dc.sp](benches/clamp_dc.sp) | The clamp cell alone, its MUXIN loaded by a deselected bg_switch, at +1 A and -1 A DC, on the netlist that the variable clamp_netlist names; make rc_check runs it on four extractions, outside sign-off |
| padcap | [benches/padcap.sp](benches/padcap.sp) | Pad capacitance at 10 kHz from an AC analysis at 0.5 V, 1.5 V and 2.5 V, channel selected and deselected, no row |
| release | [benches/release.sp](benches/release.sp) | The extracted bg_clamp alone from a pad resting at 3.6 V, +1 A and -1 A, then 6 us of recovery, measured by [scripts/release.tcl](scripts/release.tcl); no row uses it |

Every SPICE bench drives the pads through 10 kOhm, loads AOUT with a 5 pF kit MIM and drives the select pins from sky130_fd_sc_hd__buf_2 cells on VCCD. The switch and level shifter schematics carry junction areas and estimated wire loads. The clamp schematic carries junction areas only, because its wire loads left it once the cell was drawn (LVS admits no ideal element). The whole-channel rows run on the extracted clamp, which carries its wiring capacitance (2.3 pF from X to VSS and 1.0 pF from PAD to X among it). The well junctions are PDK diode stand-ins without the PDK's internal series resistance, and the p-well of the primary pair has an estimated tap resistance (see the design notes).
