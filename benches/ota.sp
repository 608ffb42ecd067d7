* ota: regulated-cascode loop gain at codes 1 and 255, input at 0.80 V, output slew at the floor bias

.param code=255 vwin=0.2 ixa=0 vinlow=0

* LOOP
* M20 carries the array current and M21 with the trim fingers at code 15 copies it
* 1:4 into X, where M23 passes it to OUT held at 0.55 V. The loop is broken at the
* OTA output by voltage (vac) or current (iac) injection. vsense reads the current
* that the OTA input draws from X.
.subckt cascode_loop vdda vota ib vin vac=0 iac=0
xm20 pg pg vdda vdda sg13_lv_pmos w=24u l=0.6u ng=4 m=1
iarr pg 0 {code*125n}
xcpg pg 0 cparasitic C=1p
xm21 x pg vdda vdda sg13_lv_pmos w=90u l=0.6u ng=15 m=1
xm21t x pg vdda vdda sg13_lv_pmos w=6u l=0.6u ng=1 m=1
xcx x 0 cparasitic C=200f
ix vdda x pwl(0 {ixa} 100n {ixa} 120n 0)
xm23 x g outn vdda sg13_lv_pmos w=64u l=0.25u ng=16 m=1
vout outn 0 0.55
xcg g 0 cparasitic C=30f
vinj g a dc 0 ac {vac}
iinj 0 g dc 0 ac {iac}
vsense x xs 0
xdut vota 0 vin xs a pg ib ota
.ends

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vota1 vota1 0 {vdd}
vota2 vota2 0 {vdd}
ib1 vdda ib1 2u
ib2 vdda ib2 2u
vin vin 0 {vinlow > 0 ? vinlow : vdd-vwin}

xv vdda vota1 ib1 vin cascode_loop vac=1 iac=0
xi vdda vota2 ib2 vin cascode_loop vac=0 iac=1
.nodeset v(xv.x)={vdd-vwin} v(xi.x)={vdd-vwin}

.control
set num_threads=1

* CODE 255
op
let supply_code255_ua = -i(vota1)*1e6
let x_offset_mv = (v(xv.x) - v(vin))*1e3
let cg_code255_v = v(xv.g)
print supply_code255_ua x_offset_mv cg_code255_v
ac dec 20 1k 10g
let tv = -v(xv.a)/v(xv.g)
let ti = i(v.xi.vinj)/(1 - i(v.xi.vinj))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac g255 find tdb at=1k
meas ac f255 when tdb=0
meas ac p255 find tph when tdb=0
let a0_db = g255
let ugf_code255_mhz = f255/1e6
let pm_code255_deg = 180 + p255
print a0_db ugf_code255_mhz pm_code255_deg

* OTA INPUT ON X
* Gate current per volt of X at 1 MHz, with the loop closed as in the core.
ac lin 1 1meg 1meg
let c_x_ota_ff = imag(i(v.xv.vsense)/v(xv.x))/(2*pi*1e6)*1e15
print c_x_ota_ff

* CODE 1
alterparam code = 1
reset
op
let x_offset_code1_mv = (v(xv.x) - v(vin))*1e3
let cg_code1_v = v(xv.g)
print x_offset_code1_mv cg_code1_v
ac dec 20 1k 10g
let tv = -v(xv.a)/v(xv.g)
let ti = i(v.xi.vinj)/(1 - i(v.xi.vinj))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac g1 find tdb at=1k
meas ac f1 when tdb=0
meas ac p1 find tph when tdb=0
let a0_code1_db = g1
let ugf_code1_mhz = f1/1e6
let pm_code1_deg = 180 + p1
print a0_code1_db ugf_code1_mhz pm_code1_deg

* INPUTS AT 0.80 V
* The window's lower edge at 1.08 V, held at every corner.
alterparam vinlow = 0.8
alterparam code = 255
reset
op
ac dec 20 1k 10g
let tv = -v(xv.a)/v(xv.g)
let ti = i(v.xi.vinj)/(1 - i(v.xi.vinj))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gl255 find tdb at=1k
meas ac fl255 when tdb=0
meas ac pl255 find tph when tdb=0
let a0_vin080_db = gl255
let ugf_vin080_mhz = fl255/1e6
let pm_vin080_deg = 180 + pl255
print a0_vin080_db ugf_vin080_mhz pm_vin080_deg

alterparam code = 1
reset
op
ac dec 20 1k 10g
let tv = -v(xv.a)/v(xv.g)
let ti = i(v.xi.vinj)/(1 - i(v.xi.vinj))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gl1 find tdb at=1k
meas ac fl1 when tdb=0
meas ac pl1 find tph when tdb=0
let a0_vin080_code1_db = gl1
let pm_vin080_code1_deg = 180 + pl1
print a0_vin080_code1_db pm_vin080_code1_deg

* SLEW AT THE FLOOR BIAS
* Code 1 bias with another 127 uA into X that ramps off in 20 ns, so OUT moves
* from its code 255 level to its code 1 level.
alterparam vinlow = 0
alterparam ixa = 127u
reset
option method=gear reltol=1e-4
tran 0.1n 600n
meas tran vstart find v(xv.g) at=99n
meas tran vend find v(xv.g) at=595n
let vmark = vstart + 0.9*(vend - vstart)
meas tran tmark when v(xv.g)=vmark rise=1 from=100n
let slew_swing_v = vend - vstart
let slew_floor_ns = (tmark - 100n)*1e9
print slew_swing_v slew_floor_ns
.endc
.end
