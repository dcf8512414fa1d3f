v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock up-shift with power-down gating
MN13 and MN14 hold the shifter input low in power-down: a free-running
shifter drew 0.4 uA of AVDD and 60 nA of DVDD there.
MNB pulls ckh down through the clock input itself, so no DVDD inverter is needed.
MNA and MNB are wide because their gates see only DVDD. MPA and MPB stay long
and weak so that the pull-downs win at ss, 3.6 V, -40 C with DVDD at 1.08 V.
MNC clamps ckh in power-down, also with DVDD absent, so CK stays low.} -400 -760 0 0 0.3 0.3 {}
T {comparator clock, three tapered stages
CK rises in under 0.1 ns at tt} 200 -560 0 0 0.3 0.3 {}
T {delay: RC into the gate of a footed dynamic stage
93 kohm of rppd into 470 fF of MIM. MNE only takes charge off p and no pull-up
fights it, so p falls in about 2 ns and no inverter sits on the slow node r.
MPP and the foot switch together on node a, so p is precharged as CK falls
and CKD falls about 2 ns after CLK. CLK to CKD rising is 10.8 ns at tt,
15.1 at ss_cold and 7.6 at ff_hot, because MNE turns on near its threshold.} 800 -560 0 0 0.3 0.3 {}
T {CKD and CKDB from node x, CKDB through an always-on pass gate
that stands in for the CKD inverter, so both cross within 40 ps} 1400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -560 0 0 {name=MN13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -590 0 1 {name=l_mn13_t lab=CLK}
C {lab_pin.sym} -420 -560 0 0 {name=l_mn13_g lab=PDB_H}
C {lab_pin.sym} -380 -530 0 1 {name=l_mn13_b lab=cki}
C {lab_pin.sym} -380 -560 0 1 {name=l_mn13_k lab=DVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -560 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -590 0 1 {name=l_mn14_t lab=cki}
C {lab_pin.sym} -220 -560 0 0 {name=l_mn14_g lab=PD_H}
C {lab_pin.sym} -180 -530 0 1 {name=l_mn14_b lab=DVSS}
C {lab_pin.sym} -180 -560 0 1 {name=l_mn14_k lab=DVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -200 0 0 {name=MNA l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l_mna_t lab=ckhb}
C {lab_pin.sym} -420 -200 0 0 {name=l_mna_g lab=cki}
C {lab_pin.sym} -380 -170 0 1 {name=l_mna_b lab=AVSS}
C {lab_pin.sym} -380 -200 0 1 {name=l_mna_k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -200 0 0 {name=MNB l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l_mnb_t lab=ckh}
C {lab_pin.sym} -220 -200 0 0 {name=l_mnb_g lab=DVDD}
C {lab_pin.sym} -180 -170 0 1 {name=l_mnb_b lab=cki}
C {lab_pin.sym} -180 -200 0 1 {name=l_mnb_k lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -400 0 0 {name=MPA l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 1 {name=l_mpa_t lab=AVDD}
C {lab_pin.sym} -420 -400 0 0 {name=l_mpa_g lab=ckh}
C {lab_pin.sym} -380 -370 0 1 {name=l_mpa_b lab=ckhb}
C {lab_pin.sym} -380 -400 0 1 {name=l_mpa_k lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 0 {name=MPB l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l_mpb_t lab=AVDD}
C {lab_pin.sym} -220 -400 0 0 {name=l_mpb_g lab=ckhb}
C {lab_pin.sym} -180 -370 0 1 {name=l_mpb_b lab=ckh}
C {lab_pin.sym} -180 -400 0 1 {name=l_mpb_k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MNC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l_mnc_t lab=ckh}
C {lab_pin.sym} -20 -200 0 0 {name=l_mnc_g lab=PD_H}
C {lab_pin.sym} 20 -170 0 1 {name=l_mnc_b lab=AVSS}
C {lab_pin.sym} 20 -200 0 1 {name=l_mnc_k lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l_mp1_t lab=AVDD}
C {lab_pin.sym} 180 -400 0 0 {name=l_mp1_g lab=ckhb}
C {lab_pin.sym} 220 -370 0 1 {name=l_mp1_b lab=a}
C {lab_pin.sym} 220 -400 0 1 {name=l_mp1_k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l_mn1_t lab=a}
C {lab_pin.sym} 180 -200 0 0 {name=l_mn1_g lab=ckhb}
C {lab_pin.sym} 220 -170 0 1 {name=l_mn1_b lab=AVSS}
C {lab_pin.sym} 220 -200 0 1 {name=l_mn1_k lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l_mp2_t lab=AVDD}
C {lab_pin.sym} 380 -400 0 0 {name=l_mp2_g lab=a}
C {lab_pin.sym} 420 -370 0 1 {name=l_mp2_b lab=b}
C {lab_pin.sym} 420 -400 0 1 {name=l_mp2_k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l_mn2_t lab=b}
C {lab_pin.sym} 380 -200 0 0 {name=l_mn2_g lab=a}
C {lab_pin.sym} 420 -170 0 1 {name=l_mn2_b lab=AVSS}
C {lab_pin.sym} 420 -200 0 1 {name=l_mn2_k lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l_mp3_t lab=AVDD}
C {lab_pin.sym} 580 -400 0 0 {name=l_mp3_g lab=b}
C {lab_pin.sym} 620 -370 0 1 {name=l_mp3_b lab=CK}
C {lab_pin.sym} 620 -400 0 1 {name=l_mp3_k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l_mn3_t lab=CK}
C {lab_pin.sym} 580 -200 0 0 {name=l_mn3_g lab=b}
C {lab_pin.sym} 620 -170 0 1 {name=l_mn3_b lab=AVSS}
C {lab_pin.sym} 620 -200 0 1 {name=l_mn3_k lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MPP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l_mpp_t lab=AVDD}
C {lab_pin.sym} 980 -400 0 0 {name=l_mpp_g lab=a}
C {lab_pin.sym} 1020 -370 0 1 {name=l_mpp_b lab=p}
C {lab_pin.sym} 1020 -400 0 1 {name=l_mpp_k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MNE l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l_mne_t lab=p}
C {lab_pin.sym} 980 -200 0 0 {name=l_mne_g lab=r}
C {lab_pin.sym} 1020 -170 0 1 {name=l_mne_b lab=f}
C {lab_pin.sym} 1020 -200 0 1 {name=l_mne_k lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MNF l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l_mnf_t lab=f}
C {lab_pin.sym} 980 0 0 0 {name=l_mnf_g lab=a}
C {lab_pin.sym} 1020 30 0 1 {name=l_mnf_b lab=AVSS}
C {lab_pin.sym} 1020 0 0 1 {name=l_mnf_k lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l_mp4_t lab=AVDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l_mp4_g lab=p}
C {lab_pin.sym} 1420 -370 0 1 {name=l_mp4_b lab=v}
C {lab_pin.sym} 1420 -400 0 1 {name=l_mp4_k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l_mn4_t lab=v}
C {lab_pin.sym} 1380 -200 0 0 {name=l_mn4_g lab=p}
C {lab_pin.sym} 1420 -170 0 1 {name=l_mn4_b lab=AVSS}
C {lab_pin.sym} 1420 -200 0 1 {name=l_mn4_k lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MP5 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l_mp5_t lab=AVDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l_mp5_g lab=v}
C {lab_pin.sym} 1620 -370 0 1 {name=l_mp5_b lab=x}
C {lab_pin.sym} 1620 -400 0 1 {name=l_mp5_k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=MN5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l_mn5_t lab=x}
C {lab_pin.sym} 1580 -200 0 0 {name=l_mn5_g lab=v}
C {lab_pin.sym} 1620 -170 0 1 {name=l_mn5_b lab=AVSS}
C {lab_pin.sym} 1620 -200 0 1 {name=l_mn5_k lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MP6 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l_mp6_t lab=AVDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l_mp6_g lab=x}
C {lab_pin.sym} 1820 -370 0 1 {name=l_mp6_b lab=CKD}
C {lab_pin.sym} 1820 -400 0 1 {name=l_mp6_k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 0 0 {name=MN6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l_mn6_t lab=CKD}
C {lab_pin.sym} 1780 -200 0 0 {name=l_mn6_g lab=x}
C {lab_pin.sym} 1820 -170 0 1 {name=l_mn6_b lab=AVSS}
C {lab_pin.sym} 1820 -200 0 1 {name=l_mn6_k lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=MPT l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l_mpt_t lab=x}
C {lab_pin.sym} 1980 -400 0 0 {name=l_mpt_g lab=AVSS}
C {lab_pin.sym} 2020 -370 0 1 {name=l_mpt_b lab=CKDB}
C {lab_pin.sym} 2020 -400 0 1 {name=l_mpt_k lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MNT l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l_mnt_t lab=x}
C {lab_pin.sym} 1980 -200 0 0 {name=l_mnt_g lab=AVDD}
C {lab_pin.sym} 2020 -170 0 1 {name=l_mnt_b lab=CKDB}
C {lab_pin.sym} 2020 -200 0 1 {name=l_mnt_k lab=AVSS}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R1 w=0.5e-6 l=180e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 1 {name=l_r1_p lab=a}
C {lab_pin.sym} 800 -170 0 1 {name=l_r1_m lab=r}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=17.7e-6 l=17.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l_c1_p lab=r}
C {lab_pin.sym} 800 30 0 1 {name=l_c1_m lab=AVSS}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -700 -280 0 0 {name=p2 lab=PD_H}
C {ipin.sym} -700 -260 0 0 {name=p3 lab=PDB_H}
C {opin.sym} -700 -240 0 0 {name=p4 lab=CK}
C {opin.sym} -700 -220 0 0 {name=p5 lab=CKD}
C {opin.sym} -700 -200 0 0 {name=p6 lab=CKDB}
C {iopin.sym} -700 -180 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -700 -160 0 0 {name=p8 lab=AVSS}
C {iopin.sym} -700 -140 0 0 {name=p9 lab=DVDD}
C {iopin.sym} -700 -120 0 0 {name=p10 lab=DVSS}
