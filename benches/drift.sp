DRATO drift point: the whole circuit in one range at one TC and FT code and one temperature

* read by tools/drift.py, which fills in the fields between at-signs; the resistor with its body coefficient
* comes ahead of the kit's models, since ngspice keeps a subcircuit's first definition
.include "@KIT_TC@"
.include "@HEADER@"
.temp @TEMP@
.include "@NETLIST@"
.include "@ROOT@/cells/drato_top.spice"
.include "@KIT_CELLS@"
.include "@ROOT@/benches/drive.inc"

* supplies: a 10 us ramp, or held with the node voltages of an earlier point
@SUPPLY@

* RANGE through a kit inverter: its input at VDD for the low range, at VSS for the high range
xrange @RANGE_IN@ 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xbench vdd vddl range clk drato_bench tc=@TC@ ft=@FT@

* the run goes up to the point's limit; tools/drift.py drives ngspice interactively: it halts the run every
* 0.05 ms (stop when time gt ..., resume), writes v(clk) (wrdata clk.txt), and once two 10-period windows
* agree within 100 ppm writes the end state (wrnodev nodes.ic) and quits
.save v(clk)
* a step limit of 0.2 us: at 0.4 us F moves by -88 ppm and the run takes as long (tt, 27 C)
.tran 0.2u @STOP@ 0 0.2u @UIC@
.control
set num_threads=1
.endc
.end
