* Written for Ensora's tests: a transient that ngspice 45 cannot finish with its default
* options ("Timestep too small" at 1 ns): a current step into a node with no capacitor whose
* only sink is a 31st-power current, so Newton needs hundreds of iterations per time point
* where itl4 (default 10) allows ten. With `option itl4=500` it converges to v(b) = 1 V.
B2 0 b I = time > 1n ? 1m : 0
R1 b 0 1G
B1 b 0 I = 1m*pwr(V(b),31)
