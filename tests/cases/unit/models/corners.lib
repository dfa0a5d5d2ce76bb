* library with one section for each process of the unit spec
.lib tt
.include "../rc_model.inc"
.endl tt
