* matin_follower input offset at 0.95 V, mode 00

.include ../spice/matin_follower.spice

* SUPPLIES
vdd vdd 0 {vdd}
.include bias_source.sp
xbias_source ibias bias_source

* MODE 00
rtm1 tm1 0 1k
rtm0 tm0 0 1k

* REFERENCE
vsource source 0 0.95
rsource source vref 1k

* TEST BUS AND LOAD
vatb atb_level 0 0.95
ratb atb_level atb 1k
cload out 0 20p

* CHOPPER OFF
vchopen chopen 0 0
rchopclk chopclk 0 1k

xdut vdd 0 vref ibias tm1 tm0 out out atb chopen chopclk matin_follower

.control
set num_threads=1
save v(vref) v(out) v(xdut.xcore.n1) v(xdut.xcore.mir)
tran 10n 5u

* Mirror and first-stage output levels show the systematic part (M3 against M4 drain voltage).
meas tran input avg v(vref) from=4u to=5u
meas tran output avg v(out) from=4u to=5u
meas tran first_stage avg v(xdut.xcore.n1) from=4u to=5u
meas tran mirror avg v(xdut.xcore.mir) from=4u to=5u
let offset_mv = (output-input)*1e3
echo "offset_mv = $&offset_mv"
echo "n1_v = $&first_stage"
echo "mirror_v = $&mirror"
.endc

.end
