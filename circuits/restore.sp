* ring node level restorer
.subckt restore vdd vss in out
* coupling and self-bias
* The first inverter sits at its own trip point through the feedback resistor, and the
* loop pulls the average of its output to that point, so the duty cycle is restored too.
Cc in x {1.5f*cscale}                 $ 1.5 fF: about 80 % of the swing reaches x, input load about 0.3 fF
Rf a1 x {3meg*rscale}                 $ 3 Mohm: corner near 550 MHz, bias settles within 10 ns of an input step
Nn1 a1 x vss vss nmos_slvt nfin=1     $ 1 fin: small load on the ring, gain about 17
Np1 a1 x vdd vdd pmos_slvt nfin=1     $ matched to Nn1: trip point near vdd/2

* gain stages
Nn2 a2 a1 vss vss nmos_slvt nfin=1    $ same ratio as stage 1: trips at its bias point
Np2 a2 a1 vdd vdd pmos_slvt nfin=1    $ matched to Nn2
Nn3 out a2 vss vss nmos_slvt nfin=3   $ 3 fins: drives a divider clock or buffer input
Np3 out a2 vdd vdd pmos_slvt nfin=3   $ matched to Nn3

Cw_x x vss {cwire*wirescale}
Cw_a1 a1 vss {cwire*wirescale}
Cw_a2 a2 vss {cwire*wirescale}
.ends
