set corner $::env(SIGWREN_CORNER)
set ::sigwren_corner $corner

# one corner alone, on the routed layout and its extracted parasitics
foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb

# Read the constraint ahead of the parasitics, because OpenSTA times a port load that is set
# after read_spef wrongly until the parasitics are read again.
read_sdc $::env(SIGWREN_ROOT)/flow/constraint.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
