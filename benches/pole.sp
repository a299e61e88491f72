saichop resonator pole error of both stages
.include ../spice/saichop_stage2.spice
.param tclk=100n
.param tdelay=10n
.param resetcycles=1
.param trelease={tdelay + resetcycles*tclk + 3*tclk/4}
* one transfer phase with the full DAC step, the first after reset release
.param tinject={trelease + tclk/2}
* strobe the comparator once stage 2 holds the injected state
.param tstrobe={tinject + tclk/2}
* At typ, reltol 1e-3 moves either pole error by at most 0.02% against 3e-4 and 5e-4, and saves a third of the time points.
.options reltol=1e-3 trtol=20 abstol=1e-10 vntol=1e-5

.include bench_sources.inc

* decision held at 1, so the DAC gates follow Td
vq q_source 0 {vddd}
.include stage_phases.inc

* DAC references at CM, except for the one injected step
vdacp dacp_source 0 pwl(0 0.6 {tinject} 0.6 {tinject + 200p} 0.9 {tinject + tclk} 0.9 {tinject + tclk + 200p} 0.6)
rdacp dacp_source dacp 100
vdacn dacn_source 0 pwl(0 0.6 {tinject} 0.6 {tinject + 200p} 0.3 {tinject + tclk} 0.3 {tinject + tclk + 200p} 0.6)
rdacn dacn_source dacn 100

* input lines at CM
vin vin_source 0 0.6
rinp vin_source vinp 200
rinn vin_source vinn 200
* stage 2 input at the stage 1 output CM
vin2 vin2_source 0 0.54
rin2p vin2_source in2p 200
rin2n vin2_source in2n 200

xbias vdd 0 vrefp vrefn vcm ib1 ib2 saichop_bias

* stage 1 with its DAC on the bench references
xfrontend vdd 0 vinp vinn dacp dacn c1lp c1ln ich ichb icx icxb dp dpb dn dnb saichop_frontend
xsc1 vdd 0 c1lp c1ln sum1p sum1n y1p y1n vrefp s sb sd sdb t tb td tdb rs rsb saichop_sc1
xota1 vdd 0 sum1p sum1n y1p y1n ib1 vrefp vrefn s sb t tb saichop_ota1

* stage 1 load: a stage 2 as in the modulator, held in reset, with a bias of its own
xbiasload vdd 0 vrefp vrefn vcmload ibload1 ibload2 saichop_bias
xmloaddiode ibload1 ibload1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xload vdd 0 y1n y1p vrefp vrefn vcmload ibload2 yl2p yl2n
+ s sb sd sdb t tb td tdb dp dpb dn dnb rsload rsbload saichop_stage2

* stage 2 under test, input held at CM, DAC on the bench references, comparator as its load
xsc2 vdd 0 in2p in2n sum2p sum2n y2p y2n vrefp vcm dacp dacn s sb sd sdb t tb td tdb dp dpb dn dnb rs rsb
+ saichop_sc2
xota2 vdd 0 sum2p sum2n y2p y2n ib2 vrefp vrefn s sb t tb saichop_ota2
xcomparator vddd 0 y2n y2p strobe qtest qbtest saichop_comparator

* Start every output and summing node at its CM, so each CMFB hold capacitor starts with its settled charge
* and the operating point has no floating node.
.ic v(y1p)=0.54 v(y1n)=0.54 v(sum1p)=0.9 v(sum1n)=0.9
* Start OTA1's CMFB hold node where 25 reset cycles of this bench leave it (0.338, 0.319 and 0.300 V at
* slow, typ and fast), so the ring is fitted with the output CM at 0.54 V. The level falls linearly with
* the corners' supplies, which is all of the corner that the deck sees.
.ic v(xota1.cmc)={0.319 - 0.158*(vdd - 1.2)}
.ic v(yl2p)=0.6 v(yl2n)=0.6 v(y2p)=0.6 v(y2n)=0.6 v(sum2p)=0.9 v(sum2n)=0.9

.control
save v(clk) v(rst) v(dacp) v(y1p) v(y1n) v(y2p) v(y2n)
* the 9th sample phase after the injected step (tinject 235 ns) ends the run
tran 1n 1145n 0 5n
set wr_singlescale
wrdata ring.txt v(clk) v(rst) v(dacp) v(y1p,y1n) v(y2p,y2n) v(y1p) v(y1n) v(y2p) v(y2n)
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
