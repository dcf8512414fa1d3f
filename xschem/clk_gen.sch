v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock up-shift} -400 -460 0 0 0.3 0.3 {}
T {hold the shifter input low in power-down: a free-running
shifter drew 0.4 uA of AVDD and 60 nA of DVDD there} -400 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -560 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -590 0 1 {name=l27d lab=CLK}
C {lab_pin.sym} -420 -560 0 0 {name=l27g lab=PDB_H}
C {lab_pin.sym} -380 -530 0 1 {name=l27s lab=cki}
C {lab_pin.sym} -380 -560 0 1 {name=l27b lab=DVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -560 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -590 0 1 {name=l28d lab=cki}
C {lab_pin.sym} -220 -560 0 0 {name=l28g lab=PD_H}
C {lab_pin.sym} -180 -530 0 1 {name=l28s lab=DVSS}
C {lab_pin.sym} -180 -560 0 1 {name=l28b lab=DVSS}
C {xschem/lvl_up.sym} -200 -380 0 0 {name=Xshift}
C {lab_pin.sym} -280 -410 0 0 {name=l0a lab=cki}
C {lab_pin.sym} -120 -410 0 1 {name=l0b lab=ckh}
C {lab_pin.sym} -120 -390 0 1 {name=l0c lab=ckhb}
C {lab_pin.sym} -280 -390 0 0 {name=l0d lab=DVDD}
C {lab_pin.sym} -280 -370 0 0 {name=l0e lab=AVDD}
C {lab_pin.sym} -280 -350 0 0 {name=l0f lab=AVSS}
T {gate with PD, so no edge reaches CK or CKD in power-down} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1s lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l1g lab=PD_H}
C {lab_pin.sym} 20 -170 0 1 {name=l1d lab=g1}
C {lab_pin.sym} 20 -200 0 1 {name=l1b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l2s lab=g1}
C {lab_pin.sym} -20 0 0 0 {name=l2g lab=ckhb}
C {lab_pin.sym} 20 30 0 1 {name=l2d lab=ckg}
C {lab_pin.sym} 20 0 0 1 {name=l2b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l3d lab=ckg}
C {lab_pin.sym} -20 200 0 0 {name=l3g lab=ckhb}
C {lab_pin.sym} 20 230 0 1 {name=l3s lab=AVSS}
C {lab_pin.sym} 20 200 0 1 {name=l3b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l4d lab=ckg}
C {lab_pin.sym} 180 200 0 0 {name=l4g lab=PD_H}
C {lab_pin.sym} 220 230 0 1 {name=l4s lab=AVSS}
C {lab_pin.sym} 220 200 0 1 {name=l4b lab=AVSS}
T {comparator clock buffer} 400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5s lab=AVDD}
C {lab_pin.sym} 380 0 0 0 {name=l5g lab=ckg}
C {lab_pin.sym} 420 30 0 1 {name=l5d lab=ckn}
C {lab_pin.sym} 420 0 0 1 {name=l5b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l6d lab=ckn}
C {lab_pin.sym} 380 200 0 0 {name=l6g lab=ckg}
C {lab_pin.sym} 420 230 0 1 {name=l6s lab=AVSS}
C {lab_pin.sym} 420 200 0 1 {name=l6b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP4 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l7s lab=AVDD}
C {lab_pin.sym} 580 0 0 0 {name=l7g lab=ckn}
C {lab_pin.sym} 620 30 0 1 {name=l7d lab=CK}
C {lab_pin.sym} 620 0 0 1 {name=l7b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l8d lab=CK}
C {lab_pin.sym} 580 200 0 0 {name=l8g lab=ckn}
C {lab_pin.sym} 620 230 0 1 {name=l8s lab=AVSS}
C {lab_pin.sym} 620 200 0 1 {name=l8b lab=AVSS}
T {RC delay, 93 kohm rppd into 100 fF of MIM: tau_d 10 ns at tt.
The receiver trips low, so CKD rises later than it falls} 800 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9s lab=AVDD}
C {lab_pin.sym} 780 0 0 0 {name=l9g lab=ckg}
C {lab_pin.sym} 820 30 0 1 {name=l9d lab=rcin}
C {lab_pin.sym} 820 0 0 1 {name=l9b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l10d lab=rcin}
C {lab_pin.sym} 780 200 0 0 {name=l10g lab=ckg}
C {lab_pin.sym} 820 230 0 1 {name=l10s lab=AVSS}
C {lab_pin.sym} 820 200 0 1 {name=l10b lab=AVSS}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=0.5e-6 l=180e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l11p lab=rcin}
C {lab_pin.sym} 1000 30 0 1 {name=l11m lab=rc}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=C1 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 70 0 1 {name=l12p lab=rc}
C {lab_pin.sym} 1100 130 0 1 {name=l12m lab=AVSS}
T {small receiver, it sees the slow RC edge} 1200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13s lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l13g lab=rc}
C {lab_pin.sym} 1220 30 0 1 {name=l13d lab=u}
C {lab_pin.sym} 1220 0 0 1 {name=l13b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l14d lab=u}
C {lab_pin.sym} 1180 200 0 0 {name=l14g lab=rc}
C {lab_pin.sym} 1220 230 0 1 {name=l14s lab=AVSS}
C {lab_pin.sym} 1220 200 0 1 {name=l14b lab=AVSS}
T {CKD through two inverters} 1400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l15s lab=AVDD}
C {lab_pin.sym} 1380 0 0 0 {name=l15g lab=u}
C {lab_pin.sym} 1420 30 0 1 {name=l15d lab=ua}
C {lab_pin.sym} 1420 0 0 1 {name=l15b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l16d lab=ua}
C {lab_pin.sym} 1380 200 0 0 {name=l16g lab=u}
C {lab_pin.sym} 1420 230 0 1 {name=l16s lab=AVSS}
C {lab_pin.sym} 1420 200 0 1 {name=l16b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP8 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17s lab=AVDD}
C {lab_pin.sym} 1580 0 0 0 {name=l17g lab=ua}
C {lab_pin.sym} 1620 30 0 1 {name=l17d lab=CKD}
C {lab_pin.sym} 1620 0 0 1 {name=l17b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MN8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l18d lab=CKD}
C {lab_pin.sym} 1580 200 0 0 {name=l18g lab=ua}
C {lab_pin.sym} 1620 230 0 1 {name=l18s lab=AVSS}
C {lab_pin.sym} 1620 200 0 1 {name=l18b lab=AVSS}
T {CKDB through a pass gate that stands in for
the first inverter, so both edges arrive together} 1800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l19s lab=u}
C {lab_pin.sym} 1780 0 0 0 {name=l19g lab=AVSS}
C {lab_pin.sym} 1820 30 0 1 {name=l19d lab=ub}
C {lab_pin.sym} 1820 0 0 1 {name=l19b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l20d lab=u}
C {lab_pin.sym} 1780 200 0 0 {name=l20g lab=AVDD}
C {lab_pin.sym} 1820 230 0 1 {name=l20s lab=ub}
C {lab_pin.sym} 1820 200 0 1 {name=l20b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP10 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21s lab=AVDD}
C {lab_pin.sym} 1980 0 0 0 {name=l21g lab=ub}
C {lab_pin.sym} 2020 30 0 1 {name=l21d lab=CKDB}
C {lab_pin.sym} 2020 0 0 1 {name=l21b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MN10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l22d lab=CKDB}
C {lab_pin.sym} 1980 200 0 0 {name=l22g lab=ub}
C {lab_pin.sym} 2020 230 0 1 {name=l22s lab=AVSS}
C {lab_pin.sym} 2020 200 0 1 {name=l22b lab=AVSS}
T {weak cross-coupled pair that pulls the two crossings together} 2200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MP11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l23s lab=AVDD}
C {lab_pin.sym} 2180 0 0 0 {name=l23g lab=CKD}
C {lab_pin.sym} 2220 30 0 1 {name=l23d lab=CKDB}
C {lab_pin.sym} 2220 0 0 1 {name=l23b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l24d lab=CKDB}
C {lab_pin.sym} 2180 200 0 0 {name=l24g lab=CKD}
C {lab_pin.sym} 2220 230 0 1 {name=l24s lab=AVSS}
C {lab_pin.sym} 2220 200 0 1 {name=l24b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25s lab=AVDD}
C {lab_pin.sym} 2380 0 0 0 {name=l25g lab=CKDB}
C {lab_pin.sym} 2420 30 0 1 {name=l25d lab=CKD}
C {lab_pin.sym} 2420 0 0 1 {name=l25b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l26d lab=CKD}
C {lab_pin.sym} 2380 200 0 0 {name=l26g lab=CKDB}
C {lab_pin.sym} 2420 230 0 1 {name=l26s lab=AVSS}
C {lab_pin.sym} 2420 200 0 1 {name=l26b lab=AVSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=PD_H}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=PDB_H}
C {opin.sym} -400 -240 0 0 {name=p4 lab=CK}
C {opin.sym} -400 -220 0 0 {name=p5 lab=CKD}
C {opin.sym} -400 -200 0 0 {name=p6 lab=CKDB}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=AVSS}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=DVDD}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=DVSS}
