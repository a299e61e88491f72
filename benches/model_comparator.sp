saichop model extraction: comparator trip points on a slow input ramp
.param tclk=100n
.param tedge=200p
* 0.2 mV a strobe, up from -4 mV and back
.param ramp=4m
.param cycles=40
.param tup={cycles*tclk}
.options reltol=1e-3

* supply through 0.5 ohm
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 0.5
cboardvddd vddd 0 1n

* strobe high for half of each cycle, through 50 ohm
vstrobe strobe_source 0 pulse(0 {vddd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rstrobe strobe_source strobe 50

* the comparator sees stage 2's outputs at their CM of 0.6 V, through 200 ohm
vinp inp_source 0 pwl(0 {0.6 - ramp/2} {tup} {0.6 + ramp/2} {2*tup} {0.6 - ramp/2})
rinp inp_source inp 200
vinn inn_source 0 pwl(0 {0.6 + ramp/2} {tup} {0.6 - ramp/2} {2*tup} {0.6 + ramp/2})
rinn inn_source inn 200
* stage 2's output capacitance, C3b and the CMFB units
cinp inp 0 1p
cinn inn 0 1p

xcomparator vddd 0 inp inn strobe q qb saichop_comparator
* Give the SR latch a state at t = 0, since its operating point sits at the balance point.
.ic v(q)=0 v(qb)={vddd}

.control
save v(strobe) v(inp) v(inn) v(q)
tran 0.1n 8000n 0 1n
set wr_singlescale
wrdata trips.txt v(strobe) v(inp,inn) v(q)
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
