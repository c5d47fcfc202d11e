*
* ---- Point {{id}}: small-signal input capacitance Im(Y)/omega, Y = I(pin) / V(pin) with 1 V AC on
* ---- each pin at its DC operating point; the current into the pin is minus the source's branch current.
echo ENSORA_BEGIN {{id}}
{{runs}}
echo ENSORA_END {{id}}
