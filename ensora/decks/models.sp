* ============================================================================
* Ensora deck: {{title}}
* ============================================================================
*
* ---- Models: the kit's combined library, section {{section}} (the corner's process letters),
* ---- trimmed to the devices the cells use (ensora/kit/models.py) unless asked in full
{{models}}
.temp {{temperature}}
.option {{options}}
*
* ---- Cells: subckts as read from the kit netlist (or the --netlist override)
{{subckts}}
