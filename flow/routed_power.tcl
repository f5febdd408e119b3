# Routed sar_logic power at typical

foreach name {FINAL_ODB LIBERTY RC_RULES SDC VCD SCOPE REPORT_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "routed_power: $name is not set"
    }
}

# Load the layout with the typical Liberty alone
read_db $::env(FINAL_ODB)
read_liberty $::env(LIBERTY)

# Extract with the nominal rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $::env(REPORT_DIR)/typical.spef
read_spef $::env(REPORT_DIR)/typical.spef

# Constrain and annotate
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_vcd -scope $::env(SCOPE) $::env(VCD)
report_activity_annotation
report_power
