* reference current and vlow
.subckt bias vdd vss ibp vlow

* threshold-difference core
* The rvt diode and the slvt pair run at the same current and fin count, so Rr
* carries the difference of their thresholds. That difference stays within 128 to
* 130 mV over every corner and temperature, so Iref is flat in temperature and
* follows rscale like the vi2i resistors. The PMOS mirror only copies it, so it
* hardly follows vdd. A beta multiplier would have made it PTAT instead.
Npr1 gr gr qr vdd pmos_slvt nfin=16 $ unit diode, 3 uA a fin like every leg
Npr2 qr gr vdd vdd pmos_slvt nfin=16 $ stacked twin, as in every mirror leg
Npm1 qm gr vdd vdd pmos_slvt nfin=16 $ 1:1 copy into the rvt diode
Npm2 g gr qm vdd pmos_slvt nfin=16 $ stacked twin
Nnr1 g g xr vss nmos_rvt nfin=16 $ rvt diode, same density as the slvt side
Nnr2 xr g vss vss nmos_rvt nfin=16 $ stacked twin
Ncas gr g xc vss nmos_slvt nfin=64 $ cascode, 4x wide so the slvt pair keeps some drain voltage
Nns1 xc g xs vss nmos_slvt nfin=16 $ slvt side, matched to the rvt diode
Nns2 xs g s vss nmos_slvt nfin=16 $ stacked twin
Rr s vss {2.0k*rscale} $ about 49 uA at tt

* supply compensation
* Rc pushes (vdd - 0.12 V)/Rc into Rr, which takes the same current out of the core.
* That cancels most of the rise of the core and the legs with vdd (about 0.03 % a mV
* left at tt), so the ring moves under 0.3 MHz a mV at 7 GHz.
Rc vdd s {50k*rscale} $ 12 uA at tt

* start-up
* A weak current into the rvt diode removes the zero-current state. A resistor rather
* than a sensing inverter keeps the operating point easy to find at -40 C.
Rs vdd g {1meg*rscale} $ 0.3 uA, 0.6 % of Iref

* gate filter
Rf gr ibp {20k*rscale} $ with Cf: 4 MHz corner, 40 ns to settle
Cf ibp vdd {2p*cscale} $ decouples to vdd, where the mirror sources sit

* vlow divider
* An eighth of the way up the vi window is 0.24 V at 0.7 V. The 2.3 kohm source
* charges CI to vlow in about 25 ns while hold is high.
Rl1 vdd vlow {6.57k*rscale} $ 70 uA divider
Rl2 vlow vss {3.43k*rscale} $ 0.343 of vdd

* wire load
Cw_gr gr vss {cwire*wirescale}
Cw_qr qr vss {cwire*wirescale}
Cw_qm qm vss {cwire*wirescale}
Cw_g g vss {cwire*wirescale}
Cw_xr xr vss {cwire*wirescale}
Cw_xc xc vss {cwire*wirescale}
Cw_xs xs vss {cwire*wirescale}
Cw_s s vss {cwire*wirescale}
.ends bias
