Trigger and survival account
============================

The clamp of each pad follows the low-trigger dual-direction protection circuit of Wang and Tsay ("An On-Chip ESD Protection Circuit with Low Trigger Voltage in BiCMOS Technology", IEEE Journal of Solid-State Circuits, 2001). There, one symmetric pair of reverse-connected thyristors conducts either polarity (Section II-A, Fig. 2), and a Zener diode behind a blocking diode injects current into the base resistor of the pair, so the pair fires at the Zener voltage rather than at its own junction breakdown (Section II-B, Fig. 3). Baobab-Guard keeps that structure and replaces each part with a 5 V device of the SKY130 PDK.

Why a MOS stack replaces the Zener
----------------------------------

The PDK has no characterised Zener diode. Its pn diodes are modelled for forward conduction, leakage and capacitance, and the reverse breakdown that the MOS junction models carry (about 12.6 V for nfet_g5v0d10v5) is a single parameter with no snapback and no calibration against silicon at ESD current. A trigger built on that breakdown would sit above the pad limit of 10.5 V and would rest on a number that nobody has measured.

A stack of long diode-connected nfet_g5v0d10v5 devices gives a trigger whose knee is set by threshold voltage and subthreshold slope, which the models do describe over process, temperature and mismatch. The stack current flows through the gate resistor of the main device, and the main device conducts once that resistor drop reaches its threshold. This sets the DC knee that the trigger bench measures. A blocking device in series with each stack stops the opposite polarity from forward biasing the stack into the gate, in the same way as the blocking diodes of the original circuit (Section II-B).

The thyristor pair becomes two nfet_g5v0d10v5 devices, MA and MB, connected back to back in one isolated p-well inside a deep n-well. The pair conducts through the channels of both devices in series, so both polarities see the same structure. A stack cannot charge a gate of several picofarads within a 1 ns edge, so an edge detector on the trigger well drives every gate through large PMOS during the edge, and its RC holds them through the 100 ns pulse. The stack then only sets the slow DC knee.

The first cut fed the stack current straight into the gate resistor, and the stack could not span the three decades between its leakage at 3.6 V and 85 C and its current at the knee. The stack now drives a current source instead, as the Zener of the original circuit does (Section II-B): its current into a 6 MOhm resistor lifts the gate of a small NMOS (MNA), which pulls down the gate of a PMOS (MPA) that then drives the gate of MA from the pad. The stack only has to deliver about 100 nA at the knee, so it can leak a few nanoamperes at 3.6 V and 85 C and still reach its knee inside the window at 0 C. doc/trade/trade.png plots the knee at ss_cold against the leakage at ff_hot for every arrangement that was tried.

Where the stress current returns
--------------------------------

Under a positive pulse MA conducts from PAD to X, and an edge detector on the trigger well WS drives the gate of MB too, so that MB's channel carries the current on from X to VSS. Under a negative pulse the same detector drives both gates above X, and MA and MB conduct the other way. In neither polarity does the return have to cross the p-well to a body diode. The p-well of X also forms a junction with its deep n-well, which is tied to VSS through its ring. Under a positive pulse that junction is forward biased by the 0.8 V to 1.0 V on X, but the deep n-well between the middle of the well and its ring adds about 45 Ohm (spice/bg_wells.spice), so it carries a few milliamperes at most. An earlier version of this account gave 9 mA for it from a stand-in without that resistance, and the stand-in then in bg_wells carried about half of the 1 A (0.38 A at 1.00 V, tt). Both figures are withdrawn. The junctions are modelled in bg_wells, outside the drawn cell, because the extraction of the cell does not carry well junctions as devices.

Under a negative pulse the drain of MA on PAD, the p-well X and the deep n-well on VSS form a vertical npn. Its emitter junction is forward biased while the pad is below X, and the deep n-well, the highest node of the three, collects the electrons that the pad injects. It therefore conducts from VSS to PAD beside the pair, and the trigger NMOS sit in a p-well island of their own so that those electrons do not reach them. The kit's netlist holds no such bipolar device, so none of the figures takes credit for it. The same holds for the lateral npn between the drains of MA and MB.

The capacitance-only extraction joins every MOS body to X with no resistance, while Magic's resistance extraction reaches each body through the p-well. With the body-diode return of the earlier arrangement, that raised the pad at 1 A DC by about 1.3 V to 1.6 V (make rc_check, doc/rc_check.txt, extracted cell). With the return through channels the pulse peaks on the resistance extraction are still 10.0 V to 10.6 V, because the gate of MB rises about 2 ns late through its resistive gate network and the first nanosecond of the positive return again crosses the p-well (make rc_clamp, doc/rc_clamp.txt; design notes, Gate drive on a resistance extraction). This is open.

What the models can and cannot show
------------------------------------

The models carry channel conduction, the body diodes, impact ionisation and the junction breakdown near 12.6 V. They carry no snapback, no second breakdown and no self-heating. The clamp is therefore designed to hold the pad well below the junction breakdown by channel conduction alone, and the stress bench prints the impact-ionisation current of MA and MB apart from their channel current, so that you can see how much of the current rests on a mechanism that the models describe only roughly.

The fingers of MA and MB are instance arrays, whose bracketed names ngspice cannot probe for device currents. The bench therefore places one copy of a finger of each beside the circuit, outside the IP, and drives its four terminals from voltage-controlled sources that follow the terminals of the real finger. The copy loads nothing, and since every finger sees the same voltages, its channel current (id) and impact-ionisation current (isub) are those of each finger.

Survival argument
-----------------

Survival is argued from two quantities that the stress bench prints for every device under both polarities, powered and unpowered:

* The peak voltage across each junction and each gate oxide. A junction must stay below its modelled breakdown with margin, and a gate oxide below the gate limit that the project sets for a 100 ns pulse.
* The current per micrometre of finger width in MA and MB, separated into channel and impact-ionisation current.

At 1 A the 3600 um of MA or MB carry about 0.28 mA/um. For comparison, lateral NPN protection devices in a 1 um BCD technology fail near 3.5 A for a 150 um wide device, about 23 mA/um, and their robustness scales with width (a conference paper on the ESD robustness of lateral NPN devices in a 1 um smart-power BCD technology, whose copy lacks its title line, Section 3 and Fig. 5). This document is called the BCD robustness paper below. The clamp of Wang and Tsay passed 4 kV HBM at 50 um width, about 53 mA/um through the 1.5 kOhm of the HBM network (Section III). These are figures of other devices in other processes, so they set only the order of magnitude. The MOS pair runs two orders of magnitude below them at a voltage of 6 V to 10 V, so the dissipated power per micrometre stays more than ten times below that of a snapback device at its failure current.

The stress itself is a 100 ns rectangular pulse of plus and minus 1 A with 1 ns edges. The conversion from HBM voltage to pulse current divides by the 1.5 kOhm of the HBM network, because the few ohms of a conducting clamp are negligible beside it (BCD robustness paper, Section 3). A 1 A pulse therefore stands for 1.5 kV HBM.

Gate-oxide limit
----------------

Every 5 V device of the clamp, the switch and the level shifter has the 11.6 nm (NMOS) or 11.75 nm (PMOS) gate oxide of the g5v0d10v5 models. The PDK rates these devices for a gate-source voltage of up to 5.5 V in continuous operation (SkyWater SKY130 PDK documentation, Device Details, sections 5.0V/10.5V NMOS FET and 5.0V/10.5V PMOS FET, operating voltages where the SPICE models are valid). That rating covers the life of the part and says nothing about a single 100 ns event.

No published breakdown figure for an oxide of this thickness at 100 ns was found in the sources available to the project. Time-dependent breakdown of thin gate oxides has been measured down to nanosecond pulses, and breakdown needs a higher field the shorter the stress (J. Wu and E. Rosenbaum, "Gate oxide reliability under ESD-like pulse stress", IEEE Transactions on Electron Devices, vol. 51, no. 7, 2004), but those oxides are 2.2 nm to 4.7 nm thick, so none of their figures is used here. The limit is taken from the ramped DC breakdown instead. Thermal SiO2 breaks down near 10 MV/cm (S. M. Sze and K. K. Ng, "Physics of Semiconductor Devices", 3rd edition, Wiley, 2007, appendix on the properties of SiO2 and Si3N4), which is about 11.6 V across the g5v0d10v5 oxide.

The project sets the 100 ns limit (row oxide_peak) at 7.5 V. That is 6.5 MV/cm, a factor of 1.5 below the DC breakdown, and 2 V above the continuous rating. No credit is taken for the higher breakdown of a short pulse, so the real margin is larger than the factor of 1.5. The row judges oxide_peak_v, the largest of the gate-source and gate-drain voltage, and of the gate-body voltage where the body accumulates the channel (body above an NMOS gate or below a PMOS gate), over every 5 V device listed in the stress bench's probe table, in every channel and every case. A gate above an inverted channel is screened from the body, so the gate-body voltage is left out there. The thin-oxide input inverters of the level shifter run on VCCD and are reported apart as oxide_thin_peak_v, which no row judges.

Figures
-------

In the run below the stress bench ran 16 cases: both polarities from a pad at 0 V with the chip powered and channel 0 selected or deselected, from 0 V unpowered, from a settled pad at 2.5 V and 3.6 V with channel 0 selected or deselected, and from 3.6 V a pulse of each polarity followed 170 ns later by one of the other. The table gives the worst values over all cases from `signoff run signoff/baobab_guard.toml` (run folder build/signoff/full1, commit "Drop the open item of the whole channel on the extracted clamp") on the extracted clamp, with the switch, the level shifter and the select buffers from their schematics. That run simulated the earlier clamp, with its 8 pF CcA and no edge detector, and the figures of this section up to the release after a pulse are that clamp's and were not rerun. The rows of the present clamp are in the README.

======================================================= ============ ============ ============
Figure                                                  tt           ss_cold      ff_hot
======================================================= ============ ============ ============
Peak pad voltage (pad_peak_v)                           9.08 V       8.95 V       9.31 V
Peak mux input voltage (mux_peak_v)                     5.80 V       5.82 V       5.78 V
Worst gate oxide, 5 V devices (oxide_peak_v)            5.95 V       6.04 V       6.10 V
Worst drain-source voltage (ds_peak_v)                  8.07 V       7.92 V       8.36 V
Channel current of MA, per um (ma_channel_ma_per_um)    0.274 mA/um  0.274 mA/um  0.274 mA/um
Impact-ionisation current of MA (ma_impact_ma_per_um)   0.149 mA/um  0.144 mA/um  0.158 mA/um
Impact ionisation in MA at its largest current          0.7 %        0.7 %        1.0 %
Channel current of MB, per um                           0.273 mA/um  0.273 mA/um  0.273 mA/um
Impact-ionisation current of MB                         0.036 mA/um  0.028 mA/um  0.050 mA/um
Front end (AOUT), highest and lowest                    5.74, -2.12  5.74, -2.05  5.72, -2.18
Idle pads, largest excursion                            0.27 V       0.24 V       0.27 V
Worst gate oxide of the thin input inverters            1.80 V       1.60 V       1.95 V
======================================================= ============ ============ ============

The worst oxide at tt and ss_cold is between the gate and the source of the blocking device TA1 when a -1 A pulse follows a +1 A pulse (case 15), and at ff_hot between the gate and the source of the well selector MWD1 of the switch from a pad resting at 3.6 V (case 14). Every drain-source voltage stays under the 12.6 V junction breakdown of the models. The clamp cell alone reaches 7.74 V (tt) to 8.16 V (ff_hot) from a pad at 0 V (signoff run signoff/bg_clamp.toml).

On the clamp schematic, which has no wiring capacitance, the previous sign-off run gave 7.25 V at tt and 7.59 V at ss_cold on TA1 in case 15. The extracted clamp turns on harder during the first pulse (the pad falls from 9.0 V to 5.9 V within the pulse) and keeps MA on after it, so the pad rests near 0.7 V when the second pulse starts and NA1 follows it down. The schematic run is not a sign-off figure, and the row is judged on the extraction, but a layout change that moves the coupling of GA or NA1 must rerun case 15. After a single pulse from a pad held at 3.6 V through 1.5 kOhm, the gates of the present clamp's primary pair discharge through RGA and RGB, but the release is set by the secondary: the pad's recovery edge lifts GC through CcC, and MC holds MUXIN, and through RS the pad, below the rest for a few RGC x CcC (500 kOhm x 3.6 pF, 1.8 us) after the primary gates have discharged. The pad stays within 0.1 V of its rest from 4.05 us after a +1 A pulse ends and from 4.96 us after a -1 A pulse (release bench, `signoff sim signoff/baobab_guard.toml release --corner tt` on the commit "Put the comment of rc_stress back above its own target", extracted clamp, which no locked row uses). ss_cold and ff_hot were not rerun on the present clamp. The earlier clamp released in 1.79 us and 1.06 us at tt in the same bench.
