* Linearity: binary group currents of the array at DC, VIN held at the window centre
.param vwin={vdd-0.21}
vsupply vdda 0 {vdd}
ibias 0 ibias_pin 1u
rbias ibias_pin 0 50meg
vvin vin 0 {vwin}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
bdb0 db0 0 v={vdd}-v(d0)
bdb1 db1 0 v={vdd}-v(d1)
bdb2 db2 0 v={vdd}-v(d2)
bdb3 db3 0 v={vdd}-v(d3)
bdb4 db4 0 v={vdd}-v(d4)
bdb5 db5 0 v={vdd}-v(d5)
bdb6 db6 0 v={vdd}-v(d6)
bdb7 db7 0 v={vdd}-v(d7)
xbias vdda 0 ibias_pin nb nc ibo ibc ibg vcm bias
rota ibo 0 200k
rccii ibc 0 200k
rgamp ibg 0 200k
xarray vdda 0 vin dump nb nc d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 array

.control
set num_threads=1
op
let vsup = v(vdda)
set vsupply = "$&vsup"
let isink = -i(vvin)
echo "offset $&isink" > dnl_bits.txt
alter vd0 dc = $vsupply
op
let isink = -i(vvin)
echo "bit0 $&isink" >> dnl_bits.txt
alter vd0 dc = 0
alter vd1 dc = $vsupply
op
let isink = -i(vvin)
echo "bit1 $&isink" >> dnl_bits.txt
alter vd1 dc = 0
alter vd2 dc = $vsupply
op
let isink = -i(vvin)
echo "bit2 $&isink" >> dnl_bits.txt
alter vd2 dc = 0
alter vd3 dc = $vsupply
op
let isink = -i(vvin)
echo "bit3 $&isink" >> dnl_bits.txt
alter vd3 dc = 0
alter vd4 dc = $vsupply
op
let isink = -i(vvin)
echo "bit4 $&isink" >> dnl_bits.txt
alter vd4 dc = 0
alter vd5 dc = $vsupply
op
let isink = -i(vvin)
echo "bit5 $&isink" >> dnl_bits.txt
alter vd5 dc = 0
alter vd6 dc = $vsupply
op
let isink = -i(vvin)
echo "bit6 $&isink" >> dnl_bits.txt
alter vd6 dc = 0
alter vd7 dc = $vsupply
op
let isink = -i(vvin)
echo "bit7 $&isink" >> dnl_bits.txt
alter vd7 dc = 0

.endc
.end
