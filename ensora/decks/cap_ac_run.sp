* -- every measured pin biased at {{bias}} V; one frequency, {{freq}} Hz
{{set_dc}}
setplot const
ac lin 1 {{freq}} {{freq}}
{{meas}}
