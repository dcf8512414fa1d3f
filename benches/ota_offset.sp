OTA input offsets in their integrators
.include $ROOT/benches/integrators.spice

.control
set num_threads=1
save v(VG1P) v(VG1N) v(VG2P) v(VG2N) v(X1P) v(X1N) v(QP) v(QN)

* operating point with the DC servos holding both outputs near zero
op
let ota1_offset_mv = (v(vg1p) - v(vg1n))*1e3
let ota2_offset_mv = (v(vg2p) - v(vg2n))*1e3
let x1_diff_mv = (v(x1p) - v(x1n))*1e3
let q_diff_mv = (v(qp) - v(qn))*1e3
print ota1_offset_mv ota2_offset_mv x1_diff_mv q_diff_mv
.endc
.end
