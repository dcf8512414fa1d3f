comparator threshold from a servo on its input

.include operating.spice

.param period=325.52n
.param cycles=40
.param coarse=16
.param step_coarse=0.5m
.param step_fine=0.05m
.param tfine={(coarse - 0.25)*period}
.param tstop={cycles*period}

VAVDD AVDD 0 {vdd}
VPD PD_H 0 0
VRLSB RLSB_H 0 {vdd}

* input servo
* Each cycle's decision moves the differential input by one step against it, so
* the input walks to the threshold and then dithers about it, in coarse steps for
* the first cycles and fine steps after. TH starts at 0 V from its initial condition.
CTH TH 0 1n
BTH TH 0 I = v(CMP, CMPB)*1n/({period*vdd})*(time < {tfine} ? {step_coarse} : {step_fine})
.ic v(TH)=0

* input through 1 kohm a side about the common mode of q
VCM QCM 0 {q_cm}
EP QP_SRC QCM TH 0 0.5
EN QN_SRC QCM TH 0 -0.5
RQP QP_SRC QP 1k
RQN QN_SRC QN 1k

* clock at AVDD with 1 ns edges
VCK CK_SRC 0 pulse(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
RCK CK_SRC CK 50

* comparator loaded by the retiming flip-flop, its master held transparent
VCKD CKD 0 0
VCKDB CKDB 0 {vdd}
XCMP QP QN CK PD_H CMP CMPB AVDD 0 comp_sa
XRET CMP CKD CKDB 0 RLSB_H V0 V0B AVDD 0 dff_ms
CW1 V0 0 20f
CW1B V0B 0 20f

.csparam period_s={period}
.csparam cycles_n={cycles}
.csparam tstop_s={tstop}

.control
set num_threads=1
set numdgt=10
save v(th) v(cmp) v(cmpb)
tran 0.5n $&tstop_s 0 2n

* input at each rising clock edge of the last 12 cycles, and the decision it gave
let decision = v(cmp) - v(cmpb)
let n = cycles_n - 12
while n < cycles_n
  let at = n * period_s + 0.5n
  let after = (n + 0.5) * period_s
  meas tran input_$&n find v(th) at=$&at
  meas tran decision_$&n find decision at=$&after
  let n = n + 1
end
.endc
.end
