Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases by hand
(headroom, range, settling, stability and start-up at the worst corner, the sequencer's state
sequences and the CPU cost of the longest run) and reported only faults they could show with a
failing case. The table below keeps each fault with its fix and with the run that now covers it.
No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - First hold after a code step from 0 to 30 at ss, 125 C. Each side moves about 30 pC in one P2
       (19 pC into C2, 10 pC into C3). With 2.0 mA in the OTA the slew current per side is 0.5 mA, and
       the 77 ns of an even P2 leaves 0.2 to 0.5 % error. P3 also opened onto a slewing output.
     - serious
     - Uneven phases: P1 of 30 to 40 ns, P2 of about 120 ns, t_dg of 40 to 55 ns and a track window of
       at least 65 ns. OTA at 2.4 mA (0.6 mA per side), op-amps cut to 0.3 mA each.
     - ``step`` bench, row ``settle``, at every corner with the extracted core in place
   * - 2
     - Offset budget summed wrong: the planned sigmas give 4.9 mV at 3 sigma, and the excursion row
       starts from 0 V differential, so offset alone filled the 5 mV.
     - serious
     - OTA and every op-amp input pair at 0.35 mV sigma (about 400 um2 devices), 2.85 mV at 3 sigma,
       2 mV left for the release.
     - ``wake`` bench, row ``wake_excursion_mismatch`` (5 fixed-seed mismatch samples at tt)
   * - 3
     - The output common mode rises 1.5 V through two separate filter sections. A 1 % mismatch of their
       time constants gives up to 8 mV differential during wake-up.
     - serious
     - OUTP and OUTN are joined by a switch while hold_cm is high. Filter resistors are at least 4 um
       wide.
     - ``wake`` bench, rows ``wake_excursion`` and ``wake_excursion_mismatch``
   * - 4
     - A wake-up bench driven by the modulator's idle stream keeps 1.3 to 2.8 mV rms of shaped noise
       after the four-period average, so a correct circuit never settles within 1 mV. The filter pole
       range was also misstated.
     - moderate
     - The wake bench uses constant code 15 with DWA, and wake_us is the last exit from the 1 mV band.
       Pole range corrected to 251 to 761 kHz.
     - ``wake`` bench, rows ``wake_time`` and ``wake_excursion`` at every corner
   * - 5
     - Power-down current at ff, 125 C, 3.6 V. Toggling D through 30 level shifters costs 15 to 20 uA,
       sequencer flops clocking in OFF add about 1.8 uA, and a co-simulated sequencer shows none of
       the logic's current.
     - serious
     - Level shifters with an enable on their VDDD side, the internal clock parked in P1, only the EN
       synchroniser clocked in OFF (kit clock gate), and a pd bench that toggles D and runs the
       synthesised sequencer as kit-cell SPICE.
     - ``pd`` bench, row ``pd_current`` at ff_hot
   * - 6
     - IBIAS followed EN at once while the sequencer saw EN two clocks later, so bias vanished while
       the hold was tracking. A short EN pulse ran into RUN with EN already low.
     - serious
     - New output BIAS_REQ drives the SoC's reference. WAKE leaves to SLEEP when EN is seen low, READY
       is RUN and EN seen, SLEEP returns to WAKE. CLK runs for 16 clocks after EN falls.
     - ``wake`` bench (OFF, WAKE and RUN on transistors with the co-simulated sequencer); the
       sequencer's self-checking bench with short EN pulses is still to come
   * - 7
     - hold_cm and P3 were both on during WAKE and SLEEP, so the OTA output was tied to VCM through the
       gate and the hold switch, and C3 did not sit at VCM.
     - moderate
     - clkgen keeps P3 low while hold_cm is high, and the sequencer changes its outputs at CLK rising.
     - ``wake`` bench, row ``wake_excursion``
   * - 8
     - Two planted faults would go unseen. C3 of 0.6 pF adds about 10 uV in band, under the 30 uV row.
       A gate on P2 is missed if the glitch is read only from P3's rise.
     - moderate
     - glitch_mv is read from every P2 rise to the next P3 rise. The C3 fault becomes the unit slip of
       6f for 6p (about 100 uV in band).
     - fault ``gate_on_p2`` against ``glitch_deglitched``; the C3 fault comes with the model
   * - 9
     - CI time closed only at an assumed 25 s of CPU per simulated microsecond with ten 12-minute runs.
     - moderate
     - The wake run has EN at 0.5 us and ends at 16 us, after the release near 11.3 us and a 2 us
       settled window (24 us in the plan, cut because the whole-chain cost is about nine times the
       assumed one). The whole-chain cost is recorded and each bench's ``minutes`` is set from it.
     - cost figure in the README, CI wall time in the landing record
   * - 10
     - No locked corner joins VDDD at 1.08 V with VDDA at 3.6 V at sf and -40 C, the level shifters'
       hardest case.
     - moderate
     - Added to the crossing runs made before the corners are closed.
     - crossing runs (``make crossings``, doc/crossings.rst, made on the schematic before the core was drawn)

Second review
-------------

A second reading of the plan raised three more cases. Each was checked with the shortest run that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - EN falls at a 0 dBFS peak (1.42 V differential) and rises again 15 clocks after OFF. With only
       the OUTP-OUTN switch, the filter keeps part of the signal on its capacitors and the op-amps
       restart against each other. The ``rewake`` bench on a copy of sk.sp without the middle and
       input joins read 4.65 mV at tt and 37.9 mV at ss_cold.
     - serious
     - Already in the design: while hold_cm is high the two sections are joined at their middle
       nodes, their op-amp inputs and their outputs. The same bench on sk.sp reads far below 1 uV.
     - ``rewake`` bench, rows ``rewake_time`` and ``rewake_excursion`` at every corner
   * - 12
     - The 0.1 % settling is required on the extracted core, but only the schematic is held to it.
       Layout capacitance on the OTA's inputs, folding nodes and outputs can slow the transfer
       while the loop margin and LVS still pass.
     - serious
     - Core is drawn and listed with its layout in the chain's configuration, so every bench that
       holds it, the code 0 to 30 step among them, runs core's extraction at every corner.
     - ``step`` bench, row ``settle``, on the extracted core
   * - 13
     - An excursion read from the four-period average turns a 20 mV, 100 ns pop into 3.1 mV.
     - moderate
     - Already in the measurement: the average gives only the settled value and the wake time, and
       the excursion is read from the unaveraged differential output. A test with that pulse
       requires 20 mV.
     - ``wake`` and ``rewake`` benches; ``test_wake_excursion_sees_a_short_pop``

Review of the first cut
-----------------------

The first transistor cut was read as netlists and waves, and its blocks were run on their own with
20 fixed-seed mismatch samples at tt (schematic). The revised plan was then read twice more, each
time by one reviewer with no part in it, working cases by hand against the kit's device figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The OTA's offset is 1.8 mV sigma alone and 2.9 mV in place, 5.4 mV at the hold after the
       SC-DAC's noise gain of 1.88, almost all of the chain's offset. Its 0.4 um pair is ruled by
       length mismatch, and a longer pair settles too slowly (#22).
     - serious
     - The OTA is chopped at fs/2 inside the return-to-zero reset, with input and output switches
       in core.
     - ``offset`` bench (static part 5.38 to 0.13 mV sigma, tt, 20 samples, schematic, ``signoff sim``),
       ``wake_excursion_mismatch``
   * - 15
     - The follower slewed at 5 V/us rising and 12 V/us falling and overshot 176 mV. Its input
       charge moved the held node by 70 to 200 mV in the holds after the full-scale step, and the
       first hold read 0.178 % off at ff_hot.
     - serious
     - The op-amp's NMOS sources carry twice the tail (``fold=2``), the followers run three tail
       units, and a follower bench checks the step.
     - ``settle`` at every corner, ``follower`` bench with ``hold_droop_follower``
   * - 16
     - At code 15 the nominal chain is symmetric, so wake_us reads 0 us and a chain that never
       wakes passes.
     - serious
     - The wake figure also requires the output common mode within 50 mV of VCM, READY high, P3
       pulsing after the release, and a live code step from 15 to 16 seen on the held node and
       the output.
     - ``wake``, ``rewake``; tests on the waves of a dead chain and of one that never releases
   * - 17
     - The noise deck took its operating point from ngspice's transient fallback at every corner.
     - moderate
     - A servo behind a large inductor sets the CMFB control node, and the P1 copy with floating
       hold nodes is gone.
     - ``noise`` (DC by gmin stepping)
   * - 18
     - The sequencer's 58 kit cells leak 2.1 uA from VDDD at ff, 125 C, and pd_current read 2.34 uA.
     - serious
     - The state machine sits behind a thick-oxide header with its outputs clamped. Only the EN
       synchroniser, a power latch and the clamps stay on.
     - ``pd_current`` at ff_hot
   * - 19
     - A whole-chain microsecond costs 95 s of one core and CI took 57 to 137 minutes.
     - serious
     - The clock generator takes each phase from one gate and one driver, and the WAKE count comes
       from the measured start-up (25 clocks instead of 64).
     - ``clkgen`` bench (time points a clock), CI wall time in the README
   * - 20
     - With the outputs joined, the op-amps' start still shows 3 to 6 mV of differential.
     - moderate
     - Switches from VCM made the op-amps slew against them and kick the held nodes. The filter is
       now precharged through the followers instead: while hold_cm is high each filter resistor is
       bypassed, the followers hold every node at VCM, and the joins open in order on slow ramps.
       A rewake block deck of the followers and filter (a development deck, not committed) read 1.18
       to 3.40 mV over five samples at tt, against 1.40 to 5.71 mV with the joins alone (schematic).
       In the CI run of the drawn core the wake mismatch samples read 0.86 to 2.48 mV (extracted core).
     - ``wake`` and ``rewake`` with mismatch; the wake run is 11.4 us instead of 14.4 us
   * - 21
     - The follower target was set on 0.83 V, while each side moves 1.667 V in the full-scale step.
     - serious
     - Targets restated on the real step. The settle row sizes the follower and a droop row guards
       the 4-code step.
     - ``settle``, ``hold_droop_mv``, ``hold_droop_follower``
   * - 22
     - A 1 um input pair drops the transfer loop to 30 to 40 MHz and settles in 73 to 96 ns at ss,
       125 C, against a 65 ns window.
     - serious
     - Chopping instead of a longer pair. The drawn core needed more gm, so the pair is 3600/0.4 um
       at the same current and the input chopper switches are 160 um.
     - ``settle``, ``pm_ota``
   * - 23
     - The OUTP-OUTN join holds only about 15 % of a difference against the op-amps' 10 Ohm, so a
       0.3 % mismatch of the sections gives 2.4 mV sigma as the common mode steps 1.5 V.
     - serious
     - As #20. The middle and input joins keep both sections on the same input while hold_cm is
       high.
     - ``wake_excursion_mismatch``, ``rewake``
   * - 24
     - With hold_cm stuck high the chain parks at 0 V differential and every wake row passes.
     - serious
     - As #16.
     - ``test_wake_fails_on_a_chain_that_never_releases``
   * - 25
     - Nine wake runs of 17 us at 50 s/us do not fit 30 minutes on 8 cores.
     - moderate
     - The WAKE count is 25 clocks. The wake run is 14.4 us, because the output common mode still
       rises 1.5 V through the filter and settles by about 9 us at ss_cold.
     - CI wall time
   * - 26
     - Switches outside the choppers (4.2 mV sigma of the 5.4 mV) keep their sign, so a chopped
       chain would still sit at 4.3 mV sigma.
     - serious
     - The C2 reset switches sit inside the choppers, and the offset bench splits the static and
       chopped parts.
     - ``offset_static`` (3 mV at 3 sigma)
   * - 27
     - Input chopper switches of transmission-gate size cost 16 and 29 degrees and four times the
       OTA's thermal noise.
     - serious
     - 90/90 um switches, R_on (C_g + C_j) of about 0.2 ns at ss_hot; both loops read in both chop
       states.
     - ``pm_ota`` (at least 76 deg in the CI run, schematic), ``noise``
   * - 28
     - The held values alternate by twice the chopped offset, so settle reads 0.41 % at one sigma
       when the first and final holds are an odd number of clocks apart.
     - serious
     - The final hold is taken in the same chop phase as the first, in the measurement and in the
       model's parameters.
     - ``settle``; ``test_settle_takes_the_final_hold_in_the_same_chop_phase``
   * - 29
     - After the live 15 to 16 step the filter reaches only 73 % in 2 us at ss, -40 C.
     - moderate
     - The 5 % check is read on the held node two clocks later, and the output needs only half
       the step within 2 us.
     - ``wake``, ``rewake``
   * - 30
     - A divide-by-two with its own non-overlap and drivers adds 12 to 15 transitions a clock.
     - moderate
     - The chop phase is a latch open during P2 and a set-reset stage gated by P1, one gate from
       P1's edge.
     - ``clkgen_chop`` (one change a clock)
   * - 31
     - Follower margin 43.7 deg at ff, -40 C, low in the held range (loops bench, schematic),
       where only the nulling gates' NMOS conducts.
     - moderate
     - Follower nulling gates of 0.5/0.45 um NMOS and 3/0.45 um PMOS.
     - ``pm_follower``, ``pm_follower_cold``
   * - 32
     - The common-mode and folding sinks, 41.7 and 124.5 um long with substrate ties at their ends
       only, leave their middles up to 28.1 um from a tie against LU.b's 20 um (layout/ties.py on
       the drawn core); the kit's deck passes them, because part of each region lies within reach.
     - moderate
     - A substrate tie along the foot of each NMOS longer than the tie pitch, joined to the tie
       columns at its ends.
     - ``make layout`` (layout/ties.py), core DRC and LVS
