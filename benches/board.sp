* Board around the RF input: 50 ohm source, off-chip Lg with Q 40 at 2.42 GHz
.subckt srx_board EMF RFIN lg=13.5n
rsource EMF n1 50
lmatch n1 n2 {lg}
rloss n2 RFIN {2*3.14159265*2.42e9*lg/40}
.ends srx_board
