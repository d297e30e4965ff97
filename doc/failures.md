# Design failures

Each entry is a design attempt that missed its target, with the run that showed it, the cause and the fix. Figures are from the schematic transistors unless an entry says otherwise.

## Loop and benches

- **Transient operating point of the whole loop.** The first loop decks failed with "Transient op failed, timestep too small" at every corner (plain ngspice, tt, `loopbench` free-running deck). The ring and the TSPC stages have no stable DC solution that gmin or source stepping can find. The decks now start from `uic` with VCTRL and C1 set by `.ic`, and the first reference cycles are spent settling.
- **Time step of the transistor loop.** With a 3 ps maximum step the whole transistor loop stopped with "timestep too small" after 1.4 to 12 ns (tt, 12.5 ns free-running deck). Leaving blocks out showed the ring with its bias and the pulse generator as the sources, and no option (KLU, gmin, rshunt, pivtol, chgtol, itl4, gear) cured it at 3 ps. It runs clean at 2 ps, which costs about 13 s of CPU for each reference cycle with 346 devices.
- **Loop bench on transistors alone.** At 13 s a cycle the balance search and the 128-cycle step run (about 360 cycles) would take over an hour a corner, against 30 minutes. The loop bench uses the specification's two-run arrangement instead: a settling run with the behavioural ring and dividers fitted at the corner, and ten cycles on transistors alone started at the settling run's balance.
- **Settling run step.** The settling deck stopped at a 4 ps step with the transistor pulse generator in it (tt, trial deck, "timestep too small" at 34.5 ns). Backward-Euler damping (`xmu=0.4`) let the first cells run at 4 ps, with a net trial charge within 4% of a 2 ps run (−97.7 fC against −94.4 fC) at 3.9 s a cycle instead of 6.1 s. With the final ring and bias every trial stalled again at 4 ps (tt, loop bench, 18.6 ns), so the settling run is back at 2 ps with the damping kept, and a run that stalls is repeated at half the step.
- **Behavioural ring fitted against VBN.** The settling run's ring was fitted to the transistor ring's frequency against VBN, but the transistor ring pulls VBN 2.3 mV below what the bias gives into the behavioural ring's small load. The behavioural ring then ran 1.3% fast at the same VCTRL (6.076 against 6.000 GHz, tt), and the balance search found a VCTRL 18 mV below the transistor ring's 6 GHz point. The bench now corrects f0 with one free-running run of the settling deck.
- **Net charge of short trials.** With four start-up cycles the trial charge was not monotonic in VCTRL far from the balance (+0.7 fC at 285.8 mV, +19.9 fC at 287.8 mV, tt). A rerun at reltol = 1e-4 gave the same values, so the cause is the start-up pull-in and not the solver. Trials now start measuring after six cycles.
- **Repeated time points.** An XSPICE event iteration in the behavioural divider wrote 20 rows at the same time, and the waveform reader refused the file. The reader now keeps the last row of a repeated time and still refuses time that goes backwards.
- **Static offset of the loop at tt.** In the first whole run the settling run balanced with the windowed NODE edge 12.2 ps late of PREF, over the 10 ps lock limit, and its spur read −29.9 dBc (loop bench, tt). The PREF trim stage (one fin at l = 32 nm) gave PREF a 29 ps edge against NODE's 12 ps at the matched gate pair, and UPB reached the pump switch one small inverter after UP. A two-fin trim stage at l = 20 nm and a four-fin UPB inverter cut the pump bench's static offset from 8.2 to 4.0 ps at tt (2.8 ps at ss, 3.5 ps at ff) and put PREF 3.4 ps after the PULSE rise instead of 11.1 ps.
- **Step response stalls after the trim.** In the clean-clone CI run after the PREF and UPB trim, the settling run's 134-cycle step response stopped with "timestep too small" at 480.5 ns with a 2 ps step, at 238.9 ns with 1 ps and again at 0.5 ps, at tt and ff alike (trouble reported on the bench's REF inverter supply). The same times at two corners point at the stimulus, not the loop. The ss corner ran through and locked. Outside CI, 1 fF wire loads on the three nets of the bench's REF driver (the resistor output, the first inverter's output and REF) let the stalled step responses run through at 2 ps at tt and ff, each rerun from the whole run's own deck. The ff transistor run still stalled with them (10.4 ns at 2 ps), and its rerun at 1 ps was not made. With them the tt settling run locked (4.4 ps, spur −47.0 dBc), the tt transistor run counted 24 in every cycle and came back to 9.6 ps after the step (0.61 mW), and the ff settling run locked (0.2 ps, spur −41.4 dBc). This fix is not in the loop bench yet, because it has not been through a whole run, so lock_typical and power stay open.
- **Output count against REF.** The transistor run counted 23 CLKOUT rises in one cycle after the phase step (tt), because a CLKOUT rise falls within a few picoseconds of the REF input edge in this design, so the count between REF edges flips with any phase move. The count is now taken between successive injected NODE edges, which come from the same ring.
- **Injection fit from a geometric settling.** The first fit of the injector took the ratio of successive error steps in two detuned runs as 1 − β. The slow run did not settle geometrically, because a pull-down injector hardly moves an early edge, and the fit returned β = 0.35 on the early side where the corrections showed about 0.12. The fit now samples the correction c(e) = d − Δe at every cycle of both runs and takes the zero and the slope on each side from those samples (tt: zero −5.3 ps against PREF, β 0.23 late and 0.12 early).

## Ring, bias and output buffer

- **Light starving.** With VBN near 0.5 V the fine range was 4.7% at ss and 11.6% at ff, because the ring's sensitivity to VBN depends on the corner. Moderate starving (VBN near 0.43 V) gives 7.1 to 12.1% (ring bench, tt, ss, ff).
- **Missing VBP connection.** The first bias left VBP floating and the ring barely ran. The VBP diode was connected.
- **Floating band plates.** A switched-off band capacitor with a floating plate let the frequency drift 3% over many cycles. Plate resistors of 1 MΩ divided by the weight still let switch leakage pull the plates to about 0.4 V (1.5% drift), and 250 kΩ divided by the weight fixed it.
- **Weak bias diodes.** Five-fin diodes gave a 3% frequency drift over 15 cycles after start-up while VBP settled. Fifteen fins settle within 0.1% by the second cycle.
- **Unloaded outputs at ff and −40 °C.** Every step of 1.5 ps or more failed, caused by drivers with almost no load (the dummy tap and the bench's stand-in inverters). The dummy tap now carries 3 fF and every bench stand-in output 0.5 fF.
- **Ring length.** At l = 80 nm band 31 reached only 5.6 GHz at ss. At 60 nm it reaches 7.2 GHz.
- **Band overlap at ss.** R1 = 22 kΩ with a 1.35 fF unit capacitor gave −6.1% overlap at ss, and R1 = 18 kΩ gives 5.1% against 10% (ring bench, ss). The next step, R1 near 14 kΩ and a 1.3 fF unit, would raise the lowest band at ff to about 3.8 GHz and Kvco further. This row stays open.
- **Injection strength at ss.** One injector size gives β = 0.41 at tt, 0.47 at ff and 0.17 at ss against 0.25 to 0.5, a spread of about 2.9 times. An LVT injector or a pulse width that tracks the corner was not tried yet.
- **Operating point at ff and −40 °C.** The kit models reach NaN in the operating point on nodes held only by off devices. A 10 GΩ shunt on every node helps, and the ring bench's own retry with a lower shunt on VCTRL made ff run in plain ngspice. Under the sign-off command any ngspice error voids the run, so the retried points void the ff run and the band rows at ff have no figure yet.
- **Ring bench time.** The ring bench takes 242, 274 and 521 s at tt, ss and ff, because steps of 3 ps and more fail and each device step costs about 3 ms. With the real divider, counter and PFD as loads it takes longer.

## Divider and counter

- **Net-name clash.** Internal nets `fb` and `FB` are one node in ngspice, which does not tell case apart. The feedback was shorted and the counter stuck. The nets got distinct lower-case names.
- **Operating point at ff and −40 °C.** The counter alone failed with "trouble with node x2.rst", and only `rshunt=1e9` cured it. The window bench ramps VDD from zero instead.
- **"Timestep too small" in the window bench.** It stopped at tt (0.49 ns) and ff (1.78 ns). Tighter chgtol, itl4, gmin, rshunt, KLU and vntol did not help, while `reltol=1e-4` with `chgtol=1e-17` did, at about twice the CPU time.
- **Two NODE rises per cycle at ff.** At N = 16 and 4 GHz the window passed two rises with 0.011 T of margin. Charge sharing in the first stage of the NODE-clocked flip-flops, with the data device next to the dynamic node, pulled `window_x` from 0.74 to 0.33 V when the feedback rose while NODE was low. The NODE-clocked device now sits next to the output in both stacks.
- **Wire loads.** With the 0.15 fF loads at ss and 6.3 GHz, WIN came 33 ps after the NODE fall with 25 ps of setup on the feedback. Retiming from a registered, buffered Q1, with reset to state 1, and LVT in the window flip-flop gave 25 ps and 57 ps.
- **Window bench count.** The bench stored the WIN level instead of the comparison, so `win_rises` read 0.73. It now stores the comparison.

## Pulse generator, PFD, charge pump and loop filter

- **Pulse generator, four RVT delay stages.** PULSE peaked at only 0.13 V at tt, because a 12 ps gap was too short for the NAND3. The delay chain was lengthened.
- **Pulse generator, six RVT delay stages.** The pulse was 15.3, 22.8 and 10.6 ps at tt, ss and ff. RVT delays change by 2.2 times between ss and ff (LVT 2.04, SLVT 1.94, SRAM 2.39), and these models are slower hot in every flavour, so temperature does not help. SLVT with four stages at l = 40 nm brought the pulse to 25.1, 34.5 and 19.3 ps. The target of 0.12 to 0.18 of the 6 GHz period is met at tt only; ss (0.207) and ff (0.116) stay open, and no gate-delay fix was found.
- **PREF trim stage.** One fin at l = 40 nm gave a PREF delay of 15.9, 27.0 and 9.6 ps at tt, ss and ff, too sensitive to the corner. At 28 nm it gave 12.8, 21.2 and 7.9 ps, and 32 nm was kept as the balance.
- **Pump mirrors at four fins.** At 20 µA (FAST) and ss the up current fell to 9.8 µA at 0.45 V, because the PMOS diode needed 0.51 V. Twelve fins fixed it. RVT PMOS at twelve fins left 8.5% worst mismatch and SRAM PMOS brought it to 7.3%. About ±6% is the floor set by the output conductance at l = 80 nm.
- **PFD reset path.** A NAND2 and inverter from UP and DN gave a 47 ps overlap at tt (44 ps with four-fin outputs). Taking the reset from a NOR of the set nodes with a three-fin set stack gave 27 ps.
- **Pump dummy loads.** Dummy gate loads on the unused UP and DNB inputs made the operating point singular at ff. They were removed.
- **Loop filter hold switch at 72 fins.** Ron was 712 Ω at 0.45 V at ss and −40 °C, above R1/20. It was raised to 100 fins (513 Ω).
- **Switch leakage.** No NMOS meets both the Ron rule at ss and the leakage budgets at ff. The SLVT switches leak 2.66 µA at ff and 125 °C with 0.45 V across them, so the droop budget holds only if VPRE floats while PD is high. The preset switch leaks 7 nA while tracking at ff and 125 °C, against a 0.6 nA budget. Both stay open with the standby and offset benches.

## Behavioural blocks

- **Behavioural pulse generator.** RC-shaped edges put the injection zero 2.2 ps late of PREF, because an RC pulse is not symmetric. Edges shaped from the REF slope with a tanh brought it to 1.0 ps, the model's own second-order effect.
- **Behavioural injection strength.** An effective width of 24 ps gave β = 0.258 instead of 0.30, because the kick moves the phase during the pulse. 20.1 ps measures 0.299.
- **Behavioural PFD.** Internal nodes named `up` and `dn` were the same nets as the UP and DN ports in ngspice, and the latch also came up set in the operating point, so VCTRL ramped 6 mV in 7 ns. The nodes were renamed and a term holds both states at zero in the operating point.
- **Behavioural output buffer.** An ideal delay line fed by a free-running clock filled the step control with breakpoints and stopped the run at 7.7 ns. It was replaced by an RC and a threshold.
- **Counter window in the behavioural loop.** With RSTN released at 0.9 ns the window held a NODE rise three ring periods before PREF. The release time is now found by a short alignment run.
