* phase-frequency detector
.subckt pfd vdd vss ref fb hold up upb dn dnb

* input inverters, 1 fin: one gate load on the reference and divider
Nrefn refn ref vss vss nmos_slvt nfin=1
Nrefp refn ref vdd vdd pmos_slvt nfin=1
Nfbn fbn fb vss vss nmos_slvt nfin=1
Nfbp fbn fb vdd vdd pmos_slvt nfin=1

* up edge gate, 2-fin stack to match the 1-fin pull-ups
Nusetp1 useta refn vdd vdd pmos_slvt nfin=1
Nusetp2 useta upstate vdd vdd pmos_slvt nfin=1
Nusetn1 useta refn usetas vss nmos_slvt nfin=2
Nusetn2 usetas upstate vss vss nmos_slvt nfin=2

* up latch, minimum balanced NAND2 pair
Nulatp1 ulatch useta vdd vdd pmos_slvt nfin=1
Nulatp2 ulatch uclear vdd vdd pmos_slvt nfin=1
Nulatn1 ulatch useta ulatchs vss nmos_slvt nfin=2
Nulatn2 ulatchs uclear vss vss nmos_slvt nfin=2
Nuclrp1 uclear ulatch vdd vdd pmos_slvt nfin=1
Nuclrp2 uclear resetn vdd vdd pmos_slvt nfin=1
Nuclrn1 uclear ulatch uclears vss nmos_slvt nfin=2
Nuclrn2 uclears resetn vss vss nmos_slvt nfin=2

* Up set delay. The set edge is held back by a capacitor scaled with cscale, which
* slows it most at ss and least at ff, so the overlap (reset delay minus set delay)
* spreads less over the corners than a plain gate delay would. With 0.9 fF the set
* delay is 21 ps at ss, 14 ps at tt and 10 ps at ff.
Nudlyn1 uslow useta vss vss nmos_slvt nfin=2
Nudlyp1 uslow useta vdd vdd pmos_slvt nfin=2
Cd_uslow uslow vss {0.9f*cscale}
Nudlyn2 usetd uslow vss vss nmos_slvt nfin=3
Nudlyp2 usetd uslow vdd vdd pmos_slvt nfin=3

* up state, low while up is asserted, 6-fin stack for a sharp set edge at ss
Nustp1 upstate usetd vdd vdd pmos_slvt nfin=3
Nustp2 upstate ulatch vdd vdd pmos_slvt nfin=3
Nustp3 upstate resetn vdd vdd pmos_slvt nfin=3
Nustn1 upstate usetd upstates1 vss nmos_slvt nfin=6
Nustn2 upstates1 ulatch upstates2 vss nmos_slvt nfin=6
Nustn3 upstates2 resetn vss vss nmos_slvt nfin=6

* down edge gate, sized as up
Ndsetp1 dseta fbn vdd vdd pmos_slvt nfin=1
Ndsetp2 dseta dnstate vdd vdd pmos_slvt nfin=1
Ndsetn1 dseta fbn dsetas vss nmos_slvt nfin=2
Ndsetn2 dsetas dnstate vss vss nmos_slvt nfin=2

* down latch, sized as up
Ndlatp1 dlatch dseta vdd vdd pmos_slvt nfin=1
Ndlatp2 dlatch dclear vdd vdd pmos_slvt nfin=1
Ndlatn1 dlatch dseta dlatchs vss nmos_slvt nfin=2
Ndlatn2 dlatchs dclear vss vss nmos_slvt nfin=2
Ndclrp1 dclear dlatch vdd vdd pmos_slvt nfin=1
Ndclrp2 dclear resetn vdd vdd pmos_slvt nfin=1
Ndclrn1 dclear dlatch dclears vss nmos_slvt nfin=2
Ndclrn2 dclears resetn vss vss nmos_slvt nfin=2

* down set delay, sized as up
Nddlyn1 dslow dseta vss vss nmos_slvt nfin=2
Nddlyp1 dslow dseta vdd vdd pmos_slvt nfin=2
Cd_dslow dslow vss {0.9f*cscale}
Nddlyn2 dsetd dslow vss vss nmos_slvt nfin=3
Nddlyp2 dsetd dslow vdd vdd pmos_slvt nfin=3

* down state, sized as up
Ndstp1 dnstate dsetd vdd vdd pmos_slvt nfin=3
Ndstp2 dnstate dlatch vdd vdd pmos_slvt nfin=3
Ndstp3 dnstate resetn vdd vdd pmos_slvt nfin=3
Ndstn1 dnstate dsetd dnstates1 vss nmos_slvt nfin=6
Ndstn2 dnstates1 dlatch dnstates2 vss nmos_slvt nfin=6
Ndstn3 dnstates2 resetn vss vss nmos_slvt nfin=6

* Reset detect, low when both edges are latched. The up and down inputs alternate
* down the 4-fin stack so that neither side arrives on a faster position.
Nbothp1 both useta vdd vdd pmos_slvt nfin=1
Nbothp2 both ulatch vdd vdd pmos_slvt nfin=1
Nbothp3 both dseta vdd vdd pmos_slvt nfin=1
Nbothp4 both dlatch vdd vdd pmos_slvt nfin=1
Nbothn1 both useta boths1 vss nmos_slvt nfin=4
Nbothn2 boths1 dseta boths2 vss nmos_slvt nfin=4
Nbothn3 boths2 ulatch boths3 vss nmos_slvt nfin=4
Nbothn4 boths3 dlatch vss vss nmos_slvt nfin=4

* reset delay, three 1-fin slvt stages: slvt spreads least over the corners
Ndly1n delay1 both vss vss nmos_slvt nfin=1
Ndly1p delay1 both vdd vdd pmos_slvt nfin=1
Ndly2n delay2 delay1 vss vss nmos_slvt nfin=1
Ndly2p delay2 delay1 vdd vdd pmos_slvt nfin=1
Ndly3n delay3 delay2 vss vss nmos_slvt nfin=1
Ndly3p delay3 delay2 vdd vdd pmos_slvt nfin=1

* reset and hold, 2-fin pull-down and 4-fin stacked pull-up drive 24 fins of gates
Nrstn1 resetn delay3 vss vss nmos_slvt nfin=2
Nrstn2 resetn hold vss vss nmos_slvt nfin=2
Nrstp1 resetn delay3 resetns vdd pmos_slvt nfin=4
Nrstp2 resetns hold vdd vdd pmos_slvt nfin=4

* Up outputs. Both 8-fin drivers give about 10 ps edges into 3 fF at tt. The
* always-on pass gate stands in for the extra inverter of the up path, so up and
* upb cross within 2 ps.
Nudrvn updrive upstate vss vss nmos_slvt nfin=6
Nudrvp updrive upstate vdd vdd pmos_slvt nfin=6
Numidn upmid updrive vss vss nmos_slvt nfin=4
Numidp upmid updrive vdd vdd pmos_slvt nfin=4
Nuoutn up upmid vss vss nmos_slvt nfin=8
Nuoutp up upmid vdd vdd pmos_slvt nfin=8
Nupasn uppass vdd updrive vss nmos_slvt nfin=3
Nupasp uppass vss updrive vdd pmos_slvt nfin=3
Nuboutn upb uppass vss vss nmos_slvt nfin=8
Nuboutp upb uppass vdd vdd pmos_slvt nfin=8

* down outputs, sized as up
Nddrvn dndrive dnstate vss vss nmos_slvt nfin=6
Nddrvp dndrive dnstate vdd vdd pmos_slvt nfin=6
Ndmidn dnmid dndrive vss vss nmos_slvt nfin=4
Ndmidp dnmid dndrive vdd vdd pmos_slvt nfin=4
Ndoutn dn dnmid vss vss nmos_slvt nfin=8
Ndoutp dn dnmid vdd vdd pmos_slvt nfin=8
Ndpasn dnpass vdd dndrive vss nmos_slvt nfin=3
Ndpasp dnpass vss dndrive vdd pmos_slvt nfin=3
Ndboutn dnb dnpass vss vss nmos_slvt nfin=8
Ndboutp dnb dnpass vdd vdd pmos_slvt nfin=8

* wire load
Cw_refn refn vss {cwire}
Cw_fbn fbn vss {cwire}
Cw_useta useta vss {cwire}
Cw_usetas usetas vss {cwire}
Cw_ulatch ulatch vss {cwire}
Cw_ulatchs ulatchs vss {cwire}
Cw_uclear uclear vss {cwire}
Cw_uclears uclears vss {cwire}
Cw_uslow uslow vss {cwire}
Cw_usetd usetd vss {cwire}
Cw_upstate upstate vss {cwire}
Cw_upstates1 upstates1 vss {cwire}
Cw_upstates2 upstates2 vss {cwire}
Cw_dseta dseta vss {cwire}
Cw_dsetas dsetas vss {cwire}
Cw_dlatch dlatch vss {cwire}
Cw_dlatchs dlatchs vss {cwire}
Cw_dclear dclear vss {cwire}
Cw_dclears dclears vss {cwire}
Cw_dslow dslow vss {cwire}
Cw_dsetd dsetd vss {cwire}
Cw_dnstate dnstate vss {cwire}
Cw_dnstates1 dnstates1 vss {cwire}
Cw_dnstates2 dnstates2 vss {cwire}
Cw_both both vss {cwire}
Cw_boths1 boths1 vss {cwire}
Cw_boths2 boths2 vss {cwire}
Cw_boths3 boths3 vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_delay3 delay3 vss {cwire}
Cw_resetn resetn vss {cwire}
Cw_resetns resetns vss {cwire}
Cw_updrive updrive vss {cwire}
Cw_upmid upmid vss {cwire}
Cw_uppass uppass vss {cwire}
Cw_dndrive dndrive vss {cwire}
Cw_dnmid dnmid vss {cwire}
Cw_dnpass dnpass vss {cwire}
.ends
