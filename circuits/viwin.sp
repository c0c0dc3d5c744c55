* vi window comparators
.subckt viwin vdd vss ck vi lo hi

* references
* Both taps are fixed shares of vdd. From 0.665 to 0.735 V the low tap runs from
* 0.190 to 0.210 V and the high tap from 0.475 to 0.525 V, against 0.465 to 0.535 V
* for vdd - 0.2 V, so each stays within 10 mV of its target.
Rtop vdd vrefh {200k*rscale}          $ 0.2 V at 1 uA
Rmid vrefh vrefl {300k*rscale}        $ 0.3 V, vdd - 0.4 V at tt
Rbot vrefl vss {200k*rscale}          $ 0.2 V at 1 uA
Crefh vrefh vdd {1p*cscale}           $ holds the tap at vdd - 0.2 V on supply edges, kickback under 1 mV
Crefl vrefl vss {1p*cscale}           $ holds the tap at 0.2 V on supply edges, kickback under 1 mV

* clock buffer
Nckn1 ckn ck vss vss nmos_slvt nfin=1      $ one small gate on the reference, beside the detector's
Nckp1 ckn ck vdd vdd pmos_slvt nfin=1      $ as Nckn1
Nckn2 ckp ckn vss vss nmos_slvt nfin=2     $ drives the high comparator and the last stage
Nckp2 ckp ckn vdd vdd pmos_slvt nfin=2     $ as Nckn2
Nckn3 ckb ckp vss vss nmos_slvt nfin=2     $ drives the low comparator
Nckp3 ckb ckp vdd vdd pmos_slvt nfin=2     $ as Nckn3

* high comparator, NMOS StrongARM: hoi falls first when vi is above vrefh
Nhtail htail ckp vss vss nmos_slvt nfin=1      $ weak tail: the pair runs near threshold, so the gain before the latch is high
Nhini hdi vi htail vss nmos_slvt nfin=32       $ input pair, 2.5 mV offset sigma, 1 to 4 fF on vi with Nlini
Nhinr hdr vrefh htail vss nmos_slvt nfin=32    $ matched to Nhini
Nhlni hoi hor hdi vss nmos_slvt nfin=8         $ latch half in series with the pair, its offset reaches the input
Nhlnr hor hoi hdr vss nmos_slvt nfin=8         $ matched to Nhlni
Nhlpi hoi hor vdd vdd pmos_slvt nfin=4         $ latch half off the input path, its offset is divided by the pair's gain
Nhlpr hor hoi vdd vdd pmos_slvt nfin=4         $ matched to Nhlpi
Nhrsi hoi ckp vdd vdd pmos_slvt nfin=2         $ resets the latch within the low half cycle
Nhrsr hor ckp vdd vdd pmos_slvt nfin=2         $ as Nhrsi
Nhrdi hdi ckp vdd vdd pmos_slvt nfin=1         $ resets the pair drains, so no decision is remembered
Nhrdr hdr ckp vdd vdd pmos_slvt nfin=1         $ as Nhrdi

* high comparator outputs, buffered so that the hold latch's state does not load hoi and
* hor unequally. Driven straight, the comparator repeated its last decision 2 mV past
* the threshold.
Nhsn hset hoi vss vss nmos_slvt nfin=1         $ small, the same load on both latch nodes
Nhsp hset hoi vdd vdd pmos_slvt nfin=1         $ as Nhsn
Nhrn hreset hor vss vss nmos_slvt nfin=1       $ as Nhsn
Nhrp hreset hor vdd vdd pmos_slvt nfin=1       $ as Nhsn

* high hold latch, NOR set and reset, held while both inputs sit low in reset
Nhqp1 hqs hreset vdd vdd pmos_slvt nfin=2      $ two in series, about as strong as one 1-fin pull-down
Nhqp2 hq hqb hqs vdd pmos_slvt nfin=2          $ as Nhqp1
Nhqn1 hq hreset vss vss nmos_slvt nfin=1       $ smallest, the latch only has to hold for a cycle
Nhqn2 hq hqb vss vss nmos_slvt nfin=1          $ as Nhqn1
Nhbp1 hbs hset vdd vdd pmos_slvt nfin=2        $ as Nhqp1
Nhbp2 hqb hq hbs vdd pmos_slvt nfin=2          $ as Nhqp2
Nhbn1 hqb hset vss vss nmos_slvt nfin=1        $ as Nhqn1
Nhbn2 hqb hq vss vss nmos_slvt nfin=1          $ as Nhqn2
Nhon hi hqb vss vss nmos_slvt nfin=2           $ output, drives a flip-flop input and its wire
Nhop hi hqb vdd vdd pmos_slvt nfin=2           $ as Nhon

* low comparator, PMOS StrongARM: loi rises first when vi is below vrefl
Nltail ltail ckb vdd vdd pmos_slvt nfin=1      $ weak tail: the pair runs near threshold, so the gain before the latch is high
Nlini ldi vi ltail vdd pmos_slvt nfin=32       $ input pair, 2.5 mV offset sigma
Nlinr ldr vrefl ltail vdd pmos_slvt nfin=32    $ matched to Nlini
Nllpi loi lor ldi vdd pmos_slvt nfin=8         $ latch half in series with the pair, its offset reaches the input
Nllpr lor loi ldr vdd pmos_slvt nfin=8         $ matched to Nllpi
Nllni loi lor vss vss nmos_slvt nfin=4         $ latch half off the input path, its offset is divided by the pair's gain
Nllnr lor loi vss vss nmos_slvt nfin=4         $ matched to Nllni
Nlrsi loi ckb vss vss nmos_slvt nfin=2         $ resets the latch within the low half cycle
Nlrsr lor ckb vss vss nmos_slvt nfin=2         $ as Nlrsi
Nlrdi ldi ckb vss vss nmos_slvt nfin=1         $ resets the pair drains, so no decision is remembered
Nlrdr ldr ckb vss vss nmos_slvt nfin=1         $ as Nlrdi

* low comparator outputs, buffered as the high ones
Nlsn lsetb loi vss vss nmos_slvt nfin=1        $ small, the same load on both latch nodes
Nlsp lsetb loi vdd vdd pmos_slvt nfin=1        $ as Nlsn
Nlrn lresetb lor vss vss nmos_slvt nfin=1      $ as Nlsn
Nlrp lresetb lor vdd vdd pmos_slvt nfin=1      $ as Nlsn

* low hold latch, NAND set and reset, held while both inputs sit high in reset
Nlqn1 lq lsetb lqs vss nmos_slvt nfin=2        $ two in series, about as strong as one 1-fin pull-up
Nlqn2 lqs lqb vss vss nmos_slvt nfin=2         $ as Nlqn1
Nlqp1 lq lsetb vdd vdd pmos_slvt nfin=1        $ smallest, the latch only has to hold for a cycle
Nlqp2 lq lqb vdd vdd pmos_slvt nfin=1          $ as Nlqp1
Nlbn1 lqb lresetb lbs vss nmos_slvt nfin=2     $ as Nlqn1
Nlbn2 lbs lq vss vss nmos_slvt nfin=2          $ as Nlqn2
Nlbp1 lqb lresetb vdd vdd pmos_slvt nfin=1     $ as Nlqp1
Nlbp2 lqb lq vdd vdd pmos_slvt nfin=1          $ as Nlqp2
Nlon lo lqb vss vss nmos_slvt nfin=2           $ output, drives a flip-flop input and its wire
Nlop lo lqb vdd vdd pmos_slvt nfin=2           $ as Nlon

* wire load
Cw_vrefh vrefh vss {cwire*wirescale}
Cw_vrefl vrefl vss {cwire*wirescale}
Cw_ckn ckn vss {cwire*wirescale}
Cw_ckp ckp vss {cwire*wirescale}
Cw_ckb ckb vss {cwire*wirescale}
Cw_htail htail vss {cwire*wirescale}
Cw_hdi hdi vss {cwire*wirescale}
Cw_hdr hdr vss {cwire*wirescale}
Cw_hoi hoi vss {cwire*wirescale}
Cw_hor hor vss {cwire*wirescale}
Cw_hset hset vss {cwire*wirescale}
Cw_hreset hreset vss {cwire*wirescale}
Cw_hq hq vss {cwire*wirescale}
Cw_hqb hqb vss {cwire*wirescale}
Cw_hqs hqs vss {cwire*wirescale}
Cw_hbs hbs vss {cwire*wirescale}
Cw_ltail ltail vss {cwire*wirescale}
Cw_ldi ldi vss {cwire*wirescale}
Cw_ldr ldr vss {cwire*wirescale}
Cw_loi loi vss {cwire*wirescale}
Cw_lor lor vss {cwire*wirescale}
Cw_lsetb lsetb vss {cwire*wirescale}
Cw_lresetb lresetb vss {cwire*wirescale}
Cw_lq lq vss {cwire*wirescale}
Cw_lqb lqb vss {cwire*wirescale}
Cw_lqs lqs vss {cwire*wirescale}
Cw_lbs lbs vss {cwire*wirescale}
.ends viwin
