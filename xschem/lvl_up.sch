v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input inverter on DVDD} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1s lab=DVDD}
C {lab_pin.sym} -20 -100 0 0 {name=l1g lab=IN}
C {lab_pin.sym} 20 -70 0 1 {name=l1d lab=inb}
C {lab_pin.sym} 20 -100 0 1 {name=l1b lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l2d lab=inb}
C {lab_pin.sym} -20 100 0 0 {name=l2g lab=IN}
C {lab_pin.sym} 20 130 0 1 {name=l2s lab=AVSS}
C {lab_pin.sym} 20 100 0 1 {name=l2b lab=AVSS}
T {wide pull-downs with only DVDD on the gate
against long, weak cross-coupled loads} 200 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l3d lab=OUTB}
C {lab_pin.sym} 180 100 0 0 {name=l3g lab=IN}
C {lab_pin.sym} 220 130 0 1 {name=l3s lab=AVSS}
C {lab_pin.sym} 220 100 0 1 {name=l3b lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MN3 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l4d lab=OUT}
C {lab_pin.sym} 380 100 0 0 {name=l4g lab=inb}
C {lab_pin.sym} 420 130 0 1 {name=l4s lab=AVSS}
C {lab_pin.sym} 420 100 0 1 {name=l4b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l5s lab=AVDD}
C {lab_pin.sym} 180 -100 0 0 {name=l5g lab=OUT}
C {lab_pin.sym} 220 -70 0 1 {name=l5d lab=OUTB}
C {lab_pin.sym} 220 -100 0 1 {name=l5b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l6s lab=AVDD}
C {lab_pin.sym} 380 -100 0 0 {name=l6g lab=OUTB}
C {lab_pin.sym} 420 -70 0 1 {name=l6d lab=OUT}
C {lab_pin.sym} 420 -100 0 1 {name=l6b lab=AVDD}
T {skew for DVDD absent: the off PMOS leaks OUT up
and the small keeper then clamps OUTB, so OUT = 1} 600 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l7d lab=OUTB}
C {lab_pin.sym} 580 100 0 0 {name=l7g lab=OUT}
C {lab_pin.sym} 620 130 0 1 {name=l7s lab=AVSS}
C {lab_pin.sym} 620 100 0 1 {name=l7b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MP4 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l8s lab=AVDD}
C {lab_pin.sym} 580 -100 0 0 {name=l8g lab=AVDD}
C {lab_pin.sym} 620 -70 0 1 {name=l8d lab=OUT}
C {lab_pin.sym} 620 -100 0 1 {name=l8b lab=AVDD}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -280 0 0 {name=p2 lab=OUT}
C {opin.sym} -300 -260 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=DVDD}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=AVSS}
