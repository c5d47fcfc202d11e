* ---- A known linear capacitor (the methods' own check)
C{{inst}} {{node}} 0 {{cap}}
