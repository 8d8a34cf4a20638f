* matin_follower output error over the reference range, mode 00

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
save v(vref) v(out)
* The timers and keepers of the wake circuit leave nodes between off devices, where
* the sweep falls back to gmin stepping at many points: slow on the extraction, and a
* few microvolts of solver noise. More Newton steps and a 1 Tohm shunt on every node
* (1 pA per volt) let it converge.
option itl2=300
option rshunt=1e12
dc vsource 0.6 1.3 0.01

let error = v(out)-v(vref)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(vref) error
meas dc middle find error at=0.95
let span = vecmax(abs(error-middle))
let error_span_uv = span*1e6
meas dc bottom find error at=0.6
meas dc top find error at=1.3
let error_0v6_uv = (bottom-middle)*1e6
let error_1v3_uv = (top-middle)*1e6
echo "error_span_uv = $&error_span_uv"
echo "error_0v6_uv = $&error_0v6_uv"
echo "error_1v3_uv = $&error_1v3_uv"
.endc

.end
