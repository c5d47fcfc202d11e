* ---- DUT: input of {{what}}; its output loaded by {{load_what}}
{{definition}}
Xdut {{ports}} {{subckt}}
{{load}}
