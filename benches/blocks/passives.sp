passive two-ports into held virtual grounds

.include $ROOT/spice/fir_dac.spice
.include operating.spice

* Each two-port appears twice. The transfer copy is driven at its source end with
* the virtual-ground end held, and the sink copy the other way round. Paths with
* a shunt between the two sides are driven differentially, 0.5 V a side.

VAVDD AVDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VD D 0 {vdd}
VDB DB 0 0
VVG1 VG1 0 {vg1_cm}
VVG2 VG2 0 {vg2_cm}

* input resistor
VINT IN_T 0 {in_cm} ac 1
XRINT IN_T INT_G 0 rppd w={rin_w} l={rin_l} b=0
VINTH INT_G VG1 0
VINS IN_S 0 {in_cm}
XRINS IN_S INS_G 0 rppd w={rin_w} l={rin_l} b=0
VINSH INS_G VG1 0 ac 1

* FIR tap: switch on, one arm a side
VFTP FT_P 0 2.0 ac 0.5
VFTN FT_N 0 1.0 ac 0.5 180
XSWFT D DB EN ENB FT_A FT_B FT_P FT_N AVDD 0 dac_sw
XFTA FT_A FT_GN 0 fir_arm500k
XFTB FT_B FT_GP 0 fir_arm500k
VFTHP FT_GP VG1 0
VFTHN FT_GN VG1 0
VFSP FS_P 0 2.0
VFSN FS_N 0 1.0
XSWFS D DB EN ENB FS_A FS_B FS_P FS_N AVDD 0 dac_sw
XFSA FS_A FS_GN 0 fir_arm500k
XFSB FS_B FS_GP 0 fir_arm500k
VFSHP FS_GP VG1 0 ac 0.5 180
VFSHN FS_GN VG1 0 ac 0.5

* R2, eight segments from x1
VR2T R2T_0 0 {x1_cm} ac 1
XR2T1 R2T_0 R2T_1 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2T2 R2T_1 R2T_2 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2T3 R2T_2 R2T_3 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2T4 R2T_3 R2T_4 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2T5 R2T_4 R2T_5 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2T6 R2T_5 R2T_6 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2T7 R2T_6 R2T_7 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2T8 R2T_7 R2T_G 0 rppd w=0.5e-6 l=308.49e-6 b=0
VR2TH R2T_G VG2 0
VR2S R2S_0 0 {x1_cm}
XR2S1 R2S_0 R2S_1 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2S2 R2S_1 R2S_2 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2S3 R2S_2 R2S_3 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2S4 R2S_3 R2S_4 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2S5 R2S_4 R2S_5 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2S6 R2S_5 R2S_6 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2S7 R2S_6 R2S_7 0 rppd w=0.5e-6 l=308.49e-6 b=0
XR2S8 R2S_7 R2S_G 0 rppd w=0.5e-6 l=308.49e-6 b=0
VR2SH R2S_G VG2 0 ac 1

* compensation taps: switch on, two arms a side and the shunt, as in fir_dac
.subckt comp_tap P N GP GN EN ENB AVDD AVSS shunt_l=0
XSW AVDD AVSS EN ENB A B P N AVDD AVSS dac_sw
XPA A MP AVSS fir_arm500k
XPB MP GN AVSS fir_arm500k
XNA B MN AVSS fir_arm500k
XNB MN GP AVSS fir_arm500k
XS MP MN AVSS rppd w=0.5e-6 l={shunt_l} b=0
.ends comp_tap

VC0TP C0T_P 0 2.0 ac 0.5
VC0TN C0T_N 0 1.0 ac 0.5 180
XC0T C0T_P C0T_N C0T_GP C0T_GN EN ENB AVDD 0 comp_tap shunt_l=2179.31e-6
VC0THP C0T_GP VG2 0
VC0THN C0T_GN VG2 0
VC0SP C0S_P 0 2.0
VC0SN C0S_N 0 1.0
XC0S C0S_P C0S_N C0S_GP C0S_GN EN ENB AVDD 0 comp_tap shunt_l=2179.31e-6
VC0SHP C0S_GP VG2 0 ac 0.5 180
VC0SHN C0S_GN VG2 0 ac 0.5

VC1TP C1T_P 0 2.0 ac 0.5
VC1TN C1T_N 0 1.0 ac 0.5 180
XC1T C1T_P C1T_N C1T_GP C1T_GN EN ENB AVDD 0 comp_tap shunt_l=155.97e-6
VC1THP C1T_GP VG2 0
VC1THN C1T_GN VG2 0
VC1SP C1S_P 0 2.0
VC1SN C1S_N 0 1.0
XC1S C1S_P C1S_N C1S_GP C1S_GN EN ENB AVDD 0 comp_tap shunt_l=155.97e-6
VC1SHP C1S_GP VG2 0 ac 0.5 180
VC1SHN C1S_GN VG2 0 ac 0.5

VC2TP C2T_P 0 2.0 ac 0.5
VC2TN C2T_N 0 1.0 ac 0.5 180
XC2T C2T_P C2T_N C2T_GP C2T_GN EN ENB AVDD 0 comp_tap shunt_l=166.34e-6
VC2THP C2T_GP VG2 0
VC2THN C2T_GN VG2 0
VC2SP C2S_P 0 2.0
VC2SN C2S_N 0 1.0
XC2S C2S_P C2S_N C2S_GP C2S_GN EN ENB AVDD 0 comp_tap shunt_l=166.34e-6
VC2SHP C2S_GP VG2 0 ac 0.5 180
VC2SHN C2S_GN VG2 0 ac 0.5

VC3TP C3T_P 0 2.0 ac 0.5
VC3TN C3T_N 0 1.0 ac 0.5 180
XC3T C3T_P C3T_N C3T_GP C3T_GN EN ENB AVDD 0 comp_tap shunt_l=370.38e-6
VC3THP C3T_GP VG2 0
VC3THN C3T_GN VG2 0
VC3SP C3S_P 0 2.0
VC3SN C3S_N 0 1.0
XC3S C3S_P C3S_N C3S_GP C3S_GN EN ENB AVDD 0 comp_tap shunt_l=370.38e-6
VC3SHP C3S_GP VG2 0 ac 0.5 180
VC3SHN C3S_GN VG2 0 ac 0.5

* integrating and feed-forward capacitors, top plate on the virtual ground
VCAP1 CAP1_X 0 {x1_cm} ac 1
XCAP1 CAP1_G CAP1_X cap_cmim w={c1_w} l={c1_l}
VCAP1H CAP1_G VG1 0
VCAP2 CAP2_Q 0 {q_cm} ac 1
XCAP2 CAP2_G CAP2_Q cap_cmim w={c2_w} l={c2_l}
VCAP2H CAP2_G VG2 0
VCAPF CAPF_X 0 {x1_cm} ac 1
XCAPF CAPF_X CAPF_G cap_cmim w={cff_w} l={cff_l}
VCAPFH CAPF_G VG2 0

* one input resistor left open for the noise check, and the temperature
VNZ NZ 0 {in_cm} ac 1
XRNZ NZ NZ_OPEN 0 rppd w={rin_w} l={rin_l} b=0
BTEMP TEMP_C 0 V=temper

.control
set num_threads=1
set numdgt=10
option noopiter

* temperature, from the operating point
op
let kelvin = v(temp_c) + 273.15
set kelvin = $&kelvin
print kelvin

ac dec 1 10 100k

* frequencies of the real parts and the delays
let f_low = real(frequency[0])
let f_delay = real(frequency[4])
let w_delay = 2*pi*f_delay
print f_low f_delay

* input resistor and R2
let g_in_s = real(i(vinth)[0])
let g_in_sink_s = -real(i(vinsh)[0])
let g_r2_s = real(i(vr2th)[0])
let g_r2_sink_s = -real(i(vr2sh)[0])
let r2_delay_s = -cph(i(vr2th)[4])/w_delay
print g_in_s g_in_sink_s g_r2_s g_r2_sink_s r2_delay_s

* FIR tap, VREFP reaching the VG1N side
let fir = i(vfthn) - i(vfthp)
let g_fir_s = real(fir[0])
let g_fir_sink_s = -real(i(vfshn)[0] - i(vfshp)[0])
let fir_delay_s = -cph(fir[4])/w_delay
print g_fir_s g_fir_sink_s fir_delay_s

* compensation taps, VREFP reaching the VG2N side
let comp0 = i(vc0thn) - i(vc0thp)
let comp1 = i(vc1thn) - i(vc1thp)
let comp2 = i(vc2thn) - i(vc2thp)
let comp3 = i(vc3thn) - i(vc3thp)
let g_comp0_s = real(comp0[0])
let g_comp1_s = real(comp1[0])
let g_comp2_s = real(comp2[0])
let g_comp3_s = real(comp3[0])
let g_comp_sink0_s = -real(i(vc0shn)[0] - i(vc0shp)[0])
let g_comp_sink1_s = -real(i(vc1shn)[0] - i(vc1shp)[0])
let g_comp_sink2_s = -real(i(vc2shn)[0] - i(vc2shp)[0])
let g_comp_sink3_s = -real(i(vc3shn)[0] - i(vc3shp)[0])
let comp_delay0_s = -cph(comp0[4])/w_delay
let comp_delay1_s = -cph(comp1[4])/w_delay
let comp_delay2_s = -cph(comp2[4])/w_delay
let comp_delay3_s = -cph(comp3[4])/w_delay
print g_comp0_s g_comp1_s g_comp2_s g_comp3_s
print g_comp_sink0_s g_comp_sink1_s g_comp_sink2_s g_comp_sink3_s
print comp_delay0_s comp_delay1_s comp_delay2_s comp_delay3_s

* capacitors from their admittance at the delay frequency
let c1_f = imag(i(vcap1h)[4])/w_delay
let c2_f = imag(i(vcap2h)[4])/w_delay
let c_ff_f = imag(i(vcapfh)[4])/w_delay
print c1_f c2_f c_ff_f

* thermal noise of the open resistor against 4kTR, R from the sink copy
let thermal = 4*1.380649e-23*$kelvin/g_in_sink_s
set thermal = $&thermal
noise v(nz_open) vnz dec 1 10 100
setplot noise1
let rppd_noise_ratio = onoise_spectrum[0]^2/$thermal
print rppd_noise_ratio
.endc
.end
