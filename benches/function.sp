* Whole DAC from power-up with a short reset: trim, then codes 255 and 1 into 1 kOhm and 2 pF
.param dac_ctrl_vvp="$ROOT/build/rtl/dac_ctrl.vvp"
.include spice/core.spice
.include spice/dac_analog.spice
.include spice/dac_logic.spice
.include spice/dac_top.spice

* A shunt on every node, as in the step bench, so that the power-up does not crawl at ss_cold
* (failure note bench-power-up-shunt).
.option rshunt=1e12

* SUPPLIES through their source resistance
vsupa vsa 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsupa vsa vdda 10
vsupd vsd 0 pwl(0 0 0.1u 0 1.1u {vddd})
rsupd vsd vddd 10

* BENCH CURRENTS with finite output resistance
* IREF is sunk from the pin only while READY is low.
ibias 0 ibias_pin pwl(0 0 0.1u 0 1.1u 1u)
rbias ibias_pin 0 50meg
biref iref_pin 0 i = 127.5u * min(1, max(0, (time - 0.1u)/1u)) / (1 + exp((v(ready) - {vddd/2})/0.02))
riref iref_pin 0 10meg

* CLOCK, RESET AND CODE through 50 Ohm with 1 ns edges
* RST_N rises 0.5 us after VDDA is up, as a microcontroller releases it.
vclk clks 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1.6u 0 1.601u {vddd})
rrst rsts rst_n 50
vcode0 code0s 0 {vddd}
vcoden coderests 0 pwl(0 {vddd} 8.3u {vddd} 8.301u 0)
rcode0 code0s code0 50
rcoden coderests coden 50

* LOAD
vmeas out_pin out 0
rload out vload 1k
cload out 0 2p
vload vload 0 0.55

xdut vdda 0 vddd 0 ibias_pin iref_pin out_pin clk rst_n
+ code0 coden coden coden coden coden coden coden ready trim0 trim1 trim2 trim3 trim4 dac_top

.control
set num_threads=1
save i(vmeas) v(vddd) v(ready) v(rst_n) v(xdut.xanalog.nb) v(xdut.xanalog.xcore.pg) v(xdut.xanalog.vin)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.xanalog.sum) v(xdut.xanalog.cmp)
tran 2n 10u
wrdata function.txt i(vmeas) v(ready) v(xdut.xanalog.nb) v(xdut.xanalog.xcore.pg) v(xdut.xanalog.vin) v(xdut.xanalog.sum)
meas tran t_ready when v(ready)=0.6 rise=1
meas tran nb_search avg v(xdut.xanalog.nb) from=4.7u to=4.75u
meas tran nb_end avg v(xdut.xanalog.nb) from=9.5u to=10u
meas tran i255 avg i(vmeas) from=7.6u to=8.1u
meas tran i1 avg i(vmeas) from=9.5u to=10u
meas tran b0 avg v(trim0) from=9.5u to=10u
meas tran b1 avg v(trim1) from=9.5u to=10u
meas tran b2 avg v(trim2) from=9.5u to=10u
meas tran b3 avg v(trim3) from=9.5u to=10u
meas tran b4 avg v(trim4) from=9.5u to=10u
let vh = v(vddd)[length(v(vddd))-1]/2
let trim_code = (b0 gt vh) + 2*(b1 gt vh) + 4*(b2 gt vh) + 8*(b3 gt vh) + 16*(b4 gt vh)
let fs_error_pct = abs(i255/127.5e-6 - 1)*100
let code1_error_lsb = (i1 - 0.5e-6)/0.5e-6
let ready_cycles = floor((t_ready - 1.65e-6)/100e-9 + 1.5)
let nb_search_error_mv = (nb_search - nb_end)*1e3
let i_code255_ua = i255*1e6
print fs_error_pct trim_code ready_cycles nb_search_error_mv i_code255_ua code1_error_lsb
.endc
.end
