* decision flips and sar clock edges of a calibration run, sourced at the end of a calibration deck
* it reads search_start, search_edges and clock_edges, and the nodes of xdut
.control
let decision_flips = 0
let edge_count = 0
let edge_start = search_start
while edge_count lt search_edges
  meas tran evaluation when v(xdut.xlatch.evaluate)=0.9 rise=1 from=$&edge_start
  meas tran sample when v(xdut.sar_clock)=0.9 rise=1 from=$&evaluation
  let settled = evaluation + 150n
  meas tran lowest min v(xdut.dec) from=$&settled to=$&sample
  meas tran highest max v(xdut.dec) from=$&settled to=$&sample
  if (lowest lt 0.9) and (highest gt 0.9)
    let decision_flips = decision_flips + 1
  end
  let edge_start = sample + 1u
  let edge_count = edge_count + 1
end
echo "decision_flips = $&decision_flips"

* one sar clock edge for each calclk edge after the supply ramp
let clocked = (v(xdut.sar_clock) gt 0.9)*(time gt 11u)
let last = length(clocked) - 1
let before = last - 1
let rises = (clocked[1,$&last] - clocked[0,$&before]) gt 0
* the sum as mean times length leaves a rounding residue
let extra = abs(mean(rises)*length(rises) - clock_edges)
let extra_clock_edges = (extra gt 0.5)*extra
echo "extra_clock_edges = $&extra_clock_edges"
.endc
