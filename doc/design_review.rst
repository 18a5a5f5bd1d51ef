.. ------------------------------------------------------------------------------
.. design_review.rst  -  plan review findings and their coverage
.. ------------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation
against the specification alone. The first table lists each fault found, its
severity, the fix taken into the plan and the test or run that covers it now.
A run named here is a bench of ``signoff/dac.toml``; "pending" means the
covering part is listed in ``signoff/pending`` and not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Test mode switched unit *i* on both sides through one TH bus, so it
       read the sum of the two capacitors and could not tell 126 errors apart.
     - high
     - Side select (SEL_P, SEL_N): one capacitor at a time, the other side's
       units at VCM, each side against its own mean.
     - ``testmode`` bench (errors of both signs on both sides, read through
       the logic); extractor tests with a swapped side and both sides read
       together.
   * - DR-2
     - TH changed on the CLK edge that also closes phi1, so two codes could
       mix in one sample.
     - high
     - The logic runs on CLKL, which rises with phi2; TH is stable while
       phi1 is high.
     - ``run`` and ``testmode`` benches clock the logic from CLKL of the
       transistor clock generator.
   * - DR-3
     - RAZ lasted 2 us against a start-up of up to 20 us, and a clock stopped
       before STBY hid the standby from the logic.
     - high
     - STBY sets the wake-up counter asynchronously with a synchronised
       release; RAZ for 48 cycles, output valid 16 cycles later.
     - ``run`` bench (first code read after the valid time following standby
       release and reset); ``make logic-test`` covers both clock-stop orders.
   * - DR-4
     - The start-up figure, timed from the ramp start or end, could not pass
       for a 1 ms ramp.
     - high
     - Timed from VDD within 1 % of final (or STBY falling) to the bias
       current last entering 5 % of its final value.
     - ``startup`` bench, 1 us and 1 ms ramps and a standby release.
   * - DR-5
     - Standby current as a Liberty figure is not a transistor figure, and a
       failed operating point leaves flip-flops metastable.
     - high
     - Logic as the kit's standard cells, reset and clocked, then the clock
       stopped and STBY raised; current from a late transient window; every
       logic node checked at a rail.
     - ``standby`` bench with ``standby_post.py``.
   * - DR-6
     - Running the logic in every bench cost about 29 minutes a corner.
     - high
     - Only the run, test-mode, power and standby benches run the logic; the
       others drive TH from deck sources through the arrays' own drivers.
     - Bench run times recorded in the README.
   * - DR-7
     - CI total came to about 62 minutes on 8 cores.
     - medium
     - Offset runs are short; CI aims at 30 minutes and never passes 60.
     - CI run time recorded in the README.
   * - DR-8
     - RAZ shorting each summing node to its own output put the PMOS input at
       0.8 V, with no headroom at 1.62 V.
     - medium
     - Differential RAZ: SUMP to SUMN and OUTP to OUTN, during phi1 only.
     - ``testmode`` bench at tt in CI, and at ss_cold and ff_hot outside
       it (``doc/crossings.rst``).
   * - DR-9
     - The SC CMFB had no reference for its control voltage, so the output
       common mode moved with the OTA's balance point.
     - medium
     - The bias block makes VCMC; the refresh capacitors store VCM - VCMC.
     - ``loop`` bench (common-mode loop); ``step`` prints the output common
       mode error.
   * - DR-10
     - One capture a capacitor reads about 2 % rms on silicon because of kT/C
       noise.
     - medium
     - The extractor averages repeated rows; the datasheet gives the capture
       count.
     - Extractor tests with 49 uV of noise at 4000 and at 1 row a unit.
   * - DR-11
     - A truncated capture, or one with a unit at the baseline, was accepted.
     - medium
     - Captures close with ``end,N``; such files are refused naming the line.
     - Extractor tests on truncated, garbled and incomplete files.

2. Second review
================

A second reading of the plan found the cases below. Each was checked against
the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - A bench that starts at the ideal output sees only half of a real
       settled error after one phi2, because Cf equals the array.
     - high
     - The inl, offset and run benches hold each code for several cycles and
       extrapolate the settled value from the last three phi2 ends, which
       holds whatever the real filter coefficient.
     - ``kabdwa.linearity.extrapolated_value`` and its tests; ``inl``,
       ``offset`` and ``run`` benches.
   * - DR-13
     - Test mode could pass with TH driven from the deck, hiding a reversed
       bus, a swapped side or a wrong RAZ sequence in the logic.
     - high
     - The testmode bench runs the RTL through d_cosim with the core's own
       wiring, and injects unequal errors at indices that are not mirror
       images on both sides.
     - ``testmode`` bench; ``make logic-smoke`` checks that unit 5 drives
       THM5.
   * - DR-14
     - A bias that never starts scores a start-up time of zero, because its
       final value is its own leakage.
     - high
     - The final value comes from an operating point forced into the running
       state and checked against the design current; a run that ends outside
       5 % of it fails.
     - ``startup`` bench.
   * - DR-15
     - No settling time was defined between a code change and an average, so
       a 64-sample average after a step reads low by the DCT filter's tail.
     - medium
     - The output is valid 16 cycles after a new code reaches the array;
       averages start then. The model bench must visit codes with unequal
       steps.
     - Datasheet rule; the ``model`` bench averages from the seventeenth
       phi2 end after each code reaches the array, in bit-reversed code
       order, checked in ``tests/test_model.py``.

3. Review of the first landing
==============================

The first whole circuit was reviewed by reading its netlists, benches and
waveforms at each corner, and by runs of the step, loop and start-up benches.
The findings below were worked through on the schematic; each row names the
fix taken and the bench or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-16
     - The OTA's first-stage PMOS cascodes were in triode at ff_hot (Vds
       0.143 V against Vdsat 0.300 V), because VCASP came from a long diode
       that did not track the loads' Vsg. Loop gain 67 dB, settle 0.66 LSB.
     - high
     - VCASN and VCASP come from diodes of the cascodes' own fingers on long
       triode devices, so they follow the devices that they bias. The first
       stage's common-mode feedback acts on the NMOS sinks, the loads are
       sources on VBP, and the second stage is NMOS-driven.
     - ``loop`` at every corner and crossing, which prints the OTA's smallest
       saturation margin (``sat_margin_mv``) and the DC loop gain; ``step``
       at every corner and crossing.
   * - DR-17
     - After a standby release at ss_cold the first-stage outputs fell to
       0.10 V, the common-mode sense conducted only in subthreshold, and the
       output common mode was still 0.5 V high when RAZ ended. The startup
       bench judged only the bias current.
     - high
     - Standby holds the first-stage outputs, cm1, the outputs and CMC at
       VSS. The first-stage sense has NMOS paths that conduct while the
       outputs are low and PMOS paths while they are high.
     - ``startup`` on dac_core with its own clock generator, judging the
       bias current, the first-stage and the output common mode after the
       supply ramp and a standby release; ``run`` prints the output common
       mode's distance at ready (``ready_cm_error_mv``).
   * - DR-18
     - The step bench's array capacitance treated the bridge parasitic as if
       it went to OUT, and took it as a 20 fF constant.
     - medium
     - The array capacitance is 63 Cu plus the whole LSB sub-array's
       weight, measured on a second instance of the simulated block, so it
       holds for the extracted netlist.
     - ``step`` at every corner on the extracted LSB sub-array.
   * - DR-19
     - The loop bench closed the OTA with bare MIM capacitors, leaving out
       about 1.2 pF a side of lines and junctions and the top-plate switch;
       a behavioural source set CMC.
     - medium
     - The loop bench wires clkgen, bias, OTA, CMFB, Cf and the four
       sub-arrays as dac_core does, with the clock held in phi2 and Tian
       probes at the OTA outputs.
     - ``loop`` at every corner and crossing.
   * - DR-20
     - The power bench averaged cycles 4 and 5, while RAZ is high until about
       cycle 51, so its figure was the reset state.
     - medium
     - The run bench prints the analog supply power averaged over its
       conversion cycles (``conversion_power_mw``) beside the power bench's
       figure.
     - ``run`` and ``power``.
   * - DR-21
     - The testmode bench injected tt capacitor values at every corner:
       -13.1 % at ss_cold and +17.2 % at ff_hot instead of 0.5 %.
     - medium
     - Each injected unit is scaled by 1.005 or 0.995 from its own value
       in the simulated netlist. The PWL lines are pulse-source counters.
     - ``testmode`` at tt in CI, and once at ss_cold and ff_hot
       (``doc/crossings.rst``).
   * - DR-22
     - The DCT benches started the summing nodes at 0.4 V against a VCMI of
       0.311 V (ss_cold) to 0.514 V (ff_hot), and the step bench changed its
       code 50 ns into the measured phi2.
     - medium
     - The summing nodes are tied to VCMI in the operating point and
       released at 2 ns, and the deck's codes pass a latch clocked by
       CLKL.
     - ``step``, ``inl`` and ``offset``.
   * - DR-23
     - CI took 63 minutes against the 60 allowed; the standard-cell benches
       held 7 to 8 GB each and started last.
     - medium
     - KLU in every whole-DAC transient bench (in the offset and start-up benches once
       their code lines were read through 1 ns of RC, design notes 1.2),
       shorter offset runs, start-up windows of 10 us and a job count from
       the available memory: a ``.ci/run`` at commit b4d7627 took 54
       minutes. signoff starts its runs in the order of the specification's
       rows, so listing the longest benches first does not move them, and
       the runs' 250 minutes on 5 jobs needed 50 minutes in any order. A
       charge floor of 1e-12 C on the time step in the inl, run, testmode,
       start-up, power and standby benches, checked against runs at
       1e-15 C (design notes 1.11), brought the ``.ci/run`` at commit
       d41511b to 35 minutes.
     - The CI time and each bench's time in the README.
   * - DR-24
     - Cs was sized for a 20 fF bridge parasitic, and a dummy unit with its
       top plate on the bridge node would add about 53 fF.
     - medium
     - The dummy units are shorted plate to plate on VSS, off the bridge
       node, and Cs is resized on the extracted bridge parasitic (about
       62 fF) to w = 5 um, l = 5.04 um, and later to l = 5.16 um (DR-25).
     - ``segment`` row of ``signoff/lsb_array.toml`` on the extracted
       sub-array at tt, ss_cold and ff_hot; ``inl`` on the extracted
       sub-array.

4. Review of the second landing
===============================

The corners, start-up, mismatch and drawn LSB sub-array were reviewed by
reading the netlists, the layout script and the benches, by a clean-clone
``.ci/run`` and by reruns of the step and offset benches. The findings below
are those that change what the model reads or what CI costs; each row names
the fix taken and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-25
     - The segment bench weighed the LSB sub-array against a bare kit MIM,
       but an MSB unit drawn in the same grid carries the same 1.2 fF from
       its top plate to its own bottom plate as each LSB unit. Cs had been
       shrunk to l = 5.04 um to offset that wiring on the LSB side alone,
       which left about -1.4 LSB at every segment boundary.
     - high
     - An MSB unit cell drawn by the same script and extracted is the
       segment bench's reference, at the corner's VCMI. The MSB sub-array
       carries that cell's extracted plate-to-plate and plate-to-ground
       capacitances as each unit's wire load, and Cs is resized to
       l = 5.16 um.
     - ``segment`` row of ``signoff/lsb_array.toml`` against the drawn unit
       at tt, ss_cold and ff_hot; ``inl`` and ``agree`` at every corner.
   * - DR-27
     - The offset bench's three-point extrapolation of a cold start turned
       the slow corner's start-up residue into offset: sample 12 read
       -12.4 mV at ss_cold against -6.05 mV from the same deck over 11
       cycles, and the row's ss_cold edge was twice the circuit's.
     - high
     - The DCT benches start settled through ``settled_start``: bench servos
       close the loop in the operating point with the output at the code's
       value, the OTA at its own offset, Cf charged to match, CMC where the
       CMFB holds it and the bridges at VCMI, and let go inside the first
       phi1 (design notes 1.12, 1.13). The charge floor was chosen again on
       the mended bench: 1e-12 C moved the first 12 samples at ss_cold by
       0.02 mV at most and takes a third of the time.
     - ``offset`` at every corner; ``make offset-reference`` (the first 12
       samples at ss_cold against the default floor and an 11-cycle
       reference), recorded in design notes 1.13.
   * - DR-31
     - CI took 49 minutes and 268 CPU-minutes on a clean clone with 6 jobs,
       and the model, agreement and fault runs still had to come, so a
       2-core machine would have needed about 160 minutes against CI's 120.
     - high
     - Offset samples start settled and run 3 cycles at a charge floor of
       1e-12 C, 0.2 to 0.3 minutes each against 0.7 to 1.1; the agreement
       bench runs its 16 codes in one deck; the model bench runs in
       Verilator. ``.ci/run`` prints its wall time and CPU-minutes.
     - ``.ci/run`` at commit 66bb14a: 21 minutes and 110 CPU-minutes, each
       bench's time in the README. With the flow, the slow ramp and the
       loop's second operating point, at commit d6af7bc: 39 minutes and
       201 CPU-minutes with 6 jobs (README, Run times).
   * - DR-37
     - The first phi2 after the full-scale step ended 0.285 LSB above its
       charge-sharing value at ss_cold, with the output flat and the step
       down at -0.003 LSB.
     - medium
     - The cause was the bench: the bridge nodes, floating in the operating
       point, started near 0 V and dragged VCMI down in the first phi1, and
       the step was sampled while VCMI was still rising at 50 uV/ns. The
       benches now start the bridges at VCMI; no circuit change was needed
       (design notes 1.12).
     - ``step`` at every corner.

The same review found four benches that held less than their rows named.
The table below gives each with the bench that now covers it and its
figures.
Every figure comes from ``signoff sim signoff/dac.toml BENCH --corner C``
with the drawn LSB sub-array extracted, on the circuits and benches of the
commit named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-26
     - The loop bench's operating point was at zero differential output, so
       its gain (94.5 dB at ss_cold) and smallest saturation margin (127 mV)
       were for no swing, while at full scale OUTP is about 1.1 V and OUTN
       0.5 V.
     - medium
     - The bench reads the loop at code 0 and at code 4095, where a
       differential tie searched with CMC holds the outputs at the code's
       value, and its rows take the worse point. Each mode is read from both
       halves of the probe, since the P half alone read the common-mode
       swing at code 4095 (design notes 1.15). At code 4095 the loop gain is
       90.9, 93.7 and 86.7 dB, the phase margin 84.4, 88.7 and 79.7 deg and
       the smallest saturation margin 150, 127 and 153 mV at tt, ss_cold and
       ff_hot, the first-stage loads' as at code 0. The output devices keep
       at least 350 mV at ss_cold.
     - ``loop`` at every corner (rows ``loop_pm`` and ``cmfb_pm``, figures
       ``zero_*`` and ``full_*``).
   * - DR-28
     - The non-overlap row was measured at the clock generator's outputs,
       while the reference lines are switched one NAND and one inverter
       later. Measured, the drawn LSB sub-array's ERB turned off 0.02 ns
       after PH2D made at tt and ss_cold, against the row's 0.1 ns.
     - low
     - The clkgen bench holds every sub-array's line-gate lines against PH2D
       and PH2DB, and the row takes the smallest margin. The PH2D delay
       inverters have L = 0.8 um (design notes 2.15), and the line gates
       break 0.28, 0.36 and 0.29 ns ahead at tt, ss_cold and ff_hot.
     - ``clkgen`` row ``nonoverlap`` at every corner.
   * - DR-29
     - No bench watched the bridge node. Measured, the top and bridge nodes
       fell well below VSS in the first microseconds after a standby
       release at every corner. The first stage overshot at the release
       and held the outputs near VSS, and with Cf holding no charge nothing
       set the summing nodes' common mode, so each phi2 took the floating
       nodes down with the outputs (design notes 2.16).
     - low
     - In every reset phase (RAZ and phi1) the summing nodes are taken to
       VCMI, the outputs to VCM and the OTA's first-stage outputs to cm1,
       so each reset starts from the operating point. Three earlier
       attempts were dropped (design notes 2.16). In the run bench the
       lowest top node is now 0.000, 0.000 and 0.000 V and the lowest
       bridge node 0.000, -0.027 and 0.000 V at tt, ss_cold and ff_hot,
       where they were -0.202, -0.331 and -0.133 V and -0.287, -0.370 and
       -0.283 V. The same runs read the whole DAC within 0.124, 0.106 and
       0.191 LSB. The step bench reads settling of 0.048 and 0.081 LSB and
       a lowest bridge node of 0.058 and 0.211 V at ss_cold and ff_hot,
       the startup bench 2 us at every corner, the slow ramp 1 us at
       ss_cold and the testmode bench 0.0146 % at tt (commit 8bfafbc),
       against 0.0018 % at commit b1bceb4, inside the 0.1 % row.
     - ``run`` at every corner (printed figures ``min_top_v`` and
       ``min_bridge_v``), ``step``, ``startup``, ``slowramp`` and
       ``testmode``.
   * - DR-30
     - The 1 ms supply ramp had not been run on the rebuilt OTA, only the
       1 us ramp and a standby release.
     - medium
     - A project row, ``startup_slow_ramp``, runs dac_core through a 1 ms
       ramp with the clock held in phi2 and then 20 us with the clock
       running. It judges the bias current and the first-stage common mode
       from VDD within 1 % of final and the output common mode from the
       first clock edge, and reads 1.0, 0.5 and 1.0 us at tt, ss_cold and ff_hot.
       While the clock is held the output common mode sits 150 to 200 mV
       below VCM, and it is back within 20 mV one cycle after the clock
       starts.
     - ``slowramp`` at every corner.

5. Review of the plan for the model and the logic flow
======================================================

Architecture sections 6 and 7 were reviewed by reading and hand
calculation, backed by a numpy Monte Carlo of the segmented array and a copy
of the DWA encoder's arithmetic. The findings below are those of the model,
the logic's benches and the logic's flow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-32
     - At the kit's MIM matching the DWA-off INL of 30 seeds is itself well
       inside 1 LSB, so the specification's model rows pass with DWA broken
       or absent, and a unit 10 % too large moves them by only about
       0.1 LSB.
     - high
     - A project row (``model_inl_dwa``) holds the model's INL with DWA at a
       unit mismatch of 0.5 %, Cs and Cf scaled by area, within 1 LSB; the
       same seeds without DWA are printed beside it. The circuit fault that
       moves the model is a Cs slip of 8.7 %, which DWA cannot average.
     - ``model`` bench rows ``model_inl`` and ``model_inl_dwa``; fault
       ``cs_digits_swapped`` (fails ``model_inl``).
   * - DR-33
     - Icarus cannot run the model bench's 9.8 M cycles a corner, 19.7 M
       with DWA off beside, in its budget.
     - high
     - The model bench runs the logic and the model in Verilator, built
       without -march=native: about 0.4 s a seed and setting, under a minute
       for the 120 runs of a corner.
     - ``model`` bench time in the README.
   * - DR-34
     - An SDC that asks TH, SEL and RAZ only to settle within phi2 accepts
       an edge a few nanoseconds before phi2 ends, while a TH edge kicks the
       output by some 3.5 mV (about 30 fC into 8.5 pF) that needs most of
       phi2 to settle, so the flow's slack would say nothing.
     - medium
     - ``flow/dac_logic.sdc`` puts an output delay of 480 ns on every output
       against CLKL at 500 ns, so TH, SEL and RAZ settle within 20 ns of
       CLKL rising, clock tree, register and output buffer included, at the
       slow and fast corners with a 5 % derate. The worst setup slack is
       16.97 ns at ``sel_n``, slow corner; the datasheet gives the same
       20 ns.
     - ``flow`` bench rows ``logic_setup``, ``logic_hold`` and
       ``logic_route``.
   * - DR-35
     - A DWA pointer that wraps at 64 instead of 63 still uses every unit
       within one of each other over 63 samples, and with ideal capacitors
       one unit on either side reads the same 2.34 mV, so a use count
       "within one" and a test-mode check on the output alone miss both
       slips.
     - medium
     - The logic bench counts each unit's use over every 63 samples of one
       code and requires exact equality. Its test-mode run gives every MSB
       unit of both sides a distinct error from ``tests/cases/unit_errors.txt``
       and matches each reading to the requested unit and side; the port
       checks stay.
     - ``logic`` bench row ``logic_bench``; fault ``dwa_wrap_64`` (fails
       ``logic_bench``); ``tests/test_logic_bench.py`` with the inverted side
       select and the short RAZ as well.
   * - DR-36
     - A test-mode capture holds the 126 MSB unit errors and nothing on Cs
       or the LSB units, so it cannot predict the DWA-on INL, whose
       remainder is the segment error.
     - medium
     - ``make predict CAPTURE=...`` prints the DWA-off INL of every code and
       states that the DWA-on INL is not predicted from a capture.
     - ``tests/test_model.py`` (prediction from an errors file).
   * - DR-38
     - Datasheet section 3 claimed every row over the operating conditions,
       standby current too, which the specification binds at tt and 27 C
       alone.
     - medium
     - Section 3 and the standby rows say tt, 27 C only.
     - No test.
