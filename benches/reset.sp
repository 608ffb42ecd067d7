* Second trim after a 200 ns reset from code 0, against the first trim from power-up
.param dac_ctrl_vvp="$ROOT/build/rtl/dac_ctrl.vvp"
.include spice/core.spice
.include spice/dac_analog.spice
.include spice/dac_logic.spice
.include spice/dac_top.spice

* A shunt on every node, as in the step bench, so that the power-up does not crawl (failure note
* bench-power-up-shunt).
.option rshunt=1e12

vsupa vsa 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsupa vsa vdda 10
vsupd vsd 0 pwl(0 0 0.1u 0 1.1u {vddd})
rsupd vsd vddd 10
ibias 0 ibias_pin pwl(0 0 0.1u 0 1.1u 1u)
rbias ibias_pin 0 50meg
biref iref_pin 0 i = 127.5u * min(1, max(0, (time - 0.1u)/1u)) / (1 + exp((v(ready) - {vddd/2})/0.02))
riref iref_pin 0 10meg

* CLOCK, RESET AND CODE
* Code 0 after the first trim, then RST_N low from 7.5 us to 7.7 us.
vclk clks 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1.6u 0 1.601u {vddd} 7.5u {vddd} 7.501u 0 7.7u 0 7.701u {vddd})
rrst rsts rst_n 50
vcode codes 0 pwl(0 {vddd} 7u {vddd} 7.001u 0)
rcode codes code 50

vmeas out_pin out 0
rload out vload 1k
cload out 0 2p
vload vload 0 0.55

xdut vdda 0 vddd 0 ibias_pin iref_pin out_pin clk rst_n
+ code code code code code code code code ready trim0 trim1 trim2 trim3 trim4 dac_top

.control
set num_threads=1
save v(vddd) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) i(vmeas)
tran 2n 13.3u
meas tran t_first when v(ready)=0.6 rise=1
meas tran t_second when v(ready)=0.6 rise=2
meas tran a0 find v(trim0) at=7.4u
meas tran a1 find v(trim1) at=7.4u
meas tran a2 find v(trim2) at=7.4u
meas tran a3 find v(trim3) at=7.4u
meas tran a4 find v(trim4) at=7.4u
meas tran b0 find v(trim0) at=13.2u
meas tran b1 find v(trim1) at=13.2u
meas tran b2 find v(trim2) at=13.2u
meas tran b3 find v(trim3) at=13.2u
meas tran b4 find v(trim4) at=13.2u
meas tran izero avg i(vmeas) from=7.2u to=7.5u
let vh = v(vddd)[length(v(vddd))-1]/2
let trim_first = (a0 gt vh) + 2*(a1 gt vh) + 4*(a2 gt vh) + 8*(a3 gt vh) + 16*(a4 gt vh)
let trim_second = (b0 gt vh) + 2*(b1 gt vh) + 4*(b2 gt vh) + 8*(b3 gt vh) + 16*(b4 gt vh)
let code_change = abs(trim_second - trim_first)
let second_cycles = floor((t_second - 7.75e-6)/100e-9 + 1.5)
let i_code0_na = izero*1e9
print trim_first trim_second code_change second_cycles i_code0_na
.endc
.end
