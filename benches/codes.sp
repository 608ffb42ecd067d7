* Low-code steps 1, 2, 1 and holds at codes 7 and 63 into 1 kOhm and 2 pF, trim code 15
.include spice/core.spice
.include spice/dac_analog.spice

* A shunt on every node, as in the step bench, so that the power-up does not crawl at ss_cold
* (failure note bench-power-up-shunt).
.option rshunt=1e12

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

* CODES
* Codes 0, 1, 2, 1, 7, 63 from 0, 2.5, 4, 5.5, 7, 9 us; beta follows the code's leading one. As the
* logic sets it, code 0 keeps bit 0 set with the output on SUM.
.param tr=0.2n
vc0 c0s 0 pwl(0 {vdd} 4u {vdd} '4u+tr' 0 5.5u 0 '5.5u+tr' {vdd})
vsel sels 0 pwl(0 {vdd} 2.5u {vdd} '2.5u+tr' 0)
vc1 c1s 0 pwl(0 0 4u 0 '4u+tr' {vdd} 5.5u {vdd} '5.5u+tr' 0 7u 0 '7u+tr' {vdd})
vc2 c2s 0 pwl(0 0 7u 0 '7u+tr' {vdd})
vc3 c3s 0 pwl(0 0 9u 0 '9u+tr' {vdd})
vb0 b0s 0 pwl(0 {vdd} 7u {vdd} '7u+tr' 0 9u 0 '9u+tr' {vdd})
vb1 b1s 0 pwl(0 {vdd} 9u {vdd} '9u+tr' 0)
rc0 c0s c0 200
rc1 c1s c1 200
rc2 c2s c2 200
rc3 c3s c3 200
rc4 c3s c4 200
rc5 c3s c5 200
rc6 lows c6 200
rc7 lows c7 200
rb0 b0s b0 200
rb1 b1s b1 200

* TRIM AND COMPARATOR
vt vts 0 {vdd}
vtoff toffs 0 0
vhalf halfs 0 {vdd}
vlow lows 0 0
rton vts ton 200
rtoff toffs toff 200
rhalf halfs half 200
rsel sels sel 200
rirefen lows iref_en 200
rsumrst vts sum_rst 200
rstb lows stb 200

xdut vdda 0 ibias_pin iref_pin out_pin
+ c0 c1 c2 c3 c4 c5 c6 c7
+ ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton
+ toff toff toff toff toff toff toff toff toff toff toff toff toff toff toff toff
+ half b0 b1 sel iref_en sum_rst stb cmp dac_analog

.control
set num_threads=1
save i(vmeas) v(xdut.vin)
tran 0.5n 11u
wrdata codes.txt i(vmeas) v(xdut.vin)
.endc
.end
