* Linearity: output current at every code at DC with the whole loop closed, OUT at 0.55 V
.include $ROOT/spice/core.spice

* One DC sweep of the code takes each point from the last one. A bit that jumps between the rails
* stalls Newton and costs a gmin stepping, so each code step ramps the bits and BETA over eight
* points and only the integer points are read. A limit of 1000 iterations a point lets the sweep through
* code 0.5 with slow devices cold, but it also changes the gmin and source stepping of the first
* operating point, which then failed in 3 of the 20 samples at tt, so the limit stays at 100.
.option itl1=200 itl2=100 rshunt=1e12 klu

vsupply vdda 0 {vdd}
ibias 0 ibias_pin 1u
rbias ibias_pin 0 50meg
vout out 0 0.55
vsum sum 0 0.55

* CODE AND BETA
* BETA is 3 for codes 0 to 3, 2 for 4 to 15, 1 for 16 to 63 and 0 for 64 to 255, as the logic sets it.
* Code 0 keeps bit 0 set with the output on SUM, as the logic sets it too.
vcode code 0 0
.param vcc={vdd}
.func bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func ramp(x) {min(max((x - floor(x) - 0.05)/0.9, 0), 1)}
.func level(x, w) {bit(floor(x), w)*(1 - ramp(x)) + bit(floor(x) + 1, w)*ramp(x)}
.func beta0(n) {(n < 4) || ((n >= 16) && (n < 64)) ? 1 : 0}
.func beta1(n) {n < 16 ? 1 : 0}
bd0 d0s 0 v = vcc*(v(code) < 1 ? 1 : level(v(code) + 1e-6, 1))
bd1 d1s 0 v = vcc*level(v(code) + 1e-6, 2)
bd2 d2s 0 v = vcc*level(v(code) + 1e-6, 4)
bd3 d3s 0 v = vcc*level(v(code) + 1e-6, 8)
bd4 d4s 0 v = vcc*level(v(code) + 1e-6, 16)
bd5 d5s 0 v = vcc*level(v(code) + 1e-6, 32)
bd6 d6s 0 v = vcc*level(v(code) + 1e-6, 64)
bd7 d7s 0 v = vcc*level(v(code) + 1e-6, 128)
bbp0 bp0s 0 v = vcc*(beta0(floor(v(code) + 1e-6))*(1 - ramp(v(code) + 1e-6)) + beta0(floor(v(code) + 1e-6) + 1)*ramp(v(code) + 1e-6))
bbp1 bp1s 0 v = vcc*(beta1(floor(v(code) + 1e-6))*(1 - ramp(v(code) + 1e-6)) + beta1(floor(v(code) + 1e-6) + 1)*ramp(v(code) + 1e-6))
bdb0 db0s 0 v = vcc - v(d0s)
bdb1 db1s 0 v = vcc - v(d1s)
bdb2 db2s 0 v = vcc - v(d2s)
bdb3 db3s 0 v = vcc - v(d3s)
bdb4 db4s 0 v = vcc - v(d4s)
bdb5 db5s 0 v = vcc - v(d5s)
bdb6 db6s 0 v = vcc - v(d6s)
bdb7 db7s 0 v = vcc - v(d7s)
rd0 d0s d0 200
rd1 d1s d1 200
rd2 d2s d2 200
rd3 d3s d3 200
rd4 d4s d4 200
rd5 d5s d5 200
rd6 d6s d6 200
rd7 d7s d7 200
rdb0 db0s db0 200
rdb1 db1s db1 200
rdb2 db2s db2 200
rdb3 db3s db3 200
rdb4 db4s db4 200
rdb5 db5s db5 200
rdb6 db6s db6 200
rdb7 db7s db7 200
rbp0 bp0s bp0 200
rbp1 bp1s bp1 200
bsp sps 0 v = vcc*(v(code) < 1 ? 1 - ramp(v(code) + 1e-6) : 0)
bsn sns 0 v = vcc - v(sps)
rsp sps sp 200
rsn sns sn 200

* TRIM CODE 15 WITH THE HALF STEP
vtp tph 0 {vdd}
vtl tpl 0 0

xbias vdda 0 ibias_pin nb nc ibo ibc ibg vcm bias
xarray vdda 0 vin dump nb nc d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 array
xcore vdda 0 vin dump out sum ibo ibc ibg
+ tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph tpl
+ tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl
+ tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tph
+ tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph
+ tph tpl bp0 bp1 0 0 sp sn core

.control
set num_threads=1
save i(vout) v(vin) v(vdda)
dc vcode 0 255 0.125
let vin_below_vdda = v(vdda) - v(vin)
wrdata dnl_codes.txt i(vout) vin_below_vdda
.endc
.end
