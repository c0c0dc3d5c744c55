* reference current and vlow
.subckt bias vdd vss ibp vlow

* reference branch
* A diode-connected PMOS into a resistor sets (vdd - Vsg)/R, about 52 uA at tt.
* The branch has no zero-current state, so it needs no start-up circuit.
Npr1 gr gr qr vdd pmos_slvt nfin=16 $ 3 uA a fin: moderate inversion, 0.33 V Vsg
Npr2 qr gr vdd vdd pmos_slvt nfin=16 $ stacked twin, as in every mirror leg
Rr gr vss {7k*rscale} $ 52 uA at tt

* gate filter
Rf gr ibp {20k*rscale} $ with Cf: 4 MHz corner, 40 ns to settle
Cf ibp vdd {2p*cscale} $ decouples to vdd, where the mirror sources sit

* vlow divider
* An eighth of the way up the vi window is 0.24 V at 0.7 V. The 2.3 kohm source
* charges CI to vlow in about 25 ns while hold is high.
Rl1 vdd vlow {6.57k*rscale} $ 70 uA divider
Rl2 vlow vss {3.43k*rscale} $ 0.343 of vdd

* wire load
Cw_gr gr vss {cwire}
Cw_qr qr vss {cwire}
.ends bias
