* complementary degenerated control source
.subckt vi2i vdd vss vi ibp vr itrk

* Two degenerated inputs share the window. The NMOS branch gains as vi rises
* and the PMOS branch fades, so their sum varies less than either branch. In DC
* sweeps over 0.2 V to vdd - 0.2 V (band 8) gvi still moves 1.66 times at tt
* and 1.79 times at ff and -40 C. Both resistors follow rscale like the bias
* resistor, so gvi tracks the legs.

* nmos branch into diode a
Nnin a vi sn vss nmos_slvt nfin=64 $ 0.03 to 0.23 mA over the window
Rn sn vss {0.85k*rscale} $ degeneration, sets gvi so every band spans its step and a count
Npa1 a a xa vdd pmos_slvt nfin=32 $ diode, 7 uA a fin at the top
Npa2 xa a vdd vdd pmos_slvt nfin=32 $ stacked twin

* pmos branch into diode b
Npin b vi sp vdd pmos_slvt nfin=64 $ 0.22 to 0.03 mA over the window
Rp sp vdd {0.85k*rscale} $ degeneration, mirror image of Rn
Nnb1 b b xb vss nmos_slvt nfin=32 $ diode
Nnb2 xb b vss vss nmos_slvt nfin=32 $ stacked twin

* output into vr: Ic + In - Ip
Npo1 xo a vdd vdd pmos_slvt nfin=32 $ 1:1 copy of In
Npo2 vr a xo vdd pmos_slvt nfin=32 $ stacked twin
Nno1 vr b xn vss nmos_slvt nfin=32 $ 1:1 copy of Ip, pulled out of vr
Nno2 xn b vss vss nmos_slvt nfin=32 $ stacked twin
Npc1 xc ibp vdd vdd pmos_slvt nfin=64 $ Ic = 4 bias units, 0.2 mA, above Ip at vi = 0.2 V
Npc2 vr ibp xc vdd pmos_slvt nfin=64 $ stacked twin

* 1/32 copies into itrk
Npt1 xt a vdd vdd pmos_slvt nfin=1 $ In/32
Npt2 itrk a xt vdd pmos_slvt nfin=1 $ stacked twin
Nnt1 itrk b xnt vss nmos_slvt nfin=1 $ Ip/32 out of itrk
Nnt2 xnt b vss vss nmos_slvt nfin=1 $ stacked twin
Npct1 xct ibp vdd vdd pmos_slvt nfin=2 $ Ic/32
Npct2 itrk ibp xct vdd pmos_slvt nfin=2 $ stacked twin

* wire load
Cw_a a vss {cwire*wirescale}
Cw_b b vss {cwire*wirescale}
Cw_sn sn vss {cwire*wirescale}
Cw_sp sp vss {cwire*wirescale}
Cw_xa xa vss {cwire*wirescale}
Cw_xb xb vss {cwire*wirescale}
Cw_xo xo vss {cwire*wirescale}
Cw_xn xn vss {cwire*wirescale}
Cw_xc xc vss {cwire*wirescale}
Cw_xt xt vss {cwire*wirescale}
Cw_xnt xnt vss {cwire*wirescale}
Cw_xct xct vss {cwire*wirescale}
.ends vi2i
