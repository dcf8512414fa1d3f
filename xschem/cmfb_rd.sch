v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {divider: 10 Mohm per side in eight segments, so its body capacitance stays distributed} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP1 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1p lab=X1P}
C {lab_pin.sym} 0 30 0 1 {name=l1m lab=dp1}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RP2 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 1 {name=l2p lab=dp1}
C {lab_pin.sym} 260 30 0 1 {name=l2m lab=dp2}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RP3 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l3p lab=dp2}
C {lab_pin.sym} 520 30 0 1 {name=l3m lab=dp3}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RP4 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l4p lab=dp3}
C {lab_pin.sym} 780 30 0 1 {name=l4m lab=dp4}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RP5 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l5p lab=dp4}
C {lab_pin.sym} 1040 30 0 1 {name=l5m lab=dp5}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RP6 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l6p lab=dp5}
C {lab_pin.sym} 1300 30 0 1 {name=l6m lab=dp6}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RP7 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l7p lab=dp6}
C {lab_pin.sym} 1560 30 0 1 {name=l7m lab=dp7}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RP8 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l8p lab=dp7}
C {lab_pin.sym} 1820 30 0 1 {name=l8m lab=mid}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RN1 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l9p lab=X1N}
C {lab_pin.sym} 0 230 0 1 {name=l9m lab=dn1}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RN2 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 1 {name=l10p lab=dn1}
C {lab_pin.sym} 260 230 0 1 {name=l10m lab=dn2}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RN3 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 1 {name=l11p lab=dn2}
C {lab_pin.sym} 520 230 0 1 {name=l11m lab=dn3}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=RN4 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 1 {name=l12p lab=dn3}
C {lab_pin.sym} 780 230 0 1 {name=l12m lab=dn4}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RN5 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 1 {name=l13p lab=dn4}
C {lab_pin.sym} 1040 230 0 1 {name=l13m lab=dn5}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RN6 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 1 {name=l14p lab=dn5}
C {lab_pin.sym} 1300 230 0 1 {name=l14m lab=dn6}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=RN7 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 170 0 1 {name=l15p lab=dn6}
C {lab_pin.sym} 1560 230 0 1 {name=l15m lab=dn7}
C {sg13g2_pr/rppd.sym} 1820 200 0 0 {name=RN8 w=0.5e-6 l=2404e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 170 0 1 {name=l16p lab=dn7}
C {lab_pin.sym} 1820 230 0 1 {name=l16m lab=mid}
T {bypass: 0.6 pF per side keeps the midpoint on the output common mode above the divider pole} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CBP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l17p lab=X1P}
C {lab_pin.sym} 0 430 0 1 {name=l17m lab=mid}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CBN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l18p lab=X1N}
C {lab_pin.sym} 260 430 0 1 {name=l18m lab=mid}
T {sense amplifier: midpoint against VCMO, CMC is the diode on the VCMO side} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MT l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l19t lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l19g lab=VBN}
C {lab_pin.sym} 20 830 0 1 {name=l19b lab=AVSS}
C {lab_pin.sym} 20 800 0 1 {name=l19k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MS1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l20t lab=dm}
C {lab_pin.sym} 240 800 0 0 {name=l20g lab=mid}
C {lab_pin.sym} 280 830 0 1 {name=l20b lab=tail}
C {lab_pin.sym} 280 800 0 1 {name=l20k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=MS2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l21t lab=CMC}
C {lab_pin.sym} 500 800 0 0 {name=l21g lab=VCMO}
C {lab_pin.sym} 540 830 0 1 {name=l21b lab=tail}
C {lab_pin.sym} 540 800 0 1 {name=l21k lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=MD1 l=0.8u w=10.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l22t lab=AVDD}
C {lab_pin.sym} 760 800 0 0 {name=l22g lab=dm}
C {lab_pin.sym} 800 830 0 1 {name=l22b lab=dm}
C {lab_pin.sym} 800 800 0 1 {name=l22k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=MD2 l=0.8u w=10.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l23t lab=AVDD}
C {lab_pin.sym} 1020 800 0 0 {name=l23g lab=CMC}
C {lab_pin.sym} 1060 830 0 1 {name=l23b lab=CMC}
C {lab_pin.sym} 1060 800 0 1 {name=l23k lab=AVDD}
T {precharge: in power-down and reset, short the midpoint and the quarter points to the outputs,
so the divider and its body capacitance start at the output common mode on release} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=MPM1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l24t lab=mid}
C {lab_pin.sym} -20 1120 0 0 {name=l24g lab=RSTB_H}
C {lab_pin.sym} 20 1150 0 1 {name=l24b lab=X1P}
C {lab_pin.sym} 20 1120 0 1 {name=l24k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1120 0 0 {name=MPM2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1090 0 1 {name=l25t lab=mid}
C {lab_pin.sym} 240 1120 0 0 {name=l25g lab=RSTB_H}
C {lab_pin.sym} 280 1150 0 1 {name=l25b lab=X1N}
C {lab_pin.sym} 280 1120 0 1 {name=l25k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1120 0 0 {name=MPQP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l26t lab=dp4}
C {lab_pin.sym} 500 1120 0 0 {name=l26g lab=RSTB_H}
C {lab_pin.sym} 540 1150 0 1 {name=l26b lab=X1P}
C {lab_pin.sym} 540 1120 0 1 {name=l26k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1120 0 0 {name=MPQN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1090 0 1 {name=l27t lab=dn4}
C {lab_pin.sym} 760 1120 0 0 {name=l27g lab=RSTB_H}
C {lab_pin.sym} 800 1150 0 1 {name=l27b lab=X1N}
C {lab_pin.sym} 800 1120 0 1 {name=l27k lab=AVDD}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=X1P}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=X1N}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=VCMO}
C {opin.sym} -400 -240 0 0 {name=p4 lab=CMC}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=RSTB_H}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=AVSS}
