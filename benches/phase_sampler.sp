girth-lock phase sampler bench
.include $ROOT/spice/globals.sp

* Node charges here are a fraction of a femtocoulomb, as in the window bench
.option reltol=1e-4 chgtol=1e-17

* The ring bench's bands and VCTRL for 6 and 4 GHz at each corner, told apart by rscale
.param band6={rscale > 1.1 ? 30 : rscale < 0.9 ? 17 : 25}
.param vctrl6={rscale > 1.1 ? 0.307 : rscale < 0.9 ? 0.330 : 0.331}
.param band4={rscale > 1.1 ? 20 : rscale < 0.9 ? 0 : 14}
.param vctrl4={rscale > 1.1 ? 0.318 : rscale < 0.9 ? 0.327 : 0.316}

.param ghz=6 tref=4n start=3n edge=15p
.param band={ghz > 5 ? band6 : band4}
.param vc={ghz > 5 ? vctrl6 : vctrl4}
.param b0={band-2*floor(band/2)}
.param b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)}
.param b4={floor(band/16)}

* SUPPLY, BIAS AND BAND
VDD VDD 0 PWL(0 0 100p {vdd})
VSS VSS 0 0
VCTRL vctrl_drive VSS {vc}
RCTRL vctrl_drive VCTRL 100
VPD PD VSS 0
VFAST FAST VSS 0
VICP0 ICP0 VSS 0
VICP1 ICP1 VSS 0
VICP2 ICP2 VSS 0
VBAND0 BAND0 VSS PWL(0 0 100p {b0*vdd})
VBAND1 BAND1 VSS PWL(0 0 100p {b1*vdd})
VBAND2 BAND2 VSS PWL(0 0 100p {b2*vdd})
VBAND3 BAND3 VSS PWL(0 0 100p {b3*vdd})
VBAND4 BAND4 VSS PWL(0 0 100p {b4*vdd})
XBIAS VCTRL PD FAST ICP0 ICP1 ICP2 VBN VBP VBNR VBPR IREF VPRE VDD VSS bias
NIREF IREF IREF VSS VSS nmos_rvt l=40n nfin=2
* pulse_gen's starving gates on the replica lines
NLEADN VSS VBNR VSS VSS nmos_rvt l=40n nfin=64
NWIDTHN VSS VBNR VSS VSS nmos_rvt l=40n nfin=89
NLEADP VDD VBPR VDD VDD pmos_slvt l=40n nfin=96
NWIDTHP VDD VBPR VDD VDD pmos_slvt l=40n nfin=134

* EN AND PREF
* PREF is the reference edge gated by EN through a NAND and an inverter, as in pulse_gen.
VEN en_drive VSS PWL(0 0 1n 0)
REN en_drive en_r 1k
NPEN1 en_b en_r VDD VDD pmos_rvt l=20n nfin=2
NNEN1 en_b en_r VSS VSS nmos_rvt l=20n nfin=2
NPEN2 EN en_b VDD VDD pmos_rvt l=20n nfin=4
NNEN2 EN en_b VSS VSS nmos_rvt l=20n nfin=4
VREF ref_drive VSS PULSE(0 {vdd} {start-edge/2} {edge} {edge} {tref/2-edge} {tref})
RREF ref_drive ref_r 1k
NPREF1 ref_b ref_r VDD VDD pmos_slvt l=20n nfin=2
NNREF1 ref_b ref_r VSS VSS nmos_slvt l=20n nfin=2
NPREF2 ref_buf ref_b VDD VDD pmos_slvt l=20n nfin=4
NNREF2 ref_buf ref_b VSS VSS nmos_slvt l=20n nfin=4
NPGATE1 pref_b ref_buf VDD VDD pmos_slvt l=20n nfin=4
NPGATE2 pref_b EN VDD VDD pmos_slvt l=20n nfin=4
NNGATE1 pref_b ref_buf pref_n VSS nmos_slvt l=20n nfin=4
NNGATE2 pref_n EN VSS VSS nmos_slvt l=20n nfin=4
NPPREF PREF pref_b VDD VDD pmos_slvt l=20n nfin=5
NNPREF PREF pref_b VSS VSS nmos_slvt l=20n nfin=5

* NODE AND WIN
* NODE through the last two stages of the ring's tap, WIN through the counter's output stage.
* The control section writes both waveforms before each run.
VNODE node_drive VSS PWL(0 0 1n 0)
RNODE node_drive node_r 1k
NPNODE1 node_b node_r VDD VDD pmos_rvt l=20n nfin=12
NNNODE1 node_b node_r VSS VSS nmos_rvt l=20n nfin=8
NPNODE2 NODE node_b VDD VDD pmos_rvt l=20n nfin=24
NNNODE2 NODE node_b VSS VSS nmos_rvt l=20n nfin=16
VWIN win_drive VSS PWL(0 0 1n 0)
RWIN win_drive win_r 1k
NPWIN1 win_b win_r VDD VDD pmos_rvt l=20n nfin=2
NNWIN1 win_b win_r VSS VSS nmos_rvt l=20n nfin=2
NPWIN2 WIN win_b VDD VDD pmos_lvt l=20n nfin=5
NNWIN2 WIN win_b VSS VSS nmos_lvt l=20n nfin=5

* SAMPLER
XSAMPLER PREF NODE WIN EN VBNR BAND0 BAND1 BAND2 BAND3 BAND4 OK VDD VSS phase_sampler

* NEXT STAGES
* pfd matched gate pair, PREF and NODE on the input next to the output
NPPFD1 pfd_up_b PREF VDD VDD pmos_rvt l=20n nfin=2
NPPFD2 pfd_up_b EN VDD VDD pmos_rvt l=20n nfin=2
NNPFD1 pfd_up_b PREF pfd_up_n VSS nmos_rvt l=20n nfin=2
NNPFD2 pfd_up_n EN VSS VSS nmos_rvt l=20n nfin=2
NPPFD3 pfd_up pfd_up_b VDD VDD pmos_rvt l=20n nfin=2
NNPFD3 pfd_up pfd_up_b VSS VSS nmos_rvt l=20n nfin=2
NPPFD4 pfd_dn_b NODE VDD VDD pmos_rvt l=20n nfin=2
NPPFD5 pfd_dn_b WIN VDD VDD pmos_rvt l=20n nfin=2
NNPFD4 pfd_dn_b NODE pfd_dn_n VSS nmos_rvt l=20n nfin=2
NNPFD5 pfd_dn_n WIN VSS VSS nmos_rvt l=20n nfin=2
NPPFD6 pfd_dn pfd_dn_b VDD VDD pmos_rvt l=20n nfin=2
NNPFD6 pfd_dn pfd_dn_b VSS VSS nmos_rvt l=20n nfin=2
* counter input on NODE
NPCOUNT count_in NODE VDD VDD pmos_rvt l=20n nfin=2
NNCOUNT count_in NODE VSS VSS nmos_rvt l=20n nfin=2
* logic input on OK
NPLOGIC logic_in OK VDD VDD pmos_rvt l=20n nfin=1
NNLOGIC logic_in OK VSS VSS nmos_rvt l=20n nfin=1

* WIRES
* loop filter C2 on VCTRL
CVCTRL VCTRL VSS {5p*cscale}
CVBN VBN VSS {1f*cscale*wirescale}
CVBP VBP VSS {1f*cscale*wirescale}
CVBNR VBNR VSS {1f*cscale*wirescale}
CVBPR VBPR VSS {1f*cscale*wirescale}
CIREF IREF VSS {1f*cscale*wirescale}
CVPRE VPRE VSS {1f*cscale*wirescale}
CEN_R en_r VSS {1f*cscale*wirescale}
CEN_B en_b VSS {1f*cscale*wirescale}
CEN EN VSS {1f*cscale*wirescale}
CREF_R ref_r VSS {1f*cscale*wirescale}
CREF_B ref_b VSS {1f*cscale*wirescale}
CREF_BUF ref_buf VSS {1f*cscale*wirescale}
CPREF_B pref_b VSS {1f*cscale*wirescale}
CPREF PREF VSS {1f*cscale*wirescale}
CNODE_R node_r VSS {1f*cscale*wirescale}
CNODE_B node_b VSS {1f*cscale*wirescale}
CNODE NODE VSS {1f*cscale*wirescale}
CWIN_R win_r VSS {1f*cscale*wirescale}
CWIN_B win_b VSS {1f*cscale*wirescale}
CWIN WIN VSS {1f*cscale*wirescale}
COK OK VSS {1f*cscale*wirescale}
CPFD_UP pfd_up VSS {1f*cscale*wirescale}
CPFD_DN pfd_dn VSS {1f*cscale*wirescale}

.control
* FIRST RUN
* Offsets of the windowed NODE rise from PREF, in ring periods: aligned, no windowed rise,
* one period early, aligned, one period late, then aligned with EN falling after its sample.
* NODE runs a period either side of the windowed rise where that is a period off.
let fixed = 6
let missing = 1
let disabled = 5
let fixed_offsets = vector(fixed) * 0
let fixed_offsets[2] = -1
let fixed_offsets[4] = 1

* SECOND AND THIRD RUNS
* A coarse sweep of each side from its outer end inward, about the aligned offset that the
* first run measured, then two offsets inside each side's bracket, so each threshold is the
* middle of a last bracket 0.02 T wide. NODE rises once a cycle and WIN stays high.
let coarse = 6
let coarse_step = 0.06
let coarse_outer = 0.40
let fine = 2

* OK is read at the next REF rise, taken as PREF less the least delay of pulse_gen (ff)
let lead = 110e-12
let tmax = 100e-12

compose case_freq values 6e9 4e9
let cases = length(case_freq)
let early = vector(cases)
let late = vector(cases)
let missing_ok = 0
let period_ok = 0
let disabled_ok = 0
let hold_min = 1
let failed = 0
let case = 0
save v(PREF) v(NODE) v(OK)

while case < cases
  setplot const
  let freq = case_freq[case]
  let per = 1 / freq
  let ghz = freq / 1e9
  alterparam ghz = $&ghz
  * bracket ends on each side in source offsets, and the offsets measured there
  let out_at = vector(2)
  let in_at = vector(2)
  let out_measured = vector(2)
  let in_measured = vector(2)
  let aligned = 0
  let run = 0
  while run < 3
    setplot const
    reset

    * WAVEFORMS
    if run = 0
      let count = fixed
      let offsets = fixed_offsets
    end
    if run = 1
      let count = 2 * coarse
      let offsets = vector(count) * 0
      let j = 0
      while j < coarse
        let offsets[j] = aligned - coarse_outer + j * coarse_step
        let offsets[coarse + j] = aligned + coarse_outer - j * coarse_step
        let j = j + 1
      end
    end
    if run = 2
      let count = 2 * fine
      let offsets = vector(count) * 0
      let j = 0
      while j < fine
        let offsets[j] = out_at[0] + (j + 1) * (in_at[0] - out_at[0]) / (fine + 1)
        let offsets[fine + j] = out_at[1] + (j + 1) * (in_at[1] - out_at[1]) / (fine + 1)
        let j = j + 1
      end
    end
    let reference = @vref[pulse]
    let supply = @vdd[pwl]
    let high = supply[3]
    let edge = reference[3]
    let first = reference[2] + edge / 2
    let tref = reference[6]
    let rises = count
    if run = 0
      let rises = count + 4
    end
    let node_wave = vector(8 * rises + 2) * 0
    let n = 0
    let k = 0
    while k < count
      let centre = first + k * tref + offsets[k] * per
      let pulses = 1
      if abs(offsets[k]) > 0.75
        let pulses = 3
      end
      let p = 0
      while p < pulses
        let rise = centre + (p - (pulses - 1) / 2) * per
        let node_wave[n] = rise - edge / 2
        let node_wave[n + 2] = rise + edge / 2
        let node_wave[n + 3] = high
        let node_wave[n + 4] = rise + per / 2 - edge / 2
        let node_wave[n + 5] = high
        let node_wave[n + 6] = rise + per / 2 + edge / 2
        let n = n + 8
        let p = p + 1
      end
      let k = k + 1
    end
    let node_wave[n] = first + count * tref
    let win_wave = vector(4) * 0
    let win_wave[2] = first - tref / 2
    let win_wave[3] = high
    let en_wave = vector(6) * 0
    let en_wave[2] = 300e-12
    let en_wave[4] = 300e-12 + edge
    let en_wave[5] = high
    if run = 0
      * WIN opens and closes while NODE is low, 0.4 and 0.6 periods from the windowed rise
      let win_wave = vector(8 * fixed + 2) * 0
      let k = 0
      while k < fixed
        let centre = first + k * tref + offsets[k] * per
        let w = 8 * k
        let win_wave[w] = centre - 0.4 * per - edge / 2
        let win_wave[w + 2] = centre - 0.4 * per + edge / 2
        let win_wave[w + 4] = centre + 0.6 * per - edge / 2
        let win_wave[w + 6] = centre + 0.6 * per + edge / 2
        if k <> missing
          let win_wave[w + 3] = high
          let win_wave[w + 5] = high
        end
        let k = k + 1
      end
      let win_wave[8 * fixed] = first + fixed * tref
      * EN falls after the sample of the disabled cycle and rises after its REF edge has fallen
      let en_off = first + (disabled + 0.25) * tref
      let en_on = first + (disabled + 0.75) * tref
      let en_wave = vector(14) * 0
      let en_wave[2] = 300e-12
      let en_wave[4] = 300e-12 + edge
      let en_wave[5] = high
      let en_wave[6] = en_off
      let en_wave[7] = high
      let en_wave[8] = en_off + edge
      let en_wave[10] = en_on
      let en_wave[12] = en_on + edge
      let en_wave[13] = high
    end
    alter @vnode[pwl] = node_wave
    alter @vwin[pwl] = win_wave
    alter @ven[pwl] = en_wave

    * RUN
    let tstop = first + count * tref
    tran 10p $&tstop 0 $&tmax uic
    let reached = 0
    let reached = time[length(time) - 1]
    if reached < tstop * 0.999
      echo "error: run $&run at $&freq Hz stopped at $&reached s"
      let const.failed = 1
      break
    end
    let half = high / 2

    * VERDICTS
    let measured = vector(count)
    let verdict = vector(count)
    let read_at = vector(count)
    let k = 0
    while k < count
      let from = first + k * tref - edge
      let pref_at = -1
      meas tran pref_at when v(PREF)=$&half rise=1 td=$&from
      let from = pref_at + (offsets[k] - 0.25) * per
      let node_at = -1
      meas tran node_at when v(NODE)=$&half rise=1 td=$&from
      let read = pref_at + tref - lead
      meas tran level find v(OK) at=$&read
      let measured[k] = (node_at - pref_at) / per
      let verdict[k] = (level gt half)
      let read_at[k] = read
      let k = k + 1
    end

    * HOLD OF OK AFTER THE REF RISE
    * OK changes only where two reads differ, so the crossing exists there.
    let k = 1
    while k < count
      if verdict[k] <> verdict[k - 1]
        let from = read_at[k - 1]
        let change = -1
        meas tran change when v(OK)=$&half cross=1 td=$&from
        let hold = change - from
        if hold < const.hold_min
          let const.hold_min = hold
        end
      end
      let k = k + 1
    end

    * BRACKETS
    * Each side is read from its outer end inward: out until the threshold, in from there on.
    * A side that turns more than once, or not at all, has no threshold.
    if run > 0
      let span = coarse
      if run = 2
        let span = fine
      end
      let side = 0
      while side < 2
        let turns = 0
        let previous = 0
        let k = side * span
        while k < (side + 1) * span
          if verdict[k] <> previous
            let turns = turns + 1
            let const.in_at[side] = offsets[k]
            let const.in_measured[side] = measured[k]
          end
          if verdict[k] = 0
            let const.out_at[side] = offsets[k]
            let const.out_measured[side] = measured[k]
          end
          let previous = verdict[k]
          let k = k + 1
        end
        if run = 1
          if verdict[side * span] > 0
            echo "error: side $&side at $&freq Hz is judged in at its outer end"
            let const.failed = 1
          end
          if turns <> 1
            echo "error: side $&side at $&freq Hz turns $&turns times over the coarse sweep"
            let const.failed = 1
          end
        end
        if turns > 1
          echo "error: side $&side at $&freq Hz turns $&turns times"
          let const.failed = 1
        end
        let side = side + 1
      end
      if const.failed > 0
        break
      end
    end

    * FIXED VERDICTS
    if run = 0
      let const.aligned = -measured[0]
      if verdict[0] + verdict[3] < 2
        echo "error: an aligned windowed rise was judged out at $&freq Hz"
        let const.failed = 1
        break
      end
      if verdict[missing] > const.missing_ok
        let const.missing_ok = verdict[missing]
      end
      if verdict[2] + verdict[4] > const.period_ok
        let const.period_ok = verdict[2] + verdict[4]
      end
      if verdict[disabled] > const.disabled_ok
        let const.disabled_ok = verdict[disabled]
      end
      let before = en_off - 100e-12
      meas tran sampled find v(OK) at=$&before
      if sampled < half
        echo "error: the aligned rise before EN fell was judged out at $&freq Hz"
        let const.failed = 1
        break
      end
    end
    let run = run + 1
  end
  if failed > 0
    break
  end

  * THRESHOLDS
  * midpoints of the last bracket on each side, in measured offsets
  let const.early[case] = -(out_measured[0] + in_measured[0]) / 2
  let const.late[case] = (out_measured[1] + in_measured[1]) / 2
  echo "case $&case at $&freq Hz done"
  let const.case = const.case + 1
end

if failed > 0
  echo "error: phase sampler bench failed, no figures"
  quit 1
end

* FIGURES
let early_6g = early[0]
let late_6g = late[0]
let early_4g = early[1]
let late_4g = late[1]
let hold_ps = hold_min * 1e12
echo "early_t_6g = $&early_6g"
echo "late_t_6g = $&late_6g"
echo "early_t_4g = $&early_4g"
echo "late_t_4g = $&late_4g"
echo "missing_ok = $&missing_ok"
echo "period_ok = $&period_ok"
echo "disabled_ok = $&disabled_ok"
echo "ok_hold_ps = $&hold_ps"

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
