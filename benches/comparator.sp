vinull comparator: decisions on out - ref of both signs, small and rail overdrive, sampled by the sar's clock

* stage 2 open-loop output, 35k at 0.3 v to 57k at 1 v
.param rsource = 56k
.param rdivider = 101k
.param small = 0.5m
.param rail = 3m
.func drive(level) {level + (level - 0.3)*rsource/rdivider}

vsupply vdd 0 {vdd}
vref ref_source 0 0.3
rref ref_source ref 20

* one level a period, changed 2 us after the evaluating edge, once the sar has sampled,
* so each held decision sees the next level before the next evaluation
* low rail, then every ordered pair of the four levels once
vout out_source 0 pwl(0 {drive(rail)}
+ 102u {drive(rail)} 103u {drive(rail)}
+ 202u {drive(rail)} 203u {drive(0.3 + small)}
+ 302u {drive(0.3 + small)} 303u {drive(0.3 + small)}
+ 402u {drive(0.3 + small)} 403u {drive(0.3 - small)}
+ 502u {drive(0.3 - small)} 503u {drive(0.3 + small)}
+ 602u {drive(0.3 + small)} 603u {drive(vdd - rail)}
+ 702u {drive(vdd - rail)} 703u {drive(0.3 + small)}
+ 802u {drive(0.3 + small)} 803u {drive(rail)}
+ 902u {drive(rail)} 903u {drive(0.3 - small)}
+ 1002u {drive(0.3 - small)} 1003u {drive(0.3 - small)}
+ 1102u {drive(0.3 - small)} 1103u {drive(vdd - rail)}
+ 1202u {drive(vdd - rail)} 1203u {drive(0.3 - small)}
+ 1302u {drive(0.3 - small)} 1303u {drive(rail)}
+ 1402u {drive(rail)} 1403u {drive(vdd - rail)}
+ 1502u {drive(vdd - rail)} 1503u {drive(vdd - rail)}
+ 1602u {drive(vdd - rail)} 1603u {drive(rail)})
rsource out_source out {rsource}
cout out 0 10p
xdivider out fb ref 0 feedback

* calclk and cal through 1k as in the system
vcalclk calclk_source 0 pulse(0 {vdd} 0 100n 100n 49.9u 100u)
rcalclk calclk_source calclk 1k
vcal cal_source 0 {vdd}
rcal cal_source cal 1k

xdut out ref calclk cal dec sar_clock preset vdd 0 comparator

* sar inputs, one small inverter on dec and on the clock
xdecp dec_n dec vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecn dec_n dec 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclkp clock_n sar_clock vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkn clock_n sar_clock 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* output stage's preset inverter and gates
xprp preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprn preset_b preset 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgn preset_level preset preset_level 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpreset_level preset_level 0 0.6

.control
save v(vdd) v(out) v(ref) v(calclk) v(dec) v(sar_clock) v(preset) v(xdut.evaluate)
tran 10n 1710u

* e: evaluation starts, s: the sar samples where sar_clock rises through 0.9 v
* the first rising edge, at 0, comes before any evaluation
let delta = v(out) - v(ref)
let wrong_decisions = 0
let decision_flips = 0
let lost_decisions = 0
let sampling_margin_ns = 1e6
let decision_time_ns = 0
let edge_number = 2
while edge_number le 17
  meas tran evaluation when v(xdut.evaluate)=0.9 rise=$&edge_number
  meas tran sample when v(sar_clock)=0.9 rise=$&edge_number
  meas tran level find v(dec) at=$&sample
  meas tran sign find delta at=$&sample
  if (level gt 0.9) ne (sign gt 0)
    let wrong_decisions = wrong_decisions + 1
  end

  * the decision holds until the next evaluation, though out changes after s
  if edge_number le 16
    let next_edge = edge_number + 1
    meas tran next_evaluation when v(xdut.evaluate)=0.9 rise=$&next_edge
    let before_next = next_evaluation - 10n
    meas tran held find v(dec) at=$&before_next
    if (held gt 0.9) ne (level gt 0.9)
      let lost_decisions = lost_decisions + 1
    end
  end

  * dec settled 0.15 us after e must not move again before s
  let settled = evaluation + 150n
  meas tran lowest min v(dec) from=$&settled to=$&sample
  meas tran highest max v(dec) from=$&settled to=$&sample
  if (lowest lt 0.9) and (highest gt 0.9)
    let decision_flips = decision_flips + 1
  end

  * the first level that differs from the start is sampled at the fourth edge
  if edge_number ge 4
    meas tran change when v(dec)=0.9 cross=last to=$&sample
    let margin = (sample - change)*1e9
    if change gt evaluation
      if margin lt sampling_margin_ns
        let sampling_margin_ns = margin
      end
      if (change - evaluation)*1e9 gt decision_time_ns
        let decision_time_ns = (change - evaluation)*1e9
      end
    end
  end
  let edge_number = edge_number + 1
end

* sar clock delay and preset window at the last edge
let sar_delay_ns = (sample - evaluation)*1e9
meas tran preset_on when v(preset)=0.9 rise=17
meas tran preset_off when v(preset)=0.9 fall=17
let preset_start_ns = (preset_on - sample)*1e9
let preset_width_ns = (preset_off - preset_on)*1e9

echo "wrong_decisions = $&wrong_decisions"
echo "decision_flips = $&decision_flips"
echo "lost_decisions = $&lost_decisions"
echo "sampling_margin_ns = $&sampling_margin_ns"
echo "decision_time_ns = $&decision_time_ns"
echo "sar_delay_ns = $&sar_delay_ns"
echo "preset_start_ns = $&preset_start_ns"
echo "preset_width_ns = $&preset_width_ns"

* the sar clock's edge, 10 to 90 percent, from a second run of the first edge in 10 ps steps
* the first edge comes 0.6 to 0.9 us after calclk's
tran 10p 1.2u 0 10p
let supply = v(vdd)
let low = 0.1*supply[0]
let high = 0.9*supply[0]
meas tran clock_low when v(sar_clock)=$&low rise=1
meas tran clock_high when v(sar_clock)=$&high rise=1
let sar_clock_rise_ns = (clock_high - clock_low)*1e9
echo "sar_clock_rise_ns = $&sar_clock_rise_ns"

* one rise of each delay stage for each calclk rise, at the calibration benches' 1 us step cap
save v(xdut.early) v(xdut.late)
tran 20n 1710u 0 1u
let half = 0.5*v(vdd)[0]
let last = length(time) - 1
let before = last - 1
let calclk_high = v(calclk) gt half
let calclk_rises = (calclk_high[1,$&last] - calclk_high[0,$&before]) gt 0
let calclk_edges = mean(calclk_rises)*length(calclk_rises)
let extra_delay_edges = 0
foreach node sar_clock xdut.early xdut.late
  let above = v($node) gt half
  let rises = (above[1,$&last] - above[0,$&before]) gt 0
  let extra = abs(mean(rises)*length(rises) - calclk_edges)
  let extra_delay_edges = extra_delay_edges + (extra gt 0.5)*extra
end
echo "extra_delay_edges = $&extra_delay_edges"
.endc
.end
