* First integrator

.subckt int1 INP INN VGP VGN OUTP OUTN X1P X1N RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD AVSS

* input resistors
XRinp INP VGP AVSS rppd w=0.5e-6 l=245.88e-6 b=0
XRinn INN VGN AVSS rppd w=0.5e-6 l=245.88e-6 b=0

* amplifier and common-mode feedback
Xota VGP VGN OUTP OUTN CMC VBN VCN VCP VBP AVDD AVSS ota_tc
Xcmfb X1P X1N VCMO CMC VBN RSTB_H AVDD AVSS cmfb_rd

* integrating capacitors, 4.3 pF
XC1p VGP X1N cap_cmim w=53.49e-6 l=53.49e-6
XC1n VGN X1P cap_cmim w=53.49e-6 l=53.49e-6

* reset switches: the outputs shorted together and the virtual grounds shorted together
* This zeroes the differential charge of both C1 and leaves every node at its operating
* common mode: the CMFB holds X1P and X1N at VCMO and the resistor networks hold the virtual
* grounds at theirs. Switches across each C1 would tie the OTA inputs to its output common
* mode, about 0.5 V above the inputs' own, with the input pair in triode and the CM loop
* short of gain, so x1 started up to 83 mV off VCMO at READY (ff_hot).
* 2/0.45 um pairs, 1.4 kohm on at 1.5 V and 2.3 to 4.0 kohm at 2.0 to 2.3 V (tt, 3.3 V, op of
* the pair alone): under 3 % of R_in in parallel with the FIR taps (62.5 kohm), far under
* the OTA's output resistance.
XSgn VGP RST_H VGN AVSS sg13_hv_nmos w=2u l=0.45u ng=1
XSgp VGP RSTB_H VGN AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XSon X1N RST_H X1P AVSS sg13_hv_nmos w=2u l=0.45u ng=1
XSop X1N RSTB_H X1P AVDD sg13_hv_pmos w=2u l=0.45u ng=1

.ends int1
