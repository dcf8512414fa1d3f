v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier: unit 2u/2u diode on VBN, eight-fold device over the rppd degeneration} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1t lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l1b lab=AVSS}
C {lab_pin.sym} 20 0 0 1 {name=l1k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MN2 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l2t lab=VBP}
C {lab_pin.sym} 240 0 0 0 {name=l2g lab=VBN}
C {lab_pin.sym} 280 30 0 1 {name=l2b lab=ns}
C {lab_pin.sym} 280 0 0 1 {name=l2k lab=AVSS}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RB w=0.5e-6 l=50e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l3p lab=ns}
C {lab_pin.sym} 520 30 0 1 {name=l3m lab=AVSS}
T {PMOS mirror at the density of the OTA loads on VBP} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP1 l=0.8u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l4t lab=AVDD}
C {lab_pin.sym} -20 400 0 0 {name=l4g lab=VBP}
C {lab_pin.sym} 20 430 0 1 {name=l4b lab=VBN}
C {lab_pin.sym} 20 400 0 1 {name=l4k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=MP2 l=0.8u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l5t lab=AVDD}
C {lab_pin.sym} 240 400 0 0 {name=l5g lab=VBP}
C {lab_pin.sym} 280 430 0 1 {name=l5b lab=VBP}
C {lab_pin.sym} 280 400 0 1 {name=l5k lab=AVDD}
T {start-up: a weak pull-up holds sn high until the reference sinks more than it, and sn then releases the injector} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MSU1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l6t lab=AVDD}
C {lab_pin.sym} -20 800 0 0 {name=l6g lab=PD_H}
C {lab_pin.sym} 20 830 0 1 {name=l6b lab=sn}
C {lab_pin.sym} 20 800 0 1 {name=l6k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MSU2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l7t lab=sn}
C {lab_pin.sym} 240 800 0 0 {name=l7g lab=VBN}
C {lab_pin.sym} 280 830 0 1 {name=l7b lab=AVSS}
C {lab_pin.sym} 280 800 0 1 {name=l7k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=MSU3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l8t lab=VBP}
C {lab_pin.sym} 500 800 0 0 {name=l8g lab=sn}
C {lab_pin.sym} 540 830 0 1 {name=l8b lab=AVSS}
C {lab_pin.sym} 540 800 0 1 {name=l8k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 800 0 0 {name=MSU4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l9t lab=sn}
C {lab_pin.sym} 760 800 0 0 {name=l9g lab=PD_H}
C {lab_pin.sym} 800 830 0 1 {name=l9b lab=AVSS}
C {lab_pin.sym} 800 800 0 1 {name=l9k lab=AVSS}
T {PMOS cascode bias: VCP is AVDD less a cascode-density diode and 10 uA through RCP} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MN4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l10t lab=VCP}
C {lab_pin.sym} -20 1200 0 0 {name=l10g lab=VBN}
C {lab_pin.sym} 20 1230 0 1 {name=l10b lab=AVSS}
C {lab_pin.sym} 20 1200 0 1 {name=l10k lab=AVSS}
C {sg13g2_pr/rppd.sym} 260 1200 0 0 {name=RCP w=0.5e-6 l=121e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1170 0 1 {name=l11p lab=ncp}
C {lab_pin.sym} 260 1230 0 1 {name=l11m lab=VCP}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1200 0 0 {name=MP4 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l12t lab=AVDD}
C {lab_pin.sym} 500 1200 0 0 {name=l12g lab=ncp}
C {lab_pin.sym} 540 1230 0 1 {name=l12b lab=ncp}
C {lab_pin.sym} 540 1200 0 1 {name=l12k lab=AVDD}
T {VCN and VCMO: taps of one 1.1 Mohm divider on AVDD at 0.655 and 0.62 of it, switched off in power-down.
VCN comes from the supply, not from Iref*R: the input pair's drain must sit a fixed step above
the 1.5 V input common mode, and an Iref*R term moved by 0.6 V over the corners.} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l13t lab=AVDD}
C {lab_pin.sym} -20 1600 0 0 {name=l13g lab=PD_H}
C {lab_pin.sym} 20 1630 0 1 {name=l13b lab=vtop}
C {lab_pin.sym} 20 1600 0 1 {name=l13k lab=AVDD}
C {sg13g2_pr/rppd.sym} 260 1600 0 0 {name=RT1 w=0.5e-6 l=91.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1570 0 1 {name=l14p lab=vtop}
C {lab_pin.sym} 260 1630 0 1 {name=l14m lab=ct1}
C {sg13g2_pr/rppd.sym} 520 1600 0 0 {name=RT2 w=0.5e-6 l=91.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1570 0 1 {name=l15p lab=ct1}
C {lab_pin.sym} 520 1630 0 1 {name=l15m lab=ct2}
C {sg13g2_pr/rppd.sym} 780 1600 0 0 {name=RT3 w=0.5e-6 l=91.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1570 0 1 {name=l16p lab=ct2}
C {lab_pin.sym} 780 1630 0 1 {name=l16m lab=ct3}
C {sg13g2_pr/rppd.sym} 1040 1600 0 0 {name=RT4 w=0.5e-6 l=91.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1570 0 1 {name=l17p lab=ct3}
C {lab_pin.sym} 1040 1630 0 1 {name=l17m lab=ct4}
C {sg13g2_pr/rppd.sym} 1300 1600 0 0 {name=RT5 w=0.5e-6 l=91.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1570 0 1 {name=l18p lab=ct4}
C {lab_pin.sym} 1300 1630 0 1 {name=l18m lab=ct5}
C {sg13g2_pr/rppd.sym} 1560 1600 0 0 {name=RT6 w=0.5e-6 l=91.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1570 0 1 {name=l19p lab=ct5}
C {lab_pin.sym} 1560 1630 0 1 {name=l19m lab=ct6}
C {sg13g2_pr/rppd.sym} 1820 1600 0 0 {name=RT7 w=0.5e-6 l=91.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1570 0 1 {name=l20p lab=ct6}
C {lab_pin.sym} 1820 1630 0 1 {name=l20m lab=ct7}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RT8 w=0.5e-6 l=91.2e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l21p lab=ct7}
C {lab_pin.sym} 0 1830 0 1 {name=l21m lab=VCN}
C {sg13g2_pr/rppd.sym} 260 1800 0 0 {name=RM w=0.5e-6 l=74e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1770 0 1 {name=l22p lab=VCN}
C {lab_pin.sym} 260 1830 0 1 {name=l22m lab=VCMO}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=RL1 w=0.5e-6 l=164e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1770 0 1 {name=l23p lab=VCMO}
C {lab_pin.sym} 520 1830 0 1 {name=l23m lab=cb1}
C {sg13g2_pr/rppd.sym} 780 1800 0 0 {name=RL2 w=0.5e-6 l=164e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1770 0 1 {name=l24p lab=cb1}
C {lab_pin.sym} 780 1830 0 1 {name=l24m lab=cb2}
C {sg13g2_pr/rppd.sym} 1040 1800 0 0 {name=RL3 w=0.5e-6 l=164e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1770 0 1 {name=l25p lab=cb2}
C {lab_pin.sym} 1040 1830 0 1 {name=l25m lab=cb3}
C {sg13g2_pr/rppd.sym} 1300 1800 0 0 {name=RL4 w=0.5e-6 l=164e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1770 0 1 {name=l26p lab=cb3}
C {lab_pin.sym} 1300 1830 0 1 {name=l26m lab=cb4}
C {sg13g2_pr/rppd.sym} 1560 1800 0 0 {name=RL5 w=0.5e-6 l=164e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1770 0 1 {name=l27p lab=cb4}
C {lab_pin.sym} 1560 1830 0 1 {name=l27m lab=cb5}
C {sg13g2_pr/rppd.sym} 1820 1800 0 0 {name=RL6 w=0.5e-6 l=164e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1770 0 1 {name=l28p lab=cb5}
C {lab_pin.sym} 1820 1830 0 1 {name=l28m lab=cb6}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RL7 w=0.5e-6 l=164e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l29p lab=cb6}
C {lab_pin.sym} 0 2030 0 1 {name=l29m lab=cb7}
C {sg13g2_pr/rppd.sym} 260 2000 0 0 {name=RL8 w=0.5e-6 l=164e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1970 0 1 {name=l30p lab=cb7}
C {lab_pin.sym} 260 2030 0 1 {name=l30m lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 520 2000 0 0 {name=CCN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l31p lab=VCN}
C {lab_pin.sym} 520 2030 0 1 {name=l31m lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 780 2000 0 0 {name=CCM model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1970 0 1 {name=l32p lab=VCMO}
C {lab_pin.sym} 780 2030 0 1 {name=l32m lab=AVSS}
T {power-down: every bias gate to its rail} 0 2280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MPD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l33t lab=AVDD}
C {lab_pin.sym} -20 2400 0 0 {name=l33g lab=PDB_H}
C {lab_pin.sym} 20 2430 0 1 {name=l33b lab=VBP}
C {lab_pin.sym} 20 2400 0 1 {name=l33k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2400 0 0 {name=MPD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 1 {name=l34t lab=AVDD}
C {lab_pin.sym} 240 2400 0 0 {name=l34g lab=PDB_H}
C {lab_pin.sym} 280 2430 0 1 {name=l34b lab=VCP}
C {lab_pin.sym} 280 2400 0 1 {name=l34k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2400 0 0 {name=MND1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l35t lab=VBN}
C {lab_pin.sym} 500 2400 0 0 {name=l35g lab=PD_H}
C {lab_pin.sym} 540 2430 0 1 {name=l35b lab=AVSS}
C {lab_pin.sym} 540 2400 0 1 {name=l35k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2400 0 0 {name=MND2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l36t lab=VCN}
C {lab_pin.sym} 760 2400 0 0 {name=l36g lab=PD_H}
C {lab_pin.sym} 800 2430 0 1 {name=l36b lab=AVSS}
C {lab_pin.sym} 800 2400 0 1 {name=l36k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2400 0 0 {name=MND3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l37t lab=VCMO}
C {lab_pin.sym} 1020 2400 0 0 {name=l37g lab=PD_H}
C {lab_pin.sym} 1060 2430 0 1 {name=l37b lab=AVSS}
C {lab_pin.sym} 1060 2400 0 1 {name=l37k lab=AVSS}
T {bias-good, Iref present: a 1/7 copy of Iref into 832 kohm, read by MA against a 1/14 copy.
The trip follows the threshold of MA, not AVDD, and sits at 40 to 80 % of the final Iref over the corners.} 0 2680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MPA l=0.8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=g1t lab=AVDD}
C {lab_pin.sym} -20 2800 0 0 {name=g1g lab=VBP}
C {lab_pin.sym} 20 2830 0 1 {name=g1b lab=vs}
C {lab_pin.sym} 20 2800 0 1 {name=g1k lab=AVDD}
C {sg13g2_pr/rppd.sym} 260 2800 0 0 {name=RS1 w=0.5e-6 l=200e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2770 0 1 {name=g2p lab=vs}
C {lab_pin.sym} 260 2830 0 1 {name=g2m lab=rs1}
C {sg13g2_pr/rppd.sym} 520 2800 0 0 {name=RS2 w=0.5e-6 l=200e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2770 0 1 {name=g3p lab=rs1}
C {lab_pin.sym} 520 2830 0 1 {name=g3m lab=rs2}
C {sg13g2_pr/rppd.sym} 780 2800 0 0 {name=RS3 w=0.5e-6 l=200e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2770 0 1 {name=g4p lab=rs2}
C {lab_pin.sym} 780 2830 0 1 {name=g4m lab=rs3}
C {sg13g2_pr/rppd.sym} 1040 2800 0 0 {name=RS4 w=0.5e-6 l=200e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2770 0 1 {name=g5p lab=rs3}
C {lab_pin.sym} 1040 2830 0 1 {name=g5m lab=rs4}
C {sg13g2_pr/rppd.sym} 260 3000 0 0 {name=RS5 w=0.5e-6 l=200e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2970 0 1 {name=g6p lab=rs4}
C {lab_pin.sym} 260 3030 0 1 {name=g6m lab=rs5}
C {sg13g2_pr/rppd.sym} 520 3000 0 0 {name=RS6 w=0.5e-6 l=200e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2970 0 1 {name=g7p lab=rs5}
C {lab_pin.sym} 520 3030 0 1 {name=g7m lab=rs6}
C {sg13g2_pr/rppd.sym} 780 3000 0 0 {name=RS7 w=0.5e-6 l=200e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2970 0 1 {name=g8p lab=rs6}
C {lab_pin.sym} 780 3030 0 1 {name=g8m lab=rs7}
C {sg13g2_pr/rppd.sym} 1040 3000 0 0 {name=RS8 w=0.5e-6 l=200e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2970 0 1 {name=g9p lab=rs7}
C {lab_pin.sym} 1040 3030 0 1 {name=g9m lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MPB l=1.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=g10t lab=AVDD}
C {lab_pin.sym} -20 3200 0 0 {name=g10g lab=VBP}
C {lab_pin.sym} 20 3230 0 1 {name=g10b lab=al}
C {lab_pin.sym} 20 3200 0 1 {name=g10k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3200 0 0 {name=MPR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3170 0 1 {name=g11t lab=AVDD}
C {lab_pin.sym} 240 3200 0 0 {name=g11g lab=PDB_H}
C {lab_pin.sym} 280 3230 0 1 {name=g11b lab=al}
C {lab_pin.sym} 280 3200 0 1 {name=g11k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3200 0 0 {name=MA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3170 0 1 {name=g12t lab=al}
C {lab_pin.sym} 500 3200 0 0 {name=g12g lab=vs}
C {lab_pin.sym} 540 3230 0 1 {name=g12b lab=AVSS}
C {lab_pin.sym} 540 3200 0 1 {name=g12k lab=AVSS}
T {bias-good, supply headroom: cb3 (0.39 AVDD) on a 1u/10u device against a 1/14 copy of Iref.
That gate voltage tracks VBN, which holds within 40 mV over the corners, so hd falls at 2.5 to 2.6 V:
above the 2.0 V where Iref reaches 90 % at ff_hot, below the 3.0 V supply of ss_cold.
MHY joins MH once BG_H is high and lowers the falling trip by about 0.3 V, so a slow ramp gives one edge.
The divider behind cb3 also delays the flag by about a microsecond after a power-down release.} 0 3480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3700 0 0 {name=MPH l=1.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=g13t lab=AVDD}
C {lab_pin.sym} -20 3700 0 0 {name=g13g lab=VBP}
C {lab_pin.sym} 20 3730 0 1 {name=g13b lab=hd}
C {lab_pin.sym} 20 3700 0 1 {name=g13k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3700 0 0 {name=MPHR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3670 0 1 {name=g14t lab=AVDD}
C {lab_pin.sym} 240 3700 0 0 {name=g14g lab=PDB_H}
C {lab_pin.sym} 280 3730 0 1 {name=g14b lab=hd}
C {lab_pin.sym} 280 3700 0 1 {name=g14k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3700 0 0 {name=MH l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3670 0 1 {name=g15t lab=hd}
C {lab_pin.sym} 500 3700 0 0 {name=g15g lab=cb3}
C {lab_pin.sym} 540 3730 0 1 {name=g15b lab=AVSS}
C {lab_pin.sym} 540 3700 0 1 {name=g15k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3700 0 0 {name=MHY l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3670 0 1 {name=g16t lab=hd}
C {lab_pin.sym} 760 3700 0 0 {name=g16g lab=cb3}
C {lab_pin.sym} 800 3730 0 1 {name=g16b lab=hy}
C {lab_pin.sym} 800 3700 0 1 {name=g16k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3700 0 0 {name=MHE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3670 0 1 {name=g17t lab=hy}
C {lab_pin.sym} 1020 3700 0 0 {name=g17g lab=BG_H}
C {lab_pin.sym} 1060 3730 0 1 {name=g17b lab=AVSS}
C {lab_pin.sym} 1060 3700 0 1 {name=g17k lab=AVSS}
T {bias-good: NOR of al, hd and PD_H} 0 3980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4100 0 0 {name=MG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4070 0 1 {name=g18t lab=AVDD}
C {lab_pin.sym} -20 4100 0 0 {name=g18g lab=PD_H}
C {lab_pin.sym} 20 4130 0 1 {name=g18b lab=g1}
C {lab_pin.sym} 20 4100 0 1 {name=g18k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 4100 0 0 {name=MG2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4070 0 1 {name=g19t lab=g1}
C {lab_pin.sym} 240 4100 0 0 {name=g19g lab=al}
C {lab_pin.sym} 280 4130 0 1 {name=g19b lab=g2}
C {lab_pin.sym} 280 4100 0 1 {name=g19k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 4100 0 0 {name=MG3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4070 0 1 {name=g20t lab=g2}
C {lab_pin.sym} 500 4100 0 0 {name=g20g lab=hd}
C {lab_pin.sym} 540 4130 0 1 {name=g20b lab=BG_H}
C {lab_pin.sym} 540 4100 0 1 {name=g20k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 4100 0 0 {name=MG4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4070 0 1 {name=g21t lab=BG_H}
C {lab_pin.sym} 760 4100 0 0 {name=g21g lab=PD_H}
C {lab_pin.sym} 800 4130 0 1 {name=g21b lab=AVSS}
C {lab_pin.sym} 800 4100 0 1 {name=g21k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 4100 0 0 {name=MG5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4070 0 1 {name=g22t lab=BG_H}
C {lab_pin.sym} 1020 4100 0 0 {name=g22g lab=al}
C {lab_pin.sym} 1060 4130 0 1 {name=g22b lab=AVSS}
C {lab_pin.sym} 1060 4100 0 1 {name=g22k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 4100 0 0 {name=MG6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4070 0 1 {name=g23t lab=BG_H}
C {lab_pin.sym} 1280 4100 0 0 {name=g23g lab=hd}
C {lab_pin.sym} 1320 4130 0 1 {name=g23b lab=AVSS}
C {lab_pin.sym} 1320 4100 0 1 {name=g23k lab=AVSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PD_H}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=PDB_H}
C {opin.sym} -400 -260 0 0 {name=p3 lab=BG_H}
C {opin.sym} -400 -240 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 -220 0 0 {name=p5 lab=VCN}
C {opin.sym} -400 -200 0 0 {name=p6 lab=VCP}
C {opin.sym} -400 -180 0 0 {name=p7 lab=VBP}
C {opin.sym} -400 -160 0 0 {name=p8 lab=VCMO}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=AVDD}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=AVSS}
