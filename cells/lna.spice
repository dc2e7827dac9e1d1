* Differential inductively degenerated cascode LNA with a gain-stabilized damped load
.include coil.spice
.subckt lna VDD VSS RFP RFN OUTP OUTN IB fingers=28

* gate resistance
* The kit's FET has no gate resistance (rgatemod 0), so the gate poly is drawn as a resistor.
* With n fingers of width Wf contacted at both ends, Rg = Rsh*Wf/(12*L*n): the poly is
* Wf = 8 long and 12*L*n wide, about 8 ohm at 28 fingers.
xrgp RFP gp sky130_fd_pr__res_generic_po w={1.8*fingers} l=8
xrgn RFN gn sky130_fd_pr__res_generic_po w={1.8*fingers} l=8

* input pair
* 10.6 uA/um at L 0.15 (gm/ID 13.2, fT 31 GHz at tt), so 28 fingers carry about 2.5 mA a side.
* 8 um fingers keep the device in the kit's widest bin, which ngspice picks from the total width.
xm1p dp gp sp VSS sky130_fd_pr__nfet_01v8 w={8*fingers} l=0.15 nf={fingers}
+ ad={1.16*fingers} as={2.32*(fingers/2+1)} pd={8.29*fingers} ps={16.58*(fingers/2+1)}
xm1n dn gn sn VSS sky130_fd_pr__nfet_01v8 w={8*fingers} l=0.15 nf={fingers}
+ ad={1.16*fingers} as={2.32*(fingers/2+1)} pd={8.29*fingers} ps={16.58*(fingers/2+1)}

* source degeneration
xlsp sp VSS coil l=1.5n q=8
xlsn sn VSS coil l=1.5n q=8

* cascodes, gates on the reference's cascode line
xm2p OUTP IB dp VSS sky130_fd_pr__nfet_01v8 w={8*fingers} l=0.15 nf={fingers}
+ ad={1.16*fingers} as={2.32*(fingers/2+1)} pd={8.29*fingers} ps={16.58*(fingers/2+1)}
xm2n OUTN IB dn VSS sky130_fd_pr__nfet_01v8 w={8*fingers} l=0.15 nf={fingers}
+ ad={1.16*fingers} as={2.32*(fingers/2+1)} pd={8.29*fingers} ps={16.58*(fingers/2+1)}

* damped load
* Equation 26 of the thesis, Section 3.5, puts the flat point at Rser*Rpar = (w0*L)^2, 4800 ohm^2
* for 7 nH. We sit at 1760 ohm^2 with Rpar carrying most of the loss, so |Z| rises as about
* Rsh^0.5 and cancels the fall of Gm, which follows sqrt(wT) and so 1/Rsh under constant-gm
* bias. |Z| is about 68 ohm at 1575 MHz with a loaded Q near 1, so the MIM corners barely detune it.
xllp VDD tp coil l=7n q=8
xlln VDD tn coil l=7n q=8

* wire loads
* Per-length figures from Magic's extraction of straight lines (the wire_lines cell). The feed
* lines' resistance, about 2 ohm, is left out: it adds to Rser and to each degeneration coil's loss.
* load coil feed lines, 175 um of met3 4 um at 0.1315 fF/um
cwtp tp VSS 23.0f
cwtn tn VSS 23.0f
* degeneration coil feed lines, 130 um of met3 4 um at 0.1315 fF/um
cwsp sp VSS 17.1f
cwsn sn VSS 17.1f
* cascode drains to the damped load and the cell edge, 60 um of met3 2 um beside a shield at 0.1734 fF/um
cwop OUTP VSS 10.4f
cwon OUTN VSS 10.4f
* gate lines from the input pins through the gate poly, 30 um of met2 0.5 um beside a shield at 0.1613 fF/um
cwgp gp VSS 4.8f
cwgn gn VSS 4.8f

* Rser, six 101 ohm units a side
xrsp1 tp OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsp2 tp OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsp3 tp OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsp4 tp OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsp5 tp OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsp6 tp OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn1 tn OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn2 tn OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn3 tn OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn4 tn OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn5 tn OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn6 tn OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=0.5

* Rpar, four 419 ohm units a side
xrpp1 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=6.1
xrpp2 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=6.1
xrpp3 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=6.1
xrpp4 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=6.1
xrpn1 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.1
xrpn2 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.1
xrpn3 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.1
xrpn4 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.1

* tuning across the pair, 0.52 pF; the mixers' inputs and the cascode drains make up the rest
xct OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* gate bias
* IB comes in on the cascode line, drops 0.35 V across xrcs to the gate line gb and returns
* through xcref and xmref, a copy of five input fingers under a copy of five cascode fingers.
* xmref's drain then sits where the input pair's drains do at any supply, so the pair carries
* its 28 to 5 ratio. With the cascode gates at VDD and a diode reference, the pair's drains sat
* 0.5 to 0.9 V above the reference's and it carried 20 % over its ratio at 1.98 V. Five
* fingers rather than one bring the reference's own mismatch under 3 % of the pair current.
xmref1 dr gb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmref2 dr gb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmref3 dr gb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmref4 dr gb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmref5 dr gb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcref1 gb IB dr VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcref2 gb IB dr VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcref3 gb IB dr VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcref4 gb IB dr VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcref5 gb IB dr VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 800 ohm of the Rref poly, so IB times it follows the overdrive under constant-gm bias
xrcs IB gb VSS sky130_fd_pr__res_high_po w=2.85 l=6

* the cascode line's RF ground
xccs IB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* The 31 kohm feeds cost about 0.07 dB of noise figure.
xrbp gb gp VSS sky130_fd_pr__res_high_po w=0.35 l=30
xrbn gb gn VSS sky130_fd_pr__res_high_po w=0.35 l=30
.ends lna
