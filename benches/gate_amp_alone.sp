* gate_amp: supply current and reference drop of the drawn gate amplifier alone at code 255

* BIAS AND INPUTS
* IB takes 2 uA from a supply of its own, as from the bias block, so the VDDA current is the
* amplifier's alone. The amplifier closes its loop as in the DAC: VIN is the drain of a copy of
* M20 on PG, from a supply of its own, and 255 units of 125 nA sink it; like the array, the sink
* fades within 0.1 V of ground. Both BETA lines are low as at codes 64 to 255. An open loop would
* leave the output at whichever rail the offset picks.
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
ibias vbias ib 2u
vm20 vm20 0 {vdd}
xm20 vin pg vm20 vm20 sg13_lv_pmos w=24u l=0.6u ng=4 m=1
barray vin 0 i = 31.875u*tanh(max(v(vin), 0)/0.1)
vbp0 bp0 0 0
vbp1 bp1 0 0
xdut vdda 0 vin pg vc ib bp0 bp1 gate_amp

.control
set num_threads=1
op
let supply_ua = -i(vdda)*1e6
let vref_drop_mv = (v(vdda) - v(xdut.vref))*1e3
let vin_offset_mv = (v(vdda) - v(vin) - 0.21)*1e3
print supply_ua vref_drop_mv vin_offset_mv
.endc
.end
