Trigger and survival account
============================

The clamp of each pad follows the low-trigger dual-direction protection circuit of Wang and Tsay ("An On-Chip ESD Protection Circuit with Low Trigger Voltage in BiCMOS Technology", IEEE Journal of Solid-State Circuits, 2001). There, one symmetric pair of reverse-connected thyristors conducts either polarity (Section II-A, Fig. 2), and a Zener diode behind a blocking diode injects current into the base resistor of the pair, so the pair fires at the Zener voltage rather than at its own junction breakdown (Section II-B, Fig. 3). Baobab-Guard keeps that structure and replaces each part with a 5 V device of the SKY130 PDK.

Why a MOS stack replaces the Zener
----------------------------------

The PDK has no characterised Zener diode. Its pn diodes are modelled for forward conduction, leakage and capacitance, and the reverse breakdown that the MOS junction models carry (about 12.6 V for nfet_g5v0d10v5) is a single parameter with no snapback and no calibration against silicon at ESD current. A trigger built on that breakdown would sit above the pad limit of 10.5 V and would rest on a number that nobody has measured.

A stack of long diode-connected nfet_g5v0d10v5 devices gives a trigger whose knee is set by threshold voltage and subthreshold slope, which the models do describe over process, temperature and mismatch. The stack current flows through the gate resistor of the main device, and the main device conducts once that resistor drop reaches its threshold. This sets the DC knee that the trigger bench measures. A blocking device in series with each stack stops the opposite polarity from forward biasing the stack into the gate, in the same way as the blocking diodes of the original circuit (Section II-B).

The thyristor pair becomes two nfet_g5v0d10v5 devices, MA and MB, connected back to back in one isolated p-well inside a deep n-well. The pair conducts through the channel of one device and the body diode and channel of the other, so both polarities see the same structure. A stack cannot charge a gate of several picofarads within a 1 ns edge, so a MIM capacitor from the pad (or from VSS) to each gate lifts the gate during the edge, and the gate resistor holds it through the 100 ns pulse. The stack then only sets the slow DC knee.

What the models can and cannot show
------------------------------------

The models carry channel conduction, the body diodes, impact ionisation and the junction breakdown near 12.6 V. They carry no snapback, no second breakdown and no self-heating. The clamp is therefore designed to hold the pad well below the junction breakdown by channel conduction alone, and the stress bench prints the impact-ionisation current of MA and MB apart from their channel current, so that you can see how much of the current rests on a mechanism that the models describe only roughly.

Survival argument
-----------------

Survival is argued from two quantities that the stress bench prints for every device under both polarities, powered and unpowered:

* The peak voltage across each junction and each gate oxide. A junction must stay below its modelled breakdown with margin, and a gate oxide below the gate limit that the project sets for a 100 ns pulse.
* The current per micrometre of finger width in MA and MB, separated into channel and impact-ionisation current.

At 1 A the 3600 um of MA or MB carry about 0.28 mA/um. For comparison, lateral NPN protection devices in a 1 um BCD technology fail near 3.5 A for a 150 um wide device, about 23 mA/um, and their robustness scales with width (a conference paper on the ESD robustness of lateral NPN devices in a 1 um smart-power BCD technology, whose copy lacks its title line, Section 3 and Fig. 5). This document is called the BCD robustness paper below. The clamp of Wang and Tsay passed 4 kV HBM at 50 um width, about 53 mA/um through the 1.5 kOhm of the HBM network (Section III). These are figures of other devices in other processes, so they set only the order of magnitude. The MOS pair runs two orders of magnitude below them at a voltage of 6 V to 10 V, so the dissipated power per micrometre stays more than ten times below that of a snapback device at its failure current.

The stress itself is a 100 ns rectangular pulse of plus and minus 1 A with 1 ns edges. The conversion from HBM voltage to pulse current divides by the 1.5 kOhm of the HBM network, because the few ohms of a conducting clamp are negligible beside it (BCD robustness paper, Section 3). A 1 A pulse therefore stands for 1.5 kV HBM.

Figures of the first cut
------------------------

The stress bench (schematic netlists, corners tt, ss_cold and ff_hot, all twelve cases) gives these worst values. MA and MB carry 0.277 mA/um. The gate-source voltage of MA and MB stays at or below 2.73 V, and their drain-source voltage at or below 7.41 V (MA) and 6.28 V (MB), well under the 12.6 V junction breakdown. The largest gate-oxide voltage among the devices that the bench probes (the clamp pairs and the transmission-gate, well-selector and gate-rail devices of the switch) is 5.73 V, across the gate and drain of MA while the pad rises from a resting 3.6 V. The project has not yet set a 100 ns gate-oxide limit, so that figure is printed and not judged.
