# ORFS hook (PRE_FLOORPLAN_TCL) for iso2: the power intent, read before initialize_floorplan
# inserts its isolation cells; the instances recorded to name the inserted ones afterwards.
source $::env(ENSORA_TCL)/libraries.tcl
source $::env(ENSORA_TCL)/isolation.tcl
read_upf -file $::env(UPF_FILE)
ensora_record_instances
