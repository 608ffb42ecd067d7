* Gate amplifier: VIN-to-PG loop gain broken at its input, at one code, and its offset and supply current

.param code=255
.param b0v={vdd*(floor(code/1)-2*floor(code/2))}
.param b1v={vdd*(floor(code/2)-2*floor(code/4))}
.param b2v={vdd*(floor(code/4)-2*floor(code/8))}
.param b3v={vdd*(floor(code/8)-2*floor(code/16))}
.param b4v={vdd*(floor(code/16)-2*floor(code/32))}
.param b5v={vdd*(floor(code/32)-2*floor(code/64))}
.param b6v={vdd*(floor(code/64)-2*floor(code/128))}
.param b7v={vdd*(floor(code/128)-2*floor(code/256))}
.param beta1v={code < 16 ? vdd : 0}
.param beta0v={(code < 4) || ((code >= 16) && (code < 64)) ? vdd : 0}

vsupply vdda 0 {vdd}
vgate vdga 0 {vdd}
ibias 0 ibias_pin 1u
rbias ibias_pin 0 50meg

* ARRAY AT THE CODE
vd0 d0 0 {b0v}
vd1 d1 0 {b1v}
vd2 d2 0 {b2v}
vd3 d3 0 {b3v}
vd4 d4 0 {b4v}
vd5 d5 0 {b5v}
vd6 d6 0 {b6v}
vd7 d7 0 {b7v}
vdb0 db0 0 {vdd-b0v}
vdb1 db1 0 {vdd-b1v}
vdb2 db2 0 {vdd-b2v}
vdb3 db3 0 {vdd-b3v}
vdb4 db4 0 {vdd-b4v}
vdb5 db5 0 {vdd-b5v}
vdb6 db6 0 {vdd-b6v}
vdb7 db7 0 {vdd-b7v}
xbias vdda 0 ibias_pin nb nc ibo ibc ibg vcm bias
ribo ibo 0 1meg
xarray vdda 0 vin dump nb nc d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 array

* MIRROR, TRIM CODE 15, CCII AND GATE AMPLIFIER
* X is held at VIN, as the cascode loop holds it. The loop is broken at the gate amplifier's input;
* the CCII stays on VIN and VC, idle inside its window.
vtp tph 0 {vdd}
vtl tpl 0 0
vbp0 bp0 0 {beta0v}
vbp1 bp1 0 {beta1v}
vbn0 bn0 0 {vdd-beta0v}
vbn1 bn1 0 {vdd-beta1v}
xmirror vdda 0 pg vin x
+ fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 fd8 fd9 fd10 fd11 fd12 fd13 fd14 fd15 fd16 fd17 fd18 fd19
+ fd20 fd21 fd22 fd23 fd24 fd25 fd26 fd27 fd28 fd29 fd30 fdh mirror
xtrim vdda 0 x dump
+ fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 fd8 fd9 fd10 fd11 fd12 fd13 fd14 fd15 fd16 fd17 fd18 fd19
+ fd20 fd21 fd22 fd23 fd24 fd25 fd26 fd27 fd28 fd29 fd30 fdh
+ tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph tpl tpl tpl tpl tpl tpl tpl
+ tpl tpl tpl tpl tpl tpl tpl tpl tpl
+ tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tph tph tph tph tph tph tph
+ tph tph tph tph tph tph tph tph tph
+ tph tpl trim_dac
ex xs 0 vin 0 1
vx xs x 0
vdump dump 0 {vdd-0.21}
xccii vdda 0 vin vc ibc bp0 bp1 ccii
xdut vdga 0 gin pg vc ibg bp0 bp1 gate_amp
ipgac 0 pg dc 0 ac 0
ivinac 0 vin dc 0 ac 0

* SENSE
* A copy of M20 at the DUT's bias gives gm20 from a small signal on its own gate.
epgs pgs 0 pg 0 1
vgsac pgs pgac dc 0 ac 0
evdds vdds 0 vdda 0 1
evins vins 0 vin 0 1
xm20s m20d pgac vdds vdds sg13_lv_pmos w=24u l=0.6u ng=4 m=1
vm20s m20d vins 0

lbreak vin gin 1e6
cbreak gin inj 1
vinj inj 0 dc 0 ac 1

.control
set num_threads=1
op
let vin_offset_mv = abs(v(vin) - v(vdda) + 0.21)*1e3
let supply_ua = -i(vgate)*1e6
print vin_offset_mv supply_ua
ac dec 40 10k 2g
let loop_re = real(-v(vin)/v(gin))
let loop_im = imag(-v(vin)/v(gin))
wrdata loop.txt loop_re loop_im

* GM20, AND C(PG) AND C(VIN) WITH THE LOOP OPEN
alter vinj acmag = 0
alter vgsac acmag = 1
ac lin 1 10k 10k
let gm20_us = abs(i(vm20s))*1e6
print gm20_us
alter vgsac acmag = 0
alter ipgac acmag = 1
ac lin 1 100meg 100meg
let c_pg_pf = imag(1/v(pg))/(2*pi*100e6)*1e12
print c_pg_pf
alter ipgac acmag = 0
alter ivinac acmag = 1
ac lin 1 100meg 100meg
let c_vin_pf = imag(1/v(vin))/(2*pi*100e6)*1e12
print c_vin_pf
.endc
.end
