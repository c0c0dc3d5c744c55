* output buffer
.subckt outbuf vdd vss in out
Nn1 a in vss vss nmos_slvt nfin=3     $ 3 fins: same load as a divider clock on the restorer
Np1 a in vdd vdd pmos_slvt nfin=3     $ matched to Nn1
Nn2 out a vss vss nmos_slvt nfin=8    $ 8 fins: an INVx4 and 1 fF of wire with edges near 10 ps
Np2 out a vdd vdd pmos_slvt nfin=8    $ matched to Nn2

Cw_a a vss {cwire*wirescale}
.ends
