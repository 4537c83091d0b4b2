* srx_coil: centre-tapped 3 nH tank coil, lumped
* The kit has no inductor model, so the coil is two 1.5 nH halves with the series loss that gives
* Q 12 at 2.42 GHz (2*pi*2.42G*1.5n/12 = 1.90 ohm each). The halves are not coupled.
.subckt srx_coil OUTP OUTN CT
lp OUTP np 1.5n
rp np CT 1.90
ln OUTN nn 1.5n
rn nn CT 1.90
.ends srx_coil
