orpine_sigma DAC tap edge timing against data history
.include $ROOT/spice/fir_dac.spice

.param period=325.52n
.param nbits=28
.param trls={2.5*period}
.param tstop={(nbits + 0.5)*period}

* supplies ramp from zero
* Newton finds no operating point for the clocked latches at tt and ss_cold, so
* the run starts from all nodes at 0 V like the whole-circuit benches.
VAVDD AVDD 0 pwl(0 0 0.2u {vdd})
VDVDD DVDD 0 pwl(0 0 0.2u {dvdd})

* references through 100 ohm
VREFP REFP_SRC 0 2.0
VREFN REFN_SRC 0 1.0
RRP REFP_SRC VREFP 100
RRN REFN_SRC VREFN 100

* clock through 50 ohm, power-down low
VCLK CLK_SRC 0 pulse(0 {dvdd} 0 1n 1n {period/2 - 1n} {period})
RCLK CLK_SRC CLK 50
VPD PD_SRC 0 0
RPD PD_SRC PD 50
XPDUP PD PD_H PDB_H DVDD AVDD 0 lvl_up
XCLK CLK PD_H PDB_H CK CKD CKDB AVDD 0 DVDD 0 clk_gen

* delay line released in the low half of cycle 2
VRLS RLS_SRC 0 pwl(0 0 {trls} 0 {trls + 1n} {dvdd})
RRLS RLS_SRC RLS 50
XRLSUP RLS RLS_H RLSB_H DVDD AVDD 0 lvl_up

* fixed PRBS7 pattern on q, +-20 mV about 1.95 V, set up in the low half before each CK edge
* bits 1101010011111010000111000100
VQD QD 0 pwl(0 0.02 569.7n 0.02 571.7n -0.02 895.2n -0.02 897.2n 0.02
+ 1220.7n 0.02 1222.7n -0.02 1546.2n -0.02 1548.2n 0.02 1871.7n 0.02 1873.7n -0.02
+ 2522.8n -0.02 2524.8n 0.02 4150.4n 0.02 4152.4n -0.02 4475.9n -0.02 4477.9n 0.02
+ 4801.4n 0.02 4803.4n -0.02 6103.5n -0.02 6105.5n 0.02 7080.1n 0.02 7082.1n -0.02
+ 8056.6n -0.02 8058.6n 0.02 8382.1n 0.02 8384.1n -0.02)
BQP QPS 0 V=1.95 + 0.5*v(QD)
BQN QNS 0 V=1.95 - 0.5*v(QD)
RQP QPS QP 2k
RQN QNS QN 2k
CQP QP 0 0.3p
CQN QN 0 0.3p

XCMP QP QN CK PD_H CMP CMPB AVDD 0 comp_sa
XRET CMP CKD CKDB 0 RLSB_H V0 V0B AVDD 0 dff_ms
XDAC V0 V0B CKD CKDB RLS_H RLSB_H PDB_H PD_H VREFP VREFN VG1P VG1N VG2P VG2N AVDD 0 fir_dac

* top-level wire loads and the bitstream shifter, as in orpine_sigma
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

* virtual grounds as the integrators in their loop present them: 1/gm of the OTA to 1.5 V,
* with the integrating capacitors to a quiet output
VVG VGREF 0 1.5
RG1P VG1P VGREF 333
RG1N VG1N VGREF 333
CG1P VG1P VGREF 4.3p
CG1N VG1N VGREF 4.3p
RG2P VG2P VGREF 1k
RG2N VG2N VGREF 1k
CG2P VG2P VGREF 1.75p
CG2N VG2N VGREF 1.75p

.csparam period_s={period}
.csparam nbits_n={nbits}
.csparam tstop_s={tstop}
.csparam half_v={vdd/2}

.control
set num_threads=1
save v(ckd) v(vg1p) v(vg1n) v(xdac.a0) v(xdac.b0) v(xdac.a1) v(xdac.b1) v(xdac.a2) v(xdac.b2)
+ v(xdac.a3) v(xdac.b3)
tran 50p $&tstop_s 0 0.25n uic

* differential current of each FIR tap where it enters int1, in uA of the 500 kohm arm
* Each arm is one rppd piece, so its resistive current is the drop across it over 500 kohm.
let i0 = ((v(xdac.b0) - v(vg1p)) - (v(xdac.a0) - v(vg1n))) / 500e-3
let i1 = ((v(xdac.b1) - v(vg1p)) - (v(xdac.a1) - v(vg1n))) / 500e-3
let i2 = ((v(xdac.b2) - v(vg1p)) - (v(xdac.a2) - v(vg1n))) / 500e-3
let i3 = ((v(xdac.b3) - v(vg1p)) - (v(xdac.a3) - v(vg1n))) / 500e-3

let nfail = 0
let k = 0
while k < 4
  let dmin$&k = 1
  let dmax$&k = -1
  let nedge$&k = 0
  let k = k + 1
end

let n = 4
echo "measuring cycles 4 to $&nbits_n"
while n < nbits_n
  let tfrom = (n - 0.2) * period_s
  let tckd = -1
  meas tran tckd when v(ckd)=$&half_v rise=1 from=$&tfrom
  if tckd < 0
    let nfail = nfail + 1
  else
    let tb = tckd - 0.5e-9
    let ta = tckd + 300e-9
    let tz = tckd + 100e-9
    let k = 0
    while k < 4
      let ib = 0
      let ia = 0
      meas tran ib find i$&k at=$&tb
      meas tran ia find i$&k at=$&ta
      * count an edge only where the settled current changed sign
      if ib * ia < 0
        let mid = (ib + ia) / 2
        let tc = -1
        meas tran tc when i$&k=$&mid cross=1 from=$&tckd to=$&tz
        if tc < 0
          let nfail = nfail + 1
        else
          let d = tc - tckd
          let dps = d * 1e12
          echo "cycle $&n tap $&k from $&ib uA: $&dps ps after CKD"
          if d < dmin$&k
            let dmin$&k = d
          end
          if d > dmax$&k
            let dmax$&k = d
          end
          let nedge$&k = nedge$&k + 1
        end
      end
      let k = k + 1
    end
  end
  let n = n + 1
end

* report each tap, then the worst
let worst = 0
let k = 0
while k < 4
  let s = (dmax$&k - dmin$&k) * 1e12
  let dl = (dmax$&k + dmin$&k) * 0.5e9
  let nedges = nedge$&k
  echo "tap $&k: $&nedges edges, delay $&dl ns, spread $&s ps"
  if nedges < 2
    let nfail = nfail + 1
  end
  if s > worst
    let worst = s
  end
  let k = k + 1
end
* leave the figure out after a missed edge, so the row fails
echo "failed_measures = $&nfail"
if nfail = 0
  echo "spread_ps = $&worst"
else
  echo "spread_ps not measured"
end
.endc
.end
