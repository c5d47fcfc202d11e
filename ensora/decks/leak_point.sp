*
* ---- Point {{id}}: state {{state}}
echo ENSORA_BEGIN {{id}}
* inputs at the state's values, each at its own pin's supply
{{alters}}
op
* current drawn from each supply (A, positive out of its + terminal into the cell)
{{currents}}
* outputs, to check the state
{{outputs}}
echo ENSORA_END {{id}}
