v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference feed, off in power-down so that no reference
current reaches the arms. The gates are static, so the
width costs no edge speed} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPE l=0.45u w=128u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=mpet lab=VREFP}
C {lab_pin.sym} -20 -200 0 0 {name=mpeg lab=ENB}
C {lab_pin.sym} 20 -170 0 1 {name=mpes lab=rp}
C {lab_pin.sym} 20 -200 0 1 {name=mpeb lab=VREFP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNE l=0.45u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=mnet lab=rn}
C {lab_pin.sym} -20 200 0 0 {name=mneg lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=mnes lab=VREFN}
C {lab_pin.sym} 20 200 0 1 {name=mneb lab=AVSS}
T {one inverter a side between rp and rn. The PMOS passes
2.0 V and the NMOS 1.0 V, so single devices do. The 1 V
between rp and rn is about the sum of the two thresholds,
so the crowbar current as the gate crosses is at most 1 uA
(ff, 95 C) and nothing flows from VREFP to VREFN at rest} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPA l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=mpat lab=rp}
C {lab_pin.sym} 380 -200 0 0 {name=mpag lab=DB}
C {lab_pin.sym} 420 -170 0 1 {name=mpas lab=A}
C {lab_pin.sym} 420 -200 0 1 {name=mpab lab=VREFP}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNA l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=mnat lab=A}
C {lab_pin.sym} 380 200 0 0 {name=mnag lab=DB}
C {lab_pin.sym} 420 230 0 1 {name=mnas lab=rn}
C {lab_pin.sym} 420 200 0 1 {name=mnab lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MPB l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=mpbt lab=rp}
C {lab_pin.sym} 780 -200 0 0 {name=mpbg lab=D}
C {lab_pin.sym} 820 -170 0 1 {name=mpbs lab=B}
C {lab_pin.sym} 820 -200 0 1 {name=mpbb lab=VREFP}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNB l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=mnbt lab=B}
C {lab_pin.sym} 780 200 0 0 {name=mnbg lab=D}
C {lab_pin.sym} 820 230 0 1 {name=mnbs lab=rn}
C {lab_pin.sym} 820 200 0 1 {name=mnbb lab=AVSS}
T {PMOS wells on VREFP. On AVDD the body effect nearly
doubles Ron at 3.6 V. AVDD is left unconnected, and the
cell draws nothing from it} 0 420 0 0 0.3 0.3 {}
T {Ron under 500 ohm at every corner: 32u and 16u switches
behind 128u and 64u feed devices give 317 ohm at 2.0 V and
151 ohm at 1.0 V at ss_cold} 400 420 0 0 0.3 0.3 {}
T {feed-forward from the opposite data line. Without it the
gate overlap kicks A and B 0.6 V the wrong way before each
edge, the references supply the charge back through their
100 ohm, and the tap edge spread doubles. 54 fF gave the
least spread at tt (37 fF: 16 ps, 54 fF: 12 ps, 74 fF: 13 ps)} 1200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CA model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=cap lab=D}
C {lab_pin.sym} 1200 30 0 1 {name=cam lab=A}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CB model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=cbp lab=DB}
C {lab_pin.sym} 1400 30 0 1 {name=cbm lab=B}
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
