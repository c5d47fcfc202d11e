Xload {{load_ports}} {{load_cell}}
