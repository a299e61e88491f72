loop gain of both stages in the transfer phase

* supplies and references
vsupply vdd 0 {vdd}
vclock vddd 0 {vddd}
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 100
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 100

* bias cell feeding both OTAs
xbias vdd 0 vrefp vrefn vcm ib1 ib2 saichop_bias

* clocks held in T through the driver impedance
rt vddd t 50
rtb tb 0 50
rs s 0 50
rsb vddd sb 50

* OTAs
xota1 vdd 0 in1p in1n out1p out1n ib1 vrefp vrefn s sb t tb saichop_ota1
xota2 vdd 0 in2p in2n out2p out2n ib2 vrefp vrefn s sb t tb saichop_ota2

* measurement probes, not part of the circuit
* Tian probes break each differential loop between the summing network and the OTA gates.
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

* stage 1 in T: C2 across the OTA, C1 to the DAC reference, C3 crossed with its left plates shorted
xc2p sum1p out1p cap_cmim w=40.77e-6 l=40.77e-6 m=1
xc2n sum1n out1n cap_cmim w=40.77e-6 l=40.77e-6 m=1
xc1p c1rp c1lp cap_cmim w=22.31e-6 l=22.31e-6 m=1
xc1n c1rn c1ln cap_cmim w=22.31e-6 l=22.31e-6 m=1
xc3p c3rp c3lp cap_cmim w=57.7e-6 l=57.7e-6 m=1
xc3n c3rn c3ln cap_cmim w=57.7e-6 l=57.7e-6 m=1

* stage 1 switch resistances at their budget: C1 path 800 ohm with the reference source, C3 300 ohm
xr1tp c1rp sum1p 0 rppd w=2e-6 l=1.3e-6 m=1 b=0
xr1tn c1rn sum1n 0 rppd w=2e-6 l=1.3e-6 m=1 b=0
xr1dp c1lp vrefp 0 rppd w=2e-6 l=3.6e-6 m=1 b=0
xr1dn c1ln vrefn 0 rppd w=2e-6 l=3.6e-6 m=1 b=0
xr3tp c3rp sum1n 0 rppd w=2e-6 l=2.1e-6 m=1 b=0
xr3tn c3rn sum1p 0 rppd w=2e-6 l=2.1e-6 m=1 b=0
xr3s c3lp c3ln 0 rppd w=2e-6 l=2.1e-6 m=1 b=0

* stage 1 wire loads, bottom plates at 5 %, off switches at the output
xw1 sum1p 0 cparasitic C=20f
xw2 sum1n 0 cparasitic C=20f
xw3 out1p 0 cparasitic C=155f
xw4 out1n 0 cparasitic C=155f
xw5 c1lp 0 cparasitic C=38f
xw6 c1ln 0 cparasitic C=38f
xw7 c3lp 0 cparasitic C=250f
xw8 c3ln 0 cparasitic C=250f

* stage 2 in T: C2b across the OTA, C1b shorted in pairs, Cdb to the references, C3b crossed
xc2bp sum2p out2p cap_cmim w=14.09e-6 l=14.09e-6 m=1
xc2bn sum2n out2n cap_cmim w=14.09e-6 l=14.09e-6 m=1
xc1bp b1rp b1lp cap_cmim w=9.08e-6 l=9.08e-6 m=1
xc1bn b1rn b1ln cap_cmim w=9.08e-6 l=9.08e-6 m=1
xcdbp b1rp bdlp cap_cmim w=7.02e-6 l=7.02e-6 m=1
xcdbn b1rn bdln cap_cmim w=7.02e-6 l=7.02e-6 m=1
xc3bp c3brp c3blp cap_cmim w=19.95e-6 l=19.95e-6 m=1
xc3bn c3brn c3bln cap_cmim w=19.95e-6 l=19.95e-6 m=1

* stage 2 switch resistances, 1 kohm each
xr2tp b1rp sum2p 0 rppd w=1e-6 l=3.7e-6 m=1 b=0
xr2tn b1rn sum2n 0 rppd w=1e-6 l=3.7e-6 m=1 b=0
xr2s b1lp b1ln 0 rppd w=1e-6 l=3.7e-6 m=1 b=0
xr2dp bdlp vrefp 0 rppd w=1e-6 l=3.7e-6 m=1 b=0
xr2dn bdln vrefn 0 rppd w=1e-6 l=3.7e-6 m=1 b=0
xr4tp c3brp sum2n 0 rppd w=1e-6 l=3.7e-6 m=1 b=0
xr4tn c3brn sum2p 0 rppd w=1e-6 l=3.7e-6 m=1 b=0
xr4s c3blp c3bln 0 rppd w=1e-6 l=3.7e-6 m=1 b=0

* stage 2 wire loads and the comparator input
xw9 sum2p 0 cparasitic C=10f
xw10 sum2n 0 cparasitic C=10f
xw11 out2p 0 cparasitic C=40f
xw12 out2n 0 cparasitic C=40f
xw13 b1lp 0 cparasitic C=6f
xw14 b1ln 0 cparasitic C=6f
xw15 bdlp 0 cparasitic C=4f
xw16 bdln 0 cparasitic C=4f
xw17 c3blp 0 cparasitic C=30f
xw18 c3bln 0 cparasitic C=30f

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
  if (v(out1p) + v(out1n))/2 > (v(vrefp) + 2*v(vrefn))/3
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
.endc
.end
