* mirror: ratio of the drawn mirror alone and with its trim DAC at code 15, VIN and X resting
* together across the CCII window

* PG FROM A DIODE COPY OF M20
* The copy's 34 uA at a diode's drop gives the array's full scale (31.9 uA) in the mirror's
* own M20, whose VIN rests 210 mV below VDDA.
vdda vdda 0 {vdd}
xm20d pg pg vdda vdda sg13_lv_pmos w=24u l=0.6u ng=4 m=1
iarray pg 0 34u
rarray pg 0 50meg

* VIN, X AND DUMP HELD TOGETHER BELOW VDDA
vrest vdda vin dc 0.21
vtph tph 0 {vdd}
vtpl tpl 0 0

* Trim code 15 with the half step on: fingers 0 to 14 and the half finger to X, the rest to DUMP
vina vin vina 0
vxa vina xa 0
vdumpa vina dumpa 0
xmirrora vdda 0 pg vina xa
+ fda0 fda1 fda2 fda3 fda4 fda5 fda6 fda7 fda8 fda9 fda10 fda11 fda12 fda13 fda14 fda15
+ fda16 fda17 fda18 fda19 fda20 fda21 fda22 fda23 fda24 fda25 fda26 fda27 fda28 fda29 fda30
+ fdah mirror
xtrima vdda 0 xa dumpa
+ fda0 fda1 fda2 fda3 fda4 fda5 fda6 fda7 fda8 fda9 fda10 fda11 fda12 fda13 fda14 fda15
+ fda16 fda17 fda18 fda19 fda20 fda21 fda22 fda23 fda24 fda25 fda26 fda27 fda28 fda29 fda30
+ fdah
+ tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph tpl tpl tpl tpl tpl tpl tpl
+ tpl tpl tpl tpl tpl tpl tpl tpl tpl
+ tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tph tph tph tph tph tph tph
+ tph tph tph tph tph tph tph tph tph
+ tph tpl trim_dac

* Every trim finger to DUMP, so X carries M21 alone
vinb vin vinb 0
vxb vinb xb 0
vdumpb vinb dumpb 0
xmirrorb vdda 0 pg vinb xb
+ fdb0 fdb1 fdb2 fdb3 fdb4 fdb5 fdb6 fdb7 fdb8 fdb9 fdb10 fdb11 fdb12 fdb13 fdb14 fdb15
+ fdb16 fdb17 fdb18 fdb19 fdb20 fdb21 fdb22 fdb23 fdb24 fdb25 fdb26 fdb27 fdb28 fdb29 fdb30
+ fdbh mirror
xtrimb vdda 0 xb dumpb
+ fdb0 fdb1 fdb2 fdb3 fdb4 fdb5 fdb6 fdb7 fdb8 fdb9 fdb10 fdb11 fdb12 fdb13 fdb14 fdb15
+ fdb16 fdb17 fdb18 fdb19 fdb20 fdb21 fdb22 fdb23 fdb24 fdb25 fdb26 fdb27 fdb28 fdb29 fdb30
+ fdbh
+ tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl tpl
+ tpl tpl tpl tpl tpl tpl tpl tpl tpl
+ tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph tph
+ tph tph tph tph tph tph tph tph tph
+ tpl tph trim_dac

.control
set num_threads=1
* Rest positions 160 mV, 210 mV and 260 mV below VDDA: the window's top edge, centre, bottom edge
dc vrest 0.16 0.26 0.05
let trimmed = i(vxa)/(i(vina) - i(vxa) - i(vdumpa))
let alone = i(vxb)/(i(vinb) - i(vxb) - i(vdumpb))
let mirror_ratio = alone[1]
let trim_ratio = trimmed[1]
let edge_change_pct = abs(trimmed[0] - trimmed[2])/trimmed[1]*100
let m20_ua = (i(vxa)[1] + i(vdumpa)[1] - i(vina)[1])*1e6
print mirror_ratio trim_ratio edge_change_pct m20_ua
.endc
.end
