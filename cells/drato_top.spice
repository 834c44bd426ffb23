* DRATO top level

.subckt drato_top VDD VSS RANGE TC4 TC3 TC2 TC1 TC0 FT5 FT4 FT3 FT2 FT1 FT0 CLK
xcore VDD VSS VRES VRING PG TC4 TC3 TC2 TC1 TC0 INR INF O1 DL drato_core
xcomp VDD VSS VRES VRING INR INF O1 DL RANGE drato_comp
xres VDD VSS VRES RANGE FT5 FT4 FT3 FT2 FT1 FT0 drato_res
xstart VDD VSS PG drato_start
xring VDD VSS VRING RANGE OUT OUTB drato_ring
xls VDD VSS VRING OUT OUTB CLK drato_ls
.ends drato_top
