* three-stage current-starved ring
.subckt ring vdd vss vr p1 p2 p3

* stage 1
* Two stacked devices give twice the minimum length for lower flicker noise.
* 2000 fins put 7 GHz near 2.6 mA, where the ring's own noise fits its share.
Nn1a p2 p1 n1 vss nmos_slvt nfin=2000 $ slvt: runs from vr down to 0.21 V
Nn1b n1 p1 vss vss nmos_slvt nfin=2000 $ stacked twin
Np1a p2 p1 q1 vr pmos_slvt nfin=2000 $ same fins as nmos: edges balance at low vr
Np1b q1 p1 vr vr pmos_slvt nfin=2000 $ stacked twin

* stage 2
Nn2a p3 p2 n2 vss nmos_slvt nfin=2000 $ as stage 1
Nn2b n2 p2 vss vss nmos_slvt nfin=2000 $ as stage 1
Np2a p3 p2 q2 vr pmos_slvt nfin=2000 $ as stage 1
Np2b q2 p2 vr vr pmos_slvt nfin=2000 $ as stage 1

* stage 3
Nn3a p1 p3 n3 vss nmos_slvt nfin=2000 $ as stage 1
Nn3b n3 p3 vss vss nmos_slvt nfin=2000 $ as stage 1
Np3a p1 p3 q3 vr pmos_slvt nfin=2000 $ as stage 1
Np3b q3 p3 vr vr pmos_slvt nfin=2000 $ as stage 1

* wire load
Cw_n1 n1 vss {cwire*wirescale}
Cw_n2 n2 vss {cwire*wirescale}
Cw_n3 n3 vss {cwire*wirescale}
Cw_q1 q1 vss {cwire*wirescale}
Cw_q2 q2 vss {cwire*wirescale}
Cw_q3 q3 vss {cwire*wirescale}
.ends ring
