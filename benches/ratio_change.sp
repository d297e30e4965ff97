girth-lock divider ratio change to N = 24 without a divider reset
.include $ROOT/spice/globals.sp

* Node charges here are a fraction of a femtocoulomb, far below the default
* chgtol, as in the window bench.
.option reltol=1e-4 chgtol=1e-17

.param fring=4e9 ratio=16 from0=0 from1=0 from2=0 shift=0
.param period={1/fring} edge=17p nsel_edge=20p release=0.5n
* NSEL moves 100 ps after the drive edge of the first windowed NODE rise, which
* is tap rise N + 1 after the release, and shift counter states later. The post
* script checks where it landed.
.param change={0.3n+(ratio+1)*period+100p+2*shift*period}

* SUPPLY AND CONTROLS
* VDD ramps from zero because the dynamic nodes of the divider chain have no
* defined operating point with the supply up at ff and -40 C.
VDD VDD 0 PWL(0 0 100p {vdd})
VSS VSS 0 0
VRESET reset_drive VSS PWL(0 {vdd} {release} {vdd} {release+edge} 0)
NPRESET RSTN reset_drive VDD VDD pmos_rvt l=20n nfin=3
NNRESET RSTN reset_drive VSS VSS nmos_rvt l=20n nfin=3

* NSEL from the starting code to code 4, each bit through a logic output
* inverter. The sources carry the inverse of each bit.
.subckt nsel_driver OUT VDD VSS first=0 last=0
VBIT bit_b VSS PWL(0 {vdd} 100p {(1-first)*vdd} {change} {(1-first)*vdd} {change+nsel_edge} {(1-last)*vdd})
NP OUT bit_b VDD VDD pmos_rvt l=20n nfin=2
NN OUT bit_b VSS VSS nmos_rvt l=20n nfin=2
.ends
XNSEL0 NSEL0 VDD VSS nsel_driver first={from0} last=0
XNSEL1 NSEL1 VDD VSS nsel_driver first={from1} last=0
XNSEL2 NSEL2 VDD VSS nsel_driver first={from2} last=1

* RING TAPS, DIVIDER CHAIN AND ITS LOADS
.include $ROOT/benches/divider_loads.sp

.control
* CASES
* Locked at N = 16 (4 GHz) and at N = 18 (4.5 GHz), then NSEL to code 4. The
* shifts line lists the counter states, after the windowed rise, at which NSEL
* moves; the sweep of every state (make ratio-states) runs more of them.
compose case_ratio values 16 18
compose case_freq values 4e9 4.5e9
compose case_shift values 0 0
let cases = length(case_ratio)
let failed = 0
let case = 0
set wr_singlescale
set wr_vecnames
save v(NODE) v(WIN) v(DIVCLK) v(NSEL2)

while case < cases
  let ratio = const.case_ratio[case]
  let freq = const.case_freq[case]
  let shift = const.case_shift[case]
  let code = (ratio - 16) / 2
  let bit2 = floor(code / 4)
  let bit1 = floor((code - 4 * bit2) / 2)
  let bit0 = code - 4 * bit2 - 2 * bit1
  alterparam fring = $&freq
  alterparam ratio = $&ratio
  alterparam from0 = $&bit0
  alterparam from1 = $&bit1
  alterparam from2 = $&bit2
  alterparam shift = $&shift
  reset

  * RUN
  * Until the change, then 12 ring periods for the counter to settle and 2.5
  * periods of N = 24 judged.
  let per = 1 / freq
  let tstop = 0.3e-9 + (ratio + 1 + 2 * shift + 12 + 60 + 2) * per
  let tmax = per / 50
  tran 1p $&tstop 0 $&tmax
  let tend = time[length(time) - 1]
  if tend < tstop * 0.999
    echo "error: run stopped at $&tend s"
    let const.failed = 1
    break
  end
  wrdata ratio_change_n{$&ratio}_s{$&shift}.txt v(NODE) v(WIN) v(DIVCLK) v(NSEL2)
  echo "case $&case done: N = $&ratio at $&freq Hz, shift $&shift"
  let const.case = const.case + 1
end

if failed > 0
  echo "error: ratio change bench failed, no figures"
  quit 1
end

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
