* integral charge pump
.subckt cp_int vdd vss up upb dn dnb hold vlow itrk t0 t1 t2 vi

* copy of itrk, scaled by 1/16
Nm1 pa itrk vss vss nmos_slvt nfin=1 $ itrk/8 against the 8-fin sink in cp_prop
Npa pa pa vdd vdd pmos_slvt nfin=2 $ 2:1 down
Npc na pa vdd vdd pmos_slvt nfin=1 $ 2:1 down
Nna na na vss vss nmos_slvt nfin=13 $ 13, not 10, because Nm1 copies above 1:8 without the sink's source drop

* trimmed sink, 3 fins a unit
Nk0 pd na sb vss nmos_slvt nfin=15 $ base, five units
Nk1 pd na s0 vss nmos_slvt nfin=3 $ t0, one unit
Nk2 pd na s1 vss nmos_slvt nfin=6 $ t1, two units
Nk4 pd na s2 vss nmos_slvt nfin=12 $ t2, four units
Nsb sb vdd vss vss nmos_slvt nfin=15 $ always on, matches the trim switches' drop
Ns0 s0 t0 vss vss nmos_slvt nfin=3 $ trim switch sized with its unit
Ns1 s1 t1 vss vss nmos_slvt nfin=6 $ trim switch sized with its unit
Ns2 s2 t2 vss vss nmos_slvt nfin=12 $ trim switch sized with its unit

* source, gate set by the replica amplifier
Nup pu pg vdd vdd pmos_slvt nfin=24 $ 40 uA with 0.15 V of drain headroom

* Both sources run all the time and are steered between the output and the dummy
* node. The amplifier sets pg so that the idle current nets to zero with dummy at vi,
* which matches up to down at the actual vi for any device mismatch.
Ntun pu up po vss nmos_slvt nfin=8 $ 8 fins keep the drop near 20 mV at 40 uA
Ntup pu upb po vdd pmos_slvt nfin=8 $ 8 fins keep the drop near 20 mV at 40 uA
Nton pu upb pm vss nmos_slvt nfin=8 $ mirror of the up gate
Ntop pu up pm vdd pmos_slvt nfin=8 $ mirror of the up gate
Ntdn pd dn po vss nmos_slvt nfin=8 $ same as the up gates
Ntdp pd dnb po vdd pmos_slvt nfin=8 $ same as the up gates
Ntbn pd dnb pm vss nmos_slvt nfin=8 $ mirror of the down gate
Ntbp pd dn pm vdd pmos_slvt nfin=8 $ mirror of the down gate

* always-on copy of the output gate, so the dummy path drops as much as the output
Nrgn pm vdd dummy vss nmos_slvt nfin=8 $ same as the output gate
Nrgp pm vss dummy vdd pmos_slvt nfin=8 $ same as the output gate

* hold: output gate opens, the output is parked on dummy and vi is tied to vlow
* The park device goes to dummy, not vss. With hold low it is off with dummy and po
* both near vi, so it leaks nothing off CI. Parked on vss it drew 41 to 52 nA from vi
* at ff and 125 C, some 27 ps of static phase error at 3.5 GHz.
Nhn holdb hold vss vss nmos_slvt nfin=1 $ static inverter
Nhp holdb hold vdd vdd pmos_slvt nfin=1 $ static inverter
Nogn po holdb vi vss nmos_slvt nfin=8 $ as wide as the steering gates
Nogp po hold vi vdd pmos_slvt nfin=8 $ as wide as the steering gates
Ntie vi hold vlow vss nmos_slvt nfin=2 $ vlow is low in the window, an NMOS passes it
Npark po hold dummy vss nmos_slvt nfin=2 $ keeps the open output from floating

* replica amplifier, tail from the sink bias so its load sits near the source's gate
Nat tail na vss vss nmos_slvt nfin=4 $ about itrk/50
Nan ma dummy tail vss nmos_slvt nfin=4 $ 4 fins: weak inversion down to vi = 0.2 V
Nbn pg vi tail vss nmos_slvt nfin=4 $ pair with Nan
Nap ma ma vdd vdd pmos_slvt nfin=2 $ half the tail in 2 fins, near the source's density at mid trim
Nbp pg ma vdd vdd pmos_slvt nfin=2 $ mirror load

* The pg capacitor sets the dominant pole of the replica loop.
Cpg pg vdd {2p*cscale}

Cw_pa pa vss {cwire*wirescale}
Cw_na na vss {cwire*wirescale}
Cw_pd pd vss {cwire*wirescale}
Cw_pu pu vss {cwire*wirescale}
Cw_po po vss {cwire*wirescale}
Cw_pm pm vss {cwire*wirescale}
Cw_sb sb vss {cwire*wirescale}
Cw_s0 s0 vss {cwire*wirescale}
Cw_s1 s1 vss {cwire*wirescale}
Cw_s2 s2 vss {cwire*wirescale}
Cw_pg pg vss {cwire*wirescale}
Cw_dummy dummy vss {cwire*wirescale}
Cw_holdb holdb vss {cwire*wirescale}
Cw_ma ma vss {cwire*wirescale}
Cw_tail tail vss {cwire*wirescale}
.ends
