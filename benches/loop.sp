* Regulated-cascode loop gain at one code, by double injection at the OTA output, with the output on OUT
* (mode 0) or on SUM in trim mode (mode 1)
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
.param mode=0

* The DC solution at ss_cold and code 255 is fragile. It needs a 1 TOhm shunt on
* every node and more Newton iterations than the default, and small changes to the
* circuit can still break it. When it fails, ngspice falls back to a transient op,
* which leaves the loop break open and CG at 0 V.
.option itl1=5000 itl6=5000 rshunt=1e12

vsupply vdda 0 {vdd}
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
xarray vdda 0 vin dump nb nc d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 array

* CORE WITH THE LOOP BROKEN AT THE OTA OUTPUT
* A series voltage source and a shunt current source at the break leave the OTA loaded by the cascode
* gates, and the loop stays closed at DC. For the node capacitances the AC resistance of RBREAK opens the
* break, as LBREAK still closes it at DC, and that of RGROUND grounds CG at AC through 1 F. Only the AC
* resistances change, so every operating point solves the same DC circuit: changing the DC resistances
* left the operating point unsolved at tt code 1 with some OTA sizes.
* Trim code 15 with the half step.
vtp tph 0 {vdd}
vtl tpl 0 0
vbp0 bp0 0 {beta0v}
vbp1 bp1 0 {beta1v}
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
xgamp vdda 0 vin pg vc ibg bp0 bp1 gate_amp
xccii vdda 0 vin vc ibc bp0 bp1 ccii
xota vdda 0 vin x cg_ota pg ibo ota
vinj cgm cg_ota dc 0 ac 1
rbreak cgm cg 1e-3 ac=1e-3
lbreak cgm cg 1e12
iinj 0 cg dc 0 ac 0
vcgl cg cgl 0
cground cg cgn 1
rground cgn 0 1e15 ac=1e15
ipgac 0 pg dc 0 ac 0
ixac 0 x dc 0 ac 0
xcascode vdda 0 x cgl out sum sp sn cascode

* LOAD AND TRIM MODE
* In trim mode M23s drives SUM, which the comparator holds in reset while IREF sinks 127.5 uA.
vsp sp 0 {mode*vdd}
vsn sn 0 {vdd - mode*vdd}
rload out vload 1k
cload out 0 2p
vload vload 0 0.55
vrst rst 0 {vdd}
vstb stb 0 0
vrefen ref_en 0 {mode*vdd}
iref iref_pin 0 {mode*127.5u}
riref iref_pin 0 1meg
xcomparator vdda 0 sum vcm iref_pin ref_en rst stb cmp comparator

.control
set num_threads=1
op
let i_out_ua = (v(out)-v(vload))/1k*1e6
let vin_v = v(vin)
print i_out_ua vin_v
* voltage injection, then current injection
ac dec 40 1k 10g
let tv = -v(cg_ota)/v(cg)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g
let ti = i(vinj)/i(vcgl)
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop.txt tv_re tv_im ti_re ti_im
alter iinj acmag = 0
* node capacitances from the imaginary part of the admittance, C(PG) at 100 MHz, above the gate loop's crossover,
* and C(X) at 1 MHz, with the cascode loop open
alter rbreak ac = 1e15
alter rground ac = 1e-3
alter ipgac acmag = 1
ac lin 1 100meg 100meg
let c_pg_pf = imag(1/v(pg))/(2*pi*100e6)*1e12
print c_pg_pf
alter ipgac acmag = 0
alter ixac acmag = 1
ac lin 1 1meg 1meg
let c_x_pf = imag(1/v(x))/(2*pi*1e6)*1e12
print c_x_pf
.endc
.end
