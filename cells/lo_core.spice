* LO core: divider, four LO buffer chains and both switching quads
.include divider.spice
.include lobuf.spice
.include quad.spice
.subckt lo_core VDD VDD_DIV VSS EN LO2P LO2N NB VCK VLOW FIP FIN FQP FQN IFIP IFIN IFQP IFQN

* The divider has a supply pin of its own, so a bench can read its current apart from the
* buffers'.
xdiv VDD_DIV VSS LO2P LO2N NB VCK ip in qp qn divider

* buffer chains, each converter on one divider pair with its inputs in the line's own sense
xbip VDD VSS EN NB VLOW ip in gip lobuf
xbin VDD VSS EN NB VLOW in ip gin lobuf
xbqp VDD VSS EN NB VLOW qp qn gqp lobuf
xbqn VDD VSS EN NB VLOW qn qp gqn lobuf

* quads: a switch conducts while its divider output is high
xqi VDD FIP FIN IFIP IFIN gip gin quad
xqq VDD FQP FQN IFQP IFQN gqp gqn quad

.ends lo_core
