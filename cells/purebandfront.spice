* PureBandFront top level
.include wires.spice
.subckt purebandfront VDD VSS EN RFP RFN LO2P LO2N IFIP IFIN IFQP IFQN
xbias VDD VSS EN ib_lna vb_mix vc_mix ib_div bias
xlna VDD VSS rfip rfin rfop rfon ib_lna_lna lna

* one gate bias for both mixers, so I and Q see the same gm
xmixi VDD VSS rfop_i rfon_i fip_m fin_m ifip_m ifin_m vb_i vc_i mixer
xmixq VDD VSS rfop_q rfon_q fqp_m fqn_m ifqp_m ifqn_m vb_q vc_q mixer

xlobias VDD VSS EN ib_div_lb vck_lb vlow_lb vsense lo_bias
xlo VDD VDD VSS EN lo2p_lo lo2n_lo ib_div_lo vck vlow fip fin fqp fqn ifip_q ifin_q ifqp_q ifqn_q
+ lo_core

* wiring between the cells, from the floorplan
xwpin RFP RFN rfip rfin VSS pin_lines
xwrf rfop rfon rfop_i rfon_i rfop_q rfon_q VSS rf_lines
xwi fip_m fin_m fip fin ifip_q ifin_q ifip_m ifin_m IFIP IFIN VSS mixer_lines
xwq fqp_m fqn_m fqp fqn ifqp_q ifqn_q ifqp_m ifqn_m IFQP IFQN VSS mixer_lines
xwbias vb_mix vc_mix vb_i vc_i vb_q vc_q ib_lna ib_lna_lna VSS bias_lines
xwlo ib_div ib_div_lb ib_div_lo vck_lb vck vlow_lb vlow vsense LO2P LO2N lo2p_lo lo2n_lo VSS
+ lo_lines
.ends purebandfront
