* phase-frequency detector
.subckt pfd vdd vss ref fb hold up upb dn dnb

* The overlap at coincident edges is the reset delay less the set delay. The reset
* delay is mostly gate delay and the set delay mostly a capacitor that follows cscale,
* so the set delay grows more at ss and less at ff and the overlap stays near 20 ps at
* every corner. Every node on either path carries far more device capacitance than
* wire, and the wire that is left adds about as much to the set path as to the reset
* path, so doubled wire moves the overlap by well under a picosecond.

* up arm, high while ref is low and no edge is pending
Nuarmn1 uarm ref vss vss nmos_slvt nfin=1 $ ref sees one small gate
Nuarmn2 uarm useen vss vss nmos_slvt nfin=1 $ the fall from ref is the common start of both paths
Nuarmp1 uarms ref vdd vdd pmos_slvt nfin=1 $ arming has half a period to spare
Nuarmp2 uarm useen uarms vdd pmos_slvt nfin=1 $ arming has half a period to spare

* up edge seen, undelayed, for the reset detect and the arm lockout
Nuseenn1 useen uarm vss vss nmos_slvt nfin=4 $ clears the flag after the reset
Nuseenn2 useen ulatch vss vss nmos_slvt nfin=4 $ clears the flag after the reset
Nuseenp1 useens ulatch vdd vdd pmos_slvt nfin=12 $ stacked rise starts the reset, 12 fins against the wire
Nuseenp2 useen uarm useens vdd pmos_slvt nfin=12 $ stacked rise starts the reset, 12 fins against the wire

* up latch, set by the reset, cleared by the arm
Nulatn1 ulatch uarm vss vss nmos_slvt nfin=3 $ clears the latch on rearm, off the timed edges
Nulatn2 ulatch uclear vss vss nmos_slvt nfin=3 $ as Nulatn1
Nulatp1 ulatchs uarm vdd vdd pmos_slvt nfin=12 $ stacked rise on the reset path
Nulatp2 ulatch uclear ulatchs vdd pmos_slvt nfin=12 $ stacked rise on the reset path
Nuclrn1 uclear ulatch vss vss nmos_slvt nfin=3 $ holds the latch
Nuclrn2 uclear reset vss vss nmos_slvt nfin=6 $ fall on the reset path
Nuclrp1 uclears reset vdd vdd pmos_slvt nfin=8 $ releases after the reset, off the timed edge
Nuclrp2 uclear ulatch uclears vdd pmos_slvt nfin=8 $ releases after the reset, off the timed edge

* Up set delay. A 2-fin pull-up charges 2.55 fF, over three times the wire and gate
* load on the node. The 4-fin pull-down rearms it before the latch lets go after ref
* falls. With 2 fins that race left a 0.17 V bump on upstate at ss.
Nuslown uslow uarm vss vss nmos_slvt nfin=4 $ fast rearm, see above
Nuslowp uslow uarm vdd vdd pmos_slvt nfin=2 $ sets the ramp with Cd_uslow
Cd_uslow uslow vss {2.55f*cscale}
Nusetdn usetd uslow vss vss nmos_slvt nfin=4 $ squares the ramp
Nusetdp usetd uslow vdd vdd pmos_slvt nfin=4 $ squares the ramp

* Up state, high while up is asserted. The latch resets it directly, so the reset
* edge does not depend on how far the delay node has ramped.
Nustn1 upstate usetd vss vss nmos_slvt nfin=2 $ only holds the state low while armed
Nustn2 upstate ulatch vss vss nmos_slvt nfin=12 $ reset edge into 24 fins of output gates
Nustp1 upstates ulatch vdd vdd pmos_slvt nfin=8 $ stacked set edge into the output gates
Nustp2 upstate usetd upstates vdd pmos_slvt nfin=8 $ stacked set edge into the output gates

* Up outputs into the pump switch drivers. upb is driven straight from the state and
* up through one more stage, so both cross within a few picoseconds.
Nuboutn upb upstate vss vss nmos_slvt nfin=6 $ one stage to upb
Nuboutp upb upstate vdd vdd pmos_slvt nfin=6 $ one stage to upb
Nupmidn upmid upstate vss vss nmos_slvt nfin=5 $ first of two stages to up
Nupmidp upmid upstate vdd vdd pmos_slvt nfin=7 $ first of two stages to up
Nuoutn up upmid vss vss nmos_slvt nfin=10 $ up driver
Nuoutp up upmid vdd vdd pmos_slvt nfin=12 $ up driver

* down arm, sized as up
Ndarmn1 darm fb vss vss nmos_slvt nfin=1
Ndarmn2 darm dseen vss vss nmos_slvt nfin=1
Ndarmp1 darms fb vdd vdd pmos_slvt nfin=1
Ndarmp2 darm dseen darms vdd pmos_slvt nfin=1

* down edge seen, sized as up
Ndseenn1 dseen darm vss vss nmos_slvt nfin=4
Ndseenn2 dseen dlatch vss vss nmos_slvt nfin=4
Ndseenp1 dseens dlatch vdd vdd pmos_slvt nfin=12
Ndseenp2 dseen darm dseens vdd pmos_slvt nfin=12

* down latch, sized as up
Ndlatn1 dlatch darm vss vss nmos_slvt nfin=3
Ndlatn2 dlatch dclear vss vss nmos_slvt nfin=3
Ndlatp1 dlatchs darm vdd vdd pmos_slvt nfin=12
Ndlatp2 dlatch dclear dlatchs vdd pmos_slvt nfin=12
Ndclrn1 dclear dlatch vss vss nmos_slvt nfin=3
Ndclrn2 dclear reset vss vss nmos_slvt nfin=6
Ndclrp1 dclears reset vdd vdd pmos_slvt nfin=8
Ndclrp2 dclear dlatch dclears vdd pmos_slvt nfin=8

* down set delay, sized as up
Ndslown dslow darm vss vss nmos_slvt nfin=4
Ndslowp dslow darm vdd vdd pmos_slvt nfin=2
Cd_dslow dslow vss {2.55f*cscale}
Ndsetdn dsetd dslow vss vss nmos_slvt nfin=4
Ndsetdp dsetd dslow vdd vdd pmos_slvt nfin=4

* down state, sized as up
Ndstn1 dnstate dsetd vss vss nmos_slvt nfin=2
Ndstn2 dnstate dlatch vss vss nmos_slvt nfin=12
Ndstp1 dnstates dlatch vdd vdd pmos_slvt nfin=8
Ndstp2 dnstate dsetd dnstates vdd pmos_slvt nfin=8

* down outputs, sized as up
Ndboutn dnb dnstate vss vss nmos_slvt nfin=6
Ndboutp dnb dnstate vdd vdd pmos_slvt nfin=6
Ndnmidn dnmid dnstate vss vss nmos_slvt nfin=5
Ndnmidp dnmid dnstate vdd vdd pmos_slvt nfin=7
Ndoutn dn dnmid vss vss nmos_slvt nfin=10
Ndoutp dn dnmid vdd vdd pmos_slvt nfin=12

* reset detect, low when both edges are seen or hold is high
Nbothn1 both useen boths vss nmos_slvt nfin=12 $ stacked fall on the reset path
Nbothn2 boths dseen vss vss nmos_slvt nfin=12 $ stacked fall on the reset path
Nbothn3 both hold vss vss nmos_slvt nfin=2 $ hold is static
Nbothp1 bothp useen vdd vdd pmos_slvt nfin=12 $ releases after the reset
Nbothp2 bothp dseen vdd vdd pmos_slvt nfin=12 $ releases after the reset
Nbothp3 both hold bothp vdd pmos_slvt nfin=12 $ in series with the pair above

* Reset delay. A 3-fin inverter drives the 128 fins of gate of the next one, about
* 8 fF against 0.15 fF of wire. Gate capacitance keeps this delay a gate delay over
* the corners, which the set delay's capacitor then cancels.
Nrrampn rramp both vss vss nmos_slvt nfin=3 $ ends the reset pulse
Nrrampp rramp both vdd vdd pmos_slvt nfin=3 $ sets the reset delay with the load below
Nresetbn resetb rramp vss vss nmos_slvt nfin=64 $ gate is the delay load
Nresetbp resetb rramp vdd vdd pmos_slvt nfin=64 $ gate is the delay load
Nresetn reset resetb vss vss nmos_slvt nfin=16 $ two clear gates, 28 fins
Nresetp reset resetb vdd vdd pmos_slvt nfin=16 $ two clear gates, 28 fins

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
Cw_rramp rramp vss {cwire*wirescale}
Cw_resetb resetb vss {cwire*wirescale}
Cw_reset reset vss {cwire*wirescale}
.ends
