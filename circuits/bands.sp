* band current legs with tracking copies
.subckt bands vdd vss b0 b1 b2 b3 ibp vr itrk

* bit inverters
Nni0 bb0 b0 vss vss nmos_lvt nfin=2 $ static control, minimum useful size
Npi0 bb0 b0 vdd vdd pmos_lvt nfin=2 $ static control
Nni1 bb1 b1 vss vss nmos_lvt nfin=2 $ static control
Npi1 bb1 b1 vdd vdd pmos_lvt nfin=2 $ static control
Nni2 bb2 b2 vss vss nmos_lvt nfin=2 $ static control
Npi2 bb2 b2 vdd vdd pmos_lvt nfin=2 $ static control
Nni3 bb3 b3 vss vss nmos_lvt nfin=2 $ static control
Npi3 bb3 b3 vdd vdd pmos_lvt nfin=2 $ static control

* Legs copy the 16-fin bias diode, stacked twice like it, so one unit of
* 16 fins carries Iref (49 uA at tt). Each leg has a copy of 1/32 of its fins into
* itrk behind a switch of its own, so itrk follows the band current exactly.

* base leg, 8 units (0.39 mA)
Npb1 xb ibp vdd vdd pmos_slvt nfin=128 $ 8 units
Npb2 yb ibp xb vdd pmos_slvt nfin=128 $ stacked twin
Npb3 vr vss yb vdd pmos_slvt nfin=128 $ always-on switch, matches the bit legs
Npbc1 xbc ibp vdd vdd pmos_slvt nfin=4 $ 1/32 copy
Npbc2 ybc ibp xbc vdd pmos_slvt nfin=4 $ stacked twin
Npbc3 itrk vss ybc vdd pmos_slvt nfin=4 $ always-on switch

* bit 0, 4 units (0.2 mA): half the vi2i span at tt, for about 50 % band overlap
Np01 x0 ibp vdd vdd pmos_slvt nfin=64 $ 4 units
Np02 y0 ibp x0 vdd pmos_slvt nfin=64 $ stacked twin
Np03 vr bb0 y0 vdd pmos_slvt nfin=64 $ switch, 40 mV drop
Np0c1 x0c ibp vdd vdd pmos_slvt nfin=2 $ 1/32 copy
Np0c2 y0c ibp x0c vdd pmos_slvt nfin=2 $ stacked twin
Np0c3 itrk bb0 y0c vdd pmos_slvt nfin=2 $ switch

* bit 1, 8 units
Np11 x1 ibp vdd vdd pmos_slvt nfin=128 $ 8 units
Np12 y1 ibp x1 vdd pmos_slvt nfin=128 $ stacked twin
Np13 vr bb1 y1 vdd pmos_slvt nfin=128 $ switch
Np1c1 x1c ibp vdd vdd pmos_slvt nfin=4 $ 1/32 copy
Np1c2 y1c ibp x1c vdd pmos_slvt nfin=4 $ stacked twin
Np1c3 itrk bb1 y1c vdd pmos_slvt nfin=4 $ switch

* bit 2, 16 units
Np21 x2 ibp vdd vdd pmos_slvt nfin=256 $ 16 units
Np22 y2 ibp x2 vdd pmos_slvt nfin=256 $ stacked twin
Np23 vr bb2 y2 vdd pmos_slvt nfin=256 $ switch
Np2c1 x2c ibp vdd vdd pmos_slvt nfin=8 $ 1/32 copy
Np2c2 y2c ibp x2c vdd pmos_slvt nfin=8 $ stacked twin
Np2c3 itrk bb2 y2c vdd pmos_slvt nfin=8 $ switch

* bit 3, 32 units
Np31 x3 ibp vdd vdd pmos_slvt nfin=512 $ 32 units
Np32 y3 ibp x3 vdd pmos_slvt nfin=512 $ stacked twin
Np33 vr bb3 y3 vdd pmos_slvt nfin=512 $ switch
Np3c1 x3c ibp vdd vdd pmos_slvt nfin=16 $ 1/32 copy
Np3c2 y3c ibp x3c vdd pmos_slvt nfin=16 $ stacked twin
Np3c3 itrk bb3 y3c vdd pmos_slvt nfin=16 $ switch

* wire load
Cw_bb0 bb0 vss {cwire*wirescale}
Cw_bb1 bb1 vss {cwire*wirescale}
Cw_bb2 bb2 vss {cwire*wirescale}
Cw_bb3 bb3 vss {cwire*wirescale}
Cw_xb xb vss {cwire*wirescale}
Cw_yb yb vss {cwire*wirescale}
Cw_xbc xbc vss {cwire*wirescale}
Cw_ybc ybc vss {cwire*wirescale}
Cw_x0 x0 vss {cwire*wirescale}
Cw_y0 y0 vss {cwire*wirescale}
Cw_x0c x0c vss {cwire*wirescale}
Cw_y0c y0c vss {cwire*wirescale}
Cw_x1 x1 vss {cwire*wirescale}
Cw_y1 y1 vss {cwire*wirescale}
Cw_x1c x1c vss {cwire*wirescale}
Cw_y1c y1c vss {cwire*wirescale}
Cw_x2 x2 vss {cwire*wirescale}
Cw_y2 y2 vss {cwire*wirescale}
Cw_x2c x2c vss {cwire*wirescale}
Cw_y2c y2c vss {cwire*wirescale}
Cw_x3 x3 vss {cwire*wirescale}
Cw_y3 y3 vss {cwire*wirescale}
Cw_x3c x3c vss {cwire*wirescale}
Cw_y3c y3c vss {cwire*wirescale}
.ends bands
