C{{inst}} {{node}} 0 {{cap}}
