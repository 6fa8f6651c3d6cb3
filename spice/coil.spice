* Off-core coil: 2 nH and 6.28 Ohm per side (Q 5 at 2.5 GHz), centre tap ct.
* The kit has no model for this coil, so it is the one part with ideal L and R.
.subckt coil tp tn ct
Lp tp np 2n
Rp np ct 6.28
Ln tn nn 2n
Rn nn ct 6.28
.ends coil
