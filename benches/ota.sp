* ota: regulated-cascode loop gain at codes 1 and 255, output slew at the floor bias

.param code=255 vwin=0.2 ixa=0

* LOOP
* M20 copy carries the array current, M21 copies it 1:4 into X and M23 passes it to
* OUT held at 0.55 V. The loop is broken at the OTA output by voltage (vac) or
* current (iac) injection.
.subckt cascode_loop vdda vota ib vin vac=0 iac=0
xm20 pg pg vdda vdda sg13_lv_pmos w=40u l=1u ng=8 m=1
iarr pg 0 {code*125n}
xcpg pg 0 cparasitic C=2p
xm21 x pg vdda vdda sg13_lv_pmos w=40u l=1u ng=8 m=4
xcx x 0 cparasitic C=200f
ix vdda x pwl(0 {ixa} 100n {ixa} 120n 0)
xm23 x g outn vdda sg13_lv_pmos w=64u l=0.25u ng=16 m=1
vout outn 0 0.55
xcg g 0 cparasitic C=30f
vinj g a dc 0 ac {vac}
iinj 0 g dc 0 ac {iac}
xdut vota 0 vin x a pg ib ota
.ends

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vota1 vota1 0 {vdd}
vota2 vota2 0 {vdd}
ib1 vdda ib1 2u
ib2 vdda ib2 2u
vin vin 0 {vdd-vwin}

xv vdda vota1 ib1 vin cascode_loop vac=1 iac=0
xi vdda vota2 ib2 vin cascode_loop vac=0 iac=1
.nodeset v(xv.x)=1.0 v(xv.a)=0.6 v(xi.x)=1.0 v(xi.a)=0.6

.control
set num_threads=1

* CODE 255
op
let supply_code255_ua = -i(vota1)*1e6
let x_offset_mv = (v(xv.x) - v(vin))*1e3
print supply_code255_ua x_offset_mv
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

* CODE 1
alterparam code = 1
reset
op
let x_offset_code1_mv = (v(xv.x) - v(vin))*1e3
print x_offset_code1_mv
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

* SLEW AT THE FLOOR BIAS
* Code 1 bias with another 127 uA into X that ramps off in 20 ns, so OUT moves
* from its code 255 level to its code 1 level.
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
