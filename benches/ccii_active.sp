* CCII active state: loop broken at PG, VIN held outside the window at a set error current

.param code=255
.csparam code={code}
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

.option rshunt=1e12 noopiter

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
ribo ibo 0 1meg
xarray vdda 0 vin dump nb nc d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 array
vdump dump 0 {vdd-0.21}

* MIRROR AND TRIM CODE 15
* The loop is broken at PG. The copies on pgm carry the currents into VIN and X; those on pg
* only load the gate amplifier's output with the DAC's C(PG), their drains on a buffered copy of VIN.
vtp tph 0 {vdd}
vtl tpl 0 0
xmirror vdda 0 pgm vin x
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
xmirrorload vdda 0 pg vinc vinc
+ fdl0 fdl1 fdl2 fdl3 fdl4 fdl5 fdl6 fdl7 fdl8 fdl9 fdl10 fdl11 fdl12 fdl13 fdl14 fdl15
+ fdl16 fdl17 fdl18 fdl19 fdl20 fdl21 fdl22 fdl23 fdl24 fdl25 fdl26 fdl27 fdl28 fdl29 fdl30
+ fdlh mirror
xtrimload vdda 0 vinc dump
+ fdl0 fdl1 fdl2 fdl3 fdl4 fdl5 fdl6 fdl7 fdl8 fdl9 fdl10 fdl11 fdl12 fdl13 fdl14 fdl15
+ fdl16 fdl17 fdl18 fdl19 fdl20 fdl21 fdl22 fdl23 fdl24 fdl25 fdl26 fdl27 fdl28 fdl29 fdl30
+ fdlh
+ tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph tpl tpl tpl tpl tpl tpl tpl
+ tpl tpl tpl tpl tpl tpl tpl tpl tpl
+ tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tph tph tph tph tph tph tph
+ tph tph tph tph tph tph tph tph tph
+ tph tpl trim_dac
evinc vinc 0 vin 0 1
ex xs 0 vin 0 1
vx xs x 0

* CCII AND GATE AMPLIFIER
* As in the core, Z drives the gate amplifier's VC, so the active loop runs through CI, RZ and the
* follower onto PG. The gate amplifier's input pair sees VIN outside the window, as in a step.
vbp0 bp0 0 {beta0v}
vbp1 bp1 0 {beta1v}
vxsense vin vinx 0
vzsense vcz vc 0
xdut vdda 0 vinx vcz ibc bp0 bp1 ccii
xgamp vdda 0 vin pg vc ibg bp0 bp1 gate_amp

* ERROR SERVO AND LOOP BREAK
* At DC a bounded servo sets PG so that the CCII conveys the target error e (positive out of VIN,
* the VIN-high half). Its range stops short of the supplies, where a second solution with VIN at
* VDDA exists. The 1 F capacitor keeps it out of the AC analysis.
vtarget target 0 dc 0
bservo pgset 0 v = v(vdda) - 0.35 + 0.35*tanh(3e7*(i(vxsense) - v(target)))
rservo pgset pgdc 1
cservo pgdc 0 1
lloop pgm pgdc 1e6
* A second servo holds VC through an inductor where the follower puts PG at the same voltage as
* pgm. The inductor takes the DC current of Z and of the saturated input stage, which in a step
* charges CI.
bvcset vcset 0 v = v(vdda)*(0.5 + 0.5*tanh(300*(v(pgm) - v(pg))))
rvcset vcset vcdc 1
cvcset vcdc 0 1
lvc vc vcdc 1e6
cbreak pgm inj 1
vinj inj 0 dc 0 ac 1

* DC CHECK
* B-source instances keep their DC current through the AC analysis, so this copy of the conveyed
* current tells a DC point that meets the servo from a fallback state that does not.
bchk 0 chk i = i(vxsense)
rchk chk 0 1

* SENSE
epgs pgs 0 pgm 0 1
evins vins 0 vin 0 1
evdds vdds 0 vdda 0 1
xm20s m20d pgs vdds vdds sg13_lv_pmos w=24u l=0.6u ng=4 m=1
vm20s m20d vins 0

.control
set num_threads=1

* Adaptive gmin and source stepping. The transient fallback is cut to 2 ns, because at its default
* length a point without a DC point cost about three minutes; a state it leaves is refused below.
optran 0 1 1 1n 2n 0

* ERRORS OF 0.25 UA TO 16 UA ON EITHER SIDE
* The VIN-low half can convey no more than the array sinks, so its errors stop below the code current.
let errors = 0.25e-6*4^vector(4)
let sides = 1 - 2*vector(2)
echo "side index error" > points.txt
let side = 0
while side < 2
  let n = 0
  while n < length(errors)
    let target = sides[side]*errors[n]
    if (side = 0) | (errors[n] < 0.8*code*125e-9)
      alter vtarget dc = $&target
      ac dec 40 1k 1g
      let error = errors[n]
      let wanted = sides[side]*error
      let conveyed = @bchk[i]
      echo "DC point $&side $&n: wanted $&wanted conveyed $&conveyed"
      if abs(conveyed - wanted) < 0.25*error
        let re = real(-v(pg)/v(pgm))
        let im = imag(-v(pg)/v(pgm))
        let gm20 = re*0 + abs(real(i(vm20s)[0]))
        set name = "active_{$&side}_{$&n}.txt"
        wrdata $name re im gm20
        echo "point $&side $&n $&error" >> points.txt
      else
        echo "nodc $&side $&n $&error" >> points.txt
      end
    end
    let n = n + 1
  end
  let side = side + 1
end
.endc
.end
