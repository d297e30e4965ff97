girth-lock loop filter switches: hold excursion, preset settling and leakage
.include $ROOT/spice/globals.sp

.param vpre=0.325 top=0.45 bottom=0.2
.param ifast=10u tpreset=50n

* LOGIC DRIVER
.subckt logic_driver input output vdd vss
R1 input resistor_out 1k
C1 resistor_out vss {1f*cscale*wirescale}
N1 middle resistor_out vdd vdd pmos_rvt l=20n nfin=3
N2 middle resistor_out vss vss nmos_rvt l=20n nfin=3
C2 middle vss {0.15f*cscale*wirescale}
N3 output middle vdd vdd pmos_rvt l=20n nfin=6
N4 output middle vss vss nmos_rvt l=20n nfin=6
C3 output vss {1f*cscale*wirescale}
.ends

* SUPPLY AND CONTROLS
* The supply ramps from zero and the run starts with uic, because at -40 C the operating point
* fails on nodes held only by off devices.
VDD vdd 0 pwl(0 0 1n {vdd})
VHIGH high_level 0 pwl(0 0 1n {vdd})
VLOW low_level 0 0
VSTEP preset_step 0 pwl(0 0 {tpreset} 0 {tpreset+20p} {vdd})
XTRACK_ON high_level track_on vdd 0 logic_driver
XTRACK_OFF low_level track_off vdd 0 logic_driver
XPRESET_OFF low_level preset_off vdd 0 logic_driver
XPRESET_ON preset_step preset_on vdd 0 logic_driver
XPD_OFF low_level pd_off vdd 0 logic_driver
XPD_ON high_level pd_on vdd 0 logic_driver
XFAST_OFF low_level fast_off vdd 0 logic_driver
XICP_OFF low_level icp_off vdd 0 logic_driver
XICP_ON high_level icp_on vdd 0 logic_driver

* TOLERANCES
* With the bias instances in the deck, the default charge tolerance stops the run with
* "timestep too small" on a logic driver node during the supply ramp at tt and -40 C.
.option chgtol=1e-17

* BIAS
* VPRE comes from the bias, one for each preset run and one for the held instances. IREF
* goes into a copy of the pump's input diode.
.subckt vpre_source vctrl pd fast icp_off icp_on vpre vdd vss
XBIAS vctrl pd fast icp_off icp_off icp_on vbn vbp iref vpre vdd vss bias
NIREF iref iref vss vss nmos_rvt l=80n nfin=32
CVBN vbn vss {1f*cscale*wirescale}
CVBP vbp vss {1f*cscale*wirescale}
CIREF iref vss {1f*cscale*wirescale}
CVPRE vpre vss {1f*cscale*wirescale}
.ends
VHELD_VCTRL held_vctrl_source 0 {vpre}
RHELD_VCTRL held_vctrl_source held_vctrl {1k*rscale}
CHELD_VCTRL held_vctrl 0 {1f*cscale*wirescale}
XHELD_BIAS held_vctrl pd_off fast_off icp_off icp_on held_vpre vdd 0 vpre_source

* HOLD SWITCH AT THE FAST CURRENT
* VCTRL is held at the top of the window and the FAST pump current is pushed in both ways.
* The current starts after TRACK is high, because it would pull the open CPOUT off the rails.
VEXC_SOURCE exc_source_vctrl 0 {top}
VEXC_SINK exc_sink_vctrl 0 {top}
IEXC_SOURCE 0 exc_source_cpout pwl(0 0 5n 0 6n {ifast})
IEXC_SINK exc_sink_cpout 0 pwl(0 0 5n 0 6n {ifast})
CEXC_SOURCE exc_source_cpout 0 {1f*cscale*wirescale}
CEXC_SINK exc_sink_cpout 0 {1f*cscale*wirescale}
XEXC_SOURCE exc_source_cpout exc_source_vctrl track_on preset_off held_vpre 0 loop_filter
XEXC_SINK exc_sink_cpout exc_sink_vctrl track_on preset_off held_vpre 0 loop_filter

* LEAKAGE READINGS
* Each switch is read at its own terminal on VCTRL or on the C1 node, the drain of NHOLD and the
* sources of NPRESET_VCTRL and NPRESET_C1, because gate-induced drain leakage to the bulk is as
* large as the channel current and never reaches the far terminal.

* HOLD SWITCH OPEN
VHOLD_LOW hold_low_vctrl 0 {top}
VHOLD_HIGH hold_high_vctrl 0 {top}
XHOLD_LOW 0 hold_low_vctrl track_off preset_off held_vpre 0 loop_filter
XHOLD_HIGH vdd hold_high_vctrl track_off preset_off held_vpre 0 loop_filter

* PRESET SWITCHES WHILE TRACKING
VTRACK_TOP track_top_vctrl 0 {top}
VTRACK_BOTTOM track_bottom_vctrl 0 {bottom}
XTRACK_TOP track_top_vctrl track_top_vctrl track_on preset_off held_vpre 0 loop_filter
XTRACK_BOTTOM track_bottom_vctrl track_bottom_vctrl track_on preset_off held_vpre 0 loop_filter

* PRESET SWITCHES IN STANDBY
* With PD high the bias leaves VPRE floating, so it settles where the switch and bias
* leakages balance.
VSTANDBY standby_vctrl 0 {top}
XSTANDBY_BIAS standby_vctrl pd_on fast_off icp_off icp_on standby_vpre vdd 0 vpre_source
XSTANDBY standby_vctrl standby_vctrl track_off preset_off standby_vpre 0 loop_filter

* PRESET SETTLING
* Each preset run has its own bias, whose VCTRL input is the filter's VCTRL as in the loop.
* Both filter nodes start at 0 in one run and at the top of the window in the other.
XRISE_BIAS rise_vctrl pd_off fast_off icp_off icp_on rise_vpre vdd 0 vpre_source
XFALL_BIAS fall_vctrl pd_off fast_off icp_off icp_on fall_vpre vdd 0 vpre_source
CRISE_CPOUT rise_cpout 0 {1f*cscale*wirescale}
CFALL_CPOUT fall_cpout 0 {1f*cscale*wirescale}
XRISE rise_cpout rise_vctrl track_off preset_on rise_vpre 0 loop_filter
XFALL fall_cpout fall_vctrl track_off preset_on fall_vpre 0 loop_filter
.ic v(rise_vctrl)=0 v(xrise.zero)=0 v(fall_vctrl)=0.45 v(xfall.zero)=0.45

* C1 STARTS CHARGED
* A held C1 that starts from zero would charge through R1 for microseconds and swamp the leakage.
.ic v(xexc_source.zero)=0.45 v(xexc_sink.zero)=0.45 v(xhold_low.zero)=0.45 v(xhold_high.zero)=0.45
.ic v(xtrack_top.zero)=0.45 v(xtrack_bottom.zero)=0.2 v(xstandby.zero)=0.45

.control
set noaskquit
save all @n.xhold_low.nhold[ideff] @n.xhold_high.nhold[ideff]
save @n.xtrack_top.npreset_vctrl[iseff] @n.xtrack_top.npreset_c1[iseff]
save @n.xtrack_bottom.npreset_vctrl[iseff] @n.xtrack_bottom.npreset_c1[iseff]
save @n.xstandby.npreset_vctrl[iseff] @n.xstandby.npreset_c1[iseff]
* Every figure settles over tens to hundreds of nanoseconds, and a 1 ns maximum step gives the
* preset times within 0.04 ns, and every other figure within 0.03%, of a 100 ps step at ss and ff.
tran 1n 3u 0 1n uic
rusage time
let stop = time[length(time) - 1]
if stop < 2.99u
  echo "filter bench: the transient stopped early"
  quit 1
end

* LEVELS
meas tran supply find v(vdd) at=2.9u
meas tran rise_level find v(rise_vpre) at=2.95u
meas tran fall_level find v(fall_vpre) at=2.95u
meas tran held_level find v(held_vpre) at=2.95u
meas tran standby_level find v(standby_vpre) at=2.95u
meas tran window_top find v(exc_source_vctrl) at=2.9u
let half_supply = 0.5*supply
let lower = 0.99*rise_level
let upper = 1.01*fall_level

* HOLD EXCURSION
meas tran cpout_source avg v(exc_source_cpout) from=2.5u to=2.9u
meas tran cpout_sink avg v(exc_sink_cpout) from=2.5u to=2.9u
let cpout_rise = (cpout_source - window_top)*1e3
let cpout_fall = (window_top - cpout_sink)*1e3
if cpout_rise < 0 or cpout_fall < 0
  echo "filter bench: the FAST current moved CPOUT the wrong way"
  quit 1
end
let cpout_excursion = cpout_rise
if cpout_fall > cpout_rise
  let cpout_excursion = cpout_fall
end

* PRESET TIMES
* The last crossing of the 1% band counts, so a slow tail through R1 is not missed.
meas tran preset_edge when v(preset_on)=$&half_supply rise=1
meas tran rise_vctrl_cross when v(rise_vctrl)=$&lower cross=last
meas tran rise_c1_cross when v(xrise.zero)=$&lower cross=last
meas tran fall_vctrl_cross when v(fall_vctrl)=$&upper cross=last
meas tran fall_c1_cross when v(xfall.zero)=$&upper cross=last
meas tran rise_vctrl_end find v(rise_vctrl) at=2.95u
meas tran rise_c1_end find v(xrise.zero) at=2.95u
meas tran fall_vctrl_end find v(fall_vctrl) at=2.95u
meas tran fall_c1_end find v(xfall.zero) at=2.95u
if rise_vctrl_end < lower or rise_c1_end < lower or fall_vctrl_end > upper or fall_c1_end > upper
  echo "filter bench: a preset did not settle within 1% of VPRE"
  quit 1
end
let vctrl_rise_time = (rise_vctrl_cross - preset_edge)*1e6
let c1_rise_time = (rise_c1_cross - preset_edge)*1e6
let vctrl_fall_time = (fall_vctrl_cross - preset_edge)*1e6
let c1_fall_time = (fall_c1_cross - preset_edge)*1e6
let vctrl_time = vctrl_rise_time
if vctrl_fall_time > vctrl_time
  let vctrl_time = vctrl_fall_time
end
let c1_time = c1_rise_time
if c1_fall_time > c1_time
  let c1_time = c1_fall_time
end

* LEAKAGE
let hold_low = @n.xhold_low.nhold[ideff]
let hold_high = @n.xhold_high.nhold[ideff]
let top_vctrl = @n.xtrack_top.npreset_vctrl[iseff]
let top_c1 = @n.xtrack_top.npreset_c1[iseff]
let bottom_vctrl = @n.xtrack_bottom.npreset_vctrl[iseff]
let bottom_c1 = @n.xtrack_bottom.npreset_c1[iseff]
let standby_vctrl = @n.xstandby.npreset_vctrl[iseff]
let standby_c1 = @n.xstandby.npreset_c1[iseff]
let last = length(hold_low) - 1
let hold_low_leak = abs(hold_low[last])*1e9
let hold_high_leak = abs(hold_high[last])*1e9
let top_leak = abs(top_vctrl[last] + top_c1[last])*1e9
let bottom_leak = abs(bottom_vctrl[last] + bottom_c1[last])*1e9
let tracking_leak = top_leak
if bottom_leak > top_leak
  let tracking_leak = bottom_leak
end
let standby_leak = abs(standby_vctrl[last] + standby_c1[last])*1e9

* FIGURES
echo "vpre_v = $&held_level"
echo "vpre_standby_v = $&standby_level"
echo "cpout_rise_mv = $&cpout_rise"
echo "cpout_fall_mv = $&cpout_fall"
echo "cpout_excursion_mv = $&cpout_excursion"
echo "preset_vctrl_rise_us = $&vctrl_rise_time"
echo "preset_vctrl_fall_us = $&vctrl_fall_time"
echo "preset_time_vctrl_us = $&vctrl_time"
echo "preset_c1_rise_us = $&c1_rise_time"
echo "preset_c1_fall_us = $&c1_fall_time"
echo "preset_time_c1_us = $&c1_time"
echo "hold_leak_cpout_low_na = $&hold_low_leak"
echo "hold_leak_cpout_high_na = $&hold_high_leak"
echo "preset_leak_top_na = $&top_leak"
echo "preset_leak_bottom_na = $&bottom_leak"
echo "preset_leak_tracking_na = $&tracking_leak"
echo "preset_leak_standby_na = $&standby_leak"

* CPU TIME
* ngspice keeps no CPU time in a vector, so the process time is read back from ps
echo cpu time > cpu_time.ctl
echo .control >> cpu_time.ctl
shell grep PPid /proc/self/status | cut -f2 | xargs -I% grep PPid /proc/%/status | cut -f2 | xargs -I% ps h -o times -p % | xargs echo let cpu_time = | dd of=cpu_time.ctl oflag=append conv=notrunc status=none
echo .endc >> cpu_time.ctl
source cpu_time.ctl
echo "cpu_s = $&cpu_time"
.endc
.end
