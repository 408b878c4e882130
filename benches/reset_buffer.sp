vinull reset buffer: rst_n through the schmitt buffer into the sar's port buffer

vsupply vdd 0 {vdd}

* 100 ns edges through 1k as in the calibration benches, 1 us ramps, 10 us ramps,
* and 10 us ramps with 100 mV of 5 MHz ripple, which a plain inverter would follow
vrst rst_source 0 pwl(0 0 1u 0 1.1u {vdd} 2u {vdd} 2.1u 0
+ 3u 0 4u {vdd} 5u {vdd} 6u 0
+ 10u 0 20u {vdd} 30u {vdd} 40u 0
+ 50u 0 60u {vdd} 70u {vdd} 80u 0 90u 0)
vripple rst_ripple rst_source sin(0 50m 5meg 50u)
rrst rst_ripple rst_n 1k

xdut rst_n reset_n vdd 0 reset_buffer

* the port buffer that the flow puts on rst_n, with the synchronizer's two reset pins and their wire
xport reset_n 0 0 vdd vdd port_reset sky130_fd_sc_hd__clkdlybuf4s15_1
cport port_reset 0 8f

.control
save v(vdd) v(rst_n) v(reset_n) v(port_reset)

* the output switches within one step of the default control, so edges are read at 20 ps steps
tran 5p 7u 0 20p

* 10 to 90 percent, beyond the 20 to 80 percent of the liberty's slews
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let half = 0.5*v(vdd)[0]
meas tran edge_rise trig v(reset_n) val=$&low rise=1 targ v(reset_n) val=$&high rise=1
meas tran edge_fall trig v(reset_n) val=$&high fall=1 targ v(reset_n) val=$&low fall=1
meas tran ramp_rise trig v(reset_n) val=$&low rise=2 targ v(reset_n) val=$&high rise=2
meas tran ramp_fall trig v(reset_n) val=$&high fall=2 targ v(reset_n) val=$&low fall=2
compose transitions values $&edge_rise $&edge_fall $&ramp_rise $&ramp_fall
let reset_transition_ns = vecmax(transitions)*1e9
echo "reset_transition_ns = $&reset_transition_ns"

meas tran delay trig v(rst_n) val=$&half rise=1 targ v(reset_n) val=$&half rise=1
let reset_delay_ns = delay*1e9
echo "reset_delay_ns = $&reset_delay_ns"

tran 1n 90u 0 1n
let half = 0.5*v(vdd)[0]

* switching levels on the clean 10 us ramps
meas tran rising_level find v(rst_n) when v(reset_n)=$&half rise=3
meas tran falling_level find v(rst_n) when v(reset_n)=$&half fall=3
let hysteresis_mv = (rising_level - falling_level)*1e3
echo "hysteresis_mv = $&hysteresis_mv"

* four rises and four falls of reset_n, one for each edge of rst_n
let above = v(reset_n) gt half
let last = length(above) - 1
let before = last - 1
let change = above[1,$&last] - above[0,$&before]
* the sum as mean times length leaves a rounding residue
let rises = floor(mean(change gt 0)*length(change) + 0.5)
let falls = floor(mean(change lt 0)*length(change) + 0.5)
let extra_reset_edges = abs(rises - 4) + abs(falls - 4)
echo "extra_reset_edges = $&extra_reset_edges"
.endc
.end
