* comparator: reset, integrate and strobe at 10 MHz, sign of I(cascode) - IREF

.param ifs=127.5u trim=0 vgc=0.5
.param d1=0 d2=0 d3=0 d4=0
.csparam ifs={ifs}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vcmp vcmp 0 {vdd}
vcm0 vcm0 0 0.55
rcm vcm0 vcm 2k
xccm vcm 0 cparasitic C=1p

* CURRENT SOURCE
* A kit PMOS mirror copy and the cascode, as M21 and M23s, with X near VDDA-0.2 V.
* The small ideal source at X trims the total to ifs and steps the error current.
xm20 pg pg vdda vdda sg13_lv_pmos w=40u l=1u ng=8 m=1
iarr pg 0 {ifs/4}
xcpg pg 0 cparasitic C=1p
xm21 x pg vdda vdda sg13_lv_pmos w=40u l=1u ng=8 m=4
xcx x 0 cparasitic C=200f
itrim 0 x pwl(0 {trim+d1} 400n {trim+d1} 401n {trim+d2} 800n {trim+d2} 801n {trim+d3} 1200n {trim+d3} 1201n {trim+d4})
vgc gc 0 pwl(0 {vgc} 1610n {vgc} 1611n {vdd})
xm23s x gc sumd vdda sg13_lv_pmos w=64u l=0.25u ng=16 m=1
vsense sumd sum 0
xcs sum 0 cparasitic C=30f
iref iref 0 pwl(0 {ifs} 1610n {ifs} 1611n 0)

* CONTROL
* Four comparisons of 400 ns each (reset 200 ns, integrate 100 ns, strobe 100 ns),
* then the trim ends: IREF_EN falls, the bench sink stops and M23s turns off.
vrst rst0 0 pwl(0 {vdd} 200n {vdd} 201n 0 400n 0 401n {vdd} 600n {vdd} 601n 0 800n 0 801n {vdd} 1000n {vdd} 1001n 0 1200n 0 1201n {vdd} 1400n {vdd} 1401n 0 1600n 0)
vstb stb0 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0 700n 0 701n {vdd} 800n {vdd} 801n 0 1100n 0 1101n {vdd} 1200n {vdd} 1201n 0 1500n 0 1501n {vdd} 1600n {vdd} 1601n 0)
ven en0 0 pwl(0 {vdd} 1610n {vdd} 1611n 0)
rrst rst0 rst 1k
rstb stb0 stb 1k
ren en0 en 1k

* DEVICE UNDER TEST
xdut vcmp 0 sum vcm iref en rst stb cmp comparator
xccmp cmp 0 cparasitic C=10f

.control
set num_threads=1
option method=gear reltol=1e-4

* CALIBRATE SOURCE
* Set the cascode gate for X at VDDA-0.2 V, then trim the ideal part so that the
* cascode carries ifs with SUM held at VCM.
set gv = 0.5
set tv = 0
repeat 3
  alterparam vgc = $gv
  reset
  op
  let g = $gv + v(vdda) - 0.2 - v(x)
  set gv = $&g
end
alterparam vgc = $gv
repeat 4
  alterparam trim = $tv
  reset
  op
  let t = $tv + ifs - i(vsense)
  set tv = $&t
end
alterparam trim = $tv
reset
op
let ierr_na = (i(vsense) - ifs)*1e9
print ierr_na

* SIGN AT +-0.125 UA AND AT +-6 %
alterparam d1 = 0.125u
alterparam d2 = -0.125u
alterparam d3 = 7.65u
alterparam d4 = -7.65u
reset
tran 0.1n 2.5u
meas tran vpos find v(cmp) at=395n
meas tran vneg find v(cmp) at=795n
meas tran vbpos find v(cmp) at=1195n
meas tran vbneg find v(cmp) at=1595n
let vd = v(sum) - v(vcm)
meas tran spos find vd at=300n
meas tran sneg find vd at=700n
meas tran shi max vd from=800n to=1200n
meas tran slo min vd from=1200n to=1600n
meas tran iidle avg i(vcmp) from=2300n to=2500n
meas tran vsup find v(vcmp) at=100n
let cmp_pos = vpos gt 0.5*vsup
let cmp_neg = vneg lt 0.5*vsup
let cmp_big_pos = vbpos gt 0.5*vsup
let cmp_big_neg = vbneg lt 0.5*vsup
let sum_pos_mv = spos*1e3
let sum_neg_mv = sneg*1e3
let clamp_hi_mv = shi*1e3
let clamp_lo_mv = slo*1e3
let idle_na = -iidle*1e9
print cmp_pos cmp_neg cmp_big_pos cmp_big_neg sum_pos_mv sum_neg_mv clamp_hi_mv clamp_lo_mv idle_na

* TRIP POINT
* Bisect the error current of the first comparison over +-0.4 uA.
set lo = -0.4e-6
set hi = 0.4e-6
repeat 6
  let m = ($lo + $hi)/2
  set mv = $&m
  alterparam d1 = $mv
  reset
  tran 0.1n 400n
  meas tran vt find v(cmp) at=395n
  meas tran vs find v(vcmp) at=100n
  let vd = v(sum) - v(vcm)
  meas tran vo find vd at=300n
  if vt gt 0.5*vs
    set hi = $mv
  else
    set lo = $mv
  end
end
let trip_na = ($lo + $hi)/2*1e9
let offset_mv = vo*1e3
print trip_na offset_mv
.endc
.end
