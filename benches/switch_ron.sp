* switch_ron: on-resistance of each mf_switch path at 0.6 and 1.3 V

vdd VDD 0 {vdd}
von ON 0 {vdd}

* S_REF, one NMOS: VREF side forced, INP side forced 10 mV higher
vr06a RA06 0 0.6
vr06b RB06 0 0.61
xr06 VDD 0 RA06 NC1 RB06 NC2 ON 0 0 ON 0 ON mf_switch
vr13a RA13 0 1.3
vr13b RB13 0 1.31
xr13 VDD 0 RA13 NC3 RB13 NC4 ON 0 0 ON 0 ON mf_switch

* S_IN: ATB to INP
vi06a IA06 0 0.6
vi06b IB06 0 0.61
xi06 VDD 0 NC5 IA06 IB06 NC6 0 ON ON 0 0 ON mf_switch
vi13a IA13 0 1.3
vi13b IB13 0 1.31
xi13 VDD 0 NC7 IA13 IB13 NC8 0 ON ON 0 0 ON mf_switch

* R_ISO plus S_OUT: OUT to ATB
vo06a OA06 0 0.6
vo06b OB06 0 0.61
xo06 VDD 0 NC9 OA06 NC10 OB06 0 ON 0 ON ON 0 mf_switch
vo13a OA13 0 1.3
vo13b OB13 0 1.31
xo13 VDD 0 NC11 OA13 NC12 OB13 0 ON 0 ON ON 0 mf_switch

* R_ISO plus the NMOS half of S_OUT, PMOS held off
vn06a NA06 0 0.6
vn06b NB06 0 0.61
xn06 VDD 0 NC13 NA06 NC14 NB06 0 ON 0 ON ON ON mf_switch
vn13a NA13 0 1.3
vn13b NB13 0 1.31
xn13 VDD 0 NC15 NA13 NC16 NB13 0 ON 0 ON ON ON mf_switch

.control
set num_threads=1
tran 1n 100n
meas tran i1 avg i(vr06b) from=50n to=100n
meas tran i2 avg i(vr13b) from=50n to=100n
meas tran i3 avg i(vi06b) from=50n to=100n
meas tran i4 avg i(vi13b) from=50n to=100n
meas tran i5 avg i(vo06b) from=50n to=100n
meas tran i6 avg i(vo13b) from=50n to=100n
meas tran i7 avg i(vn06b) from=50n to=100n
meas tran i8 avg i(vn13b) from=50n to=100n
meas tran x5 avg v(xo06.xo) from=50n to=100n
meas tran x6 avg v(xo13.xo) from=50n to=100n
let r_sw_06 = -(x5 - 0.6) / i5
let r_sw_13 = -(x6 - 1.3) / i6
let r_n_06 = -0.01 / i7
let r_n_13 = -0.01 / i8
echo "sout_0v6_ohm = $&r_sw_06"
echo "sout_1v3_ohm = $&r_sw_13"
echo "riso_sout_nmos_0v6_ohm = $&r_n_06"
echo "riso_sout_nmos_1v3_ohm = $&r_n_13"
let r_ref_06 = -0.01 / i1
let r_ref_13 = -0.01 / i2
let r_in_06 = -0.01 / i3
let r_in_13 = -0.01 / i4
let r_out_06 = -0.01 / i5
let r_out_13 = -0.01 / i6
echo "sref_0v6_ohm = $&r_ref_06"
echo "sref_1v3_ohm = $&r_ref_13"
echo "sin_0v6_ohm = $&r_in_06"
echo "sin_1v3_ohm = $&r_in_13"
echo "riso_sout_0v6_ohm = $&r_out_06"
echo "riso_sout_1v3_ohm = $&r_out_13"
.endc
.end
