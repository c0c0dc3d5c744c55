* divide by 7 + m
.subckt divm vdd vss ck m0 m1 m2 out
* Down counter q3..q0: it loads 1 m2 m1 m0 when it reaches 2 (or the stray 0) and
* counts 8 + m down to 2, so it divides by 7 + m. q3 rises only at the load, so it is
* the output. Any power-up state reaches the terminal count within 13 clocks.

* bit 0 flop, TSPC
* Minimum devices except the 2-fin evaluate stack, which pulls w low before the weak
* output stage can dip a steady high y at the clock edge.
Np0a h0a d0 vdd vdd pmos_slvt nfin=1
Np0b x0 ck h0a vdd pmos_slvt nfin=1
Nn0a x0 d0 vss vss nmos_slvt nfin=1
Np0c w0 ck vdd vdd pmos_slvt nfin=1
Nn0b w0 x0 h0b vss nmos_slvt nfin=2
Nn0c h0b ck vss vss nmos_slvt nfin=2
Np0d y0 w0 vdd vdd pmos_slvt nfin=1
Nn0d y0 ck h0c vss nmos_slvt nfin=1
Nn0e h0c w0 vss vss nmos_slvt nfin=1

* bit 1 flop, sized as bit 0
Np1a h1a d1 vdd vdd pmos_slvt nfin=1
Np1b x1 ck h1a vdd pmos_slvt nfin=1
Nn1a x1 d1 vss vss nmos_slvt nfin=1
Np1c w1 ck vdd vdd pmos_slvt nfin=1
Nn1b w1 x1 h1b vss nmos_slvt nfin=2
Nn1c h1b ck vss vss nmos_slvt nfin=2
Np1d y1 w1 vdd vdd pmos_slvt nfin=1
Nn1d y1 ck h1c vss nmos_slvt nfin=1
Nn1e h1c w1 vss vss nmos_slvt nfin=1

* bit 2 flop, sized as bit 0
Np2a h2a d2 vdd vdd pmos_slvt nfin=1
Np2b x2 ck h2a vdd pmos_slvt nfin=1
Nn2a x2 d2 vss vss nmos_slvt nfin=1
Np2c w2 ck vdd vdd pmos_slvt nfin=1
Nn2b w2 x2 h2b vss nmos_slvt nfin=2
Nn2c h2b ck vss vss nmos_slvt nfin=2
Np2d y2 w2 vdd vdd pmos_slvt nfin=1
Nn2d y2 ck h2c vss nmos_slvt nfin=1
Nn2e h2c w2 vss vss nmos_slvt nfin=1

* bit 3 flop, sized as bit 0
Np3a h3a d3 vdd vdd pmos_slvt nfin=1
Np3b x3 ck h3a vdd pmos_slvt nfin=1
Nn3a x3 d3 vss vss nmos_slvt nfin=1
Np3c w3 ck vdd vdd pmos_slvt nfin=1
Nn3b w3 x3 h3b vss nmos_slvt nfin=2
Nn3c h3b ck vss vss nmos_slvt nfin=2
Np3d y3 w3 vdd vdd pmos_slvt nfin=1
Nn3d y3 ck h3c vss nmos_slvt nfin=1
Nn3e h3c w3 vss vss nmos_slvt nfin=1

* static copies of the state, 1 fin for two or three gate loads each
Nns0 q0 y0 vss vss nmos_slvt nfin=1
Nps0 q0 y0 vdd vdd pmos_slvt nfin=1
Nns1 q1 y1 vss vss nmos_slvt nfin=1
Nps1 q1 y1 vdd vdd pmos_slvt nfin=1
Nns2 q2 y2 vss vss nmos_slvt nfin=1
Nps2 q2 y2 vdd vdd pmos_slvt nfin=1
Nns3 q3b y3 vss vss nmos_slvt nfin=1
Nps3 q3b y3 vdd vdd pmos_slvt nfin=1
Nnb0 q0b q0 vss vss nmos_slvt nfin=1
Npb0 q0b q0 vdd vdd pmos_slvt nfin=1
Nnb1 q1b q1 vss vss nmos_slvt nfin=1
Npb1 q1b q1 vdd vdd pmos_slvt nfin=1
Nnb2 q2b q2 vss vss nmos_slvt nfin=1
Npb2 q2b q2 vdd vdd pmos_slvt nfin=1
* output driver, 2 fins for the detector input and its wire
Nno out q3b vss vss nmos_slvt nfin=2
Npo out q3b vdd vdd pmos_slvt nfin=2

* terminal count, on the critical path, so the NAND stack and inverter get 2 fins
Nntc1 tcb q3b htc1 vss nmos_slvt nfin=2
Nntc2 htc1 q2b htc2 vss nmos_slvt nfin=2
Nntc3 htc2 q0b vss vss nmos_slvt nfin=2
Nptc1 tcb q3b vdd vdd pmos_slvt nfin=1
Nptc2 tcb q2b vdd vdd pmos_slvt nfin=1
Nptc3 tcb q0b vdd vdd pmos_slvt nfin=1
Nntc tc tcb vss vss nmos_slvt nfin=2
Nptc tc tcb vdd vdd pmos_slvt nfin=2

* borrow into bit 2 (z) and any of bits 2..0 set (any), 1 fin off the critical path
Nnz1 zb q1b hz vss nmos_slvt nfin=1
Nnz2 hz q0b vss vss nmos_slvt nfin=1
Npz1 zb q1b vdd vdd pmos_slvt nfin=1
Npz2 zb q0b vdd vdd pmos_slvt nfin=1
Nnz z zb vss vss nmos_slvt nfin=1
Npz z zb vdd vdd pmos_slvt nfin=1
Nnany1 any q2b hany vss nmos_slvt nfin=1
Nnany2 hany z vss vss nmos_slvt nfin=1
Npany1 any q2b vdd vdd pmos_slvt nfin=1
Npany2 any z vdd vdd pmos_slvt nfin=1

* next state, 1-fin transmission gates driving one flop input each
Nnm0a m0 tc d0 vss nmos_slvt nfin=1
Npm0a m0 tcb d0 vdd pmos_slvt nfin=1
Nnm0b q0b tcb d0 vss nmos_slvt nfin=1
Npm0b q0b tc d0 vdd pmos_slvt nfin=1
Nnx1a q1 q0 u1 vss nmos_slvt nfin=1
Npx1a q1 q0b u1 vdd pmos_slvt nfin=1
Nnx1b q1b q0b u1 vss nmos_slvt nfin=1
Npx1b q1b q0 u1 vdd pmos_slvt nfin=1
Nnm1a m1 tc d1 vss nmos_slvt nfin=1
Npm1a m1 tcb d1 vdd pmos_slvt nfin=1
Nnm1b u1 tcb d1 vss nmos_slvt nfin=1
Npm1b u1 tc d1 vdd pmos_slvt nfin=1
Nnx2a q2b z u2 vss nmos_slvt nfin=1
Npx2a q2b zb u2 vdd pmos_slvt nfin=1
Nnx2b q2 zb u2 vss nmos_slvt nfin=1
Npx2b q2 z u2 vdd pmos_slvt nfin=1
Nnm2a m2 tc d2 vss nmos_slvt nfin=1
Npm2a m2 tcb d2 vdd pmos_slvt nfin=1
Nnm2b u2 tcb d2 vss nmos_slvt nfin=1
Npm2b u2 tc d2 vdd pmos_slvt nfin=1
* bit 3 holds its complement, d3 = not (q3 and any, or tc), 1 fin
Nnd3a d3 out hd3 vss nmos_slvt nfin=1
Nnd3b hd3 any vss vss nmos_slvt nfin=1
Nnd3c d3 tc vss vss nmos_slvt nfin=1
Npd3a hd3p tc vdd vdd pmos_slvt nfin=1
Npd3b d3 out hd3p vdd pmos_slvt nfin=1
Npd3c d3 any hd3p vdd pmos_slvt nfin=1

Cw_any any vss {cwire*wirescale}
Cw_d0 d0 vss {cwire*wirescale}
Cw_d1 d1 vss {cwire*wirescale}
Cw_d2 d2 vss {cwire*wirescale}
Cw_d3 d3 vss {cwire*wirescale}
Cw_h0a h0a vss {cwire*wirescale}
Cw_h0b h0b vss {cwire*wirescale}
Cw_h0c h0c vss {cwire*wirescale}
Cw_h1a h1a vss {cwire*wirescale}
Cw_h1b h1b vss {cwire*wirescale}
Cw_h1c h1c vss {cwire*wirescale}
Cw_h2a h2a vss {cwire*wirescale}
Cw_h2b h2b vss {cwire*wirescale}
Cw_h2c h2c vss {cwire*wirescale}
Cw_h3a h3a vss {cwire*wirescale}
Cw_h3b h3b vss {cwire*wirescale}
Cw_h3c h3c vss {cwire*wirescale}
Cw_hany hany vss {cwire*wirescale}
Cw_hd3 hd3 vss {cwire*wirescale}
Cw_hd3p hd3p vss {cwire*wirescale}
Cw_htc1 htc1 vss {cwire*wirescale}
Cw_htc2 htc2 vss {cwire*wirescale}
Cw_hz hz vss {cwire*wirescale}
Cw_q0 q0 vss {cwire*wirescale}
Cw_q0b q0b vss {cwire*wirescale}
Cw_q1 q1 vss {cwire*wirescale}
Cw_q1b q1b vss {cwire*wirescale}
Cw_q2 q2 vss {cwire*wirescale}
Cw_q2b q2b vss {cwire*wirescale}
Cw_q3b q3b vss {cwire*wirescale}
Cw_tc tc vss {cwire*wirescale}
Cw_tcb tcb vss {cwire*wirescale}
Cw_u1 u1 vss {cwire*wirescale}
Cw_u2 u2 vss {cwire*wirescale}
Cw_w0 w0 vss {cwire*wirescale}
Cw_w1 w1 vss {cwire*wirescale}
Cw_w2 w2 vss {cwire*wirescale}
Cw_w3 w3 vss {cwire*wirescale}
Cw_x0 x0 vss {cwire*wirescale}
Cw_x1 x1 vss {cwire*wirescale}
Cw_x2 x2 vss {cwire*wirescale}
Cw_x3 x3 vss {cwire*wirescale}
Cw_y0 y0 vss {cwire*wirescale}
Cw_y1 y1 vss {cwire*wirescale}
Cw_y2 y2 vss {cwire*wirescale}
Cw_y3 y3 vss {cwire*wirescale}
Cw_z z vss {cwire*wirescale}
Cw_zb zb vss {cwire*wirescale}
.ends
