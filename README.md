# girth-lock

girth-lock is an injection-locked ring clock multiplier, the general clock generator of a system on chip. It multiplies a 250 MHz reference to 4.0, 4.5, 5.0, 5.5 or 6.0 GHz (N = 16 to 24, even) on ASAP7 FinFETs at 0.7 V ±5%, from −40 to 125 °C. It is a pre-layout design on the kit's predictive models.

A three-stage current-starved ring is injection-locked to the reference edge, so the injection removes the ring's own phase noise every reference cycle. A charge-pump loop with a tracking bandwidth of at most 2 MHz holds the ring's free-running frequency at N·fref. The PFD compares the injection pulse's reference edge (PREF) with the injected ring edge (NODE) through a matched gate pair, and the divider only opens a one-period window (WIN) around that edge. The loop therefore settles where the injection does no work, whatever the divider and pulse generator delays are at the corner.

```
REF ─► pulse_gen ─ PULSE ─────────────────────────► ring_osc (injector on node A) ─ CLK ─► out_buffer ─► CLKOUT, 50 fF
           │ PREF                                    ▲ VBN VBP        │ NODE    │ CLK
           ▼                                         │                ▼         ▼
          pfd ◄─ WIN ───────────────────────────────────────────── counter ◄─ tspc_div2
           │ UP DN                                   │                │ DIVCLK, STATE
           ▼                                         │                ▼
      charge_pump ─ CPOUT ─► loop_filter ─ VCTRL ─► bias          logic (ref_clk): sequencer, band search,
           ▲ IREF                ▲ TRACK PRESET       │ IREF VPRE    lock detect, standby, registers
           └─────────────────────┴────────────────────┘             ─► BAND NSEL ICP FAST INJ TRACK PRESET PD EN
```

## Results

Every figure below comes from the clean-clone `.ci/run` of revision c790365 (the CI run), with an empty HOME, whose `signoff run signoff/girth.toml` ran every bench at every corner. "Transistors" are the schematic transistors with the estimated wire loads, at the corner's own supply and temperature (tt 0.70 V and 25 °C, ss 0.665 V and 125 °C, ff 0.735 V and −40 °C) unless the row gives another temperature. "Model" is the real-number model fed from the transistor block runs of the same bench at the same corner. The jitter is an estimate from simulated sensitivities and device noise, not a simulated jitter. Figures in bold miss their limit and stand in `signoff/pending`, with their attempts in `doc/failures.md`.

| Figure | tt | ss | ff | Limit | Run and source |
|---|---|---|---|---|---|
| Lowest band, lowest frequency (GHz) | 2.522 | 2.016 | 3.516 | at most 4.0 | model bench block runs, transistors |
| Highest band, highest frequency (GHz) | 8.43 | 6.83 | 10.83 | at least 6.0 | model bench block runs, transistors |
| Least band overlap (%) | 71.3 | 70.6 | 62.8 | at least 10 | model bench block runs, transistors |
| Least fine range (%) | 16.8 | 16.7 | 11.9 |  | model bench block runs, transistors |
| Band and VCTRL for 6 GHz | 25, 0.332 V | 30, 0.311 V | 17, 0.331 V | VCTRL 0.20 to 0.45 V | model bench block runs, transistors |
| Band and VCTRL for 4 GHz | 14, 0.317 V | 20, 0.319 V | 0, 0.326 V | VCTRL 0.20 to 0.45 V | model bench block runs, transistors |
| Band searched at N = 16 and the VCTRL of lock | 14, 0.317 V | 20, 0.318 V | 0, 0.327 V; at 125 °C 0, 0.238 V | VCTRL 0.20 to 0.45 V | model bench, model on transistor block runs |
| VPRE, own temperature and at −40 and 125 °C (V) | 0.328; 0.328, 0.331 | 0.314; 0.311, 0.314 | 0.344; 0.344, 0.348 |  | model bench, transistors |
| Kvco at 6 and 4 GHz (GHz/V) | 5.14, 3.95 | 4.18, 3.55 | 5.51, 4.06 |  | model bench block runs, transistors |
| Pulse width at 6 and 4 GHz (share of the period) | 0.164, 0.161 | 0.138, 0.166 | 0.147, 0.141 | 0.12 to 0.18 | model bench block runs, transistors |
| β late and early at 6 GHz, single injections | 0.282, 0.439 | 0.276, 0.350 | 0.308, 0.461 | 0.25 to 0.5 | model bench block runs, transistors |
| β late and early at 4 GHz, single injections | 0.258, 0.332 | 0.258, 0.320 | 0.274, 0.306 | 0.25 to 0.5 | model bench block runs, transistors |
| Injector's zero after PREF at 6 and 4 GHz (ps) | 4.13, −3.56 | 3.73, −4.19 | 3.49, −3.61 |  | model bench block runs, transistors |
| Reach of a single injection at 6 and 4 GHz (ps) | 44.2, 67.9 | 45.0, 67.5 | 44.5, 69.0 |  | model bench block runs, transistors |
| Pump current UP and DN at N = 24, FAST low (µA) | 2.667, 2.588 | 2.438, 2.339 | 3.251, 3.154 |  | model bench block runs, transistors |
| Pump current with FAST high over FAST low | 3.62 | 3.54 | 3.63 |  | model bench block runs, transistors |
| Held filter leakage (nA) and droop over 10 µs (mV), own temperature | 0.493, 0.0658 | −1.51, −0.168 | 0.617, 0.103 | droop 1.5 mV planned | model bench block runs, transistors |
| Bias restart to within 0.06% (ns) | 3.14 | 3.11 | 2.35 | 12 (three cycles) | model bench block runs, transistors |
| Pump path against the model, NODE early and late (%) | 1.58, 5.87 | 1.58, 6.18 | 1.63, 1.70 | at most 20 (own row) | model bench, transistors and model |
| Tracking bandwidth, worst ratio and window end (MHz) | 1.468 | 1.339 | 1.567 | at most 2 | tracking bench, model from transistor block runs |
| Cold lock, worst of N = 16 to 24 (µs) | 3.67 | **5.27** | 3.08 | at most 4 | model bench, model |
| Cold lock at N = 16, 18, 20, 22, 24 (µs) | 3.67, 3.37, 3.59, 3.42, 3.24 | 3.48, 5.27, 4.37, 2.15, 2.06 | 2.72, 2.85, 1.80, 3.08, 2.65 |  | model bench, model |
| Cold lock at N = 16 at 125 °C, band table of that temperature (µs) |  |  | 3.97 | at most 4 (own row) | model bench at 125 °C, model |
| Relock after 10 µs of standby at −40 and 125 °C, N = 24 (cycles) | 6, 6 | 5, 6 | **7, 793** | at most 16 | model bench at −40 and 125 °C, model |
| Relock at the corner's own temperature, N = 24 and 16 (cycles) | 6, 13 | 6, 10 | 7, 14 | at most 16 | model bench, model |
| Random jitter, 10 kHz to 100 MHz at 6 GHz (ps rms, estimate) | **8.60** | **8.84** | **6.23** | at most 4 (stretch 3) | model bench noise budget, estimate |
| Jitter estimate by source: ring, bias, filter R1, reference, pump (ps) | 2.50, 8.22, 0.25, 0.12, 0.04 | 2.81, 8.38, 0.23, 0.12, 0.03 | 1.93, 5.91, 0.23, 0.13, 0.05 |  | model bench noise budget, estimate |
| Drift margin inside the VCTRL window at 6 GHz (mV) | 87.5 | 96.9 | 91.0 | at least 0 | drift bench, transistors |
| Supply pushing at 6 GHz, frozen band (%/V) | 0.44 | 11.20 | 3.40 | at most 30 | drift bench, transistors |
| NODE·WIN rises per reference cycle, N = 16 and 24 | 1, 1 | 1, 1 | 1, 1 | exactly 1 | window bench, transistors |
| Least WIN margin against NODE (T) | 0.398 | 0.362 | 0.426 | at least 0.25 | window bench, transistors |
| WIN and DIVCLK periods off 24 after NSEL moves from N = 16 and 18 to 24 with no divider reset | 0, 0 | 0, 0 | 0, 0 | 0 (own row) | ratio_change bench, transistors |
| Locked at N = 24, ten transistor cycles after a 0.2 T step | 1 | 1 | 1 | 1 | loop bench, transistors |
| Error of the injected edge in the last transistor cycle (ps) | 3.14 | 2.76 | 2.70 | within 10 | loop bench, transistors |
| Reference spur, largest line at k·fref for k = 1 to 12 (dBc) | −52.10 | −53.36 | −50.00 | at most −32 | loop bench, transistors |
| Spur at fref and at 2·fref (dBc) | −52.10, −54.05 | −53.36, −59.65 | −50.00, −53.57 |  | loop bench, transistors |
| Spread of the mean output period over a reference cycle (ps) | 0.95 | 0.82 | 1.05 |  | loop bench, transistors |
| Power of all analog blocks (mW) | 0.668 | 0.598 | 0.815 | at most 6.5 at tt (stretch 5) | loop bench, transistors |
| Model against transistors on the 0.2 T step (%) | 4.04 | 9.91 | 2.24 | at most 20 | loop bench, model and transistors |
| β late and early from single injections, and early from the step | 0.276, 0.443, 0.356 | 0.283, 0.341, 0.297 | 0.314, 0.458, 0.345 | 0.25 to 0.5 | loop bench, transistors |
| Static phase offset, worst of 20 mismatch seeds (ps) | 16.58 | 28.57 | 14.84 | at most 30 (aim 20) | offset bench, transistors |
| Spur terms against each seed's on-time difference (ps) | **5.50** | **10.99** | **4.42** | at most 3 | offset bench, model and transistors |
| Spur from the worst seed's offset (dBc) | −20.0 | −15.3 | −21.0 | at most −32 (stretch) | offset bench, transistors |
| CPOUT excursion of the hold switch at the FAST current (mV) |  | 48.6 at −40 °C |  | at most 50 | filter bench, transistors |
| Preset of VCTRL (µs) |  | **0.496 at −40 °C, 0.241 at 125 °C** |  | at most 0.1 | filter bench, transistors |
| Preset of C1 (µs) |  | 0.795 at −40 °C, 0.513 at 125 °C |  | at most 1.2 | filter bench, transistors |
| Preset switch leakage while tracking (nA) |  |  | 0.115 at 125 °C | at most 0.2 | filter bench, transistors |
| Standby draw of all analog blocks (mW) |  |  | 0.00418 at 125 °C | at most 0.15 | standby bench, transistors |
| Ring frequency error 12 ns after PD falls (%) | 0.0022 at −40 °C, 0.0049 at 125 °C | 0.0052 at −40 °C, 0.0025 at 125 °C | 0.0356 at −40 °C, 0.0151 at 125 °C | at most 0.06 | restart bench, transistors |
| Bias draw while PD is high (µW) | 0.0135 at −40 °C, 0.75 at 125 °C | 0.0118 at −40 °C, 0.572 at 125 °C | 0.0148 at −40 °C, 0.965 at 125 °C | at most 5 | restart bench, transistors |
| Phase sampler thresholds early, late at 6 GHz (T) | 0.25, 0.29 | 0.27, 0.27 | 0.27, 0.25 | 0.15 to 0.35 (own rows) | phase_sampler bench, transistors |
| Phase sampler thresholds early, late at 4 GHz (T) | 0.25, 0.29 | 0.29, 0.25 | 0.29, 0.25 | 0.15 to 0.35 (own rows) | phase_sampler bench, transistors |
| Logic bench failures and unknown outputs after reset | 0, 0 |  |  | 0 and 0 | logic bench, logic in Icarus around the model |

The rows that miss are these:

- The jitter estimate is set by the bias cell's noise on VBN and VBP, which the plan's budget left out. The ring alone comes to 1.9 to 2.8 ps. The bias cell needs a design change for this row: a bias scaled 16 times at the same current density estimated 3.1 to 3.5 ps in a scratch study, which is not in the product yet (`doc/failures.md`).
- Cold lock misses at ss, where it takes 5.27 µs at N = 18 and 4.37 µs at N = 20. The phase slipped while VCTRL slews to its band's target is removed by the overdamped FAST loop only at its R1·C1 rate (1.1 µs at ss).
- Relock misses at ff and 125 °C. In lock the injected edge already sits 7.4 ps early of the injector's zero there, and the held VCTRL's rise in standby adds about 4 ps, so injection alone holds the output just beyond the 10 ps criterion until the tracking loop pulls it back.
- The two spur terms miss the pump's on-time difference because each mirror's source node delivers a tail of charge after its switch opens. Three attempts are recorded, and the best (terms divided by the measured charge gain) reads 3.2 and 4.4 ps at tt and ss.
- The preset of VCTRL stays at 0.496 µs at ss and −40 °C, as before.

The nominal spur rests on the picosecond or so left between the pump's balance and the injector's zero, so it moves by several dB with the drive of the logic levels and the time step. The worst mismatch seed's offset gives −20.0, −15.3 and −21.0 dBc.

Mismatch is a threshold offset (delvtrand) with σ = 30 mV for one fin at 20 nm, scaled by 1/√(nfin·L/20 nm), on every FinFET of pulse_gen, pfd, charge_pump, loop_filter and bias, over 20 fixed seeds.

The relock row is judged in the runs that the sign-off adds at −40 and 125 °C. Those runs measure only the 6 GHz band, its single injections, the pump, the held leakage and the restart at that temperature, so they judge N = 24. The relock at N = 16, which reads longer, is printed only at each corner's own temperature.

The model's step response agrees with the transistors' because the model takes the measured single-injection curves, both the injected rise's own advance and its lasting correction. β from the step fit on the transistor loop (`beta_early_step`) includes the pump's share of the correction, so it lies below the single-injection figure.

![Lock transient at tt](doc/lock_transient.png)

The plot was written by `girth/plots.py`, the generator that `make lock-typical` calls, from the loop bench at tt in the CI run of 7ba877f: the timing error of the injected edge against PREF after a phase step of 0.2 of the output period, in the settling run and in the cycles on transistors alone, the output count per reference cycle and the loop filter voltages.

![Phase noise by source at tt](doc/phase_noise.png)

The phase noise plot was written by `girth/noise.py` (`make phase-noise` calls it) from the model bench at tt in the CI run of 8f48e2a. It is an estimate: the phase noise of each source at 6.0 GHz from the impulse sensitivity function and `.noise`, shaped by injection and by the tracking loop.

The sign-off report of a run is `build/signoff/girth/report.json`. The whole list of what is not met yet is `signoff/pending`, which CI prints.

## Logic

The logic (`rtl/`, top `girth_logic`) runs on the 250 MHz reference. It calibrates the band, locks the loop, watches for loss of lock and runs the standby sequence by itself from reset. DIVCLK is counted by a 4-bit Gray counter in its own domain and handed to the reference domain through a two-flop synchroniser, so a stopped ring shows as a count that does not move. Yosys synthesises it to 1037 generic cells with 135 flip-flops and no latches (the synthesis of `tests/test_rtl_synth.py`).

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| divclk | in | 1 | counter output, about fref with the ring at N·fref |
| phase_ok | in | 1 | phase sampler: the last windowed NODE rise lay within a quarter ring period of PREF |
| band | out | 5 | band code, frequency rises with the code |
| nsel, icp | out | 3 each | ratio and pump level code, N/2 − 8 |
| fast | out | 1 | four times the pump current (3.5 to 3.6 times as measured) |
| inj | out | 1 | injection on |
| track | out | 1 | hold switch closed |
| preset | out | 1 | preset switches closed, VCTRL and C1 to VPRE |
| pd | out | 1 | bias powered down |
| en | out | 1 | ring, PFD, pulse generator and output buffer enabled |
| div_rstn | out | 1 | divider and counter out of reset |
| reg_wr, reg_addr, reg_wdata, reg_rdata | in, in, in, out | 1, 3, 8, 8 | register port, written on ref_clk |

### Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CTRL | RW | [0] STANDBY request, [1] BAND_OVR_EN, [2] INJ_OVR_EN, [3] INJ_OVR (inj while INJ_OVR_EN); [7:4] must be 0 |
| 1 | RATIO | RW | [4:0] N, one of 16, 18, 20, 22, 24; reset value 24 |
| 2 | BAND_OVR | RW | [4:0] band used while BAND_OVR_EN, with no band search; [7:5] must be 0 |
| 3 | STATUS | R, W1C on [1] and [3] | [0] LOCK, [1] LOSS_OF_LOCK, [2] CAL_FAIL, [3] WRITE_REFUSED, [4] IN_STANDBY |
| 4 | BAND | R | [4:0] band in use, from the search or the override |
| 5 | STATE | R | [3:0] sequencer state |
| 6, 7 | | | read 0, a write is refused |

A write of an odd or out-of-range N, of a reserved bit, or to a read-only address is refused. It changes nothing and sets WRITE_REFUSED. A new N, or a change of the override in effect, holds the divider and counter in reset (div_rstn low) for one reference cycle from the edge that changes NSEL, and then reruns the band search and acquisition. Writing the same N again does nothing.

The counter also returns to the cycle of the selected ratio by itself from any state, within 10 counter clocks (20 ring periods), and within 4 after a change from one legal cycle to another, so an NSEL change that meets no reset still settles to N.

### Sequencer

| Code | State | What happens |
|---|---|---|
| 0 | RESET | PD high, everything off |
| 1 | SETTLE | bias settles for 25 cycles with PRESET closed and the ring running |
| 2 | SEARCH | band search |
| 3 | PRESET | VCTRL and C1 preset to VPRE for 300 cycles before a reacquisition |
| 4 | ACQUIRE | INJ low, FAST and TRACK high, until phase_ok holds for 48 cycles; time-out after 1024 |
| 5 | CONFIRM | INJ high, FAST low; 32 phase_ok cycles with DIVCLK at the reference rate (7 to 9 edges in 8 cycles), or a failure after 48 cycles |
| 6 | LOCKED | STATUS.LOCK set; 4 missed phase_ok cycles or a stopped DIVCLK is loss of lock |
| 7 | CAL_FAIL | INJ low, PRESET closed; left by standby, a new N or an override change |
| 8 | SLEEP | standby entry: TRACK low first, then INJ, EN and div_rstn low |
| 9 | STANDBY | PD high, BAND and the held VCTRL kept |
| 10 | WAKE | standby exit: PD low, EN and INJ together 3 cycles later, div_rstn one cycle after, TRACK 7 cycles after that |

The band search is a successive approximation over five steps with windows of 16, 16, 32, 64 and 64 cycles, each after 4 settling cycles with VCTRL preset to VPRE. The neighbour across the target is then counted for 64 cycles and the nearer band wins. A 16-cycle window resolves only about 6%, so a first step near the target can keep a wrong bit. Where the code and its neighbour lie on the same side of the target, the search counts one more band towards it, up to three times.

The walk stops at the ends of the bank. Where band 0 still counts above the target, or band 31 below it, that end band is kept if its count misses the target by at most 12% (7 counts of 64), because the far end of its VCTRL window is the only reach left. At the fast corner band 0 runs above 4.0 GHz at VPRE (4.07 GHz at −40 °C and 4.41 GHz at 125 °C in the model's band tables of the CI run), so N = 16 ends on band 0 there, and acquisition pulls VCTRL from VPRE down to 0.327 and 0.238 V. The search fails (CAL_FAIL, injection off) where an end band misses by more than 12%, after the third walk, or where a band with the target between it and its neighbour misses by more than 4%.

Loss of lock turns injection off, presets VCTRL and C1 and reruns acquisition. Two failed reacquisitions on one band rerun the band search, and a second failed search sets CAL_FAIL, so the sequencer never cycles without end. A standby exit from lock skips the 48-cycle phase gate. The ring restarts when EN reaches it and the counter when div_rstn does, and neither is retimed to REF, so the exit comes back in phase only when those edges arrive within a narrow delay after REF. The design does not set that delay yet, and at other delays the exit fails to confirm and the sequencer reacquires from a preset. If lock is not confirmed 48 cycles after the exit, the sequencer reacquires from a preset. A standby entered from any other state restarts the cold lock on exit.

## Model

The model closes the loop around the logic in real-number SystemVerilog (`model/`), with each analog block as a module that reads like its equations. It takes every figure that sets its behaviour from block runs that the model bench makes on the schematic transistors at the same corner (`girth/model.py`), and nothing is carried from one bench or corner to another.

- The ring runs at the frequency of its band, piecewise linear in VCTRL between the three measured points of each band, and returns from power-down with the measured bias restart time.
- PRESET takes VCTRL and C1 to the VPRE measured at the corner and temperature.
- Each injection moves the injected NODE rise and the rises after it by the measured single-injection curves (the rise's own advance and the lasting correction, both against the free-running timing error), so the injector saturates as the transistors do. β on each side is the small-signal slope of the same curve and feeds only the noise budget and the printed figures.
- The divide-by-2 and counter are the transistors' twisted ring of six flip-flops, clocked on every second NODE rise, with the same select decode and the same gated inputs of flip-flops 3 and 5. DIVCLK is the inverse of the second flip-flop, and WIN opens at the NODE fall after q1 rises, so a false state or an NSEL change without a reset behaves as on the transistors.
- The PFD is tri-state with a 30 ps reset. The pump delivers the charge that the transistor pump delivers for a pulse of each width behind the transistor PFD, at FAST low and high, scaled by the measured current of each ICP code.
- The filter is R1 in series with C1 and C2 shunt at the corner's rscale and cscale. The hold switch opens with TRACK low, and the held node then droops by the measured leakage of the hold switch, the preset switches and the bias input.
- Assertions stop a run where the loop leaves what the model assumes: VCTRL outside its window in lock, more than one NODE·WIN rise a cycle, a pump with no current, or an injection outside the reach that the single injections showed to restore.

The tracking bandwidth is the −3 dB bandwidth of the closed-loop phase transfer of the type-II loop (FAST low, injection off) with the measured Kvco at both window ends and the measured pump current, at every ratio (`girth/tracking.py`). The charge-pump spur terms, 2π·Ileak/I and 2π·(Δton/Tref)·(Δi/I), are coded in `girth/spurterms.py` and compared with every mismatch seed of the offset bench.

The jitter figure is an estimate, not a simulated jitter, because ngspice devices make no noise in a transient. The impulse sensitivity function comes from 20 small charge kicks into one ring node in one transient at the 6 GHz point, the device noise from `.noise` at twelve held points of the cycle and at the bias and pump operating points, and the phase noise of each source from those, shaped by injection and by the tracking loop (`girth/noise.py`). The reference is taken as −150 dBc/Hz flat.

## Benches

| Bench | What it runs |
|---|---|
| `model` | the block runs at the corner, then the model. Bias, ring_osc, pulse_gen and out_buffer with the real divider, counter and PFD on the taps, every run started from a supply ramp: every band at VCTRL = 0.20, 0.325 and 0.45 V, the bands and VCTRL for 4 and 6 GHz, and single injections from pulse_gen at both points (β on each side of the injector's zero, the zero against PREF, the pulse width, the correction curve and its reach). Then the pump currents at every ICP code, the pump's charge per pulse against the PFD's pulse width at FAST low and high, the held filter's leakage in standby, the bias restart time, and the pump path (PFD, pump, filter and bias from set PREF and NODE edges, FAST high, a 0.2 T phase step held for 60 cycles each way) against the model's. VPRE is read from the bias in one ring run at mid-window. The model then runs a cold lock with the logic at every ratio and a relock after 10 µs of standby at N = 24 and 16, and the noise budget gives the jitter estimate. In the runs that the sign-off adds at −40 and 125 °C for the relock row, only VPRE, the 6 GHz band, its injections, the pump, the leakage and the restart are measured, and the model holds that band by BAND_OVR. At the fast corner those runs also make a cold lock with band search at N = 16. Its band table is measured band by band as the search asks for each one, and the single injections at 4 GHz are taken on the band that the search chose |
| `tracking` | a band search at mid-window for every ratio, Kvco at both window ends of each ratio's band, the pump currents at every code, then the −3 dB bandwidth of the tracking loop's closed-loop phase transfer at every ratio and window end |
| `logic` | the self-checking logic bench around the model, with the typical parameter set of `tests/cases/model_tt.txt`, and the Icarus reset test of the logic |
| `phase_sampler` | the phase sampler driven from PREF, NODE and WIN edges through real drivers at the 4 and 6 GHz points of the corner, the windowed NODE rise swept against PREF and OK read at the next REF edge: the thresholds on each side as a share of the period, the verdict with no windowed rise, with a rise a period off and with EN low, and how long OK holds after the REF read |
| `window` | tspc_div2 and counter driven by pulse sources with the ring's tap phases: NODE·WIN rises in every reference cycle at N = 16 (4 GHz) and N = 24 (6 GHz), with the margins of WIN against NODE |
| `ratio_change` | tspc_div2 and counter driven as in the window bench, started at N = 16 (4 GHz) and N = 18 (4.5 GHz), with NSEL moved to N = 24 with no divider reset 100 ps after the windowed NODE rise, in the counter state where the reference edge sits in lock: every WIN and DIVCLK period from 12 ring periods after the change to the end of the run (60 periods) must be 24 NODE periods. `make ratio-states CORNER=...` moves NSEL in every counter state instead and writes `doc/ratio_states_CORNER.md` |
| `drift` | the ring deck at the corner's process with its own supply and temperature: the band chosen at 0.665 V and 125 °C and the VCTRL for 6.0 GHz at 0.735 V and −40 °C, then the other way round, and the pushing at the corner's own 6 GHz point |
| `loop` | the ring preset for 6.0 GHz and single injections at that point, then the specification's two-run arrangement at N = 24: a settling run with the behavioural ring and dividers fitted at the corner (β and the zero from the single injections), at 3 ps steps (balance by secant steps on the net charge through the hold switch over 12-cycle trials, to 1 mV, then a 0.2 T phase step and 40 cycles, the last 32 judged for lock), the balance refined on the transistors by 12-cycle trials to 0.2 mV, every trial after the first pair run on as the lock run and kept when the balance lies within 0.2 mV of it: the spur at every harmonic, the period spread and the power from at least eight settled cycles with no step, then ten cycles after the same step. The model then runs the same step from this bench's own measurements, and the two responses are compared. One simulation runs at a time, except the settling step, which runs beside the transistor trials |
| `offset` | pulse_gen, pfd, charge_pump and loop_filter with the bias at VCTRL = 0.20 and 0.45 V, nominal and over 20 fixed mismatch seeds, every chain deck after the first at each level started from that deck's recorded state: static offset, on-time difference and current mismatch of every seed, the worst offset and its spur, the model's spur terms against every seed's on-time difference, the transfer over one output period, and the pump currents |
| `standby` | every analog block in standby at ff and 125 °C for 0.4 µs, with the reference running from 18 ns before the last 0.1 µs: the draw over that 0.1 µs, and the VCTRL droop over the same stretch extrapolated to 10 µs |
| `filter` | loop_filter with a held pump current source: the CPOUT excursion of the hold switch at the FAST current, the preset times of VCTRL and C1, and the leakage of every switch while tracking at ff and 125 °C |
| `restart` | bias and ring: the ring frequency three reference cycles after PD falls against a fit to every NODE rise over the next 4 ns, and the bias draw while PD is high |
| `pump` | pulse_gen, pfd, charge_pump and loop_filter: pulse width, reset width, pump currents at the window ends and the static offset (outside CI) |
| `loop_behavioural` | the whole loop on behavioural blocks, the fallback settling run (outside CI) |

The whole transistor loop costs about 13 s of CPU for each reference cycle at 2 ps steps, so a balance search and step response on transistors alone would take over an hour a corner. That is why the loop bench uses the two-run arrangement.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the specification's limits in `signoff/girth.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

The project also needs ngspice 45 with the kit's OSDI BSIM-CMG model, xschem, Icarus Verilog 13 (iverilog and vvp), Yosys with its built-in read_slang, GNU make, and Python 3.11 with numpy, matplotlib and pytest (`requirements.txt`).

## Use

```
make lock-typical   # the loop bench at tt, and its lock transient plot in doc/lock_transient.png
make phase-noise    # the model bench at tt, and its noise budget plot in doc/phase_noise.png
make offset-groups CORNER=ss   # the worst offset seed again with mismatch on one device group at a time
make ratio-states CORNER=tt    # the ratio change to N = 24 in every counter state
make test           # netlists from the schematics, then the unit tests
```

`.ci/run` installs what the project uses, builds every netlist, runs `make test`, then `signoff run signoff/girth.toml` whole, prints the wall and CPU time of every bench run, and prints `signoff/pending`.

The clean-clone `.ci/run` of c790365, with an empty HOME, took 2109 s of wall time in the sign-off on 8 cores and 266.1 min of CPU (264 min 47 s user, 1 min 19 s system), against aims of 30 min and 180 min. Both aims are missed and stand in `signoff/pending`. The CPU of each bench run, at tt, ss and ff: loop 1701, 1612 and 1754 s; model 1328, 1258 and 1413 s, and 337 to 424 s for five of the six runs that the sign-off adds at −40 and 125 °C, 676 s for the run at ff and 125 °C with its cold lock at N = 16; offset 505, 473 and 517 s; tracking 210, 184 and 278 s; ratio_change 179, 131 and 206 s; drift 185, 135 and 165 s; window 100, 74 and 134 s; phase_sampler 70, 63 and 82 s; restart 70 to 81 s for each of its six runs; filter 10 to 13 s for each of its three; standby 47 s; logic 45 s. Against the CI run of 8f48e2a (192.9 min) the benches whose circuits and runs did not change (restart, phase_sampler, offset, drift, loop) took 20 to 40% more CPU each, so most of the rise is the machine, not the work. The new parts are the ratio_change bench (516 s in all), the cold lock at N = 16 at ff and 125 °C (about 340 s) and the logic bench's new cases (about 22 s). ngspice's own transient time is elapsed time, so the command benches count each run's CPU from its reaped process.

## Layout

| Path | Contents |
|---|---|
| `xschem/` | The ten leaf cells as drawn xschem schematics, which are the sources of their netlists, the small cells they are drawn from (the ring's band bank and tap, the PFD's and counter's gates), and symbols for the kit's FinFETs |
| `spice/girth_core.sp` | The loop that wires nine of the cells (the phase sampler not yet), with the wire load of every net between blocks |
| `spice/behavioural.sp` | Behavioural models of the nine cells, with the same ports, for the loop bench's settling run |
| `rtl/` | The logic in SystemVerilog, top `girth_logic`, with its compile order in `girth_logic.f` |
| `model/` | Real-number SystemVerilog models of the analog blocks and the loop that wires them for the logic |
| `tb/` | The self-checking logic bench and the model's cold lock, relock and phase-step runs |
| `benches/` | ngspice decks: `phase_sampler`, `window`, `ratio_change` (with the tap drivers and divider loads of `divider_loads.sp`, which both share), `filter`, `standby`, `bias_restart`, `pump`, and the behavioural loop |
| `girth/` | The command benches (`model.py` for the model and tracking benches, `loopbench.py`, `offset.py`, `drift.py`, `logicbench.py`), the block runs they share (`ringruns.py`, `pumpruns.py`), the model's equations (`loopmodel.py`, `tracking.py`, `spurterms.py`, `noise.py`), their ngspice runner and the measurements |
| `tools/wireload.py` | Adds the estimated local wire load to every internal net of a netlist |
| `tools/bench_times.py` | Prints the wall and CPU time of every bench run after a sign-off run, as CI does |
| `tests/` | Unit tests of the measurements and the model, the logic's reset test and directed tests (`tests/logic_reset/`), with their input files in `tests/cases/` |
| `doc/` | Design review, design failures and plots |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
