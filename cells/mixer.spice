* LC-folded cascode mixer: transconductor, folding resonators and IF loads
.include coil.spice
.subckt mixer VDD VSS INP INN FP FN IFP IFN VB VC

* input coupling, 1 pF against about 90 fF of gate
* 10 kohm bias feed: 10 ns with the coupling cap, and 0.3 dB of load on the LNA
xcinp INP gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcinn INN gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrbp VB gp VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrbn VB gn VSS sky130_fd_pr__res_high_po w=0.35 l=10

* transconductor
* 4/3 of the bias cell's replica, about 1.0 mA each at tt. The cascode holds the drain near the
* replica's, so DIBL no longer sets the ratio; L 0.18 still gives the most gain.
xgmp dp gp VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xgmn dn gn VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xcasp FP VC dp VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xcasn FN VC dn VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* local decoupling keeps the cascode gates quiet for the common mode at RF
xcvc VC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* folding resonators to VDD
* 12 nH at Q 8 gives about 950 ohm of tank loss; the MIM tops up the device and quad capacitance
xlfp VDD FP coil l=12n q=8
xlfn VDD FN coil l=12n q=8
xctp FP VDD sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xctn FN VDD sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* wire loads
* Per-length figures from Magic's extraction of straight lines (the wire_lines cell).
* input pins to the coupling caps, 40 um of met3 2 um beside a shield at 0.1734 fF/um
cwinp INP VSS 6.9f
cwinn INN VSS 6.9f
* coupling caps to the transconductor gates, 30 um of met2 0.5 um beside a shield at 0.1613 fF/um
cwgp gp VSS 4.8f
cwgn gn VSS 4.8f
* folding nodes: coil feed lines, 100 um of met3 4 um at 0.1315 fF/um, and 40 um of met3 2 um beside
* a shield at 0.1734 fF/um from the cascode drains to the tank caps and the cell edge
cwfp FP VSS 20.1f
cwfn FN VSS 20.1f

* IF loads to VSS
* one 1 kohm unit a side; the bias cell's Rref is two of the same units
xrlp IFP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
xrln IFN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
xcfp IFP VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcfn IFN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends mixer
