bias start-up after a fast and a slow supply ramp

* supplies through 1 ohm, ramps from 1 us to 2 us and to 101 us
Vfast sfast 0 PWL(0 0 1u 0 2u {vdd})
Rfast sfast vdd_f 1
Vslow sslow 0 PWL(0 0 1u 0 101u {vdd})
Rslow sslow vdd_s 1

* references from 100 ohm sources
Vrp rp 0 0.9
Vrn rn 0 0.3
Rrpf rp vrefp_f 100
Rrnf rn vrefn_f 100
Rrps rp vrefp_s 100
Rrns rn vrefn_s 100

* bias copies
Xfast vdd_f 0 vrefp_f vrefn_f vcm_f ib1_f ib2_f saichop_bias
Xslow vdd_s 0 vrefp_s vrefn_s vcm_s ib1_s ib2_s saichop_bias

* OTA input diodes as loads, ib1 through a current probe
Vif ib1_f d1_f 0
XMdf1 d1_f d1_f 0 0 sg13_lv_nmos w=2u l=1u
XMdf2 ib2_f ib2_f 0 0 sg13_lv_nmos w=2u l=1u
Vis ib1_s d1_s 0
XMds1 d1_s d1_s 0 0 sg13_lv_nmos w=2u l=1u
XMds2 ib2_s ib2_s 0 0 sg13_lv_nmos w=2u l=1u

.control
save i(Vif) i(Vis) @n.xfast.xms2.nsg13_lv_nmos[ids] @n.xslow.xms2.nsg13_lv_nmos[ids]
echo "running both ramps"
tran 20n 131u uic

* settle time after the fast ramp
meas tran final_f avg i(Vif) from=126u to=131u
let settle_f = 1e-3
if final_f > 1e-6
  let error_f = abs(i(Vif)/final_f - 1)
  let tlast_f = -1
  meas tran tlast_f when error_f=0.05 cross=last
  if tlast_f > 0
    let settle_f = tlast_f - 2e-6
  else
    echo "fast ramp: no 5% crossing found"
  end
else
  echo "fast ramp: bias never started"
end
if settle_f < 0
  let settle_f = 0
end
let final_f_ua = final_f*1e6
let settle_f_us = settle_f*1e6
echo "fast ramp: $&final_f_ua uA, settled $&settle_f_us us after the ramp"

* settle time after the slow ramp
meas tran final_s avg i(Vis) from=126u to=131u
let settle_s = 1e-3
if final_s > 1e-6
  let error_s = abs(i(Vis)/final_s - 1)
  let tlast_s = -1
  meas tran tlast_s when error_s=0.05 cross=last
  if tlast_s > 0
    let settle_s = tlast_s - 101e-6
  else
    echo "slow ramp: no 5% crossing found"
  end
else
  echo "slow ramp: bias never started"
end
if settle_s < 0
  let settle_s = 0
end
let final_s_ua = final_s*1e6
let settle_s_us = settle_s*1e6
echo "slow ramp: $&final_s_ua uA, settled $&settle_s_us us after the ramp"

* start-up device current after settling, as a share of the bias current
meas tran kick_f avg @n.xfast.xms2.nsg13_lv_nmos[ids] from=126u to=131u
meas tran kick_s avg @n.xslow.xms2.nsg13_lv_nmos[ids] from=126u to=131u
let leak_f = 100*abs(kick_f)/final_f
let leak_s = 100*abs(kick_s)/final_s
echo "fast ramp: start-up device $&leak_f % of the bias current"
echo "slow ramp: start-up device $&leak_s % of the bias current"
let leak = leak_f
if leak_s > leak
  let leak = leak_s
end
echo "startup_leak_pct = $&leak"

* worst of the two
let worst = settle_f
if settle_s > worst
  let worst = settle_s
end
let bias_settle_us = worst*1e6
echo "bias_settle_us = $&bias_settle_us"
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
