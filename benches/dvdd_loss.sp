orpine_sigma losing DVDD while converting
.include $ROOT/spice/wake_seq.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/orpine_sigma.spice

.param vin=0.5
.param period=325.52n
.param tpd=1u
.param tloss={tpd + 15u}
.param tedge=50n
.param tlost=10u
.param treturn={tloss + tedge + tlost}
.param tstop={treturn + tedge + 20u}

* supplies ramp from zero with PD high, then DVDD drops for 10 us while converting
VAVDD AVDD 0 pwl(0 0 0.2u {vdd})
VDVDD DVDD 0 pwl(0 0 0.2u {dvdd} {tloss} {dvdd} {tloss + tedge} 0 {treturn} 0 {treturn + tedge} {dvdd})

* input through 1 kohm a side, 1.5 V common mode
* The input and the references ramp with AVDD, as the datasheet asks: applied at full
* value from the start, they stopped the run 68 ns into the ramp at tt.
VINP SRCP 0 pwl(0 0 0.2u {1.5 + vin/2})
VINN SRCN 0 pwl(0 0 0.2u {1.5 - vin/2})
RSP SRCP INP 1k
RSN SRCN INN 1k

* references through 100 ohm
VREFP REFP_SRC 0 pwl(0 0 0.2u 2.0)
VREFN REFN_SRC 0 pwl(0 0 0.2u 1.0)
RRP REFP_SRC VREFP 100
RRN REFN_SRC VREFN 100

* clock from a driver on DVDD, so it stops with DVDD
VCLK CLK_RUN 0 pulse(0 1 0 1n 1n {period/2 - 1n} {period})
BCLK CLK_SRC 0 V = v(CLK_RUN) * v(DVDD)
RCLK CLK_SRC CLK 50
VPD PD_SRC 0 pwl(0 0 0.2u {dvdd} {tpd} {dvdd} {tpd + 1n} 0)
RPD PD_SRC PD 50

CBS BS 0 50f
CRDY READY 0 50f

XDUT AVDD 0 DVDD 0 INP INN VREFP VREFN CLK PD BS READY orpine_sigma

.csparam period_s={period}
.csparam tloss_s={tloss}
.csparam tavg_s={tloss + 1u}
.csparam treturn_s={treturn}
.csparam tstop_s={tstop}
.csparam half_dvdd={dvdd/2}
.csparam half_vdd={vdd/2}

.options reltol=1e-3 klu

.control
set num_threads=1
save v(ready) i(vavdd) v(xdut.pd_h) v(xdut.rls_h)
tran 0.5n $&tstop_s 0 2n uic
let nfail = 0

* find power-down forced after the loss
let tforced = -1
meas tran tforced when v(xdut.pd_h)=$&half_vdd rise=1 from=$&tloss_s
if tforced < 0
  let nfail = nfail + 1
else
  let pd_ns = (tforced - tloss_s) * 1e9
  echo "PD_H rises $&pd_ns ns after DVDD starts to fall"
end
let tcleared = -1
meas tran tcleared when v(xdut.rls_h)=$&half_vdd fall=1 from=$&tloss_s
if tcleared < 0
  let nfail = nfail + 1
end

* average AVDD current after the first 1 us of the loss
let iloss = 1
meas tran iloss avg i(vavdd) from=$&tavg_s to=$&treturn_s
if iloss > 0
  let nfail = nfail + 1
end
let loss_iavdd_ua = -iloss * 1e6

* count clock cycles from DVDD's return to READY
let tready = -1
meas tran tready when v(ready)=$&half_dvdd rise=1 from=$&treturn_s
if tready < 0
  let nfail = nfail + 1
end
let return_cycles = (tready - treturn_s) / period_s

* leave the figures out after a failed measurement, so the rows fail
echo "failed_measures = $&nfail"
if nfail = 0
  echo "loss_iavdd_ua = $&loss_iavdd_ua"
  echo "return_cycles = $&return_cycles"
else
  echo "loss figures not measured"
end

* Print the run's CPU, time points and iterations for the records
rusage all
.endc
.end
