* drivers: skew between bits and crossing of the steering pairs
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/netlist/drivers.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CODE REGISTER OUTPUTS
* Every input toggles at once through the logic's own output buffer and wire.
vin in 0 pulse(0 {vddd} 1n 100p 100p 5n 10n)
xb0 c0 in vddd 0 sg13g2_buf_2
xb1 c1 in vddd 0 sg13g2_buf_2
xb2 c2 in vddd 0 sg13g2_buf_2
xb3 c3 in vddd 0 sg13g2_buf_2
xb4 c4 in vddd 0 sg13g2_buf_2
xb5 c5 in vddd 0 sg13g2_buf_2
xb6 c6 in vddd 0 sg13g2_buf_2
xb7 c7 in vddd 0 sg13g2_buf_2
xbs sw in vddd 0 sg13g2_buf_2
xw0 c0 0 cparasitic C=10f
xw1 c1 0 cparasitic C=10f
xw2 c2 0 cparasitic C=10f
xw3 c3 0 cparasitic C=10f
xw4 c4 0 cparasitic C=10f
xw5 c5 0 cparasitic C=10f
xw6 c6 0 cparasitic C=10f
xw7 c7 0 cparasitic C=10f
xws sw 0 cparasitic C=30f

xdut vdda 0 c0 c1 c2 c3 c4 c5 c6 c7
+ sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw
+ sw sw sw sw sw
+ d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19
+ tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19
+ tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30
+ hp hn bp0 bp1 bn0 bn1 sp sn drivers

* SWITCH GATES
* Group k has 2^k units, so the gate load of a steering switch grows from 5 fF to 300 fF.
xld0 d0 0 cparasitic C=5f
xlb0 db0 0 cparasitic C=5f
xld1 d1 0 cparasitic C=7.3f
xlb1 db1 0 cparasitic C=7.3f
xld2 d2 0 cparasitic C=12f
xlb2 db2 0 cparasitic C=12f
xld3 d3 0 cparasitic C=21.3f
xlb3 db3 0 cparasitic C=21.3f
xld4 d4 0 cparasitic C=40f
xlb4 db4 0 cparasitic C=40f
xld5 d5 0 cparasitic C=77f
xlb5 db5 0 cparasitic C=77f
xld6 d6 0 cparasitic C=151.5f
xlb6 db6 0 cparasitic C=151.5f
xld7 d7 0 cparasitic C=300f
xlb7 db7 0 cparasitic C=300f
xltp0 tp0 0 cparasitic C=20f
xltp1 tp1 0 cparasitic C=20f
xltp2 tp2 0 cparasitic C=20f
xltp3 tp3 0 cparasitic C=20f
xltp4 tp4 0 cparasitic C=20f
xltp5 tp5 0 cparasitic C=20f
xltp6 tp6 0 cparasitic C=20f
xltp7 tp7 0 cparasitic C=20f
xltp8 tp8 0 cparasitic C=20f
xltp9 tp9 0 cparasitic C=20f
xltp10 tp10 0 cparasitic C=20f
xltp11 tp11 0 cparasitic C=20f
xltp12 tp12 0 cparasitic C=20f
xltp13 tp13 0 cparasitic C=20f
xltp14 tp14 0 cparasitic C=20f
xltp15 tp15 0 cparasitic C=20f
xltp16 tp16 0 cparasitic C=20f
xltp17 tp17 0 cparasitic C=20f
xltp18 tp18 0 cparasitic C=20f
xltp19 tp19 0 cparasitic C=20f
xltp20 tp20 0 cparasitic C=20f
xltp21 tp21 0 cparasitic C=20f
xltp22 tp22 0 cparasitic C=20f
xltp23 tp23 0 cparasitic C=20f
xltp24 tp24 0 cparasitic C=20f
xltp25 tp25 0 cparasitic C=20f
xltp26 tp26 0 cparasitic C=20f
xltp27 tp27 0 cparasitic C=20f
xltp28 tp28 0 cparasitic C=20f
xltp29 tp29 0 cparasitic C=20f
xltp30 tp30 0 cparasitic C=20f
xltn0 tn0 0 cparasitic C=20f
xltn1 tn1 0 cparasitic C=20f
xltn2 tn2 0 cparasitic C=20f
xltn3 tn3 0 cparasitic C=20f
xltn4 tn4 0 cparasitic C=20f
xltn5 tn5 0 cparasitic C=20f
xltn6 tn6 0 cparasitic C=20f
xltn7 tn7 0 cparasitic C=20f
xltn8 tn8 0 cparasitic C=20f
xltn9 tn9 0 cparasitic C=20f
xltn10 tn10 0 cparasitic C=20f
xltn11 tn11 0 cparasitic C=20f
xltn12 tn12 0 cparasitic C=20f
xltn13 tn13 0 cparasitic C=20f
xltn14 tn14 0 cparasitic C=20f
xltn15 tn15 0 cparasitic C=20f
xltn16 tn16 0 cparasitic C=20f
xltn17 tn17 0 cparasitic C=20f
xltn18 tn18 0 cparasitic C=20f
xltn19 tn19 0 cparasitic C=20f
xltn20 tn20 0 cparasitic C=20f
xltn21 tn21 0 cparasitic C=20f
xltn22 tn22 0 cparasitic C=20f
xltn23 tn23 0 cparasitic C=20f
xltn24 tn24 0 cparasitic C=20f
xltn25 tn25 0 cparasitic C=20f
xltn26 tn26 0 cparasitic C=20f
xltn27 tn27 0 cparasitic C=20f
xltn28 tn28 0 cparasitic C=20f
xltn29 tn29 0 cparasitic C=20f
xltn30 tn30 0 cparasitic C=20f
xlhp hp 0 cparasitic C=20f
xlhn hn 0 cparasitic C=20f
xlbp0 bp0 0 cparasitic C=20f
xlbp1 bp1 0 cparasitic C=20f
xlbn0 bn0 0 cparasitic C=20f
xlbn1 bn1 0 cparasitic C=20f
xlsp sp 0 cparasitic C=20f
xlsn sn 0 cparasitic C=20f

.control
set num_threads=1
option method=gear reltol=1e-4
save d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
tran 5p 12n

* CROSSINGS
* A crossing that is not found keeps the value -1 s at 0 V, so it fails both figures.
let rise = vector(8)
let fall = vector(8)
let level = vector(16)
let k = 0
while k < 8
  let at_rise = -1
  let at_fall = -1
  let v_rise = 0
  let v_fall = 0
  meas tran at_rise when v(d{$&k})=v(db{$&k}) cross=1
  meas tran at_fall when v(d{$&k})=v(db{$&k}) cross=2
  meas tran v_rise find v(d{$&k}) at=$&at_rise
  meas tran v_fall find v(d{$&k}) at=$&at_fall
  let rise[k] = at_rise
  let fall[k] = at_fall
  let level[2*k] = v_rise
  let level[2*k+1] = v_fall
  let k = k + 1
end

* FIGURES
let skew_ns = (vecmax(rise) - vecmin(rise)) * 1e9
let skew_fall = (vecmax(fall) - vecmin(fall)) * 1e9
if skew_fall > skew_ns
  let skew_ns = skew_fall
end
let cross_v = vecmin(level)
print skew_ns
print cross_v
.endc
.end
