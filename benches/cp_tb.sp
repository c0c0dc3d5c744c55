* charge pump testbench

.csparam supply={vdd}

* supplies, each pump on its own for the power figure
Vdd vdd 0 {vdd}
Vprop vddp 0 {vdd}
Vint vddi 0 {vdd}
Vhigh high 0 {vdd}
Vzero zero 0 0

* tracking current standing for the band and vi2i copies
Itrk vdd itrk dc 150u

* pump outputs held by ideal sources, vlow behind 3 kohm
Vvr vr 0 dc 0.4
Vvi vi 0 dc 0.35
Vlowsrc vlowsrc 0 dc 0.24
Rlow vlowsrc vlow {3k*rscale}

* static controls through kit inverters, each source level is the inverse, hold
* starts asserted
Vt0 t0src 0 dc 0
Vt1 t1src 0 dc 0
Vt2 t2src 0 dc 0
Vhold holdsrc 0 dc 0
Xt0 0 vdd t0src t0 INVx1_ASAP7_75t_R
Xt1 0 vdd t1src t1 INVx1_ASAP7_75t_R
Xt2 0 vdd t2src t2 INVx1_ASAP7_75t_R
Xhold 0 vdd holdsrc hold INVx1_ASAP7_75t_R

* A 200 ps up at 0.3 ns, a 200 ps down at 0.8 ns and a 20 ps up at 1.3 ns, with
* 15 ps edges. Each output has its own driver from complementary sources. The short
* pulse's width is taken as the mean of the up and upb widths at the pump. The pulse
* sources in series stay flat until the coincident-pulse run switches them on.
Vua ua uap PWL(0 0 0.3n 0 0.315n {vdd} 0.5n {vdd} 0.515n 0 1.3n 0 1.315n {vdd} 1.324n {vdd} 1.339n 0)
Vuab uab uabp PWL(0 {vdd} 0.3n {vdd} 0.315n 0 0.5n 0 0.515n {vdd} 1.3n {vdd} 1.315n 0 1.324n 0 1.339n {vdd})
Vda da dap PWL(0 0 0.8n 0 0.815n {vdd} 1n {vdd} 1.015n 0)
Vdab dab dabp PWL(0 {vdd} 0.8n {vdd} 0.815n 0 1n 0 1.015n {vdd})
Vuap uap 0 PULSE(0 0 1n 15p 15p 5p 4n)
Vuabp uabp 0 PULSE(0 0 1n 15p 15p 5p 4n)
Vdap dap 0 PULSE(0 0 1n 15p 15p 5p 4n)
Vdabp dabp 0 PULSE(0 0 1n 15p 15p 5p 4n)
Xupb 0 vdd ua upb INVx4_ASAP7_75t_R
Xup 0 vdd uab up INVx4_ASAP7_75t_R
Xdnb 0 vdd da dnb INVx4_ASAP7_75t_R
Xdn 0 vdd dab dn INVx4_ASAP7_75t_R

* pumps
Xprop vddp 0 up upb dn dnb itrk t0 t1 t2 vr cp_prop
Xint vddi 0 up upb dn dnb hold vlow itrk t0 t1 t2 vi cp_int

* Bias, control source and band legs, which give itrk for the pulse runs at both ends
* of the range. They are in the circuit only for those operating points (alterparam
* and reset), because in every transient they made each run four times as slow.
.param others=0
.if (others == 1)
Vviw viw 0 dc 0.35
Vvr2 vr2 0 dc 0.4
Vitrk2 itrk2 0 dc 0.35
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0
Xbias vdd 0 ibp vlow2 0 bias
Xvi2i vdd 0 viw ibp vr2 itrk2 vi2i
Xbands vdd 0 b0 b1 b2 b3 ibp vr2 itrk2 bands
Cw_ibp ibp 0 {cwire*wirescale}
Cw_vlow2 vlow2 0 {cwire*wirescale}
.endif

* Time grid for the coincident-pulse run. The pump's devices do not hold the time
* step down, and with 20 ps steps the net charge came out 20 to 80 aC off. This
* unconnected source puts breakpoints 1 ps apart over each pulse.
Vgrid grid 0 PWL(0 0 1n 0)
Rgrid grid 0 1k

Cw_itrk itrk 0 {cwire*wirescale}
Cw_up up 0 {cwire*wirescale}
Cw_upb upb 0 {cwire*wirescale}
Cw_dn dn 0 {cwire*wirescale}
Cw_dnb dnb 0 {cwire*wirescale}
Cw_vlow vlow 0 {cwire*wirescale}

* rshunt at 10 Pohm moves no figure, but it changes the path of each operating point.
* Without it an operating point at ff stopped at itrk ("timestep too small") once
* cp_int's down drivers changed.
.options method=trap rshunt=1e16

.control
set noaskquit
let half = supply/2
let vtop = supply - 0.165
if vtop > 0.55
  let vtop = 0.55
end
let vrpoint = vector(3)
let vrpoint[0] = 0.25
let vrpoint[1] = 0.4
let vrpoint[2] = vtop
let vipoint = vector(3)
let vipoint[0] = 0.2
let vipoint[1] = supply/2
let vipoint[2] = supply - 0.2
let itrkpoint = vector(3)
let itrkpoint[0] = 15u
let itrkpoint[1] = 30u
let itrkpoint[2] = 150u

let prop_mm = 0
let int_mm = 0
let pulse_err = 0
let leak = 0
let ipt0 = 1e9
let ipt7 = 1e9
let iimid = 1e9
let isum = 1e9
let hold_ua = 1e9
let pwr = 1e9
let pulse_ac = 1e9
let pulse_low = 1e9
let pulse_high = 1e9
let itrkb0 = 0
let itrkb15 = 0
let itrkb0_ua = 0
let itrkb15_ua = 0
let band = 0
let bandcode = 0

alter vhold dc=$&supply

* hold released; trim codes 0 and 7, itrk 15 uA (band 0 near 3.5 GHz), 30 and 150 uA,
* three output voltages
let code = 0
while code < 8
  if code = 0
    alter vt0 dc=$&supply
    alter vt1 dc=$&supply
    alter vt2 dc=$&supply
  else
    alter vt0 dc=0
    alter vt1 dc=0
    alter vt2 dc=0
  end
  let j = 0
  while j < 3
    let itv = itrkpoint[j]
    alter itrk dc=$&itv
    let k = 0
    while k < 3
      let v1 = vrpoint[k]
      let v2 = vipoint[k]
      alter vvr dc=$&v1
      alter vvi dc=$&v2
      tran 0.5p 1.5n 0 0.5p

      * A failed measure leaves the huge value, which fails the figure.
      let tlast = time[length(time)-1]
      if tlast < 1.49n
        echo "run stopped at $&tlast s"
        let prop_mm = 1e9
      end
      let pidle = 1e9
      let pup = 1e9
      let pdn = 1e9
      let pq = 1e9
      let width = 1e9
      let widthb = 1e9
      let iup = 1e9
      let idn = 1e9
      meas tran pidle avg i(vvr) from=0.1n to=0.28n
      meas tran pup avg i(vvr) from=0.38n to=0.48n
      meas tran pdn avg i(vvr) from=0.88n to=0.98n
      meas tran pq integ i(vvr) from=1.25n to=1.5n
      meas tran width trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
      meas tran widthb trig v(upb) val=$&half fall=2 targ v(upb) val=$&half rise=2
      meas tran iup avg i(vvi) from=0.38n to=0.48n
      meas tran idn avg i(vvi) from=0.88n to=0.98n

      let ipu = pup - pidle
      let ipd = pidle - pdn
      let m1 = 200*abs(ipu - ipd)/(ipu + ipd)
      let m2 = 200*abs(iup + idn)/(iup - idn)
      let q0 = ipu*(width + widthb)/2
      let m3 = 100*abs((pq - pidle*0.25n) - q0)/q0
      let m4 = 200*abs(pidle)/(ipu + ipd)
      * A pump that sources on dn or sinks on up has no mismatch to speak of.
      if ipu <= 0 | ipd <= 0
        let m1 = 1e9
      end
      if iup <= 0 | idn >= 0
        let m2 = 1e9
      end
      echo "case t=$&code itrk=$&itv vr=$&v1 vi=$&v2: ip $&ipu $&ipd mm $&m1, ii $&iup $&idn mm $&m2, pulse $&m3 width $&width $&widthb, leak $&m4"
      if m1 > prop_mm
        let prop_mm = m1
      end
      if m2 > int_mm
        let int_mm = m2
      end
      if m3 > pulse_err
        let pulse_err = m3
      end
      if m4 > leak
        let leak = m4
      end
      if k = 1 & j = 2
        if code = 0
          let ipt0 = (ipu + ipd)/2/itv
        else
          let ipt7 = (ipu + ipd)/2/itv
        end
      end
      let k = k + 1
    end
    let j = j + 1
  end
  let code = code + 7
end

alterparam others=1
reset
* Tracking current of band 0 and band 15 at mid window, as vi2i and the band legs
* deliver it with vr at 0.4 V, for the pulse runs at both ends of the range
let v2 = vipoint[1]
alter vviw dc=$&v2
op
let itrkb0 = i(vitrk2)
alter vb0 dc=$&supply
alter vb1 dc=$&supply
alter vb2 dc=$&supply
alter vb3 dc=$&supply
op
let itrkb15 = i(vitrk2)
let itrkb0_ua = itrkb0/1u
let itrkb15_ua = itrkb15/1u

alterparam others=0
reset
alter vhold dc=$&supply

* integral ratio at trim 3 and 4, which straddle the mid trim of 1
let v2 = vipoint[1]
alter itrk dc=150u
alter vvr dc=0.4
alter vvi dc=$&v2
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=$&supply
tran 0.5p 1n 0 0.5p
let iup3 = 1e9
let idn3 = 1e9
meas tran iup3 avg i(vvi) from=0.38n to=0.48n
meas tran idn3 avg i(vvi) from=0.88n to=0.98n
let isum = abs(iup3) + abs(idn3)
alter vt0 dc=$&supply
alter vt1 dc=$&supply
alter vt2 dc=0
tran 0.5p 1n 0 0.5p
let iup4 = 1e9
let idn4 = 1e9
meas tran iup4 avg i(vvi) from=0.38n to=0.48n
meas tran idn4 avg i(vvi) from=0.88n to=0.98n
let iimid = (isum + abs(iup4) + abs(idn4))/4/150u

* held: vi and vlow at the same level so only the pump could move vi
alter vhold dc=0
alter vvi dc=0.24
tran 0.5p 1n 0 0.5p
let hup = 1e9
let hdn = 1e9
meas tran hup avg i(vvi) from=0.38n to=0.48n
meas tran hdn avg i(vvi) from=0.88n to=0.98n
let hold_ua = abs(hup)/1u
if abs(hdn) > abs(hup)
  let hold_ua = abs(hdn)/1u
end

* idle power near 7 GHz: itrk 130 uA, trim 4, both pumps released
alter vhold dc=$&supply
alter itrk dc=130u
alter vvi dc=$&v2
op
let pwr = supply*(abs(i(vprop)) + abs(i(vint)))/1u

* Net charge of cp_int per reference cycle with up and dn both 20 ps long and together,
* every 4 ns, at three vi points, with band 0's itrk at trim 2 (near 3.5 GHz) and with
* band 15's at trim 3 (near 7 GHz). The replica amplifier settles in a few ns after
* switching starts, and the last of six cycles is read. The cycle before it is
* printed beside it to show that the figure has settled.
setplot const
alter vhold dc=$&supply
alter vvr dc=0.4
alter @vua[pwl] = [ 0 0 1n 0 ]
alter @vuab[pwl] = [ 0 $&supply 1n $&supply ]
alter @vda[pwl] = [ 0 0 1n 0 ]
alter @vdab[pwl] = [ 0 $&supply 1n $&supply ]
let rise = supply
let fall = -supply
alter @vuap[pulse] = [ 0 $&rise 1n 15p 15p 5p 4n ]
alter @vuabp[pulse] = [ 0 $&fall 1n 15p 15p 5p 4n ]
alter @vdap[pulse] = [ 0 $&rise 1n 15p 15p 5p 4n ]
alter @vdabp[pulse] = [ 0 $&fall 1n 15p 15p 5p 4n ]
let ncyc = 6
let npt = 81
let grid = vector(2*ncyc*npt)
let c = 0
while c < ncyc
  let j = 0
  while j < npt
    let g = 2*(c*npt + j)
    let grid[g] = 1n + c*4n + (j - 5)*1p
    let grid[g+1] = 0
    let j = j + 1
  end
  let c = c + 1
end
alter @vgrid[pwl] = grid
let tstop = 0.5n + ncyc*4n
let pulse_low = 0
let pulse_high = 0
let band = 0
if itrkb0 < 1u
  let pulse_low = 1e9
end
if itrkb15 < 1u
  let pulse_high = 1e9
end
while band < 2
  alter vt1 dc=0
  alter vt2 dc=$&supply
  if band = 0
    let itv = itrkb0
    alter vt0 dc=$&supply
  else
    let itv = itrkb15
    alter vt0 dc=0
  end
  alter itrk dc=$&itv
  let k = 0
  while k < 3
    let v2 = vipoint[k]
    alter vvi dc=$&v2
    tran 1p $&tstop 0 20p
    let qa = 1e9
    let tlast = time[length(time)-1]
    if tlast < tstop - 1p
      echo "run stopped at $&tlast s"
    end
    let ta = tstop - 8n
    let tb = tstop - 4n
    let qprev = 1e9
    let qlast = 1e9
    let wup = 1e9
    let wdn = 1e9
    let wupb = 1e9
    let wdnb = 1e9
    meas tran qprev integ i(vvi) from=$&ta to=$&tb
    meas tran qlast integ i(vvi) from=$&tb to=$&tstop
    meas tran wup trig v(up) val=$&half rise=$&ncyc targ v(up) val=$&half fall=$&ncyc
    meas tran wdn trig v(dn) val=$&half rise=$&ncyc targ v(dn) val=$&half fall=$&ncyc
    meas tran wupb trig v(upb) val=$&half fall=$&ncyc targ v(upb) val=$&half rise=$&ncyc
    meas tran wdnb trig v(dnb) val=$&half fall=$&ncyc targ v(dnb) val=$&half rise=$&ncyc
    if tlast >= tstop - 1p
      let qa = abs(qlast)/1e-18
    end
    let qpa = qprev/1e-18
    let qla = qlast/1e-18
    let bandcode = 15*band
    echo "pulse band=$&bandcode itrk=$&itv vi=$&v2: $&qla aC (cycle before $&qpa aC), widths up $&wup upb $&wupb dn $&wdn dnb $&wdnb s"
    if band = 0
      if qa > pulse_low
        let pulse_low = qa
      end
    else
      if qa > pulse_high
        let pulse_high = qa
      end
    end
    let k = k + 1
  end
  let band = band + 1
end
let pulse_ac = pulse_low
if pulse_high > pulse_ac
  let pulse_ac = pulse_high
end

echo "ip_ratio_t0 = $&ipt0"
echo "ip_ratio_t7 = $&ipt7"
echo "prop_mismatch_pct = $&prop_mm"
echo "prop_pulse_pct = $&pulse_err"
echo "prop_leak_pct = $&leak"
echo "ii_ratio_mid = $&iimid"
echo "int_mismatch_pct = $&int_mm"
echo "hold_vi_ua = $&hold_ua"
echo "pump_power_uw = $&pwr"
echo "int_pulse_low_ac = $&pulse_low"
echo "int_pulse_high_ac = $&pulse_high"
echo "int_pulse_ac = $&pulse_ac"
echo "itrk_band0_ua = $&itrkb0_ua"
echo "itrk_band15_ua = $&itrkb15_ua"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
