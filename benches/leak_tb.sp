* leakage off vi testbench

.csparam supply={vdd}

Vdd vdd 0 {vdd}
Itrk vdd itrk dc 30u
Vvr vr 0 dc 0.4
Vvi vi 0 dc 0.35
Vlowsrc vlowsrc 0 dc 0.24
Rlow vlowsrc vlow {3k*rscale}

* trim 0 and hold released, through kit inverters, each source level the inverse
Vt0 t0src 0 dc {vdd}
Vt1 t1src 0 dc {vdd}
Vt2 t2src 0 dc {vdd}
Vhold holdsrc 0 dc {vdd}
Xt0 0 vdd t0src t0 INVx1_ASAP7_75t_R
Xt1 0 vdd t1src t1 INVx1_ASAP7_75t_R
Xt2 0 vdd t2src t2 INVx1_ASAP7_75t_R
Xhold 0 vdd holdsrc hold INVx1_ASAP7_75t_R

* A 200 ps up at 0.3 ns and a 200 ps down at 0.8 ns, with 15 ps edges, each with its
* complement through a kit inverter
Vua ua 0 PWL(0 0 0.3n 0 0.315n {vdd} 0.5n {vdd} 0.515n 0)
Vda da 0 PWL(0 0 0.8n 0 0.815n {vdd} 1n {vdd} 1.015n 0)
Xuab 0 vdd ua uab INVx1_ASAP7_75t_R
Xdab 0 vdd da dab INVx1_ASAP7_75t_R
Xupb 0 vdd ua upb INVx4_ASAP7_75t_R
Xup 0 vdd uab up INVx4_ASAP7_75t_R
Xdnb 0 vdd da dnb INVx4_ASAP7_75t_R
Xdn 0 vdd dab dn INVx4_ASAP7_75t_R

Xint vdd 0 up upb dn dnb hold vlow itrk t0 t1 t2 vi cp_int
Xprop vdd 0 up upb dn dnb itrk t0 t1 t2 vr cp_prop

* The rest of what sits on vi in the loop: the window comparators' input pairs and
* the control source's gate. They are left out of the transient that gives the pump
* current, where the comparators' reference node has stalled runs at ss. cp_prop
* shares itrk with cp_int, as in the loop: cp_int alone on the 30 uA drew 0.9 nA at
* vi = 0.5 V and 125 C against 0.12 nA with both.
.param others=0
.if (others == 1)
Xwin vdd 0 ck vi lo hi viwin
Xvi2i vdd 0 vi ibp vr itrk2 vi2i
* vi2i's mirror gate from the bias itself, its bypass off with hold released, as in lock
Xbias vdd 0 ibp vlow2 hold bias
Cw_vlow2 vlow2 0 {cwire*wirescale}
Vck ck 0 PWL(0 0 0.1n 0 0.12n {vdd})
Vitrk2 itrk2 0 dc 0.35
Cw_ibp ibp 0 {cwire*wirescale}
Cw_lo lo 0 {cwire*wirescale}
Cw_hi hi 0 {cwire*wirescale}
.endif

Cw_itrk itrk 0 {cwire*wirescale}
Cw_up up 0 {cwire*wirescale}
Cw_upb upb 0 {cwire*wirescale}
Cw_dn dn 0 {cwire*wirescale}
Cw_dnb dnb 0 {cwire*wirescale}
Cw_vlow vlow 0 {cwire*wirescale}

* Every node gets 1e-15 S to ground, under 1 fA on vi against tens of pA of
* leakage. Without it the operating point under the pumps failed to converge at
* ff, -40 C and the top of the window.
.options method=trap rshunt=1e15

.control
set noaskquit
let vipoint = vector(3)
let vipoint[0] = 0.2
let vipoint[1] = supply/2
let vipoint[2] = supply - 0.2
let leakvi = 0
let iilow = 1e9
let leak_na = 1e9
let leak_ps = 1e9
let ilow = 0
let ihigh = 0
let iup = 0
let idn = 0
let iiavg = 0

* least integral current that must make up for the leakage, trim 0 and itrk 30 uA
let k = 0
while k < 3
  let v2 = vipoint[k]
  alter vvi dc=$&v2
  tran 0.5p 1.1n 0 0.5p
  let iup = 1e9
  let idn = 1e9
  meas tran iup avg i(vvi) from=0.38n to=0.48n
  meas tran idn avg i(vvi) from=0.88n to=0.98n
  let iiavg = (abs(iup) + abs(idn))/2
  echo "integral current vi=$&v2: up $&iup dn $&idn A"
  if iiavg < iilow
    let iilow = iiavg
  end
  let k = k + 1
end

* Leakage with the pumps idle: the operating point with the comparators' clock
* low, and the mean over the end of a transient after it rises. An operating
* point with the clock high (their latch) failed to converge at -40 C.
alterparam others=1
reset
let k = 0
while k < 3
  let v2 = vipoint[k]
  alter vvi dc=$&v2
  tran 2p 3n 0 2p
  let ilow = abs(i(vvi)[0])
  let ihigh = 1e9
  let ihigh2 = 1e9
  meas tran ihigh avg i(vvi) from=2.8n to=3n
  meas tran ihigh2 avg i(vvi) from=1.8n to=2n
  let ihigh = abs(ihigh)
  echo "leak vi=$&v2: $&ilow A with the comparator clock low, $&ihigh A high ($&ihigh2 A a nanosecond before)"
  if ilow > leakvi
    let leakvi = ilow
  end
  if ihigh > leakvi
    let leakvi = ihigh
  end
  let k = k + 1
end

let leak_na = leakvi/1n
let leak_ps = leakvi*4n/iilow/1p
if iilow > 1
  let leak_ps = 1e9
end
echo "leak_vi_na = $&leak_na"
echo "leak_phase_ps = $&leak_ps"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
