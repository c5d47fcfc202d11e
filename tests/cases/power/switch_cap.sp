* A known capacitor charged through an ideal switch (tests/test_power.py): the supply's
* energy over the charging window must be C x V^2 (half stored, half burnt in the switch).
* The test fills the line marked with @ with the project's energy_meas.sp line for supply SUP.
.option method=gear reltol=1e-4
VSUP SUP 0 1.28
VCTRL CTRL 0 pulse(0 1 1n 10p 10p 1 2)
S1 SUP OUT CTRL 0 sw1
.model sw1 sw vt=0.5 vh=0.01 ron=1k roff=1e15
C1 OUT 0 100f
.control
tran 1p 5n 0 2p
echo ENSORA_BEGIN p
@ENERGY@
echo ENSORA_END p
quit
.endc
.end
