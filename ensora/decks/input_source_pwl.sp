V{{node}} {{node}} 0 pwl(0 {{v}} 1 {{v}})
