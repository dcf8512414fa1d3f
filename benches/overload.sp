orpine_sigma overload after power-down release, then a step to +0.5 FS
.include $ROOT/spice/wake_seq.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/orpine_sigma.spice

.param vin=0.5
.param period=325.52n
.param tpd=1u
.param vover=1.2
.param tstep={tpd + 13u + 64.5*period}
.param tstop={tstep + 290*period}

* supplies ramp from zero with PD high
* The run starts from all nodes at 0 V: with mismatch, Newton finds no
* operating point for the macro in power-down, where only leakage sets some nodes.
VAVDD AVDD 0 pwl(0 0 0.2u {vdd})
VDVDD DVDD 0 pwl(0 0 0.2u {dvdd})

* input through 1 kohm a side, 1.5 V common mode
* The input and the references ramp with AVDD, as sources made on AVDD do. Applied at
* full value from the start, they forward-bias the switch wells while AVDD is low, and
* Newton stopped 86 ns into the ramp.
* READY rises 11.7 to 12.7 us after release over the corners, so the input steps
* from vover to vin at least 64 cycles after it. The post script counts them.
VINP SRCP 0 pwl(0 0 0.2u {1.5 + vover/2} {tstep} {1.5 + vover/2} {tstep + 10n} {1.5 + vin/2})
VINN SRCN 0 pwl(0 0 0.2u {1.5 - vover/2} {tstep} {1.5 - vover/2} {tstep + 10n} {1.5 - vin/2})
RSP SRCP INP 1k
RSN SRCN INN 1k

* references through 100 ohm
VREFP REFP_SRC 0 pwl(0 0 0.2u 2.0)
VREFN REFN_SRC 0 pwl(0 0 0.2u 1.0)
RRP REFP_SRC VREFP 100
RRN REFN_SRC VREFN 100

* clock and power-down from the bench, 1 ns edges through 50 ohm
VCLK CLK_SRC 0 pulse(0 {dvdd} 0 1n 1n {period/2 - 1n} {period})
RCLK CLK_SRC CLK 50
VPD PD_SRC 0 pwl(0 0 0.2u {dvdd} {tpd} {dvdd} {tpd + 1n} 0)
RPD PD_SRC PD 50

* outputs loaded as by the next block
CBS BS 0 50f
CRDY READY 0 50f

XDUT AVDD 0 DVDD 0 INP INN VREFP VREFN CLK PD BS READY orpine_sigma

.csparam vin_fs={vin}
.csparam vover_fs={vover}
.csparam tstep_s={tstep}
.csparam period_s={period}
.csparam tpd_s={tpd}
.csparam tstop_s={tstop}
.csparam dvdd_v={dvdd}

* Loosen reltol and use KLU for the whole circuit. At 1e-4 the mod run at tt
* and +0.5 FS took 59 minutes of one core, and at 1e-3 it gave the same bits.
* KLU cut a 6 us run from 202 to 156 s.
.options reltol=1e-3 klu

.control
set num_threads=1
save v(bs) v(ready) v(clk) i(vavdd) i(vdvdd) v(xdut.x1p) v(xdut.x1n) v(xdut.qp) v(xdut.qn) v(xdut.vcmo)
tran 0.5n $&tstop_s 0 2n uic
let iavdd = -i(vavdd)
let idvdd = -i(vdvdd)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let q = v(xdut.qp) - v(xdut.qn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata overload.dat v(bs) v(ready) v(clk) iavdd idvdd x1 q v(xdut.x1p) v(xdut.x1n) v(xdut.qp) v(xdut.qn) v(xdut.vcmo)
let period_ns = period_s * 1e9
let t_pd_us = tpd_s * 1e6
let t_step_us = tstep_s * 1e6
echo "vin = $&vin_fs" > overload.par
echo "period_ns = $&period_ns" >> overload.par
echo "t_pd_us = $&t_pd_us" >> overload.par
echo "dvdd = $&dvdd_v" >> overload.par
echo "vover = $&vover_fs" >> overload.par
echo "t_step_us = $&t_step_us" >> overload.par

* Print the run's CPU, time points and iterations for the records
rusage all
.endc
.end
