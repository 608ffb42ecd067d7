* Supply current at code 255 after the trim, clock running, output current excluded
.param dac_ctrl_vvp="$ROOT/build/rtl/dac_ctrl.vvp"
.include spice/core.spice
.include spice/dac_analog.spice
.include spice/dac_logic.spice
.include spice/dac_top.spice

vsupa vsa 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsupa vsa vdda 10
vsupd vsd 0 pwl(0 0 0.1u 0 1.1u {vddd})
rsupd vsd vddd 10
vmeasa vdda vdda_pin 0
vmeasd vddd vddd_pin 0

ibias 0 ibias_pin pwl(0 0 0.1u 0 1.1u 1u)
rbias ibias_pin 0 50meg
biref iref_pin 0 i = 127.5u * min(1, max(0, (time - 0.1u)/1u)) / (1 + exp((v(ready) - {vddd/2})/0.02))
riref iref_pin 0 10meg

vclk clks 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1.6u 0 1.601u {vddd})
rrst rsts rst_n 50
vcode codes 0 {vddd}
rcode codes code 50

vmeas out_pin out 0
rload out vload 1k
cload out 0 2p
vload vload 0 0.55

xdut vdda_pin 0 vddd_pin 0 ibias_pin iref_pin out_pin clk rst_n
+ code code code code code code code code ready trim0 trim1 trim2 trim3 trim4 dac_top

.control
set num_threads=1
save i(vmeas) i(vmeasa) i(vmeasd) v(ready)
tran 2n 8u
meas tran t_ready when v(ready)=0.6 rise=1
meas tran ia avg i(vmeasa) from=7.2u to=8u
meas tran id avg i(vmeasd) from=7.2u to=8u
meas tran iout avg i(vmeas) from=7.2u to=8u
let idd_ua = (ia + id - iout)*1e6
let idda_ua = ia*1e6
let iddd_ua = id*1e6
print idd_ua idda_ua iddd_ua
.endc
.end
