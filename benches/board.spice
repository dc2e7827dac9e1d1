* Board and pin: 100 ohm differential source, external match and pad capacitance
.subckt board EP EN RFP RFN VSS cser=0.538p lmatch=16.1n

* source resistance
* The noise bench brings these two to 290 K with dtemp. ngspice-45 adds TNOM to a resistor's own
* temp= in .noise (temp=16.85 makes noise at 317 K), so none is given here.
rsp EP ap 50
rsn EN an 50

* series capacitors and one floating inductor of Q 30
csp ap RFP {cser}
csn an RFN {cser}
lm RFP mid {lmatch}
rm mid RFN {6.283185307*1575.42e6*lmatch/30}

* pad, ESD and package
cpp RFP VSS 500f
cpn RFN VSS 500f
.ends board
