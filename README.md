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

All figures come from the schematic transistors, with the estimated wire loads, at the corner's own supply and temperature (tt 0.70 V and 25 °C, ss 0.665 V and 125 °C, ff 0.735 V and −40 °C) unless the row gives another temperature. The "CI run" is the clean-clone `.ci/run` of revision 8b540fc, with an empty HOME, whose `signoff run signoff/girth.toml` ran every bench at every corner. None of these figures comes from the model, which is not built yet.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest band, lowest frequency (GHz) | 2.50 | 2.01 | 3.48 | at most 4.0 | ring, CI run |
| Highest band, highest frequency (GHz) | 8.39 | 6.78 | 10.81 | at least 6.0 | ring, CI run |
| Least band overlap (%) | 71.1 | 70.2 | 63.7 | at least 10 | ring, CI run |
| Least fine range (%) | 16.2 | 16.2 | 11.8 | | ring, CI run |
| Band and VCTRL for 6 GHz | 25, 0.337 V | 30, 0.316 V | 17, 0.337 V | VCTRL 0.20 to 0.45 V | ring, CI run |
| Band and VCTRL for 4 GHz | 14, 0.322 V | 20, 0.327 V | 1, 0.319 V | VCTRL 0.20 to 0.45 V | ring, CI run |
| Kvco at 6 and 4 GHz (GHz/V) | 5.04, 3.97 | 4.08, 3.46 | 5.47, 3.86 | | ring, CI run |
| Pulse width at 6 and 4 GHz (share of the period) | 0.158, 0.154 | 0.136, 0.160 | 0.146, 0.137 | 0.12 to 0.18 | ring, CI run |
| β late and early at 6 GHz, single injections | 0.439, 0.406 | 0.462, 0.266 | 0.413, 0.494 | 0.25 to 0.5 | ring, CI run |
| β late and early at 4 GHz, single injections | 0.480, 0.386 | 0.465, 0.315 | 0.433, 0.360 | 0.25 to 0.5 | ring, CI run |
| β late and early at 6 GHz, loop fit | 0.345, **0.524** | 0.387, 0.498 | **0.610**, 0.442 | 0.25 to 0.5 | loop, CI run |
| Drift margin inside the VCTRL window (mV) | 85.1 | 100.1 | 91.1 | at least 0 | drift, CI run |
| Supply pushing at 6 GHz, frozen band (%/V) | 0.59 | 11.03 | 4.14 | at most 30 (236 before the compensated bias) | drift, CI run |
| NODE·WIN rises per reference cycle, N = 16 and 24 | 1 and 1 | 1 and 1 | 1 and 1 | exactly 1 | window, CI run |
| Least WIN margin against NODE (T) | 0.398 | 0.362 | 0.426 | at least 0.25 | window, CI run |
| Locked at N = 24, ten transistor cycles after a 0.2 T step | 1 | 1 | 1 | 1 | loop, CI run |
| Error of the injected edge in the last transistor cycle (ps) | 3.59 | 2.42 | 1.49 | within 10 | loop, CI run |
| Reference spur, transistors, no step (dBc) | −35.66 | −34.08 | −35.80 | at most −32 | loop, CI run |
| Reference spur of the settling run (dBc) | −29.7 | −28.9 | −37.5 | printed only | loop, CI run |
| Power of all analog blocks (mW) | 0.614 | 0.543 | 0.740 | at most 6.5 at tt | loop, CI run |
| Ring, bias and buffer power at 6 GHz (mW) | 0.342, 0.058, 0.183 | 0.284, 0.043, 0.180 | 0.451, 0.081, 0.175 | | ring, CI run |
| Static phase offset, worst of 20 mismatch seeds (ps) | 16.8 | 28.6 | 15.0 | at most 30 | offset, CI run |
| Spur from the worst seed's offset (dBc) | −19.9 | −15.3 | −20.9 | at most −32 (stretch) | offset, CI run |
| CPOUT excursion of the hold switch at the FAST current (mV) | | 48.6 at −40 °C | | at most 50 | filter, CI run |
| Preset of VCTRL (µs) | | **0.496** at −40 °C, 0.241 at 125 °C | | at most 0.1 | filter, CI run |
| Preset of C1 (µs) | | 0.795 at −40 °C, 0.513 at 125 °C | | at most 1.2 | filter, CI run |
| Preset switch leakage while tracking (nA) | | | 0.115 at 125 °C | at most 0.2 | filter, CI run |
| Standby draw of all analog blocks (mW) | | | 0.0039 at 125 °C | at most 0.15 | standby, CI run |
| VCTRL droop in standby, over 10 µs (mV) | | | 0.142 at 125 °C | 1.5 planned | standby, CI run |
| Ring frequency error 12 ns after PD falls (%), worst of −40 and 125 °C | 0.0031 | 0.0034 | 0.0126 | at most 0.06 | restart, CI run |
| Bias draw while PD is high (µW), worst of −40 and 125 °C | 0.51 | 0.39 | 0.65 | at most 5 | restart, CI run |

Figures in bold miss their limit and stand in `signoff/pending` with their attempts in `doc/failures.md`. The loop bench fits β from the corrections of two detuned runs of the whole loop, and the ring bench from single injections into the free-running ring, both as the slope of the correction against the timing error on each side of the injector's zero. The two benches do not agree yet, and the loop fit is outside its range at tt (early) and ff (late).

![Lock transient at tt](doc/lock_transient.png)

The plot was written by `girth/plots.py`, the generator that `make lock-typical` calls, from the loop bench at tt in the CI run of 7ba877f: the timing error of the injected edge against PREF after a phase step of 0.2 of the output period, in the settling run and in the cycles on transistors alone, the output count per reference cycle and the loop filter voltages.

The sign-off report of a run is `build/signoff/girth/report.json`. The whole list of what is not met yet is `signoff/pending`, which CI prints.

## Benches

| Bench | What it runs |
|---|---|
| `ring` | bias, ring_osc and out_buffer with the real divider, counter and PFD on its taps, every run started from a supply ramp: every band at VCTRL = 0.20 and 0.45 V, 0.325 V for the bands that the search can pick, the bands and VCTRL for 4 and 6 GHz, then single injections from pulse_gen, driven from REF, at the 4 and 6 GHz points: pulse width as a fraction of the period, and beta on each side of the injector's zero |
| `window` | tspc_div2 and counter driven by pulse sources with the ring's tap phases: NODE·WIN rises in every reference cycle at N = 16 (4 GHz) and N = 24 (6 GHz), with the margins of WIN against NODE |
| `drift` | the ring deck at the corner's process with its own supply and temperature: the band chosen at 0.665 V and 125 °C and the VCTRL for 6.0 GHz at 0.735 V and −40 °C, then the other way round, and the pushing at the corner's own 6 GHz point |
| `loop` | the ring preset for 6.0 GHz and an injection fit on the transistor loop, then the specification's two-run arrangement at N = 24: a settling run with the behavioural ring and dividers fitted at the corner, at 3 ps steps (balance by secant steps on the net charge through the hold switch over 12-cycle trials, to 1 mV, then a 0.2 T phase step and 40 cycles, the last 32 judged for lock), the balance refined on the transistors by 12-cycle trials to 0.2 mV, every trial after the first pair run on as the lock run and kept when the balance lies within 0.2 mV of it: the spur at every harmonic, the period spread and the power from at least eight settled cycles with no step, then ten cycles after the same step. One simulation runs at a time, except the settling step, which runs beside the transistor trials |
| `offset` | pulse_gen, pfd, charge_pump and loop_filter with the bias at VCTRL = 0.20 and 0.45 V, nominal and over 20 fixed mismatch seeds, every chain deck after the first at each level started from that deck's recorded state: static offset, on-time difference and current mismatch of every seed, the worst offset and its spur, the transfer over one output period, and the pump currents |
| `standby` | every analog block in standby at ff and 125 °C for 0.4 µs, with the reference running from 18 ns before the last 0.1 µs: the draw over that 0.1 µs, and the VCTRL droop over the same stretch extrapolated to 10 µs |
| `filter` | loop_filter with a held pump current source: the CPOUT excursion of the hold switch at the FAST current, the preset times of VCTRL and C1, and the leakage of every switch while tracking at ff and 125 °C |
| `restart` | bias and ring: the ring frequency three reference cycles after PD falls against a fit to every NODE rise over the next 4 ns, and the bias draw while PD is high |
| `pump` | pulse_gen, pfd, charge_pump and loop_filter: pulse width, reset width, pump currents at the window ends and the static offset (outside CI) |
| `loop_behavioural` | the whole loop on behavioural blocks, the fallback settling run (outside CI) |

The whole transistor loop costs about 13 s of CPU for each reference cycle at 2 ps steps, so a balance search and step response on transistors alone would take over an hour a corner. That is why the loop bench uses the two-run arrangement.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the specification's limits in `signoff/girth.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

The project also needs ngspice 45 with the kit's OSDI BSIM-CMG model, xschem, GNU make, and Python 3.11 with numpy, matplotlib and pytest (`requirements.txt`).

## Use

```
make lock-typical   # the loop bench at tt, and its lock transient plot in doc/lock_transient.png
make test           # netlists from the schematics, then the unit tests
```

`.ci/run` installs what the project uses, builds every netlist, runs `make test`, then `signoff run signoff/girth.toml` whole, prints the wall and CPU time of every bench run, and prints `signoff/pending`.

The clean-clone `.ci/run` of 8b540fc, with an empty HOME, took 1667 s of wall time in the sign-off on 8 cores and 176.9 min of CPU (176 min 2 s user, 49 s system), against aims of 30 min and 180 min. The CPU of each bench run, at tt, ss and ff: loop 1997, 1832 and 1866 s; ring 742, 667 and 939 s; offset 352, 315 and 414 s; drift 246, 162 and 212 s; window 87, 77 and 138 s; restart 71 to 84 s for each of its six runs; filter 10 to 13 s for each of its three; standby 44 s. The run before it, a clean clone of da7ad09 with no shared folder beside it (so the lock was not compared), ran the first pair of transistor trials one after the other and took 1802 s of sign-off wall time and 165.7 min of CPU, with the loop bench at 1805, 1694 and 1666 s. Running that pair at once beside the settling step takes the wall time under 30 min but costs about 11 min of CPU, because the three loop corners then run nine simulations among the other benches. Both aims are met by the run of 8b540fc, the CPU aim by 3 min. Three runs of one earlier revision spread by 10% in CPU with the machine's speed, so that margin is smaller than the spread (see `doc/failures.md`, "Bench run time"). ngspice's own transient time is elapsed time, so the command benches count each run's CPU from its reaped process.

## Layout

| Path | Contents |
|---|---|
| `xschem/` | The nine leaf cells as drawn xschem schematics, which are the sources of their netlists, the small cells they are drawn from (the ring's band bank and tap, the PFD's and counter's gates), and symbols for the kit's FinFETs |
| `spice/girth_core.sp` | The loop that wires the nine cells, with the wire load of every net between blocks |
| `spice/behavioural.sp` | Behavioural models of the nine cells, with the same ports |
| `benches/` | ngspice decks: `ring`, `window`, `filter`, `standby`, `bias_restart`, `pump`, and the behavioural loop |
| `girth/` | The loop, offset and drift benches (`loopbench.py`, `offset.py`, `drift.py`), their ngspice runner and the measurements |
| `tools/wireload.py` | Adds the estimated local wire load to every internal net of a netlist |
| `tools/bench_times.py` | Prints the wall and CPU time of every bench run after a sign-off run, as CI does |
| `tests/` | Unit tests of the measurements, with their input files in `tests/cases/` |
| `doc/` | Design review, design failures and plots |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
