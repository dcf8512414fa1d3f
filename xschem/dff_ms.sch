v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input gate, open while CK low} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1t lab=D}
C {lab_pin.sym} -20 -200 0 0 {name=l1g lab=CK}
C {lab_pin.sym} 20 -170 0 1 {name=l1b lab=A}
C {lab_pin.sym} 20 -200 0 1 {name=l1w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l2t lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2g lab=CKB}
C {lab_pin.sym} 20 30 0 1 {name=l2b lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l2w lab=AVSS}
T {master NOR, SET forces B low} 240 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 0 {name=MP2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -230 0 1 {name=l3t lab=AVDD}
C {lab_pin.sym} 220 -200 0 0 {name=l3g lab=A}
C {lab_pin.sym} 260 -170 0 1 {name=l3b lab=nb}
C {lab_pin.sym} 260 -200 0 1 {name=l3w lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l4t lab=nb}
C {lab_pin.sym} 220 0 0 0 {name=l4g lab=SET}
C {lab_pin.sym} 260 30 0 1 {name=l4b lab=B}
C {lab_pin.sym} 260 0 0 1 {name=l4w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MN2 l=0.45u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l5t lab=B}
C {lab_pin.sym} 220 200 0 0 {name=l5g lab=A}
C {lab_pin.sym} 260 230 0 1 {name=l5b lab=AVSS}
C {lab_pin.sym} 260 200 0 1 {name=l5w lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l6t lab=B}
C {lab_pin.sym} 220 400 0 0 {name=l6g lab=SET}
C {lab_pin.sym} 260 430 0 1 {name=l6b lab=AVSS}
C {lab_pin.sym} 260 400 0 1 {name=l6w lab=AVSS}
T {master inverter} 480 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -200 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l7t lab=AVDD}
C {lab_pin.sym} 460 -200 0 0 {name=l7g lab=B}
C {lab_pin.sym} 500 -170 0 1 {name=l7b lab=C}
C {lab_pin.sym} 500 -200 0 1 {name=l7w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l8t lab=C}
C {lab_pin.sym} 460 0 0 0 {name=l8g lab=B}
C {lab_pin.sym} 500 30 0 1 {name=l8b lab=AVSS}
C {lab_pin.sym} 500 0 0 1 {name=l8w lab=AVSS}
T {master hold gate, open while CK high} 720 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -200 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 1 {name=l9t lab=C}
C {lab_pin.sym} 700 -200 0 0 {name=l9g lab=CKB}
C {lab_pin.sym} 740 -170 0 1 {name=l9b lab=A}
C {lab_pin.sym} 740 -200 0 1 {name=l9w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l10t lab=C}
C {lab_pin.sym} 700 0 0 0 {name=l10g lab=CK}
C {lab_pin.sym} 740 30 0 1 {name=l10b lab=A}
C {lab_pin.sym} 740 0 0 1 {name=l10w lab=AVSS}
T {slave gates, open while CK high} 960 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -200 0 0 {name=MP6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -230 0 1 {name=l11t lab=C}
C {lab_pin.sym} 940 -200 0 0 {name=l11g lab=CKB}
C {lab_pin.sym} 980 -170 0 1 {name=l11b lab=E}
C {lab_pin.sym} 980 -200 0 1 {name=l11w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l12t lab=C}
C {lab_pin.sym} 940 0 0 0 {name=l12g lab=CK}
C {lab_pin.sym} 980 30 0 1 {name=l12b lab=E}
C {lab_pin.sym} 980 0 0 1 {name=l12w lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MP7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l13t lab=B}
C {lab_pin.sym} 940 200 0 0 {name=l13g lab=CKB}
C {lab_pin.sym} 980 230 0 1 {name=l13b lab=F}
C {lab_pin.sym} 980 200 0 1 {name=l13w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l14t lab=B}
C {lab_pin.sym} 940 400 0 0 {name=l14g lab=CK}
C {lab_pin.sym} 980 430 0 1 {name=l14b lab=F}
C {lab_pin.sym} 980 400 0 1 {name=l14w lab=AVSS}
T {slave keeper, SET pulls F low} 1200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l15t lab=AVDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l15g lab=F}
C {lab_pin.sym} 1220 -170 0 1 {name=l15b lab=E}
C {lab_pin.sym} 1220 -200 0 1 {name=l15w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l16t lab=E}
C {lab_pin.sym} 1180 0 0 0 {name=l16g lab=F}
C {lab_pin.sym} 1220 30 0 1 {name=l16b lab=AVSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16w lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MP9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l17t lab=AVDD}
C {lab_pin.sym} 1180 200 0 0 {name=l17g lab=E}
C {lab_pin.sym} 1220 230 0 1 {name=l17b lab=F}
C {lab_pin.sym} 1220 200 0 1 {name=l17w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l18t lab=F}
C {lab_pin.sym} 1180 400 0 0 {name=l18g lab=E}
C {lab_pin.sym} 1220 430 0 1 {name=l18b lab=AVSS}
C {lab_pin.sym} 1220 400 0 1 {name=l18w lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l19t lab=F}
C {lab_pin.sym} 1180 600 0 0 {name=l19g lab=SET}
C {lab_pin.sym} 1220 630 0 1 {name=l19b lab=AVSS}
C {lab_pin.sym} 1220 600 0 1 {name=l19w lab=AVSS}
T {Q buffer from E} 1440 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -200 0 0 {name=MP11 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 1 {name=l20t lab=AVDD}
C {lab_pin.sym} 1420 -200 0 0 {name=l20g lab=E}
C {lab_pin.sym} 1460 -170 0 1 {name=l20b lab=eb}
C {lab_pin.sym} 1460 -200 0 1 {name=l20w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MN11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l21t lab=eb}
C {lab_pin.sym} 1420 0 0 0 {name=l21g lab=E}
C {lab_pin.sym} 1460 30 0 1 {name=l21b lab=AVSS}
C {lab_pin.sym} 1460 0 0 1 {name=l21w lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MP12 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l22t lab=AVDD}
C {lab_pin.sym} 1420 200 0 0 {name=l22g lab=eb}
C {lab_pin.sym} 1460 230 0 1 {name=l22b lab=Q}
C {lab_pin.sym} 1460 200 0 1 {name=l22w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=MN12 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l23t lab=Q}
C {lab_pin.sym} 1420 400 0 0 {name=l23g lab=eb}
C {lab_pin.sym} 1460 430 0 1 {name=l23b lab=AVSS}
C {lab_pin.sym} 1460 400 0 1 {name=l23w lab=AVSS}
T {QB buffer from F} 1680 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -200 0 0 {name=MP13 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l24t lab=AVDD}
C {lab_pin.sym} 1660 -200 0 0 {name=l24g lab=F}
C {lab_pin.sym} 1700 -170 0 1 {name=l24b lab=fb}
C {lab_pin.sym} 1700 -200 0 1 {name=l24w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MN13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l25t lab=fb}
C {lab_pin.sym} 1660 0 0 0 {name=l25g lab=F}
C {lab_pin.sym} 1700 30 0 1 {name=l25b lab=AVSS}
C {lab_pin.sym} 1700 0 0 1 {name=l25w lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MP14 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l26t lab=AVDD}
C {lab_pin.sym} 1660 200 0 0 {name=l26g lab=fb}
C {lab_pin.sym} 1700 230 0 1 {name=l26b lab=QB}
C {lab_pin.sym} 1700 200 0 1 {name=l26w lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=MN14 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l27t lab=QB}
C {lab_pin.sym} 1660 400 0 0 {name=l27g lab=fb}
C {lab_pin.sym} 1700 430 0 1 {name=l27b lab=AVSS}
C {lab_pin.sym} 1700 400 0 1 {name=l27w lab=AVSS}
T {MN2 is 1.1u against 1u in MN4 to even
the two slave write paths, because F also
carries MN10. At 1u Q rose 6 ps later than
it fell, at 1.2u 5 ps earlier} 240 680 0 0 0.3 0.3 {}
T {both slave nodes are written at the same
edge from B and C, so E and F, and Q and QB,
switch together} 960 -560 0 0 0.3 0.3 {}
T {weak keeper: the master overdrives it
through the slave gates} 1200 -480 0 0 0.3 0.3 {}
T {two buffer stages: with the 16u/8u stage on E
and F directly, the slave nodes dumped enough
charge through the slave gates to flip the master} 1440 -560 0 0 0.3 0.3 {}
T {RST is not connected. Every user needs SET
only, and a delay-line stage that must start at 0
takes the inverted data and swaps its outputs} -300 -460 0 0 0.3 0.3 {}
T {minimum length everywhere, PMOS twice the NMOS width
for even edges, NOR PMOS doubled again for the stack} 0 680 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=CK}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=CKB}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=RST}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=SET}
C {opin.sym} -300 -200 0 0 {name=p6 lab=Q}
C {opin.sym} -300 -180 0 0 {name=p7 lab=QB}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=AVDD}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=AVSS}
