orpine_sigma whole circuit from power-down release, DC input
.include $ROOT/spice/wake_seq.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/orpine_sigma.spice

.param period=325.52n
.param tpd=1u
.param nafter=292
.param tstop={tpd + 20u + nafter*period}

* supplies ramp from zero with PD high
* The run starts from all nodes at 0 V: with mismatch, Newton finds no
* operating point for the macro in power-down, where only leakage sets some nodes.
VAVDD AVDD 0 pwl(0 0 0.2u {vdd})
VDVDD DVDD 0 pwl(0 0 0.2u {dvdd})

* input through 1 kohm a side, 1.5 V common mode
* The input and the references ramp with AVDD, as sources made on AVDD do. Applied at
* full value from the start, they forward-bias the switch wells while AVDD is low, and
* Newton stopped 86 ns into the ramp.
VINP SRCP 0 pwl(0 0 0.2u {1.5 + vin/2})
VINN SRCN 0 pwl(0 0 0.2u {1.5 - vin/2})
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

* Time points only: these three sources drive nothing but their own resistors. Their
* corners are breakpoints, where ngspice lands a step and starts again from a short one.
* The delayed-clock edges come about 10 ns after each CLK edge and have no breakpoint of
* their own. With trtol 3 and corners at 7 and 9 ns alone, Newton stopped with
* 'timestep too small' on the falling delayed-clock edge in the first 5 us at ss_cold, at
* each input tried. Corners every 2 ns from 7 to 13 ns after each CLK edge hold the step
* short over those edges.
VPACE PACE 0 pulse(0 1 7n 2n 2n {period/2 - 4n} {period})
RPACE PACE 0 1k
VPACE2 PACE2 0 pulse(0 1 11n 2n 2n {period/2 - 4n} {period})
RPACE2 PACE2 0 1k
* A corner every 2 ns over the supply ramp: without it, with a 10 ns maximum step, Newton
* stopped 109 ns into the ramp at tt with trtol 3 (44 ns with trtol 7).
VRPACE RPACE 0 pulse(0 1 0 2n 2n 1p 4n 50)
RRPACE RPACE 0 1k

* outputs loaded as by the next block
CBS BS 0 50f
CRDY READY 0 50f

XDUT AVDD 0 DVDD 0 INP INN VREFP VREFN CLK PD BS READY orpine_sigma

.csparam vin_fs={vin}
.csparam period_s={period}
.csparam tpd_s={tpd}
.csparam tstop_s={tstop}
.csparam nafter_n={nafter}
.csparam dvdd_v={dvdd}

* Loosen reltol and use KLU for the whole circuit. At 1e-4 the mod run at tt
* and +0.5 FS took 59 minutes of one core, and at 1e-3 it gave the same bits.
* KLU cut a 6 us run from 202 to 156 s.
* ngspice sets trtol to 1 for the d_cosim bridges. Keep it there, with the pacing sources
* above and a 5 ns maximum step: with both integrators extracted, xtrtol=2 stopped three of
* the 14 runs with 'timestep too small' (ff_hot 0 FS, ss_cold +0.5 FS, a mismatch sample at
* tt), for 20 % less CPU (doc/design_notes.rst, Whole-circuit CPU).
.options reltol=1e-3 klu

.control
set num_threads=1
save v(bs) v(ready) v(clk) i(vavdd) i(vdvdd) v(xdut.x1p) v(xdut.x1n) v(xdut.qp) v(xdut.qn) v(xdut.vcmo)
* The rows read 288 cycles after READY. tstop leaves room for READY up to 20 us after
* the release; the run pauses when READY rises and ends nafter cycles after it. The
* threshold sits above the bridge's 0.5 DVDD for an unknown level at the start.
let v_ready_hi = 0.8 * dvdd_v
stop when v(ready) > $&v_ready_hi
tran 0.5n $&tstop_s 0 5n uic
let t_pause = vecmax(time)
if t_pause < tstop_s - 1n
  let t_end = t_pause + nafter_n * period_s
  delete all
  stop when time > $&t_end
  resume
end
let iavdd = -i(vavdd)
let idvdd = -i(vdvdd)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let q = v(xdut.qp) - v(xdut.qn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mod.dat v(bs) v(ready) v(clk) iavdd idvdd x1 q v(xdut.x1p) v(xdut.x1n) v(xdut.qp) v(xdut.qn) v(xdut.vcmo)
let period_ns = period_s * 1e9
let t_pd_us = tpd_s * 1e6
echo "vin = $&vin_fs" > mod.par
echo "period_ns = $&period_ns" >> mod.par
echo "t_pd_us = $&t_pd_us" >> mod.par
echo "dvdd = $&dvdd_v" >> mod.par

* Print the run's CPU, time points and iterations for the records
rusage all
.endc
.end
