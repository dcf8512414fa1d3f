int2 alone, differential loop gain with its loads

.include $ROOT/build/xschem/bias_bm.spice
.include $ROOT/spice/fir_dac.spice

* supply and bias
Vavdd AVDD 0 {vdd}
Vavddb AVDDB 0 {vdd}
Vavddc AVDDC 0 {vdd}
Vpd PD_H 0 0
Vpdb PDB_H 0 {vdd}
Xbias PD_H PDB_H BG VBN VCN VCP VBP VCMO AVDDB 0 bias_bm

* x1 at VCMO through the first integrator's output impedance
* 430 ohm a side is int1's closed-loop output impedance, flat and nearly real from 1 to
* 100 MHz: 425, 480 and 376 ohm at tt, ss_cold and ff_hot (schematic int1 at 10 MHz).
Ex1 x1s 0 VCMO 0 1
Rx1p x1s X1P 430
Rx1n x1s X1N 430

* integrator, running
Vrst RST_H 0 0
Vrstb RSTB_H 0 {vdd}
Xint2 X1P X1N VG2P VG2N O2P O2N QP QN RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD 0 int2

* loop-gain probes between the OTA outputs and q, zero in operation
Vp2p QP O2P dc 0
Vp2n QN O2N dc 0
Ip2p 0 QP dc 0
Ip2n 0 QN dc 0

* comparator input pair and tail, clock low
* The reset devices hold both drains at the comparator's supply while CK is low, so the
* drains go straight to it.
Vck CK 0 0
XCM1 AVDDC QP ctail 0 sg13_hv_nmos w=1u l=0.45u ng=1
XCM2 AVDDC QN ctail 0 sg13_hv_nmos w=1u l=0.45u ng=1
XCMT ctail CK 0 0 sg13_hv_nmos w=4u l=0.45u ng=1

* compensation taps into the virtual grounds, in the release pattern (+1, -1, +1, -1)
Vrefp refp_s 0 2.0
Vrefn refn_s 0 1.0
Rrefp refp_s VREFP 100
Rrefn refn_s VREFN 100
XC0pa VREFN m0p 0 fir_arm500k
XC0pb m0p VG2P 0 fir_arm500k
XC0na VREFP m0n 0 fir_arm500k
XC0nb m0n VG2N 0 fir_arm500k
XC0s m0p m0n 0 rppd w=0.5e-6 l=2179.31e-6 b=0
XC1pa VREFN m1p 0 fir_arm500k
XC1pb m1p VG2P 0 fir_arm500k
XC1na VREFP m1n 0 fir_arm500k
XC1nb m1n VG2N 0 fir_arm500k
XC1s m1p m1n 0 rppd w=0.5e-6 l=155.97e-6 b=0
XC2pa VREFP m2p 0 fir_arm500k
XC2pb m2p VG2P 0 fir_arm500k
XC2na VREFN m2n 0 fir_arm500k
XC2nb m2n VG2N 0 fir_arm500k
XC2s m2p m2n 0 rppd w=0.5e-6 l=166.34e-6 b=0
XC3pa VREFN m3p 0 fir_arm500k
XC3pb m3p VG2P 0 fir_arm500k
XC3na VREFP m3n 0 fir_arm500k
XC3nb m3n VG2N 0 fir_arm500k
XC3s m3p m3n 0 rppd w=0.5e-6 l=370.38e-6 b=0

* DC servo
* The integrator has no DC feedback, so a differential servo sets its operating point.
* The 1e9 H choke opens it from 10 Hz up and it draws nothing from the outputs.
E2s s2 0 QP QN 1
L2s s2 f2 1e9
R2s f2 0 1
G2p VG2N 0 f2 0 -10u
G2n VG2P 0 f2 0 10u

* operating-point guess at the working common modes
.nodeset v(QP)={0.62*vdd} v(QN)={0.62*vdd} v(O2P)={0.62*vdd} v(O2N)={0.62*vdd}
.nodeset v(X1P)={0.62*vdd} v(X1N)={0.62*vdd} v(VG2P)=1.55 v(VG2N)=1.55

.control
set num_threads=1
save v(X1P) v(X1N) v(VG2P) v(VG2N) v(QP) v(QN) v(o2p) v(o2n) v(VCMO) i(vp2p) i(vp2n) i(vavdd)

* operating point
op
let q_cm = (v(qp) + v(qn))/2
let vg2_cm = (v(vg2p) + v(vg2n))/2
let x1_cm = (v(x1p) + v(x1n))/2
let vcmo = v(vcmo)
let int2_ua = -i(vavdd)*1e6
print q_cm vg2_cm x1_cm vcmo int2_ua

* refuse a wrong operating point
let cm_error = abs(q_cm - vcmo)
if cm_error > 0.1
  echo "int2_alone: q common mode $&q_cm V against VCMO $&vcmo V, no loop data written"
  quit 1
end

* Write the probes of each injection run for orpine.loop
set wr_singlescale
set wr_vecnames
option numdgt=7

* differential loop, voltage injection
alter @vp2p[acmag]=1
alter @vp2n[acmag]=1
alter @vp2n[acphase]=180
ac dec 20 1k 10g
let op_re = real(v(o2p))
let op_im = imag(v(o2p))
let on_re = real(v(o2n))
let on_im = imag(v(o2n))
let xp_re = real(v(qp))
let xp_im = imag(v(qp))
let xn_re = real(v(qn))
let xn_im = imag(v(qn))
wrdata loop_dm_v.dat op_re op_im on_re on_im xp_re xp_im xn_re xn_im

* differential loop, current injection
alter @vp2p[acmag]=0
alter @vp2n[acmag]=0
alter @ip2p[acmag]=1
alter @ip2n[acmag]=1
alter @ip2n[acphase]=180
ac dec 20 1k 10g
let ip_re = real(i(vp2p))
let ip_im = imag(i(vp2p))
let in_re = real(i(vp2n))
let in_im = imag(i(vp2n))
wrdata loop_dm_i.dat ip_re ip_im in_re in_im
.endc
.end
