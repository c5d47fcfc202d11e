Cwire_{{node}} {{node}} 0 {{cap}}
