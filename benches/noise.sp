saichop thermal noise of both stages in their sampling and transfer networks
* 1 holds every switch gate at its transfer-phase level, 0 at its sampling-phase level
.param transfer=1
.param gate_t={vddd*transfer}
.param gate_s={vddd*(1 - transfer)}
* stage output CMs
.param cm1=0.5
.param cm2=0.6

* supplies and references from the bench
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 0.5
vvrefp vrefp_source 0 0.9
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 0.3
rvrefn vrefn_source vrefn 100

* input lines at CM through their source resistance
vin vin_source 0 0.6
rinp vin_source vinp 400
rinn vin_source vinn 400

* switch gates of one phase, 50 ohm drivers
* ich follows S and dp follows T (decision 1), icx, dn and reset stay off
vs s_source 0 {gate_s}
rs s_source s 50
vsb sb_source 0 {gate_t}
rsb sb_source sb 50
vsd sd_source 0 {gate_s}
rsd sd_source sd 50
vsdb sdb_source 0 {gate_t}
rsdb sdb_source sdb 50
vt t_source 0 {gate_t}
rt t_source t 50
vtb tb_source 0 {gate_s}
rtb tb_source tb 50
vtd td_source 0 {gate_t}
rtd td_source td 50
vtdb tdb_source 0 {gate_s}
rtdb tdb_source tdb 50
vich ich_source 0 {gate_s}
rich ich_source ich 50
vichb ichb_source 0 {gate_t}
richb ichb_source ichb 50
vicx icx_source 0 0
ricx icx_source icx 50
vicxb icxb_source 0 {vddd}
ricxb icxb_source icxb 50
vdp dp_source 0 {gate_t}
rdp dp_source dp 50
vdpb dpb_source 0 {gate_s}
rdpb dpb_source dpb 50
vdn dn_source 0 0
rdn dn_source dn 50
vdnb dnb_source 0 {vddd}
rdnb dnb_source dnb 50
vrs rs_source 0 0
rrs rs_source rs 50
vrsb rsb_source 0 {vddd}
rrsb rsb_source rsb 50
* the comparator stays in reset, because a latch at its balanced point is unstable in a small-signal analysis
vstrobe strobe_source 0 0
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

* DC ties for the operating point
* A frozen phase leaves the summing nodes and the outputs floating at DC, and the switched-capacitor CMFB
* has no DC path, so each is tied to its operating level through 1 GH. The ties are noiseless and open
* above a few hertz (6 Tohm at 1 kHz).
vcm1 cm1_source 0 {cm1}
vcm2 cm2_source 0 {cm2}
ltie1p sum1p vrefp 1e9
ltie1n sum1n vrefp 1e9
ltie2p sum2p vrefp 1e9
ltie2n sum2n vrefp 1e9
ltie3p y1p cm1_source 1e9
ltie3n y1n cm1_source 1e9
ltie4p y2p cm2_source 1e9
ltie4n y2n cm2_source 1e9

* MIM reference units for the area and edge capacitance at this corner and temperature
xcmim_square cmim_probe 0 cap_cmim w=40e-6 l=40e-6 m=1
xcmim_strip cmim_probe 0 cap_cmim w=2e-6 l=800e-6 m=1
vcmim cmim_probe 0 0

.control
set wr_singlescale

* unit capacitance at the corner
op
let square = @c.xcmim_square.c1[capacitance]
let strip = @c.xcmim_strip.c1[capacitance]
echo "40e-6 40e-6 $&square" > cmim.txt
echo "2e-6 800e-6 $&strip" >> cmim.txt
let out1 = v(y1p)
let sum1 = v(sum1p)
let out2 = v(y2p)
let sum2 = v(sum2p)
echo "operating point: stage 1 output $&out1 V, summing node $&sum1 V; stage 2 output $&out2 V, summing node $&sum2 V"

* transfer network
noise v(y1p,y1n) vprobe1 dec 20 1k 10g
setplot previous
wrdata noise_stage1_T.txt onoise_spectrum inoise_spectrum
noise v(y2p,y2n) vprobe2 dec 20 1k 10g
setplot previous
wrdata noise_stage2_T.txt onoise_spectrum inoise_spectrum

* sampling network
alterparam transfer=0
reset
noise v(y1p,y1n) vprobe1 dec 20 1k 10g
setplot previous
wrdata noise_stage1_S.txt onoise_spectrum inoise_spectrum
noise v(y2p,y2n) vprobe2 dec 20 1k 10g
setplot previous
wrdata noise_stage2_S.txt onoise_spectrum inoise_spectrum
.endc
.end
