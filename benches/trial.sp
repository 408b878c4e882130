vinull trial: five trials at one rail, then a quarter-step trial of the other sign, in calibration
.include spice/amplifier.sp

* static values (dc) hold the last trial's state for the threshold search
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref ref_source 0 0.3
rref ref_source ref 20
rbridge ref inp 1k
vchop chop 0 0
vcal cal_source 0 dc {vdd} pwl(0 0 10u {vdd})
rcal cal_source cal 1k
vcalclk calclk_source 0 pulse(0 {vdd} 20u 100n 100n 49.9u 100u)
rcalclk calclk_source calclk 1k

* history flag: high for five trials, then low for the last, changed 0.4 us after the
* evaluating edge, where the sar applies a trial
vhistory history 0 dc 0 pwl(0 0 10u {vdd} 520.4u {vdd} 520.5u 0)
vrecent recent 0 dc {vdd} pwl(0 0 10u 0 520.4u 0 520.5u {vdd})

* up: code 80 puts out at the low rail, then code 64 a quarter step above the threshold
xup_amp inp up_fb ref up_out chop cal up_preset up_t0 up_t1 up_t2 up_t3 up_t4 up_t5 up_t6 vdd 0 amplifier
xup_divider up_out up_fb ref 0 feedback
xup_latch up_out ref calclk cal up_dec up_clock up_preset vdd 0 comparator
cup up_out 0 10p
xup_buffer 0 0 0 0 history 0 vdd 0 0 up_t0 up_t1 up_t2 up_t3 up_t4 up_t5 up_t6 up_cal up_done vdd 0 sar_buffer
iup 0 xup_amp.fold_p 0

* down: code 48 puts out at the high rail, then code 64 a quarter step below
xdown_amp inp down_fb ref down_out chop cal down_preset down_t0 down_t1 down_t2 down_t3 down_t4 down_t5 down_t6 vdd 0 amplifier
xdown_divider down_out down_fb ref 0 feedback
xdown_latch down_out ref calclk cal down_dec down_clock down_preset vdd 0 comparator
cdown down_out 0 10p
xdown_buffer 0 0 0 0 history history recent 0 0 down_t0 down_t1 down_t2 down_t3 down_t4 down_t5 down_t6 down_cal down_done vdd 0 sar_buffer
idown 0 xdown_amp.fold_p 0

* threshold search: a third copy at code 64, closed loop in amplify mode, where each
* operating point converges; the half unit moves from fold_p to fold_n in calibration,
* which the injection into fold_p makes up with twice its current
* its supply is off in the transient
vsearch_supply search_vdd 0 dc {vdd} pwl(0 0)
xsearch_amp inp search_fb ref search_out chop 0 0 search_t0 search_t1 search_t2 search_t3 search_t4 search_t5 search_t6 search_vdd 0 amplifier
xsearch_divider search_out search_fb ref 0 feedback
csearch search_out 0 10p
xsearch_buffer 0 0 0 0 0 0 search_vdd 0 0 search_t0 search_t1 search_t2 search_t3 search_t4 search_t5 search_t6 search_cal search_done search_vdd 0 sar_buffer
isearch 0 xsearch_amp.fold_p 0

.control
* each operating point is a plot of its own, so the first one's figures are kept as variables
op
let base = v(search_out) - v(ref)
let unit_a = abs(@m.xsearch_amp.xtrim.xpu0.msky130_fd_pr__pfet_01v8[id])
let half_a = abs(@m.xsearch_amp.xtrim.xph.msky130_fd_pr__pfet_01v8[id])
set base = $&base
set unit = $&unit_a
set half = $&half_a
alter isearch dc = 20n
op
let probe = v(search_out) - v(ref)
let slope = (probe - ($base))/20n
let threshold = 2*($half) - ($base)/slope
let direction = (slope gt 0) - (slope lt 0)

* a quarter step is half a unit current of difference between the fold nodes
let quarter = 0.5*$unit
let up_current = threshold + direction*quarter
let down_current = threshold - direction*quarter
set quarter = $&quarter
alter iup dc = $&up_current
alter idown dc = $&down_current

save v(up_out) v(down_out) v(ref) v(up_dec) v(down_dec) v(up_clock) v(xup_amp.out1) v(xdown_amp.out1)
tran 20n 625u 0 1u

* the last trial is evaluated at the rising edge at 620 us and sampled at the sar's edge after it
meas tran sample when v(up_clock)=0.9 rise=1 from=615u
let settled = sample - 100n
meas tran up_level find v(up_out) at=$&settled
meas tran down_level find v(down_out) at=$&settled
meas tran reference find v(ref) at=$&settled
meas tran up_sampled find v(up_dec) at=$&sample
meas tran down_sampled find v(down_dec) at=$&sample
let trial_up_mv = (up_level - reference)*1e3
let trial_down_mv = (down_level - reference)*1e3
let wrong_trials = (up_sampled lt 0.9) + (down_sampled gt 0.9)
let quarter_step_na = $quarter*1e9
echo "quarter_step_na = $&quarter_step_na"
echo "trial_up_mv = $&trial_up_mv"
echo "trial_down_mv = $&trial_down_mv"
echo "wrong_trials = $&wrong_trials"
.endc
.end
