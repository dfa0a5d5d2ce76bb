* top of the include chain
.lib "sections.lib" typical
.subckt chain in out
Xr in out rcnet
.ends
