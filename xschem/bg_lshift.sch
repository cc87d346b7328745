v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Select level shifter} -200 -320 0 0 0.5 0.5 {}
C {devices/iopin.sym} -200 -240 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -200 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=VCCD}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -40 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1P W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VCCD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VCCD}
T {input inverter on VCCD, long for low leakage} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MI1N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input inverter on VCCD} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MI2P W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=VCCD}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=INBB}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=VCCD}
T {second inverter, both latch gates come from VCCD devices} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MI2N W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=INBB}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {second inverter on VCCD} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MNA W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=INBB}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {pulls A low on select, wide for 1.6 V gate drive} -20 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 220 0 0 {name=MNB W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 360 190 0 1 {name=l21 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 220 0 0 {name=l22 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 360 250 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 220 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {pulls B low on deselect} 320 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 220 0 0 {name=MPA W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 700 190 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 220 0 0 {name=l26 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 700 250 0 1 {name=l27 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 700 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {latch load, weak against MNA} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 220 0 0 {name=MPB W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1040 190 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l30 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l31 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1040 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {latch load, weak against MNB} 1000 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MNR W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {forces B low while VCCD is absent} -20 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 440 0 0 {name=MPS1 W=0.42 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 360 410 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 440 0 0 {name=l38 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 360 470 0 1 {name=l39 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 360 440 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {diode drop, keeps MPS2 in weak inversion with VCCD up, long for a few nA} 320 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 440 0 0 {name=MPS2 W=0.42 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 700 410 0 1 {name=l41 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 660 440 0 0 {name=l42 sig_type=std_logic lab=VCCD}
C {devices/lab_pin.sym} 700 470 0 1 {name=l43 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 700 440 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {raises DET when VCCD is absent} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 440 0 0 {name=MNS W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l45 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l46 sig_type=std_logic lab=VCCD}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {holds DET low while VCCD is up} 1000 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MPO W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 20 690 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {OUT driver, follows B so that deselect is fastest} -20 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 660 0 0 {name=MNO W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 360 630 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 320 660 0 0 {name=l54 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 360 690 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 660 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {OUT driver} 320 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 660 0 0 {name=MPOB W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 700 630 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 660 0 0 {name=l58 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 700 690 0 1 {name=l59 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 700 660 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {OUTB driver} 660 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 660 0 0 {name=MNOB W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1040 630 0 1 {name=l61 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l62 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 660 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {OUTB driver} 1000 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 880 0 0 {name=CA value=2f}
C {devices/lab_pin.sym} 0 850 0 0 {name=l65 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 910 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {wire load, estimated} -20 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 880 0 0 {name=CB value=2f}
C {devices/lab_pin.sym} 340 850 0 0 {name=l67 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 340 910 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {wire load, estimated} 320 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 880 0 0 {name=COUT value=5f}
C {devices/lab_pin.sym} 680 850 0 0 {name=l69 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 680 910 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {wire load to the switch, estimated} 660 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 880 0 0 {name=COUTB value=5f}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l71 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1020 910 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {wire load to the switch, estimated} 1000 930 0 0 0.2 0.2 {}
