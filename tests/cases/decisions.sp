decision measure: three search edges from sources, evaluate and dec inside xdut as in vinull

.param sar_delay=500n second_evaluation=1.8 third_evaluation=1.8 third_sample=1.8 glitch=0

.subckt latch
vevaluate evaluate 0 pwl(0 0 20u 0 20.01u 1.8 21.5u 1.8 21.51u 0
+ 30u 0 30.01u {second_evaluation} 31.5u {second_evaluation} 31.51u 0
+ 40u 0 40.01u {third_evaluation} 41.5u {third_evaluation} 41.51u 0)
.ends latch

* dec is high, low, then high, each set 50 ns after its evaluating edge
* the glitch inside the second edge's window is the flip
.subckt search
xlatch latch
vsar sar_clock 0 pwl(0 0 {20u + sar_delay} 0 {20.01u + sar_delay} 1.8 25u 1.8 25.01u 0
+ {30u + sar_delay} 0 {30.01u + sar_delay} 1.8 35u 1.8 35.01u 0
+ {40u + sar_delay} 0 {40.01u + sar_delay} {third_sample} 45u {third_sample} 45.01u 0)
vdec dec_level 0 pwl(0 0 20.05u 0 20.06u 1.8 30.05u 1.8 30.06u 0 40.05u 0 40.06u 1.8)
vglitch dec dec_level pwl(0 0 30.3u 0 30.31u {glitch} 30.35u {glitch} 30.36u 0)
.ends search

xdut search

.control
tran 10n 50u
let search_start = 15u
let search_edges = 3
let clock_edges = 3
.endc
.include benches/decisions.ctl
.end
