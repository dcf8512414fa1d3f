clock, comparator, retiming and tap-switch edges from the bench clock

.include $ROOT/spice/fir_dac.spice
.include operating.spice

.param period=325.52n
.param cycles=3
.param tramp=0.1u
.param tstop={(cycles + 0.25)*period}

* supplies ramp from zero
* The clocked latches have no operating point that Newton finds, so the run
* starts from all nodes at 0 V.
VAVDD AVDD 0 pwl(0 0 {tramp} {vdd})
VDVDD DVDD 0 pwl(0 0 {tramp} {dvdd})

* references through 100 ohm
VREFP REFP_SRC 0 2.0
VREFN REFN_SRC 0 1.0
RRP REFP_SRC VREFP 100
RRN REFN_SRC VREFN 100

* clock through 50 ohm, power-down low, delay line released from the start
VCLK CLK_SRC 0 pulse(0 {dvdd} 0 1n 1n {period/2 - 1n} {period})
RCLK CLK_SRC CLK 50
VPD PD_SRC 0 0
RPD PD_SRC PD 50
XPDUP PD PD_H PDB_H DVDD AVDD 0 lvl_up
XCLK CLK PD_H PDB_H CK CKD CKDB AVDD 0 DVDD 0 clk_gen
XRLSUP DVDD RLS_H RLSB_H DVDD AVDD 0 lvl_up

* comparator input: +-2 mV about its threshold, alternating every cycle
* It changes in the low half of the clock, through the source impedance of q.
VQC QCM 0 {q_cm}
VQT QT 0 {comp_center}
VQD QD QT pulse(-2m 2m {0.75*period} 1n 1n {period - 1n} {2*period})
EQP QPS QCM QD 0 0.5
EQN QNS QCM QD 0 -0.5
RQP QPS QP 2k
RQN QNS QN 2k
CQP QP 0 0.3p
CQN QN 0 0.3p

* quantiser, retiming and DAC as in orpine_sigma
XCMP QP QN CK PD_H CMP CMPB AVDD 0 comp_sa
XRET CMP CKD CKDB 0 RLSB_H V0 V0B AVDD 0 dff_ms
XDAC V0 V0B CKD CKDB RLS_H RLSB_H PDB_H PD_H VREFP VREFN VG1P VG1N VG2P VG2N AVDD 0 fir_dac

* top-level wire loads and the bitstream shifters
CW1 V0 0 20f
CW1B V0B 0 20f
CW6 BSDUMMY 0 5f
CW2 CKD 0 30f
CW3 CKDB 0 30f
CW4 RLS_H 0 40f
CW5 RLSB_H 0 40f
XBSDN V0 BS DVDD 0 lvl_dn
XBSDM V0B BSDUMMY DVDD 0 lvl_dn
CBS BS 0 50f


* virtual grounds as the integrators present them: 1/gm of each OTA and its capacitors
VVG1 VG1REF 0 {vg1_cm}
VVG2 VG2REF 0 {vg2_cm}
RG1P VG1P VG1REF 333
RG1N VG1N VG1REF 333
CG1P VG1P VG1REF 4.3p
CG1N VG1N VG1REF 4.3p
RG2P VG2P VG2REF 1k
RG2N VG2N VG2REF 1k
CG2P VG2P VG2REF 1.75p
CG2N VG2N VG2REF 1.75p

.csparam period_s={period}
.csparam cycles_n={cycles}
.csparam tstop_s={tstop}
.csparam half_avdd={vdd/2}
.csparam half_dvdd={dvdd/2}

.control
set num_threads=1
set numdgt=10
save v(clk) v(ck) v(ckd) v(cmp) v(cmpb) v(xdac.a0) v(xdac.b0)
tran 0.1n $&tstop_s 0 5n uic

* edges of the two cycles after the start, against the bench clock
* The decision alternates, so one cycle has a rising and one a falling V0.
let n = 2
while n <= cycles_n
  let from = (n - 0.2) * period_s
  meas tran clk$&n when v(clk)=$&half_dvdd rise=1 from=$&from
  meas tran ck$&n when v(ck)=$&half_avdd rise=1 from=$&from
  meas tran ckd$&n when v(ckd)=$&half_avdd rise=1 from=$&from
  meas tran split$&n when v(cmp)=v(cmpb) cross=1 from=$&from
  meas tran tap$&n when v(xdac.a0)=v(xdac.b0) cross=1 from=$&from
  let sample_$&n = ck$&n - clk$&n
  let decide_$&n = split$&n - ck$&n
  let retime_$&n = ckd$&n - clk$&n
  let dac_$&n = tap$&n - clk$&n
  print sample_$&n decide_$&n retime_$&n dac_$&n
  let n = n + 1
end
.endc
.end
