* Written for Ensora's tests: a model library with two sections, an include and a nested .lib
.lib tt
.param corner=1
.include sub/devices.spice
.lib sub/extra.spice ex
.endl tt
.lib ff
.param corner=2
.endl ff
