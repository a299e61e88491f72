saichop thermal noise of the sampled voltages in both stages
.param tclk=100n
.param tdelay=10n
.param tedge=200p
.param tnonoverlap=1.22n
.param tplate=0.5n
.param tdrive=0.5n
.param tclkrise={tdelay + tedge/2}
.param trelease={tdelay + 2*tclk + 3*tclk/4}
.param tresetrise={tclkrise + tclk*ceil((trelease - tdelay)/tclk)}
* cycles run after reset before the levels are read
.param cycles=4
.param tend_t={tresetrise + tdrive - tedge/2 + cycles*tclk - 50p}
.param tend_s={tend_t - tclk/2}
.param tstop={tend_t + 2n}
.param tstep=50p
.csparam tstep={tstep}
.csparam tclk={tclk}
.csparam tstop={tstop}
.csparam tend_t={tend_t}
.csparam tend_s={tend_s}
.csparam ropen={ropen}

* frozen phase of the noise runs: 1 for the end of T, 0 for the end of S
.param transfer=1
.param gate_t={vddd*transfer}
.param gate_s={vddd*(1 - transfer)}

* charge weights of the T samples against C1, in units of each array
.param c3_over_c1_1={20/3}
.param cd_over_c1_2={3/5}
.param c3_over_c1_2={24/5}
.csparam c3_over_c1_1={c3_over_c1_1}
.csparam cd_over_c1_2={cd_over_c1_2}
.csparam c3_over_c1_2={c3_over_c1_2}

* tie resistance: open in the transient, closed in the operating points
.param ropen=1e9
.param rtie=1m
.param rtie_t={transfer > 0.5 ? rtie : ropen}

* tie levels, read from the transient
.param cmc1_start=0.3
.param cmc2_start=0.3
.param t_sum1p=0.9 t_sum1n=0.9 t_y1p=0.5 t_y1n=0.5 t_cmc1=0.3 t_c3l1=0.5
.param t_sum2p=0.9 t_sum2n=0.9 t_y2p=0.6 t_y2n=0.6 t_cmc2=0.3 t_b1l2=0.5 t_c3l2=0.6
.param s_sum1p=0.9 s_sum1n=0.9 s_y1p=0.5 s_y1n=0.5 s_cmc1=0.3
.param s_sum2p=0.9 s_sum2n=0.9 s_y2p=0.6 s_y2n=0.6 s_cmc2=0.3

* supplies and references
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 0.5
cboardvdd vdd 0 1n
cboardvddd vddd 0 1n
vvrefp vrefp_source 0 0.9
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 0.3
rvrefn vrefn_source vrefn 100

* input lines at CM through their source resistance
vin vin_source 0 0.6
rinp vin_source vinp 400
rinn vin_source vinn 400

* Drive each gate with its clock waveform in the transient and hold it at its frozen-phase level in the noise
* runs. T comes first as the clock starts low, the input gates follow Sd and the DAC gates follow Td with a
* decision of 1, and the chop state stays low.
vt t_source 0 dc {gate_t} pulse({vddd} 0 {tclkrise + tdrive - tedge/2} {tedge} {tedge} {tclk/2 + tnonoverlap - tedge} {tclk})
vtb tb_source 0 dc {gate_s} pulse(0 {vddd} {tclkrise + tdrive - tedge/2} {tedge} {tedge} {tclk/2 + tnonoverlap - tedge} {tclk})
vtd td_source 0 dc {gate_t} pulse({vddd} 0 {tclkrise + tdrive + tplate - tedge/2} {tedge} {tedge} {tclk/2 + tnonoverlap - tplate - tedge} {tclk})
vtdb tdb_source 0 dc {gate_s} pulse(0 {vddd} {tclkrise + tdrive + tplate - tedge/2} {tedge} {tedge} {tclk/2 + tnonoverlap - tplate - tedge} {tclk})
vdp dp_source 0 dc {gate_t} pulse({vddd} 0 {tclkrise + tdrive + tplate - tedge/2} {tedge} {tedge} {tclk/2 + tnonoverlap - tplate - tedge} {tclk})
vdpb dpb_source 0 dc {gate_s} pulse(0 {vddd} {tclkrise + tdrive + tplate - tedge/2} {tedge} {tedge} {tclk/2 + tnonoverlap - tplate - tedge} {tclk})
vs s_source 0 dc {gate_s} pulse(0 {vddd} {tclkrise + tdrive + tnonoverlap - tedge/2} {tedge} {tedge} {tclk/2 - tnonoverlap - tedge} {tclk})
vsb sb_source 0 dc {gate_t} pulse({vddd} 0 {tclkrise + tdrive + tnonoverlap - tedge/2} {tedge} {tedge} {tclk/2 - tnonoverlap - tedge} {tclk})
vsd sd_source 0 dc {gate_s} pulse(0 {vddd} {tclkrise + tdrive + tnonoverlap - tedge/2} {tedge} {tedge} {tclk/2 - tnonoverlap + tplate - tedge} {tclk})
vsdb sdb_source 0 dc {gate_t} pulse({vddd} 0 {tclkrise + tdrive + tnonoverlap - tedge/2} {tedge} {tedge} {tclk/2 - tnonoverlap + tplate - tedge} {tclk})
vich ich_source 0 dc {gate_s} pulse(0 {vddd} {tclkrise + tdrive + tnonoverlap - tedge/2} {tedge} {tedge} {tclk/2 - tnonoverlap + tplate - tedge} {tclk})
vichb ichb_source 0 dc {gate_t} pulse({vddd} 0 {tclkrise + tdrive + tnonoverlap - tedge/2} {tedge} {tedge} {tclk/2 - tnonoverlap + tplate - tedge} {tclk})
vicx icx_source 0 0
vicxb icxb_source 0 {vddd}
vdn dn_source 0 0
vdnb dnb_source 0 {vddd}
vrs rs_source 0 dc 0 pwl(0 {vddd} {tresetrise + tdrive - tedge/2} {vddd} {tresetrise + tdrive + tedge/2} 0)
vrsb rsb_source 0 dc {vddd} pwl(0 0 {tresetrise + tdrive - tedge/2} 0 {tresetrise + tdrive + tedge/2} {vddd})
* The comparator stays in reset, because a latch at its balance point is unstable in a small-signal analysis.
vstrobe strobe_source 0 0

* drivers of 50 ohm
rt t_source t 50
rtb tb_source tb 50
rtd td_source td 50
rtdb tdb_source tdb 50
rdp dp_source dp 50
rdpb dpb_source dpb 50
rs s_source s 50
rsb sb_source sb 50
rsd sd_source sd 50
rsdb sdb_source sdb 50
rich ich_source ich 50
richb ichb_source ichb 50
ricx icx_source icx 50
ricxb icxb_source icxb 50
rdn dn_source dn 50
rdnb dnb_source dnb 50
rrs rs_source rs 50
rrsb rsb_source rsb 50
rstrobe strobe_source strobe 50

xbias vdd 0 vrefp vrefn vcm ib1 ib2 saichop_bias

* stage 1, the noise input in series with the OTA's positive input
xfrontend vdd 0 vinp vinn vrefp vrefn c1lp c1ln ich ichb icx icxb dp dpb dn dnb saichop_frontend
xsc1 vdd 0 c1lp c1ln sum1p sum1n y1p y1n vrefp s sb sd sdb t tb td tdb rs rsb saichop_sc1
vprobe1 sum1p gate1p dc 0 ac 1
xota1 vdd 0 gate1p sum1n y1p y1n ib1 vrefp vrefn s sb t tb saichop_ota1

* stage 2, crossed as in the modulator
xsc2 vdd 0 y1n y1p sum2p sum2n y2p y2n vrefp vcm vrefp vrefn s sb sd sdb t tb td tdb dp dpb dn dnb rs rsb
+ saichop_sc2
vprobe2 sum2p gate2p dc 0 ac 1
xota2 vdd 0 gate2p sum2n y2p y2n ib2 vrefp vrefn s sb t tb saichop_ota2

* comparator load, crossed
xcomparator vddd 0 y2n y2p strobe q qb saichop_comparator
.nodeset v(q)={vddd} v(qb)=0

* DC ties
* A frozen phase leaves the summing nodes, the outputs, the CMFB control nodes and the shorted left plates
* floating at DC. Each is tied to its level at the end of that phase in the transient, through 1 GH, which
* is noiseless and open above a few hertz. The series resistor opens the ties for the transient.
.subckt noise_tie node level=0.5 r=1e9
vlevel source 0 {level}
rseries source middle {r}
lseries middle node 1e9
.ends noise_tie
xtie_sum1p sum1p noise_tie level={transfer > 0.5 ? t_sum1p : s_sum1p} r={rtie}
xtie_sum1n sum1n noise_tie level={transfer > 0.5 ? t_sum1n : s_sum1n} r={rtie}
xtie_y1p y1p noise_tie level={transfer > 0.5 ? t_y1p : s_y1p} r={rtie}
xtie_y1n y1n noise_tie level={transfer > 0.5 ? t_y1n : s_y1n} r={rtie}
xtie_cmc1 xota1.cmc noise_tie level={transfer > 0.5 ? t_cmc1 : s_cmc1} r={rtie}
xtie_sum2p sum2p noise_tie level={transfer > 0.5 ? t_sum2p : s_sum2p} r={rtie}
xtie_sum2n sum2n noise_tie level={transfer > 0.5 ? t_sum2n : s_sum2n} r={rtie}
xtie_y2p y2p noise_tie level={transfer > 0.5 ? t_y2p : s_y2p} r={rtie}
xtie_y2n y2n noise_tie level={transfer > 0.5 ? t_y2n : s_y2n} r={rtie}
xtie_cmc2 xota2.cmc noise_tie level={transfer > 0.5 ? t_cmc2 : s_cmc2} r={rtie}
* left plates shorted by Td, tied on one side in T only
xtie_c3l1 xsc1.c3lp noise_tie level={t_c3l1} r={rtie_t}
xtie_b1l2 xsc2.b1lp noise_tie level={t_b1l2} r={rtie_t}
xtie_c3l2 xsc2.c3lp noise_tie level={t_c3l2} r={rtie_t}

* start of the transient at the stage CMs
* The CMFB control nodes start at vbcm, near where their switched-capacitor loops settle, so that four cycles
* are enough.
.ic v(y1p)=0.54 v(y1n)=0.54 v(sum1p)=0.9 v(sum1n)=0.9 v(xota1.cmc)={cmc1_start}
.ic v(y2p)=0.6 v(y2n)=0.6 v(sum2p)=0.9 v(sum2n)=0.9 v(xota2.cmc)={cmc2_start}

* sampled voltages, noiseless
* S: the differential voltage across C3 when S opens
* T: the differential charge that C1 and C3 (and Cd in stage 2) take from the summing nodes when T opens,
* over C1. C3 is crossed onto the other summing node.
bsample1s sample1s 0 v = v(xsc1.c3lp) - v(xsc1.c3rp) - v(xsc1.c3ln) + v(xsc1.c3rn)
bsample1t sample1t 0 v = v(xsc1.c1rp) - v(c1lp) - v(xsc1.c1rn) + v(c1ln)
+ + {c3_over_c1_1}*(v(xsc1.c3rn) - v(xsc1.c3ln) - v(xsc1.c3rp) + v(xsc1.c3lp))
bsample2s sample2s 0 v = v(xsc2.c3lp) - v(xsc2.c3rp) - v(xsc2.c3ln) + v(xsc2.c3rn)
bsample2t sample2t 0 v = v(xsc2.b1rp) - v(xsc2.b1lp) - v(xsc2.b1rn) + v(xsc2.b1ln)
+ + {cd_over_c1_2}*(v(xsc2.b1rp) - v(xsc2.bdlp) - v(xsc2.b1rn) + v(xsc2.bdln))
+ + {c3_over_c1_2}*(v(xsc2.c3rn) - v(xsc2.c3ln) - v(xsc2.c3rp) + v(xsc2.c3lp))

* MIM reference units for the area and edge capacitance at this corner and temperature
xcmim_square cmim_probe 0 cap_cmim w=40e-6 l=40e-6 m=1
xcmim_strip cmim_probe 0 cap_cmim w=2e-6 l=800e-6 m=1
vcmim cmim_probe 0 0

.control
set filetype=binary

* unit capacitance and the CMFB starting levels
op
let square = @c.xcmim_square.c1[capacitance]
let strip = @c.xcmim_strip.c1[capacitance]
echo "40e-6 40e-6 $&square" > cmim.txt
echo "2e-6 800e-6 $&strip" >> cmim.txt
echo "$&c3_over_c1_1 $&cd_over_c1_2 $&c3_over_c1_2" > weights.txt
let vbcm1 = v(xota1.vbcm)
let vbcm2 = v(xota2.vbcm)
alterparam cmc1_start = $&vbcm1
alterparam cmc2_start = $&vbcm2
alterparam rtie = $&ropen

* Run the clocked network, and read every tied level at the end of S and of T.
reset
save v(sum1p) v(sum1n) v(y1p) v(y1n) v(xota1.cmc) v(xsc1.c3lp) v(sum2p) v(sum2n) v(y2p) v(y2n) v(xota2.cmc) v(xsc2.b1lp) v(xsc2.c3lp)
tran $&tstep $&tstop 0 0.2n
linearize
let end_t = floor(tend_t/tstep + 0.5)
let end_s = floor(tend_s/tstep + 0.5)
let before_t = end_t - floor(tclk/tstep + 0.5)
let t_sum1p = v(sum1p)[end_t]
let t_sum1n = v(sum1n)[end_t]
let t_y1p = v(y1p)[end_t]
let t_y1n = v(y1n)[end_t]
let t_cmc1 = v(xota1.cmc)[end_t]
let t_c3l1 = v(xsc1.c3lp)[end_t]
let t_sum2p = v(sum2p)[end_t]
let t_sum2n = v(sum2n)[end_t]
let t_y2p = v(y2p)[end_t]
let t_y2n = v(y2n)[end_t]
let t_cmc2 = v(xota2.cmc)[end_t]
let t_b1l2 = v(xsc2.b1lp)[end_t]
let t_c3l2 = v(xsc2.c3lp)[end_t]
let s_sum1p = v(sum1p)[end_s]
let s_sum1n = v(sum1n)[end_s]
let s_y1p = v(y1p)[end_s]
let s_y1n = v(y1n)[end_s]
let s_cmc1 = v(xota1.cmc)[end_s]
let s_sum2p = v(sum2p)[end_s]
let s_sum2n = v(sum2n)[end_s]
let s_y2p = v(y2p)[end_s]
let s_y2n = v(y2n)[end_s]
let s_cmc2 = v(xota2.cmc)[end_s]
let before_cmc1 = v(xota1.cmc)[before_t]
let before_y1p = v(y1p)[before_t]
let before_y1n = v(y1n)[before_t]
echo "end of T: stage 1 sum $&t_sum1p $&t_sum1n, out $&t_y1p $&t_y1n, cmc $&t_cmc1" > levels.txt
echo "end of T: stage 2 sum $&t_sum2p $&t_sum2n, out $&t_y2p $&t_y2n, cmc $&t_cmc2" >> levels.txt
echo "end of S: stage 1 sum $&s_sum1p $&s_sum1n, out $&s_y1p $&s_y1n, cmc $&s_cmc1" >> levels.txt
echo "end of S: stage 2 sum $&s_sum2p $&s_sum2n, out $&s_y2p $&s_y2n, cmc $&s_cmc2" >> levels.txt
echo "a cycle before the end of T: stage 1 out $&before_y1p $&before_y1n, cmc $&before_cmc1" >> levels.txt
echo "$&t_sum1p $&t_sum1n $&t_y1p $&t_y1n $&t_cmc1 $&t_sum2p $&t_sum2n $&t_y2p $&t_y2n $&t_cmc2 $&t_c3l1 $&t_b1l2 $&t_c3l2" > tie_levels.txt
echo "$&s_sum1p $&s_sum1n $&s_y1p $&s_y1n $&s_cmc1 $&s_sum2p $&s_sum2n $&s_y2p $&s_y2n $&s_cmc2" >> tie_levels.txt
alterparam t_sum1p = $&t_sum1p
alterparam t_sum1n = $&t_sum1n
alterparam t_y1p = $&t_y1p
alterparam t_y1n = $&t_y1n
alterparam t_cmc1 = $&t_cmc1
alterparam t_c3l1 = $&t_c3l1
alterparam t_sum2p = $&t_sum2p
alterparam t_sum2n = $&t_sum2n
alterparam t_y2p = $&t_y2p
alterparam t_y2n = $&t_y2n
alterparam t_cmc2 = $&t_cmc2
alterparam t_b1l2 = $&t_b1l2
alterparam t_c3l2 = $&t_c3l2
alterparam s_sum1p = $&s_sum1p
alterparam s_sum1n = $&s_sum1n
alterparam s_y1p = $&s_y1p
alterparam s_y1n = $&s_y1n
alterparam s_cmc1 = $&s_cmc1
alterparam s_sum2p = $&s_sum2p
alterparam s_sum2n = $&s_sum2n
alterparam s_y2p = $&s_y2p
alterparam s_y2n = $&s_y2n
alterparam s_cmc2 = $&s_cmc2
alterparam rtie = 1e-3

* transfer network
alterparam transfer = 1
reset
op
let i_sum1p = v.xtie_sum1p.vlevel#branch
let i_sum1n = v.xtie_sum1n.vlevel#branch
let i_y1p = v.xtie_y1p.vlevel#branch
let i_y1n = v.xtie_y1n.vlevel#branch
let i_cmc1 = v.xtie_cmc1.vlevel#branch
let i_sum2p = v.xtie_sum2p.vlevel#branch
let i_sum2n = v.xtie_sum2n.vlevel#branch
let i_y2p = v.xtie_y2p.vlevel#branch
let i_y2n = v.xtie_y2n.vlevel#branch
let i_cmc2 = v.xtie_cmc2.vlevel#branch
let i_c3l1 = v.xtie_c3l1.vlevel#branch
let i_b1l2 = v.xtie_b1l2.vlevel#branch
let i_c3l2 = v.xtie_c3l2.vlevel#branch
echo "$&i_sum1p $&i_sum1n $&i_y1p $&i_y1n $&i_cmc1 $&i_sum2p $&i_sum2n $&i_y2p $&i_y2n $&i_cmc2 $&i_c3l1 $&i_b1l2 $&i_c3l2" > ties_T.txt
noise v(sample1t) vprobe1 dec 20 1k 10g 1
setplot previous
write noise_stage1_T.raw
noise v(sample2t) vprobe2 dec 20 1k 10g 1
setplot previous
write noise_stage2_T.raw

* sampling network
alterparam transfer = 0
reset
op
let i_sum1p = v.xtie_sum1p.vlevel#branch
let i_sum1n = v.xtie_sum1n.vlevel#branch
let i_y1p = v.xtie_y1p.vlevel#branch
let i_y1n = v.xtie_y1n.vlevel#branch
let i_cmc1 = v.xtie_cmc1.vlevel#branch
let i_sum2p = v.xtie_sum2p.vlevel#branch
let i_sum2n = v.xtie_sum2n.vlevel#branch
let i_y2p = v.xtie_y2p.vlevel#branch
let i_y2n = v.xtie_y2n.vlevel#branch
let i_cmc2 = v.xtie_cmc2.vlevel#branch
let i_c3l1 = v.xtie_c3l1.vlevel#branch
let i_b1l2 = v.xtie_b1l2.vlevel#branch
let i_c3l2 = v.xtie_c3l2.vlevel#branch
echo "$&i_sum1p $&i_sum1n $&i_y1p $&i_y1n $&i_cmc1 $&i_sum2p $&i_sum2n $&i_y2p $&i_y2n $&i_cmc2 $&i_c3l1 $&i_b1l2 $&i_c3l2" > ties_S.txt
noise v(sample1s) vprobe1 dec 20 1k 10g 1
setplot previous
write noise_stage1_S.raw
noise v(sample2s) vprobe2 dec 20 1k 10g 1
setplot previous
write noise_stage2_S.raw
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
