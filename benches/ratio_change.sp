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

* RING TAPS
* NODE is node A inverted and CLK is node B inverted, so CLK rises a third of a
* period before NODE.
.subckt ring_taps NODE CLK VDD VSS
VNODE node_drive VSS PULSE({vdd} 0 {0.3n} {edge} {edge} {period/2-edge} {period})
VCLK clk_drive VSS PULSE({vdd} 0 {0.3n-period/3} {edge} {edge} {period/2-edge} {period})
NPNODE NODE node_drive VDD VDD pmos_rvt l=20n nfin=2
NNNODE NODE node_drive VSS VSS nmos_rvt l=20n nfin=2
NPCLK CLK clk_drive VDD VDD pmos_rvt l=20n nfin=2
NNCLK CLK clk_drive VSS VSS nmos_rvt l=20n nfin=2
.ends
XTAPS NODE CLK VDD VSS ring_taps

* DIVIDER CHAIN
XDIV CLK RSTN Q QB VDD VSS tspc_div2
XCOUNT Q NSEL0 NSEL1 NSEL2 RSTN NODE WIN DIVCLK STATE0 STATE1 STATE2 VDD VSS counter

* NEXT STAGES
* pfd input gate, NODE AND WIN
NPGATE1 gate_b NODE VDD VDD pmos_rvt l=20n nfin=2
NPGATE2 gate_b WIN VDD VDD pmos_rvt l=20n nfin=2
NNGATE1 gate_b NODE gate_n VSS nmos_rvt l=20n nfin=3
NNGATE2 gate_n WIN VSS VSS nmos_rvt l=20n nfin=3
NPGATE3 GATE gate_b VDD VDD pmos_rvt l=20n nfin=2
NNGATE3 GATE gate_b VSS VSS nmos_rvt l=20n nfin=2
* output buffer input on CLK
NPBUF buffer_in CLK VDD VDD pmos_rvt l=20n nfin=2
NNBUF buffer_in CLK VSS VSS nmos_rvt l=20n nfin=2
* logic inputs
NPLOG0 logic0 DIVCLK VDD VDD pmos_rvt l=20n nfin=1
NNLOG0 logic0 DIVCLK VSS VSS nmos_rvt l=20n nfin=1
NPLOG1 logic1 STATE0 VDD VDD pmos_rvt l=20n nfin=1
NNLOG1 logic1 STATE0 VSS VSS nmos_rvt l=20n nfin=1
NPLOG2 logic2 STATE1 VDD VDD pmos_rvt l=20n nfin=1
NNLOG2 logic2 STATE1 VSS VSS nmos_rvt l=20n nfin=1
NPLOG3 logic3 STATE2 VDD VDD pmos_rvt l=20n nfin=1
NNLOG3 logic3 STATE2 VSS VSS nmos_rvt l=20n nfin=1

* WIRES BETWEEN BLOCKS
CNODE NODE VSS {1f*cscale*wirescale}
CCLK CLK VSS {1f*cscale*wirescale}
CQ Q VSS {1f*cscale*wirescale}
CQB QB VSS {1f*cscale*wirescale}
CWIN WIN VSS {1f*cscale*wirescale}
CDIVCLK DIVCLK VSS {1f*cscale*wirescale}
CSTATE0 STATE0 VSS {1f*cscale*wirescale}
CSTATE1 STATE1 VSS {1f*cscale*wirescale}
CSTATE2 STATE2 VSS {1f*cscale*wirescale}
CRSTN RSTN VSS {1f*cscale*wirescale}
CNSEL0 NSEL0 VSS {1f*cscale*wirescale}
CNSEL1 NSEL1 VSS {1f*cscale*wirescale}
CNSEL2 NSEL2 VSS {1f*cscale*wirescale}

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
