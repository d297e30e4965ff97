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

All figures come from the schematic transistors, with the estimated wire loads, unless a row says otherwise. "CI run" is the clean-clone run of `.ci/run` on this revision (`signoff run signoff/girth.toml` whole). "First whole run" is the whole sign-off run of the previous revision, before the PREF and UPB trim, and "signoff sim" is a single bench at one corner.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest band, lowest frequency (GHz) | 2.37 | 1.57 | no figure | at most 4.0 | ring, CI run |
| Highest band, highest frequency (GHz) | 9.24 | 7.17 | no figure | at least 6.0 | ring, CI run |
| Least band overlap (%) | 44.5 | **5.1** | no figure | at least 10 | ring, CI run |
| Least fine range (%) | 10.2 | 7.1 | 12.0 (voided) | 6.1 planned | ring, CI run |
| Kvco near 6 GHz (GHz/V) | 3.45 | 2.25 | 4.26 (voided) | 1.3 to 1.9 planned | ring, CI run |
| Ring, bias and buffer power (mW) | 0.29, 0.11, 0.18 | 0.20, 0.08, 0.18 | | | ring, CI run |
| NODE·WIN rises per reference cycle, N = 16 and 24 | 1 and 1 | | | exactly 1 | window, signoff sim |
| Least WIN margin against NODE (T) | 0.398 | | | at least 0.25 | window, signoff sim |
| Locked at N = 24 | no figure (run stopped) | **1** | no figure (run stopped) | 1 | loop, CI run |
| Locked at N = 24 | 0 (12.2 ps) | | | 1 | loop, first whole run |
| Reference spur (dBc) | −29.9 | −36.4 | | at most −32 | loop settling run; tt from the first whole run, ss from the CI run |
| Power of all analog blocks (mW) | 0.61 | 0.48 | | at most 6.5 at tt | loop, ten cycles on transistors; tt from the first whole run, ss from the CI run |

The ff ring runs are voided by the sign-off command because some band transients at −40 °C stop with "timestep too small", so the ff band rows have no figure, and the figures marked "voided" are from the log of that run. The loop at tt and ff stops the same way in the settling run's step response. `signoff/pending` lists each of these with its reason, and `doc/failures.md` keeps the record.

![Lock transient at ss](doc/lock_transient.png)

The plot shows the CI run's loop bench at ss: the timing error of the injected edge against PREF after a phase step of 0.2 of the output period, in the settling run and in the ten cycles on transistors alone, the output count per reference cycle and the loop filter voltages.

The sign-off report of a run is `build/signoff/girth/report.json`. The whole list of what is not met yet is `signoff/pending`, which CI prints.

## Benches

| Bench | What it runs |
|---|---|
| `ring` | bias, ring_osc and out_buffer with the real divider, counter and PFD on its taps, every run started from a supply ramp: every band at VCTRL = 0.20 and 0.45 V, 0.325 V for the bands that the search can pick, the bands and VCTRL for 4 and 6 GHz, then single injections from pulse_gen, driven from REF, at the 4 and 6 GHz points: pulse width as a fraction of the period, and beta on each side of the injector's zero |
| `window` | tspc_div2 and counter driven by pulse sources with the ring's tap phases: NODE·WIN rises in every reference cycle at N = 16 (4 GHz) and N = 24 (6 GHz), with the margins of WIN against NODE |
| `drift` | the ring deck at the corner's process with its own supply and temperature: the band chosen at 0.665 V and 125 °C and the VCTRL for 6.0 GHz at 0.735 V and −40 °C, then the other way round, and the pushing at the corner's own 6 GHz point |
| `loop` | the ring preset for 6.0 GHz and an injection fit on the transistor loop, then the specification's two-run arrangement at N = 24: a settling run with the behavioural ring and dividers fitted at the corner (balance by secant steps on the net charge through the hold switch over 12-cycle trials, to 1 mV, then a 0.2 T phase step and 48 cycles), the balance refined on the transistors by 12-cycle trials to 0.2 mV, and a transistor run started in the settling run's phase: the spur and power from at least eight settled cycles with no step, then ten cycles after the same step |
| `offset` | pulse_gen, pfd, charge_pump and loop_filter with the bias at VCTRL = 0.20 and 0.45 V, nominal and over 20 fixed mismatch seeds: static offset, on-time difference and current mismatch of every seed, the worst offset and its spur, the transfer over one output period, and the pump currents |
| `standby` | every analog block in standby at ff and 125 °C with the reference running, for 0.4 µs: the draw over the last 0.1 µs, and the VCTRL droop over the same stretch extrapolated to 10 µs |
| `filter` | loop_filter with a held pump current source: the CPOUT excursion of the hold switch at the FAST current, the preset times of VCTRL and C1, and the leakage of every switch while tracking at ff and 125 °C |
| `restart` | bias and ring: the ring frequency three reference cycles after PD falls, and the bias draw while PD is high |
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

`.ci/run` installs what the project uses, builds every netlist, runs `make test`, then `signoff run signoff/girth.toml` whole, and prints `signoff/pending`.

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
