vinull comparator: decisions on out - ref of both signs, small and rail overdrive, loaded as in calibration

* stage 2 open-loop output, 35k at 0.3 v to 57k at 1 v
.param rsource = 56k
.param rdivider = 101k
.param small = 0.5m
.param rail = 3m
.func drive(level) {level + (level - 0.3)*rsource/rdivider}

vsupply vdd 0 {vdd}
vref ref_source 0 0.3
rref ref_source ref 20

* one level a period, changed 0.2 us after the sampling edge
* low rail, then every ordered pair of the four levels once
vout out_source 0 pwl(0 {drive(rail)}
+ 100.2u {drive(rail)} 101.2u {drive(rail)}
+ 200.2u {drive(rail)} 201.2u {drive(0.3 + small)}
+ 300.2u {drive(0.3 + small)} 301.2u {drive(0.3 + small)}
+ 400.2u {drive(0.3 + small)} 401.2u {drive(0.3 - small)}
+ 500.2u {drive(0.3 - small)} 501.2u {drive(0.3 + small)}
+ 600.2u {drive(0.3 + small)} 601.2u {drive(vdd - rail)}
+ 700.2u {drive(vdd - rail)} 701.2u {drive(0.3 + small)}
+ 800.2u {drive(0.3 + small)} 801.2u {drive(rail)}
+ 900.2u {drive(rail)} 901.2u {drive(0.3 - small)}
+ 1000.2u {drive(0.3 - small)} 1001.2u {drive(0.3 - small)}
+ 1100.2u {drive(0.3 - small)} 1101.2u {drive(vdd - rail)}
+ 1200.2u {drive(vdd - rail)} 1201.2u {drive(0.3 - small)}
+ 1300.2u {drive(0.3 - small)} 1301.2u {drive(rail)}
+ 1400.2u {drive(rail)} 1401.2u {drive(vdd - rail)}
+ 1500.2u {drive(vdd - rail)} 1501.2u {drive(vdd - rail)}
+ 1600.2u {drive(vdd - rail)} 1601.2u {drive(rail)})
rsource out_source out {rsource}
cout out 0 10p
xdivider out fb ref 0 feedback

* calclk and cal through 1k as in the system
vcalclk calclk_source 0 pulse(0 {vdd} 0 100n 100n 49.9u 100u)
rcalclk calclk_source calclk 1k
vcal cal_source 0 {vdd}
rcal cal_source cal 1k

xdut out ref calclk cal dec vdd 0 comparator

* sar input stand-in, one small inverter
xloadp dec_n dec vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn dec_n dec 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* tight newton and charge tolerances and 100 ns steps (tran line below), so a
* logic transition is resolved step by step. with the defaults and 0.5 to 1 us
* steps held latches of the comparator settled in either state at calclk edges.
.option reltol=1e-4 chgtol=1e-16

.control
save v(out) v(ref) v(calclk) v(dec)
tran 10n 1710u 0 100n

* dec is read where calclk rises through 0.9 v
* the first rising edge, at 0, comes before any evaluation
let delta = v(out) - v(ref)
let wrong_decisions = 0
let hold_margin_us = 100
let edge_number = 2
while edge_number le 18
  meas tran edge when v(calclk)=0.9 rise=$&edge_number
  meas tran level find v(dec) at=$&edge
  meas tran sign find delta at=$&edge
  if (level gt 0.9) ne (sign gt 0)
    let wrong_decisions = wrong_decisions + 1
  end

  * the first level that differs from the start is sampled at the fourth edge
  if edge_number ge 4
    meas tran change when v(dec)=0.9 cross=last to=$&edge
    let margin = (edge - change)*1e6
    if margin lt hold_margin_us
      let hold_margin_us = margin
    end
  end
  let edge_number = edge_number + 1
end

echo "wrong_decisions = $&wrong_decisions"
echo "hold_margin_us = $&hold_margin_us"
.endc
.end
