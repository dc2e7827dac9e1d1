* Lumped coil: inductance with the series loss that gives quality factor q at 1575.42 MHz
.subckt coil a b l=10n q=8
lcoil a mid {l}
rloss mid b {6.283185307*1575.42e6*l/q}
.ends coil
