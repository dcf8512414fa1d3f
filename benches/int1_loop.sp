int1 loop gain and output swing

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
Xint1 INP INN VG1P VG1N X1P X1N RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD1 0 int1
Xint2 X1P X1N VG2P VG2N QP QN RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD2 0 int2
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
* 10 uA per volt of output, which the swing sweep below relies on.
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
save v(X1P) v(X1N) v(VG1P) v(VG1N) v(QP) v(QN) v(VG2P) v(VG2N) v(VCMO) v(xint1.outp) v(xint1.outn)
+ i(v.xint1.vprobep) i(v.xint1.vproben) i(vavdd1) i(vavdd2) i(vavddb) i(vavddd)

* operating point
op
let x1_cm = (v(x1p) + v(x1n))/2
let vg1_cm = (v(vg1p) + v(vg1n))/2
let q_cm = (v(qp) + v(qn))/2
let vg2_cm = (v(vg2p) + v(vg2n))/2
let vcmo = v(vcmo)
let int1_ua = -i(vavdd1)*1e6
let int2_ua = -i(vavdd2)*1e6
let bias_ua = -i(vavddb)*1e6
print x1_cm vg1_cm q_cm vg2_cm vcmo int1_ua int2_ua bias_ua

* loaded gain from the input, probes idle
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vinn acphase=180
ac dec 20 1 10g
let aol = (v(x1p) - v(x1n))/(v(vg1p) - v(vg1n))
let aoldb = db(aol)
meas ac gain_db find aoldb at=10
let g3db = gain_db - 3
meas ac f3db_hz when aoldb=$&g3db cross=1
let gbw_mhz = 10^(gain_db/20)*f3db_hz/1e6
print gbw_mhz
alter vinp acmag=0
alter vinn acmag=0

* differential loop, voltage injection
alter @v.xint1.vprobep[acmag]=1
alter @v.xint1.vproben[acmag]=1
alter @v.xint1.vproben[acphase]=180
ac dec 20 1k 10g
let tv = -(v(xint1.outp) - v(xint1.outn))/(v(x1p) - v(x1n))
set dmplot = $curplot

* differential loop, current injection
alter @v.xint1.vprobep[acmag]=0
alter @v.xint1.vproben[acmag]=0
alter @i.xint1.iprobep[acmag]=1
alter @i.xint1.iproben[acmag]=1
alter @i.xint1.iproben[acphase]=180
ac dec 20 1k 10g
let id = i(v.xint1.vprobep) - i(v.xint1.vproben)
let ti = id/(2 - id)
let tv = {$dmplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0 cross=last
meas ac ph_ugf find tph at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + ph_ugf - 360*floor((ph_ugf + 180)/360)
print ugf_mhz pm_deg

* common-mode loop, voltage injection
alter @i.xint1.iprobep[acmag]=0
alter @i.xint1.iproben[acmag]=0
alter @v.xint1.vprobep[acmag]=1
alter @v.xint1.vproben[acmag]=1
alter @v.xint1.vproben[acphase]=0
ac dec 20 1k 10g
let tv = -(v(xint1.outp) + v(xint1.outn))/(v(x1p) + v(x1n))
set cmplot = $curplot

* common-mode loop, current injection
alter @v.xint1.vprobep[acmag]=0
alter @v.xint1.vproben[acmag]=0
alter @i.xint1.iprobep[acmag]=1
alter @i.xint1.iproben[acmag]=1
alter @i.xint1.iproben[acphase]=0
ac dec 20 1k 10g
let ic = i(v.xint1.vprobep) + i(v.xint1.vproben)
let ti = ic/(2 - ic)
let tv = {$cmplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cm_gain_db find tdb at=1k
meas ac cm_ugf_hz when tdb=0 cross=last
meas ac cm_ph_ugf find tph at=cm_ugf_hz
let cm_ugf_mhz = cm_ugf_hz/1e6
let cm_pm_deg = 180 + cm_ph_ugf - 360*floor((cm_ph_ugf + 180)/360)
print cm_ugf_mhz cm_pm_deg
alter @i.xint1.iprobep[acmag]=0
alter @i.xint1.iproben[acmag]=0

* Swing: the servo turns Isw into 0.1 V of differential x1 per uA. The swing is
* half the differential x1 at which the incremental OTA gain has fallen 6 dB
* from its value at zero, the smaller of the two directions.
* Sweep outward from zero in both directions, so each sweep starts from the
* easy operating point.
dc isw 0 20u 0.1u
let x1d = v(x1p) - v(x1n)
let inc = abs(deriv(x1d)/deriv(v(vg1p) - v(vg1n)))
let half = inc[0]/2
meas dc x1d_hi find x1d when inc=$&half cross=1
set x1d_hi = $&x1d_hi
dc isw 0 -20u -0.1u
let x1d = v(x1p) - v(x1n)
let inc = abs(deriv(x1d)/deriv(v(vg1p) - v(vg1n)))
let half = inc[0]/2
meas dc x1d_lo find x1d when inc=$&half cross=1
let swing_vpk = min(abs(x1d_lo), abs($x1d_hi))/2
print swing_vpk
.endc
.end
