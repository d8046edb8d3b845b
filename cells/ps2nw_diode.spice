* the kit's n-well to substrate diode, wrapped as the combined models wrap their diodes
* (anode on the substrate). The combined models leave it out, and the capacitance multipliers
* live in corner files outside them, so they stay at 1: leakage does not depend on them.
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c mult=1 area=1 perim=1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice
d1 a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area*mult} pj={perim*mult}
.ends sky130_fd_pr__model__parasitic__diode_ps2nw
