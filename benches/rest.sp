* Rest at code 0: the code steps from a long rest at code 0 to {code}, and OUT is read 20 us later
* against the code's own DC value, with every block of the loop in place and OUT at 0.55 V.
* The transient starts from the operating point at code 0, the state after a rest there of any length.
* As the logic sets it, code 0 keeps bit 0 set with the output on SUM. At 1 us the code, BETA and the
* output select move with 1 ns edges.
.include $ROOT/spice/core.spice
.option itl1=200 itl2=100 rshunt=1e12 klu

vsupply vdda 0 {vdd}
ibias 0 ibias_pin 1u
rbias ibias_pin 0 50meg
vout out 0 0.55
vsum sum 0 0.55

* CODE AND BETA
* BETA is 3 for codes 0 to 3, 2 for 4 to 15, 1 for 16 to 63 and 0 for 64 to 255, as the logic sets it.
* ST is 0 at code 0 and 1 at the new code; the DC value of the new code is an operating point with ST at 1.
vst st 0 pwl(0 0 1u 0 1.001u 1)
.param vcc={vdd}
.func bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func beta0(n) {(n < 4) || ((n >= 16) && (n < 64)) ? 1 : 0}
.func beta1(n) {n < 16 ? 1 : 0}
bd0 d0s 0 v = vcc*(1 - v(st) + bit({code}, 1)*v(st))
bdb0 db0s 0 v = vcc - v(d0s)
rd0 d0s d0 200
rdb0 db0s db0 200
bd1 d1s 0 v = vcc*bit({code}, 2)*v(st)
bdb1 db1s 0 v = vcc - v(d1s)
rd1 d1s d1 200
rdb1 db1s db1 200
bd2 d2s 0 v = vcc*bit({code}, 4)*v(st)
bdb2 db2s 0 v = vcc - v(d2s)
rd2 d2s d2 200
rdb2 db2s db2 200
bd3 d3s 0 v = vcc*bit({code}, 8)*v(st)
bdb3 db3s 0 v = vcc - v(d3s)
rd3 d3s d3 200
rdb3 db3s db3 200
bd4 d4s 0 v = vcc*bit({code}, 16)*v(st)
bdb4 db4s 0 v = vcc - v(d4s)
rd4 d4s d4 200
rdb4 db4s db4 200
bd5 d5s 0 v = vcc*bit({code}, 32)*v(st)
bdb5 db5s 0 v = vcc - v(d5s)
rd5 d5s d5 200
rdb5 db5s db5 200
bd6 d6s 0 v = vcc*bit({code}, 64)*v(st)
bdb6 db6s 0 v = vcc - v(d6s)
rd6 d6s d6 200
rdb6 db6s db6 200
bd7 d7s 0 v = vcc*bit({code}, 128)*v(st)
bdb7 db7s 0 v = vcc - v(d7s)
rd7 d7s d7 200
rdb7 db7s db7 200
bbp0 bp0s 0 v = vcc*(beta0(0)*(1 - v(st)) + beta0({code})*v(st))
bbp1 bp1s 0 v = vcc*(beta1(0)*(1 - v(st)) + beta1({code})*v(st))
rbp0 bp0s bp0 200
rbp1 bp1s bp1 200
bsp sps 0 v = vcc*(1 - v(st))
bsn sns 0 v = vcc*v(st)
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
save i(vout) v(vin) v(vdda) v(xcore.pg) v(xcore.xgamp.int) v(xcore.xgamp.refc)
tran 2n 21u
meas tran vin_rest_v find v(vin) at=0.9u
meas tran int_rest_v find v(xcore.xgamp.int) at=0.9u
meas tran i_rest find i(vout) at=0.9u
meas tran i_out find i(vout) at=21u
let vin_rest_below_mv = (v(vdda)[0] - vin_rest_v)*1e3
* the code's DC value: the same circuit with ST at 1 from the start
alter @vst[pwl] = [ 0 1 21u 1 ]
op
let i_dc = i(vout)
let rest_err_lsb = abs(tran1.i_out - i_dc)/0.5e-6
let i_out_ua = tran1.i_out*1e6
let i_dc_ua = i_dc*1e6
let i_rest_na = tran1.i_rest*1e9
let vin_below_rest_mv = tran1.vin_rest_below_mv
print rest_err_lsb i_out_ua i_dc_ua vin_below_rest_mv i_rest_na
.endc
.end
