* ---- Copy of {{cell}} for pin {{pin}}; other inputs at fixed values ({{side_rule}})
{{sides}}
X{{inst}} {{ports}} {{cell}}
* ---- Output load: {{load_what}}
X{{load_inst}} {{load_ports}} {{load_cell}}
