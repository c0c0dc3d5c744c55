* proportional charge pump
.subckt cp_prop vdd vss up upb dn dnb itrk t0 t1 t2 vr

* tracking current sink
Nd itrk itrk sd0 vss nmos_slvt nfin=8 $ 8 fins: 3 to 24 uA a fin over the itrk range
Nds sd0 vdd vss vss nmos_slvt nfin=8 $ always on, the same source drop as the sink

* trimmed sink, 9 fins a unit, so Ip/itrk = 9*(5+t)/8
Nk0 pd itrk sb vss nmos_slvt nfin=45 $ base, five units
Nk1 pd itrk s0 vss nmos_slvt nfin=9 $ t0, one unit
Nk2 pd itrk s1 vss nmos_slvt nfin=18 $ t1, two units
Nk4 pd itrk s2 vss nmos_slvt nfin=36 $ t2, four units
Nsb sb vdd vss vss nmos_slvt nfin=45 $ always on, matches the trim switches' drop
Ns0 s0 t0 vss vss nmos_slvt nfin=9 $ trim switch sized with its unit
Ns1 s1 t1 vss vss nmos_slvt nfin=18 $ trim switch sized with its unit
Ns2 s2 t2 vss vss nmos_slvt nfin=36 $ trim switch sized with its unit

* source, gate set by the replica amplifier
* The source comes in units like the sink's, so its density, and so pg, stays put over
* the trim. As one 470-fin device at trim 0 it held pg 38 mV above ma at 125 C, and the
* amplifier's load, with some 80 mV across it, left the dummy 6 to 7 mV above vr. That
* offset drove charge from the dummy into vr while both up switches conducted, and a
* 20 ps up pulse at 15 uA with vr at the top came out 29 % (tt) and 40 % (ff) long.
Nup pu pg vdd vdd pmos_slvt nfin=195 $ base, five units of 39 fins: 2.1 mA in 12 units at 0.1 V drain headroom
Nu0 pu g0 vdd vdd pmos_slvt nfin=39 $ t0, one unit
Nu1 pu g1 vdd vdd pmos_slvt nfin=78 $ t1, two units
Nu2 pu g2 vdd vdd pmos_slvt nfin=156 $ t2, four units

* unit gates, on pg or held off at vdd
Nin0 t0b t0 vss vss nmos_slvt nfin=1 $ static, minimum
Nip0 t0b t0 vdd vdd pmos_slvt nfin=1 $ static, minimum
Nin1 t1b t1 vss vss nmos_slvt nfin=1 $ static, minimum
Nip1 t1b t1 vdd vdd pmos_slvt nfin=1 $ static, minimum
Nin2 t2b t2 vss vss nmos_slvt nfin=1 $ static, minimum
Nip2 t2b t2 vdd vdd pmos_slvt nfin=1 $ static, minimum
Nps0 g0 t0b pg vdd pmos_slvt nfin=2 $ pass, on for pg down to 0.3 V; carries no DC current
Nps1 g1 t1b pg vdd pmos_slvt nfin=2 $ as Nps0
Nps2 g2 t2b pg vdd pmos_slvt nfin=2 $ as Nps0
Noff0 g0 t0 vdd vdd pmos_slvt nfin=1 $ holds an unused unit off, static
Noff1 g1 t1 vdd vdd pmos_slvt nfin=1 $ as Noff0
Noff2 g2 t2 vdd vdd pmos_slvt nfin=1 $ as Noff0

* Both sources run all the time and are steered between vr and the dummy node, so
* their drains never leave vr. The amplifier sets pg so that the idle current into
* the dummy nets to zero with dummy at vr, which matches up to down at the actual vr.
* Each side steers through a same-type pair rather than transmission gates. With vr
* near mid-rail a transmission gate pair is off on both sides while its controls cross.
Nsup pu sub vr vdd pmos_slvt nfin=310 $ 45 mV drop at 2 mA with vr at the top
Nsud pu su dummy vdd pmos_slvt nfin=310 $ mirror of the up switch
Nsdn pd sd vr vss nmos_slvt nfin=210 $ full gate drive at the bottom of vr, headroom at the top
Nsdd pd sdb dummy vss nmos_slvt nfin=210 $ mirror of the down switch

* input stage, one equal inverter on each input
* The drivers below differ (21/21 for the PMOS pair, 8/32 for the NMOS pair), and
* loaded straight onto the detector they made its up pulse 0.9 ps longer than down.
* Extra gates that only matched the fin counts still left upb and dnb 0.6 ps apart,
* which moved cp_int's net charge by about 10 aC, so every input now sees the same
* inverter and the drivers hang behind it.
Nfun xu up vss vss nmos_slvt nfin=8 $ 8 fins: fan-out of five into the drivers
Nfup xu up vdd vdd pmos_slvt nfin=6 $ 6 fins: pulls the PMOS pair's pulse back to its old width
Nfbn xub upb vss vss nmos_slvt nfin=8 $ as the up input
Nfbp xub upb vdd vdd pmos_slvt nfin=6 $ as the up input
Nfdn xd dn vss vss nmos_slvt nfin=8 $ as the up input
Nfdp xd dn vdd vdd pmos_slvt nfin=6 $ as the up input
Nfcn xdb dnb vss vss nmos_slvt nfin=8 $ as the up input
Nfcp xdb dnb vdd vdd pmos_slvt nfin=6 $ as the up input

* gate drivers
* The NMOS pair's drivers rise fast, so that pair crosses with both halves conducting.
* The PMOS pair's drivers have equal fins, so their rise trails the fall only by the
* weaker PMOS. A 16-fin rise stretched the up pulse with vr, to 24 % extra charge at
* vr = 0.55 V at ff, and a 16-fin fall cut it by 22 % at ss.
Nbun su xu vss vss nmos_slvt nfin=21 $ fall
Nbup su xu vdd vdd pmos_slvt nfin=21 $ rise, as wide as the fall
Nbbn sub xub vss vss nmos_slvt nfin=21 $ fall
Nbbp sub xub vdd vdd pmos_slvt nfin=21 $ rise, as wide as the fall
Nbdn sd xd vss vss nmos_slvt nfin=8 $ slow fall
Nbdp sd xd vdd vdd pmos_slvt nfin=32 $ fast rise
Nbcn sdb xdb vss vss nmos_slvt nfin=8 $ slow fall
Nbcp sdb xdb vdd vdd pmos_slvt nfin=32 $ fast rise

* replica amplifier, tail from itrk so its load sits near the source's gate voltage
Nat tail itrk vss vss nmos_slvt nfin=2 $ itrk/4
Nan ma dummy tail vss nmos_slvt nfin=4 $ 4 fins: weak inversion down to vr = 0.25 V
Nbn pg vr tail vss nmos_slvt nfin=4 $ pair with Nan
Nap ma ma vdd vdd pmos_slvt nfin=6 $ itrk/8 in 6 fins: 0.7 of the source's density, and pg within 2 mV of ma at trim 0, 125 C
Nbp pg ma vdd vdd pmos_slvt nfin=6 $ mirror load

* The pg capacitor sets the dominant pole of the replica loop. The dummy capacitor
* holds the dummy node while only one side is steered into vr.
Cpg pg vdd {8p*cscale}
Cdm dummy vss {2p*cscale}

Cw_pd pd vss {cwire*wirescale}
Cw_pu pu vss {cwire*wirescale}
Cw_sd0 sd0 vss {cwire*wirescale}
Cw_sb sb vss {cwire*wirescale}
Cw_s0 s0 vss {cwire*wirescale}
Cw_s1 s1 vss {cwire*wirescale}
Cw_s2 s2 vss {cwire*wirescale}
Cw_pg pg vss {cwire*wirescale}
Cw_dummy dummy vss {cwire*wirescale}
Cw_su su vss {cwire*wirescale}
Cw_sub sub vss {cwire*wirescale}
Cw_sd sd vss {cwire*wirescale}
Cw_sdb sdb vss {cwire*wirescale}
Cw_ma ma vss {cwire*wirescale}
Cw_tail tail vss {cwire*wirescale}
Cw_xu xu vss {cwire*wirescale}
Cw_xub xub vss {cwire*wirescale}
Cw_xd xd vss {cwire*wirescale}
Cw_xdb xdb vss {cwire*wirescale}
Cw_g0 g0 vss {cwire*wirescale}
Cw_g1 g1 vss {cwire*wirescale}
Cw_g2 g2 vss {cwire*wirescale}
Cw_t0b t0b vss {cwire*wirescale}
Cw_t1b t1b vss {cwire*wirescale}
Cw_t2b t2b vss {cwire*wirescale}
.ends
