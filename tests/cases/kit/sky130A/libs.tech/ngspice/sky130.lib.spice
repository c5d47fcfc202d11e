* model library stub for tests: sections only
.lib tt
.endl tt

.lib ss
.endl ss
