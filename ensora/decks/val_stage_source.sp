*
* ---- The stage's input pin driven by a source instead of the previous stage:
* ---- {{what}}
Vstage_in {{node}} 0 pwl(
{{pwl}}
+ )
