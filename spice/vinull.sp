.subckt vinull vdd vss inp ref out chop calclk rst_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 done

xamp inp fb ref out chop cal preset trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss amplifier
xdivider out fb ref vss feedback
xlatch out ref calclk cal dec sar_clock preset vdd vss comparator

xreset rst_n reset_n vdd vss reset_buffer

* sar through d_cosim, bit order msb first
asar_in [sar_clock reset_n dec] [sar_clk sar_rst_n sar_cmp] sar_adc_in
asar [sar_cmp sar_rst_n sar_clk] [sar_done sar_cal sar_t6 sar_t5 sar_t4 sar_t3 sar_t2 sar_t1 sar_t0] sar_logic
asar_out [sar_t0 sar_t1 sar_t2 sar_t3 sar_t4 sar_t5 sar_t6 sar_cal sar_done]
+ [trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5 trim_d6 cal_d done_d] sar_dac_out
xbuffer trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5 trim_d6 cal_d done_d
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal done vdd vss sar_buffer

.model sar_adc_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n
.model sar_dac_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sar_logic d_cosim simulation="$ROOT/build/sar/sar_cosim.so" delay=1n

.ends vinull
