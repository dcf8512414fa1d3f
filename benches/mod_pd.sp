orpine_sigma power-down current with the clock running
* the routed sequencer as the kit's standard cells, so its DVDD current counts
.include $ROOT/spice/wake_seq_cells.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/orpine_sigma.spice

.param period=325.52n
.param tsettle=20u
.param tavg=10u

* supplies ramp from zero with PD high
* The run starts from all nodes at 0 V, so no latch is left where a failed
* operating point would put it.
VAVDD AVDD 0 pwl(0 0 0.2u {vdd})
VDVDD DVDD 0 pwl(0 0 0.2u {dvdd})

* input at mid-scale through 1 kohm a side
* The input and the references ramp with AVDD, as in mod: at full value from the start
* they forward-bias the switch wells while AVDD is low.
VINP SRCP 0 pwl(0 0 0.2u 1.5)
VINN SRCN 0 pwl(0 0 0.2u 1.5)
RSP SRCP INP 1k
RSN SRCN INN 1k

* references through 100 ohm
VREFP REFP_SRC 0 pwl(0 0 0.2u 2.0)
VREFN REFN_SRC 0 pwl(0 0 0.2u 1.0)
RRP REFP_SRC VREFP 100
RRN REFN_SRC VREFN 100

* clock running, PD held high
VCLK CLK_SRC 0 pulse(0 {dvdd} 0 1n 1n {period/2 - 1n} {period})
RCLK CLK_SRC CLK 50
VPD PD_SRC 0 pwl(0 0 0.2u {dvdd})
RPD PD_SRC PD 50

* VPACE only sets time points: a corner every 2 ns over the supply ramp holds the step
* there near 2 ns. With the 5 ns maximum step from the start, Newton stopped 50 ns into
* the ramp at tt and 95 C, at the input, with or without the ramped sources.
VPACE PACE 0 pulse(0 1 0 2n 2n 1p 4n 50)
RPACE PACE 0 1k

CBS BS 0 50f
CRDY READY 0 50f

XDUT AVDD 0 DVDD 0 INP INN VREFP VREFN CLK PD BS READY orpine_sigma

.csparam tsettle_s={tsettle}
.csparam tend_s={tsettle + tavg}

* Loosen reltol and use KLU for the whole circuit. At 1e-4 the mod run at tt
* and +0.5 FS took 59 minutes of one core, and at 1e-3 it gave the same bits.
* KLU cut a 6 us run from 202 to 156 s.
.options reltol=1e-3 klu

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vinp) i(vinn) i(vclk) i(vpd)
* settle the logic in transient: a failed operating point leaves latches undefined
tran 1n $&tend_s 0 5n uic
meas tran avdd avg i(vavdd) from=$&tsettle_s to=$&tend_s
meas tran dvdd avg i(vdvdd) from=$&tsettle_s to=$&tend_s
meas tran refp avg i(vrefp) from=$&tsettle_s to=$&tend_s
meas tran refn avg i(vrefn) from=$&tsettle_s to=$&tend_s
meas tran inp avg i(vinp) from=$&tsettle_s to=$&tend_s
meas tran inn avg i(vinn) from=$&tsettle_s to=$&tend_s
meas tran clk avg i(vclk) from=$&tsettle_s to=$&tend_s
meas tran pd avg i(vpd) from=$&tsettle_s to=$&tend_s

* every pin that a bench source feeds counts, drawn or returned
let iavdd_ua = abs(avdd) * 1e6
let idvdd_ua = abs(dvdd) * 1e6
let iref_ua = (abs(refp) + abs(refn)) * 1e6
let iin_ua = (abs(inp) + abs(inn)) * 1e6
let ipin_ua = (abs(clk) + abs(pd)) * 1e6
let idd_ua = iavdd_ua + idvdd_ua + iref_ua + iin_ua + ipin_ua
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "iref_ua = $&iref_ua"
echo "iin_ua = $&iin_ua"
echo "ipin_ua = $&ipin_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
