* a section that includes a file that is not there
.lib tt
.param corner_factor = 1
.include not_there.spice
.endl tt
