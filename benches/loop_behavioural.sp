* behavioural loop, tt, 7 GHz, N = 28, 100 ps phase step

* loop numbers
.param vdd = 0.7
.param twopi = 6.283185307179586
.param fref = 250e6
.param f0 = 7e9
.param ndiv = 28
.param isrc = 4e-3
.param ki = {0.6*f0/isrc}
.param ip = {isrc/4.3}
.param ii = {isrc/200}
.param ci = 10p
.param gring = 50m
.param v0 = 0.35
.param vr0 = {v0 + isrc/gring}
.param vi0 = 0.35
.param fz = 0.6e6
.param gvi = {twopi*fz*ci*ip/ii}
.param cvr = {gring/(twopi*300e6)}
.param tfirst = 1n
.param lag_ps = 100
.param sharp = 50

* reference and feedback clocks
* The ring phase is kept as its deviation from f0, in ps of fb time (node tau),
* so that a 1 ps error is not lost in the absolute phase of a 7 GHz ring.
Bref ref 0 V = 0.5*vdd*(1 + tanh(sharp*sin(twopi*fref*(time - tfirst))))
Bfb fb 0 V = 0.5*vdd*(1 + tanh(sharp*sin(twopi*fref*(time - tfirst + 1e-12*v(tau)))))

* tristate detector
Aclock [ref fb] [dref dfb] comparator
Aone one pullup
Aup one dref null reset up null flop
Adn one dfb null reset dn null flop
Areset [up dn] reset overlap
Adrive [up dn] [upa dna] drive
.model comparator adc_bridge(in_low = 0.35 in_high = 0.35 rise_delay = 1e-12 fall_delay = 1e-12)
.model pullup d_pullup(load = 0)
.model flop d_dff(clk_delay = 1e-12 set_delay = 1e-12 reset_delay = 1e-12
+ rise_delay = 1e-12 fall_delay = 1e-12 ic = 0)
.model overlap d_and(rise_delay = 18e-12 fall_delay = 1e-12)
.model drive dac_bridge(out_low = 0 out_high = 1 t_rise = 1e-12 t_fall = 1e-12)

* pumps
Bprop 0 vr I = ip*(v(upa) - v(dna))
Bint 0 vi I = ii*(v(upa) - v(dna))
Cint vi 0 {ci}

* sources into vr
Ibands 0 vr {isrc}
Gvi 0 vr vi vipreset {gvi}
Vvipreset vipreset 0 {vi0}

* ring as a current-controlled oscillator
Gring vr vzero vr vzero {gring}
Vzero vzero 0 {v0}
Cvr vr 0 {cvr}
Bfreq freq 0 V = 1e-9*(f0 + ki*(gring*(v(vr) - v0) - isrc))
Btau 0 tau I = ki*(gring*(v(vr) - v0) - isrc)/f0
Ctau tau 0 1p

.csparam ki = {ki}
.csparam ip = {ip}
.csparam ndiv = {ndiv}
.csparam fz = {fz}

* preset for exactly f0, fb lagging ref by lag_ps
.ic v(vr) = {vr0} v(vi) = {vi0} v(tau) = {-lag_ps}

.options method = trap
.save v(ref) v(fb) v(tau) v(vi) v(vr) v(freq) v(upa) v(dna)
.tran 1p 1.5u 0 1p uic

.control
run
set failed = 0

* phase error at every ref edge
* A measure returns six digits, so the error is measured as a delay and not as
* the difference of two absolute edge times.
let period = 4n
let edges = 374
let error_ps = vector(edges)
let edge_time = vector(edges)
let k = 0
while k < edges
  let count = k + 1
  let tref = -1
  let delay = -1
  meas tran tref when v(ref) = 0.35 rise = $&count
  meas tran delay trig v(ref) val = 0.35 rise = $&count targ v(fb) val = 0.35 rise = $&count
  if tref < 0 | delay = -1
    set failed = 1
  end
  let error_ps[k] = 1e12*delay
  let edge_time[k] = tref
  let k = k + 1
end

* step, wander and settling
let step_ps = abs(error_ps[0])
let tail = error_ps[edges - 20, edges - 1]
let final_ps = mean(tail)
let wander_ps = vecmax(tail) - vecmin(tail)
let settle_ns = 0
let k = edges - 1
while k > 0
  if abs(error_ps[k] - final_ps) > 5
    if k = edges - 1
      set failed = 1
    else
      let settle_ns = 1e9*(edge_time[k + 1] - edge_time[0])
    end
    break
  end
  let k = k - 1
end
let overshoot_ps = abs(vecmin(error_ps))
let vi_final_v = -1
let freq_final_ghz = -1
meas tran vi_final_v avg v(vi) from = 1.42u to = 1.5u
meas tran freq_final_ghz avg v(freq) from = 1.42u to = 1.5u
if vi_final_v < 0 | freq_final_ghz < 0
  set failed = 1
end

* sampled closed loop from the step response
* Each fb edge is taken as a sample of the output phase. The increments of the
* normalised step response are the impulse response h, whose transform gives
* the closed loop H and the open loop L = H/(1 - H).
let response = (error_ps[0] - error_ps)/(error_ps[0] - final_ps)
let impulse = response
let k = 1
while k < edges
  let impulse[k] = response[k] - response[k - 1]
  let k = k + 1
end
let index = vector(edges)
let points = 600
let freq_mhz = vector(points)
let gain_db = vector(points)
let loop_mag = vector(points)
let j = 0
while j < points
  let f = 0.1e6*10^(3*j/(points - 1))
  let phase = 6.283185307179586*f*period*index
  let re = mean(impulse*cos(phase))*edges
  let im = -mean(impulse*sin(phase))*edges
  let freq_mhz[j] = 1e-6*f
  let gain_db[j] = 10*log10(re*re + im*im)
  let loop_mag[j] = sqrt((re*re + im*im)/((1 - re)*(1 - re) + im*im))
  let j = j + 1
end
let peaking_db = vecmax(gain_db)
let bandwidth_mhz = -1
let crossover_mhz = -1
let j = points - 1
while j > 0
  if bandwidth_mhz < 0 & gain_db[j - 1] >= -3
    let x = (gain_db[j - 1] + 3)/(gain_db[j - 1] - gain_db[j])
    let bandwidth_mhz = freq_mhz[j - 1]*(freq_mhz[j]/freq_mhz[j - 1])^x
  end
  if crossover_mhz < 0 & loop_mag[j - 1] >= 1
    let x = log(loop_mag[j - 1])/log(loop_mag[j - 1]/loop_mag[j])
    let crossover_mhz = freq_mhz[j - 1]*(freq_mhz[j]/freq_mhz[j - 1])^x
  end
  let j = j - 1
end
if bandwidth_mhz < 0 | crossover_mhz < 0
  set failed = 1
end

* integral zero from the open loop well below crossover
* There L = wc*(s + wz)/s^2, so wz = -w^2*Re(L)/wc.
let f = 0.4e6
let w = 6.283185307179586*f
let phase = w*period*index
let re = mean(impulse*cos(phase))*edges
let im = -mean(impulse*sin(phase))*edges
let loop_re = (re*(1 - re) - im*im)/((1 - re)*(1 - re) + im*im)
let zero_mhz = -w*w*loop_re/(6.283185307179586*1e6*crossover_mhz)/6.283185307179586/1e6
let damping = 0.5*sqrt(crossover_mhz/zero_mhz)

* loop equations
let crossover_calc_mhz = ki*ip/ndiv/6.283185307179586/1e6
let damping_calc = 0.5*sqrt(crossover_calc_mhz/(fz/1e6))

* a failed measure or an unsettled loop shows as 1e9 in every figure
if $failed = 1
  let step_ps = 1e9
  let overshoot_ps = 1e9
  let static_ps = 1e9
  let freq_final_ghz = 1e9
  let wander_ps = 1e9
  let settle_ns = 1e9
  let vi_final_v = 1e9
  let crossover_mhz = 1e9
  let zero_mhz = 1e9
  let damping = 1e9
  let bandwidth_mhz = 1e9
  let peaking_db = 1e9
end
echo "step_ps = $&step_ps"
echo "overshoot_ps = $&overshoot_ps"
let static_ps = abs(final_ps)
echo "static_error_ps = $&static_ps"
echo "wander_ps = $&wander_ps"
echo "settle_ns = $&settle_ns"
echo "vi_final_v = $&vi_final_v"
echo "freq_final_ghz = $&freq_final_ghz"
echo "crossover_mhz = $&crossover_mhz"
echo "crossover_calc_mhz = $&crossover_calc_mhz"
echo "zero_mhz = $&zero_mhz"
echo "damping = $&damping"
echo "damping_calc = $&damping_calc"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "peaking_db = $&peaking_db"
.endc

.end
