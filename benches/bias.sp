* bias: power-up from unpowered nodes, NB settling, VCM under load, supply current

* SUPPLY
* VDDA ramps from 0.1 us to 1.1 us through 10 Ohm, as in the whole-circuit bench. The bias block has its own sense source.
vramp supply 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsupply supply VDDA 10
vsense VDDA vddbias 0
vssa VSSA 0 0

* BIAS CURRENT
* IBIAS ramps with the supply, so the block must start while its own reference current is still growing.
ibias 0 IBIAS pwl(0 0 0.1u 0 1.1u 1u)
rbias IBIAS 0 50meg

* DEVICE UNDER TEST
xdut vddbias VSSA IBIAS NB NC ib_ota ib_ccii ib_ga VCM bias

* LOADS
* The array itself at code 255, VIN held 0.2 V below VDDA through 1 kOhm.
evin vinsrc 0 VDDA 0 1
vinoffset vinsrc vinset 0.2
rvin vinset VIN 1k
rcode VDDA code 1k
xarray VDDA VSSA VIN DUMP NB NC code code code code code code code code VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA array
* OTA, CCII and gate amplifier input diodes, each behind a sense source.
vota ib_ota otain 0
xotain otain otain VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
vccii ib_ccii cciiin 0
xcciiin cciiin cciiin VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
vga ib_ga gain 0
xgain gain gain VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
xsum VCM VSSA cap_cmim w=26u l=26u m=1
* VCM load current: +10 uA sunk from VCM at 12 us, 10 uA sourced into VCM at 14 us.
iload VCM 0 pwl(0 0 12u 0 12.02u 10u 14u 10u 14.04u -10u 16u -10u 16.02u 0)
rload VCM 0 100meg

.options method=gear reltol=1e-4
.control
set num_threads=1
save VDDA NB VCM vsense#branch vota#branch vccii#branch vga#branch
tran 5n 18u uic

* 1 mV under 1.08 V, so the slow corner's own supply still crosses it
meas tran tref when v(VDDA)=1.079 rise=1
let tcheck = tref + 2.5u
meas tran nb_check find v(NB) at=tcheck
meas tran nb_3us find v(NB) at=3u
meas tran nb_final find v(NB) at=17.9u
meas tran vcm_rest find v(VCM) at=11.9u
meas tran vcm_sinking find v(VCM) at=13.9u
meas tran vcm_sourcing find v(VCM) at=15.9u
meas tran supply avg vsense#branch from=10u to=11.9u
meas tran ota avg vota#branch from=10u to=11.9u
meas tran ccii avg vccii#branch from=10u to=11.9u
meas tran gamp avg vga#branch from=10u to=11.9u
let nb_error_mv = abs(nb_check - nb_final)*1000
let nb_error_3us_mv = abs(nb_3us - nb_final)*1000
let vcm_shift_mv = max(abs(vcm_sinking - vcm_rest), abs(vcm_sourcing - vcm_rest))*1000
let vcm_v = vcm_rest
let supply_ua = supply*1e6
let bias_ua = (supply - ota - ccii - gamp)*1e6
let ib_ota_ua = ota*1e6
let ib_ccii_ua = ccii*1e6
let ib_ga_ua = gamp*1e6
print nb_error_mv nb_error_3us_mv nb_final vcm_v vcm_shift_mv supply_ua bias_ua ib_ota_ua ib_ccii_ua ib_ga_ua
.endc
.end
