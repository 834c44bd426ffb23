* DRATO bench drivers, load and harness

* The kit's simulator mode: every deck runs with the kit's spinit (set ngbehavior=hsa), as signoff runs
* it. Without it ngspice picks a multi-finger device's model bin by its total w, not by w/nf: the OTA's
* groups (nf fingers of 1 um) then read 45 mV less offset at TC 16 on either view of the core, and the
* whole circuit 35.99 kHz and a range ratio of 3.896 at tt where it runs 32.82 kHz and 3.972
* (docs/failures.md, review C-6). A hand run of a copy without that mode stops here by name
.control
if $?ngbehavior
  strcmp hsa_diff $ngbehavior hsa
else
  set hsa_diff = 1
end
if $hsa_diff ne 0
  echo "Error: ngspice runs without ngbehavior=hsa (the kit's spinit); see benches/drive.inc"
  quit 1
end
.endc

* Code pins: each pin is driven by a kit inverter on VDD whose input is the complement of its bit
.subckt drato_codes vdd vss tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 tc=16 ft=25
vtc4 tc4n vss {vdd*(1-floor(tc/16))}
vtc3 tc3n vss {vdd*(1-floor(tc/8)+2*floor(tc/16))}
vtc2 tc2n vss {vdd*(1-floor(tc/4)+2*floor(tc/8))}
vtc1 tc1n vss {vdd*(1-floor(tc/2)+2*floor(tc/4))}
vtc0 tc0n vss {vdd*(1-tc+2*floor(tc/2))}
vft5 ft5n vss {vdd*(1-floor(ft/32))}
vft4 ft4n vss {vdd*(1-floor(ft/16)+2*floor(ft/32))}
vft3 ft3n vss {vdd*(1-floor(ft/8)+2*floor(ft/16))}
vft2 ft2n vss {vdd*(1-floor(ft/4)+2*floor(ft/8))}
vft1 ft1n vss {vdd*(1-floor(ft/2)+2*floor(ft/4))}
vft0 ft0n vss {vdd*(1-ft+2*floor(ft/2))}
xtc4 tc4n vss vss vdd vdd tc4 sky130_fd_sc_hd__inv_1
xtc3 tc3n vss vss vdd vdd tc3 sky130_fd_sc_hd__inv_1
xtc2 tc2n vss vss vdd vdd tc2 sky130_fd_sc_hd__inv_1
xtc1 tc1n vss vss vdd vdd tc1 sky130_fd_sc_hd__inv_1
xtc0 tc0n vss vss vdd vdd tc0 sky130_fd_sc_hd__inv_1
xft5 ft5n vss vss vdd vdd ft5 sky130_fd_sc_hd__inv_1
xft4 ft4n vss vss vdd vdd ft4 sky130_fd_sc_hd__inv_1
xft3 ft3n vss vss vdd vdd ft3 sky130_fd_sc_hd__inv_1
xft2 ft2n vss vss vdd vdd ft2 sky130_fd_sc_hd__inv_1
xft1 ft1n vss vss vdd vdd ft1 sky130_fd_sc_hd__inv_1
xft0 ft0n vss vss vdd vdd ft0 sky130_fd_sc_hd__inv_1
.ends drato_codes

* CLK load: a kit flip-flop's clock pin on its own supply, and 20 fF of wire
.subckt drato_clk_load clk vddl vss
xff clk vss vss vss vddl vddl q sky130_fd_sc_hd__dfxtp_1
cwire clk vss 20f
.ends drato_clk_load

* Whole-circuit harness: code drivers, the IP and its clock load; the bench brings the supplies and RANGE
.subckt drato_bench vdd vddl range clk tc=16 ft=25
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc={tc} ft={ft}
xdut vdd 0 range tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 clk drato_top
xload clk vddl 0 drato_clk_load
.ends drato_bench
