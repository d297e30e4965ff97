Pump chain bench: pulse_gen, pfd, charge_pump and loop_filter at VCTRL 0.325 V
.include $ROOT/spice/globals.sp

* STIMULUS CELLS
.subckt stim_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=3
Nn y a vss vss nmos_rvt l=20n nfin=3
.ends

.param tref=4n
.param tedge=20p
.param tnode=0.5n
.param window=0.35n
.param hold=0.325
.param band=24

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vinj inj 0 {vdd}
vtrack track 0 {vdd}
vpreset preset 0 0
vvpre vpre 0 0.325
iref 0 iref 5u

* REFERENCE THROUGH TWO INVERTERS
vrefsrc refsrc 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {tref/2-tedge} {tref})
xrefa refsrc refmid vdd 0 stim_inv
xrefb refmid ref vdd 0 stim_inv

* BIAS FOR THE PULSE GENERATOR'S REPLICA
* The replica stages take VBN and VBP from a bias cell at the mid-window VCTRL and the band
* code of the 6 GHz point at tt, so PULSE has the width that it has in the loop there.
vctrl_bias vctrl_src 0 0.325
rctrl_bias vctrl_src vctrl_bias 1k
vpd pd 0 0
vfast fast 0 0
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
xbias vctrl_bias pd fast icp0 icp1 icp2 vbn vbp iref_bias vpre_bias vdd 0 bias
niref_bias iref_bias iref_bias 0 0 nmos_rvt l=40n nfin=2
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband4 band4 0 {vdd*floor(band/16)}

* RING NODE AND WINDOW STAND-INS
* NODE is a single half-period pulse of the 6 GHz ring, delayed from the reference edge by tnode.
vnodesrc nodesrc 0 pulse(0 {vdd} {0.2n+tnode} {tedge} {tedge} {83p-tedge} {tref})
xnodea nodesrc nodemid vdd 0 stim_inv
xnodeb nodemid node vdd 0 stim_inv
vwinsrc winsrc 0 pulse(0 {vdd} {0.2n+tnode-window/2} {tedge} {tedge} {window} {tref})
xwina winsrc winmid vdd 0 stim_inv
xwinb winmid win vdd 0 stim_inv

* CHAIN
xpulse ref en inj vbn vbp band0 band1 band2 band3 band4 pulse pref vdd 0 pulse_gen
xpfd pref node win en up upb dn dnb vdd 0 pfd
xpump up upb dn dnb iref cpout vdd 0 charge_pump
vsense cpout cpin 0
xfilter cpin vctrl track preset vpre 0 loop_filter
.ic v(vctrl)=0.325 v(xfilter.zero)=0.325

* INJECTOR LOAD
* The gates of the two injector switches, on nodes A and B of the ring.
Ninjector_a vdd pulse 0 0 nmos_rvt l=20n nfin=24
Ninjector_b vdd pulse 0 0 nmos_rvt l=20n nfin=20

* WIRE LOADS BETWEEN BLOCKS
cw_ref ref 0 {1f*cscale*wirescale}
cw_en en 0 {1f*cscale*wirescale}
cw_inj inj 0 {1f*cscale*wirescale}
cw_pulse pulse 0 {1f*cscale*wirescale}
cw_pref pref 0 {1f*cscale*wirescale}
cw_node node 0 {1f*cscale*wirescale}
cw_win win 0 {1f*cscale*wirescale}
cw_up up 0 {1f*cscale*wirescale}
cw_upb upb 0 {1f*cscale*wirescale}
cw_dn dn 0 {1f*cscale*wirescale}
cw_dnb dnb 0 {1f*cscale*wirescale}
cw_iref iref 0 {1f*cscale*wirescale}
cw_cpout cpout 0 {1f*cscale*wirescale}
cw_vctrl vctrl 0 {1f*cscale*wirescale}
cw_track track 0 {1f*cscale*wirescale}
cw_preset preset 0 {1f*cscale*wirescale}
cw_vpre vpre 0 {1f*cscale*wirescale}
cw_vctrl_bias vctrl_bias 0 {1f*cscale*wirescale}
cw_vbn vbn 0 {1f*cscale*wirescale}
cw_vbp vbp 0 {1f*cscale*wirescale}
cw_iref_bias iref_bias 0 {1f*cscale*wirescale}
cw_vpre_bias vpre_bias 0 {1f*cscale*wirescale}

* PUMP CURRENTS INTO A HELD OUTPUT
* Two more pumps with static switch levels, one sourcing and one sinking, held at one window
* point in each run. A held level must not step during a run, because the floating switch node
* of the idle side then feeds a slow tail into the reading.
vupon_b upon_b 0 0
vupon_dn upon_dn 0 0
vdnon_b dnon_b 0 {vdd}
vdnon_dn dnon_dn 0 {vdd}
iref_up 0 iref_up 5u
iref_dn 0 iref_dn 5u
xpump_up vdd upon_b upon_dn vdd iref_up cpout_up vdd 0 charge_pump
xpump_dn 0 dnon_b dnon_dn 0 iref_dn cpout_dn vdd 0 charge_pump
vhold_up cpout_up 0 {hold}
vhold_dn cpout_dn 0 {hold}

.control
set noaskquit
setplot const
let delays = vector(3)
let charges = vector(3)
let shifts = vector(3)
let shifts[0] = 40e-12
let shifts[1] = 60e-12
let levels = vector(3)
let levels[0] = 0.2
let levels[1] = 0.325
let levels[2] = 0.45
let iup = vector(3)
let idn = vector(3)
let pulse_width = 0
let pref_delay = 0
let overlap = 0

* NODE DELAY SWEEP
* The runs start from uic because the dynamic PFD nodes keep the full operating point from
* converging at ff. The first cycle settles the PFD and the pump, the second is measured.
* The charge is not linear in the delay far from balance, because the flip-flop that is set
* first is reset a few ps later, so the third run is placed at the first estimate.
foreach trial 0 1 2
  if $trial = 2
    setplot const
    let coarse_slope = (charges[1]-charges[0])/(delays[1]-delays[0])
    let shifts[2] = shifts[0] - charges[0]/coarse_slope
  end
  let shift = const.shifts[$trial]
  let level = const.levels[$trial]
  alterparam tnode = $&shift
  alterparam hold = $&level
  reset
  tran 1p 8.2n 0 1p uic
  rusage time
  let tpref_rise = -1
  let tnode_rise = -1
  let tpulse_rise = -1
  let tpulse_fall = -1
  let tup_rise = -1
  let tup_fall = -1
  let tdn_rise = -1
  let tdn_fall = -1
  meas tran tpref_rise when v(pref)=0.5*vdd rise=1 td=4n
  meas tran tnode_rise when v(node)=0.5*vdd rise=1 td=4n
  meas tran tpulse_rise when v(pulse)=0.5*vdd rise=1 td=4n
  meas tran tpulse_fall when v(pulse)=0.5*vdd fall=1 td=4n
  meas tran tup_rise when v(up)=0.5*vdd rise=1 td=4n
  meas tran tup_fall when v(up)=0.5*vdd fall=1 td=4n
  meas tran tdn_rise when v(dn)=0.5*vdd rise=1 td=4n
  meas tran tdn_fall when v(dn)=0.5*vdd fall=1 td=4n
  let charge = 1
  meas tran charge integ i(vsense) from=4.1n to=8.1n
  let held_up = 0
  let held_dn = 0
  meas tran held_up avg i(vhold_up) from=3.5n to=4n
  meas tran held_dn avg i(vhold_dn) from=3.5n to=4n
  if tpref_rise < 4n or tnode_rise < 4n or tpulse_fall < 4n or tup_fall < 4n or tdn_fall < 4n
    echo "pump bench: an edge of the second reference cycle is missing"
    quit 1
  end
  if abs(charge) > 1e-12
    echo "pump bench: the run stopped before the end of the second cycle"
    quit 1
  end
  let const.delays[$trial] = tnode_rise - tpref_rise
  let const.charges[$trial] = charge
  let const.iup[$trial] = held_up*1e6
  let const.idn[$trial] = -held_dn*1e6
  let const.pulse_width = (tpulse_fall-tpulse_rise)*1e12
  let const.pref_delay = (tpref_rise-tpulse_rise)*1e12
  let first_fall = tup_fall
  if tdn_fall < tup_fall
    let first_fall = tdn_fall
  end
  let last_rise = tup_rise
  if tdn_rise > tup_rise
    let last_rise = tdn_rise
  end
  let const.overlap = (first_fall - last_rise)*1e12
end

* HELD PUMP CURRENTS
setplot const
if vecmin(iup) < 1 or vecmin(idn) < 1
  echo "pump bench: a held pump carries no current"
  quit 1
end
let mismatch = vecmax(200*abs(iup-idn)/(iup+idn))

* FIGURES
let partner = 0
if abs(const.charges[1]) < abs(const.charges[0])
  let partner = 1
end
let slope = (const.charges[2]-const.charges[partner])/(const.delays[2]-const.delays[partner])
let offset = (const.delays[2] - const.charges[2]/slope)*1e12
let current = slope*1e6
if overlap < 5
  echo "pump bench: UP and DN do not overlap"
  quit 1
end
echo "pulse_width_ps = $&pulse_width"
echo "pref_delay_ps = $&pref_delay"
echo "reset_width_ps = $&overlap"
let up_200 = iup[0]
echo "iup_200mv_ua = $&up_200"
let down_200 = idn[0]
echo "idn_200mv_ua = $&down_200"
let up_325 = iup[1]
echo "iup_325mv_ua = $&up_325"
let down_325 = idn[1]
echo "idn_325mv_ua = $&down_325"
let up_450 = iup[2]
echo "iup_450mv_ua = $&up_450"
let down_450 = idn[2]
echo "idn_450mv_ua = $&down_450"
echo "mismatch_pct = $&mismatch"
echo "static_offset_ps = $&offset"
echo "charge_slope_ua = $&current"
.endc
.end
