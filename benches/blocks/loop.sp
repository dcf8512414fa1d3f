int1 and int2 in their loop: gains, offsets, swings and noise

.include $ROOT/spice/int2.spice
.include $ROOT/spice/fir_dac.spice

* supplies and bias
Vavdd1 AVDD1 0 {vdd}
Vavdd2 AVDD2 0 {vdd}
Vavddb AVDDB 0 {vdd}
Vavddd AVDDD 0 {vdd}
Vpd PD_H 0 0
Vpdb PDB_H 0 {vdd}
Xbias PD_H PDB_H BG VBN VCN VCP VBP VCMO AVDDB 0 bias_bm

* input source, 1 kohm per side at 1.5 V
* The source resistors make no noise, so the noise figure is the integrator's alone.
Vcm incm 0 1.5
Vinp ins_p incm dc 0 ac 0.5
Vinn ins_n incm dc 0 ac 0.5 180
Rsp ins_p INP 1k noisy=0
Rsn ins_n INN 1k noisy=0

* integrators, running, each OTA output joined to its integrator output
Vrst RST_H 0 0
Vrstb RSTB_H 0 {vdd}
Xint1 INP INN VG1P VG1N X1P X1N X1P X1N RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD1 0 int1
Xint2 X1P X1N VG2P VG2N QP QN QP QN RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD2 0 int2
XCMP QP QN CK PD_H CP CN AVDD2 0 comp_sa
Vck CK 0 0

* DAC held in its release pattern, every tap switch on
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

* DC servos with swing test currents
* Neither integrator has DC feedback. Each servo senses its differential output through a
* 1e9 H choke, so it is open from 10 Hz up, and returns 10 uA per volt into the virtual
* grounds. The swing sweep sets both test currents from SW, 1 A per volt, and each
* uA moves its output by 0.1 V.
E1s s1 0 X1P X1N 1
L1s s1 f1 1e9
R1s f1 0 1 noisy=0
G1p VG1N 0 f1 0 -10u
G1n VG1P 0 f1 0 10u
E2s s2 0 QP QN 1
L2s s2 f2 1e9
R2s f2 0 1 noisy=0
G2p VG2N 0 f2 0 -10u
G2n VG2P 0 f2 0 10u
Vsw SW 0 dc 0
Gsw1 VG1N VG1P SW 0 1
Gsw2 VG2N VG2P SW 0 1

* operating-point guess at the working common modes
.nodeset v(X1P)={0.62*vdd} v(X1N)={0.62*vdd} v(QP)={0.62*vdd} v(QN)={0.62*vdd}
.nodeset v(VG1P)=1.5 v(VG1N)=1.5 v(VG2P)=1.55 v(VG2N)=1.55

.csparam swing_test_a={10u*vdd}
.csparam swing_test_neg_a={-10u*vdd}

.control
set num_threads=1
save v(X1P) v(X1N) v(VG1P) v(VG1N) v(QP) v(QN) v(VG2P) v(VG2N) v(VCMO) v(INP) v(INN)

* Go straight to gmin stepping. Plain Newton fails on this circuit after
* some 10 s, and every analysis below solves its operating point again.
option noopiter

* operating point
op
let x1_cm = (v(x1p) + v(x1n))/2
let q_cm = (v(qp) + v(qn))/2
let vg1_cm = (v(vg1p) + v(vg1n))/2
let vg2_cm = (v(vg2p) + v(vg2n))/2
let in_cm = (v(inp) + v(inn))/2
let vcmo = v(vcmo)
let x1_diff = v(x1p) - v(x1n)
let q_diff = v(qp) - v(qn)
let vg1_diff = v(vg1p) - v(vg1n)
let vg2_diff = v(vg2p) - v(vg2n)
print x1_cm q_cm vg1_cm vg2_cm in_cm vcmo x1_diff q_diff vg1_diff vg2_diff

* stop on a wrong operating point
let cm_error = max(abs(x1_cm - vcmo), abs(q_cm - vcmo))
if cm_error > 0.1
  echo "loop: x1 and q common modes $&x1_cm and $&q_cm V against VCMO $&vcmo V"
  quit 1
end

* loaded gains from the input, 1 V differential
ac dec 10 10 10meg
let gain1 = (v(x1p) - v(x1n))/(v(vg1p) - v(vg1n))
let gain2 = (v(qp) - v(qn))/(v(vg2p) - v(vg2n))
let gain1_db = db(gain1)
let gain2_db = db(gain2)
let gain1_phase = cph(gain1)*180/pi
let gain2_phase = cph(gain2)*180/pi
meas ac gain1_low find gain1_db at=10
meas ac gain2_low find gain2_db at=10
meas ac phase1_low find gain1_phase at=10
meas ac phase2_low find gain2_phase at=10
let drop1 = gain1_low - 3
let drop2 = gain2_low - 3
meas ac corner1_hz when gain1_db=$&drop1 cross=1
meas ac corner2_hz when gain2_db=$&drop2 cross=1
let a1_low = 10^(gain1_low/20)
let a2_low = 10^(gain2_low/20)
print a1_low a2_low phase1_low phase2_low corner1_hz corner2_hz

* transfer from the input pins to x1, for the noise reference
set wr_singlescale
set wr_vecnames
option numdgt=7
let x1_gain = mag((v(x1p) - v(x1n))/(v(inp) - v(inn)))
wrdata x1_gain.dat x1_gain

* output noise at x1 in the signal band
* KLU gives wrong noise, so the noise run uses Sparse whatever the header chose. The
* noise analysis saves nothing while the node list above is in force.
option sparse
delete all
noise v(x1p,x1n) vinp dec 10 10 24k
setplot noise1
wrdata x1_noise.dat onoise_spectrum

* Swing of each OTA: the differential output at which its incremental gain has
* fallen to half of that at zero, the smaller of the two directions. Each sweep
* starts from zero so that it begins at the easy operating point. It ends at 10 uA a
* volt of AVDD, where the servo would need an output of the whole supply, so the knee
* lies inside it at any supply and corner.
save v(X1P) v(X1N) v(VG1P) v(VG1N) v(QP) v(QN) v(VG2P) v(VG2N)
dc vsw 0 $&swing_test_a 0.3u
let x1d = v(x1p) - v(x1n)
let qd = v(qp) - v(qn)
let inc1 = abs(deriv(x1d)/deriv(v(vg1p) - v(vg1n)))
let inc2 = abs(deriv(qd)/deriv(v(vg2p) - v(vg2n)))
let half1 = inc1[0]/2
let half2 = inc2[0]/2
meas dc swing1_hi find x1d when inc1=$&half1 cross=1
meas dc swing2_hi find qd when inc2=$&half2 cross=1
dc vsw 0 $&swing_test_neg_a -0.3u
let x1d = v(x1p) - v(x1n)
let qd = v(qp) - v(qn)
let inc1 = abs(deriv(x1d)/deriv(v(vg1p) - v(vg1n)))
let inc2 = abs(deriv(qd)/deriv(v(vg2p) - v(vg2n)))
let half1 = inc1[0]/2
let half2 = inc2[0]/2
meas dc swing1_lo find x1d when inc1=$&half1 cross=1
meas dc swing2_lo find qd when inc2=$&half2 cross=1
.endc
.end
