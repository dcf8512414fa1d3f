int1 loop gain and output swing

.include $ROOT/benches/integrators.spice

* swing test current into the virtual grounds
Isw VG1N VG1P dc 0

.csparam swing_test_a={10u*vdd}
.csparam swing_test_neg_a={-10u*vdd}

.control
set num_threads=1

* Go straight to gmin stepping. At ss, -40 C and 3.6 V plain Newton fails, and the
* gmin and source stepping that follow it fail too, where gmin stepping from the
* start converges in seconds. Every analysis below solves its operating point again.
option noopiter
save v(X1P) v(X1N) v(VG1P) v(VG1N) v(QP) v(QN) v(VG2P) v(VG2N) v(VCMO) v(o1p) v(o1n)
+ i(vp1p) i(vp1n) i(vavdd1) i(vavdd2) i(vavddb) i(vavddd)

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

* refuse a wrong operating point
let cm_error = max(abs(x1_cm - vcmo), abs(q_cm - vcmo))
if cm_error > 0.1
  echo "int1_loop: x1 and q common modes $&x1_cm and $&q_cm V against VCMO $&vcmo V, no loop data written"
  quit 1
end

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

* Write each injection run's probes for orpine.loop, which takes the margins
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

* common-mode loop, voltage injection
alter @ip1p[acmag]=0
alter @ip1n[acmag]=0
alter @vp1p[acmag]=1
alter @vp1n[acmag]=1
alter @vp1n[acphase]=0
ac dec 20 1k 10g
let op_re = real(v(o1p))
let op_im = imag(v(o1p))
let on_re = real(v(o1n))
let on_im = imag(v(o1n))
let xp_re = real(v(x1p))
let xp_im = imag(v(x1p))
let xn_re = real(v(x1n))
let xn_im = imag(v(x1n))
wrdata loop_cm_v.dat op_re op_im on_re on_im xp_re xp_im xn_re xn_im

* common-mode loop, current injection
alter @vp1p[acmag]=0
alter @vp1n[acmag]=0
alter @ip1p[acmag]=1
alter @ip1n[acmag]=1
alter @ip1n[acphase]=0
ac dec 20 1k 10g
let ip_re = real(i(vp1p))
let ip_im = imag(i(vp1p))
let in_re = real(i(vp1n))
let in_im = imag(i(vp1n))
wrdata loop_cm_i.dat ip_re ip_im in_re in_im
alter @ip1p[acmag]=0
alter @ip1n[acmag]=0

* Swing: the servo turns Isw into 0.1 V of differential x1 per uA. The swing is
* half the differential x1 at which the incremental OTA gain has fallen 6 dB
* from its value at zero, the smaller of the two directions.
* Sweep outward from zero in both directions, so each sweep starts from the
* easy operating point.
* The sweep ends at 10 uA a volt of AVDD, where the servo would need an output of
* the whole supply, so the knee lies inside it at any supply and corner.
dc isw 0 $&swing_test_a 0.1u
let x1d = v(x1p) - v(x1n)
let inc = abs(deriv(x1d)/deriv(v(vg1p) - v(vg1n)))
let half = inc[0]/2
meas dc x1d_hi find x1d when inc=$&half cross=1
set x1d_hi = $&x1d_hi
dc isw 0 $&swing_test_neg_a -0.1u
let x1d = v(x1p) - v(x1n)
let inc = abs(deriv(x1d)/deriv(v(vg1p) - v(vg1n)))
let half = inc[0]/2
meas dc x1d_lo find x1d when inc=$&half cross=1
let swing_vpk = min(abs(x1d_lo), abs($x1d_hi))/2
print swing_vpk
.endc
.end
