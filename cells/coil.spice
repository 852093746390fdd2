.subckt coil tp tn ct vss
* 1.0 nH across tp-tn, Q 10 at 4.7 GHz with the substrate path included
Lp tp xp 0.5n
Rp xp ct 1.35
Ln tn xn 0.5n
Rn xn ct 1.35

* OXIDE AND SUBSTRATE
Cop tp sp 40f
Rsp sp vss 400
Con tn sn 40f
Rsn sn vss 400
.ends coil
