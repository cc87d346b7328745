v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Select level shifter} 0 -360 0 0 0.5 0.5 {}
T {VCCD input inverters} 40 -300 0 0 0.3 0.3 {}
T {Latch on VDD} 460 -300 0 0 0.3 0.3 {}
T {Output drivers} 960 -300 0 0 0.3 0.3 {}
T {VCCD-absent detector} 1300 -300 0 0 0.3 0.3 {}
N 40 -240 120 -240 {lab=VCCD}
N 120 -240 280 -240 {lab=VCCD}
N 120 -240 120 -190 {lab=VCCD}
N 120 -160 150 -160 {lab=VCCD}
N 150 -160 150 -190 {lab=VCCD}
N 150 -190 120 -190 {lab=VCCD}
N 120 -130 120 -60 {lab=INB}
N 120 -60 120 10 {lab=INB}
N 120 -60 240 -60 {lab=INB}
N 80 -160 80 -60 {lab=IN}
N 80 -60 80 40 {lab=IN}
N 0 -60 80 -60 {lab=IN}
N 120 70 120 160 {lab=VSS}
N 120 40 150 40 {lab=VSS}
N 150 40 150 70 {lab=VSS}
N 150 70 120 70 {lab=VSS}
N 240 -160 240 -60 {lab=INB}
N 240 -60 240 40 {lab=INB}
N 280 -240 280 -190 {lab=VCCD}
N 280 -160 310 -160 {lab=VCCD}
N 310 -160 310 -190 {lab=VCCD}
N 310 -190 280 -190 {lab=VCCD}
N 280 -130 280 -60 {lab=INBB}
N 280 -60 280 10 {lab=INBB}
N 280 -60 440 -60 {lab=INBB}
N 440 -60 440 40 {lab=INBB}
N 440 40 500 40 {lab=INBB}
N 280 70 280 160 {lab=VSS}
N 280 40 310 40 {lab=VSS}
N 310 40 310 70 {lab=VSS}
N 310 70 280 70 {lab=VSS}
N 40 160 120 160 {lab=VSS}
N 120 160 280 160 {lab=VSS}
N 280 160 540 160 {lab=VSS}
N 540 160 600 160 {lab=VSS}
N 600 160 740 160 {lab=VSS}
N 740 160 800 160 {lab=VSS}
N 800 160 880 160 {lab=VSS}
N 880 160 1000 160 {lab=VSS}
N 1000 160 1060 160 {lab=VSS}
N 1060 160 1160 160 {lab=VSS}
N 1160 160 1220 160 {lab=VSS}
N 1220 160 1400 160 {lab=VSS}
N 460 -240 540 -240 {lab=VDD}
N 540 -240 740 -240 {lab=VDD}
N 740 -240 1000 -240 {lab=VDD}
N 1000 -240 1160 -240 {lab=VDD}
N 1160 -240 1400 -240 {lab=VDD}
N 1400 -240 1430 -240 {lab=VDD}
N 540 -240 540 -190 {lab=VDD}
N 540 -160 570 -160 {lab=VDD}
N 570 -160 570 -190 {lab=VDD}
N 570 -190 540 -190 {lab=VDD}
N 540 -130 540 -80 {lab=A}
N 540 -80 540 -20 {lab=A}
N 540 -20 540 10 {lab=A}
N 540 -80 660 -80 {lab=A}
N 660 -80 660 -160 {lab=A}
N 660 -160 700 -160 {lab=A}
N 540 -20 600 -20 {lab=A}
N 600 -20 600 70 {lab=A}
N 540 70 540 160 {lab=VSS}
N 540 40 570 40 {lab=VSS}
N 570 40 570 70 {lab=VSS}
N 570 70 540 70 {lab=VSS}
N 600 130 600 160 {lab=VSS}
N 740 -240 740 -190 {lab=VDD}
N 740 -160 770 -160 {lab=VDD}
N 770 -160 770 -190 {lab=VDD}
N 770 -190 740 -190 {lab=VDD}
N 740 -130 740 -100 {lab=B}
N 740 -100 740 -60 {lab=B}
N 740 -60 740 -20 {lab=B}
N 740 -20 740 10 {lab=B}
N 740 -100 470 -100 {lab=B}
N 470 -100 470 -160 {lab=B}
N 470 -160 500 -160 {lab=B}
N 740 -60 880 -60 {lab=B}
N 880 -60 960 -60 {lab=B}
N 880 -60 880 10 {lab=B}
N 740 -20 800 -20 {lab=B}
N 800 -20 800 70 {lab=B}
N 680 40 700 40 {lab=INB}
N 740 70 740 160 {lab=VSS}
N 740 40 770 40 {lab=VSS}
N 770 40 770 70 {lab=VSS}
N 770 70 740 70 {lab=VSS}
N 800 130 800 160 {lab=VSS}
N 820 40 840 40 {lab=DET}
N 880 70 880 160 {lab=VSS}
N 880 40 910 40 {lab=VSS}
N 910 40 910 70 {lab=VSS}
N 910 70 880 70 {lab=VSS}
N 960 -160 960 -60 {lab=B}
N 960 -60 960 40 {lab=B}
N 1000 -240 1000 -190 {lab=VDD}
N 1000 -160 1030 -160 {lab=VDD}
N 1030 -160 1030 -190 {lab=VDD}
N 1030 -190 1000 -190 {lab=VDD}
N 1000 -130 1000 -60 {lab=OUTB}
N 1000 -60 1000 10 {lab=OUTB}
N 1000 -60 1060 -60 {lab=OUTB}
N 1060 -60 1120 -60 {lab=OUTB}
N 1060 -60 1060 -100 {lab=OUTB}
N 1060 -60 1060 70 {lab=OUTB}
N 1000 70 1000 160 {lab=VSS}
N 1000 40 1030 40 {lab=VSS}
N 1030 40 1030 70 {lab=VSS}
N 1030 70 1000 70 {lab=VSS}
N 1060 130 1060 160 {lab=VSS}
N 1120 -160 1120 -60 {lab=OUTB}
N 1120 -60 1120 40 {lab=OUTB}
N 1160 -240 1160 -190 {lab=VDD}
N 1160 -160 1190 -160 {lab=VDD}
N 1190 -160 1190 -190 {lab=VDD}
N 1190 -190 1160 -190 {lab=VDD}
N 1160 -130 1160 -60 {lab=OUT}
N 1160 -60 1160 10 {lab=OUT}
N 1160 -60 1220 -60 {lab=OUT}
N 1220 -60 1260 -60 {lab=OUT}
N 1220 -60 1220 70 {lab=OUT}
N 1160 70 1160 160 {lab=VSS}
N 1160 40 1190 40 {lab=VSS}
N 1190 40 1190 70 {lab=VSS}
N 1190 70 1160 70 {lab=VSS}
N 1220 130 1220 160 {lab=VSS}
N 1400 -240 1400 -190 {lab=VDD}
N 1400 -160 1430 -160 {lab=VDD}
N 1430 -160 1430 -240 {lab=VDD}
N 1400 -40 1430 -40 {lab=VDD}
N 1430 -40 1430 -160 {lab=VDD}
N 1400 -130 1400 -100 {lab=S1}
N 1400 -100 1400 -70 {lab=S1}
N 1400 -100 1340 -100 {lab=S1}
N 1340 -100 1340 -160 {lab=S1}
N 1340 -160 1360 -160 {lab=S1}
N 1400 -10 1400 20 {lab=DET}
N 1400 20 1400 50 {lab=DET}
N 1400 20 1460 20 {lab=DET}
N 1360 -40 1360 20 {lab=VCCD}
N 1360 20 1360 80 {lab=VCCD}
N 1320 20 1360 20 {lab=VCCD}
N 1400 110 1400 160 {lab=VSS}
N 1400 80 1430 80 {lab=VSS}
N 1430 80 1430 110 {lab=VSS}
N 1430 110 1400 110 {lab=VSS}
C {devices/iopin.sym} 0 -60 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} 1260 -60 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 1060 -100 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} 40 -240 0 1 {name=p4 lab=VCCD}
C {devices/iopin.sym} 460 -240 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 160 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=MI1P W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {0.84/0.5, long for low leakage} 20 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MI1N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {0.42/0.5} 20 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -160 0 0 {name=MI2P W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
T {second inverter, so both latch
gates come from VCCD devices} 180 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=MI2N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {0.42/0.5} 180 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l1 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l2 sig_type=std_logic lab=INBB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -160 0 0 {name=MPA W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {latch load, weak against MNA} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 40 0 0 {name=MNA W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {pulls A low on select,
wide for 1.6 V gate drive} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -160 0 0 {name=MPB W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {latch load, weak against MNB} 760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 40 0 0 {name=MNB W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {pulls B low on deselect} 660 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 880 -60 0 1 {name=l4 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 680 40 0 0 {name=l5 sig_type=std_logic lab=INB}
C {devices/capa.sym} 600 100 0 0 {name=CA value=2f}
T {wire load, estimated} 580 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 100 0 0 {name=CB value=2f}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 40 0 0 {name=MNR W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {forces B low while VCCD is absent, once VDD is up} 820 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 40 0 0 {name=l6 sig_type=std_logic lab=DET}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -160 0 0 {name=MPOB W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 40 0 0 {name=MNOB W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {OUTB and OUT both follow B,
so that deselect is the fastest edge} 960 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1060 100 0 0 {name=COUTB value=5f}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 -160 0 0 {name=MPO W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 40 0 0 {name=MNO W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 1220 100 0 0 {name=COUT value=5f}
T {wire loads to the switch, estimated} 1040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -160 0 0 {name=MPS1 W=0.42 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {diode drop, keeps MPS2 in weak inversion
with VCCD up, long for a few nA} 1460 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -40 0 0 {name=MPS2 W=0.42 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {raises DET when VCCD is absent, once VDD is up} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 80 0 0 {name=MNS W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds DET low while VCCD is up} 1460 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 -100 0 0 {name=l7 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1460 20 0 1 {name=l8 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l9 sig_type=std_logic lab=VCCD}
