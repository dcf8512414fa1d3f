v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tail 140 uA, fourteen copies of the 2u/2u reference device} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT l=2u w=28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1t lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l1b lab=AVSS}
C {lab_pin.sym} 20 0 0 1 {name=l1k lab=AVSS}
T {input pair near 16 uS/uA: 1.1 mS per side at 70 uA, for 45 MHz at ss_cold} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MIP l=0.8u w=140u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l2t lab=dn}
C {lab_pin.sym} -20 400 0 0 {name=l2g lab=VGP}
C {lab_pin.sym} 20 430 0 1 {name=l2b lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l2k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MIN l=0.8u w=140u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l3t lab=dp}
C {lab_pin.sym} 240 400 0 0 {name=l3g lab=VGN}
C {lab_pin.sym} 280 430 0 1 {name=l3b lab=tail}
C {lab_pin.sym} 280 400 0 1 {name=l3k lab=AVSS}
T {NMOS cascodes, same density as in ota_tc} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MCN1 l=1u w=70u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l4t lab=OUTN}
C {lab_pin.sym} -20 800 0 0 {name=l4g lab=VCN}
C {lab_pin.sym} 20 830 0 1 {name=l4b lab=dn}
C {lab_pin.sym} 20 800 0 1 {name=l4k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MCN2 l=1u w=70u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l5t lab=OUTP}
C {lab_pin.sym} 240 800 0 0 {name=l5g lab=VCN}
C {lab_pin.sym} 280 830 0 1 {name=l5b lab=dp}
C {lab_pin.sym} 280 800 0 1 {name=l5k lab=AVSS}
T {PMOS cascodes, same density as in ota_tc} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MCP1 l=0.5u w=56u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l6t lab=sn}
C {lab_pin.sym} -20 1200 0 0 {name=l6g lab=VCP}
C {lab_pin.sym} 20 1230 0 1 {name=l6b lab=OUTN}
C {lab_pin.sym} 20 1200 0 1 {name=l6k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1200 0 0 {name=MCP2 l=0.5u w=56u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l7t lab=sp}
C {lab_pin.sym} 240 1200 0 0 {name=l7g lab=VCP}
C {lab_pin.sym} 280 1230 0 1 {name=l7b lab=OUTP}
C {lab_pin.sym} 280 1200 0 1 {name=l7k lab=AVDD}
T {loads: 60 uA from VBP and 10 uA on CMC} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MLB1 l=0.8u w=42u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l8t lab=AVDD}
C {lab_pin.sym} -20 1600 0 0 {name=l8g lab=VBP}
C {lab_pin.sym} 20 1630 0 1 {name=l8b lab=sn}
C {lab_pin.sym} 20 1600 0 1 {name=l8k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1600 0 0 {name=MLB2 l=0.8u w=42u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l9t lab=AVDD}
C {lab_pin.sym} 240 1600 0 0 {name=l9g lab=VBP}
C {lab_pin.sym} 280 1630 0 1 {name=l9b lab=sp}
C {lab_pin.sym} 280 1600 0 1 {name=l9k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1600 0 0 {name=MLC1 l=0.8u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l10t lab=AVDD}
C {lab_pin.sym} 500 1600 0 0 {name=l10g lab=CMC}
C {lab_pin.sym} 540 1630 0 1 {name=l10b lab=sn}
C {lab_pin.sym} 540 1600 0 1 {name=l10k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1600 0 0 {name=MLC2 l=0.8u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l11t lab=AVDD}
C {lab_pin.sym} 760 1600 0 0 {name=l11g lab=CMC}
C {lab_pin.sym} 800 1630 0 1 {name=l11b lab=sp}
C {lab_pin.sym} 800 1600 0 1 {name=l11k lab=AVDD}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VGP}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=VGN}
C {opin.sym} -400 -260 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -240 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=CMC}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=VCN}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=VCP}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=VBP}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=AVDD}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=AVSS}
