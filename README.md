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

RESULTS_TABLE

Every figure above comes from the schematic transistors, in the run that the table names. The runs are those of `signoff run signoff/girth.toml` in CI, whose report is `build/signoff/girth/report.json`. The whole list of what is not met yet is `signoff/pending`, which CI prints.

## Benches

| Bench | What it runs |
|---|---|
| `ring` | bias, ring_osc and out_buffer with the real divider, counter and PFD on its taps: every band at VCTRL = 0.20, 0.325 and 0.45 V, and a single-pulse injection sweep at the 6 GHz point |
| `window` | tspc_div2 and counter driven by pulse sources with the ring's tap phases: NODE·WIN rises in every reference cycle at N = 16 (4 GHz) and N = 24 (6 GHz), with the margins of WIN against NODE |
| `loop` | the ring preset for 6.0 GHz and an injection fit on the transistor loop, then the specification's two-run arrangement at N = 24: a settling run with the behavioural ring and dividers fitted at the corner (balance search by the net charge through the hold switch over 30-cycle trials, to 1 mV, then a 0.2 T phase step and 128 cycles), and ten cycles on transistors alone after the same step |
| `pump` | pulse_gen, pfd, charge_pump and loop_filter: pulse width, reset width, pump currents at the window ends and the static offset (outside CI) |
| `loop_behavioural` | the whole loop on behavioural blocks, the fallback settling run (outside CI) |

The whole transistor loop costs about 13 s of CPU for each reference cycle at 2 ps steps, so a balance search and step response on transistors alone would take over an hour a corner. That is why the loop bench uses the two-run arrangement.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the specification's limits in `signoff/girth.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

The project also needs ngspice 45 with the kit's OSDI BSIM-CMG model, xschem, GNU make, and Python 3.11 with numpy, matplotlib and pytest (`requirements.txt`).

## Use

```
make lock-typical   # the loop bench at tt, and doc/lock_transient.png
make test           # netlists from the schematics, then the unit tests
```

`.ci/run` installs what the project uses, builds every netlist, runs `make test`, then `signoff run signoff/girth.toml` whole, and prints `signoff/pending`.

## Layout

| Path | Contents |
|---|---|
| `xschem/` | The nine leaf cells as xschem schematics, and symbols for the kit's FinFETs |
| `spice/girth_core.sp` | The loop that wires the nine cells, with the wire load of every net between blocks |
| `spice/behavioural.sp` | Behavioural models of the nine cells, with the same ports |
| `benches/` | ngspice decks: `ring`, `window`, `pump`, and the behavioural loop |
| `girth/` | The loop bench (`loopbench.py`), its ngspice runner and the measurements |
| `tools/wireload.py` | Adds the estimated local wire load to every internal net of a netlist |
| `tools/schematics/` | The generators that write the schematics from their size files (`make schematics`) |
| `tests/` | Unit tests of the measurements, with their input files in `tests/cases/` |
| `doc/` | Design review, design failures and plots |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
