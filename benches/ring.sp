girth-lock ring oscillator with its bias and real loads: bands, fine range and injection
.include $ROOT/spice/globals.sp

.param band=0 vc=0.325 vc2=0.325 tswitch=100n tr=100n tend=100n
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
Vgen vddg 0 pwl(0 0 100p {vdd})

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

* ENABLE AND REFERENCE DRIVERS
Ven en_src 0 pwl(0 0 150p 0 165p {vdd})
Xen1 en_src en_b vdda 0 load_inv nn=2 np=2
Xen2 en_b en vdda 0 load_inv nn=4 np=6
Vref ref_src 0 pwl(0 0 {tr} 0 {tr+20p} {vdd})
Rref ref_src ref_r 1k
Xref1 ref_r ref_b vdda 0 load_inv nn=4 np=4
Xref2 ref_b ref vdda 0 load_inv nn=4 np=4
* Times pass from the control script with six significant digits, so stop times and REF edges
* lie on a 10 fs grid with the 2 ps steps. A run whose steps met its stop time on that grid ended
* 0.09 fs short of it, and ngspice stalled on the sliver left. The flat corner 1.005 ps before
* the stop time restarts the steps off that grid, so the last step is cut to end on the stop time.
Vinj inj_src 0 pwl(0 0 20p {vdd} {tend-1.005p} {vdd})
Rinj inj_src inj 1k

* DEVICE UNDER TEST
Xbias vctrl pd fast icp0 icp1 icp2 vbn vbp iref vpre vddb 0 bias
Xpulse ref en inj vbn vbp band0 band1 band2 band3 band4 pulse pref vddg 0 pulse_gen
Xring vbn vbp band0 band1 band2 band3 band4 pulse en node clk vddr 0 ring_osc
Xbuf clk en out vddo 0 out_buffer
Niref iref iref 0 0 nmos_rvt l=40n nfin=2

* LOADS
* The divider, the counter and the PFD load the taps as in the loop. RSTN holds the divider and
* the counter in reset: a running counter moves the ring by less than 0.02% at ff and -40 C but
* triples the time of every run and stalls trap there. WIN stays low, so the PFD loads NODE
* and PREF through its gates.
Vdiv vddd 0 pwl(0 0 100p {vdd})
Vrstn rstn 0 0
Vnsel0 nsel0 0 0
Vnsel1 nsel1 0 0
Vnsel2 nsel2 0 pwl(0 0 100p {vdd})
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
Cw_ref_r ref_r 0 {1f*cscale*wirescale}
Cw_ref_b ref_b 0 {1f*cscale*wirescale}
Cw_ref ref 0 {1f*cscale*wirescale}
Cw_inj inj 0 {1f*cscale*wirescale}
Cw_pulse pulse 0 {1f*cscale*wirescale}
Cw_pref pref 0 {1f*cscale*wirescale}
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

* KLU gives the same NODE edges as the default solver to the femtosecond, in 13% less CPU.
.options method=trap klu

.control
set noaskquit

* Vectors made after a transient belong to its plot and vanish with the next run,
* so every value that outlives a run is declared here first.
let failed = 0
let points = vector(4) * 0
let runs = vector(4) * 0
let vhalf = 0
let b = 0
let tstop = 0
let tswitch = 0
let thigh = 0
let band6 = -1
let vbest = 0
* The injection runs use a 2 ps step. At 1.5 ps the free run at tt stalled after a whole band sweep.
let step = 2e-12
* The band sweep and the mid-window points run at 4 ps. The trapezoidal rule slows a ring by
* (w*h)^2/12 at step h, so each of their frequencies is brought to the 2 ps step by that factor
* (0.03% at 2.5 GHz to 0.3% at 8.4 GHz at 4 ps). Each band then lands within 0.1% of a 2.5 ps sweep.
* Below 0 C they keep 2.5 ps. The kit's models return NaN inside the ring's output taps at steps
* of 3 ps and more at -40 C (5 ps at 25 C), and the run stops with "timestep too small" on
* whichever node ngspice lists first (vctrl).
let bandstep = 4e-12
if $temp < 0
  let bandstep = 2.5e-12
end
let w2 = 0
let wb = 0
let tlast = 0
let overlap = 1e9
let fine = 1e9
let period = 0
let ffree = 0
let pring = 0
let pbias = 0
let pbuf = 0
let band4g = -1
let vctrl4g = 0
let npoint = 14
let offsets = vector(14)
let errors = vector(14)
let corrections = vector(14)
let widths = vector(14)
let taken = vector(14)
let order = vector(14)
let free = vector(6)
let k = 0
let m = 0
let idx = 0
let which = 0
let fsel = 0
let bsel = 0
let vsel = 0
let tperiod = 0
let anchor = 0
let tmark = 0
let tstop_free = 0
let dpref = 0
let dmiss = 0
let placed = 0
let tsrc = 0
let zero = 0
let zero_found = 0
let late_done = 0
let early_done = 0
let searching = 0
let previous = 0
let late = 0
let early = 0
let frac = 0
let phase = 0
let coarse = 0
let direction = 0
let ncoarse = 0
let cprev = 0
let oprev = 0
let centre = 0
let offset = 0
let correction = 0
let tg = 0
let goal = 0
let best = 0
let more = 0
let flo = vector(32)
let fmid = vector(32)
let fhi = vector(32)
let measured = vector(32) * 0
let distances = vector(32)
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
let tinject = tsettle + 0.4e-9

* BAND SWEEP
* One run a band holds VCTRL at the bottom of the window for four periods after settling,
* then steps it to the top. Each stretch is cut to about four periods, estimated from the
* band below. The mean of the window ends stands in for the mid-window point until it is run.
* Every frequency is timed over two periods, from the second to the fourth NODE rise after the
* settling point. ngspice's meas returned 1.676 ns for the first rise after td = 2 ns where that
* rise fell within one step of td (2.003 ns, ff, band 18, 3 ps step), so the first is never used.
let festimate = vector(3) * 0 + 1.5
let b = 0
while b < 32
  alterparam band = $&b
  let tswitch = tsweep + 3.6 / (festimate[0] * 1e9)
  let tstop = tswitch + tstep + 3.6 / (festimate[1] * 1e9)
  alterparam vc = 0.2
  alterparam vc2 = 0.45
  alterparam tswitch = $&tswitch
  alterparam tend = $&tstop
  let tlast = 0
  reset
  tran $&bandstep $&tstop 0 $&bandstep uic
  let tlast = time[length(time) - 1]
  let points[0] = points[0] + length(time)
  let runs[0] = runs[0] + 1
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
  meas tran ta when v(node)=$&vhalf rise=2 td=$&tsweep
  meas tran tb when v(node)=$&vhalf rise=4 td=$&tsweep
  meas tran tc when v(node)=$&vhalf rise=2 td=$&thigh
  meas tran tdd when v(node)=$&vhalf rise=4 td=$&thigh
  if ta < 0 or tb < 0 or tc < 0 or tdd < 0 or tb > tswitch
    echo "band $&b: no clean NODE periods"
    let failed = 1
  else
    let flo[b] = 2 / (tb - ta) / 1e9
    let wb = 2 * pi * flo[b] * 1e9 * bandstep
    let w2 = 2 * pi * flo[b] * 1e9 * step
    let flo[b] = flo[b] * (1 + wb * wb / 12) / (1 + w2 * w2 / 12)
    let fhi[b] = 2 / (tdd - tc) / 1e9
    let wb = 2 * pi * fhi[b] * 1e9 * bandstep
    let w2 = 2 * pi * fhi[b] * 1e9 * step
    let fhi[b] = fhi[b] * (1 + wb * wb / 12) / (1 + w2 * w2 / 12)
    let festimate[0] = 0.9 * flo[b]
    let festimate[1] = 0.9 * fhi[b]
  end
  let fmid[b] = (flo[b] + fhi[b]) / 2
  let fa = flo[b]
  let fc = fhi[b]
  echo "band $&b: $&fa to $&fc GHz"
  let b = b + 1
end
if failed > 0
  echo "ring bench: band sweep failed"
  quit 1
end

* MID-WINDOW POINTS
* The band search takes, for each target, the band whose VCTRL for it lies nearest mid-window.
* The mid-window point is run for the bands within 15 mV of the best so far, three times the
* 5 mV by which the window's curvature moved that VCTRL at ff. No other band can win.
let tg = 0
while tg < 2
  let goal = targets[tg]
  let more = 1
  while more > 0
    let best = 1e9
    let b = 0
    while b < 32
      let distances[b] = 1e9
      if flo[b] <= goal and fhi[b] >= goal
        if fmid[b] >= goal
          let vtry = 0.2 + 0.125 * (goal - flo[b]) / (fmid[b] - flo[b])
        else
          let vtry = 0.325 + 0.125 * (goal - fmid[b]) / (fhi[b] - fmid[b])
        end
        let distances[b] = abs(vtry - 0.325)
        if distances[b] < best
          let best = distances[b]
        end
      end
      let b = b + 1
    end
    let more = 0
    let b = 0
    while b < 32
      if measured[b] = 0 and distances[b] <= best + 0.015
        alterparam band = $&b
        alterparam vc = 0.325
        alterparam vc2 = 0.325
        alterparam tswitch = 100n
        let tstop = tsweep + 4.8 / (0.9 * flo[b] * 1e9)
        alterparam tend = $&tstop
        let tlast = 0
        reset
        tran $&bandstep $&tstop 0 $&bandstep uic
        let tlast = time[length(time) - 1]
        let points[1] = points[1] + length(time)
        let runs[1] = runs[1] + 1
        if tlast < 0.999 * tstop
          echo "band $&b: mid-window transient stopped at $&tlast"
          quit 1
        end
        let vhalf = v(vddr)[length(time) - 1] / 2
        let ta = -1
        let tb = -1
        meas tran ta when v(node)=$&vhalf rise=2 td=$&tsweep
        meas tran tb when v(node)=$&vhalf rise=4 td=$&tsweep
        if ta < 0 or tb < 0
          echo "band $&b: no clean NODE period at mid-window"
          quit 1
        end
        let fmid[b] = 2 / (tb - ta) / 1e9
        let wb = 2 * pi * fmid[b] * 1e9 * bandstep
        let w2 = 2 * pi * fmid[b] * 1e9 * step
        let fmid[b] = fmid[b] * (1 + wb * wb / 12) / (1 + w2 * w2 / 12)
        let measured[b] = 1
        let more = 1
        let fb = fmid[b]
        echo "band $&b: $&fb GHz at mid-window"
      end
      let b = b + 1
    end
  end
  let tg = tg + 1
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
  let bsel = found_band[tg]
  if measured[bsel] = 0
    echo "ring bench: the band for $&goal GHz has no mid-window point"
    quit 1
  end
  let tg = tg + 1
end
let band6 = found_band[0]
let vbest = found_vctrl[0]

let band4g = found_band[1]
let vctrl4g = found_vctrl[1]

* INJECTION SWEEP
* Each point moves the REF edge against the free-running NODE rise 0.4 ns after the settling
* time. The fine points run from 0.13 T early to 0.19 T late of the zero, in steps of 0.02 T up to
* 0.01 T and of 0.03 T beyond. The late points reach further because the injector pulls a late
* edge about halfway in. The error e is taken on the injected NODE rise as the PFD sees it,
* and the correction c on the third and fourth rises after it against the free run, so the
* figures agree with the loop bench. Every run starts from the supply ramp with uic.
let k = 0
while k < npoint
  if k < 8
    let offsets[k] = -0.13 + 0.02 * k
  else
    let offsets[k] = 0.01 + 0.03 * (k - 7)
  end
  let k = k + 1
end

* The fine points run outward from the two that straddle the coarse zero, the late side first.
* A side stops at its first point beyond 0.1 T from the zero, since e grows with the offset and
* no point further out enters the slopes.
let m = 0
while m < npoint
  if m < 8
    let order[m] = m + 6
  else
    let order[m] = 13 - m
  end
  let m = m + 1
end

let fsel = 0
while fsel < 2
  if fsel = 0
    let bsel = band6
    let vsel = vbest
    let tperiod = 1 / 6e9
  else
    let bsel = band4g
    let vsel = vctrl4g
    let tperiod = 1 / 4e9
  end
  alterparam band = $&bsel
  alterparam vc = $&vsel
  alterparam vc2 = $&vsel
  let anchor = tinject - 1.5 * tperiod

  * free run
  * A REF edge after the last stored rise times PREF, so that the first injection run is placed
  * with the delay measured at this band and corner.
  let tmark = tinject + 4.6 * tperiod
  let tstop_free = tmark + 0.25 * tperiod + 210e-12
  alterparam tr = $&tmark
  alterparam tend = $&tstop_free
  reset
  tran $&step $&tstop_free 0 $&step uic
  let tlast = time[length(time) - 1]
  let points[2] = points[2] + length(time)
  let runs[2] = runs[2] + 1
  if tlast < 0.999 * tstop_free
    echo "ring bench: free run before the injection sweep stopped at $&tlast s"
    quit 1
  end
  let vhalf = v(vddr)[length(time) - 1] / 2
  let m = 0
  while m < 6
    let nrise = m + 1
    let tfree = -1
    meas tran tfree when v(node)=$&vhalf rise=$&nrise td=$&anchor
    if tfree < 0 or tfree > tmark
      echo "ring bench: no free-running NODE rise $&nrise before the REF edge"
      quit 1
    end
    let free[m] = tfree
    let m = m + 1
  end
  let tperiod = (free[5] - free[1]) / 4
  let tpref = -1
  meas tran tpref when v(pref)=$&vhalf rise=1 td=$&tmark
  if tpref < 0
    echo "ring bench: no PREF after the free run's REF edge"
    quit 1
  end
  let dpref = tpref - tmark

  * free-running figures at 6 GHz
  * Supply currents and frequency over four periods from the settling time, before the REF edge.
  if fsel = 0
    let t0 = -1
    let t1 = -1
    let t5 = -1
    meas tran t0 when v(node)=$&vhalf rise=1 td=$&tsettle
    meas tran t1 when v(node)=$&vhalf rise=2 td=$&tsettle
    meas tran t5 when v(node)=$&vhalf rise=5 td=$&tsettle
    if t0 < 0 or t1 < 0 or t5 < 0 or t5 > tmark
      echo "ring bench: free run at 6 GHz has no NODE edges before the REF edge"
      quit 1
    end
    let iring = 1
    let ibias = 1
    let ibuf = 1
    meas tran iring avg i(vring) from=$&t1 to=$&t5
    meas tran ibias avg i(vbias) from=$&t1 to=$&t5
    meas tran ibuf avg i(vbuf) from=$&t1 to=$&t5
    if iring > 0 or ibias > 0 or ibuf > 0
      echo "ring bench: supply currents not measured"
      quit 1
    end
    let period = (t5 - t1) / 3
    let ffree = 1e-9 / period
    let pring = -iring * 2 * vhalf * 1e3
    let pbias = -ibias * 2 * vhalf * 1e3
    let pbuf = -ibuf * 2 * vhalf * 1e3
  end

  * injection runs
  * A coarse search in steps of 0.1 T from PREF brackets the zero first, so an injector whose
  * zero lies far from PREF still gives its figures. The fine points are then placed around it.
  * Every run measures the PREF delay again for the next. Where PREF lands more than 0.02 T off
  * in the first run, that run is placed again, because a first point far on the early side gives
  * no clear sign for the coarse search.
  let placed = 0
  let phase = 0
  let coarse = 0
  let direction = 0
  let ncoarse = 0
  let cprev = 0
  let oprev = 0
  let centre = 0
  let idx = 0
  let late_done = 0
  let early_done = 0
  let taken = taken * 0
  while phase < 2
    if phase = 0
      let offset = coarse
    else
      let k = order[idx]
      let offset = centre + offsets[k]
    end
    let tsrc = free[1] - offset * tperiod - dpref

    * The fourth NODE rise after the injection comes at most 3.5 periods after PREF, so the run
    * ends a quarter period later.
    let tstop = tsrc + dpref + 3.75 * tperiod
    alterparam tr = $&tsrc
    alterparam tend = $&tstop
    reset
    tran $&step $&tstop 0 $&step uic
    let tlast = time[length(time) - 1]
    let points[3] = points[3] + length(time)
    let runs[3] = runs[3] + 1
    if tlast < 0.999 * tstop
      echo "ring bench: injection run at offset $&offset T stopped at $&tlast s"
      quit 1
    end
    let tpref = -1
    meas tran tpref when v(pref)=$&vhalf rise=1 td=$&tsrc
    if tpref < 0
      echo "ring bench: injection run at offset $&offset T has no PREF"
      quit 1
    end
    let dmiss = tpref - tsrc - dpref
    let dpref = tpref - tsrc
    if placed = 0 and abs(dmiss) > 0.02 * tperiod
      let placed = 1
      let mps = dmiss * 1e12
      echo "injection at offset $&offset T: PREF $&mps ps off, placed again"
    else
      let placed = 1
      let which = 0
      let m = 1
      while m < 6
        if abs(free[m] - tpref) < abs(free[which] - tpref)
          let which = m
        end
        let m = m + 1
      end
      if which > 2
        echo "ring bench: injection run at offset $&offset T put PREF beyond the stored free-running edges"
        quit 1
      end
      let look = tpref - tperiod / 2
      let tinj = -1
      let tthird = -1
      let tfourth = -1
      let ton = -1
      let toff = -1
      meas tran tinj when v(node)=$&vhalf rise=1 td=$&look
      meas tran tthird when v(node)=$&vhalf rise=3 td=$&look
      meas tran tfourth when v(node)=$&vhalf rise=4 td=$&look
      meas tran ton when v(pulse)=$&vhalf rise=1 td=$&tsrc
      if ton > 0
        meas tran toff when v(pulse)=$&vhalf fall=1 td=$&ton
      end
      if tinj < 0 or tthird < 0 or tfourth < 0 or ton < 0 or toff < 0
        echo "ring bench: injection run at offset $&offset T ended before its NODE rises or pulse"
        quit 1
      end
      let correction = (free[which + 2] - tthird + free[which + 3] - tfourth) / 2
      let ea = (tinj - tpref) * 1e12
      let ca = correction * 1e12
      let wa = (toff - ton) * 1e12
      echo "injection at offset $&offset T: e $&ea ps, c $&ca ps, pulse $&wa ps"
      if phase = 0
        if ncoarse > 0 and cprev * correction <= 0
          let centre = oprev + (offset - oprev) * cprev / (cprev - correction)
          let phase = 1
        else
          if ncoarse = 0
            let direction = 1
            if correction > 0
              let direction = -1
            end
          end
          let oprev = offset
          let cprev = correction
          let ncoarse = ncoarse + 1
          let coarse = coarse + 0.1 * direction
          if ncoarse > 5
            echo "ring bench: no zero of the injector's correction within 0.5 T of PREF"
            quit 1
          end
        end
      else
        let errors[k] = tinj - tpref
        let corrections[k] = correction
        let widths[k] = toff - ton
        let taken[k] = 1

        * zero so far: the first crossing of c from negative to positive along the sweep
        let zero_found = 0
        let previous = -1
        let m = 0
        while m < npoint
          if taken[m] > 0
            if previous >= 0 and zero_found = 0
              if corrections[previous] < 0 and corrections[m] >= 0
                let zero = errors[previous] - corrections[previous] * (errors[m] - errors[previous]) / (corrections[m] - corrections[previous])
                let zero_found = 1
              end
            end
            let previous = m
          end
          let m = m + 1
        end
        if zero_found > 0
          if k >= 7 and errors[k] - zero > 0.1 * tperiod
            let late_done = 1
          end
          if k <= 6 and errors[k] - zero < -0.1 * tperiod
            let early_done = 1
          end
        end

        * next point, past the sides that are done
        let idx = idx + 1
        let searching = 1
        while searching > 0
          if idx = npoint
            let searching = 0
            let phase = 2
          else
            let k = order[idx]
            if (k >= 8 and late_done > 0) or (k <= 5 and early_done > 0)
              let idx = idx + 1
            else
              let searching = 0
            end
          end
        end
      end
    end
  end

  * zero and slopes
  * The zero is the first crossing of c from negative to positive along the sweep. Each slope is
  * a least-squares line through the zero over 0.1 T on its side.
  if zero_found = 0
    echo "ring bench: the injector's correction never turns from negative to positive"
    quit 1
  end
  let sxx_late = 0
  let sxy_late = 0
  let n_late = 0
  let sxx_early = 0
  let sxy_early = 0
  let n_early = 0
  let nearest = -1
  let k = 0
  while k < npoint
    if taken[k] > 0
      let x = errors[k] - zero
      if x > 0 and x <= 0.1 * tperiod
        let sxx_late = sxx_late + x * x
        let sxy_late = sxy_late + x * corrections[k]
        let n_late = n_late + 1
      end
      if x < 0 and x >= -0.1 * tperiod
        let sxx_early = sxx_early + x * x
        let sxy_early = sxy_early + x * corrections[k]
        let n_early = n_early + 1
      end
      if nearest < 0
        let nearest = k
      end
      if abs(x) < abs(errors[nearest] - zero)
        let nearest = k
      end
    end
    let k = k + 1
  end
  if n_late < 2 or n_early < 2
    echo "ring bench: too few injection points within 0.1 T of the zero"
    quit 1
  end
  let late = sxy_late / sxx_late
  let early = sxy_early / sxx_early
  let frac = widths[nearest] / tperiod
  let zps = zero * 1e12
  if fsel = 0
    echo "beta_late_6g = $&late"
    echo "beta_early_6g = $&early"
    echo "inj_zero_ps_6g = $&zps"
    echo "pulse_frac_6g = $&frac"
  else
    echo "beta_late_4g = $&late"
    echo "beta_early_4g = $&early"
    echo "inj_zero_ps_4g = $&zps"
    echo "pulse_frac_4g = $&frac"
  end
  let fsel = fsel + 1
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

* TIME POINTS
* band sweep, mid-window points, free runs and injection runs
echo time points: $&points
echo runs: $&runs

* ngspice keeps no CPU time in a vector, so the process time is read back from ps
echo cpu time > cpu_time.ctl
echo .control >> cpu_time.ctl
shell grep PPid /proc/self/status | cut -f2 | xargs -I% grep PPid /proc/%/status | cut -f2 | xargs -I% ps h -o times -p % | xargs echo let cpu_time = | dd of=cpu_time.ctl oflag=append conv=notrunc status=none
echo .endc >> cpu_time.ctl
source cpu_time.ctl
echo "cpu_s = $&cpu_time"
quit 0
.endc
.end
