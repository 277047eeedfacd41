Design failures
===============

Each failure met while building the transistor cuts, with its cause and the fix that is now in the
design. Figures are from schematic simulations at the corner named.

OTA, CMFB and SC-DAC
--------------------

- **Output common mode 44 to 69 mV high.** The CMFB reference devices were single narrow transistors
  beside multi-finger main devices, at a different drain voltage. We cascoded the references, hold
  them at the main devices' drain voltage and use equal finger widths.
- **Settle error of 1.35 % at ss_hot.** The C2 reset switch (20/40 um, about 330 Ohm) left 16 mV of
  return-to-zero residue at the end of P1, and the residue carried into the next transfer. The
  switch is now 80/160 um, 65 Ohm at ss_hot.
- **NMOS folding cascode in triode at the 0.666 V output low, ss_hot.** The folding node sat at
  0.476 V with 0.22 V needed on top. We widened the cascode from 200 to 300 um together with its
  triode bias device, which puts the folding node at 0.39 V.
- **Slow common-mode start-up.** With the CMFB refresh capacitor at half the sense capacitor the
  output common mode was still 30 to 160 mV off after 3 to 8 clocks. The refresh capacitor now
  equals the sense capacitor.
- **Transfer settling marginal at ss_hot** (0.095 %, and 0.092 % with t_dg at 55 ns). The input pair
  went from 800/0.5 um through 1200/0.4 um to 1800/0.4 um in weak inversion, raising gm at tt from
  6.5 to 9.1 mS. The worst case is now 0.060 % at ss_hot with t_dg at 55 ns.

- **Reset residue after the chopper went in.** With the C2 reset inside the choppers, C2
  discharges through an input switch, a reset switch and an output switch in series. The first cut
  had 207 Ohm and 4.7 ns there, which left 1.23 mV of residue at the end of P1 at ss_hot and a first
  hold 0.19 % off in the core step bench. The output switches went to 180 um and the reset switches
  to 160/320 um, 139 Ohm in all, and the residue fell to 0.036 mV. A larger variant (reset 240/480
  um) gave the same settling, so it was not taken.
- **Core step bench 0.091 % off at ss_hot** (tightest phases of the budget, P3 high 65 ns, t_dg 51 ns,
  final hold in the same chop phase). The unchopped core reads 0.078 % in the same bench, so the
  chopper is not the cause. The transfer loop's 25 MHz at ss_hot sets it. The chain's own settle row
  reads the whole track window and is held at every corner, so this bench stays a design check.
- **Sixteen AC runs in the loops bench.** Each re-solved the operating point, which took minutes at
  ss_cold. The four OTA copies (reset and transfer, chop straight and swapped) now have their own
  references and one injection drives all four, so the deck makes four AC runs.
- **Offset bench still starting up after eight clocks.** From ``.ic v(cmc)=0.9`` the OTA outputs
  started near 0.34 V common mode, and the refresh removes only about half of the sense capacitors'
  error in each clock, so the straight holds still moved by up to 0.03 mV between the fifth and
  seventh clocks (offset bench, tt, extracted core, sample 16). The eight-clock run cost 75 minutes
  of one core for 20 samples. A servo behind a 1 GH inductor now starts the control node where the
  refresh leaves it, as in the loops bench, and the first straight and swapped holds come within
  0.003 mV of those after sixteen clocks (sample 1). The bench now runs two clocks and reads the
  op-amps' offsets at the operating point. Every figure of the 20 samples agrees with the
  eight-clock run to 0.012 mV, for 16.8 minutes of one core (both ``signoff sim`` runs on the same
  host, which other runs shared).

- **Held common mode 18 to 31 mV above VCM on the drawn core.** When P1 falls, the CMFB's control
  side is kicked down by the channel charge of its two P1 switches and by about 4 fF of drawn
  coupling to P1. The refresh acts only in P1, so the OTA's output common mode stays high through
  transfer and hold, and the follower outputs sat at 1.518 V at ss_cold, 1.525 V at tt and 1.531 V
  at ff_hot (glitch deck at code 24, extracted core). In a copy of the extraction, removing the
  4 fF alone brought tt to 1.510 V, and NMOS dummies on P1B of 4.5 um in all brought ss_cold, tt
  and ff_hot within 2 mV of VCM. Drawn as 2.25 um a side, the dummies' gate strap added 5 fF from
  P1B and the common mode fell to 1.489 V. At 1.1 um a side the loops deck found no operating point
  at ff_hot (core_loops ran out of its 20 minutes in ``signoff run signoff/core.toml``, against
  232 s without them). A MIM of 2.2 by 1.2 um from P1B to the control side replaced them, and the
  follower outputs now sit at 1.498 V at tt. In the same runs hold_droop_mv read 1.65 mV at tt and
  1.52 mV at ff_hot (1.68 and 1.68 mV before), settle 0.008 % and 0.004 % (0.016 and 0.003 %), and
  glitch_mv at tt 2.84 mV (2.52 mV), because the hold gates' injection depends on the level they
  switch at. All five wake samples at tt now give a figure, the largest 1.98 mV (``signoff sim`` of
  the step, glitch and wake decks, extracted core).

Op-amp, track-and-hold and filter
---------------------------------

- **Follower 5 mV off at a 2.334 V input, ss_hot at 3.0 V.** When the PMOS pair turns off the
  summing circuit carries twice the current, and its top mirror and PMOS cascode went into triode.
  We widened the top mirror (W/L 10) and the cascodes (W/L 20) and narrowed the output devices. The
  error is now under 0.1 mV up to 2.4 V.
- **Settle error of 0.17 to 0.19 % in the whole chain, with a 13 mV bump two clocks later.** The
  hold followers slewed at about 8 V/us (20 uA into 2.4 pF), so after a code step from 0 to 30
  they took two and a half clocks to cross 1.65 V. While they slew, their 400 um2 input pairs
  change state and move charge through the hold gate during P3 and onto C3 during the hold. At tt
  this left the OTA output 2 mV short at the end of the first track and moved the held node by up
  to 130 mV during the holds that followed. The SC-DAC and core alone had no follower and settled
  to 0.0013 %. Four attempts were recorded in 2.9 us cuts of the step deck at tt: three times the
  input-stage current (0.47 %, and pm_follower fell to 52 deg), the PMOS pair's bulk at VDDA
  (0.25 %), twice the current with half-area pairs (0.18 %), and three times the current with
  half-area pairs and 3.5 pF Miller capacitors (0.20 %). The followers now run their input stage at
  twice the current (``tails=2``), which gives 0.085 % at tt, 0.046 % at ss_cold and 0.049 % at
  ss_hot, and 0.176 % at ff_hot. pm_follower is 56.4 deg at ff_hot and 56.9 deg at tt.
- **Follower noise dominated by flicker** of the summing circuit's NMOS current sources, 123 nV/rtHz
  each at 100 Hz. The NMOS bias mirrors went from 6 to 12 um long, and follower noise at tt fell from
  9.7 to 7.9 uV.
- **Phase margin of 59.7 deg at ff_hot** with 2 pF Miller capacitors. They are now 2.4 pF each,
  which gives at least 63.1 deg.
- **Wake-up excursion of 15 to 19 mV** with only the OUTP-OUTN switch. The followers ramp from the
  rail to VCM at unequal rates (up to 56 mV apart), and the op-amp outputs are too stiff for the
  switch to even that out. The op-amp outputs now park at VSS in power-down, and the filter's middle
  and input nodes are joined too while hold_cm is high.

- **Follower still slow and clipping with three times the tail current.** The summing circuit's
  NMOS sources carried about the PMOS tail current, so one branch cut off during a full-scale slew.
  The pair on the held side then left saturation and its gate charge went onto C3 (up to 380 mV of
  kick in the follower bench). The op-amp cell got a ``fold`` parameter that sizes those sources at
  twice the tail. The followers now use ``tails=3 fold=2`` with Miller capacitors at 0.75 of the
  filter op-amp's, and slew at about 40 V/us rising and 25 V/us falling.
- **Gain margin of 0.4 dB at ss_cold with an rhigh nulling resistor.** rhigh moves about 2.5 to 1
  over the corners. The Miller capacitors now have small MOS gates in series, which gave 2.4 dB at
  ss_cold in the earlier sizing (not read again on the final one).
- **Op-amp input offset over 0.4 mV sigma** (offset bench, tt, 20 samples: 0.49 and 0.35 mV for the
  followers and 0.73 and 0.52 mV for the filter op-amps, before the followers went to three tail
  units). With the mismatch switched on one device group at a time, the summing circuit's fold
  sources carry about half of it, because their gm is 1.45 to 1.6 times the pairs' total in the
  follower. Three attempts were made, none kept. Pairs of 1200 um2 with longer fold sources (v2)
  gave 0.18 to 0.38 mV sigma, but pm_follower fell to 49.0 deg at tt and 43.8 deg at ff_hot. The same
  with 1.44 times the Miller capacitance gave 58.4 and 52.7 deg, and would cut the slew by as much.
  v2 with the PMOS fold sources back at 4 um gave 45.8 and 39.2 deg. The higher unity gain of the
  wider pairs leaves too little phase, so the open fix must keep the unity gain while the pairs'
  share of gm grows. The rows stay in signoff/pending.
- **Chain offset over its line on the drawn core** (offset bench, tt, 20 samples, extracted core:
  -4.38 mV at 3 sigma against 3.8 mV, mean -0.46 mV, sigma 1.13 to 1.27 mV). A copy of the bench
  without mismatch reads -0.024 mV for the chain, so nothing is systematic: the mean comes from
  follower N's 20 draws, which average +0.39 mV while follower P's average -0.05 mV. The filter
  op-amps carried the largest offsets and have the most margin, so they were sized first. Their
  pairs at twice the width with summing-circuit sinks of four times the area read 3.77 mV for the
  chain, but the sinks' gate capacitance on the bias node made the filter op-amps start later,
  and five mismatch samples of the rewake bench read 1.01 to 9.11 mV of excursion (1.09 to 3.21 mV
  before). Pairs of four times the width read 3.76 mV with pm_filter at 55.5 deg at ff_hot. The
  filter op-amps now have pairs three times as wide (``pairs=3``): filter_p and filter_n read 1.09
  and 0.89 mV at 3 sigma, the chain 3.85 mV, pm_filter 60.2 deg at worst (ff_hot), noise 16.8 uV
  at worst (ss_hot), and five rewake samples 0.89 to 3.01 mV. Their input capacitance adds about
  0.8 pF to the section's 20 pF, which lowers its -3 dB corner by 4.5 % and its gain at 20 kHz by
  0.003 dB. The crossings then found pm_filter at 50.7 deg at fs, -40 C with bcs passives, so the
  filter op-amps also take 1.3 times the Miller capacitance, which gives 60.8 deg there, 67.0 deg
  at ff_hot and 70.5 deg at tt (loops bench, schematic core) with the unity gain back near its old
  value, and five rewake samples at tt read 1.01 to 2.83 mV. For the followers, 1.25 times the source width or the pair width took
  hold_droop_follower to 2.06 and 2.34 mV at tt, and sinks of twice the area would bring the chain
  to 3.68 mV but slow the rewake from 3.56 to 5.1 us and the rising slew from 42 to 39 V/us, with
  the start-up already at 2.61 us against 2.7 us. None of those was kept. The chain row stays in
  signoff/pending with 3.85 mV.
- **Filter precharge, attempts 2 to 4.** Switches of 250 Ohm from VCM on the middle and input
  nodes, closed while hold_cm and bias_en are high, gave 6.1 to 30.1 mV of excursion over five
  samples at tt of a rewake block deck (followers, filter and bias on their schematics; a
  development deck, not committed), because the op-amps wake with their inputs at VCM and slew
  their outputs from VSS to 1.5 V at different moments, and C1 kicks the held nodes. A 100 Ohm output
  join beside them still gave 7.0 to 12.9 mV. The joins alone with a hard 100 Ohm output join gave
  1.6 to 13.1 mV, because the join's current (the op-amps' offset difference over 100 Ohm) steps
  each output when it opens at once. With bypasses and a soft output join but hard inner joins, the
  inner joins opened first and left a 2 to 3 mV bump (1.09 to 3.51 mV). The kept design precharges
  through the followers: while hold_cm is high each 20 kOhm resistor is bypassed by about 7.5 kOhm,
  so the poles sit near 1 MHz and the followers, whose inputs are at VCM, charge every filter node,
  and each op-amp only follows its own input. The output join opens first on a 1 MOhm, 1 pF ramp
  and the inner joins and bypasses about three times later. Small devices close the gates at once
  when hold_cm rises, because a slow close left the common mode at 1.435 V after a short OFF at
  ss_cold. The same deck reads 1.18 to 3.40 mV over five samples at tt, against 1.40 to 5.71 mV
  with the joins alone, and a ``signoff sim`` of the whole-chain wake at tt read 1.49 to 3.12 mV
  (schematic core, before the core was drawn).
- **Filter precharge made the wake-up worse.** Switches from VCM on every capacitor node of both
  sections and both outputs, closed while hold_cm and bias_en are high, gave 12.8 to 22.6 mV of
  excursion in five mismatch samples of the ``rewake`` bench at tt, against 1.4 to 5.7 mV with the
  joins alone. While the bias ramps, the op-amps swing their outputs from about 1.0 V to 0.5 V and
  back to 1.5 V against the 1 kOhm switches, and the two sides differ by about 20 mV during those
  swings. That attempt was not kept, and attempts 2 to 4 are above.

Bias, level shifters, clock generator and sequencer
---------------------------------------------------

- **Glitch on the P1 delay's reset at CLK falling.** The clock shifter's inverted output leads the
  true one by about 1 ns there, and a ramp reset taken from it pulled the P1 gate low while P2 was
  high. The reset now comes from an inverter of the true clock.
- **P3 63.7 ns wide at sf, -40 C, VDDA 3.6 V, VDDD 1.08 V** with the first rebuilt clkgen (64.1 ns
  with the old one). The ramp's trip point sits near VDDA/2 and rises at sf, and the MIM corner adds
  to it. The P1 ramp capacitor is smaller, the ramp starts at P2 falling, and P1 follows P2 rather
  than P2D. P3 is now 66.3 ns there.
- **P1D to P2 gap of 1.74 to 2.0 ns at sf and fs, -40 C.** P2 started from P1DB, which leads P1D when
  one device type is fast. P2 now waits for P1D through an inverter that trips near 1 V.
- **Switched sequencer rail at 0.78 V at ff_hot** behind a 20 um header. The header is now 80 um with
  600 fF on the rail.
- **Hierarchy lost in synthesis.** Yosys's read_slang flattens by default, so the switched core had
  no boundary. synth.tcl now keeps the hierarchy. Yosys then merged equal flops into one net under
  two port names, so the RTL keeps one register for each output pair.
- **Sequencer bench stopped at ss_cold** with 'timestep too small' when the header switches on under
  trap, after a failed operating point. The bench ramps its supplies from zero with uic and runs
  under gear.

- **Level-shifter leakage at ff_hot.** Thin-oxide devices on the VDDD side leaked about 16 nA a
  shifter (0.53 uA for 34), and a longer channel leaked more. The VDDD side now uses thick-oxide
  devices, about 0.2 nA a shifter.
- **Co-simulated sequencer counted 32 clocks instead of 64.** With in_low below in_high the
  adc_bridge passes an unknown state while CLK crosses, and the Verilog model takes 0, x, 1 as two
  rising edges. in_low now equals in_high.
- **No operating point for clkgen in power-down.** IBIAS, the delay mirror gates and a ramp node
  were nearly floating. The delay mirrors are parked by PMOS at VDDA, IBIAS is grounded by an NMOS
  while ben is low, the P3 ramp lost its series switch and the shifter gating lost its series stack.
- **P3 only 58 ns wide at ss_hot.** The fixed delays of the non-overlap chain add to t_p1 and t_dg
  and grow when hot. The slow stages were shortened and the nominal delays lowered.
- **t_dg 9 ns short** after the ramp's series switch was removed, since its turn-on had been part of
  the delay. The P3 ramp capacitor was retuned to 254 fF.
- **Delays outside their windows with the capacitor corner opposite to the transistors**
  (doc/crossings.rst of the previous revision: t_p1 28.1 ns and t_dg 35.4 ns at ss, -40 C with bcs
  capacitors, P3 62.2 ns wide at fs, 125 C with wcs). Each delay was a MIM ramp charged by a fixed
  10 uA to an inverter that trips near VDDA/2, so it followed VDDA, the inverter's process and the
  MIM's 10 %, and t_p1 spanned 28.1 to 38.6 ns over the corners and crossings against a 10 ns
  window. A comparator against the VCM pin in place of the inverter, with the MIM kept, still left
  t_dg at 39.8 ns there, and with a larger P3 ramp P3 fell to 61.7 ns at ss_hot, because the MIM's
  spread remained and the comparator's own 3.5 to 4.3 ns adds at the slow hot corner. The ramps
  are now PMOS gates held in inversion against VDDA, whose oxide moves about 4 %, each tripping a
  small comparator against VCM. Over the four corners and six crossings t_p1 spans 32.3 to 35.2 ns,
  t_dg 44.0 to 46.6 ns, and P3 is at least 69.6 ns wide (``signoff sim`` of the clkgen bench at the
  four corners and a development copy of the crossings configuration, schematic). This departs from
  the plan, whose delays are MIM capacitors.
- **Repeated port name in the synthesised sequencer.** Yosys merged the bias_req and clk_en flops.
  Kit buffer cells now drive every output, as the macro needs anyway.

- **Step made before the chain had started at ss_hot.** The step deck released hold_cm at 1 us
  and stepped the code at 1.72 us, but the chain needs 2.66 us from the bias request at ss_hot
  (``startup`` bench). The P follower sat at 1.51 V with 0.69 V at its input until 1.38 us, and both
  were still about 10 mV off at the step, which the settle figure counted. The step now comes at
  the 21st clock and the run is 9.93 us (settle 0.102 % at ss_hot, 0.013 % at ss_cold with full scale
  1.653 V; schematic, ``signoff sim`` with method=gear).
- **Droop figure read P3's own rising edge.** The largest movement in every hold sat in the 100 ps
  while P3 climbs to 0.1 VDDA, before P3B falls, through the gate's overlap and its PMOS dummy
  (4.1 mV on holdp at tt, code 30, and the same 2.16 mV in the steady holds before the step). The
  figure followed where the solver's points fell on that edge (trap against gear). The hold now ends
  where P3 leaves VSS: 1.39 mV tt, 0.35 mV ss_cold, 0.32 mV ss_hot and 1.40 mV ff_hot on the same
  gear waves (schematic), against 2.77, 1.92, 1.71 and 3.27 mV before.
- **Followers not faster without other costs.** Four tail units took settle at ss_hot to 0.047 %
  in a core and follower bench, but ff_hot to 0.146 to 0.256 % and the chain's ss_hot to 0.162 %,
  with 15.75 mW at tt. Four tails with 0.85 or 0.80 of the Miller capacitance slowed the start-up
  to 3.07 us at ss_hot, because the larger fold and tail sinks load the bias nodes. Half the Miller
  capacitance overshot by 122 mV, three fold units changed nothing, and a nulling factor of 1.5 to 2
  left a gain margin of -3 dB at ss_cold. None was kept. Near either end of the held range at 3.0 V
  only one input pair works, and the follower's unity gain falls from 13 to 7 or 8 MHz.

- **Constant-gm followers fast enough but late to start.** Near either end of the held range one
  input pair loses its tail, and the follower's unity gain at ss_hot falls from 11.4 MHz at 1.5 V
  to 6.9 and 6.8 MHz at 0.69 and 2.36 V (a development sweep of the follower loop). A development
  copy of the op-amp switched the idle pair's tail current at a reference level into the other
  pair's tail, 1.5 times at the low end and once at the high end, with the references held by
  0.94 pF capacitors. Steering of two or three times both ways either left the low end slow or
  latched with both switches on at mid-range, because the two paths form a loop through the tails,
  and 1.5 times at the high end overran a fold sink in a rising slew (135 mV of overshoot in the
  follower bench). Its operating point first failed at ss_cold, because the steering mirrors' diodes
  carry no current while their switches are off; 0.5 uA bleeds fixed it. The kept development version gave 8.1, 10.9 and 8.3 MHz at ss_hot, the same
  pm_follower (61.1 deg at ff_hot), and in the step deck on the extracted core settle 0.078 % at
  ss_hot, 0.071 % at ff_hot and 0.043 % at tt, with hold_droop_mv 0.34, 1.02 and 0.46 mV and
  15.38 mW at tt. The startup bench then read 2.709 us at ss_hot against 2.7 us, and the offset,
  noise and wake benches were not run on it, so it was not taken into the op-amp. With 0.3 pF reference
  capacitors the startup bench read 2.720 us at ss_hot, so the references' charging is not what
  delays it, and power-down read 1.25 uA at ff_hot (``signoff sim`` of a development copy on the
  filter op-amps' new pairs). The step runs shared the working tree while the clock generator's
  delays were being reworked, so their clock generator was one of its development versions.
  The settle row stays in signoff/pending.
- **Follower phase margin of 43.7 deg at ff, 3.6 V, -40 C, and 49.3 deg at ff_hot.** The loops deck
  read the follower only with its input at VCM, by a voltage injected alone at the inverting input,
  which reads about 3.5 deg high, and no locked corner or crossing joined fast transistors with
  -40 C. The deck now breaks each op-amp at its output pin, reads it by a voltage and a current
  injection with the held level at VCM, at code 0 and at code 4 and their mirror levels, and the row
  ``pm_follower_cold`` reads it at -40 C at every corner. With the old follower it gave the two
  figures above, both at the low end of the held range (``signoff sim`` of the loops deck; the
  followers are schematics there, core is extracted). Cause: the Miller zero's nulling gates. Near
  the low end only their NMOS conducts, and at ff, -40 C the 3/1 um NMOS falls to about 0.8 kOhm
  where the zero needs 2.5 to 3.5 kOhm (a development table of the gates' resistance and an ideal
  resistor in their place, not committed). The followers' gates are now a 0.5/0.45 um NMOS and a
  3/0.45 um PMOS (``nulling_wn``, ``nulling_wp``, ``nulling_l``), which stay between 2.0 and
  2.7 kOhm over the held range at ff, -40 C; the filter op-amps keep the old gates. Attempts not
  kept, in development copies of the follower loop (``signoff sim``, schematics): Miller capacitance
  of 0.85 to 1.0 times the filter op-amp's gave 58 to 60 deg but cut the unity gain at the ends of
  the held range at ss_hot by 8 to 22 %, where the followers already set most of the settle miss;
  the old gates scaled by two to four traded phase margin for gain margin, which fell to 4 to 6 dB;
  longer gates left 2.3 dB of gain margin; 1.5 to 2 times the output stage's quiescent current added
  only 1.7 to 2.6 deg for its power; a cascoded Miller path into the fold nodes gave a negative gain
  margin and no operating point at ff, -40 C; and input pairs of 0.7 times the width worsened the
  followers' offset. With the new gates pm_follower reads 61.8 deg at tt, 72.5 at ss_cold, 71.0 at
  ss_hot and 59.5 at ff_hot, and pm_follower_cold 60.9 at tt, 72.5 at ss and 56.5 at ff (the same
  runs). A development sweep of eight levels a side at ff, -40 C, bcs passives (``signoff sim`` of a
  deck not committed, schematics), found its least margin, 56.1 deg, at 3.0 V and 2.11 V, the
  bench's code-4 level. Against the previous clean-clone CI run, settle at ss_hot went from 0.124 to
  0.110 % and hold_droop_mv at tt from 1.65 to 1.15 mV, and the offset bench reads the followers at
  1.77 and 1.98 mV as before (clean-clone CI run of the new gates; step deck on the extracted core,
  offset bench on schematic op-amps). The gates' larger resistance at ss_hot cuts the follower
  bench's rising slew from 38 to 28 V/us (``signoff sim`` of the follower bench). The loops runs at
  -40 C read pm_filter at 53.1 deg at ff, 3.6 V, -40 C, at the low end of the held range, with the
  old follower and the new alike; the filter op-amps were not changed, and that miss is in
  signoff/pending. The first clean-clone CI run with the new gates found no operating point in the
  noise deck at ff_hot, through every route that ngspice tries after a direct Newton solve. The deck
  now starts with gmin stepping, as the loops deck does, and reads 16.02 uVrms there (``signoff
  sim`` at the four corners; the other three as in that CI run). The loops deck with the op-amp
  copies had stalled for over 20 minutes in its first direct Newton solve at ss_cold (``signoff
  sim``), and it starts with gmin stepping too.
- **Planted fault no longer applied.** The CI run of the drawn core ended SIGNOFF FAIL because the
  patch of gate_on_p2 still carried core's instance line without the break pins. The patch now
  carries the new line.

Core layout
-----------

- **LVS found 184 nets against 46.** In the mirrored half of each row the source and drain bars
  were sized from the first and last column in drawn order, so they missed columns. The bars now
  span the true minimum and maximum.
- **Untied wells and substrate in LVS.** PMOS rows got p-taps. The tap follows the row's device type
  now.
- **V1.c1 and M2.c1 at the strip ends** (137 and 255 markers). Vias on the 0.16 um end columns
  overhung their strips, which are now 0.1 um longer at each end.
- **LU.a in the input pair rows** (4 markers). The rows had n-well ties only at their ends, so parts
  lay more than 20 um from a tie. A tie sits on the axis as well.
- **LU.b at the long NMOS** (6 places, read by the distance of each part). The common-mode sinks
  (41.7 um) and the folding sinks (124.5 um) had substrate ties only at their two ends, so parts of
  them lay up to 28.1 um from a tie (layout/ties.py on the drawn core before the fix). The kit's
  KLayout deck passes an N+ region with any part within 20 um, so the core's DRC showed none. Each
  NMOS longer than the tie pitch now stands on a tie along its foot, which puts every part within
  9.27 um (``make layout``, drawn core), and ``make layout`` stops above 20 um.
- **pm_ota not counted on the drawn core.** The loops deck held the op-amps and DAC units, which
  core's configuration does not draw. The deck now brings their schematics itself.
- **20 um fingers made 549 extracted devices.** Magic writes one device for each finger, so the
  core_loops run took 2 min 55 s. Fingers of 40 to 50 um give 275 devices and 1 min 53 s.

- **Drawn core settled to 0.113 % at ss_hot** (``core_step``, extracted, against 0.090 % on the
  schematic). Two causes. The CMFB sense track ran between the chb and P1 tracks across the row
  (18.5 fF to P1) and its trunk lay beside gaten, so each P1 edge put about 55 fC on the node that
  holds the common-mode charge and P2 ran with the output common mode at 1.68 to 1.72 V. The sense
  net now has empty tracks beside it (3.6 fF to P1, 4.1 fF to gaten), which gave 0.100 %. The
  schematic itself read 0.081 to 0.090 % there, limited by slewing C3 and then a linear tail, and
  of a wider PMOS cascode (0.080 %), wider hold gates (0.078 %) and a wider input pair (0.041 %) on
  the schematic only the pair paid. The pair is twice as wide at the same current, and the drawn
  core reads 0.057 % at ss_hot, with pm_ota 69.5 deg at worst (ss_cold).
- **Mirror fingers wider than their references.** The drawn mirrors have 45 to 50 um fingers and
  their reference devices 2.5 to 8 um, so the drawn core draws 11 % less than its first schematic at
  tt (2.225 mA against 2.496 mA) and 5 % less at ss_hot, and its output common mode sits about
  50 mV higher. At ss_cold the held common mode sat 97 mV above VCM (``core_step``, schematic with
  the drawn finger counts), and the whole-chain wake run failed its common-mode check there. With
  the folding sinks alone back at their reference's 2.5 um fingers the common mode sits 4 mV off at
  ss_cold, and wider PMOS fingers changed nothing. The sinks are drawn with 2.5 um fingers in a row
  of their own, so the core is 263.8 by 444.1 um. At ff_hot cmc still sits 35 mV above vbn.
- **10 um sink fingers moved the droop after the 4-code step (not kept).** The folding sinks' 240
  fingers of 2.5 um are the largest part of core's 547 extracted devices. Drawn as 10 um fingers on
  a 10 um, 30 uA reference, with the two 10 uA mirrors of vbn as three reference fingers in series,
  the extraction held 393 devices, the core measured 167.9 by 454.8 um, DRC, LVS and the layout
  fault still passed, pm_ota read 70.6 deg at worst (ss_cold), and cmc sat 1.5 to 4.6 mV from vbn
  against 4.4 to 6.8 mV before (a copy of ``core_step``, extracted). The glitch deck at tt took 407 s
  of one core against 446 s, both run side by side (``signoff sim``, extracted). But the step deck at ff_hot (trap, 1 ns cap,
  ``signoff sim``) read 1.94 mV of droop with the new core against 1.68 mV with the old one, with
  the clock generator of the same revision in both, so the layout's hold nets or the sinks' new
  operating point add 0.26 mV to a row that is already open. The core keeps its 2.5 um sinks until
  the rebuilt followers show how much of the droop the core itself carries.
- **7.5 um sink fingers on a 30 uA reference moved the droop as well (not kept).** The sinks kept
  their 4 uA/um as 30 and 10 fingers of 7.5 um a side on one 7.5 um, 30 uA reference finger, with
  the two 10 uA mirrors of vbn as three such fingers in series. The extraction held 393 devices.
  The rows from the PMOS row up, every trunk and the core's width stayed where they were, and the
  two rows below grew downward, so the core measured 263.8 by 452.3 um. The capacitance of holdp,
  holdn, vdacp and vdacn in the extraction stayed the same to 0.01 fF, and DRC, LVS and the layout
  fault passed. The step deck (``signoff sim``, extracted core, before the CMFB coupling capacitor)
  read 1.85 mV of droop at ff_hot and 1.79 mV at tt, against 1.68 mV at both with the 2.5 um sinks
  in a run beside it, so the hold nets' layout was not the cause. The extra 0.1 to 0.2 mV comes in
  every hold, while P1 resets the DAC output. At ff_hot the 2.5 um sinks on the new 30 uA reference
  read 1.81 mV, the 7.5 um sinks on the old 2.5 um, 10 uA reference 1.72 mV, and single 2.5 um
  fingers in place of the two stacks 1.87 mV, so most of the movement comes with the 30 uA
  reference. A 10 uA reference of three 7.5 um fingers in series read 1.71 mV at ff_hot and
  1.66 mV at tt. The glitch deck at tt took 248 s of one core against 259 s, about 4 % less for
  28 % fewer core devices (runs overlapping for two minutes only). The redraw is not kept.
- **Small MIM failed DRC.** The CMFB coupling capacitor of 2.2 by 1.2 um took the large plates'
  leads, whose topmetal1 strip, offset from the plate, left pieces narrower than TM1.a's 1.64 um,
  and whose metal5 leads came 0.14 um apart against M5.b's 0.21 um. A plate under 3 um now takes a
  topmetal1 lead as wide as itself, with the two metal5 leads at its opposite edges
  (``signoff run signoff/core.toml --only drc,lvs,pex``).
- **Held node moved 2.1 mV inside each hold on the drawn core** (``core_step`` at ss_hot, extracted,
  against 0.02 mV on the schematic; the step bench read 3.36 mV at ff_hot and 2.66 mV at tt). Each
  hold gate's first-metal source and drain strips couple its DAC side to its hold side by about
  8 fF, and the hold trunk ran beside the CMFB refresh plate, which follows the DAC output in P1.
  When the DAC output resets during the hold both move the held node. An always-off copy of each
  gate from the other side's DAC output makes the gate's coupling common mode, and the hold nets
  now have empty trunk slots beside them. The same bench reads 0.59 mV at ss_hot, 0.64 mV at tt and
  0.71 mV at ff_hot.
- **Held node still moved 0.65 mV in each hold after the crossed copies** (a development copy of
  ``core_step`` at tt, extracted, full-scale codes; 0.72 mV at ff_hot). The extraction still
  coupled each held node about 2.0 fF more to the other side's DAC output (holdp 9.97 fF to vdacn
  against 7.96 fF to vdacp), so the held node followed the DAC output while it settled in P2. In
  the same deck, 2 fF added from each held node to its own DAC output took the movement to 0.38 mV
  (0.42 mV at ff_hot), and 1.5, 2.5, 3.5 and 5 fF gave 0.45, 0.50, 0.70 and 1.01 mV. A smallest MIM
  of 1.15 by 1.15 um (2.2 fF) was drawn for it and not kept, because its leads added another
  1.3 fF of wiring on the same side. The copies now turn their hold side toward the dummy, as
  the gate does, which leaves 1.0 fF of imbalance and 0.35 mV of movement at tt, at no cost. Four
  other orders of the gate, the dummy and the copy gave 2.0, 3.0 and 2.7 fF of imbalance, or 0.1 fF
  with twice the coupling to the CMFB top plate and 0.40 mV of movement, and wider spacing of the
  hold trunks gave 1.2 fF. The whole-chain step deck then read hold_droop_mv 1.63 mV at tt and
  1.699 mV at ff_hot, against 1.85 and 1.93 mV (``signoff sim`` of the step deck at HEAD with the
  new layout, extracted core).
- **Input chopper too slow for the wider pair.** With 4.59 pF on each OTA gate the 90 um switches
  gave R_on (C_g + C_j) of 0.397 ns at ss_hot against 0.24 ns. They are 160 um now (0.229 ns), and
  the chop phase carries at most 1.77 pF, inside the 2 pF that the clkgen bench loads it with.

Whole chain and benches
-----------------------

- **Clock generator dead in the whole chain although its own bench passed.** ngspice replaces a
  ``.param`` name that appears among the node tokens past the 100th of an X line by its value, and
  the VDDD net of the clkgen instance (a line of 113 tokens) is called ``vddd`` like the corner
  parameter. The clkgen port list now starts with its supplies.
- **No operating point for the whole chain.** Gmin and source stepping both failed with the
  latches, delays and switched capacitors together. The whole-chain benches now ramp the supplies
  and references from zero over 100 ns and start with ``uic``, which is also the real power-up.
- **Modulator noise not shaped (40 dB in band).** The error feedback had the wrong sign, which gives
  1 + 2z^-1 - z^-2 instead of (1 - z^-1)^2. The sign is fixed, and a test now requires more than
  100 dB of in-band SNDR for a full-scale tone.
- **Whole-chain runs three to seven times slower than planned.** XSPICE devices in a deck make
  ngspice cut trtol from 7 to 1, and the level shifters, units and phase drivers add about 1,100
  time points a clock. ``xtrtol=7`` restores the usual tolerance. Looser reltol or trtol, rshunt
  and local reference decoupling were tried and each ended in 'timestep too small' at VREFP, so
  reltol stays at 1e-4 and the cost is recorded in the README.
- **Looser tolerances still end in 'timestep too small'.** The step deck at tt was rerun for 1 to
  7.5 us with trap or gear at reltol 1e-3 or 3e-4, with trtol 1, itl4 40, gmin 1e-10, cshunt
  1e-16, looser vntol and abstol, 5 to 50 pF on the references, and a 0.01 Ohm VREFP source. Every
  run stopped at a P1 or P2 edge between 0.16 and 4.9 us. The node that ngspice names is only the
  first in its list, since VREFP was named with a 0.01 Ohm source too, and VCM when the DAC was
  left out. Leaving out blocks moved the failure but never removed it. trap at reltol 1e-3 with
  chgtol 1e-16 and abstol 1e-13 ran twice as fast and finished 2 us, then failed at 4.9 us of the
  7.5 us step. Only gear at reltol 1e-4 has finished every run, so it stays. KLU gave the same
  full-scale figure to six digits with a fifth less CPU, and every whole-chain deck now uses it.
- **'timestep too small' came from long steps into the clock edges.** Between edges the step grew
  to the decks' 2 ns limit. When such a step landed on the trip of the P1 delay or on the P2
  edge, ngspice failed to converge there even after cutting the step to 2.5e-21 s, with KLU or
  Sparse, any pivot tolerance, gmin or itl4. Capped at 0.5 ns, the step deck at tt ran with a
  truncation bound of xtrtol 50, where caps of 1 and 2 ns failed at 0.37 and 0.52 us. The
  whole-chain decks now use trap at reltol 1e-4 with xtrtol 50 and steps of at most 0.5 ns. The
  7.5 us step deck then took 12 to 13 minutes at each corner instead of 29 to 32 (eight runs on
  eight cores), with about 520 time points a clock instead of 1,080. Full scale agreed to four
  digits, and settle to within 0.01 % (table, schematic, ``signoff sim`` of the step deck).

  =======  ====================  =======================  =======================
  Corner   gear, xtrtol 7, 2 ns  gear, xtrtol 50, 0.5 ns  trap, xtrtol 50, 0.5 ns
  =======  ====================  =======================  =======================
  tt       0.086 %               0.085 %                  0.085 %
  ss_cold  0.048 %               0.039 %                  0.047 %
  ss_hot   0.047 %               0.049 %                  0.054 %
  ff_hot   0.173 %               0.175 %                  0.178 %
  =======  ====================  =======================  =======================

  The first column is from the CI run of the earlier revision. We take 0.01 % as the resolution
  of the settle figure in these decks.
- **0.5 ns step cap no longer needed.** With the comparator delays in the clock generator the
  whole-chain decks run with steps of up to 1 ns. The glitch deck at tt (trap) took 311 time points
  a clock instead of 448, the step deck at ss_hot and ff_hot (gear) 414 and 437 instead of about 568,
  and the wake deck finished at ss_cold and ff_hot (``signoff sim``, extracted core with its 2.5 um
  sink fingers, eight to ten runs sharing eight cores). Against the CI run of the 0.5 ns decks, settle moved from
  0.127 to 0.129 % at ss_hot and stayed at 0.004 % at ff_hot, and the droop after the 4-code step
  moved from 1.695 to 1.717 mV at ff_hot and from 0.29 to 0.30 mV at ss_hot. Startup at ss_hot
  read 2.587 us in both. The glitch figure at tt moved from 2.51 to 2.53 mV with the cap alone.
  The startup deck, which has ideal phases and no clock generator, stopped with 'timestep too
  small' at 2.31 us at tt under a 1 ns cap in a CI run, so it kept 0.5 ns until its phases took
  1 ns edges (below).
- **Step deck under gear for no reason left.** Gear came in when trap stopped the ff_hot step run at
  3.3 us, with the earlier clock generator. With the comparator delays and a 1 ns cap trap finished
  the step deck at all four corners in 13 to 14.5 minutes each, against 19.5 to 21 minutes under
  gear in a CI run at a similar load (extracted core with 10 um sink fingers and the new data
  shifters in both, ``signoff sim`` against the clean-clone CI run of commit "Merge branch
  'h-offset'"). Settle
  moved by at most 0.01 % (0.0095 against 0.0129 % at tt, 0.032 against 0.038 % at ss_cold, 0.129
  against 0.127 % at ss_hot, 0.006 against 0.016 % at ff_hot, gear first) and the droop by at most
  0.09 mV, so the deck now integrates with trap like the others.
- **Mismatch draws follow the netlist order.** With the core redrawn on 10 um sink fingers (Core
  layout, not kept) the offset bench's op-amps took other draws for the same 20 seeds, because
  ngspice draws each device's mismatch in the order it expands the netlist and core comes first.
  offset_filter_p then read 1.21 mV at 3 sigma against 1.08 mV, and offset_follower_p 2.33 mV
  against 2.12 mV, with no change to the op-amps (clean-clone CI run of commit "Merge branch
  'h-offset'", extracted core). The core was redrawn back, and the same rows read 1.08 and 2.11 mV
  in the next CI run. The data shifters come before core in the chain's netlist, so they moved the
  wake bench's draws in the same way. Its sample 3 at tt now settles its output common mode at
  1.551 V, 1 mV past the wake figure's 50 mV check, while the nominal chain sits at 1.523 V and the
  other samples at 1.505 to 1.532 V (clean-clone CI run of commit "Core keeps its 2.5 um sinks,
  whose 10 um redraw moved the droop; startup deck back at a 0.5 ns cap", extracted core). The
  cause was the held common mode, 23 mV above VCM without mismatch, which the CMFB coupling
  capacitor has since centred (OTA, CMFB and SC-DAC). A 20-sample estimate of 3 sigma moves by about
  16 % with its draws, so the filter op-amps' 10 % margin is thinner than it looks.
- **CI still twice its target after the cuts (first attempt).** We cut the runs in five ways: steps
  of up to 1 ns, the step deck under trap, lean data shifters, a wake run that steps its code at
  the 57th clock and ends at 11.4 us instead of 12.45 us, and an offset bench of two clocks. The
  clean-clone CI run of commit "Core keeps its 2.5 um sinks, whose 10 um redraw moved the droop;
  startup deck back at a 0.5 ns cap" then took 62 minutes of wall time and 398 minutes of CPU on that session's host,
  against 59 minutes for the previous revision on the previous host. The time points a clock fell
  by about a third (tone 451 to 313, wake 431 to 294, step 568 to 309), but a whole-chain
  microsecond still cost 93 to 102 s of one core with eight runs sharing the cores, because a
  longer step needs more Newton iterations at every point. The tone run took 27.2 minutes, over
  the 20 minute limit for one run. The offset bench fell to 21.8 minutes of CPU for its 20 samples.
  Not every deck could be shortened. The step deck keeps 9.93 us, because its full-scale step waits
  for start-up at ss_hot (21st clock), the full-scale window needs 5 us of filter settling at
  ss_cold, and the droop needs four whole holds after the 4-code step. The startup deck keeps 5 us,
  because its figure grows with the run (2.496, 2.526 and 2.587 us for runs cut at 3.8, 4.0 and 5 us
  at ss_hot), so a shorter run would read a faster start-up. The 10 um sink fingers (Core layout)
  were not kept. What is left is the cost of a point, which the device count of the chain sets:
  the extracted core (547 devices), the 30 DAC units (300) and the op-amps (220). ``ci_time`` stays
  in signoff/pending with these figures.
- **A whole-chain time point costs what its devices cost.** In the glitch deck at tt (1.2 us, run
  alone, extracted core, ngspice ``rusage``) 81 of the 94 s go to device evaluation and 7.6 s to factoring. The
  chain has 10,856 equations and 1,449 PSP devices, 543 of them in the extracted core, 439 in
  clkgen with its 30 data shifters, 248 in the SC-DAC, 112 in the filter and 96 in the followers.
  Each time point takes 4.2 Newton iterations, and 15 % of the points are rejected.
- **Longer steps and other solver settings gave no cheaper microsecond.** The glitch deck at tt
  read 2.52 mV under the 1 ns cap, but 2.92 mV under caps of 1.5 and 2 ns at xtrtol 50, and 2.82 to
  2.85 mV under a 2 ns cap at xtrtol 7, 15 or 25, which took 1.3 to 2.4 times the CPU. An itl4 of
  20, 40 or 100 changed no iteration, because the rejected points are cut by the truncation error
  and not by Newton failures. With KLU the loops deck reported singular matrices and its gmin and
  source stepping failed at tt, so it keeps Sparse (scratch copies of the decks that ``signoff
  sim`` wrote, extracted core, same host).
- **Startup and offset decks on Sparse.** Neither deck included the whole-chain harness, so both
  solved with Sparse, and the startup deck kept a 0.5 ns cap. Its ideal phases now take 1 ns
  edges, as the clock generator's drivers give them, and with KLU and a 1 ns cap a corner takes
  330 to 400 s instead of 600 to 680 s. startup_us read 2.3533 us at tt in both, and 2.5873 us at
  ss_hot against 2.587 us in the CI run. With 0.3 ns edges the 1 ns cap had once failed at tt in
  CI. The offset deck takes KLU, which cut a sample from 61 to 48 s, and its holds moved by at most
  0.0002 mV (``signoff sim`` of both decks and scratch copies of their netlists, extracted core).
- **Tone run over the 20 minute limit.** The 16 us tone run took 25.8 minutes at tt with six other
  runs on the machine (``signoff sim``, extracted core). The fit reads the output from 5 us, and fits of the same waves ending
  anywhere from 11 to 16 us agree within 0.012 Vpp and 0.5 dB (2.8034 Vpp and -50.98 dB at 11 us,
  2.8055 Vpp and -51.02 dB at 16 us), so the run now ends at 11 us.
- **CI at 44 minutes after the second round of cuts (second attempt).** The tone run ends at 11 us,
  the startup deck takes 1 ns phase edges and steps with KLU, and the offset deck takes KLU. The
  clean-clone CI run of commit "Pending drops the wake samples and the chain offset, which the
  centred common mode and the new draws meet; failures record the common-mode fix and the cost
  findings" (extracted core) took 2613 s of wall time and 274 minutes of CPU on 8 cores, against 3743 s and 398
  minutes in the first attempt, on another host. The longest run was tone at 15.0 minutes. The
  nine wake runs took 12.2 to 14.2 minutes each, 118 minutes in all, the four step runs 12.9 to
  14.2, the startup runs 3.8 to 4.5 and the 20 offset samples 10.9 minutes together. The wake
  runs started 8 to 21 minutes into the recsdac run and the planted fault's glitch run came after
  them, so the wall time is about 9 minutes above the CPU spread over 8 cores. The 7.5 um sink fingers
  (Core layout) were not kept. The targets of 30 and 240 minutes are still missed, and
  ``ci_time`` stays in signoff/pending with these figures.
- **CI printed no CPU time.** ``.ci/run`` first read ``times`` through a pipe, which runs it in a
  subshell with no children of its own, so the first clean-clone run printed 0.0 minutes. It now
  writes ``times`` to a file from its own shell.
- **Whole-chain cost set by the clock generator.** clkgen and bias alone, with the 30 data
  shifters, took 880 time points a clock in the first microsecond of the step deck at tt (gear,
  reltol 1e-4), against 990 for the whole chain. The points come from the many inverter and
  shifter transitions that follow one another in every clock, each resolved to reltol 1e-4.
- **Clock generator bench slow for its device count, not for its edges.** In the clkgen bench at tt
  (760 time points a clock, trap, reltol 1e-4, trtol 7) the 0.5 ns cap sets 326 points and four
  clusters set the rest: CLK rising through P3 and P2 falling, P1 and P1D rising and the chop
  drivers (0 to 10 ns, about 200 points), P1 falling through P1D to P2 rising and the chop latch
  (37 to 46 ns, about 160), CLK falling with the clock shifter and the P1 ramp reset (81 to 85 ns,
  about 60), and the data shifters with P3 rising (86 to 90 ns, about 80). With trtol 50, as in
  the whole-chain decks, the bench takes 460 points a clock and only 134 lie above the cap.
  Faster chop drivers, a faster P3 to P2 path, faster comparator recovery and faster shifter
  latches each moved the count by less than 1 %, because an edge costs about the same points
  whatever its speed. Holding the data still saved only 26 points (trtol 7) or 9 (trtol 50), yet
  the 30 data shifters held 420 of the bench's transistors, and without them a run took 12 s
  instead of 60 s (scratch copies of the bench, 7.5 clocks at tt, 6 to 8 runs on 8 cores).
  The data shifters are now a cell of their own without output inverters, with one enable
  inverter in clkgen for all 30, so 9 transistors instead of 15. Their latches drive the unit
  switches, and a bit is within 10 % of its level 12 ns after D at ss_cold (9 ns at tt) while it
  has about 70 ns. The bench keeps 751 time points a clock at tt and 760 at ss_cold, and a run
  takes 108 s instead of 162 s at tt and 102 s instead of 164 s at ss_cold (scratch copies of the
  whole bench, before and after side by side, 3 to 5 runs on 8 cores). The whole chain gains
  less, since its extracted core dominates the cost of a point: the ``glitch`` deck at tt took
  373 s instead of 384 s with 435 instead of 440 points a clock, and the ``power`` deck read
  15.042 mW instead of 15.056 mW (``signoff sim``, schematic with the extracted core, 6 to 11
  runs on 8 cores). Fewer points would take fewer edges in series on each phase edge, where the
  P1 to P1D and P1D to P2 gaps at fs, -40 C (1.35 and 2.46 ns) leave little room.
- **Power and power-down figures missing.** A ``.meas`` on a ``par()`` expression needs vectors
  that the deck's ``save`` line had dropped. The figures are now computed in ``.control`` from the
  saved currents.
- **Noise row missed at ss_hot and ff_hot (47 and 53 uV).** The OTA's in-band term came from the
  transfer state frozen for ``.noise``, where the summing nodes integrate the switches' leakage shot
  noise on C2 with only a 1 Gohm DC path. The real summing node is reset in every clock. The
  in-band OTA term is now taken in the reset state and scaled by the transfer noise gain
  (C2 + 30 Cu) / C2, which gives 22 and 23 uV there.
- **Full-scale output read 1.578 V at ss_cold.** The step run had been cut to 6 us to save CPU,
  which left the filter (poles at 251 kHz there) only 3.4 us between the step and the averaging
  window. The run is now 7.5 us and the window starts 5 us after the step (1.650 V at ss_cold).
- **Noise deck without a DC solution.** Gmin and source stepping failed at every corner and the
  operating point came from ngspice's transient fallback. Two nodes floated. The copy frozen in P1
  had its hold capacitors cut off by the open gates and the hold switches, and the CMFB control node
  of every core copy holds only charge, so in DC it drifted to the clamp's leakage level (0.04 V)
  and the OTA output sat at 2.64 V instead of VCM. The P1 copy is gone, because the chopper moves the
  OTA's in-band noise to fs/2, and a servo behind a 1 GH inductor gives the control node the level
  that the switched refresh reaches. The deck now converges by dynamic gmin stepping, the OTA
  output sits at VCM, and a corner takes 11 s instead of about 3 minutes.
- **Sallen-Key loop margin read a turn off.** The section's capacitive feed-forward makes the
  unwrapped phase step by a full turn, so the loops bench reduces the phase at crossover to one turn.

Open
----

Figures here are from the clean-clone CI run that the README names, on the extracted core.

- **First hold after the full-scale step 0.124 % off at ss_hot** (0.128 % before the CMFB coupling
  capacitor). The drawn core alone settles to 0.059 % there (``core_step``), so the followers add
  the rest. Near either end of the held range at 3.0 V only one of their input pairs works and
  their unity gain falls to 7 MHz. A constant-gm input stage closed the row but started too late
  (above). The row stays in signoff/pending.
- **Droop after the 4-code step 0.05 mV inside its line** (1.65 mV at tt, 1.52 mV at ff_hot). The
  core alone moves the held node 0.35 mV, and the followers, still settling when P3 falls, add
  about 1.3 mV in the first 35 ns of the hold. The figure has moved by up to 0.2 mV with changes
  that do not touch the hold nets (the common mode, the sinks' reference), so its margin is thin.
  The constant-gm followers above read 0.46 and 1.02 mV.
- **Follower input offsets over their 0.4 mV sigma lines** (1.77 and 1.99 mV at 3 sigma on the
  current draws, above). The filter op-amps meet theirs, offset_filter_n by 0.01 mV on these draws.
- **Offset rows follow the draws.** Adding one mismatch device to core moved offset_chain from 3.85
  to 2.96 mV and offset_filter_n from 0.88 to 1.19 mV at 3 sigma, with no change to the op-amps,
  so a 20-sample estimate of these rows moves by a quarter to a third with its draws.
- **Common-mode control 35 mV off at ff_hot.** With the sinks at their reference's finger, cmc sits
  4 mV from vbn at ss_cold and 35 mV at ff_hot (``core_step``, extracted), so the PMOS mirrors' wide
  fingers still count there.
- **Nominal wake runs show up to 0.13 mV**, because the nominal chain is symmetric at code 15 but
  for the CMFB coupling capacitor on one side of core (0.127 mV at ff_hot, 0.088 mV at tt). The
  wake is judged by the mismatch samples and by the checks of the wake figure.
- **CI over its targets** (43.6 minutes and 274 minutes of CPU against 30 and 240, above).
