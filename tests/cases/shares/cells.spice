* one device of each group, with the nets the extraction gives them
.subckt lo_core VDD VDD_DIV VSS EN LO2P LO2N NB VCK VLOW FIP FIN FQP FQN IFIP IFIN IFQP IFQN
XF0 xbip_tail ip xbip_o1 VSS sky130_fd_pr__nfet_01v8 w=3.335 l=0.15 m=3 mult=3
XF1 xbip_dg xbip_dg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=4 mult=4
XF2 VSS NB xbip_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=1 m=6 mult=6
XF3 xbip_o2 xbip_o1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 mult=3
XF4 xbip_o3 xbip_o2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 mult=3
XF5 VDD xbip_o3 xbip_o4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=8 mult=8
XF6 gip xbip_o4 VLOW VLOW sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8 mult=8
XF7 gip xbip_o3 VLOW VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 mult=4
XF8 xdiv_xi_hold ip in VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 m=5 mult=5
XF9 FIP gip IFIP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=10 mult=10
XF10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=4 mult=4
.ends lo_core
.subckt mixer VDD VSS INP INN FP FN IFP IFN VB VC
xgmp dp gp VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=12
xrl a b VSS sky130_fd_pr__res_high_po w=1 l=2
.ends mixer
.subckt bias VDD VSS EN IB_LNA VB_MIX VC_MIX IB_DIV
xm1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=4 nf=14
.ends bias
