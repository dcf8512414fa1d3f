* orpine_sigma top level

.subckt orpine_sigma AVDD AVSS DVDD DVSS INP INN VREFP VREFN CLK PD BS READY

* power-down into the analogue domain, asynchronous
XPDUP PD PD_H PDB_H DVDD AVDD AVSS lvl_up

* DVDD-absent detector
* With AVDD up and DVDD gone, both shifters would hold their last state on
* leakage for seconds. The detector forces power-down and clears the release.
XDET DVDD PDB_H RLS_H AVDD AVSS dvdd_det

* bias and its good flag
XBIAS PD_H PDB_H BG_H VBN VCN VCP VBP VCMO AVDD AVSS bias_bm
XBGDN BG_H BG DVDD DVSS lvl_dn

* wake-up sequencer
XSEQ CLK PD BG RLS READY DVDD DVSS wake_seq
XRLSUP RLS RLS_H RLSB_H DVDD AVDD AVSS lvl_up

* clocks
XCLK CLK PD_H PDB_H CK CKD CKDB AVDD AVSS DVDD DVSS clk_gen

* loop filter, held in reset until release
* Each integrator's OTA outputs join its output net here.
XINT1 INP INN VG1P VG1N X1P X1N X1P X1N RLSB_H RLS_H VBN VCN VCP VBP VCMO AVDD AVSS int1
XINT2 X1P X1N VG2P VG2N QP QN QP QN RLSB_H RLS_H VBN VCN VCP VBP VCMO AVDD AVSS int2

* quantiser and retiming, set to +1 until release
XCMP QP QN CK PD_H CMP CMPB AVDD AVSS comp_sa
XRET CMP CKD CKDB AVSS RLSB_H V0 V0B AVDD AVSS dff_ms

* FIR and compensation DACs, switches open in power-down
XDAC V0 V0B CKD CKDB RLS_H RLSB_H PDB_H PD_H VREFP VREFN VG1P VG1N VG2P VG2N AVDD AVSS fir_dac

* bitstream out, with a dummy shifter on V0B
* V0B carries the same wire and shifter load as V0 so that the two gates of the
* tap-0 switches see equal edges.
XBSDN V0 BS DVDD DVSS lvl_dn
XBSDM V0B BSDUMMY DVDD DVSS lvl_dn

* wire load estimates
CW1 V0 AVSS 20f
CW1B V0B AVSS 20f
CW6 BSDUMMY DVSS 5f
CW2 CKD AVSS 30f
CW3 CKDB AVSS 30f
CW4 RLS_H AVSS 40f
CW5 RLSB_H AVSS 40f

.ends orpine_sigma
