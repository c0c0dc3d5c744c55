* reference current, gate filter with start bypass, and vlow
.subckt bias vdd vss ibp vlow hold

* threshold-difference core
* The rvt diode and the slvt pair run at the same current density, so Rr carries
* the difference of their thresholds. That difference stays within 128 to 130 mV
* over every corner and temperature, so Iref is flat in temperature and follows
* rscale like the vi2i resistors. The PMOS mirror only copies it, so it hardly
* follows vdd. A beta multiplier would have made it PTAT instead.
* The core runs 16 times the legs' unit current (0.78 mA at tt). Its own noise
* then reaches the legs through a mirror gain of about 3 rather than 52, and the
* diode's low impedance charges Cf quickly through the bypass.
Npr1 gr gr qr vdd pmos_slvt nfin=256 $ 16 leg units at 3 uA a fin, so ibp sits where the legs expect it
Npr2 qr gr vdd vdd pmos_slvt nfin=256 $ stacked twin, as in every mirror leg
Npm1 qm gr vdd vdd pmos_slvt nfin=64 $ quarter copy into the rvt diode, saves 0.6 mA
Npm2 g gr qm vdd pmos_slvt nfin=64 $ stacked twin
Nnr1 g g xr vss nmos_rvt nfin=64 $ rvt diode, same density as the slvt pair
Nnr2 xr g vss vss nmos_rvt nfin=64 $ stacked twin
Ncas gr g xc vss nmos_slvt nfin=1024 $ cascode, 4x wide so the slvt pair keeps some drain voltage
Nns1 xc g xs vss nmos_slvt nfin=256 $ slvt side, four times the rvt diode for four times its current
Nns2 xs g s vss nmos_slvt nfin=256 $ stacked twin
Rr s vss {125*rscale} $ threshold difference over Rr gives the 0.78 mA

* supply compensation
* Rc pushes (vdd - 0.12 V)/Rc into Rr, which takes the same current out of the core.
* That cancels most of the rise of the core and the legs with vdd (about 0.03 % a mV
* left at tt), so the ring moves under 0.3 MHz a mV at 7 GHz.
Rc vdd s {3.125k*rscale} $ 0.19 mA at tt, the same share of the core as before

* start-up
* A weak current into the rvt diode removes the zero-current state. A resistor rather
* than a sensing inverter keeps the operating point easy to find at -40 C.
Rs vdd g {250k*rscale} $ 1.2 uA, 0.6 % of the rvt diode's current

* gate filter
* The corner sits near 27 kHz, far below the loop bandwidth, so the core's noise
* and Rf's own are gone by 1 MHz. Rf carries the legs' gate leakage (about 1.3 nA
* at tt and 3 nA at ss and 125 C), so it is kept to 250 kohm: ibp then sits 0.3 mV
* (1 mV at ss and 125 C) above the diode, about 0.3 % (1 %) of leg current.
* Cf sets Rf's noise into vr, 0.08 nA/rtHz at 1 MHz at ff.
Rf gr ibp {250k*rscale} $ leakage drop against noise, see above
Cf ibp vdd {24p*cscale} $ decouples to vdd, where the mirror sources sit

* start bypass
* While hold is high (start, band search, reopen) the switch shorts Rf, so ibp
* follows the diode with a time constant of about 10 ns and settles within 0.1 %
* in 110 ns at ss after a supply ramp. An NMOS alone passes the 0.32 to 0.43 V of
* ibp. Some operating points at -40 C end in NaN with this bias, and which ones
* moves with the switch's type and size; a transmission gate failed more decks than
* this NMOS. The benches try such a point again with a small shunt on every node.
Nsw gr hold ibp vss nmos_slvt nfin=128 $ about 75 ohm at tt, well under the diode's own impedance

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
