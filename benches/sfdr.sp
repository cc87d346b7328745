Baobab-Guard spurious-free dynamic range
.include "../spice/baobab_guard.spice"

* Supplies, with VSS on the ground node
* The supplies and the select start from the operating point, since the
* power-up is the channel bench's. A zero-volt source for VSS would add the
* summed substrate current as an unknown that the solver must settle to
* reltol, and that stalls the run.
vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}

* Electrode tone, 2 Vpp at 10 kHz around 1.5 V
* The electrode resistance is a plain resistor, since a kit poly resistor
* has a voltage coefficient that would add distortion of its own.
vtone electrode0 0 sin(1.5 1 10k)
vpad1 electrode1 0 1.5
vpad2 electrode2 0 1.5
vpad3 electrode3 0 1.5
relectrode0 electrode0 pad0 10k
relectrode1 electrode1 pad1 10k
relectrode2 electrode2 pad2 10k
relectrode3 electrode3 pad3 10k

* Device under test
xdut pad0 pad1 pad2 pad3 aout sel0 sel1 sel2 sel3 vccd vdd 0 baobab_guard

* Front-end load, 5.06 pF at nominal
xload0 aout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload1 aout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload2 aout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xload3 aout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Channel 0 selected through the select pin buffers
vselect0 select0_source 0 {vccd}
rselect0 select0_source select0 1k
xbuffer0 select0 0 0 vccd vccd sel0 sky130_fd_sc_hd__buf_2
xbuffer1 0 0 0 vccd vccd sel1 sky130_fd_sc_hd__buf_2
xbuffer2 0 0 0 vccd vccd sel2 sky130_fd_sc_hd__buf_2
xbuffer3 0 0 0 vccd vccd sel3 sky130_fd_sc_hd__buf_2

* Tolerances
* reltol 1e-4 with the step capped at 9.765625 ns (a twentieth of the
* 195.3125 ns output step). Against reltol 1e-5 at the same cap the record
* moves by far less than a 90 dB spur (32 uV for a 1 V tone). A cap above
* about 20 ns lets the step grow until the switch wells stall the solver,
* and tighter tolerances stall it too, on nodes held only by leakage.
.options reltol=1e-4

.control
save aout
tran 195.3125n 900u 100u 9.765625n

* Write eight periods on a uniform grid, 4096 samples and the end point
linearize aout
wrdata sfdr_record.txt aout
.endc
.end
