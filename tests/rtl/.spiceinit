* ------------------------------------------------------------------------------
* .spiceinit  -  ngspice settings for the kit's devices
* ------------------------------------------------------------------------------
* Without hsa the standard-cell netlist takes minutes and gigabytes to parse.
set ngbehavior=hsa
set ng_nomodcheck
