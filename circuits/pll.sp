* bident-ring top level
.subckt pll vdd vss ref hold b0 b1 b2 b3 t0 t1 t2 m0 m1 m2 clk_out fb vi_lo vi_hi

* bias, detector and pumps
xbias vdd vss ibp vlow hold bias
xpfd vdd vss ref fb hold up upb dn dnb pfd
xcpi vdd vss up upb dn dnb hold vlow itrk t0 t1 t2 vi cp_int
xcpp vdd vss up upb dn dnb itrk t0 t1 t2 vr cp_prop

* control sources into vr
xvi2i vdd vss vi ibp vr itrk vi2i
xbands vdd vss b0 b1 b2 b3 ibp vr itrk bands

* oscillator and restorers
* Each ring node drives one restorer so the three stages see the same load.
xring vdd vss vr p1 p2 p3 ring
xrs1 vdd vss p1 r1 restore
xrs2 vdd vss p2 r2 restore
xrs3 vdd vss p3 r3 restore

* vi window comparators on the reference, read by the logic as vi_lo and vi_hi
xwin vdd vss ref vi vi_lo vi_hi viwin

* dividers and output
xdiv2 vdd vss r2 q qb div2
xdivm vdd vss q m0 m1 m2 fb divm
xout vdd vss r1 clk_out outbuf

* loop capacitors
CI vi vss {5p*cscale} $ integral zero near 1.2 MHz: settles a cold start within 3 us at ss, peaking under 2 dB
Cvr vr vss {5p*cscale} $ supply pole above 250 MHz with the ring's 12 mS at 3.5 GHz, ss and 125 C

* wire load
Cw_ibp ibp vss {cwire*wirescale}
Cw_vlow vlow vss {cwire*wirescale}
Cw_up up vss {cwire*wirescale}
Cw_upb upb vss {cwire*wirescale}
Cw_dn dn vss {cwire*wirescale}
Cw_dnb dnb vss {cwire*wirescale}
Cw_itrk itrk vss {cwire*wirescale}
Cw_vi vi vss {cwire*wirescale}
Cw_vr vr vss {cwire*wirescale}
Cw_p1 p1 vss {cwire*wirescale}
Cw_p2 p2 vss {cwire*wirescale}
Cw_p3 p3 vss {cwire*wirescale}
Cw_r1 r1 vss {cwire*wirescale}
Cw_r2 r2 vss {cwire*wirescale}
Cw_r3 r3 vss {cwire*wirescale}
Cw_q q vss {cwire*wirescale}
Cw_qb qb vss {cwire*wirescale}
.ends pll
