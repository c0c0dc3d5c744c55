* phase-frequency detector
.subckt pfd vdd vss ref fb hold up upb dn dnb

* Up arm, high while ref is low and no edge is pending. A 1-fin NOR2, so ref sees one
* small gate load. Arming follows a falling ref with half a period to spare, so the
* stacked 1-fin pull-up is enough.
Nuarmn1 uarm ref vss vss nmos_slvt nfin=1
Nuarmn2 uarm useen vss vss nmos_slvt nfin=1
Nuarmp1 uarms ref vdd vdd pmos_slvt nfin=1
Nuarmp2 uarm useen uarms vdd pmos_slvt nfin=1

* up edge seen, undelayed, for the reset detect and the arm lockout
* (1-fin pull-downs, 2-fin stacked pull-up for the edge that starts the reset)
Nuseenn1 useen uarm vss vss nmos_slvt nfin=1
Nuseenn2 useen ulatch vss vss nmos_slvt nfin=1
Nuseenp1 useens ulatch vdd vdd pmos_slvt nfin=2
Nuseenp2 useen uarm useens vdd pmos_slvt nfin=2

* up latch, 1-fin pull-downs, 2-fin stacked pull-ups for the edges in the reset loop
Nulatn1 ulatch uarm vss vss nmos_slvt nfin=1
Nulatn2 ulatch uclear vss vss nmos_slvt nfin=1
Nulatp1 ulatchs uarm vdd vdd pmos_slvt nfin=2
Nulatp2 ulatch uclear ulatchs vdd pmos_slvt nfin=2
Nuclrn1 uclear ulatch vss vss nmos_slvt nfin=1
Nuclrn2 uclear reset vss vss nmos_slvt nfin=1
Nuclrp1 uclears reset vdd vdd pmos_slvt nfin=2
Nuclrp2 uclear ulatch uclears vdd pmos_slvt nfin=2

* Up set delay. The 1-fin pull-up charges a capacitor that follows cscale, so the set
* edge is held back most at ss and least at ff, and the overlap (reset delay less set
* delay) spreads less over the corners than a gate delay would. The 2-fin pull-down
* rearms it quickly, and the 2-fin inverter squares the ramp before the state gate.
Nuslown uslow uarm vss vss nmos_slvt nfin=2
Nuslowp uslow uarm vdd vdd pmos_slvt nfin=1
Cd_uslow uslow vss {0.6f*cscale}
Nusetdn usetd uslow vss vss nmos_slvt nfin=2
Nusetdp usetd uslow vdd vdd pmos_slvt nfin=2

* Up state, high while up is asserted, 2-fin pull-downs and 4-fin stacked pull-up for
* 30 fins of driver gates. The latch resets it directly, so the reset edge does not
* depend on how far the delay node has ramped.
Nustn1 upstate usetd vss vss nmos_slvt nfin=2
Nustn2 upstate ulatch vss vss nmos_slvt nfin=2
Nustp1 upstates ulatch vdd vdd pmos_slvt nfin=4
Nustp2 upstate usetd upstates vdd pmos_slvt nfin=4

* Up outputs into the 3 fF pump switches. upb is driven straight from the state by
* 6 fins and up through a 5/7-fin stage into a 10/12-fin driver, so both cross within
* 2.5 ps and a short pulse still swings the whole rail on both.
Nuboutn upb upstate vss vss nmos_slvt nfin=6
Nuboutp upb upstate vdd vdd pmos_slvt nfin=6
Numidn upmid upstate vss vss nmos_slvt nfin=5
Numidp upmid upstate vdd vdd pmos_slvt nfin=7
Nuoutn up upmid vss vss nmos_slvt nfin=10
Nuoutp up upmid vdd vdd pmos_slvt nfin=12

* down arm, sized as up
Ndarmn1 darm fb vss vss nmos_slvt nfin=1
Ndarmn2 darm dseen vss vss nmos_slvt nfin=1
Ndarmp1 darms fb vdd vdd pmos_slvt nfin=1
Ndarmp2 darm dseen darms vdd pmos_slvt nfin=1

* down edge seen, sized as up
Ndseenn1 dseen darm vss vss nmos_slvt nfin=1
Ndseenn2 dseen dlatch vss vss nmos_slvt nfin=1
Ndseenp1 dseens dlatch vdd vdd pmos_slvt nfin=2
Ndseenp2 dseen darm dseens vdd pmos_slvt nfin=2

* down latch, sized as up
Ndlatn1 dlatch darm vss vss nmos_slvt nfin=1
Ndlatn2 dlatch dclear vss vss nmos_slvt nfin=1
Ndlatp1 dlatchs darm vdd vdd pmos_slvt nfin=2
Ndlatp2 dlatch dclear dlatchs vdd pmos_slvt nfin=2
Ndclrn1 dclear dlatch vss vss nmos_slvt nfin=1
Ndclrn2 dclear reset vss vss nmos_slvt nfin=1
Ndclrp1 dclears reset vdd vdd pmos_slvt nfin=2
Ndclrp2 dclear dlatch dclears vdd pmos_slvt nfin=2

* down set delay, sized as up
Ndslown dslow darm vss vss nmos_slvt nfin=2
Ndslowp dslow darm vdd vdd pmos_slvt nfin=1
Cd_dslow dslow vss {0.6f*cscale}
Ndsetdn dsetd dslow vss vss nmos_slvt nfin=2
Ndsetdp dsetd dslow vdd vdd pmos_slvt nfin=2

* down state, sized as up
Ndstn1 dnstate dsetd vss vss nmos_slvt nfin=2
Ndstn2 dnstate dlatch vss vss nmos_slvt nfin=2
Ndstp1 dnstates dlatch vdd vdd pmos_slvt nfin=4
Ndstp2 dnstate dsetd dnstates vdd pmos_slvt nfin=4

* down outputs, sized as up
Ndboutn dnb dnstate vss vss nmos_slvt nfin=6
Ndboutp dnb dnstate vdd vdd pmos_slvt nfin=6
Ndmidn dnmid dnstate vss vss nmos_slvt nfin=5
Ndmidp dnmid dnstate vdd vdd pmos_slvt nfin=7
Ndoutn dn dnmid vss vss nmos_slvt nfin=10
Ndoutp dn dnmid vdd vdd pmos_slvt nfin=12

* Reset detect, low when both edges are seen or hold is high. The two edge inputs get
* 2 fins so the stacked pull-down matches a 1-fin inverter. Hold is static, so its
* pull-down is 1 fin and its 2-fin pull-up matches the stack above it.
Nbothn1 both useen boths vss nmos_slvt nfin=2
Nbothn2 boths dseen vss vss nmos_slvt nfin=2
Nbothn3 both hold vss vss nmos_slvt nfin=1
Nbothp1 bothp useen vdd vdd pmos_slvt nfin=2
Nbothp2 bothp dseen vdd vdd pmos_slvt nfin=2
Nbothp3 both hold bothp vdd pmos_slvt nfin=2

* reset driver, 2 fins for the two clear gates and their wire
Nrstn reset both vss vss nmos_slvt nfin=2
Nrstp reset both vdd vdd pmos_slvt nfin=2

* wire load
Cw_uarm uarm vss {cwire*wirescale}
Cw_uarms uarms vss {cwire*wirescale}
Cw_useen useen vss {cwire*wirescale}
Cw_useens useens vss {cwire*wirescale}
Cw_ulatch ulatch vss {cwire*wirescale}
Cw_ulatchs ulatchs vss {cwire*wirescale}
Cw_uclear uclear vss {cwire*wirescale}
Cw_uclears uclears vss {cwire*wirescale}
Cw_uslow uslow vss {cwire*wirescale}
Cw_usetd usetd vss {cwire*wirescale}
Cw_upstate upstate vss {cwire*wirescale}
Cw_upstates upstates vss {cwire*wirescale}
Cw_upmid upmid vss {cwire*wirescale}
Cw_darm darm vss {cwire*wirescale}
Cw_darms darms vss {cwire*wirescale}
Cw_dseen dseen vss {cwire*wirescale}
Cw_dseens dseens vss {cwire*wirescale}
Cw_dlatch dlatch vss {cwire*wirescale}
Cw_dlatchs dlatchs vss {cwire*wirescale}
Cw_dclear dclear vss {cwire*wirescale}
Cw_dclears dclears vss {cwire*wirescale}
Cw_dslow dslow vss {cwire*wirescale}
Cw_dsetd dsetd vss {cwire*wirescale}
Cw_dnstate dnstate vss {cwire*wirescale}
Cw_dnstates dnstates vss {cwire*wirescale}
Cw_dnmid dnmid vss {cwire*wirescale}
Cw_both both vss {cwire*wirescale}
Cw_boths boths vss {cwire*wirescale}
Cw_bothp bothp vss {cwire*wirescale}
Cw_reset reset vss {cwire*wirescale}
.ends
