int1 loop gain and output swing

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/fir_dac.spice

* supplies and bias
Vavdd AVDD 0 {vdd}
Vavss AVSS 0 0
Vpd PD_H 0 0
Vpdb PDB_H 0 {vdd}
Xbias PD_H PDB_H BG VBN VCN VCP VBP VCMO AVDD AVSS bias_bm

* input source, 1 kohm per side at 1.5 V
Vcm incm 0 1.5
Vinp ins_p incm dc 0
Vinn ins_n incm dc 0
Rsp ins_p INP 1k
Rsn ins_n INN 1k

* integrators, running
Vrst RST_H 0 0
Vrstb RSTB_H 0 {vdd}
Xint1 INP INN VG1P VG1N X1P X1N RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD AVSS int1
Xint2 X1P X1N VG2P VG2N QP QN RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD AVSS int2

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
Xdac V0 V0B CKD CKDB RLS_H RLSB_H EN_H ENB_H VREFP VREFN VG1P VG1N VG2P VG2N AVDD AVSS fir_dac

* DC servos
* Neither integrator has DC feedback, so each gets a differential servo for the
* operating point only. A 1e9 H choke filters its sense, so it is open from 10 Hz
* up and draws no current from the outputs at any frequency.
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

* swing test current into the virtual grounds
Isw VG1N VG1P dc 0

.control
set num_threads=1
option vntol=1e-9 abstol=1e-15
save v(X1P) v(X1N) v(VG1P) v(VG1N) v(QP) v(QN) v(xint1.outp) v(xint1.outn) i(xint1.vprobep) i(xint1.vproben)

* operating point
op
print v(x1p) v(x1n) v(vg1p) v(vg1n) v(qp) v(qn) v(xint1.cmc) i(vavdd)

* differential loop, voltage injection
alter @v.xint1.vprobep[acmag]=1
alter @v.xint1.vproben[acmag]=1
alter @v.xint1.vproben[acphase]=180
ac dec 20 10 10g
let va = v(xint1.outp) - v(xint1.outn)
let vb = v(x1p) - v(x1n)
let aol = va/(v(vg1p) - v(vg1n))
let aoldb = db(aol)
let tvdm = -va/vb
meas ac gain_db find aoldb at=10
meas ac ugf_hz when aoldb=0 fall=1
let dmv = tvdm
set dmplot = $curplot

* differential loop, current injection
alter @v.xint1.vprobep[acmag]=0
alter @v.xint1.vproben[acmag]=0
alter @i.xint1.iprobep[acmag]=1
alter @i.xint1.iproben[acmag]=1
alter @i.xint1.iproben[acphase]=180
ac dec 20 10 10g
let id = i(xint1.vprobep) - i(xint1.vproben)
let tidm = id/(2 - id)
let tv = {$dmplot}.tvdm
let tdm = (tv*tidm - 1)/(tv + tidm + 2)
let tdmdb = db(tdm)
let tdmph = 180/pi*cph(tdm)
meas ac fc_dm when tdmdb=0 fall=last
meas ac ph_dm find tdmph at=fc_dm


print gain_db ugf_hz fc_dm ph_dm
.endc
.end
