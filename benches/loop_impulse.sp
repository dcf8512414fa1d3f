orpine_sigma sampled loop impulse response of the filter and both DACs
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/fir_dac.spice

.param period=325.52n
* volts of q per side for l = 1 and a 1 V reference span, as printed by orpine.coefficients
.param scale=0.15165
* release about where the sequencer releases the macro, the flipped bit 9.5 cycles later
.param trls={37.5*period}
.param npulse=47
.param tstop={(npulse + 9)*period}

* supplies ramp from zero
* Two copies of the loop in power-down have no operating point that Newton
* finds, so the run starts from all nodes at 0 V and powers up instead.
VAVDD AVDD 0 pwl(0 0 0.2u {vdd})
VDVDD DVDD 0 pwl(0 0 0.2u {dvdd})

* both copies see the same input at mid-scale, 1 kohm a side
VIN SRC 0 1.5
RSAP SRC INAP 1k
RSAN SRC INAN 1k
RSBP SRC INBP 1k
RSBN SRC INBN 1k

* references a quarter of the full span apart
* A full 1 V span drives copy B's q out of OTA2's output range from l[6] on. The loop is
* linear in the span, so l is divided by it.
.param vspan=0.25
VREFP REFP_SRC 0 {1.5 + vspan/2}
VREFN REFN_SRC 0 {1.5 - vspan/2}
RRP REFP_SRC VREFP 100
RRN REFN_SRC VREFN 100

* clock, power-down released at 1 us
VCLK CLK_SRC 0 pulse(0 {dvdd} 0 1n 1n {period/2 - 1n} {period})
RCLK CLK_SRC CLK 50
VPD PD_SRC 0 pwl(0 0 0.2u {dvdd} 1u {dvdd} {1u + 1n} 0)
RPD PD_SRC PD 50
VRLS RLS_SRC 0 pwl(0 0 {trls} 0 {trls + 1n} {dvdd})
RRLS RLS_SRC RLS 50

XPDUP PD PD_H PDB_H DVDD AVDD 0 lvl_up
XBIAS PD_H PDB_H BG_H VBN VCN VCP VBP VCMO AVDD 0 bias_bm
XRLSUP RLS RLS_H RLSB_H DVDD AVDD 0 lvl_up
XCLK CLK PD_H PDB_H CK CKD CKDB AVDD 0 DVDD 0 clk_gen

* comparator replaced by data on the retiming input: +1 on odd bits, changing mid-cycle
VDA DA_SRC 0 pulse(0 {vdd} {period/2} 1n 1n {period - 1n} {2*period})
RDA DA_SRC DA 1k
* copy B flips bit npulse only: a notch in series with the same pattern
VDB1 DB_MID 0 pulse(0 {vdd} {period/2} 1n 1n {period - 1n} {2*period})
VDB2 DB_SRC DB_MID pwl(0 0 {(npulse - 0.5)*period} 0 {(npulse - 0.5)*period + 1n} {-vdd}
+ {(npulse + 0.5)*period} {-vdd} {(npulse + 0.5)*period + 1n} 0)
RDB DB_SRC DB 1k

* copy A
XRETA DA CKD CKDB 0 RLSB_H VA VAB AVDD 0 dff_ms
XDACA VA VAB CKD CKDB RLS_H RLSB_H PDB_H PD_H VREFP VREFN VG1AP VG1AN VG2AP VG2AN AVDD 0 fir_dac
XINT1A INAP INAN VG1AP VG1AN X1AP X1AN X1AP X1AN RLSB_H RLS_H VBN VCN VCP VBP VCMO AVDD 0 int1
XINT2A X1AP X1AN VG2AP VG2AN QAP QAN QAP QAN RLSB_H RLS_H VBN VCN VCP VBP VCMO AVDD 0 int2
XCMPA QAP QAN CK PD_H CAP CAN AVDD 0 comp_sa

* copy B
XRETB DB CKD CKDB 0 RLSB_H VB VBB AVDD 0 dff_ms
XDACB VB VBB CKD CKDB RLS_H RLSB_H PDB_H PD_H VREFP VREFN VG1BP VG1BN VG2BP VG2BN AVDD 0 fir_dac
XINT1B INBP INBN VG1BP VG1BN X1BP X1BN X1BP X1BN RLSB_H RLS_H VBN VCN VCP VBP VCMO AVDD 0 int1
XINT2B X1BP X1BN VG2BP VG2BN QBP QBN QBP QBN RLSB_H RLS_H VBN VCN VCP VBP VCMO AVDD 0 int2
XCMPB QBP QBN CK PD_H CBP CBN AVDD 0 comp_sa

.csparam period_s={period}
.csparam scale_v={scale}
.csparam npulse_n={npulse}
.csparam tstop_s={tstop}
.csparam vdd_v={vdd}
.csparam vspan_v={vspan}

.control
set num_threads=1
save v(ck) v(qap) v(qan) v(qbp) v(qbn) v(x1ap) v(x1an) v(vcmo)
* 2 ns maximum step: against 1 ns at tt, l[1..8] moved by at most 0.015 % and the run took
* 11 % less CPU (side by side with the release at 40.5 cycles)
tran 0.5n $&tstop_s 0 2n uic

* the comparator's sampling instant is the CK edge inside the macro
let tfind = (npulse_n - 0.5) * period_s
let half = vdd_v / 2
meas tran tedge when v(ck)=$&half rise=1 td=$&tfind
let qdiff = (v(qbp) - v(qbn)) - (v(qap) - v(qan))
let worst = 0

* check both output common modes at the flip
meas tran x1cm find v(x1ap) at=$&tedge
meas tran x1cmn find v(x1an) at=$&tedge
meas tran qcm find v(qap) at=$&tedge
meas tran qcmn find v(qan) at=$&tedge
meas tran vcmo_v find v(vcmo) at=$&tedge
let x1_offset = (x1cm + x1cmn) / 2 - vcmo_v
let q_offset = (qcm + qcmn) / 2 - vcmo_v
echo "x1 common mode off VCMO by $&x1_offset V, q by $&q_offset V"
if abs(x1_offset) > 0.1 or abs(q_offset) > 0.1
  echo "common mode not settled at the flip"
  let worst = 100
end

let n = 1
while n <= 8
  let tsample = tedge + n * period_s
  meas tran qs find qdiff at=$&tsample
  let l = qs / 2 / scale_v / vspan_v
  let err = 100 * abs(l / (n + 1) - 1)
  echo "l$&n = $&l"
  if err > worst
    let worst = err
  end
  let n = n + 1
end
echo "error_pct = $&worst"
.endc
.end
