* Second integrator and feed-forward sum

.subckt int2 X1P X1N VGP VGN OUTP OUTN QP QN RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD AVSS

* OUTP and QP are one net, joined one level up, where the loop benches break it.

* R2, 1.255 Mohm in eight segments
XR2pa X1P r2p1 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2pb r2p1 r2p2 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2pc r2p2 r2p3 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2pd r2p3 r2p4 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2pe r2p4 r2p5 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2pf r2p5 r2p6 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2pg r2p6 r2p7 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2ph r2p7 VGP AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2na X1N r2n1 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2nb r2n1 r2n2 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2nc r2n2 r2n3 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2nd r2n3 r2n4 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2ne r2n4 r2n5 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2nf r2n5 r2n6 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2ng r2n6 r2n7 AVSS rppd w=0.5e-6 l=308.49e-6 b=0
XR2nh r2n7 VGN AVSS rppd w=0.5e-6 l=308.49e-6 b=0

* feed-forward capacitors, 0.75 pF
XCffp X1P VGP cap_cmim w=22.31e-6 l=22.31e-6
XCffn X1N VGN cap_cmim w=22.31e-6 l=22.31e-6

* amplifier and common-mode feedback
Xota VGP VGN OUTP OUTN CMC VBN VCN VCP VBP AVDD AVSS ota_tc2
Xcmfb QP QN VCMO CMC VBN RSTB_H AVDD AVSS cmfb_rd

* integrating capacitors, 1.0 pF
XC2p VGP QN cap_cmim w=25.77e-6 l=25.77e-6
XC2n VGN QP cap_cmim w=25.77e-6 l=25.77e-6

* reset switches: the outputs shorted together and the virtual grounds shorted together
* This zeroes the differential charge of both C2 and leaves every node at its operating
* common mode: the CMFB holds QP and QN at VCMO and the resistor networks hold the virtual
* grounds at theirs. Switches across each C2 would tie the OTA inputs to its output common
* mode, above the inputs' own, with the input pair in triode and the CM loop short of gain,
* so q started up to 98 mV off VCMO at READY (ff_hot).
* 2/0.45 um pairs, 1.4 kohm on at 1.5 V and 2.3 to 4.0 kohm at 2.0 to 2.3 V (tt, 3.3 V, op of
* the pair alone): under 0.5 % of R2 (1.25 Mohm), far under the OTA's output resistance.
XSgn VGP RST_H VGN AVSS sg13_hv_nmos w=2u l=0.45u ng=1
XSgp VGP RSTB_H VGN AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XSon QN RST_H QP AVSS sg13_hv_nmos w=2u l=0.45u ng=1
XSop QN RSTB_H QP AVDD sg13_hv_pmos w=2u l=0.45u ng=1

.ends int2
