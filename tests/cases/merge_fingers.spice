* merge_fingers test case, in Magic's flat form: group A of 6 fingers (X2 drawn with drain and source
* the other way round, X1 an end finger with a whole diffusion), group B of 2 fingers, one finger of
* another l that must stay alone, and two capacitors from DL to O1 (one written O1 DL)
.subckt mcase VDD VSS O1 DL G
X0 DL G ts VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X1 DL G ts VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
X2 ts G DL VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5
X3 DL G ts VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X4 DL G ts VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X5 DL G ts VDD
+ sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X6 O1 DL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X7 O1 DL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=8
X8 O1 DL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
C0 DL O1 2.5e-15
C1 O1 DL 1.5f
C2 G VSS 0.25e-15
.ends mcase
