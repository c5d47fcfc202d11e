*
* ---- Point {{id}}: state {{state}}
echo ENSORA_BEGIN {{id}}
* inputs at the state's values, each at its own pin's supply
{{alters}}
* one operating point per node-to-ground shunt (rshunt, the first the weaker), each
* supply's current (A, out of its + terminal into the cell) and the outputs at each
{{ops}}
echo ENSORA_END {{id}}
