V{{port}} {{port}} 0 pulse({{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} {{period}})
