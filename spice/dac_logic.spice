.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt dac_logic VDDD VSSD CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CMP
+ QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QB0 QB1
+ QU0 QU1 QU2 QU3 QU4 QU5 QU6 QU7 QU8 QU9 QU10 QU11 QU12 QU13 QU14 QU15 QU16 QU17 QU18
+ QU19 QU20 QU21 QU22 QU23 QU24 QU25 QU26 QU27 QU28 QU29 QU30
+ QHALF QSEL QIREF QRST QSTB READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* INPUTS
* Each input takes an estimated gate and wire load. A kit buffer in front of each
* bridge made the cell five times slower to simulate, so there is none.
ain [CLK RST_N CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CMP]
+ [clk_d rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d cmp_d] to_logic
xwiclk CLK VSSD cparasitic C=5f
xwirst RST_N VSSD cparasitic C=5f
xwic0 CODE0 VSSD cparasitic C=5f
xwic1 CODE1 VSSD cparasitic C=5f
xwic2 CODE2 VSSD cparasitic C=5f
xwic3 CODE3 VSSD cparasitic C=5f
xwic4 CODE4 VSSD cparasitic C=5f
xwic5 CODE5 VSSD cparasitic C=5f
xwic6 CODE6 VSSD cparasitic C=5f
xwic7 CODE7 VSSD cparasitic C=5f
xwicmp CMP VSSD cparasitic C=5f
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

* RTL
* The including deck names the compiled RTL, for example
* .param dac_ctrl_vvp="$ROOT/build/rtl/dac_ctrl.vvp"
* ngspice lowercases the path, so the project must sit under a path without capitals.
* Icarus runs one design once in each ngspice process: a deck holds one dac_logic and
* runs one transient and nothing before it, or else the outputs stay low without an error.
* The outputs read 0, not the reset state, until the first input edge after time zero.
* Ports follow dac_ctrl, vectors MSB first, and the delay stands for clock to output.
artl [clk_d rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d cmp_d]
+ [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d b1_d b0_d t4_d t3_d t2_d t1_d t0_d
+ u30_d u29_d u28_d u27_d u26_d u25_d u24_d u23_d u22_d u21_d u20_d u19_d u18_d u17_d
+ u16_d u15_d u14_d u13_d u12_d u11_d u10_d u9_d u8_d u7_d u6_d u5_d u4_d u3_d u2_d
+ u1_d u0_d
+ half_d sel_d iref_d rst_d stb_d ready_d] dac_ctrl_rtl
.model dac_ctrl_rtl d_cosim simulation="ivlng" sim_args=[{dac_ctrl_vvp}] delay=300p

* OUTPUT BUFFERS
aout [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d b0_d b1_d t0_d t1_d t2_d t3_d t4_d
+ u0_d u1_d u2_d u3_d u4_d u5_d u6_d u7_d u8_d u9_d u10_d u11_d u12_d u13_d u14_d u15_d
+ u16_d u17_d u18_d u19_d u20_d u21_d u22_d u23_d u24_d u25_d u26_d u27_d u28_d u29_d
+ u30_d
+ half_d sel_d iref_d rst_d stb_d ready_d]
+ [c0_a c1_a c2_a c3_a c4_a c5_a c6_a c7_a b0_a b1_a t0_a t1_a t2_a t3_a t4_a
+ u0_a u1_a u2_a u3_a u4_a u5_a u6_a u7_a u8_a u9_a u10_a u11_a u12_a u13_a u14_a u15_a
+ u16_a u17_a u18_a u19_a u20_a u21_a u22_a u23_a u24_a u25_a u26_a u27_a u28_a u29_a
+ u30_a
+ half_a sel_a iref_a rst_a stb_a ready_a] from_logic
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
xoc0 QC0 c0_a VDDD VSSD sg13g2_buf_2
xoc1 QC1 c1_a VDDD VSSD sg13g2_buf_2
xoc2 QC2 c2_a VDDD VSSD sg13g2_buf_2
xoc3 QC3 c3_a VDDD VSSD sg13g2_buf_2
xoc4 QC4 c4_a VDDD VSSD sg13g2_buf_2
xoc5 QC5 c5_a VDDD VSSD sg13g2_buf_2
xoc6 QC6 c6_a VDDD VSSD sg13g2_buf_2
xoc7 QC7 c7_a VDDD VSSD sg13g2_buf_2
xob0 QB0 b0_a VDDD VSSD sg13g2_buf_2
xob1 QB1 b1_a VDDD VSSD sg13g2_buf_2
xou0 QU0 u0_a VDDD VSSD sg13g2_buf_2
xou1 QU1 u1_a VDDD VSSD sg13g2_buf_2
xou2 QU2 u2_a VDDD VSSD sg13g2_buf_2
xou3 QU3 u3_a VDDD VSSD sg13g2_buf_2
xou4 QU4 u4_a VDDD VSSD sg13g2_buf_2
xou5 QU5 u5_a VDDD VSSD sg13g2_buf_2
xou6 QU6 u6_a VDDD VSSD sg13g2_buf_2
xou7 QU7 u7_a VDDD VSSD sg13g2_buf_2
xou8 QU8 u8_a VDDD VSSD sg13g2_buf_2
xou9 QU9 u9_a VDDD VSSD sg13g2_buf_2
xou10 QU10 u10_a VDDD VSSD sg13g2_buf_2
xou11 QU11 u11_a VDDD VSSD sg13g2_buf_2
xou12 QU12 u12_a VDDD VSSD sg13g2_buf_2
xou13 QU13 u13_a VDDD VSSD sg13g2_buf_2
xou14 QU14 u14_a VDDD VSSD sg13g2_buf_2
xou15 QU15 u15_a VDDD VSSD sg13g2_buf_2
xou16 QU16 u16_a VDDD VSSD sg13g2_buf_2
xou17 QU17 u17_a VDDD VSSD sg13g2_buf_2
xou18 QU18 u18_a VDDD VSSD sg13g2_buf_2
xou19 QU19 u19_a VDDD VSSD sg13g2_buf_2
xou20 QU20 u20_a VDDD VSSD sg13g2_buf_2
xou21 QU21 u21_a VDDD VSSD sg13g2_buf_2
xou22 QU22 u22_a VDDD VSSD sg13g2_buf_2
xou23 QU23 u23_a VDDD VSSD sg13g2_buf_2
xou24 QU24 u24_a VDDD VSSD sg13g2_buf_2
xou25 QU25 u25_a VDDD VSSD sg13g2_buf_2
xou26 QU26 u26_a VDDD VSSD sg13g2_buf_2
xou27 QU27 u27_a VDDD VSSD sg13g2_buf_2
xou28 QU28 u28_a VDDD VSSD sg13g2_buf_2
xou29 QU29 u29_a VDDD VSSD sg13g2_buf_2
xou30 QU30 u30_a VDDD VSSD sg13g2_buf_2
xohalf QHALF half_a VDDD VSSD sg13g2_buf_2
xosel QSEL sel_a VDDD VSSD sg13g2_buf_2
xoiref QIREF iref_a VDDD VSSD sg13g2_buf_2
xorst QRST rst_a VDDD VSSD sg13g2_buf_2
xostb QSTB stb_a VDDD VSSD sg13g2_buf_4
xoready READY ready_a VDDD VSSD sg13g2_buf_4

* TRIM READBACK
* The pins get their own buffers, so a pin load never slows the trim DAC switches.
xotrim0 TRIM0 t0_a VDDD VSSD sg13g2_buf_4
xotrim1 TRIM1 t1_a VDDD VSSD sg13g2_buf_4
xotrim2 TRIM2 t2_a VDDD VSSD sg13g2_buf_4
xotrim3 TRIM3 t3_a VDDD VSSD sg13g2_buf_4
xotrim4 TRIM4 t4_a VDDD VSSD sg13g2_buf_4

* WIRE LOADS
* Route out of the logic to the analog blocks, about 50 um each.
xwc0 QC0 VSSD cparasitic C=10f
xwc1 QC1 VSSD cparasitic C=10f
xwc2 QC2 VSSD cparasitic C=10f
xwc3 QC3 VSSD cparasitic C=10f
xwc4 QC4 VSSD cparasitic C=10f
xwc5 QC5 VSSD cparasitic C=10f
xwc6 QC6 VSSD cparasitic C=10f
xwc7 QC7 VSSD cparasitic C=10f
xwb0 QB0 VSSD cparasitic C=10f
xwb1 QB1 VSSD cparasitic C=10f
xwu0 QU0 VSSD cparasitic C=10f
xwu1 QU1 VSSD cparasitic C=10f
xwu2 QU2 VSSD cparasitic C=10f
xwu3 QU3 VSSD cparasitic C=10f
xwu4 QU4 VSSD cparasitic C=10f
xwu5 QU5 VSSD cparasitic C=10f
xwu6 QU6 VSSD cparasitic C=10f
xwu7 QU7 VSSD cparasitic C=10f
xwu8 QU8 VSSD cparasitic C=10f
xwu9 QU9 VSSD cparasitic C=10f
xwu10 QU10 VSSD cparasitic C=10f
xwu11 QU11 VSSD cparasitic C=10f
xwu12 QU12 VSSD cparasitic C=10f
xwu13 QU13 VSSD cparasitic C=10f
xwu14 QU14 VSSD cparasitic C=10f
xwu15 QU15 VSSD cparasitic C=10f
xwu16 QU16 VSSD cparasitic C=10f
xwu17 QU17 VSSD cparasitic C=10f
xwu18 QU18 VSSD cparasitic C=10f
xwu19 QU19 VSSD cparasitic C=10f
xwu20 QU20 VSSD cparasitic C=10f
xwu21 QU21 VSSD cparasitic C=10f
xwu22 QU22 VSSD cparasitic C=10f
xwu23 QU23 VSSD cparasitic C=10f
xwu24 QU24 VSSD cparasitic C=10f
xwu25 QU25 VSSD cparasitic C=10f
xwu26 QU26 VSSD cparasitic C=10f
xwu27 QU27 VSSD cparasitic C=10f
xwu28 QU28 VSSD cparasitic C=10f
xwu29 QU29 VSSD cparasitic C=10f
xwu30 QU30 VSSD cparasitic C=10f
xwhalf QHALF VSSD cparasitic C=10f
xwsel QSEL VSSD cparasitic C=10f
xwiref QIREF VSSD cparasitic C=10f
xwrst QRST VSSD cparasitic C=10f
xwstb QSTB VSSD cparasitic C=10f
.ends dac_logic
