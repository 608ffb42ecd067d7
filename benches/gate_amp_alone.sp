* gate_amp: supply current and reference drop of the drawn gate amplifier alone at code 255

* BIAS AND INPUTS
* IB takes 2 uA from a supply of its own, as from the bias block, so the VDDA current is the
* amplifier's alone. VIN rests at the window centre, and both BETA lines are low as at codes 64
* to 255.
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
ibias vbias ib 2u
vrest vdda vin dc 0.21
vbp0 bp0 0 0
vbp1 bp1 0 0
xdut vdda 0 vin pg vc ib bp0 bp1 gate_amp

.control
set num_threads=1
op
let supply_ua = -i(vdda)*1e6
let vref_drop_mv = (v(vdda) - v(xdut.vref))*1e3
print supply_ua vref_drop_mv
.endc
.end
