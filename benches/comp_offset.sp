comparator offset from one slow input ramp
.param period=325.52n
.param span=0.2
.param cycles=100
.param tramp={cycles*period}
.param tstart={4*period}

VAVDD AVDD 0 {vdd}
VPD PD_H 0 0
VRLSB RLSB_H 0 {vdd}

* input ramps up, then down, through 1 kohm a side about 2.0 V
* The ramp moves 2 mV a cycle, so the decision at each edge resolves the
* offset to that step, and a second pass downward shows any hysteresis.
VCM QCM 0 2.0
EP QP_SRC QCM RAMP 0 0.5
EN QN_SRC QCM RAMP 0 -0.5
VRAMP RAMP 0 pwl(0 {-span/2} {tstart} {-span/2} {tstart + tramp} {span/2} {tstart + 2*tramp} {-span/2})
RQP QP_SRC QP 1k
RQN QN_SRC QN 1k

* clock at AVDD with 1 ns edges
VCK CK_SRC 0 pulse(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
RCK CK_SRC CK 50

* comparator loaded by the retiming flip-flop, its master held transparent
* A clocked flip-flop costs most of the run's time steps and changes nothing
* at the comparator's output node, so its clock is held low.
VCKD CKD 0 0
VCKDB CKDB 0 {vdd}
XCMP QP QN CK PD_H CMP CMPB AVDD 0 comp_sa
XRET CMP CKD CKDB 0 RLSB_H V0 V0B AVDD 0 dff_ms
CW1 V0 0 20f
CW1B V0B 0 20f

.csparam tstart_s={tstart}
.csparam tramp_s={tramp}
.csparam span_v={span}
.csparam half_vdd={vdd/2}
.csparam tstop_s={tstart + 2*tramp}

.control
set num_threads=1
save v(cmp) v(ramp)
tran 0.5n $&tstop_s 0 2n
let tpeak = tstart_s + tramp_s

* ramp value at the first decision each way
meas tran t_up when v(cmp)=$&half_vdd rise=1 td=$&tstart_s
meas tran t_down when v(cmp)=$&half_vdd fall=1 td=$&tpeak
meas tran vd_up find v(ramp) at=$&t_up
meas tran vd_down find v(ramp) at=$&t_down
let comp_offset_mv = (vd_up + vd_down)/2*1e3
let comp_hysteresis_mv = (vd_up - vd_down)*1e3
print comp_offset_mv comp_hysteresis_mv
.endc
.end
