loop gain of both stages in the transfer phase

* supplies and references
vsupply vdd 0 {vdd}
vclock vddd 0 {vddd}
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 100
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 100

* input lines at their common mode
vinput_cm input_cm 0 0.6
rinput_p input_cm vinp 400
rinput_n input_cm vinn 400

* bias cell feeding both OTAs
xbias vdd 0 vrefp vrefn vcm ib1 ib2 saichop_bias

* gate levels held in T
rdrive_t vddd t 50
rdrive_tb tb 0 50
rdrive_td vddd td 50
rdrive_tdb tdb 0 50
rdrive_s s 0 50
rdrive_sb vddd sb 50
rdrive_sd sd 0 50
rdrive_sdb vddd sdb 50
rdrive_dp vddd dp 50
rdrive_dpb dpb 0 50
rdrive_dn dn 0 50
rdrive_dnb vddd dnb 50
rdrive_ich ich 0 50
rdrive_ichb vddd ichb 50
rdrive_icx icx 0 50
rdrive_icxb vddd icxb 50
rdrive_rs rs 0 50
rdrive_rsb vddd rsb 50
rdrive_strobe strobe 0 50

* stage 1
xfrontend vdd 0 vinp vinn vrefp vrefn c1lp c1ln ich ichb icx icxb dp dpb dn dnb saichop_frontend
xsc1 vdd 0 c1lp c1ln sum1p sum1n out1p out1n vrefp s sb sd sdb t tb td tdb rs rsb saichop_sc1
xota1 vdd 0 in1p in1n out1p out1n ib1 vrefp vrefn s sb t tb saichop_ota1

* stage 2, its input crossed from stage 1
xsc2 vdd 0 out1n out1p sum2p sum2n out2p out2n vrefp vcm vrefp vrefn s sb sd sdb t tb td tdb
+ dp dpb dn dnb rs rsb saichop_sc2
xota2 vdd 0 in2p in2n out2p out2n ib2 vrefp vrefn s sb t tb saichop_ota2

* comparator load, crossed and held in reset
xcomparator vddd 0 out2n out2p strobe q qb saichop_comparator

* measurement probes, not part of the circuit
* Tian probes open each differential loop between the sc cell's summing nodes and the OTA gates.
vprobe1p in1p sum1p dc 0 ac 0 0
vprobe1n in1n sum1n dc 0 ac 0 180
iprobe1p 0 in1p dc 0 ac 0 0
iprobe1n 0 in1n dc 0 ac 0 180
vprobe2p in2p sum2p dc 0 ac 0 0
vprobe2n in2n sum2n dc 0 ac 0 180
iprobe2p 0 in2p dc 0 ac 0 0
iprobe2n 0 in2n dc 0 ac 0 180

* common-mode probes at each CMFB control node and output pair
icontrol1 0 xota1.cmc dc 0 ac 0
ioutput1p 0 out1p dc 0 ac 0
ioutput1n 0 out1n dc 0 ac 0
icontrol2 0 xota2.cmc dc 0 ac 0
ioutput2p 0 out2p dc 0 ac 0
ioutput2n 0 out2n dc 0 ac 0

* operating-point fixtures, open above a few hertz
* The summing nodes and the CMFB control nodes only see capacitors in a held phase. The summing nodes
* are tied to VCMI, and each control node to a DC level that the control block searches for, the one that
* puts that OTA's outputs at their target CM as the clocked CMFB does. The inductors leave the loops alone
* at the frequencies measured.
lbias1p sum1p vrefp 1e6
lbias1n sum1n vrefp 1e6
lbias2p sum2p vrefp 1e6
lbias2n sum2n vrefp 1e6
vcmc1 cmc1_level 0 dc 0.5
lcmfb1 cmc1_level xota1.cmc 1e6
vcmc2 cmc2_level 0 dc 0.5
lcmfb2 cmc2_level xota2.cmc 1e6

.control
set wr_singlescale

* search the CMFB control levels by bisection, a higher level lowering the output CM
let low1 = 0
let high1 = 1
let low2 = 0
let high2 = 1
let count = 0
while count < 24
  let level1 = (low1 + high1)/2
  let level2 = (low2 + high2)/2
  alter vcmc1 dc = $&level1
  alter vcmc2 dc = $&level2
  op
  if (v(out1p) + v(out1n))/2 > (2*v(vrefp) + 3*v(vrefn))/5
    let low1 = level1
  else
    let high1 = level1
  end
  if (v(out2p) + v(out2n))/2 > (v(vrefp) + v(vrefn))/2
    let low2 = level2
  else
    let high2 = level2
  end
  let count = count + 1
end
let cm1 = (v(out1p) + v(out1n))/2
let cm2 = (v(out2p) + v(out2n))/2
echo "ota1_out_cm_v = $&cm1"
echo "ota2_out_cm_v = $&cm2"

* differential loops, voltage then current injection
alter vprobe1p acmag=0.5
alter vprobe1n acmag=0.5
ac dec 20 1e4 1e10
set run1 = $curplot
alter vprobe1p acmag=0
alter vprobe1n acmag=0
alter iprobe1p acmag=0.5
alter iprobe1n acmag=0.5
ac dec 20 1e4 1e10
set run2 = $curplot
alter iprobe1p acmag=0
alter iprobe1n acmag=0
alter vprobe2p acmag=0.5
alter vprobe2n acmag=0.5
ac dec 20 1e4 1e10
set run3 = $curplot
alter vprobe2p acmag=0
alter vprobe2n acmag=0
alter iprobe2p acmag=0.5
alter iprobe2n acmag=0.5
ac dec 20 1e4 1e10
set run4 = $curplot
alter iprobe2p acmag=0
alter iprobe2n acmag=0

* common-mode loops, control node then output injection
alter icontrol1 acmag=1
ac dec 20 1e4 1e10
set run5 = $curplot
alter icontrol1 acmag=0
alter ioutput1p acmag=0.5
alter ioutput1n acmag=0.5
ac dec 20 1e4 1e10
set run6 = $curplot
alter ioutput1p acmag=0
alter ioutput1n acmag=0
alter icontrol2 acmag=1
ac dec 20 1e4 1e10
set run7 = $curplot
alter icontrol2 acmag=0
alter ioutput2p acmag=0.5
alter ioutput2n acmag=0.5
ac dec 20 1e4 1e10
set run8 = $curplot

* combine the injections (Tian for the differential loops)
let tv1 = -({$run1}.v(sum1p) - {$run1}.v(sum1n))/({$run1}.v(in1p) - {$run1}.v(in1n))
let ti1 = {$run2}.i(vprobe1p)/(0.5 - {$run2}.i(vprobe1p))
let ota1_diff = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -({$run3}.v(sum2p) - {$run3}.v(sum2n))/({$run3}.v(in2p) - {$run3}.v(in2n))
let ti2 = {$run4}.i(vprobe2p)/(0.5 - {$run4}.i(vprobe2p))
let ota2_diff = (tv2*ti2 - 1)/(tv2 + ti2 + 2)

* return ratio of the CMFB transmission from the two-node impedance matrix
* The control node has no series point to open, so the loop is taken as Bode's return ratio of the
* non-reciprocal part of the control-to-output transfer; the return path (sense caps, gate overlap) is passive.
let zcc1 = {$run5}.v(xota1.cmc)
let zoc1 = ({$run5}.v(out1p) + {$run5}.v(out1n))/2
let zco1 = {$run6}.v(xota1.cmc)
let zoo1 = ({$run6}.v(out1p) + {$run6}.v(out1n))/2
let ota1_cm = zco1*(zco1 - zoc1)/(zcc1*zoo1 - zco1*zco1)
let zcc2 = {$run7}.v(xota2.cmc)
let zoc2 = ({$run7}.v(out2p) + {$run7}.v(out2n))/2
let zco2 = {$run8}.v(xota2.cmc)
let zoo2 = ({$run8}.v(out2p) + {$run8}.v(out2n))/2
let ota2_cm = zco2*(zco2 - zoc2)/(zcc2*zoo2 - zco2*zco2)

* write frequency, real and imaginary part of each loop gain
wrdata loop_ota1_diff.txt ota1_diff
wrdata loop_ota1_cm.txt ota1_cm
wrdata loop_ota2_diff.txt ota2_diff
wrdata loop_ota2_cm.txt ota2_cm
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
