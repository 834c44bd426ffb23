* merge_fingers test case's schematic: group A one instance of 6 fingers, group B two unit instances
* of one finger each (as the core's load mirror writes its outputs), the l = 4 finger alone
.subckt mcase_lu d g vss
xm d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a unit
.ends mcase_lu

.subckt mcase VDD VSS O1 DL G
xa DL G ts VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=6 ad=1.74 as=1.74 pd=9.48 ps=9.48 $ group A
xb_0 O1 DL VSS mcase_lu $ group B, unit 1 of 2
xb_1 O1 DL VSS mcase_lu $ group B, unit 2 of 2
xc O1 DL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mcase
