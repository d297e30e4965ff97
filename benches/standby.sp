girth-lock standby draw and VCTRL droop
.include $ROOT/spice/globals.sp
.include $ROOT/spice/girth_core.sp

.param band=24 ratio=24
.param tref=4n tedge=20p
.param b0={band-2*floor(band/2)}
.param b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)}
.param b4={floor(band/16)}
.param code={(ratio-16)/2}
.param n0={code-2*floor(code/2)}
.param n1={floor(code/2)-2*floor(code/4)}
.param n2={floor(code/4)}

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

* SUPPLIES
* The core and the logic drivers have their own supplies, so VCORE carries the IP's draw alone.
* Both ramp from zero and the run starts with uic, because at -40 C the operating point fails
* on nodes held only by off devices.
VCORE vdd 0 pwl(0 0 1n {vdd})
VLOGIC vdd_logic 0 pwl(0 0 1n {vdd})

* STANDBY CONTROL STATE
* BAND and the divide ratio are kept, the hold switch is open, and the pump, ring, divider,
* buffer and bias are stopped.
VHIGH high_level 0 pwl(0 0 1n {vdd})
VLOW low_level 0 0
VBAND0 band0_level 0 pwl(0 0 1n {b0*vdd})
VBAND1 band1_level 0 pwl(0 0 1n {b1*vdd})
VBAND2 band2_level 0 pwl(0 0 1n {b2*vdd})
VBAND3 band3_level 0 pwl(0 0 1n {b3*vdd})
VBAND4 band4_level 0 pwl(0 0 1n {b4*vdd})
VNSEL0 nsel0_level 0 pwl(0 0 1n {n0*vdd})
VNSEL1 nsel1_level 0 pwl(0 0 1n {n1*vdd})
VNSEL2 nsel2_level 0 pwl(0 0 1n {n2*vdd})
XEN low_level en vdd_logic 0 logic_driver
XINJ low_level inj vdd_logic 0 logic_driver
XFAST low_level fast vdd_logic 0 logic_driver
XTRACK low_level track vdd_logic 0 logic_driver
XPRESET low_level preset vdd_logic 0 logic_driver
XPD high_level pd vdd_logic 0 logic_driver
XRSTN low_level rstn vdd_logic 0 logic_driver
XBAND0 band0_level band0 vdd_logic 0 logic_driver
XBAND1 band1_level band1 vdd_logic 0 logic_driver
XBAND2 band2_level band2 vdd_logic 0 logic_driver
XBAND3 band3_level band3 vdd_logic 0 logic_driver
XBAND4 band4_level band4 vdd_logic 0 logic_driver
XNSEL0 nsel0_level nsel0 vdd_logic 0 logic_driver
XNSEL1 nsel1_level nsel1 vdd_logic 0 logic_driver
XNSEL2 nsel2_level nsel2 vdd_logic 0 logic_driver
XICP0 nsel0_level icp0 vdd_logic 0 logic_driver
XICP1 nsel1_level icp1 vdd_logic 0 logic_driver
XICP2 nsel2_level icp2 vdd_logic 0 logic_driver

* REFERENCE
* The reference keeps running in standby, because the logic runs on it. It starts 18 ns before
* the last 0.1 us that the figures are taken from, because each of its edges costs about 65 time
* points. Run from the start, it gave the same draw and droop to five digits.
.param tstart=282n
VREF ref_level 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
XREF ref_level ref vdd_logic 0 logic_driver

* CORE AND ITS LOADS
XCORE ref en inj band0 band1 band2 band3 band4 nsel0 nsel1 nsel2 icp0 icp1 icp2 fast
+ track preset pd rstn clkout divclk state0 state1 state2 vdd 0 girth_core
CLOAD clkout 0 {50f*cscale}
CSTATE0 state0 0 {1f*cscale*wirescale}
CSTATE1 state1 0 {1f*cscale*wirescale}
CSTATE2 state2 0 {1f*cscale*wirescale}

* TOLERANCES
* With the default charge tolerance the core stops with "timestep too small" within the first
* nanoseconds at ff and 125 C, and the tighter one lets it run through.
.option chgtol=1e-17

* HELD FILTER
* VCTRL, the C1 node and CPOUT start where the loop left them at the top of the window.
.ic v(xcore.vctrl)=0.45 v(xcore.xfilter.zero)=0.45 v(xcore.cpout)=0.45

.control
set noaskquit
save all @n.xcore.xfilter.nhold[ideff] @n.xcore.xfilter.npreset_vctrl[iseff] @n.xcore.xfilter.npreset_c1[iseff]
tran 10p 0.4u 0 100p uic
rusage time
let stop = time[length(time) - 1]
if stop < 0.399u
  echo "standby bench: the transient stopped early"
  quit 1
end

* WAVEFORMS
* The draw, the droop and the leakage of each switch into the held filter are taken from
* these by the post script. Each switch is read at its own terminal on VCTRL or on the C1 node.
let hold_leak = @n.xcore.xfilter.nhold[ideff]
let preset_vctrl_leak = @n.xcore.xfilter.npreset_vctrl[iseff]
let preset_c1_leak = @n.xcore.xfilter.npreset_c1[iseff]
set wr_singlescale
set wr_vecnames
wrdata standby.txt v(vdd) i(vcore) v(xcore.vctrl) v(xcore.xfilter.zero) v(xcore.vpre) v(xcore.cpout) hold_leak preset_vctrl_leak preset_c1_leak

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
