switch on-resistance over the signal range

* supplies
vsupply vdd 0 {vdd}
vlevel level 0 0.6
vcmi_source vcmi_drive 0 0.9
rcmi vcmi_drive vcmi 100
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 100
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 100

* static gate levels through 50 ohm
vclock_high high 0 {vddd}
vclock_low low 0 0

* DC copy, S phase with ich on and every C3 plate switch closed
xfront_dc vdd 0 inp_dc inn_dc vrefp vrefn c1lp_dc c1ln_dc
+ ich_on ichb_on icx_off icxb_off dp_off dpb_off dn_off dnb_off saichop_frontend
xsc1_dc vdd 0 c1lp_dc c1ln_dc sump_dc sumn_dc outp_dc outn_dc vcmi
+ s_on sb_on sd_on sdb_on t_off tb_off td_on tdb_on rs_off rsb_off saichop_sc1

* AC copy, T phase with the frontend open
xfront_ac vdd 0 inp_ac inn_ac vrefp vrefn c1lp_ac c1ln_ac
+ ich_off ichb_off icx_off icxb_off dp_off dpb_off dn_off dnb_off saichop_frontend
xsc1_ac vdd 0 c1lp_ac c1ln_ac sump_ac sumn_ac outp_ac outn_ac vcmi
+ s_off sb_off sd_on sdb_on t_on tb_on td_off tdb_off rs_off rsb_off saichop_sc1

* gate drives
rich_on high ich_on 50
richb_on low ichb_on 50
ricx_off low icx_off 50
ricxb_off high icxb_off 50
rdp_off low dp_off 50
rdpb_off high dpb_off 50
rdn_off low dn_off 50
rdnb_off high dnb_off 50
rich_off low ich_off 50
richb_off high ichb_off 50
rs_on high s_on 50
rsb_on low sb_on 50
rs_off low s_off 50
rsb_off high sb_off 50
rsd_on high sd_on 50
rsdb_on low sdb_on 50
rt_on high t_on 50
rtb_on low tb_on 50
rt_off low t_off 50
rtb_off high tb_off 50
rtd_on high td_on 50
rtdb_on low tdb_on 50
rtd_off low td_off 50
rtdb_off high tdb_off 50
rrs_off low rs_off 50
rrsb_off high rsb_off 50

* input lines through 400 ohm
rinp_dc level inp_dc 400
rinn_dc level inn_dc 400
rinp_ac level inp_ac 400
rinn_ac level inn_ac 400

* Force 1 mV across the input TG and across the Sd-Td-Sd chain of C3 switches, so each probe current reads the switches alone.
* The chain holds three equal C3 switches, so one switch is a third of it.
vprobe_input c1lp_dc inp_dc 1m
voutn_dc outn_dc level 0
vprobe_c3 outp_dc outn_dc 1m
vsump_dc sump_dc level 0
vsumn_dc sumn_dc level 0

* Drive C1 from its bottom plate. The top plate voltage over the current into the held summing node is the switch impedance.
vdrive_c1 c1lp_ac inp_ac 0 ac 1
vprobe_sum sump_ac level 0
vsumn_ac sumn_ac level 0
voutp_ac outp_ac level 0
voutn_ac outn_ac level 0

.control
save vprobe_input#branch vprobe_c3#branch vprobe_sum#branch xsc1_ac.c1rp

* sweep the DC copy
echo "sweeping input TG and C3 chain, 0.3 to 0.9 V"
dc vlevel 0.3 0.9 0.01
let input_path = 1m / abs(i(vprobe_input))
let c3_chain = 1m / abs(i(vprobe_c3)) / 3
let input_path_ohm = vecmax(input_path)
let c3_switch_ohm = vecmax(c3_chain)
echo "input_path_ohm = $&input_path_ohm"
echo "c3_switch_ohm = $&c3_switch_ohm"

* step the AC copy
echo "stepping summing-node switch, 0.3 to 0.9 V"
set worst = 0
foreach level 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  alter vlevel dc = $level
  ac lin 1 10meg 10meg
  let resistance = real(v(xsc1_ac.c1rp) / i(vprobe_sum))
  let previous = $worst
  if resistance > previous
    set worst = "$&resistance"
  end
end
echo "sum_switch_ohm = $worst"
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
