* PureBandFront top level
.subckt purebandfront VDD VSS EN RFP RFN LO2P LO2N IFIP IFIN IFQP IFQN
xbias VDD VSS EN ib_lna vb_mix vc_mix ib_div bias
xlna VDD VSS RFP RFN rfop rfon ib_lna lna

* one gate bias for both mixers, so I and Q see the same gm
xmixi VDD VSS rfop rfon fip fin IFIP IFIN vb_mix vc_mix mixer
xmixq VDD VSS rfop rfon fqp fqn IFQP IFQN vb_mix vc_mix mixer

xlobias VDD VSS EN ib_div vck vlow vlow lo_bias
xlo VDD VDD VSS EN LO2P LO2N ib_div vck vlow fip fin fqp fqn IFIP IFIN IFQP IFQN lo_core
.ends purebandfront
