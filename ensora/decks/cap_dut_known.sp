* ---- DUT: a known linear capacitor (the method's own check)
Cknown pin 0 {{cap}}
