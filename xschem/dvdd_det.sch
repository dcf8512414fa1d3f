v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pull-up: eight 40 um PMOS in series, about 0.14 uA at tt, so the static draw stays a tenth of the power-down limit} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPU1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=mpu1s lab=AVDD}
C {lab_pin.sym} -20 -100 0 0 {name=mpu1g lab=AVSS}
C {lab_pin.sym} 20 -70 0 1 {name=mpu1d lab=u1}
C {lab_pin.sym} 20 -100 0 1 {name=mpu1b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -100 0 0 {name=MPU2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=mpu2s lab=u1}
C {lab_pin.sym} 240 -100 0 0 {name=mpu2g lab=AVSS}
C {lab_pin.sym} 280 -70 0 1 {name=mpu2d lab=u2}
C {lab_pin.sym} 280 -100 0 1 {name=mpu2b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -100 0 0 {name=MPU3 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=mpu3s lab=u2}
C {lab_pin.sym} 500 -100 0 0 {name=mpu3g lab=AVSS}
C {lab_pin.sym} 540 -70 0 1 {name=mpu3d lab=u3}
C {lab_pin.sym} 540 -100 0 1 {name=mpu3b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -100 0 0 {name=MPU4 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=mpu4s lab=u3}
C {lab_pin.sym} 760 -100 0 0 {name=mpu4g lab=AVSS}
C {lab_pin.sym} 800 -70 0 1 {name=mpu4d lab=u4}
C {lab_pin.sym} 800 -100 0 1 {name=mpu4b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -100 0 0 {name=MPU5 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=mpu5s lab=u4}
C {lab_pin.sym} 1020 -100 0 0 {name=mpu5g lab=AVSS}
C {lab_pin.sym} 1060 -70 0 1 {name=mpu5d lab=u5}
C {lab_pin.sym} 1060 -100 0 1 {name=mpu5b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MPU6 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=mpu6s lab=u5}
C {lab_pin.sym} 1280 -100 0 0 {name=mpu6g lab=AVSS}
C {lab_pin.sym} 1320 -70 0 1 {name=mpu6d lab=u6}
C {lab_pin.sym} 1320 -100 0 1 {name=mpu6b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -100 0 0 {name=MPU7 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 1 {name=mpu7s lab=u6}
C {lab_pin.sym} 1540 -100 0 0 {name=mpu7g lab=AVSS}
C {lab_pin.sym} 1580 -70 0 1 {name=mpu7d lab=u7}
C {lab_pin.sym} 1580 -100 0 1 {name=mpu7b lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -100 0 0 {name=MPU8 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -130 0 1 {name=mpu8s lab=u7}
C {lab_pin.sym} 1800 -100 0 0 {name=mpu8g lab=AVSS}
C {lab_pin.sym} 1840 -70 0 1 {name=mpu8d lab=sense}
C {lab_pin.sym} 1840 -100 0 1 {name=mpu8b lab=AVDD}
T {sense: DVDD on the gate holds the node low with some 20 times the pull-up current} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MNS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=mnsd lab=sense}
C {lab_pin.sym} -20 160 0 0 {name=mnsg lab=DVDD}
C {lab_pin.sym} 20 190 0 1 {name=mnss lab=AVSS}
C {lab_pin.sym} 20 160 0 1 {name=mnsb lab=AVSS}
T {buffer} 260 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 160 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 1 {name=mp1s lab=AVDD}
C {lab_pin.sym} 240 160 0 0 {name=mp1g lab=sense}
C {lab_pin.sym} 280 190 0 1 {name=mp1d lab=senseb}
C {lab_pin.sym} 280 160 0 1 {name=mp1b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=mn1d lab=senseb}
C {lab_pin.sym} 500 160 0 0 {name=mn1g lab=sense}
C {lab_pin.sym} 540 190 0 1 {name=mn1s lab=AVSS}
C {lab_pin.sym} 540 160 0 1 {name=mn1b lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 160 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 1 {name=mp2s lab=AVDD}
C {lab_pin.sym} 760 160 0 0 {name=mp2g lab=senseb}
C {lab_pin.sym} 800 190 0 1 {name=mp2d lab=absent}
C {lab_pin.sym} 800 160 0 1 {name=mp2b lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=mn2d lab=absent}
C {lab_pin.sym} 1020 160 0 0 {name=mn2g lab=senseb}
C {lab_pin.sym} 1060 190 0 1 {name=mn2s lab=AVSS}
C {lab_pin.sym} 1060 160 0 1 {name=mn2b lab=AVSS}
T {force power-down and clear the release: each pull-down overrides a shifter's 0.5/1 um latch PMOS} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MFP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=mfpd lab=PDB_H}
C {lab_pin.sym} -20 420 0 0 {name=mfpg lab=absent}
C {lab_pin.sym} 20 450 0 1 {name=mfps lab=AVSS}
C {lab_pin.sym} 20 420 0 1 {name=mfpb lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 420 0 0 {name=MFR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 390 0 1 {name=mfrd lab=RLS_H}
C {lab_pin.sym} 240 420 0 0 {name=mfrg lab=absent}
C {lab_pin.sym} 280 450 0 1 {name=mfrs lab=AVSS}
C {lab_pin.sym} 280 420 0 1 {name=mfrb lab=AVSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=DVDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=PDB_H}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=RLS_H}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=AVDD}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=AVSS}
