C{{elem}} {{node}} 0 {{farads}}
