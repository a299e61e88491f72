* saichop bench supplies, references, clock and reset
* The deck sets tclk, tdelay and trelease before it includes this file.

* supplies through 0.5 ohm
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 0.5

* board decoupling
cboardvdd vdd 0 1n
cboardvddd vddd 0 1n

* references through 100 ohm
vvrefp vrefp_source 0 0.9
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 0.3
rvrefn vrefn_source vrefn 100

* clock and reset through 50 ohm with 200 ps edges
* rst is asserted from t = 0, so the shorting switches hold both resonators from the start.
vclk clk_source 0 pulse(0 {vddd} {tdelay} 200p 200p {tclk/2 - 200p} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 200p} 0)
rrst rst_source rst 50
