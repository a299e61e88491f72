# saichop decimator routed timing

# read the routed design with both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# report each corner's worst slack
foreach corner {slow fast} {
    puts [format "corner %s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts [format "corner %s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# list unconstrained endpoints and the worst paths for the log
report_checks -path_delay max -scenes slow -format end
report_checks -path_delay min -scenes fast -format end
check_setup -verbose -unconstrained_endpoints
