* cascode: saturation of the drawn output cascode at full scale, OUT swept from 0.45 V to 0.70 V

* MIRROR AT FULL SCALE
* PG comes from a diode copy of M20 whose 34 uA gives the array's full scale in M20 at the
* window centre, and the drawn mirror with its trim DAC at code 15 feeds X.
vdda vdda 0 {vdd}
xm20d pg pg vdda vdda sg13_lv_pmos w=24u l=0.6u ng=4 m=1
iarray pg 0 34u
rarray pg 0 50meg
vrest vdda vin dc 0.21
vdump vin dump 0
vtph tph 0 {vdd}
vtpl tpl 0 0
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

* CASCODE GATE FROM A REPLICA
* A copy of M23O at 127.5 uA, its source held at the window centre, stands in for the OTA,
* so X rests near VIN without a loop around it.
vrep vdda rep dc 0.21
xm23d rep cg_rep cg_rep vdda sg13_lv_pmos w=64u l=0.25u ng=16 m=1
irep cg_rep 0 127.5u
rcg cg_rep cg 1k

* OUTPUT ON M23O, SUM HELD FOR THE IDLE M23S
xcascode vdda 0 x cg out sum tpl tph cascode
vout out 0 0.70
vsum sum 0 0.55

.control
set num_threads=1
dc vout 0.45 0.70 0.05
let out_ua = i(vout)[5]*1e6
let out_shift_lsb = abs(i(vout)[5] - i(vout)[0])/0.5e-6
let x_rise_mv = (v(x)[5] - v(x)[0])*1e3
let x_slope = (v(x)[5] - v(x)[4])/0.05
let headroom_mv = (v(x)[5] - 0.70)*1e3
let sum_na = abs(i(vsum)[5])*1e9
print out_ua out_shift_lsb x_rise_mv x_slope headroom_mv sum_na
.endc
.end
