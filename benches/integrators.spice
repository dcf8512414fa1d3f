* Both integrators in their loop, for the loop-gain benches

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/fir_dac.spice

* supplies, one per block so each block's current reads apart
Vavdd1 AVDD1 0 {vdd}
Vavdd2 AVDD2 0 {vdd}
Vavddb AVDDB 0 {vdd}
Vavddd AVDDD 0 {vdd}
Vpd PD_H 0 0
Vpdb PDB_H 0 {vdd}
Xbias PD_H PDB_H BG VBN VCN VCP VBP VCMO AVDDB 0 bias_bm

* input source, 1 kohm per side at 1.5 V
Vcm incm 0 1.5
Vinp ins_p incm dc 0
Vinn ins_n incm dc 0
Rsp ins_p INP 1k
Rsn ins_n INN 1k

* integrators, running
Vrst RST_H 0 0
Vrstb RSTB_H 0 {vdd}
Xint1 INP INN VG1P VG1N O1P O1N X1P X1N RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD1 0 int1
Xint2 X1P X1N VG2P VG2N O2P O2N QP QN RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD2 0 int2

* loop-gain probes where each OTA's outputs join its integrator's output
* All four sources of each pair are zero in operation. The loop benches set their
* AC values to break one loop between the amplifier and everything it drives.
Vp1p X1P O1P dc 0
Vp1n X1N O1N dc 0
Ip1p 0 X1P dc 0
Ip1n 0 X1N dc 0
Vp2p QP O2P dc 0
Vp2n QN O2N dc 0
Ip2p 0 QP dc 0
Ip2n 0 QN dc 0
XCMP QP QN CK PD_H CP CN AVDD2 0 comp_sa
Vck CK 0 0

* DAC held in its release pattern
Vrefp refp_s 0 2.0
Vrefn refn_s 0 1.0
Rrefp refp_s VREFP 100
Rrefn refn_s VREFN 100
Vv0 V0 0 0
Vv0b V0B 0 {vdd}
Vckd CKD 0 0
Vckdb CKDB 0 {vdd}
Vrls RLS_H 0 0
Vrlsb RLSB_H 0 {vdd}
Ven EN_H 0 {vdd}
Venb ENB_H 0 0
Xdac V0 V0B CKD CKDB RLS_H RLSB_H EN_H ENB_H VREFP VREFN VG1P VG1N VG2P VG2N AVDDD 0 fir_dac

* DC servos
* Neither integrator has DC feedback, so each gets a differential servo for the
* operating point only. A 1e9 H choke filters its sense, so it is open from 10 Hz
* up and draws no current from the outputs at any frequency. Its DC gain is
* 10 uA per volt of output, which the swing sweeps rely on.
E1s s1 0 X1P X1N 1
L1s s1 f1 1e9
R1s f1 0 1
G1p VG1N 0 f1 0 -10u
G1n VG1P 0 f1 0 10u
E2s s2 0 QP QN 1
L2s s2 f2 1e9
R2s f2 0 1
G2p VG2N 0 f2 0 -10u
G2n VG2P 0 f2 0 10u

* operating-point guess at the working common modes
* Without it the swing sweeps' first point found no operating point at ss, -40 C and 3.6 V,
* by either gmin stepping, although the operating point alone converged.
.nodeset v(X1P)={0.62*vdd} v(X1N)={0.62*vdd} v(QP)={0.62*vdd} v(QN)={0.62*vdd}
.nodeset v(VG1P)=1.5 v(VG1N)=1.5 v(VG2P)=1.55 v(VG2N)=1.55
