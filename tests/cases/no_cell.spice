* a netlist without the cell asked for (test input)
.subckt not_a_cell A Y
R1 A Y 1k
.ends
