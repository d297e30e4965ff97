Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. Each finding below carries a failing case that can be shown by arithmetic on the plan's own
numbers, and the plan was changed for every one. No limit was eased. The second table holds the
cases from a later reading of the plan and the specification, with what our first simulations
showed of them.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A divider window 2T wide and centred on the target passes the NODE rises at the target
       and at target ± T. DN is set again after each reset and the only balance lies half a ring
       period from the injector's zero, so injection and loop fight.
     - blocker
     - WIN is one ring period wide and opens and closes while NODE is low, retimed by NODE, so
       exactly one NODE rise passes, with T/4 margin at both ends.
     - ``window`` bench (NODE·WIN rises per reference cycle at N = 16 and 24, margin), run at
       every corner in CI; the ``loop`` bench, whose lock test counts the output edges. The
       window row itself is pending until the corners close.
   * - 2
     - Successive approximation at VPRE ends on one side of the target, so at tt and N = 18 the
       ring can be left 1.1% fast, outside the injection range, and acquisition never ends.
     - blocker
     - The neighbour across the target is counted and the nearer band wins. Calibration fails
       when the band cannot bracket the target, and acquisition has a time-out.
     - Not built yet: the band search is part of the logic, pending with its logic bench cases.
   * - 3
     - Sixteen binary bands overlap by only 7.5% of the wider band at the top, with no margin at
       the range ends, and cscale alone moves the lowest band by 12% at ff.
     - major
     - 32 bands over about 3.0 to 8.0 GHz typical, 5% margin at each end with the band
       capacitors scaled by cscale, fine range of at least 6.1% at every band and corner.
     - ``ring`` bench rows band_low, band_high and band_overlap at tt, ss and ff; its
       fine_min_pct figure.
   * - 4
     - Acquisition is slew-limited: at ss and N = 16 VCTRL travels 0.11 V on 90 pF at 3.3 µA,
       about 6 µs at the half duty of a slipping PFD.
     - major
     - Nearer-band choice, acquisition with injection off and four times the pump current, lock
       from the divider state over 32 cycles. The worst case re-totals at 3.2 µs.
     - Not built yet: the model row cold_lock is pending. The bias cell already switches the pump
       current by four with FAST.
   * - 5
     - 10 mV of droop gives 10.7 ps of drift per cycle and an injected edge 21 to 43 ps off, so
       relock misses the 10 ps criterion.
     - major
     - Droop at most 1.5 mV in 10 µs at ff and 125 °C, about 9 nA on 60 pF, counting the hold,
       preset and bias input leakage. The bias is back within 0.06% three cycles after PD falls.
     - Not built yet: the leakage bench and the model row relock are pending.
   * - 6
     - A 120-cycle loop run cannot settle (τ of 20 to 60 µs), so its spur reads the preset.
     - major
     - The loop bench bisects the VCTRL preset on the transistor loop by the net charge through
       the hold switch to within 1 mV, then applies the phase step and measures, with the
       residual drift printed.
     - ``loop`` bench rows lock_typical, lock_corners, ref_spur and power. The whole transistor
       loop costs about 13 s a reference cycle, so the bench uses the specification's two-run
       arrangement: the search and the step response run with the behavioural ring and dividers
       fitted at the corner, and ten cycles run on transistors alone. model_agreement is pending
       with the model.
   * - 7
     - Mismatch adds a random offset: the worst of 20 seeds gives a spur of −29 to −26 dBc, and
       a 1.7 mV ripple in phase could cross −32 dBc at nominal.
     - major
     - Ripple budget of 1.0 mV; the offset bench prints the spur at its worst seed as a stretch
       row.
     - Not built yet: the offset bench is pending.
   * - 8
     - At ss an NMOS switch with its gate at 0.665 V and its source at 0.45 V has 0.215 V of
       drive, near an RVT threshold.
     - minor
     - SLVT switches with on-resistance below R1/20 across the window at ss.
     - A switch sweep outside CI gave 87, 123 and 292 Ω at 0.20, 0.325 and 0.45 V at ss, and
       513 Ω at 0.45 V at ss and −40 °C, against 550 Ω. The ``loop`` bench runs at ss in CI.
   * - 9
     - Four pump levels for five ratios leave one ratio 9% high in Icp/N.
     - minor
     - ICP has three bits and one level for each ratio.
     - The bias cell decodes one level per ratio; the model row tracking_bw is pending.

Later cases
-----------

These cases came from a second reading of the plan and the specification. Each held for the plan
as written. The first was checked on the ring bench; the others concern parts that are not built
yet, so their rule is kept here and the case stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The band is frozen after calibration. A starved ring charges C·VDD from a set current, so
       a band chosen at 0.665 V can sit outside its fine range at 0.735 V, and 165 °C adds more.
       The ring bench measured 240 %/V at tt in the 6 GHz band (5.49, 6.00 and 6.50 GHz at
       0.665, 0.70 and 0.735 V), against fine ranges of 7 to 12%.
     - major
     - Size the fine range, or compensate the bias against supply and temperature, for half a
       band step plus the drift. The ring bench must show that a band chosen at one supply and
       temperature extreme reaches its target at the other.
     - Still open: pending row ``case_supply_drift``. The ring bench's VDD sensitivity run is
       outside CI.
   * - 11
     - Injection can start two ring periods off. With FAST high the phase error decays slowly,
       the divider state holds still while the error is still 333 ps, injection starts, WIN
       selects the wrong edge and lock is reported.
     - major
     - Detect that PREF and the windowed NODE edge are within a quarter ring period for several
       cycles before INJ rises and before lock is reported, and recompute the acquisition
       budget.
     - Not built yet: the logic. Pending row ``case_injection_start``.
   * - 12
     - Lock judged from the sampled divider state flickers where the sampling edge meets a state
       change, and stays asserted if the ring or divider stops after lock.
     - major
     - Judge lock by the phase error between PREF and the windowed NODE edge, and require
       DIVCLK to keep counting at the reference rate.
     - Not built yet: the logic. Pending row ``case_lock_detect``. The loop bench already judges
       lock by that phase error and by the output count.
   * - 13
     - After a long standby VCTRL droops (150 mV after 1 ms), the free-running ring sits near
       another harmonic, and the exit sequence has no way back to lock.
     - major
     - If lock is not confirmed after standby, or is lost later, turn injection off, preset
       VCTRL and rerun acquisition with FAST high. The logic bench gets a 1 ms standby case.
     - Not built yet: the logic and the standby sequence. Pending row
       ``case_standby_recovery``.
   * - 14
     - With injection on, a phase step mostly shows β and hardly the pump loop, so a model whose
       pump path is twice too strong still agrees within 20%, and cold lock (injection off, FAST
       high) is never run on transistors.
     - major
     - Add a transistor run of about 60 cycles with INJ low and FAST high after a phase step,
       and report the worse of the two disagreements as step_error_pct.
     - Not built yet: the model. Pending row ``case_pump_step``.
