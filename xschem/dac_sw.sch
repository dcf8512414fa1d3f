v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gate drive for the D = 1 switches, one gate deep from D and from DB
so both polarities of every switch turn at the same time} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1s lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l1g lab=D}
C {lab_pin.sym} 20 -170 0 1 {name=l1d lab=gpp}
C {lab_pin.sym} 20 -200 0 1 {name=l1b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l2s lab=AVDD}
C {lab_pin.sym} 180 -200 0 0 {name=l2g lab=EN}
C {lab_pin.sym} 220 -170 0 1 {name=l2d lab=gpp}
C {lab_pin.sym} 220 -200 0 1 {name=l2b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3d lab=gpp}
C {lab_pin.sym} -20 0 0 0 {name=l3g lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3s lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l3b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l4d lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l4g lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l4s lab=AVSS}
C {lab_pin.sym} 20 200 0 1 {name=l4b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP3 l=0.45u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l5s lab=AVDD}
C {lab_pin.sym} 380 -200 0 0 {name=l5g lab=ENB}
C {lab_pin.sym} 420 -170 0 1 {name=l5d lab=m1}
C {lab_pin.sym} 420 -200 0 1 {name=l5b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP4 l=0.45u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l6s lab=m1}
C {lab_pin.sym} 380 0 0 0 {name=l6g lab=DB}
C {lab_pin.sym} 420 30 0 1 {name=l6d lab=gpn}
C {lab_pin.sym} 420 0 0 1 {name=l6b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l7d lab=gpn}
C {lab_pin.sym} 380 200 0 0 {name=l7g lab=DB}
C {lab_pin.sym} 420 230 0 1 {name=l7s lab=AVSS}
C {lab_pin.sym} 420 200 0 1 {name=l7b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l8d lab=gpn}
C {lab_pin.sym} 580 200 0 0 {name=l8g lab=ENB}
C {lab_pin.sym} 620 230 0 1 {name=l8s lab=AVSS}
C {lab_pin.sym} 620 200 0 1 {name=l8b lab=AVSS}
T {gate drive for the D = 0 switches, mirror of the above} 800 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP5 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l9s lab=AVDD}
C {lab_pin.sym} 780 -200 0 0 {name=l9g lab=DB}
C {lab_pin.sym} 820 -170 0 1 {name=l9d lab=gnp}
C {lab_pin.sym} 820 -200 0 1 {name=l9b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP6 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l10s lab=AVDD}
C {lab_pin.sym} 980 -200 0 0 {name=l10g lab=EN}
C {lab_pin.sym} 1020 -170 0 1 {name=l10d lab=gnp}
C {lab_pin.sym} 1020 -200 0 1 {name=l10b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN5 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l11d lab=gnp}
C {lab_pin.sym} 780 0 0 0 {name=l11g lab=DB}
C {lab_pin.sym} 820 30 0 1 {name=l11s lab=n2}
C {lab_pin.sym} 820 0 0 1 {name=l11b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN6 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l12d lab=n2}
C {lab_pin.sym} 780 200 0 0 {name=l12g lab=EN}
C {lab_pin.sym} 820 230 0 1 {name=l12s lab=AVSS}
C {lab_pin.sym} 820 200 0 1 {name=l12b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP7 l=0.45u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l13s lab=AVDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l13g lab=ENB}
C {lab_pin.sym} 1220 -170 0 1 {name=l13d lab=m2}
C {lab_pin.sym} 1220 -200 0 1 {name=l13b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP8 l=0.45u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l14s lab=m2}
C {lab_pin.sym} 1180 0 0 0 {name=l14g lab=D}
C {lab_pin.sym} 1220 30 0 1 {name=l14d lab=gnn}
C {lab_pin.sym} 1220 0 0 1 {name=l14b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN7 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l15d lab=gnn}
C {lab_pin.sym} 1180 200 0 0 {name=l15g lab=D}
C {lab_pin.sym} 1220 230 0 1 {name=l15s lab=AVSS}
C {lab_pin.sym} 1220 200 0 1 {name=l15b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MN8 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l16d lab=gnn}
C {lab_pin.sym} 1380 200 0 0 {name=l16g lab=ENB}
C {lab_pin.sym} 1420 230 0 1 {name=l16s lab=AVSS}
C {lab_pin.sym} 1420 200 0 1 {name=l16b lab=AVSS}
T {transmission gates, sized for Ron under 500 ohm at ss_cold.
At 2.0 V the NMOS has only 1 V of gate drive and the PMOS
carries the tap: 360 ohm there, 120 ohm at 1.0 V} 1600 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MN9 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l17d lab=VREFP}
C {lab_pin.sym} 1580 200 0 0 {name=l17g lab=gpn}
C {lab_pin.sym} 1620 230 0 1 {name=l17s lab=A}
C {lab_pin.sym} 1620 200 0 1 {name=l17b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP9 l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l18s lab=VREFP}
C {lab_pin.sym} 1580 0 0 0 {name=l18g lab=gpp}
C {lab_pin.sym} 1620 30 0 1 {name=l18d lab=A}
C {lab_pin.sym} 1620 0 0 1 {name=l18b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MN10 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l19d lab=VREFN}
C {lab_pin.sym} 1780 200 0 0 {name=l19g lab=gpn}
C {lab_pin.sym} 1820 230 0 1 {name=l19s lab=B}
C {lab_pin.sym} 1820 200 0 1 {name=l19b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP10 l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l20s lab=VREFN}
C {lab_pin.sym} 1780 0 0 0 {name=l20g lab=gpp}
C {lab_pin.sym} 1820 30 0 1 {name=l20d lab=B}
C {lab_pin.sym} 1820 0 0 1 {name=l20b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MN11 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l21d lab=VREFN}
C {lab_pin.sym} 1980 200 0 0 {name=l21g lab=gnn}
C {lab_pin.sym} 2020 230 0 1 {name=l21s lab=A}
C {lab_pin.sym} 2020 200 0 1 {name=l21b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP11 l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l22s lab=VREFN}
C {lab_pin.sym} 1980 0 0 0 {name=l22g lab=gnp}
C {lab_pin.sym} 2020 30 0 1 {name=l22d lab=A}
C {lab_pin.sym} 2020 0 0 1 {name=l22b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MN12 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l23d lab=VREFP}
C {lab_pin.sym} 2180 200 0 0 {name=l23g lab=gnn}
C {lab_pin.sym} 2220 230 0 1 {name=l23s lab=B}
C {lab_pin.sym} 2220 200 0 1 {name=l23b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MP12 l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l24s lab=VREFP}
C {lab_pin.sym} 2180 0 0 0 {name=l24g lab=gnp}
C {lab_pin.sym} 2220 30 0 1 {name=l24d lab=B}
C {lab_pin.sym} 2220 0 0 1 {name=l24b lab=AVDD}
T {NAND series NMOS and NOR series PMOS widened to match the single devices} 0 400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=DB}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=ENB}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=A}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=B}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VREFP}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=VREFN}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=AVDD}
C {iopin.sym} -300 -120 0 0 {name=p10 lab=AVSS}
