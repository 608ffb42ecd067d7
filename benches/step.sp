* Step response: codes 0, 1, 255, 1 into 1 kOhm and 2 pF, trim code 15
.include $ROOT/spice/core.spice
.include $ROOT/spice/dac_analog.spice

* The operating points at power-up and of the C(PG) points need more iterations than the default and
* a shunt on nodes that every device leaves open at zero supply. They go straight to gmin stepping:
* the plain Newton start failed on the code-255 C(PG) point at ff_cold.
.option itl1=5000 itl6=5000 rshunt=1e12 noopiter

* SUPPLY AND BIAS
vsupply vs 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsupply vs vdda 10
ibias 0 ibias_pin pwl(0 0 0.1u 0 1.1u 1u)
rbias ibias_pin 0 50meg

* LOAD
vmeas out_pin out 0
rload out vload 1k
cload out 0 2p
vload vload 0 0.55
riref iref_pin 0 1meg

* CONTROLS
* Codes 0, 1, 255, 1 at 3, 5, 7 us; beta follows the code's leading one. As the logic sets it, code 0
* keeps bit 0 set with the output on SUM.
.param tr=0.2n
vc0 c0s 0 {vdd}
vsel sels 0 pwl(0 {vdd} 3u {vdd} '3u+tr' 0)
vc1 c1s 0 pwl(0 0 5u 0 '5u+tr' {vdd} 7u {vdd} '7u+tr' 0)
vb0 b0s 0 pwl(0 {vdd} 5u {vdd} '5u+tr' 0 7u 0 '7u+tr' {vdd})
vb1 b1s 0 pwl(0 {vdd} 5u {vdd} '5u+tr' 0 7u 0 '7u+tr' {vdd})
vt vts 0 {vdd}
vtoff toffs 0 0
vhalf halfs 0 {vdd}
vlow lows 0 0
rc0 c0s c0 200
rc1 c1s c1 200
rb0 b0s b0 200
rb1 b1s b1 200
rton vts ton 200
rtoff toffs toff 200
rhalf halfs half 200
rsel sels sel 200
rirefen lows iref_en 200
rsumrst vts sum_rst 200
rstb lows stb 200

* SENSE
* A copy of M20 sees the DUT's PG, VDDA and VIN through ideal buffers, so its current is I(M20)
* without loading the DUT. PG takes an AC current for C(PG) after the transient.
epgs pgs 0 xdut.xcore.pg 0 1
evdds vdds 0 vdda 0 1
evins vins 0 xdut.vin 0 1
xm20s m20d pgs vdds vdds sg13_lv_pmos w=24u l=0.6u ng=4 m=1
vm20 m20d vins 0
ipgac 0 xdut.xcore.pg dc 0 ac 0

xdut vdda 0 ibias_pin iref_pin out_pin
+ c0 c1 c1 c1 c1 c1 c1 c1
+ ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton
+ toff toff toff toff toff toff toff toff toff toff toff toff toff toff toff toff
+ half b0 b1 sel iref_en sum_rst stb cmp dac_analog

.control
set num_threads=1
save v(out) i(vmeas) v(xdut.vin) v(xdut.xcore.x) v(xdut.xcore.pg) i(vm20) v(vs)
+ v(xdut.xcore.xccii.vh) v(xdut.xcore.xccii.vl)
tran 0.5n 9u
wrdata step.txt i(vmeas) v(out) v(xdut.vin) v(xdut.xcore.x) v(xdut.xcore.pg) i(vm20)
+ v(xdut.xcore.xccii.vh) v(xdut.xcore.xccii.vl)
meas tran i1 avg i(vmeas) from=4.5u to=5u
meas tran i255 avg i(vmeas) from=6.5u to=7u
let i_code1_ua = i1*1e6
let i_code255_ua = i255*1e6
let vv = v(vs)[length(v(vs))-1]
print i_code1_ua i_code255_ua

* C(PG) AT CODES 255 AND 1
* From the imaginary part of the admittance at 100 MHz, above the gate loop's crossover.
alter @vc0[pwl] = [ 0 $&vv 1 $&vv ]
alter @vc1[pwl] = [ 0 $&vv 1 $&vv ]
alter @vb0[pwl] = [ 0 0 1 0 ]
alter @vb1[pwl] = [ 0 0 1 0 ]
alter @vsupply[pwl] = [ 0 $&vv 1 $&vv ]
alter @ibias[pwl] = [ 0 1u 1 1u ]
alter ipgac acmag = 1
ac lin 1 100meg 100meg
let c_pg255_pf = imag(1/v(xdut.xcore.pg))/(2*pi*100e6)*1e12
print c_pg255_pf
setplot tran1
* BETA stays at 0 for the code-1 point: at ff_cold the operating point at code 1 with BETA 3 does
* not converge, and BETA moves only the gate amplifier's tail and the CCII's Z copies, none on PG.
alter @vc1[pwl] = [ 0 0 1 0 ]
ac lin 1 100meg 100meg
let c_pg1_pf = imag(1/v(xdut.xcore.pg))/(2*pi*100e6)*1e12
print c_pg1_pf
.endc
.end
