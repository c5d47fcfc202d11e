* ============================================================================
* Ensora deck: {{title}}
* ============================================================================
*
* ---- Models: the kit's combined library, section of the corner's process letters
.lib "{{model_lib}}" {{section}}
.temp {{temperature}}
.option {{options}}
*
* ---- Cells: subckts as read from the kit netlist (or the --netlist override)
{{subckts}}
