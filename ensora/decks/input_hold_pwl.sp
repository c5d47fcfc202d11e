alter @V{{node}}[pwl] = [ 0 {{v}} 1 {{v}} ]
