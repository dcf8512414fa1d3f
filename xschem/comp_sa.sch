v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tail switch, no current in precharge} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MT l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1d lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l1g lab=CK}
C {lab_pin.sym} 20 430 0 1 {name=l1s lab=AVSS}
C {lab_pin.sym} 20 400 0 1 {name=l1b lab=AVSS}
T {input pair kept at 1u: at 2u the kick-back on q
reached 1.9 mV, and 1u still resolves 1 mV in about 1 ns} 200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l2d lab=xp}
C {lab_pin.sym} 180 200 0 0 {name=l2g lab=QP}
C {lab_pin.sym} 220 230 0 1 {name=l2s lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l2b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l3d lab=xn}
C {lab_pin.sym} 380 200 0 0 {name=l3g lab=QN}
C {lab_pin.sym} 420 230 0 1 {name=l3s lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l3b lab=AVSS}
T {regenerative pair} 600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l4d lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l4g lab=outp}
C {lab_pin.sym} 220 30 0 1 {name=l4s lab=xp}
C {lab_pin.sym} 220 0 0 1 {name=l4b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5d lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l5g lab=outn}
C {lab_pin.sym} 420 30 0 1 {name=l5s lab=xn}
C {lab_pin.sym} 420 0 0 1 {name=l5b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l6s lab=AVDD}
C {lab_pin.sym} 180 -200 0 0 {name=l6g lab=outp}
C {lab_pin.sym} 220 -170 0 1 {name=l6d lab=outn}
C {lab_pin.sym} 220 -200 0 1 {name=l6b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l7s lab=AVDD}
C {lab_pin.sym} 380 -200 0 0 {name=l7g lab=outn}
C {lab_pin.sym} 420 -170 0 1 {name=l7d lab=outp}
C {lab_pin.sym} 420 -200 0 1 {name=l7b lab=AVDD}
T {precharge of all four nodes, so no decision leaves a memory} 600 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l8s lab=AVDD}
C {lab_pin.sym} 580 -200 0 0 {name=l8g lab=CK}
C {lab_pin.sym} 620 -170 0 1 {name=l8d lab=outn}
C {lab_pin.sym} 620 -200 0 1 {name=l8b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l9s lab=AVDD}
C {lab_pin.sym} 780 -200 0 0 {name=l9g lab=CK}
C {lab_pin.sym} 820 -170 0 1 {name=l9d lab=outp}
C {lab_pin.sym} 820 -200 0 1 {name=l9b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MR3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l10s lab=AVDD}
C {lab_pin.sym} 580 0 0 0 {name=l10g lab=CK}
C {lab_pin.sym} 620 30 0 1 {name=l10d lab=xp}
C {lab_pin.sym} 620 0 0 1 {name=l10b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MR4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l11s lab=AVDD}
C {lab_pin.sym} 780 0 0 0 {name=l11g lab=CK}
C {lab_pin.sym} 820 30 0 1 {name=l11d lab=xn}
C {lab_pin.sym} 820 0 0 1 {name=l11b lab=AVDD}
T {inverters between the pair and the latch: a latch gate loads
outp and outn by its state and gave over 1 mV of hysteresis} 1000 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=MB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l12s lab=AVDD}
C {lab_pin.sym} 980 -600 0 0 {name=l12g lab=outn}
C {lab_pin.sym} 1020 -570 0 1 {name=l12d lab=sn}
C {lab_pin.sym} 1020 -600 0 1 {name=l12b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -400 0 0 {name=MB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l13d lab=sn}
C {lab_pin.sym} 980 -400 0 0 {name=l13g lab=outn}
C {lab_pin.sym} 1020 -370 0 1 {name=l13s lab=AVSS}
C {lab_pin.sym} 1020 -400 0 1 {name=l13b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l14s lab=AVDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l14g lab=outp}
C {lab_pin.sym} 1220 -570 0 1 {name=l14d lab=rn}
C {lab_pin.sym} 1220 -600 0 1 {name=l14b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=MB4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l15d lab=rn}
C {lab_pin.sym} 1180 -400 0 0 {name=l15g lab=outp}
C {lab_pin.sym} 1220 -370 0 1 {name=l15s lab=AVSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l15b lab=AVSS}
T {set-reset latch, holds the decision through the precharge} 1000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l16s lab=pc}
C {lab_pin.sym} 980 -200 0 0 {name=l16g lab=rn}
C {lab_pin.sym} 1020 -170 0 1 {name=l16d lab=pa}
C {lab_pin.sym} 1020 -200 0 1 {name=l16b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17s lab=pa}
C {lab_pin.sym} 980 0 0 0 {name=l17g lab=CMPB}
C {lab_pin.sym} 1020 30 0 1 {name=l17d lab=CMP}
C {lab_pin.sym} 1020 0 0 1 {name=l17b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l18d lab=CMP}
C {lab_pin.sym} 980 200 0 0 {name=l18g lab=rn}
C {lab_pin.sym} 1020 230 0 1 {name=l18s lab=AVSS}
C {lab_pin.sym} 1020 200 0 1 {name=l18b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l19d lab=CMP}
C {lab_pin.sym} 1180 200 0 0 {name=l19g lab=CMPB}
C {lab_pin.sym} 1220 230 0 1 {name=l19s lab=AVSS}
C {lab_pin.sym} 1220 200 0 1 {name=l19b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MS5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l20s lab=AVDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l20g lab=sn}
C {lab_pin.sym} 1420 -170 0 1 {name=l20d lab=pb}
C {lab_pin.sym} 1420 -200 0 1 {name=l20b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MS6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l21s lab=pb}
C {lab_pin.sym} 1380 0 0 0 {name=l21g lab=CMP}
C {lab_pin.sym} 1420 30 0 1 {name=l21d lab=CMPB}
C {lab_pin.sym} 1420 0 0 1 {name=l21b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MS7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l22d lab=CMPB}
C {lab_pin.sym} 1380 200 0 0 {name=l22g lab=sn}
C {lab_pin.sym} 1420 230 0 1 {name=l22s lab=AVSS}
C {lab_pin.sym} 1420 200 0 1 {name=l22b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MS8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l23d lab=CMPB}
C {lab_pin.sym} 1580 200 0 0 {name=l23g lab=CMP}
C {lab_pin.sym} 1620 230 0 1 {name=l23s lab=AVSS}
C {lab_pin.sym} 1620 200 0 1 {name=l23b lab=AVSS}
T {PD_H clears the latch, so power-down leaves no decision
and no half-way latch drawing current} 2800 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -400 0 0 {name=MS9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 1 {name=l40s lab=AVDD}
C {lab_pin.sym} 2780 -400 0 0 {name=l40g lab=PD_H}
C {lab_pin.sym} 2820 -370 0 1 {name=l40d lab=pc}
C {lab_pin.sym} 2820 -400 0 1 {name=l40b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MS10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l41d lab=CMP}
C {lab_pin.sym} 2780 400 0 0 {name=l41g lab=PD_H}
C {lab_pin.sym} 2820 430 0 1 {name=l41s lab=AVSS}
C {lab_pin.sym} 2820 400 0 1 {name=l41b lab=AVSS}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=QP}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=QN}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -160 0 0 {name=p8 lab=PD_H}
C {opin.sym} -300 -240 0 0 {name=p4 lab=CMP}
C {opin.sym} -300 -220 0 0 {name=p5 lab=CMPB}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=AVSS}
