# ORFS hook (POST_FLOORPLAN_TCL) for iso2: every inserted cell with its Liberty cell and that
# cell's library (error unless Ensora's), every instance, and the libraries' check.
ensora_report_inserted -library [ensora::file_library_name $::env(ENSORA_LIB)] -upf $::env(UPF_FILE)
ensora_report_instances
ensora::check_libraries
