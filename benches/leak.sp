DRATO resistor string: leakage of every off switch as a share of the branch current, all FT codes, both ranges

.include ../cells/drato_res.spice
.include drive.inc

* VRES is held by a source at each point of a band that holds the loop's working point at every corner
* and code. The offset bench's loop (TC 16, FT 25, schematic) settles at VRES = 0.325 V at tt, 0.242 V
* at ff, 70 C and 0.380 V at ss, 0 C. Over TC 0 to 31, Vos moves by -46 to +45 mV about code 16 at
* ff, 70 C and by -39 to +39 mV at ss, 0 C, so VRES spans about 0.20-0.29 V and 0.34-0.42 V there.
* The band 0.15-0.45 V takes in all of it, with room for the FT code's effect on VRING. An off switch
* leaks a larger share at a lower VRES (less negative VGS, less branch current), so the low end judges.
*
* Each point is an operating point with the string's nodes set near their levels: solved freely, the
* string can land on a false state with nodes at volts (docs/failures.md, false DC solutions). Every
* point's string nodes are checked to lie within 0 to VRES; false_states counts those that do not, and
* leak_pct is printed only when there are none.
.param code=0 rng=0 vr=0.3
vdd vdd 0 {vdd}
vres vres 0 {vr}
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc=0 ft={code}
vrange rangen 0 {vdd*(1-rng)}
xrange rangen 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xres vdd 0 vres range ft5 ft4 ft3 ft2 ft1 ft0 drato_res
.nodeset v(xres.tap)={0.75*vr*(1-rng)} v(xres.lf)={0.6*vr*(1-rng)} v(xres.lb)={0.4*vr*(1-rng)} v(xres.lfb)={0.2*vr*(1-rng)} v(xres.uf)={0.5*vr}

.control
set num_threads=1
* Per switch: an off FT switch's channel current bypasses its segment and its two junctions take current
* out of the string to VSS, so its share is (|id| + |ibd| + |ibs|)/I; the range stack is judged by its
* upper device xr1, whose channel carries all that leaks through the stack. The total adds every off
* channel and every junction of the string's switches, on or off: an upper bound on the share by which
* R is shortened. Junction currents include the simulator's gmin across each junction, as in every
* bench. The switches are read by their kit model's name: a switch of another flavour is an error here,
* which voids the run. Running worsts are kept in variables, since a vector made after an analysis
* lives in that analysis's plot.
set leak_pct = 0
set leak_chan_pct = 0
set leak_total_pct = 0
set false_states = 0
set leak_switch = none
foreach v 0.15 0.25 0.35 0.45
 set worst_v = 0
 foreach r 0 1
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
   alterparam vr=$v
   alterparam code=$c
   alterparam rng=$r
   reset
   destroy all
   op
   let ib = abs(i(vres))
   * the string's nodes must lie between VSS and VRES
   let lo = 0
   let hi = 0
   foreach n tap uf lf lb lfb u0 u1 u2 u3 u4 l0 l1 l2 l3 l4 rmid
    let vn = v(xres.{$n})
    if vn lt lo
     let lo = vn
    end
    if vn gt hi
     let hi = vn
    end
   end
   if (lo lt -0.005) or (hi gt $v + 0.005)
    let fs = $false_states + 1
    set false_states = "$&fs"
   end
   let tot = 0
   foreach s xsu5.xm xsu4.xm xsu3.xm xsu2.xm xsu1.xm xsu0.xm xsl5.xm xsl4.xm xsl3.xm xsl2.xm xsl1.xm xsl0.xm xr1
    let vgs = @m.xres.{$s}.msky130_fd_pr__nfet_01v8[vgs]
    let id = abs(@m.xres.{$s}.msky130_fd_pr__nfet_01v8[id])
    let ij = abs(@m.xres.{$s}.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xres.{$s}.msky130_fd_pr__nfet_01v8[ibs])
    * off: gate at VSS, so VGS is at or below zero; on: VGS near VDD
    let off = vgs lt 0.5
    let ich = off*id
    let tot = tot + ich + ij
    let p = off*(ich + ij)/ib*100
    let pch = ich/ib*100
    if p gt $leak_pct
     set leak_pct = "$&p"
     set leak_code = $c
     set leak_range = $r
     set leak_vres = $v
     set leak_switch = $s
    end
    if p gt $worst_v
     set worst_v = "$&p"
    end
    if pch gt $leak_chan_pct
     set leak_chan_pct = "$&pch"
    end
   end
   let ptot = tot/ib*100
   if ptot gt $leak_total_pct
    set leak_total_pct = "$&ptot"
    set total_code = $c
    set total_range = $r
    set total_vres = $v
   end
  end
 end
 echo worst off switch at VRES = $v V: $worst_v %
end
* ranges: 0 low (RANGE low), 1 high
echo worst off switch: $leak_switch
* a point on a false state voids the figure: the row then has nothing to judge and fails
if $false_states eq 0
 echo leak_pct = $leak_pct
end
echo leak_code = $leak_code
echo leak_range = $leak_range
echo leak_vres = $leak_vres
echo leak_chan_pct = $leak_chan_pct
echo leak_total_pct = $leak_total_pct
echo total_code = $total_code
echo total_range = $total_range
echo total_vres = $total_vres
echo false_states = $false_states
.endc
.end
