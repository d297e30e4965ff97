girth-lock ring oscillator with its bias and real loads: bands, fine range and injection
.include $ROOT/spice/globals.sp

.param band=0 vc=0.325 vc2=0.325 tswitch=100n tp=100n
.param b0={band-2*floor(band/2)}
.param b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)}
.param b4={floor(band/16)}

* KIT INVERTER FOR LOADS AND DRIVERS
.subckt load_inv A Y VDD VSS nn=3 np=3
N1 Y A VDD VDD pmos_rvt l=20n nfin={np}
N2 Y A VSS VSS nmos_rvt l=20n nfin={nn}
* An output with no capacitance stalls the time step at -40 C, so every stand-in drives a small wire.
C1 Y VSS {0.5f*cscale*wirescale}
.ends

* SUPPLIES
* Every supply ramps up from zero and every transient starts with uic. At -40 C the operating
* point fails on nodes held only by off devices.
Vring vddr 0 pwl(0 0 100p {vdd})
Vbias vddb 0 pwl(0 0 100p {vdd})
Vbuf vddo 0 pwl(0 0 100p {vdd})
Vaux vdda 0 pwl(0 0 100p {vdd})

* CONTROLS
Vctrl vctrl_src 0 pwl(0 {vc} {tswitch} {vc} {tswitch+50p} {vc2})
Rctrl vctrl_src vctrl 1k
Vpd pd 0 0
Vfast fast 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vband0 band0 0 pwl(0 0 100p {vdd*b0})
Vband1 band1 0 pwl(0 0 100p {vdd*b1})
Vband2 band2 0 pwl(0 0 100p {vdd*b2})
Vband3 band3 0 pwl(0 0 100p {vdd*b3})
Vband4 band4 0 pwl(0 0 100p {vdd*b4})

* ENABLE AND PULSE DRIVERS
Ven en_src 0 pwl(0 0 150p 0 165p {vdd})
Xen1 en_src en_b vdda 0 load_inv nn=2 np=2
Xen2 en_b en vdda 0 load_inv nn=4 np=6
Vpulse pulse_src 0 pwl(0 0 {tp} 0 {tp+15p} {vdd} {tp+25p} {vdd} {tp+40p} 0)
Xpl1 pulse_src pulse_b vdda 0 load_inv nn=2 np=3
Xpl2 pulse_b pulse vdda 0 load_inv nn=4 np=6

* DEVICE UNDER TEST
Xbias vctrl pd fast icp0 icp1 icp2 vbn vbp iref vpre vddb 0 bias
Xring vbn vbp band0 band1 band2 band3 band4 pulse en node clk vddr 0 ring_osc
Xbuf clk en out vddo 0 out_buffer
Niref iref iref 0 0 nmos_rvt l=40n nfin=2

* LOADS
* The divider, the counter and the PFD load the taps as in the loop. RSTN holds the divider and
* the counter in reset: a running counter moves the ring by less than 0.02% at ff and -40 C but
* triples the time of every run and stalls trap there. PREF is held low, so the PFD only loads
* NODE through its gate.
Vdiv vddd 0 pwl(0 0 100p {vdd})
Vrstn rstn 0 0
Vnsel0 nsel0 0 0
Vnsel1 nsel1 0 0
Vnsel2 nsel2 0 pwl(0 0 100p {vdd})
Vpref pref 0 0
Xdiv clk rstn half halfb vddd 0 tspc_div2
Xcount half nsel0 nsel1 nsel2 rstn node win divclk state0 state1 state2 vddd 0 counter
Xpfd pref node win en up upb dn dnb vddd 0 pfd
Ctree out 0 {50f*cscale}

* WIRES BETWEEN BLOCKS
Cw_vctrl vctrl 0 {1f*cscale*wirescale}
Cw_vbn vbn 0 {1f*cscale*wirescale}
Cw_vbp vbp 0 {1f*cscale*wirescale}
Cw_iref iref 0 {1f*cscale*wirescale}
Cw_vpre vpre 0 {1f*cscale*wirescale}
Cw_pulse pulse 0 {1f*cscale*wirescale}
Cw_en en 0 {1f*cscale*wirescale}
Cw_node node 0 {1f*cscale*wirescale}
Cw_clk clk 0 {1f*cscale*wirescale}
Cw_out out 0 {1f*cscale*wirescale}
Cw_half half 0 {1f*cscale*wirescale}
Cw_halfb halfb 0 {1f*cscale*wirescale}
Cw_win win 0 {1f*cscale*wirescale}
Cw_divclk divclk 0 {1f*cscale*wirescale}
Cw_up up 0 {1f*cscale*wirescale}
Cw_upb upb 0 {1f*cscale*wirescale}
Cw_dn dn 0 {1f*cscale*wirescale}
Cw_dnb dnb 0 {1f*cscale*wirescale}

.options method=trap

.control
set noaskquit

* Vectors made after a transient belong to its plot and vanish with the next run,
* so every value that outlives a run is declared here first.
let failed = 0
let vhalf = 0
let b = 0
let tstop = 0
let tswitch = 0
let thigh = 0
let band6 = -1
let vbest = 0
* Every run uses the same 2 ps step. At 1.5 ps the free run at tt stalled after a whole band sweep.
let step = 2e-12
let needed = 0
let tlast = 0
let overlap = 1e9
let fine = 1e9
let tref0 = 0
let tref1 = 0
let tref5 = 0
let period = 0
let span_ref = 0
let ffree = 0
let pring = 0
let pbias = 0
let pbuf = 0
let nstep = 17
let offset = vector(17)
let advance = vector(17)
let delay = 12e-12
let k = 0
let target = 0
let tsrc = 0
let flo = vector(32)
let fmid = vector(32)
let fhi = vector(32)
let targets = vector(2)
let targets[0] = 6
let targets[1] = 4
let found_band = vector(2) - 1
let found_vctrl = vector(2)
let found_kvco = vector(2)
let found_fine = vector(2)

* The bias and the band capacitor plates settle within about 2 ns of the supply ramp, and the
* ring within 1 ns of a step on VCTRL, so NODE is timed from those points on.
let tsettle = 2.5e-9
let tsweep = 2.0e-9
let tstep = 1.0e-9

* BAND SWEEP
* One run a band holds VCTRL at the bottom of the window for four periods after settling,
* then steps it to the top. Each stretch is cut to about four periods, estimated from the
* band below. The mid-window point is run only where a band reaches 4 or 6 GHz, elsewhere
* the mean of the window ends stands in for it.
let festimate = vector(3) * 0 + 1.5
let b = 0
while b < 32
  alterparam band = $&b
  let tswitch = tsweep + 3.6 / (festimate[0] * 1e9)
  let tstop = tswitch + tstep + 3.6 / (festimate[1] * 1e9)
  alterparam vc = 0.2
  alterparam vc2 = 0.45
  alterparam tswitch = $&tswitch
  let tlast = 0
  reset
  tran $&step $&tstop 0 $&step uic
  let tlast = time[length(time) - 1]
  if tlast < 0.999 * tstop
    echo "band $&b: transient stopped at $&tlast"
    quit 1
  end
  let vhalf = v(vddr)[length(time) - 1] / 2
  let thigh = tswitch + tstep
  let ta = -1
  let tb = -1
  let tc = -1
  let tdd = -1
  meas tran ta when v(node)=$&vhalf rise=1 td=$&tsweep
  meas tran tb when v(node)=$&vhalf rise=4 td=$&tsweep
  meas tran tc when v(node)=$&vhalf rise=1 td=$&thigh
  meas tran tdd when v(node)=$&vhalf rise=4 td=$&thigh
  if ta < 0 or tb < 0 or tc < 0 or tdd < 0 or tb > tswitch
    echo "band $&b: no clean NODE periods"
    let failed = 1
  else
    let flo[b] = 3 / (tb - ta) / 1e9
    let fhi[b] = 3 / (tdd - tc) / 1e9
    let festimate[0] = 0.9 * flo[b]
    let festimate[1] = 0.9 * fhi[b]
  end
  let needed = 0
  if flo[b] < 6.5 and fhi[b] > 5.5
    let needed = 1
  end
  if flo[b] < 4.4 and fhi[b] > 3.6
    let needed = 1
  end
  if needed > 0
    alterparam vc = 0.325
    alterparam vc2 = 0.325
    alterparam tswitch = 100n
    let tstop = tsweep + 4.8 / (festimate[0] * 1e9)
    let tlast = 0
    reset
    tran $&step $&tstop 0 $&step uic
    let tlast = time[length(time) - 1]
    if tlast < 0.999 * tstop
      echo "band $&b: mid-window transient stopped at $&tlast"
      quit 1
    end
    let ta = -1
    let tb = -1
    meas tran ta when v(node)=$&vhalf rise=1 td=$&tsweep
    meas tran tb when v(node)=$&vhalf rise=4 td=$&tsweep
    if ta < 0 or tb < 0
      echo "band $&b: no clean NODE period at mid-window"
      let failed = 1
    else
      let fmid[b] = 3 / (tb - ta) / 1e9
    end
  else
    let fmid[b] = (flo[b] + fhi[b]) / 2
  end
  let fa = flo[b]
  let fb = fmid[b]
  let fc = fhi[b]
  echo "band $&b: $&fa $&fb $&fc GHz"
  let b = b + 1
end
if failed > 0
  echo "ring bench: band sweep failed"
  quit 1
end

* BAND FIGURES
let b = 0
while b < 31
  let wlow = fhi[b] - flo[b]
  let whigh = fhi[b + 1] - flo[b + 1]
  let wide = wlow
  if whigh > wlow
    let wide = whigh
  end
  let o = 100 * (fhi[b] - flo[b + 1]) / wide
  if o < overlap
    let overlap = o
  end
  let b = b + 1
end
let b = 0
while b < 32
  let r = 100 * (fhi[b] - flo[b]) / fmid[b]
  if r < fine
    let fine = r
  end
  let b = b + 1
end

* BANDS AT 6 AND 4 GHZ
* The band whose VCTRL for the target lies nearest mid-window, as the band search picks it.
let tg = 0
while tg < 2
  let goal = targets[tg]
  let best = 1e9
  let b = 0
  while b < 32
    if flo[b] <= goal and fhi[b] >= goal
      if fmid[b] >= goal
        let slope = (fmid[b] - flo[b]) / 0.125
        let vtry = 0.2 + (goal - flo[b]) / slope
      else
        let slope = (fhi[b] - fmid[b]) / 0.125
        let vtry = 0.325 + (goal - fmid[b]) / slope
      end
      let distance = abs(vtry - 0.325)
      if distance < best
        let best = distance
        let found_band[tg] = b
        let found_vctrl[tg] = vtry
        let found_kvco[tg] = slope
        let found_fine[tg] = 100 * (fhi[b] - flo[b]) / fmid[b]
      end
    end
    let b = b + 1
  end
  if found_band[tg] < 0
    echo "ring bench: no band contains $&goal GHz"
    quit 1
  end
  let tg = tg + 1
end
let band6 = found_band[0]
let vbest = found_vctrl[0]

* FREE RUN AT 6 GHZ
alterparam band = $&band6
alterparam vc = $&vbest
alterparam vc2 = $&vbest
alterparam tswitch = 100n
alterparam tp = 100n
let tstop = tsettle + 1.3e-9
let tlast = 0
reset
tran $&step $&tstop 0 $&step uic
let tlast = time[length(time) - 1]
if tlast < 0.999 * tstop
  echo "ring bench: free run at 6 GHz stopped at $&tlast"
  quit 1
end
let vhalf = v(vddr)[length(time) - 1] / 2
let t0 = -1
let t1 = -1
let t5 = -1
meas tran t0 when v(node)=$&vhalf rise=1 td=$&tsettle
meas tran t1 when v(node)=$&vhalf rise=2 td=$&tsettle
meas tran t5 when v(node)=$&vhalf rise=5 td=$&tsettle
let iring = 1
let ibias = 1
let ibuf = 1
if t0 < 0 or t1 < 0 or t5 < 0
  echo "ring bench: free run at 6 GHz has no NODE edges"
  quit 1
end
meas tran iring avg i(vring) from=$&t1 to=$&t5
meas tran ibias avg i(vbias) from=$&t1 to=$&t5
meas tran ibuf avg i(vbuf) from=$&t1 to=$&t5
if iring > 0 or ibias > 0 or ibuf > 0
  echo "ring bench: supply currents not measured"
  quit 1
end
let tref0 = t0
let tref1 = t1
let tref5 = t5
let period = (t5 - t1) / 3
let span_ref = t5 - t0
let ffree = 1e-9 / period
let pring = -iring * 2 * vhalf * 1e3
let pbias = -ibias * 2 * vhalf * 1e3
let pbuf = -ibuf * 2 * vhalf * 1e3

* INJECTION SWEEP
let k = 0
while k < nstep
  let target = tref1 + period * (k / 16 - 0.5)
  let tsrc = target - delay - 7.5e-12
  alterparam tp = $&tsrc
  let tstop = tsettle + 1.3e-9
  let tlast = 0
  reset
  tran $&step $&tstop 0 $&step uic
  let tlast = time[length(time) - 1]
  if tlast < 0.999 * tstop
    echo "ring bench: injection run $&k did not finish"
    quit 1
  end
  let p0 = -1
  let e0 = -1
  let e5 = -1
  meas tran p0 when v(pulse)=$&vhalf rise=1
  meas tran e0 when v(node)=$&vhalf rise=1 td=$&tsettle
  meas tran e5 when v(node)=$&vhalf rise=5 td=$&tsettle
  if p0 < 0 or e0 < 0 or e5 < 0
    echo "ring bench: injection run $&k failed"
    quit 1
  end
  let delay = p0 - tsrc - 7.5e-12
  let offset[k] = (p0 - tref1) * 1e12
  let advance[k] = (span_ref - (e5 - e0)) * 1e12
  let oa = offset[k]
  let ob = advance[k]
  echo "injection offset $&oa ps advance $&ob ps"
  let k = k + 1
end

* INJECTOR ZERO AND SLOPE
* The restoring flank runs from the largest advance down towards zero as the pulse moves later.
* A straight line through its points between 10% and 90% of the peak gives beta and the zero.
let peak = 0
let ipeak = -1
let k = 0
while k < nstep
  if advance[k] > peak
    let peak = advance[k]
    let ipeak = k
  end
  let k = k + 1
end
if ipeak < 0 or peak < 1
  echo "ring bench: injection gives no advance"
  quit 1
end
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let count = 0
let k = ipeak
let inflank = 1
while k < nstep
  if inflank > 0
    if advance[k] <= 0.9 * peak and advance[k] >= 0.1 * peak
      let sx = sx + offset[k]
      let sy = sy + advance[k]
      let sxx = sxx + offset[k] * offset[k]
      let sxy = sxy + offset[k] * advance[k]
      let count = count + 1
    end
    if advance[k] < 0.1 * peak
      let inflank = 0
    end
  end
  let k = k + 1
end
if count < 2
  echo "ring bench: too few points on the restoring flank"
  quit 1
end
let slope = (count * sxy - sx * sy) / (count * sxx - sx * sx)
let intercept = (sy - slope * sx) / count
let beta = -slope
let zero = -intercept / slope
if beta <= 0
  echo "ring bench: injection slope is not restoring"
  quit 1
end

* FIGURES
let fa = flo[0]
let fc = fhi[31]
let band4 = found_band[1]
let v4 = found_vctrl[1]
let k6 = found_kvco[0]
let k4 = found_kvco[1]
let r6 = found_fine[0]
let r4 = found_fine[1]
echo "fmin_ghz = $&fa"
echo "fmax_ghz = $&fc"
echo "overlap_pct = $&overlap"
echo "fine_min_pct = $&fine"
echo "kvco_ghz_per_v = $&k6"
echo "kvco_4g_ghz_per_v = $&k4"
echo "fine_6g_pct = $&r6"
echo "fine_4g_pct = $&r4"
echo "band_6g = $&band6"
echo "vctrl_6g = $&vbest"
echo "band_4g = $&band4"
echo "vctrl_4g = $&v4"
echo "f_free_ghz = $&ffree"
echo "ring_power_mw = $&pring"
echo "bias_power_mw = $&pbias"
echo "buffer_power_mw = $&pbuf"
echo "inj_zero_ps = $&zero"
echo "beta = $&beta"
quit 0
.endc
.end
