v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {level shifter, DVDD to VDD} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=in}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=out_b}
T {weak pull-up, active without DVDD} -60 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MPD l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=weak_source}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=weak_source}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=vdd}
T {diode drop lowers the pull-up current at high VDD} 40 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -250 0 0 {name=CWS model=cap_cmim w=4e-6 l=4e-6 spiceprefix=X m=1}
C {lab_pin.sym} 150 -280 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -220 0 0 {name=l91 sig_type=std_logic lab=weak_source}
T {about 25 fF, holds weak_source when nb swings; the diode alone leaves it floating above VDD} 170 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=MPW l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l5 lab=weak_source}
C {lab_pin.sym} 280 -250 0 0 {name=l6 lab=dvdd}
C {lab_pin.sym} 320 -220 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 320 -250 0 0 {name=l8 lab=vdd}
T {long channel keeps the input-high current below 0.1 uA at ff, 105 C, 3.6 V} 340 -310 0 0 0.2 0.2 {}
T {cross-coupled pull-ups} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=n}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {weak enough for MN1 at ss, -40 C, DVDD 1.08 V} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPN l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=n}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
T {4x weaker than MPB, so nb wins the power-up race} 340 -60 0 0 0.2 0.2 {}
T {input pull-down and pass leg} -60 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=nb}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {overpowers MPB at 3.6 V from a weak decoder output at ss, -40 C; 8u made its edge stop the tt transient} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=n}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=dvdd}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=in}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vss}
T {as MN1, discharges n into the input when it falls} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNN l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=n}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=vss}
T {long, holds n low once nb is high but loads rising input through MN2 little} 640 140 0 0 0.2 0.2 {}
T {output inverters} 840 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPO l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=out}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=vdd}
T {drives 20 fF of switch gates in about 1 ns} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MNO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l33 lab=out}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 920 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l36 lab=vss}
T {half the PMOS width for equal edges} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPOB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=n}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=out_b}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vdd}
T {as MPO} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNOB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=out_b}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=n}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
T {as MNO} 1240 140 0 0 0.2 0.2 {}
