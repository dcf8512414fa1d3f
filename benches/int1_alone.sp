int1 alone, differential loop gain with its next-stage load

.include $ROOT/build/xschem/bias_bm.spice
.include $ROOT/spice/fir_dac.spice

* supply and bias
Vavdd AVDD 0 {vdd}
Vavddb AVDDB 0 {vdd}
Vpd PD_H 0 0
Vpdb PDB_H 0 {vdd}
Xbias PD_H PDB_H BG VBN VCN VCP VBP VCMO AVDDB 0 bias_bm

* input source, 1 kohm per side at 1.5 V
Vcm incm 0 1.5
Rsp incm INP 1k
Rsn incm INN 1k

* integrator, running
Vrst RST_H 0 0
Vrstb RSTB_H 0 {vdd}
Xint1 INP INN VG1P VG1N O1P O1N X1P X1N RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD 0 int1

* loop-gain probes between the OTA outputs and x1, zero in operation
Vp1p X1P O1P dc 0
Vp1n X1N O1N dc 0
Ip1p 0 X1P dc 0
Ip1n 0 X1N dc 0

* R2, eight segments a side into the second integrator's virtual ground
XR2pa X1P r2p1 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2pb r2p1 r2p2 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2pc r2p2 r2p3 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2pd r2p3 r2p4 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2pe r2p4 r2p5 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2pf r2p5 r2p6 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2pg r2p6 r2p7 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2ph r2p7 VG2P 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2na X1N r2n1 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2nb r2n1 r2n2 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2nc r2n2 r2n3 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2nd r2n3 r2n4 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2ne r2n4 r2n5 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2nf r2n5 r2n6 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2ng r2n6 r2n7 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2nh r2n7 VG2N 0 rppd w=0.5e-6 l=308.49e-6 b=0

* feed-forward capacitors, 0.75 pF
XCffp X1P VG2P cap_cmim w=22.31e-6 l=22.31e-6
XCffn X1N VG2N cap_cmim w=22.31e-6 l=22.31e-6

* The second OTA holds its virtual grounds at the output common mode, so they are held here.
Evg2p VG2P 0 VCMO 0 1
Evg2n VG2N 0 VCMO 0 1

* FIR taps into the virtual grounds, in the release pattern (+1, -1, +1, -1)
Vrefp refp_s 0 2.0
Vrefn refn_s 0 1.0
Rrefp refp_s VREFP 100
Rrefn refn_s VREFN 100
XF0p VREFN VG1P 0 fir_arm500k
XF0n VREFP VG1N 0 fir_arm500k
XF1p VREFP VG1P 0 fir_arm500k
XF1n VREFN VG1N 0 fir_arm500k
XF2p VREFN VG1P 0 fir_arm500k
XF2n VREFP VG1N 0 fir_arm500k
XF3p VREFP VG1P 0 fir_arm500k
XF3n VREFN VG1N 0 fir_arm500k

* DC servo
* The integrator has no DC feedback, so a differential servo sets its operating point.
* The 1e9 H choke opens it from 10 Hz up and it draws nothing from the outputs.
E1s s1 0 X1P X1N 1
L1s s1 f1 1e9
R1s f1 0 1
G1p VG1N 0 f1 0 -10u
G1n VG1P 0 f1 0 10u

* operating-point guess at the working common modes
* Without it, at ss_cold, gmin and source stepping failed and the transient op ended
* with x1 at 2.86 V and the CMFB sense node at 1.77 V, far from a DC solution.
.nodeset v(X1P)={0.62*vdd} v(X1N)={0.62*vdd} v(O1P)={0.62*vdd} v(O1N)={0.62*vdd}
.nodeset v(VG1P)=1.5 v(VG1N)=1.5

.control
set num_threads=1
save v(X1P) v(X1N) v(VG1P) v(VG1N) v(o1p) v(o1n) v(VCMO) i(vp1p) i(vp1n) i(vavdd)

* operating point
op
let x1_cm = (v(x1p) + v(x1n))/2
let vg1_cm = (v(vg1p) + v(vg1n))/2
let vcmo = v(vcmo)
let int1_ua = -i(vavdd)*1e6
print x1_cm vg1_cm vcmo int1_ua

* refuse a wrong operating point
let cm_error = abs(x1_cm - vcmo)
if cm_error > 0.1
  echo "int1_alone: x1 common mode $&x1_cm V against VCMO $&vcmo V, no loop data written"
  quit 1
end

* Write the probes of each injection run for orpine.loop
set wr_singlescale
set wr_vecnames
option numdgt=7

* differential loop, voltage injection
alter @vp1p[acmag]=1
alter @vp1n[acmag]=1
alter @vp1n[acphase]=180
ac dec 20 1k 10g
let op_re = real(v(o1p))
let op_im = imag(v(o1p))
let on_re = real(v(o1n))
let on_im = imag(v(o1n))
let xp_re = real(v(x1p))
let xp_im = imag(v(x1p))
let xn_re = real(v(x1n))
let xn_im = imag(v(x1n))
wrdata loop_dm_v.dat op_re op_im on_re on_im xp_re xp_im xn_re xn_im

* differential loop, current injection
alter @vp1p[acmag]=0
alter @vp1n[acmag]=0
alter @ip1p[acmag]=1
alter @ip1n[acmag]=1
alter @ip1n[acphase]=180
ac dec 20 1k 10g
let ip_re = real(i(vp1p))
let ip_im = imag(i(vp1p))
let in_re = real(i(vp1n))
let in_im = imag(i(vp1n))
wrdata loop_dm_i.dat ip_re ip_im in_re in_im
.endc
.end
