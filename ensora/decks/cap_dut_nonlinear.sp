* ---- DUT: a nonlinear capacitor, C(V) = dQ/dV = {{c0}} + {{k}} * V(pin) F (k in F/V),
* ---- written as its charge Q(V) = c0 V + k V^2 / 2 (ngspice behavioral capacitor)
Cnonlin pin 0 Q = '{{c0}} * v(pin) + 0.5 * {{k}} * v(pin) * v(pin)'
