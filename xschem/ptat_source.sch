v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=iptat}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=ib_amp}
T {pmos mirror, self-cascoded} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MPM1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 20 -770 0 1 {name=l7 lab=p1s}
C {lab_pin.sym} 20 -800 0 1 {name=l8 lab=vdd}
T {long L for output resistance and matching} 70 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -650 0 0 {name=MPC1 l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l9 lab=p1s}
C {lab_pin.sym} -20 -650 0 0 {name=l10 lab=vp}
C {lab_pin.sym} 20 -620 0 1 {name=l11 lab=vgc}
C {lab_pin.sym} 20 -650 0 1 {name=l12 lab=vdd}
T {W/L 40x the mirror leaves it 0.2 V} 70 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -800 0 0 {name=MPM2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -830 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 -800 0 0 {name=l14 lab=vp}
C {lab_pin.sym} 520 -770 0 1 {name=l15 lab=p2s}
C {lab_pin.sym} 520 -800 0 1 {name=l16 lab=vdd}
T {long L for output resistance and matching} 570 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -650 0 0 {name=MPC2 l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -680 0 1 {name=l17 lab=p2s}
C {lab_pin.sym} 480 -650 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 520 -620 0 1 {name=l19 lab=vp}
C {lab_pin.sym} 520 -650 0 1 {name=l20 lab=vdd}
T {W/L 40x the mirror leaves it 0.2 V} 570 -670 0 0 0.2 0.2 {}
T {cascode bias} 0 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=RB1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -470 0 1 {name=l21 lab=vgc}
C {lab_pin.sym} 0 -410 0 1 {name=l22 lab=rb1}
T {ladder unit, 0.3 V in all} 50 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -440 0 0 {name=RB2 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -470 0 1 {name=l23 lab=rb1}
C {lab_pin.sym} 150 -410 0 1 {name=l24 lab=rb2}
T {ladder unit, 0.3 V in all} 200 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -440 0 0 {name=RB3 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -470 0 1 {name=l25 lab=rb2}
C {lab_pin.sym} 300 -410 0 1 {name=l26 lab=rb3}
T {ladder unit, 0.3 V in all} 350 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -440 0 0 {name=RB4 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -470 0 1 {name=l27 lab=rb3}
C {lab_pin.sym} 450 -410 0 1 {name=l28 lab=rb4}
T {ladder unit, 0.3 V in all} 500 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -440 0 0 {name=RB5 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -470 0 1 {name=l29 lab=rb4}
C {lab_pin.sym} 600 -410 0 1 {name=l30 lab=rb5}
T {ladder unit, 0.3 V in all} 650 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 -440 0 0 {name=RB6 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -470 0 1 {name=l31 lab=rb5}
C {lab_pin.sym} 750 -410 0 1 {name=l32 lab=rb6}
T {ladder unit, 0.3 V in all} 800 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=RB7 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -350 0 1 {name=l33 lab=rb6}
C {lab_pin.sym} 0 -290 0 1 {name=l34 lab=rb7}
T {ladder unit, 0.3 V in all} 50 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -320 0 0 {name=RB8 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -350 0 1 {name=l35 lab=rb7}
C {lab_pin.sym} 150 -290 0 1 {name=l36 lab=rb8}
T {ladder unit, 0.3 V in all} 200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -320 0 0 {name=RB9 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -350 0 1 {name=l37 lab=rb8}
C {lab_pin.sym} 300 -290 0 1 {name=l38 lab=rb9}
T {ladder unit, 0.3 V in all} 350 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -320 0 0 {name=RB10 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -350 0 1 {name=l39 lab=rb9}
C {lab_pin.sym} 450 -290 0 1 {name=l40 lab=rb10}
T {ladder unit, 0.3 V in all} 500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -320 0 0 {name=RB11 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -350 0 1 {name=l41 lab=rb10}
C {lab_pin.sym} 600 -290 0 1 {name=l42 lab=rb11}
T {ladder unit, 0.3 V in all} 650 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 -320 0 0 {name=RB12 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -350 0 1 {name=l43 lab=rb11}
C {lab_pin.sym} 750 -290 0 1 {name=l44 lab=vg}
T {ladder unit, 0.3 V in all} 800 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -440 0 0 {name=CC model=cap_cmim w=36e-6 l=36e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1000 -470 0 1 {name=l45 lab=vgc}
C {lab_pin.sym} 1000 -410 0 1 {name=l46 lab=vg}
T {2 pF damps the mirror loop at ss} 1050 -450 0 0 0.2 0.2 {}
T {nmos pair, 1 + 8 units} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MNC1 l=0.5u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l47 lab=vg}
C {lab_pin.sym} -20 -50 0 0 {name=l48 lab=vgc}
C {lab_pin.sym} 20 -20 0 1 {name=l49 lab=n1s}
C {lab_pin.sym} 20 -50 0 1 {name=l50 lab=vss}
T {wide, short: low Vgs} 70 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNU0 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l51 lab=n1s}
C {lab_pin.sym} -20 100 0 0 {name=l52 lab=vg}
C {lab_pin.sym} 20 130 0 1 {name=l53 lab=s1}
C {lab_pin.sym} 20 100 0 1 {name=l54 lab=vss}
T {W/L 100 for weak inversion} 70 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -50 0 0 {name=MNC2 l=0.5u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l55 lab=vp}
C {lab_pin.sym} 480 -50 0 0 {name=l56 lab=vgc}
C {lab_pin.sym} 520 -20 0 1 {name=l57 lab=n2s}
C {lab_pin.sym} 520 -50 0 1 {name=l58 lab=vss}
T {wide, short: low Vgs} 570 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MNU1 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l59 lab=n2s}
C {lab_pin.sym} 480 100 0 0 {name=l60 lab=vg}
C {lab_pin.sym} 520 130 0 1 {name=l61 lab=s2}
C {lab_pin.sym} 520 100 0 1 {name=l62 lab=vss}
T {unit, K = 8} 570 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MNU2 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l63 lab=n2s}
C {lab_pin.sym} 780 100 0 0 {name=l64 lab=vg}
C {lab_pin.sym} 820 130 0 1 {name=l65 lab=s2}
C {lab_pin.sym} 820 100 0 1 {name=l66 lab=vss}
T {unit, K = 8} 870 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MNU3 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l67 lab=n2s}
C {lab_pin.sym} 1080 100 0 0 {name=l68 lab=vg}
C {lab_pin.sym} 1120 130 0 1 {name=l69 lab=s2}
C {lab_pin.sym} 1120 100 0 1 {name=l70 lab=vss}
T {unit, K = 8} 1170 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MNU4 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l71 lab=n2s}
C {lab_pin.sym} 1380 100 0 0 {name=l72 lab=vg}
C {lab_pin.sym} 1420 130 0 1 {name=l73 lab=s2}
C {lab_pin.sym} 1420 100 0 1 {name=l74 lab=vss}
T {unit, K = 8} 1470 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 250 0 0 {name=MNU5 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l75 lab=n2s}
C {lab_pin.sym} 480 250 0 0 {name=l76 lab=vg}
C {lab_pin.sym} 520 280 0 1 {name=l77 lab=s2}
C {lab_pin.sym} 520 250 0 1 {name=l78 lab=vss}
T {unit, K = 8} 570 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=MNU6 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l79 lab=n2s}
C {lab_pin.sym} 780 250 0 0 {name=l80 lab=vg}
C {lab_pin.sym} 820 280 0 1 {name=l81 lab=s2}
C {lab_pin.sym} 820 250 0 1 {name=l82 lab=vss}
T {unit, K = 8} 870 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 250 0 0 {name=MNU7 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l83 lab=n2s}
C {lab_pin.sym} 1080 250 0 0 {name=l84 lab=vg}
C {lab_pin.sym} 1120 280 0 1 {name=l85 lab=s2}
C {lab_pin.sym} 1120 250 0 1 {name=l86 lab=vss}
T {unit, K = 8} 1170 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 250 0 0 {name=MNU8 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l87 lab=n2s}
C {lab_pin.sym} 1380 250 0 0 {name=l88 lab=vg}
C {lab_pin.sym} 1420 280 0 1 {name=l89 lab=s2}
C {lab_pin.sym} 1420 250 0 1 {name=l90 lab=vss}
T {unit, K = 8} 1470 230 0 0 0.2 0.2 {}
T {degeneration and R3} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=RD1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 520 0 1 {name=l91 lab=s1}
C {lab_pin.sym} 0 580 0 1 {name=l92 lab=d1}
T {ladder unit} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 670 0 0 {name=RD2 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 640 0 1 {name=l93 lab=d1}
C {lab_pin.sym} 0 700 0 1 {name=l94 lab=vss}
T {ladder unit} 50 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 550 0 0 {name=R3S1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 520 0 1 {name=l95 lab=s2}
C {lab_pin.sym} 500 580 0 1 {name=l96 lab=r3m}
T {R3: 2 + 1/4 units for 5 uA} 550 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 670 0 0 {name=R3S2 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 640 0 1 {name=l97 lab=r3m}
C {lab_pin.sym} 500 700 0 1 {name=l98 lab=r3p}
T {ladder unit} 550 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 790 0 0 {name=R3P1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 760 0 1 {name=l99 lab=r3p}
C {lab_pin.sym} 500 820 0 1 {name=l100 lab=s2d}
T {ladder unit} 550 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 790 0 0 {name=R3P2 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 760 0 1 {name=l101 lab=r3p}
C {lab_pin.sym} 650 820 0 1 {name=l102 lab=s2d}
T {ladder unit} 700 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 790 0 0 {name=R3P3 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 760 0 1 {name=l103 lab=r3p}
C {lab_pin.sym} 800 820 0 1 {name=l104 lab=s2d}
T {ladder unit} 850 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 790 0 0 {name=R3P4 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 760 0 1 {name=l105 lab=r3p}
C {lab_pin.sym} 950 820 0 1 {name=l106 lab=s2d}
T {ladder unit} 1000 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 910 0 0 {name=RD3 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 880 0 1 {name=l107 lab=s2d}
C {lab_pin.sym} 500 940 0 1 {name=l108 lab=d2}
T {ladder unit} 550 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1030 0 0 {name=RD4 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1000 0 1 {name=l109 lab=d2}
C {lab_pin.sym} 500 1060 0 1 {name=l110 lab=vss}
T {ladder unit} 550 1020 0 0 0.2 0.2 {}
T {iptat sink} 1900 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MNO1 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l111 lab=iptat}
C {lab_pin.sym} 1880 100 0 0 {name=l112 lab=vg}
C {lab_pin.sym} 1920 130 0 1 {name=l113 lab=so1}
C {lab_pin.sym} 1920 100 0 1 {name=l114 lab=vss}
T {unit copy of MNU0} 1970 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 250 0 0 {name=RD5 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 220 0 1 {name=l115 lab=so1}
C {lab_pin.sym} 1920 280 0 1 {name=l116 lab=d3}
T {ladder unit} 1970 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 370 0 0 {name=RD6 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 340 0 1 {name=l117 lab=d3}
C {lab_pin.sym} 1920 400 0 1 {name=l118 lab=vss}
T {ladder unit} 1970 360 0 0 0.2 0.2 {}
T {curvature diode} 1900 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 750 0 0 {name=MNQ l=4u w=120u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 720 0 1 {name=l901 lab=iptat}
C {lab_pin.sym} 1880 750 0 0 {name=l902 lab=iptat}
C {lab_pin.sym} 1920 780 0 1 {name=l903 lab=vss}
C {lab_pin.sym} 1920 750 0 1 {name=l904 lab=vss}
T {deep weak inversion at the tap voltage: its current grows about e-fold per 40 K and lifts both ends of the output's curve} 1970 730 0 0 0.2 0.2 {}
T {amplifier bias sink} 2400 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -50 0 0 {name=MNC3 l=0.5u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -80 0 1 {name=l119 lab=ib_amp}
C {lab_pin.sym} 2380 -50 0 0 {name=l120 lab=vgc}
C {lab_pin.sym} 2420 -20 0 1 {name=l121 lab=no2}
C {lab_pin.sym} 2420 -50 0 1 {name=l122 lab=vss}
T {as MNC1} 2470 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=MNO2 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l123 lab=no2}
C {lab_pin.sym} 2380 100 0 0 {name=l124 lab=vg}
C {lab_pin.sym} 2420 130 0 1 {name=l125 lab=so2}
C {lab_pin.sym} 2420 100 0 1 {name=l126 lab=vss}
T {unit copy of MNU0} 2470 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 250 0 0 {name=RD7 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 220 0 1 {name=l127 lab=so2}
C {lab_pin.sym} 2420 280 0 1 {name=l128 lab=d4}
T {ladder unit} 2470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 370 0 0 {name=RD8 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 340 0 1 {name=l129 lab=d4}
C {lab_pin.sym} 2420 400 0 1 {name=l130 lab=vss}
T {ladder unit} 2470 360 0 0 0.2 0.2 {}
T {start-up, off once the core runs} 1900 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -800 0 0 {name=MPS l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -830 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1880 -800 0 0 {name=l132 lab=kick}
C {lab_pin.sym} 1920 -770 0 1 {name=l133 lab=vgc}
C {lab_pin.sym} 1920 -800 0 1 {name=l134 lab=vdd}
T {strong injector, core runs within 2 us at ss 1.4 V} 1970 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -800 0 0 {name=MPR l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2380 -800 0 0 {name=l136 lab=vp}
C {lab_pin.sym} 2420 -770 0 1 {name=l137 lab=kick}
C {lab_pin.sym} 2420 -800 0 1 {name=l138 lab=vdd}
T {1/5 of the mirror, releases MPS within 2 us} 2470 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2420 -620 0 0 {name=CS model=cap_cmim w=14e-6 l=14e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2420 -650 0 1 {name=l139 lab=kick}
C {lab_pin.sym} 2420 -590 0 1 {name=l140 lab=vss}
T {0.3 pF, less lets a fast VDD edge lift kick before the core runs} 2470 -630 0 0 0.2 0.2 {}
T {dead-core detector} 2900 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -800 0 0 {name=MPX l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -830 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2880 -800 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2920 -770 0 1 {name=l143 lab=sdet}
C {lab_pin.sym} 2920 -800 0 1 {name=l144 lab=vdd}
T {always on, L = 100u keeps it to 40 nA at 1.6 V and 0.4 uA at 3.6 V} 2970 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -600 0 0 {name=MNX l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -630 0 1 {name=l145 lab=sdet}
C {lab_pin.sym} 2880 -600 0 0 {name=l146 lab=vg}
C {lab_pin.sym} 2920 -570 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2920 -600 0 1 {name=l148 lab=vss}
T {W/L 10 at vg, holds sdet under 15 mV while the core runs} 2970 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -800 0 0 {name=MNK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -830 0 1 {name=l149 lab=kick}
C {lab_pin.sym} 3380 -800 0 0 {name=l150 lab=sdet}
C {lab_pin.sym} 3420 -770 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3420 -800 0 1 {name=l152 lab=vss}
T {Small, since MPR leaks only pA into kick while the core is off. CS alone starts the core only at power-up, and a zero-current state is stable at ss, -40 C and 1.6 V, so MNK holds kick low whenever the core is off.} 3470 -820 0 0 0.2 0.2 {}
