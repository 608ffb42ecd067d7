* Output compliance: full-scale current with OUT swept from 0.45 V to 0.70 V
.include $ROOT/spice/core.spice
.include $ROOT/spice/dac_analog.spice

vsupply vs 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsupply vs vdda 10
ibias 0 ibias_pin pwl(0 0 0.1u 0 1.1u 1u)
rbias ibias_pin 0 50meg
riref iref_pin 0 1meg

* OUT held by the bench: code 0 until 3 us, then code 255; sweep from 6 us to 8 us. As the logic sets it,
* code 0 keeps bit 0 set with the output on SUM.
vmeas out_pin out 0
vout out 0 pwl(0 0.45 6u 0.45 8u 0.70 9u 0.70)

.param tr=0.2n
vcode codes 0 pwl(0 0 3u 0 '3u+tr' {vdd})
vsel sels 0 pwl(0 {vdd} 3u {vdd} '3u+tr' 0)
vhigh highs 0 {vdd}
vlow lows 0 0
rc codes code 200
rb0 lows b0 200
rb1 lows b1 200
rton highs ton 200
rtoff lows toff 200
rhalf highs half 200
rsel sels sel 200
rc0 highs code0 200
rirefen lows iref_en 200
rsumrst highs sum_rst 200
rstb lows stb 200

xdut vdda 0 ibias_pin iref_pin out_pin
+ code0 code code code code code code code
+ ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton
+ toff toff toff toff toff toff toff toff toff toff toff toff toff toff toff toff
+ half b0 b1 sel iref_en sum_rst stb cmp dac_analog

* REST AT THE WINDOW EDGES
* The first sweep leaves the gate amplifier's reference where its own resistor and offset integrator
* set it. For the next two, a 1 S conductance holds REFC, the reference that the input pair sees, at
* the window's upper or lower edge (VDDA - 0.16 V or VDDA - 0.26 V), and VIN rests between it and the
* centre where the CCII lets it. VREF itself would not do, because the integrator that follows it
* takes far longer than the sweep to move REFC.
vforce force 0 0
vedge edge 0 0
bforce xdut.xcore.xgamp.refc 0 i = v(force)*(v(xdut.xcore.xgamp.refc) - v(vdda) + 0.21 - v(edge))

.control
set num_threads=1
save i(vmeas) v(out) v(xdut.vin)
tran 5n 9u
meas tran i_low avg i(vmeas) from=5.5u to=6u
meas tran i_high avg i(vmeas) from=8.5u to=9u
meas tran vin_rest_v avg v(xdut.vin) from=5.5u to=6u
let fs_shift_lsb = abs(i_high - i_low)/0.5e-6
let fs_low_ua = i_low*1e6
let fs_high_ua = i_high*1e6
print fs_shift_lsb fs_low_ua fs_high_ua vin_rest_v

* the same sweep with VIN resting at the upper edge, then at the lower edge; each sweep is a plot
* of its own (tran2, tran3), so the figures name the plot they come from
alter vforce dc = 1
alter vedge dc = 0.05
tran 5n 9u
meas tran i_low_up avg i(vmeas) from=5.5u to=6u
meas tran i_high_up avg i(vmeas) from=8.5u to=9u
meas tran vin_up_v avg v(xdut.vin) from=5.5u to=6u
alter vedge dc = -0.05
tran 5n 9u
meas tran i_low_down avg i(vmeas) from=5.5u to=6u
meas tran i_high_down avg i(vmeas) from=8.5u to=9u
meas tran vin_down_v avg v(xdut.vin) from=5.5u to=6u
let shift_up_lsb = abs(tran2.i_high_up - tran2.i_low_up)/0.5e-6
let shift_down_lsb = abs(i_high_down - i_low_down)/0.5e-6
let fs_shift_edges_lsb = max(shift_up_lsb, shift_down_lsb)
* gain change between the two rest edges at OUT = 0.45 V, against the full scale at the centre
let gain_edges_pct = abs(tran2.i_low_up - i_low_down)/tran1.i_low*100
let vin_up_mv = (tran2.vin_up_v - tran1.vin_rest_v)*1e3
let vin_down_mv = (vin_down_v - tran1.vin_rest_v)*1e3
print shift_up_lsb shift_down_lsb fs_shift_edges_lsb gain_edges_pct vin_up_mv vin_down_mv
.endc
.end
