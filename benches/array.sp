* array: unit and full-scale current, unit output resistance, unit spread

* BIAS REPLICA
* NB and NC come from kit replicas of the unit, copied by ideal buffers and fed through 10 kOhm.
iref 0 nbref 1u
xref nbref nbref VSSA VSSA sg13_lv_nmos w=10.4u l=56u ng=8 m=1
icas 0 ncref 250n
xcasc ncref ncref xref VSSA sg13_lv_nmos w=0.8u l=1u ng=1 m=2
xcass xref xref VSSA VSSA sg13_lv_nmos w=2.6u l=56u ng=2 m=1
enb nbsrc 0 nbref 0 1
vnbac nbsrc nbac 0 ac 1
rnb nbac NB 10k
enc ncsrc 0 ncref 0 1
vncac ncsrc ncac 0 ac 1
rnc ncac NC 10k
enbs nbspread 0 nbref 0 1
rnbs nbspread NBS 10k
encs ncspread 0 ncref 0 1
rncs ncspread NCS 10k

* SUPPLY AND INPUTS
vdda VDDA 0 {vdd}
vssa VSSA 0 0
vvin VIN 0 0.8
vhigh high 0 {vdd}

* CODE DRIVE
* Bit 0 is always set. Bits 1 to 7 follow vcode, so 0 V gives code 1 and {vdd} gives code 255.
rbit0 high d0 1k
rbitb0 0 db0 1k
vcode code 0 0
ecodeb codeb 0 high code 1
rbits code dk 1k
rbitsb codeb dbk 1k
rspread high h0 1k
rspreadb 0 hb0 1k

* DEVICE UNDER TEST
xdut VDDA VSSA VIN DUMP NB NC d0 dk dk dk dk dk dk dk db0 dbk dbk dbk dbk dbk dbk dbk array

* SPREAD SAMPLES
* Separate instances draw separate mismatch, so bit 0 of each is one unit sample. They
* have their own bias lines, so the line capacitance below is that of the DUT alone. The
* spread is zero unless the model header loads the kit's mismatch sections.
.param vspread=0.8
vs1 in1 0 {vspread}
vs2 in2 0 {vspread}
vs3 in3 0 {vspread}
vs4 in4 0 {vspread}
vs5 in5 0 {vspread}
vs6 in6 0 {vspread}
vs7 in7 0 {vspread}
vs8 in8 0 {vspread}
vs9 in9 0 {vspread}
vs10 in10 0 {vspread}
vs11 in11 0 {vspread}
vs12 in12 0 {vspread}
vs13 in13 0 {vspread}
vs14 in14 0 {vspread}
vs15 in15 0 {vspread}
vs16 in16 0 {vspread}
xs1 VDDA VSSA in1 dump1 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs2 VDDA VSSA in2 dump2 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs3 VDDA VSSA in3 dump3 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs4 VDDA VSSA in4 dump4 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs5 VDDA VSSA in5 dump5 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs6 VDDA VSSA in6 dump6 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs7 VDDA VSSA in7 dump7 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs8 VDDA VSSA in8 dump8 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs9 VDDA VSSA in9 dump9 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs10 VDDA VSSA in10 dump10 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs11 VDDA VSSA in11 dump11 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs12 VDDA VSSA in12 dump12 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs13 VDDA VSSA in13 dump13 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs14 VDDA VSSA in14 dump14 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs15 VDDA VSSA in15 dump15 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array
xs16 VDDA VSSA in16 dump16 NBS NCS h0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 hb0 h0 h0 h0 h0 h0 h0 h0 array

.options reltol=1e-5 abstol=1e-14
.control
set num_threads=1

* CODE 1
op
let samples = vector(16)
let samples[0] = -i(vs1)
let samples[1] = -i(vs2)
let samples[2] = -i(vs3)
let samples[3] = -i(vs4)
let samples[4] = -i(vs5)
let samples[5] = -i(vs6)
let samples[6] = -i(vs7)
let samples[7] = -i(vs8)
let samples[8] = -i(vs9)
let samples[9] = -i(vs10)
let samples[10] = -i(vs11)
let samples[11] = -i(vs12)
let samples[12] = -i(vs13)
let samples[13] = -i(vs14)
let samples[14] = -i(vs15)
let samples[15] = -i(vs16)
let spread_mean = mean(samples)
let spread = 100*sqrt(mean((samples-spread_mean)^2)*16/15)/spread_mean
let unit = -i(vvin)*1e6
let holder = v(VDDA) - v(DUMP)
let supply = v(VDDA)
set unit = "$&unit" spread = "$&spread" holder = "$&holder" supply = "$&supply" nb = "$&v(NB)" nc = "$&v(NC)"
set plot_low = $curplot
alter vvin dc = 1.0
op
let rout = 0.2/({$plot_low}.vvin#branch - vvin#branch)/1e9
set rout = "$&rout"

* CODE 255
alter vcode dc = $supply
op
let full_high = -i(vvin)*1e6
set full_high = "$&full_high"
alter vvin dc = 0.8
op
let full = -i(vvin)*1e6
let holder = v(VDDA) - v(DUMP)
set full = "$&full" holder_idle = "$&holder"
ac lin 1 1k 1k
let cnb = -imag(i(vnbac))/(2*pi*1e3)*1e12
let cnc = -imag(i(vncac))/(2*pi*1e3)*1e12
set cnb = "$&cnb" cnc = "$&cnc"

* FIGURES
let unit_ua = $unit
let rout_gohm = $rout
let fs_ua = $full
let fs_high_ua = $full_high
let unit_sigma_pct = $spread
let dump_drop_v = $holder
let dump_drop_idle_v = $holder_idle
let nb_v = $nb
let nc_v = $nc
let nb_cap_pf = $cnb
let nc_cap_pf = $cnc
print unit_ua rout_gohm fs_ua fs_high_ua unit_sigma_pct nb_v nc_v nb_cap_pf nc_cap_pf dump_drop_v dump_drop_idle_v
.endc
.end
