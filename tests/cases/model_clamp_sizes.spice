* Extracted clamp in miniature with one primary finger of another width
.subckt bg_switch MUXIN AOUT EN ENB VDD VSS
Cw1 MUXIN VSS 5e-12
.ends
.subckt bg_clamp PAD MUXIN VSS X Y WS SA SB
X0 PAD ga X X sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=1
X1 PAD ga X X sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=40 l=1
X2 X ga PAD X sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=7.25 ps=50.29
+ w=50 l=1
X3 VSS gb X X sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=1
X4 VSS gb X X sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=1
X5 VSS gb X X sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=1
X6 MUXIN gc Y Y sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=1
X7 VSS gd Y Y sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=1
X8 pa sa X X sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=10.58 as=2.9 ps=10.58 w=10 l=4
X9 ga PAD sky130_fd_pr__cap_mim_m3_1 l=63 w=63
Cw0 PAD X 1e-12
Cw1 X PAD 0.5e-12
Cw2 VSS X 2e-12
Cw3 ga PAD 0.25e-12
Cw4 gb VSS 0.125e-12
Cw5 pa PAD 3e-15
Cw6 ga gb 4e-15
.ends
