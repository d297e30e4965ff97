girth-lock divider window bench
.include $ROOT/spice/globals.sp

* Node charges here are a fraction of a femtocoulomb, far below the default
* chgtol. With the default tolerances trap stalls on a time step too small at
* tt and ff.
.option reltol=1e-4 chgtol=1e-17

.param fring=6e9 code2=1 code1=0 code0=0
.param period={1/fring} edge=17p release=0.5n

* SUPPLY AND CONTROLS
* VDD ramps from zero because the dynamic nodes of the divider chain have no
* defined operating point with the supply up at ff and -40 C.
VDD VDD 0 PWL(0 0 100p {vdd})
VSS VSS 0 0
VRESET reset_drive VSS PWL(0 {vdd} {release} {vdd} {release+edge} 0)
VNSEL0 NSEL0 VSS PWL(0 0 100p {code0*vdd})
VNSEL1 NSEL1 VSS PWL(0 0 100p {code1*vdd})
VNSEL2 NSEL2 VSS PWL(0 0 100p {code2*vdd})
NPRESET RSTN reset_drive VDD VDD pmos_rvt l=20n nfin=3
NNRESET RSTN reset_drive VSS VSS nmos_rvt l=20n nfin=3

* RING TAPS, DIVIDER CHAIN AND ITS LOADS
.include $ROOT/benches/divider_loads.sp

.control
* CASES
compose case_freq values 4e9 6e9
compose case_ratio values 16 24
let cases = length(case_freq)
* The taps are ideal and strictly periodic, so every reference cycle after the first repeats the
* one before. The WIN margins of four cycles agreed to 0.0001 T at tt, so two are judged.
let settle = 1
let windows = 2

let rises_min_16 = 1e3
let rises_max_16 = -1
let rises_min_24 = 1e3
let rises_max_24 = -1
let gate_min = 1e3
let gate_max = -1
let margin_min = 1e3
let divclk_ok = 1
let first_16 = -1
let first_24 = -1
let failed = 0
let case = 0
save v(VDD) v(RSTN) v(CLK) v(NODE) v(WIN) v(GATE) v(DIVCLK)

while case < cases
  let freq = const.case_freq[case]
  let ratio = const.case_ratio[case]
  let code = (ratio - 16) / 2
  let bit2 = floor(code / 4)
  let bit1 = floor((code - 4 * bit2) / 2)
  let bit0 = code - 4 * bit2 - 2 * bit1
  alterparam fring = $&freq
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset

  * RUN
  let per = 1 / freq
  let tstop = 0.5e-9 + ((settle + windows) * ratio + 3) * per
  let tmax = per / 50
  tran 1p $&tstop 0 $&tmax
  let tend = time[length(time) - 1]
  if tend < tstop * 0.999
    echo "error: run stopped at $&tend s"
    let const.failed = 1
    break
  end
  meas tran supply avg v(VDD) from=1n to=$&tstop
  let half = supply / 2
  let release = -1
  meas tran release when v(RSTN)=$&half rise=1
  if release < 0
    echo "error: RSTN never released"
    let const.failed = 1
    break
  end

  * NODE RISES
  let count = windows * ratio + 2
  let node_rise = vector(count)
  let window_at = vector(count)
  let gate_at = vector(count)
  let from = release + settle * ratio * per
  let j = 0
  while j < count
    let edge = -1
    meas tran edge when v(NODE)=$&half rise=1 td=$&from
    if edge < 0
      let const.failed = 1
      break
    end
    meas tran level find v(WIN) at=$&edge
    let node_rise[j] = edge
    let window_at[j] = (level gt half)
    let from = edge + per / 2
    let j = j + 1
  end
  if const.failed > 0
    echo "error: NODE rise $&j not found"
    break
  end

  * RISES PASSED PER REFERENCE CYCLE
  let k = 0
  while k < windows
    let passed = 0
    let j = 1 + k * ratio
    while j < 1 + (k + 1) * ratio
      let passed = passed + window_at[j]
      let j = j + 1
    end
    if ratio = 16
      if passed < const.rises_min_16
        let const.rises_min_16 = passed
      end
      if passed > const.rises_max_16
        let const.rises_max_16 = passed
      end
    else
      if passed < const.rises_min_24
        let const.rises_min_24 = passed
      end
      if passed > const.rises_max_24
        let const.rises_max_24 = passed
      end
    end

    * pfd gate rises and DIVCLK rises in the same cycle
    let start = node_rise[1 + k * ratio] - per / 4
    let stop = node_rise[1 + (k + 1) * ratio] - per / 4
    let gates = 0
    let from = start
    let edge = 0
    while edge >= 0
      let edge = -1
      meas tran edge when v(GATE)=$&half rise=1 td=$&from
      if edge > stop
        let edge = -1
      end
      if edge >= 0
        let gates = gates + 1
        let from = edge + 1p
      end
    end
    if gates < const.gate_min
      let const.gate_min = gates
    end
    if gates > const.gate_max
      let const.gate_max = gates
    end
    let clocks = 0
    let from = start
    let edge = 0
    while edge >= 0
      let edge = -1
      meas tran edge when v(DIVCLK)=$&half rise=1 td=$&from
      if edge > stop
        let edge = -1
      end
      if edge >= 0
        let clocks = clocks + 1
        let from = edge + 1p
      end
    end
    if clocks <> 1
      let const.divclk_ok = 0
    end
    let k = k + 1
  end

  * MARGIN FROM EACH WIN EDGE TO THE NEAREST NODE RISE
  let from = node_rise[0]
  let last = node_rise[count - 1]
  let edge = 0
  let window_edges = 0
  while edge >= 0
    let edge = -1
    meas tran edge when v(WIN)=$&half cross=1 td=$&from
    if edge > last
      let edge = -1
    end
    if edge >= 0
      let margin = vecmin(abs(node_rise - edge)) / per
      if margin < const.margin_min
        let const.margin_min = margin
      end
      let window_edges = window_edges + 1
      let from = edge + 1p
    end
  end
  if window_edges < 2 * windows
    echo "error: $&window_edges WIN edges in $&windows reference cycles"
    let const.failed = 1
    break
  end

  * FIRST PASSED RISE AFTER RELEASE
  let start = -1
  meas tran start when v(CLK)=$&half rise=1 td=$&release
  let from = start
  let first = 0
  let level = 0
  while level < half
    let edge = -1
    meas tran edge when v(NODE)=$&half rise=1 td=$&from
    if edge < 0
      let const.failed = 1
      break
    end
    meas tran level find v(WIN) at=$&edge
    let first = first + 1
    let from = edge + per / 2
  end
  if ratio = 16
    let const.first_16 = first
  else
    let const.first_24 = first
  end

  echo "case $&case done at $&freq Hz and ratio $&ratio, least margin so far $&const.margin_min"
  let const.case = const.case + 1
end

if failed > 0
  echo "error: window bench failed, no figures"
  quit 1
end

* FIGURES
let rises_min = rises_min_16
if rises_min_24 < rises_min
  let rises_min = rises_min_24
end
let rises_max = rises_max_16
if rises_max_24 > rises_max
  let rises_max = rises_max_24
end
echo "win_rises_min = $&rises_min"
echo "win_rises_max = $&rises_max"
echo "win_rises_min_n16 = $&rises_min_16"
echo "win_rises_max_n16 = $&rises_max_16"
echo "win_rises_min_n24 = $&rises_min_24"
echo "win_rises_max_n24 = $&rises_max_24"
echo "gate_rises_min = $&gate_min"
echo "gate_rises_max = $&gate_max"
echo "win_margin_min = $&margin_min"
echo "divclk_cycles_ok = $&divclk_ok"
echo "first_window_rise_n16 = $&first_16"
echo "first_window_rise_n24 = $&first_24"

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
