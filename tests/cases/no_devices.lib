.lib tt
.endl tt
