v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vout}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vctat}
T {feed from vout} 0 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -550 0 0 {name=RF1 w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -580 0 1 {name=l4 lab=vout}
C {lab_pin.sym} 0 -520 0 1 {name=l5 lab=f1}
T {3.5 uA at 1.2 V in all} 50 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -550 0 0 {name=RF2 w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -580 0 1 {name=l6 lab=f1}
C {lab_pin.sym} 150 -520 0 1 {name=l7 lab=f2}
T {3.5 uA at 1.2 V in all} 200 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -550 0 0 {name=RF3 w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -580 0 1 {name=l8 lab=f2}
C {lab_pin.sym} 300 -520 0 1 {name=l9 lab=f3}
T {3.5 uA at 1.2 V in all} 350 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -550 0 0 {name=RF4 w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -580 0 1 {name=l10 lab=f3}
C {lab_pin.sym} 450 -520 0 1 {name=l11 lab=f4}
T {3.5 uA at 1.2 V in all} 500 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -550 0 0 {name=RF5 w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -580 0 1 {name=l12 lab=f4}
C {lab_pin.sym} 600 -520 0 1 {name=l13 lab=f5}
T {3.5 uA at 1.2 V in all} 650 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 -550 0 0 {name=RF6 w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -580 0 1 {name=l14 lab=f5}
C {lab_pin.sym} 750 -520 0 1 {name=l15 lab=f6}
T {3.5 uA at 1.2 V in all} 800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -550 0 0 {name=RF7 w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -580 0 1 {name=l16 lab=f6}
C {lab_pin.sym} 900 -520 0 1 {name=l17 lab=f7}
T {3.5 uA at 1.2 V in all} 950 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 -550 0 0 {name=RF8 w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -580 0 1 {name=l18 lab=f7}
C {lab_pin.sym} 1050 -520 0 1 {name=l19 lab=f8}
T {3.5 uA at 1.2 V in all} 1100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -550 0 0 {name=RF9 w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -580 0 1 {name=l20 lab=f8}
C {lab_pin.sym} 1200 -520 0 1 {name=l21 lab=vgs}
T {3.5 uA at 1.2 V in all} 1250 -560 0 0 0.2 0.2 {}
T {threshold diode} 0 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=MD l=4u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l22 lab=vgs}
C {lab_pin.sym} -20 -250 0 0 {name=l23 lab=vgs}
C {lab_pin.sym} 20 -220 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l25 lab=vss}
T {weak inversion for slope; large area for flicker noise} 70 -270 0 0 0.2 0.2 {}
T {divider, 0.710 of the diode} 600 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 600 -250 0 0 {name=RV1 w=1e-6 l=57.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -280 0 1 {name=l26 lab=vgs}
C {lab_pin.sym} 600 -220 0 1 {name=l27 lab=t1}
T {top units shortened for the curvature diode} 650 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 750 -250 0 0 {name=RV2 w=1e-6 l=57.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -280 0 1 {name=l28 lab=t1}
C {lab_pin.sym} 750 -220 0 1 {name=l29 lab=t2}
T {top units shortened for the curvature diode} 800 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -250 0 0 {name=RV3 w=1e-6 l=57.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -280 0 1 {name=l30 lab=t2}
C {lab_pin.sym} 900 -220 0 1 {name=l31 lab=vctat}
T {top units shortened for the curvature diode} 950 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1050 -250 0 0 {name=RV4 w=1e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -280 0 1 {name=l32 lab=vctat}
C {lab_pin.sym} 1050 -220 0 1 {name=l33 lab=b1}
T {like units, 0.7 uA} 1100 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -250 0 0 {name=RV5 w=1e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -280 0 1 {name=l34 lab=b1}
C {lab_pin.sym} 1200 -220 0 1 {name=l35 lab=b2}
T {like units, 0.7 uA} 1250 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=RV6 w=1e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l36 lab=b2}
C {lab_pin.sym} 600 -70 0 1 {name=l37 lab=b3}
T {like units, 0.7 uA} 650 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 750 -100 0 0 {name=RV7 w=1e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -130 0 1 {name=l38 lab=b3}
C {lab_pin.sym} 750 -70 0 1 {name=l39 lab=b4}
T {like units, 0.7 uA} 800 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -100 0 0 {name=RV8 w=1e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -130 0 1 {name=l40 lab=b4}
C {lab_pin.sym} 900 -70 0 1 {name=l41 lab=b5}
T {like units, 0.7 uA} 950 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1050 -100 0 0 {name=RV9 w=1e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -130 0 1 {name=l42 lab=b5}
C {lab_pin.sym} 1050 -70 0 1 {name=l43 lab=b6}
T {like units, 0.7 uA} 1100 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -100 0 0 {name=RV10 w=1e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 1 {name=l44 lab=b6}
C {lab_pin.sym} 1200 -70 0 1 {name=l45 lab=vss}
T {like units, 0.7 uA} 1250 -110 0 0 0.2 0.2 {}
