* Stage-2 array alone, no cdac1, for the model's netlist reader
.subckt cdac2 inp inn xp xn vss
XC5P0 xp inp cap_cmim w=1.826u l=1.826u
XC5N0 xn inn cap_cmim w=1.826u l=1.826u
.ends cdac2
