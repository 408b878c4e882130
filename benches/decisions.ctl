* decision flips and sar clock edges of a calibration run
* include this after the deck's control block, which sets search_start, search_edges and clock_edges.
* signoff checks the measures of a deck and of its included files, but not of a sourced script.
.control
let decision_flips = 0
let edge_count = 0
let edge_start = search_start

* an edge that can't be checked counts as a flip, such as a sar edge with no evaluating edge
* before it or one within the settling time, because a measure that finds nothing keeps its last value
while edge_count lt search_edges
  let evaluation = 0
  let sample = 0
  meas tran evaluation when v(xdut.xlatch.evaluate)=0.9 rise=1 from=$&edge_start
  meas tran sample when v(xdut.sar_clock)=0.9 rise=1 from=$&edge_start

  * the rest of the search is unchecked without a sar edge
  if sample le edge_start
    let decision_flips = decision_flips + search_edges - edge_count
    break
  end

  let settled = evaluation + 150n
  if (evaluation gt edge_start) and (sample gt settled)
    * a failed min or max reads as a flip
    let lowest = 0
    let highest = 1.8
    meas tran lowest min v(xdut.dec) from=$&settled to=$&sample
    meas tran highest max v(xdut.dec) from=$&settled to=$&sample
    if (lowest lt 0.9) and (highest gt 0.9)
      let decision_flips = decision_flips + 1
    end
  else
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
