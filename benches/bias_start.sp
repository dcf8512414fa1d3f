orpine_sigma bias start-up from a supply ramp and after power-down release
.include $ROOT/spice/wake_seq.spice

.param ramp_us=1
.param period=325.52n
.param tramp={ramp_us*1u}
.param t0=0.1u
.param tmeas1={t0 + tramp + 15u}
.param tpdon={tmeas1 + 0.5u}
.param tpdoff={tpdon + 5u}
.param tmeas2={tpdoff + 10u}
.param tstop={tpdoff + 15u}

* logic supply present, analogue supply ramps from zero, PD tied low
VDVDD DVDD 0 {dvdd}
VAVDD AVDD 0 pwl(0 0 {t0} 0 {t0 + tramp} {vdd})
VCLK CLK_SRC 0 pulse(0 {dvdd} 0 1n 1n {period/2 - 1n} {period})
RCLK CLK_SRC CLK 50
VPD PD_SRC 0 pwl(0 0 {tpdon} 0 {tpdon + 1n} {dvdd} {tpdoff} {dvdd} {tpdoff + 1n} 0)
RPD PD_SRC PD 50

XPDUP PD PD_H PDB_H DVDD AVDD 0 lvl_up
XBIAS PD_H PDB_H BG_H VBN VCN VCP VBP VCMO AVDD 0 bias_bm
XBGDN BG_H BG DVDD 0 lvl_dn
XSEQ CLK PD BG RLS READY DVDD 0 wake_seq
XRLSUP RLS RLS_H RLSB_H DVDD AVDD 0 lvl_up

* Iref copy: a replica of the reference device on VBN
XMON MON VBN 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
VMON AVDD MON 0

* bias loads as in the macro, estimated
CLBN VBN 0 0.5p
CLCN VCN 0 0.5p
CLCP VCP 0 0.5p
CLBP VBP 0 0.5p
CLCM VCMO 0 1p
CRDY READY 0 50f

.csparam tmeas1_s={tmeas1}
.csparam tmeas2_s={tmeas2}
.csparam tpdoff_s={tpdoff}
.csparam tpdon_s={tpdon}
.csparam tstop_s={tstop}
.csparam dvdd_v={dvdd}

.control
set num_threads=1
save i(vmon) i(vavdd) v(ready) v(bg) v(bg_h) v(avdd)
tran 2n $&tstop_s 0 10n
let iref = i(vmon)
meas tran ramp_iref find iref at=$&tmeas1_s
meas tran wake_iref find iref at=$&tmeas2_s
let ramp_iref_ua = ramp_iref * 1e6
let wake_iref_ua = wake_iref * 1e6
echo "ramp_iref_ua = $&ramp_iref_ua"
echo "wake_iref_ua = $&wake_iref_ua"

* READY must follow a settled Iref, both after the ramp and after the PD release
let settle = 0.9 * ramp_iref
let half = dvdd_v / 2
meas tran tset1 when iref=$&settle rise=1
meas tran trdy1 when v(ready)=$&half rise=1
let ready_lag_ramp_us = (trdy1 - tset1) * 1e6
echo "ready_lag_ramp_us = $&ready_lag_ramp_us"
meas tran tset2 when iref=$&settle rise=1 td=$&tpdoff_s
meas tran trdy2 when v(ready)=$&half rise=1 td=$&tpdoff_s
let ready_lag_wake_us = (trdy2 - tset2) * 1e6
echo "ready_lag_wake_us = $&ready_lag_wake_us"

* check the flag reads low in power-down and take the bias current there
* The window starts 3 us into power-down, after the bias nodes have discharged.
let tpd1 = tpdon_s + 3u
let tpd2 = tpdoff_s - 0.1u
meas tran pd_iavdd avg i(vavdd) from=$&tpd1 to=$&tpd2
meas tran pd_bg_max max v(bg) from=$&tpd1 to=$&tpd2
let pd_bias_ua = -pd_iavdd*1e6
echo "pd_bias_ua = $&pd_bias_ua"
echo "pd_bg_max_v = $&pd_bg_max"

* time the flag against the settled reference on the ramp
meas tran tbg1 when v(bg)=$&half rise=1
let bg_after_settle_us = (tbg1 - tset1)*1e6
echo "bg_after_settle_us = $&bg_after_settle_us"
meas tran tbg2 when v(bg)=$&half rise=1 td=$&tpdoff_s
let bg_after_wake_us = (tbg2 - tset2)*1e6
echo "bg_after_wake_us = $&bg_after_wake_us"
.endc
.end
