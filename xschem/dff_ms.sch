v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input gate, open while CK low} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1s lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l1d lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l2d lab=D}
C {lab_pin.sym} -20 200 0 0 {name=l2g lab=CKB}
C {lab_pin.sym} 20 230 0 1 {name=l2s lab=A}
C {lab_pin.sym} 20 200 0 1 {name=l2b lab=AVSS}
T {master NOR, SET forces B low} 200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l3s lab=AVDD}
C {lab_pin.sym} 180 -200 0 0 {name=l3g lab=A}
C {lab_pin.sym} 220 -170 0 1 {name=l3d lab=nb}
C {lab_pin.sym} 220 -200 0 1 {name=l3b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l4s lab=nb}
C {lab_pin.sym} 180 0 0 0 {name=l4g lab=SET}
C {lab_pin.sym} 220 30 0 1 {name=l4d lab=B}
C {lab_pin.sym} 220 0 0 1 {name=l4b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5d lab=B}
C {lab_pin.sym} 180 200 0 0 {name=l5g lab=A}
C {lab_pin.sym} 220 230 0 1 {name=l5s lab=AVSS}
C {lab_pin.sym} 220 200 0 1 {name=l5b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l6d lab=B}
C {lab_pin.sym} 180 400 0 0 {name=l6g lab=SET}
C {lab_pin.sym} 220 430 0 1 {name=l6s lab=AVSS}
C {lab_pin.sym} 220 400 0 1 {name=l6b lab=AVSS}
T {master feedback NOR, RST forces C low} 400 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l7s lab=AVDD}
C {lab_pin.sym} 380 -200 0 0 {name=l7g lab=B}
C {lab_pin.sym} 420 -170 0 1 {name=l7d lab=nc}
C {lab_pin.sym} 420 -200 0 1 {name=l7b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP5 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l8s lab=nc}
C {lab_pin.sym} 380 0 0 0 {name=l8g lab=RST}
C {lab_pin.sym} 420 30 0 1 {name=l8d lab=C}
C {lab_pin.sym} 420 0 0 1 {name=l8b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9d lab=C}
C {lab_pin.sym} 380 200 0 0 {name=l9g lab=B}
C {lab_pin.sym} 420 230 0 1 {name=l9s lab=AVSS}
C {lab_pin.sym} 420 200 0 1 {name=l9b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l10d lab=C}
C {lab_pin.sym} 380 400 0 0 {name=l10g lab=RST}
C {lab_pin.sym} 420 430 0 1 {name=l10s lab=AVSS}
C {lab_pin.sym} 420 400 0 1 {name=l10b lab=AVSS}
T {master hold gate, open while CK high} 600 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l11s lab=C}
C {lab_pin.sym} 580 0 0 0 {name=l11g lab=CKB}
C {lab_pin.sym} 620 30 0 1 {name=l11d lab=A}
C {lab_pin.sym} 620 0 0 1 {name=l11b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l12d lab=C}
C {lab_pin.sym} 580 200 0 0 {name=l12g lab=CK}
C {lab_pin.sym} 620 230 0 1 {name=l12s lab=A}
C {lab_pin.sym} 620 200 0 1 {name=l12b lab=AVSS}
T {slave gates from B and C together,
so E and E2 switch on the same edge} 800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13s lab=B}
C {lab_pin.sym} 780 0 0 0 {name=l13g lab=CKB}
C {lab_pin.sym} 820 30 0 1 {name=l13d lab=E}
C {lab_pin.sym} 820 0 0 1 {name=l13b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l14d lab=B}
C {lab_pin.sym} 780 200 0 0 {name=l14g lab=CK}
C {lab_pin.sym} 820 230 0 1 {name=l14s lab=E}
C {lab_pin.sym} 820 200 0 1 {name=l14b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l15s lab=C}
C {lab_pin.sym} 980 0 0 0 {name=l15g lab=CKB}
C {lab_pin.sym} 1020 30 0 1 {name=l15d lab=E2}
C {lab_pin.sym} 1020 0 0 1 {name=l15b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l16d lab=C}
C {lab_pin.sym} 980 200 0 0 {name=l16g lab=CK}
C {lab_pin.sym} 1020 230 0 1 {name=l16s lab=E2}
C {lab_pin.sym} 1020 200 0 1 {name=l16b lab=AVSS}
T {slave NOR on E, RST forces X low} 1200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP9 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l17s lab=AVDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l17g lab=E}
C {lab_pin.sym} 1220 -170 0 1 {name=l17d lab=nx}
C {lab_pin.sym} 1220 -200 0 1 {name=l17b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP10 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l18s lab=nx}
C {lab_pin.sym} 1180 0 0 0 {name=l18g lab=RST}
C {lab_pin.sym} 1220 30 0 1 {name=l18d lab=X}
C {lab_pin.sym} 1220 0 0 1 {name=l18b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l19d lab=X}
C {lab_pin.sym} 1180 200 0 0 {name=l19g lab=E}
C {lab_pin.sym} 1220 230 0 1 {name=l19s lab=AVSS}
C {lab_pin.sym} 1220 200 0 1 {name=l19b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l20d lab=X}
C {lab_pin.sym} 1180 400 0 0 {name=l20g lab=RST}
C {lab_pin.sym} 1220 430 0 1 {name=l20s lab=AVSS}
C {lab_pin.sym} 1220 400 0 1 {name=l20b lab=AVSS}
T {slave NOR on E2, SET forces Y low} 1400 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MP11 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l21s lab=AVDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l21g lab=E2}
C {lab_pin.sym} 1420 -170 0 1 {name=l21d lab=ny}
C {lab_pin.sym} 1420 -200 0 1 {name=l21b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP12 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l22s lab=ny}
C {lab_pin.sym} 1380 0 0 0 {name=l22g lab=SET}
C {lab_pin.sym} 1420 30 0 1 {name=l22d lab=Y}
C {lab_pin.sym} 1420 0 0 1 {name=l22b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l23d lab=Y}
C {lab_pin.sym} 1380 200 0 0 {name=l23g lab=E2}
C {lab_pin.sym} 1420 230 0 1 {name=l23s lab=AVSS}
C {lab_pin.sym} 1420 200 0 1 {name=l23b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l24d lab=Y}
C {lab_pin.sym} 1380 400 0 0 {name=l24g lab=SET}
C {lab_pin.sym} 1420 430 0 1 {name=l24s lab=AVSS}
C {lab_pin.sym} 1420 400 0 1 {name=l24b lab=AVSS}
T {slave hold gates, open while CK low} 1600 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l25s lab=X}
C {lab_pin.sym} 1580 0 0 0 {name=l25g lab=CK}
C {lab_pin.sym} 1620 30 0 1 {name=l25d lab=E2}
C {lab_pin.sym} 1620 0 0 1 {name=l25b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l26d lab=X}
C {lab_pin.sym} 1580 200 0 0 {name=l26g lab=CKB}
C {lab_pin.sym} 1620 230 0 1 {name=l26s lab=E2}
C {lab_pin.sym} 1620 200 0 1 {name=l26b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l27s lab=Y}
C {lab_pin.sym} 1780 0 0 0 {name=l27g lab=CK}
C {lab_pin.sym} 1820 30 0 1 {name=l27d lab=E}
C {lab_pin.sym} 1820 0 0 1 {name=l27b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l28d lab=Y}
C {lab_pin.sym} 1780 200 0 0 {name=l28g lab=CKB}
C {lab_pin.sym} 1820 230 0 1 {name=l28s lab=E}
C {lab_pin.sym} 1820 200 0 1 {name=l28b lab=AVSS}
T {output buffers, two stages from E and from E2 so Q and QB
cross together. The last stage is stiff: V0 carries the top wire
and the BS shifter that V0B lacks, and a single 4u inverter
skewed tap 0 by 60 ps. A 24u last stage gained only 3 ps more} 2000 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP15 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l29s lab=AVDD}
C {lab_pin.sym} 1980 0 0 0 {name=l29g lab=E}
C {lab_pin.sym} 2020 30 0 1 {name=l29d lab=eb}
C {lab_pin.sym} 2020 0 0 1 {name=l29b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MN15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l30d lab=eb}
C {lab_pin.sym} 1980 200 0 0 {name=l30g lab=E}
C {lab_pin.sym} 2020 230 0 1 {name=l30s lab=AVSS}
C {lab_pin.sym} 2020 200 0 1 {name=l30b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MP16 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l31s lab=AVDD}
C {lab_pin.sym} 2180 0 0 0 {name=l31g lab=E2}
C {lab_pin.sym} 2220 30 0 1 {name=l31d lab=e2b}
C {lab_pin.sym} 2220 0 0 1 {name=l31b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MN16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l32d lab=e2b}
C {lab_pin.sym} 2180 200 0 0 {name=l32g lab=E2}
C {lab_pin.sym} 2220 230 0 1 {name=l32s lab=AVSS}
C {lab_pin.sym} 2220 200 0 1 {name=l32b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP17 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l33s lab=AVDD}
C {lab_pin.sym} 2380 0 0 0 {name=l33g lab=eb}
C {lab_pin.sym} 2420 30 0 1 {name=l33d lab=QB}
C {lab_pin.sym} 2420 0 0 1 {name=l33b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MN17 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l34d lab=QB}
C {lab_pin.sym} 2380 200 0 0 {name=l34g lab=eb}
C {lab_pin.sym} 2420 230 0 1 {name=l34s lab=AVSS}
C {lab_pin.sym} 2420 200 0 1 {name=l34b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MP18 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l35s lab=AVDD}
C {lab_pin.sym} 2580 0 0 0 {name=l35g lab=e2b}
C {lab_pin.sym} 2620 30 0 1 {name=l35d lab=Q}
C {lab_pin.sym} 2620 0 0 1 {name=l35b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 200 0 0 {name=MN18 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l36d lab=Q}
C {lab_pin.sym} 2580 200 0 0 {name=l36g lab=e2b}
C {lab_pin.sym} 2620 230 0 1 {name=l36s lab=AVSS}
C {lab_pin.sym} 2620 200 0 1 {name=l36b lab=AVSS}
T {minimum length everywhere, PMOS twice the NMOS width
for even edges, NOR PMOS doubled again for the stack} 0 560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=CK}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=CKB}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=RST}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=SET}
C {opin.sym} -300 -200 0 0 {name=p6 lab=Q}
C {opin.sym} -300 -180 0 0 {name=p7 lab=QB}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=AVDD}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=AVSS}
