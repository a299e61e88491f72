saichop clock phase order of the clock generator
.param tclk=100n
.param tdelay=10n
.param trelease={tdelay + 2*tclk + 3*tclk/4}
* first clock rise after reset release, where the comparator is first strobed
.param tfirst={tdelay + 3*tclk}

.include bench_sources.inc

* Comparator decisions 1, 0, 0, 1, 0 from the first strobe after release, so both DAC gates switch and one
* decision repeats. Like the StrongARM's outputs they return to zero, rising 6 ns after the clock rises
* (after the strobe at every corner) and falling about 0.5 ns after the clock falls.
vdecision decision_source 0 pulse(0 {vddd} {tfirst + 6n} 200p 200p {tclk/2 - 5.5n - 200p} {tclk})
vq q_source 0 pulse(0 {vddd} {tfirst + 6n} 200p 200p {tclk/2 - 5.5n - 200p} {3*tclk})
bqb qb_source 0 v = v(decision_source) - v(q_source)
rq q_source q 50
rqb qb_source qb 50

xclockgen vddd 0 clk rst q qb s sb sd sdb t tb td tdb ich ichb icx icxb dp dpb dn dnb rs rsb strobe bit chop
+ saichop_clockgen

* Gate loads of the modulator's switches, as each output drives them. Each is the charge that the gates of
* that net in saichop_frontend, saichop_sc1, saichop_sc2, saichop_ota1 and saichop_ota2 (the comparator's
* clock devices for the strobe) draw for a 0 to 1.2 V gate swing with their channel ends at 0.6 V, at typ
* and 27 C, over 1.2 V. Wiring of the extracted array is left out.
* s, t: 26 gates each (2 x 30u, 2 x 44u, 2 x 4u, 2 x 8u over 0.5u, 18 x 0.5u over 0.13u)
xloads s 0 cparasitic C=397f
xloadt t 0 cparasitic C=397f
* sb, tb: 26 gates each (2 x 60u, 2 x 88u, 2 x 8u, 2 x 16u over 0.2u, 18 x 1u over 0.13u)
xloadsb sb 0 cparasitic C=415f
xloadtb tb 0 cparasitic C=415f
* sd: 2 x 44u, 4 x 4u, 2 x 8u over 0.5u; sdb: 2 x 88u, 4 x 8u, 2 x 16u over 0.2u
xloadsd sd 0 cparasitic C=272f
xloadsdb sdb 0 cparasitic C=278f
* td: 44u, 4u, 8u over 0.5u; tdb: 88u, 8u, 16u over 0.2u
xloadtd td 0 cparasitic C=126f
xloadtdb tdb 0 cparasitic C=129f
* ich, icx: 2 x 30u over 0.5u; ichb, icxb: 2 x 60u over 0.2u
xloadich ich 0 cparasitic C=133f
xloadicx icx 0 cparasitic C=133f
xloadichb ichb 0 cparasitic C=137f
xloadicxb icxb 0 cparasitic C=137f
* dp, dn: 2 x 16u, 2 x 4u over 0.5u; dpb, dnb: 2 x 32u, 2 x 8u over 0.2u
xloaddp dp 0 cparasitic C=92f
xloaddn dn 0 cparasitic C=92f
xloaddpb dpb 0 cparasitic C=93f
xloaddnb dnb 0 cparasitic C=93f
* rs: 2 x 4u, 2 x 2u over 0.5u; rsb: 2 x 8u, 2 x 4u over 0.2u
xloadrs rs 0 cparasitic C=30f
xloadrsb rsb 0 cparasitic C=30f
* strobe: 4u and 4 x 1u over 0.13u
xloadstrobe strobe 0 cparasitic C=10f
* decimator inputs
xloadbit bit 0 cparasitic C=10f
xloadchop chop 0 cparasitic C=10f

.control
save v(s) v(t) v(sd) v(td) v(ich) v(icx) v(xclockgen.ch) v(strobe)
tran 0.05n 810n 0 0.2n
set wr_singlescale
wrdata phases.txt v(s) v(t) v(sd) v(td) v(ich) v(icx) v(xclockgen.ch) v(strobe)
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
