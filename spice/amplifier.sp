.subckt amplifier inp inn ref out chop cal preset trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss

xbias bias_tail bias_sink bias_cascn bias_cascp bias_out bias_dac bias_rep bias_ngate bias_ngate vdd vss bias
xclock chop cal c1 c1b c2 c2b f1 f1b f2 f2b calon calonb vdd vss clock_driver
xcore inp inn ref fold_p fold_n casc_p casc_n c1 c1b c2 c2b f1 f2 calon calonb
+ bias_tail bias_sink vdd vss core
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 fold_p fold_n calon calonb bias_dac vdd vss trim_dac
xload casc_p casc_n out1 f1b f2b bias_cascn bias_cascp bias_rep load_gate load_gate vdd vss load
xstage out1 out bias_out calon calonb preset vdd vss output_stage

.ends amplifier
