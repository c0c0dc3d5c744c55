* TSPC divide-by-2
.subckt div2 vdd vss ck q qb
* input stage, transparent while ck is low
Np1 s1 t vdd vdd pmos_slvt nfin=1     $ 1 fin: only charges the small node x
Np2 x ck s1 vdd pmos_slvt nfin=1      $ 1 fin, series with Np1
Nn1 x t vss vss nmos_slvt nfin=1      $ 1 fin: matches the stacked pull-up

* precharged stage, evaluates while ck is high
Np3 y ck vdd vdd pmos_slvt nfin=1     $ 1 fin: precharge has the whole low phase
Nn2 y x s2 vss nmos_slvt nfin=2       $ 2 fins: y must fall before the output stage glitches
Nn3 s2 ck vss vss nmos_slvt nfin=2    $ 2 fins, series with Nn2

* output stage, driven while ck is high and fed back as the next input
Np4 t y vdd vdd pmos_slvt nfin=2      $ 2 fins: drives the feedback and the buffer
Nn4 t ck s3 vss nmos_slvt nfin=1      $ 1 fin: kept weak against the precharge glitch
Nn5 s3 y vss vss nmos_slvt nfin=1     $ 1 fin, series with Nn4

* static outputs
Nn6 q t vss vss nmos_slvt nfin=2      $ 2 fins: q clocks divm
Np6 q t vdd vdd pmos_slvt nfin=2      $ matched to Nn6
Nn7 qb q vss vss nmos_slvt nfin=1     $ 1 fin: qb is only a matched load
Np7 qb q vdd vdd pmos_slvt nfin=1     $ matched to Nn7

Cw_s1 s1 vss {cwire*wirescale}
Cw_x x vss {cwire*wirescale}
Cw_y y vss {cwire*wirescale}
Cw_s2 s2 vss {cwire*wirescale}
Cw_t t vss {cwire*wirescale}
Cw_s3 s3 vss {cwire*wirescale}
.ends
