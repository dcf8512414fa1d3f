v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {hv input stage on DVDD: its gates take the full AVDD swing,\nand IN at 0 V with AVDD off reads as a 0} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1s lab=DVDD}
C {lab_pin.sym} -20 -100 0 0 {name=l1g lab=IN}
C {lab_pin.sym} 20 -70 0 1 {name=l1d lab=inb}
C {lab_pin.sym} 20 -100 0 1 {name=l1b lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l2d lab=inb}
C {lab_pin.sym} -20 100 0 0 {name=l2g lab=IN}
C {lab_pin.sym} 20 130 0 1 {name=l2s lab=DVSS}
C {lab_pin.sym} 20 100 0 1 {name=l2b lab=DVSS}
T {PMOS wide, it has only DVDD of gate drive} 0 240 0 0 0.3 0.3 {}
T {pin driver, about 8 ns into 1 pF at ss_cold. hv devices here too:
lv ones leaked 60 nA at ff_hot, a share of the power-down budget} 300 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.45u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l3s lab=DVDD}
C {lab_pin.sym} 280 -100 0 0 {name=l3g lab=inb}
C {lab_pin.sym} 320 -70 0 1 {name=l3d lab=OUT}
C {lab_pin.sym} 320 -100 0 1 {name=l3b lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l4d lab=OUT}
C {lab_pin.sym} 280 100 0 0 {name=l4g lab=inb}
C {lab_pin.sym} 320 130 0 1 {name=l4s lab=DVSS}
C {lab_pin.sym} 320 100 0 1 {name=l4b lab=DVSS}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -280 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=DVDD}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=DVSS}
