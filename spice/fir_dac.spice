* FIR feedback and compensation DAC

* 500 kohm arm in one piece
* Its body capacitance sits half at each end, and the coefficient derivation counts the
* half on the virtual ground.
.subckt fir_arm500k P M BODY
XR1 P M BODY rppd w=0.5e-6 l=984.34e-6 b=0
.ends fir_arm500k

.subckt fir_dac V0 V0B CKD CKDB RLS_H RLSB_H EN_H ENB_H VREFP VREFN VG1P VG1N VG2P VG2N AVDD AVSS

* delay line, reset to v[n-1..n-3] = 0, 1, 0
* The flip-flop has a set only. Stages 1 and 3 take the inverted input and swap
* their outputs, so that their set gives v = 0.
Xff1 V0B CKD CKDB AVSS RLSB_H v1b v1 AVDD AVSS dff_ms
Xff2 v1 CKD CKDB AVSS RLSB_H v2 v2b AVDD AVSS dff_ms
Xff3 v2b CKD CKDB AVSS RLSB_H v3b v3 AVDD AVSS dff_ms

* tap switches, a = VREFP and b = VREFN for v = 1
Xsw0 V0 V0B EN_H ENB_H a0 b0 VREFP VREFN AVDD AVSS dac_sw
Xsw1 v1 v1b EN_H ENB_H a1 b1 VREFP VREFN AVDD AVSS dac_sw
Xsw2 v2 v2b EN_H ENB_H a2 b2 VREFP VREFN AVDD AVSS dac_sw
Xsw3 v3 v3b EN_H ENB_H a3 b3 VREFP VREFN AVDD AVSS dac_sw

* FIR taps, negative: v = 1 puts VREFN on the VG1P side and pulls current out of it
XF0p b0 VG1P AVSS fir_arm500k
XF0n a0 VG1N AVSS fir_arm500k
XF1p b1 VG1P AVSS fir_arm500k
XF1n a1 VG1N AVSS fir_arm500k
XF2p b2 VG1P AVSS fir_arm500k
XF2n a2 VG1N AVSS fir_arm500k
XF3p b3 VG1P AVSS fir_arm500k
XF3n a3 VG1N AVSS fir_arm500k

* compensation tap 0, sign +: VREFN into the VG2P side for v = 1, 1.447 Mohm
XC0pa b0 m0p AVSS fir_arm500k
XC0pb m0p VG2P AVSS fir_arm500k
XC0na a0 m0n AVSS fir_arm500k
XC0nb m0n VG2N AVSS fir_arm500k
XC0s m0p m0n AVSS rppd w=0.5e-6 l=2179.31e-6 b=0

* compensation tap 1, sign -: VREFP into the VG2P side for v = 1, 7.162 Mohm
XC1pa a1 m1p AVSS fir_arm500k
XC1pb m1p VG2P AVSS fir_arm500k
XC1na b1 m1n AVSS fir_arm500k
XC1nb m1n VG2N AVSS fir_arm500k
XC1s m1p m1n AVSS rppd w=0.5e-6 l=155.97e-6 b=0

* compensation tap 2, sign -: VREFP into the VG2P side for v = 1, 6.921 Mohm
XC2pa a2 m2p AVSS fir_arm500k
XC2pb m2p VG2P AVSS fir_arm500k
XC2na b2 m2n AVSS fir_arm500k
XC2nb m2n VG2N AVSS fir_arm500k
XC2s m2p m2n AVSS rppd w=0.5e-6 l=166.34e-6 b=0

* compensation tap 3, sign -: VREFP into the VG2P side for v = 1, 3.656 Mohm
XC3pa a3 m3p AVSS fir_arm500k
XC3pb m3p VG2P AVSS fir_arm500k
XC3na b3 m3n AVSS fir_arm500k
XC3nb m3n VG2N AVSS fir_arm500k
XC3s m3p m3n AVSS rppd w=0.5e-6 l=370.38e-6 b=0

* wire load estimate
Cwa0 a0 AVSS 5f
Cwb0 b0 AVSS 5f
Cwa1 a1 AVSS 5f
Cwb1 b1 AVSS 5f
Cwa2 a2 AVSS 5f
Cwb2 b2 AVSS 5f
Cwa3 a3 AVSS 5f
Cwb3 b3 AVSS 5f
Cwg1p VG1P AVSS 10f
Cwg1n VG1N AVSS 10f
Cwg2p VG2P AVSS 10f
Cwg2n VG2N AVSS 10f

.ends fir_dac
