* -- this point's edge at node in: {{in_edge}} ({{v0}} -> {{v1}} V); the pulse never returns within the run
alter @vin[pulse] = [ {{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} 1 2 ]
