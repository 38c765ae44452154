v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {error amplifier} -400 -360 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=gate}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ib}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vout}
T {bias from ib} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -120 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {ib diode, 5 units of 1 uA} 50 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -150 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -120 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -150 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {unit of the ib diode} 250 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -120 0 0 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -150 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {unit of the ib diode} 450 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -150 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 -120 0 0 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 -150 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {unit of the ib diode} 650 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -150 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 -120 0 0 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 -150 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {unit of the ib diode} 850 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=MT l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -150 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 -120 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 -150 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {tail, 3 units (3 uA), with the bleed raised the loop can follow a supply edge} 1050 -175 0 0 0.2 0.2 {}
T {adaptive tail} 1250 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -150 0 0 {name=ML l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -180 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 -150 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1270 -120 0 0 {name=l27 sig_type=std_logic lab=lim}
C {lab_pin.sym} 1270 -150 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {clamp near 100 uA, keeps the OTA out of a high-current latch} 1300 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 0 0 0 {name=MA l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l29 sig_type=std_logic lab=lim}
C {lab_pin.sym} 1230 0 0 0 {name=l30 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1270 30 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1270 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {1:50 copy of the pass device} 1300 -25 0 0 0.2 0.2 {}
T {input pair} 0 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M1A l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=tail}
T {2 x 40/1 a side, weak inversion} 50 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M1B l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 230 0 0 {name=l39 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 200 0 0 {name=l40 sig_type=std_logic lab=tail}
T {repeat of M1A} 250 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M2A l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 230 0 0 {name=l43 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 200 0 0 {name=l44 sig_type=std_logic lab=tail}
T {matches M1A} 450 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M2B l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 230 0 0 {name=l47 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 200 0 0 {name=l48 sig_type=std_logic lab=tail}
T {matches M1A} 650 175 0 0 0.2 0.2 {}
T {mirrors and push-pull output} 0 320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MN1 l=4u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 420 0 0 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 450 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l52 sig_type=std_logic lab=vss}
T {80u for matching, low vgs keeps the pair in saturation at ff 105 C} 50 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 420 0 0 {name=MN1O l=4u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l53 sig_type=std_logic lab=gate}
C {lab_pin.sym} 180 420 0 0 {name=l54 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 450 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 420 0 0 {name=l56 sig_type=std_logic lab=vss}
T {pull-down, 1:1} 250 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=MN2 l=4u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l57 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 420 0 0 {name=l58 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 450 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 420 0 0 {name=l60 sig_type=std_logic lab=vss}
T {matches MN1} 450 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 420 0 0 {name=MN2O l=4u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l61 sig_type=std_logic lab=p1}
C {lab_pin.sym} 580 420 0 0 {name=l62 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 450 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 420 0 0 {name=l64 sig_type=std_logic lab=vss}
T {1:1 to the pull-up mirror} 650 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 420 0 0 {name=MP1 l=1u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 420 0 0 {name=l66 sig_type=std_logic lab=p1}
C {lab_pin.sym} 820 450 0 0 {name=l67 sig_type=std_logic lab=p1}
C {lab_pin.sym} 820 420 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {wide for weak inversion, p1 hardly moves as the adaptive tail grows} 850 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 420 0 0 {name=MP1O l=1u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 390 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 420 0 0 {name=l70 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 450 0 0 {name=l71 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 420 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {matches MP1, pull-up from vdd, gate follows supply} 1050 395 0 0 0.2 0.2 {}
T {compensation} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CC1 model=cap_cmim w=51.64e-6 l=51.64e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 610 0 0 {name=l73 sig_type=std_logic lab=gate}
C {lab_pin.sym} 0 670 0 0 {name=l74 sig_type=std_logic lab=vout}
T {4 pF Miller} 30 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 640 0 0 {name=CC2 model=cap_cmim w=51.64e-6 l=51.64e-6 spiceprefix=X m=1}
C {lab_pin.sym} 200 610 0 0 {name=l75 sig_type=std_logic lab=gate}
C {lab_pin.sym} 200 670 0 0 {name=l76 sig_type=std_logic lab=vout}
T {4 pF Miller} 230 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 640 0 0 {name=CINN model=cap_cmim w=36.51e-6 l=36.51e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 610 0 0 {name=l77 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 670 0 0 {name=l78 sig_type=std_logic lab=vss}
T {2 pF, holds inn against tail coupling} 430 630 0 0 0.2 0.2 {}
T {start-up and off-state pull-up} 0 760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 860 0 0 {name=MK l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 860 0 0 {name=l80 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 890 0 0 {name=l81 sig_type=std_logic lab=kn}
C {lab_pin.sym} 20 860 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {1 uA, holds kn at vdd whenever ib flows} 50 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 860 0 0 {name=MKD l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l83 sig_type=std_logic lab=kn}
C {lab_pin.sym} 180 860 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 890 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 860 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {under 0.4 uA, pulls kn low only while ib is absent} 250 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 860 0 0 {name=MPU l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 860 0 0 {name=l86 sig_type=std_logic lab=kn}
C {lab_pin.sym} 420 890 0 0 {name=l87 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 860 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {weak, holds the pass device off while the amplifier is unbiased, off once ib flows} 450 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 860 0 0 {name=MS l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 860 0 0 {name=l90 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 890 0 0 {name=l91 sig_type=std_logic lab=sn}
C {lab_pin.sym} 620 860 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {copy of the tail} 650 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 860 0 0 {name=MSD l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l93 sig_type=std_logic lab=sn}
C {lab_pin.sym} 780 860 0 0 {name=l94 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 890 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 860 0 0 {name=l96 sig_type=std_logic lab=vss}
T {2:1 to each MSP} 850 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 860 0 0 {name=MSP0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l97 sig_type=std_logic lab=gate}
C {lab_pin.sym} 980 860 0 0 {name=l98 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 890 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 860 0 0 {name=l100 sig_type=std_logic lab=vss}
T {6 x 0.5 uA gate pull-down} 1050 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 860 0 0 {name=MSP1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l101 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 860 0 0 {name=l102 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1220 890 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 860 0 0 {name=l104 sig_type=std_logic lab=vss}
T {0.5 uA} 1250 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 860 0 0 {name=MSP2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l105 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1380 860 0 0 {name=l106 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1420 890 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 860 0 0 {name=l108 sig_type=std_logic lab=vss}
T {0.5 uA} 1450 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 860 0 0 {name=MSP3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l109 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1580 860 0 0 {name=l110 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1620 890 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 860 0 0 {name=l112 sig_type=std_logic lab=vss}
T {0.5 uA} 1650 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 860 0 0 {name=MSP4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l113 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1780 860 0 0 {name=l114 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1820 890 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 860 0 0 {name=l116 sig_type=std_logic lab=vss}
T {0.5 uA} 1850 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 860 0 0 {name=MSP5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l117 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1980 860 0 0 {name=l118 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2020 890 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 860 0 0 {name=l120 sig_type=std_logic lab=vss}
T {0.5 uA} 2050 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 860 0 0 {name=MSH l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l121 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2180 860 0 0 {name=l122 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2220 890 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 860 0 0 {name=l124 sig_type=std_logic lab=vss}
T {lets go near 0.9 V out, so the loop start-up acts at power-on only} 2250 835 0 0 0.2 0.2 {}
T {output bleed} 0 980 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1080 0 0 {name=RB0 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1050 0 0 {name=l137 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 1110 0 0 {name=l138 sig_type=std_logic lab=bl1}
T {4 x 5.2k, 58 uA, raises the no-load pole to about 1.5 MHz for a faster loop at light load} 30 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1080 0 0 {name=RB1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1050 0 0 {name=l139 sig_type=std_logic lab=bl1}
C {lab_pin.sym} 120 1110 0 0 {name=l140 sig_type=std_logic lab=bl2}
T {unit} 150 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 1080 0 0 {name=RB2 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1050 0 0 {name=l141 sig_type=std_logic lab=bl2}
C {lab_pin.sym} 240 1110 0 0 {name=l142 sig_type=std_logic lab=bl3}
T {unit} 270 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1080 0 0 {name=RB3 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1050 0 0 {name=l143 sig_type=std_logic lab=bl3}
C {lab_pin.sym} 360 1110 0 0 {name=l144 sig_type=std_logic lab=vss}
T {unit} 390 1070 0 0 0.2 0.2 {}
T {supply feed-forward} 0 1220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1320 0 0 {name=CP1 model=cap_cmim w=48.3e-6 l=48.3e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l165 sig_type=std_logic lab=p1}
C {lab_pin.sym} 0 1350 0 0 {name=l166 sig_type=std_logic lab=vss}
T {3.5 pF, a rising vdd draws C dV/dt through MP1, so MP1O lifts the gate with the supply} 30 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1320 0 0 {name=CP2 model=cap_cmim w=48.3e-6 l=48.3e-6 spiceprefix=X m=1}
C {lab_pin.sym} 200 1290 0 0 {name=l167 sig_type=std_logic lab=p1}
C {lab_pin.sym} 200 1350 0 0 {name=l168 sig_type=std_logic lab=vss}
T {7 pF with CP1, 0.8 of the gate's Miller load, more costs phase margin at no load} 230 1310 0 0 0.2 0.2 {}
T {soft start} 0 1460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M2S l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l169 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1560 0 0 {name=l170 sig_type=std_logic lab=ss}
C {lab_pin.sym} 20 1590 0 0 {name=l171 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 1560 0 0 {name=l172 sig_type=std_logic lab=tail}
T {third input beside M2A and M2B, the reference seen is the lower of inn and ss} 50 1535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1560 0 0 {name=MSSC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1560 0 0 {name=l174 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 1590 0 0 {name=l175 sig_type=std_logic lab=ss}
C {lab_pin.sym} 220 1560 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {1/32 of the pull-up current charges CSS, so ss rises only as fast as the loop lets the output follow} 250 1535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1560 0 0 {name=CSS model=cap_cmim w=51.64e-6 l=51.64e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 1530 0 0 {name=l177 sig_type=std_logic lab=ss}
C {lab_pin.sym} 400 1590 0 0 {name=l178 sig_type=std_logic lab=vss}
T {4 pF, ss passes vctat 10 to 30 us after the ramp} 430 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1560 0 0 {name=MSCL l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l179 sig_type=std_logic lab=ss}
C {lab_pin.sym} 580 1560 0 0 {name=l180 sig_type=std_logic lab=ss}
C {lab_pin.sym} 620 1590 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1560 0 0 {name=l182 sig_type=std_logic lab=vss}
T {clamps ss near one threshold, at least 0.28 V above vctat in use, so M2S is off} 650 1535 0 0 0.2 0.2 {}
T {dropout clamp} 0 1700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MAS l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l183 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 1800 0 0 {name=l184 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1830 0 0 {name=l185 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 1800 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {8 ib units referred to vout, 8 uA at zero headroom and falling e-fold per 35 mV of headroom, off above 0.3 V; 1u long so that code 15 recovers from a dip within 5 %} 50 1775 0 0 0.2 0.2 {}
T {lifts the gate when vdd drops below vout plus a few nVT, so a supply dip does not leave the pass device fully on} 50 1825 0 0 0.2 0.2 {}
