* saichop stage gate phases from bench sources
* The deck sets tclk, tdelay, trelease and tstrobe, and drives the decision q_source (0 or vddd), before it
* includes this file. Timing follows the clock generator as clock_order measures it: S and T apart by the fast
* corner's non-overlap, Sd and Td falling 0.5 ns after S and T, the chop state moving after Sd falls.

.param tedge=200p
.param tnonoverlap=1.22n
.param tplate=0.5n
.param tdrive=0.5n
.param tclkrise={tdelay + tedge/2}
.param tresetrise={tclkrise + tclk*ceil((trelease - tdelay)/tclk)}
.param tchop={tresetrise + tclk/2 + tdrive + tplate + 1n}

* sample and transfer phases, T first since the clock starts low
vs s_source 0 pulse(0 {vddd} {tclkrise + tdrive + tnonoverlap - tedge/2} {tedge} {tedge} {tclk/2 - tnonoverlap - tedge} {tclk})
vsb sb_source 0 pulse({vddd} 0 {tclkrise + tdrive + tnonoverlap - tedge/2} {tedge} {tedge} {tclk/2 - tnonoverlap - tedge} {tclk})
vsd sd_source 0 pulse(0 {vddd} {tclkrise + tdrive + tnonoverlap - tedge/2} {tedge} {tedge} {tclk/2 - tnonoverlap + tplate - tedge} {tclk})
vsdb sdb_source 0 pulse({vddd} 0 {tclkrise + tdrive + tnonoverlap - tedge/2} {tedge} {tedge} {tclk/2 - tnonoverlap + tplate - tedge} {tclk})
vt t_source 0 pulse({vddd} 0 {tclkrise + tdrive - tedge/2} {tedge} {tedge} {tclk/2 + tnonoverlap - tedge} {tclk})
vtb tb_source 0 pulse(0 {vddd} {tclkrise + tdrive - tedge/2} {tedge} {tedge} {tclk/2 + tnonoverlap - tedge} {tclk})
vtd td_source 0 pulse({vddd} 0 {tclkrise + tdrive + tplate - tedge/2} {tedge} {tedge} {tclk/2 + tnonoverlap - tplate - tedge} {tclk})
vtdb tdb_source 0 pulse(0 {vddd} {tclkrise + tdrive + tplate - tedge/2} {tedge} {tedge} {tclk/2 + tnonoverlap - tplate - tedge} {tclk})

* comparator strobe with S, from the first sample phase after tstrobe
* The strobe stays low before tstrobe because a StrongARM strobed with a zero input (a stage 2 in reset)
* resolves from exact balance, and that regeneration stalled the transient at the first strobe after
* reset release.
vstrobe strobe_source 0 pulse(0 {vddd} {tclkrise + tclk*ceil((tstrobe - tclkrise)/tclk) + tdrive + tnonoverlap - tedge/2}
+ {tedge} {tedge} {tclk/2 - tnonoverlap - tedge} {tclk})

* reset, taken at the clock rise after rst falls
vrs rs_source 0 pwl(0 {vddd} {tresetrise + tdrive - tedge/2} {vddd} {tresetrise + tdrive + tedge/2} 0)
vrsb rsb_source 0 pwl(0 0 {tresetrise + tdrive - tedge/2} 0 {tresetrise + tdrive + tedge/2} {vddd})

* chop state: low in reset, toggling 1 ns after each Sd fall from the first sample after release
vch ch_source 0 pulse(0 {vddd} {tchop - tedge/2} {tedge} {tedge} {tclk - tedge} {2*tclk})

* Gate Sd with the chop state and Td with the decision. Both only change while the phase that they gate is
* low, so each gated phase keeps the edges of its bench source.
bich ich_source 0 v = v(sd_source)*v(ch_source)/{vddd}
bichb ichb_source 0 v = {vddd} - v(sd_source)*v(ch_source)/{vddd}
bicx icx_source 0 v = v(sd_source)*({vddd} - v(ch_source))/{vddd}
bicxb icxb_source 0 v = {vddd} - v(sd_source)*({vddd} - v(ch_source))/{vddd}
bdp dp_source 0 v = v(td_source)*v(q_source)/{vddd}
bdpb dpb_source 0 v = {vddd} - v(td_source)*v(q_source)/{vddd}
bdn dn_source 0 v = v(td_source)*({vddd} - v(q_source))/{vddd}
bdnb dnb_source 0 v = {vddd} - v(td_source)*({vddd} - v(q_source))/{vddd}

* drivers of 50 ohm
rs s_source s 50
rsb sb_source sb 50
rsd sd_source sd 50
rsdb sdb_source sdb 50
rt t_source t 50
rtb tb_source tb 50
rtd td_source td 50
rtdb tdb_source tdb 50
rstrobe strobe_source strobe 50
rrs rs_source rs 50
rrsb rsb_source rsb 50
rich ich_source ich 50
richb ichb_source ichb 50
ricx icx_source icx 50
ricxb icxb_source icxb 50
rdp dp_source dp 50
rdpb dpb_source dpb 50
rdn dn_source dn 50
rdnb dnb_source dnb 50

* Hold a load stage in reset. Its input capacitors still sample the stage under test, but a resonator outside
* any loop would otherwise grow on the ringing that it is fed, run into its rails and stall the transient.
vrsload rsload_source 0 {vddd}
rrsload rsload_source rsload 50
vrsbload rsbload_source 0 0
rrsbload rsbload_source rsbload 50
