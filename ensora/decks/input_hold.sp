alter @V{{node}}[pulse] = [ {{v}} {{v}} 0 1e-10 1e-10 1 2 ]
