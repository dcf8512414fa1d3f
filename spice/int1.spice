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

* reset switches across C1
XSnp VGP RST_H X1N AVSS sg13_hv_nmos w=2u l=0.45u ng=1
XSpp VGP RSTB_H X1N AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XSnn VGN RST_H X1P AVSS sg13_hv_nmos w=2u l=0.45u ng=1
XSpn VGN RSTB_H X1P AVDD sg13_hv_pmos w=2u l=0.45u ng=1

.ends int1
