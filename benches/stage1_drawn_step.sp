saichop stage 1 alone settling after a 0.4 V step
.param tclk=100n
.param tdelay=10n
.param trelease={tdelay + 2*tclk + 3*tclk/4}
.param tfirst={trelease + 0.25*tclk}
* no comparator here, so the strobe source stays low
.param tstrobe=1
* decisions 1, 0, 1 with x = -0.26 step the output by -0.13, +0.40 and -0.67 V, as in stage1_step
.param xin=-0.26
.param vinp_level={0.6 + xin*0.3}
.param vinn_level={0.6 - xin*0.3}

* OTA1's bias current as saichop_bias gives it at each corner, keyed by the corner's supply
* startup (the bias cell into an OTA input diode) settles at 10.0 uA at typ, 6.64 uA at slow and 17.0 uA at
* fast, so the bench source takes that value.
.param ibench={vdd < 1.14 ? 6.64u : (vdd > 1.26 ? 17.0u : 10.0u)}

.include bench_sources.inc

* decisions from the bench, changed in the middle of S
vq q_source 0 pwl(0 {vddd} {tfirst + 1.25*tclk} {vddd} {tfirst + 1.25*tclk + 200p} 0
+ {tfirst + 2.25*tclk} 0 {tfirst + 2.25*tclk + 200p} {vddd})
.include stage_phases.inc

* bias current into OTA1's tail diode
iib vdd ib1 {ibench}

* C1 left plates, driven as the frontend drives them
* In T each plate takes vrefp or vrefn by the decision, in S the chopped input. The input level is chosen by a
* chop source that moves in the middle of T, where Td gives it no weight, so a plate only moves when Td rises
* or falls, as the frontend's gates move it. 700 ohm is the DAC gate with its reference source at slow, the
* slowest corner, and 50 fF the junctions of the four gates on each plate.
vchplate chplate_source 0 pulse(0 {vddd} {tfirst + 0.75*tclk} 200p 200p {tclk - 200p} {2*tclk})
bplatep platep_source 0 v = (v(td_source)*(v(q_source)*0.9 + ({vddd} - v(q_source))*0.3)
+ + ({vddd} - v(td_source))*(v(chplate_source)*{vinp_level} + ({vddd} - v(chplate_source))*{vinn_level}))
+ / ({vddd}*{vddd})
bplaten platen_source 0 v = (v(td_source)*(v(q_source)*0.3 + ({vddd} - v(q_source))*0.9)
+ + ({vddd} - v(td_source))*(v(chplate_source)*{vinn_level} + ({vddd} - v(chplate_source))*{vinp_level}))
+ / ({vddd}*{vddd})
rplatep platep_source c1lp 700
rplaten platen_source c1ln 700
cplatep c1lp 0 50f
cplaten c1ln 0 50f

* stage 1, both cells drawn
xsc1 vdd 0 c1lp c1ln sump sumn y1p y1n vrefp s sb sd sdb t tb td tdb rs rsb saichop_sc1
xota1 vdd 0 sump sumn y1p y1n ib1 vrefp vrefn s sb t tb saichop_ota1

* next stage as its load
* Stage 2 samples each output on C1b (5 units of 25 fF) in S, and its input gates and wire add about 20 fF.
* The load stays on in T as well, where stage 2 has let go, so the settling is read with more load than the
* modulator gives.
cloadp y1p 0 145f
cloadn y1n 0 145f

* Start outputs and summing nodes at their CM, so the CMFB hold capacitors start with their settled charge.
.ic v(y1p)=0.54 v(y1n)=0.54 v(sump)=0.9 v(sumn)=0.9

.control
save v(clk) v(rst) v(y1p) v(y1n)
tran 0.05n 660n 0 0.2n
set wr_singlescale
wrdata step.txt v(clk) v(rst) v(y1p,y1n)
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
