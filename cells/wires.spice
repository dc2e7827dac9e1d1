* Estimated wire loads between the cells, lengths from the floorplan
* Capacitance per um from Magic's extraction of straight lines over substrate (the wire_lines
* cell, the 300 um line less the 100 um one); sheet resistance from the kit's Magic tech file,
* 125 mohm/sq for met2 and 47 mohm/sq for met3.

.param c_m2w05=0.0843 c_m3w1=0.0944 c_m3w2=0.1067 c_m3w2n=0.1734 c_m3w2s=0.2400 c_m3w4=0.1315
.param r_m2w05=0.25 r_m3w1=0.047 r_m3w2=0.0235 r_m3w4=0.01175

* one line as a pi, cap in fF per um and res in ohm per um
.subckt line A B VSS length=100 cap=0.1 res=0.1
ca A VSS {0.5e-15*length*cap}
rline A B {length*res}
cb B VSS {0.5e-15*length*cap}
.ends line

* RF pads to the LNA inputs, met3 2 um
.subckt pin_lines PADP PADN LNAP LNAN VSS
xp PADP LNAP VSS line length=60 cap={c_m3w2} res={r_m3w2}
xn PADN LNAN VSS line length=60 cap={c_m3w2} res={r_m3w2}
.ends pin_lines

* LNA output to both mixers, met3 2 um with a grounded shield outside each line
.subckt rf_lines LNAP LNAN IP IN QP QN VSS
* trunk up the core column to the tee below the mixers, 755 um
xtp LNAP teep VSS line length=755 cap={c_m3w2n} res={r_m3w2}
xtn LNAN teen VSS line length=755 cap={c_m3w2n} res={r_m3w2}

* The tee sits on the LNA's axis, 30 um left of the I/Q axis, so the Q branch is 60 um longer.
xip teep IP VSS line length=75 cap={c_m3w2n} res={r_m3w2}
xin teen IN VSS line length=75 cap={c_m3w2n} res={r_m3w2}
xqp teep QP VSS line length=135 cap={c_m3w2n} res={r_m3w2}
xqn teen QN VSS line length=135 cap={c_m3w2n} res={r_m3w2}
.ends rf_lines

* one mixer's lines to lo_core and to its IF pads
.subckt mixer_lines MFP MFN LFP LFN LIFP LIFN MIFP MIFN PADP PADN VSS
* folding nodes to the quad, 60 um of met3 2 um with a shield
xfp MFP LFP VSS line length=60 cap={c_m3w2n} res={r_m3w2}
xfn MFN LFN VSS line length=60 cap={c_m3w2n} res={r_m3w2}

* quad outputs to the IF loads, 60 um of met3 1 um
xqp LIFP MIFP VSS line length=60 cap={c_m3w1} res={r_m3w1}
xqn LIFN MIFN VSS line length=60 cap={c_m3w1} res={r_m3w1}

* IF loads to the pads on the die's side, 470 um of met3 1 um between the two folding coils
xpp MIFP PADP VSS line length=470 cap={c_m3w1} res={r_m3w1}
xpn MIFN PADN VSS line length=470 cap={c_m3w1} res={r_m3w1}
.ends mixer_lines

* bias cell outputs: the mixers' gate and cascode lines, 335 um of met2 0.5 um to each mixer,
* and IB_LNA, 1150 um of met3 1 um down the core column to the LNA
.subckt bias_lines VB VC IVB IVC QVB QVC IB LIB VSS
xivb VB IVB VSS line length=335 cap={c_m2w05} res={r_m2w05}
xivc VC IVC VSS line length=335 cap={c_m2w05} res={r_m2w05}
xqvb VB QVB VSS line length=335 cap={c_m2w05} res={r_m2w05}
xqvc VC QVC VSS line length=335 cap={c_m2w05} res={r_m2w05}
xib IB LIB VSS line length=1150 cap={c_m3w1} res={r_m3w1}
.ends bias_lines

* bias, lo_bias and LO2 pads to lo_core
.subckt lo_lines BIB LBIB NB LCK VCK LVLOW VLOW VSENSE PADP PADN LO2P LO2N VSS
* IB_DIV, 60 um of met2 0.5 um from the bias cell to lo_bias and 60 um on to lo_core
xbib BIB LBIB VSS line length=60 cap={c_m2w05} res={r_m2w05}
xnb LBIB NB VSS line length=60 cap={c_m2w05} res={r_m2w05}
xck LCK VCK VSS line length=60 cap={c_m2w05} res={r_m2w05}

* VLOW is forced over 200 um of met3 4 um to the drivers' strap and sensed there on a line of
* its own, so the drop of the gate charge in the force line stays out of the loop's set point.
xvlow LVLOW VLOW VSS line length=200 cap={c_m3w4} res={r_m3w4}
xsense VLOW VSENSE VSS line length=200 cap={c_m2w05} res={r_m2w05}

* LO2 from the pads on the top edge, 370 um of met3 2 um between two grounded shields
xlo2p PADP LO2P VSS line length=370 cap={c_m3w2s} res={r_m3w2}
xlo2n PADN LO2N VSS line length=370 cap={c_m3w2s} res={r_m3w2}
.ends lo_lines
