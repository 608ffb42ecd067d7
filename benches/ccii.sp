* CCII: conveyed current 40 mV outside the window, idle current inside it, gain at each setting
vdda vdda 0 {vdd}
ib 0 ibc 2u
rib ibc 0 50meg
voff vdda vin dc 0.21
vpg pg 0 {vdd-0.4}
vsel0 sel0 0 0
vsel1 sel1 0 0
bbp0 bp0 0 v = v(vdda)*v(sel0)
bbp1 bp1 0 v = v(vdda)*v(sel1)
xdut vdda 0 vin pg ibc bp0 bp1 ccii

.control
set num_threads=1
* VIN 40 mV above the upper edge, at the window centre, 40 mV below the lower edge
dc voff 0.12 0.30 0.09
let x_high_ua = i(voff)[0]*1e6
let x_low_ua = -i(voff)[2]*1e6
let x_idle_na = abs(i(voff)[1])*1e9
let z_idle_na = abs(i(vpg)[1])*1e9
let beta0_high = -i(vpg)[0]/i(voff)[0]
let beta0_low = i(vpg)[2]/i(voff)[2]
let idd_idle_ua = -i(vdda)[1]*1e6
print x_high_ua x_low_ua x_idle_na z_idle_na beta0_high beta0_low idd_idle_ua
.endc
.end
