* Lumped coil, Q of 10 at 5.5 GHz, outside the drawn core
.subckt coil a b l=2n
l1 a loss {l}
* series loss sets Q = 10 at 5.5 GHz
r1 loss b {6.2832*5.5e9*l/10}
.ends coil
