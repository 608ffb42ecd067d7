.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt dac_logic VDDD VSSD CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CMP
+ QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QB0 QB1 QT0 QT1 QT2 QT3 QT4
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
+ half_d sel_d iref_d rst_d stb_d ready_d] dac_ctrl_rtl
.model dac_ctrl_rtl d_cosim simulation="ivlng" sim_args=[{dac_ctrl_vvp}] delay=300p

* OUTPUT BUFFERS
aout [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d b0_d b1_d t0_d t1_d t2_d t3_d t4_d
+ half_d sel_d iref_d rst_d stb_d ready_d]
+ [c0_a c1_a c2_a c3_a c4_a c5_a c6_a c7_a b0_a b1_a t0_a t1_a t2_a t3_a t4_a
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
xot0 QT0 t0_a VDDD VSSD sg13g2_buf_2
xot1 QT1 t1_a VDDD VSSD sg13g2_buf_2
xot2 QT2 t2_a VDDD VSSD sg13g2_buf_2
xot3 QT3 t3_a VDDD VSSD sg13g2_buf_2
xot4 QT4 t4_a VDDD VSSD sg13g2_buf_2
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
xwt0 QT0 VSSD cparasitic C=10f
xwt1 QT1 VSSD cparasitic C=10f
xwt2 QT2 VSSD cparasitic C=10f
xwt3 QT3 VSSD cparasitic C=10f
xwt4 QT4 VSSD cparasitic C=10f
xwhalf QHALF VSSD cparasitic C=10f
xwsel QSEL VSSD cparasitic C=10f
xwiref QIREF VSSD cparasitic C=10f
xwrst QRST VSSD cparasitic C=10f
xwstb QSTB VSSD cparasitic C=10f
.ends dac_logic
