# ensora::read_libraries in openroad: the technology and cell LEFs first (openroad's
# link_design wants them), then the same script as OpenSTA's test. openroad's
# report_dcalc "Library:" line names the LEF library (its database's), not a Liberty one.
read_lef $env(TECH_LEF)
read_lef $env(CELL_LEF)
source $env(CASES)/libraries_over.tcl
