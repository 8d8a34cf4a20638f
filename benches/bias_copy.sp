MATIN-FOLLOWER bias mirror alone, current sunk from ICORE in mode 00

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source source_out bias_source
vmeter_ibias source_out ibias 0

* MODE 00 AS THE DECODER DRIVES IT
rpd pd 0 1k
rpdb vdd pdb 1k

* ICORE HELD WHERE THE CORE'S VBP DIODE PUTS IT
vicore icore_level 0 {vdd - 1.2}
vmeter_icore icore_level icore 0

xbias ibias pd pdb icore 0 mf_bias

.control
set num_threads=1
save i(vmeter_icore) i(vmeter_ibias) v(ibias)
tran 10n 5u

meas tran sunk avg i(vmeter_icore) from=4u to=5u
meas tran fed avg i(vmeter_ibias) from=4u to=5u
meas tran ibias_pin_v avg v(ibias) from=4u to=5u
let icore_ua = sunk*1e6
let ibias_ua = fed*1e6
echo "icore_ua = $&icore_ua"
echo "ibias_ua = $&ibias_ua"
echo "ibias_pin_v = $&ibias_pin_v"
.endc

.end
