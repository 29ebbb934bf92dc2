* rictanktrim macro: tank side plus the tail sequencer

.include vco.spice

.subckt rictanktrim VDD VSS P M EN BAND0 BAND1 BAND2 BAND3 BAND4 VTUNE IREF VREF CLK RST_N START
+ TAIL_SEL TAIL_SET0 TAIL_SET1 TAIL_SET2 TAIL_SET3 TAIL_SET4 TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 DONE OUTP OUTM

xvco P M VTUNE IREF VREF en_buf t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 clk_buf above OUTP OUTM VDD VSS vco

* input buffers
xen_buf en_buf EN VDD VSS sg13g2_buf_1
xband_buf0 b0 BAND0 VDD VSS sg13g2_buf_1
xband_buf1 b1 BAND1 VDD VSS sg13g2_buf_1
xband_buf2 b2 BAND2 VDD VSS sg13g2_buf_1
xband_buf3 b3 BAND3 VDD VSS sg13g2_buf_1
xband_buf4 b4 BAND4 VDD VSS sg13g2_buf_1
xclk_buf clk_buf CLK VDD VSS sg13g2_buf_2
xrst_buf rst_buf RST_N VDD VSS sg13g2_buf_1
xstart_buf start_buf START VDD VSS sg13g2_buf_1
xsel_buf sel_buf TAIL_SEL VDD VSS sg13g2_buf_1
xset_buf0 set0 TAIL_SET0 VDD VSS sg13g2_buf_1
xset_buf1 set1 TAIL_SET1 VDD VSS sg13g2_buf_1
xset_buf2 set2 TAIL_SET2 VDD VSS sg13g2_buf_1
xset_buf3 set3 TAIL_SET3 VDD VSS sg13g2_buf_1
xset_buf4 set4 TAIL_SET4 VDD VSS sg13g2_buf_1
xabove_buf above_buf above VDD VSS sg13g2_buf_1

* tail_sar in Icarus, between kit buffers on both sides
abridge_in [clk_buf rst_buf start_buf above_buf sel_buf set4 set3 set2 set1 set0]
+ [d_clk d_rst d_start d_above d_sel d_set4 d_set3 d_set2 d_set1 d_set0] logic_in
asequencer [d_clk d_rst d_start d_above d_sel d_set4 d_set3 d_set2 d_set1 d_set0]
+ [d_t4 d_t3 d_t2 d_t1 d_t0 d_done] sequencer
abridge_out [d_t4 d_t3 d_t2 d_t1 d_t0 d_done] [code4 code3 code2 code1 code0 done_code] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tail_sar.vvp"]
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f

* sequencer outputs to the DAC and the pins
xdac_buf0 t0 code0 VDD VSS sg13g2_buf_1
xdac_buf1 t1 code1 VDD VSS sg13g2_buf_1
xdac_buf2 t2 code2 VDD VSS sg13g2_buf_1
xdac_buf3 t3 code3 VDD VSS sg13g2_buf_1
xdac_buf4 t4 code4 VDD VSS sg13g2_buf_1
xpin_buf0 TAIL0 t0 VDD VSS sg13g2_buf_1
xpin_buf1 TAIL1 t1 VDD VSS sg13g2_buf_1
xpin_buf2 TAIL2 t2 VDD VSS sg13g2_buf_1
xpin_buf3 TAIL3 t3 VDD VSS sg13g2_buf_1
xpin_buf4 TAIL4 t4 VDD VSS sg13g2_buf_1
xdone_buf DONE done_code VDD VSS sg13g2_buf_1
.ends
