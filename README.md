# recsdac

recsdac is the analog output stage of the 24-bit audio DAC of an automotive infotainment SoC, a
hard macro in IHP SG13G2. It takes a 30-element thermometer stream at 6.144 MHz and drives a
20 kOhm, 5 pF load on each side with 2.828 Vpp differential. A switched-capacitor DAC returns to
zero in every clock. A track-and-hold takes the DAC output only after a deglitching delay (P3), so
the two Sallen-Key sections that follow see a clean staircase and never the reset. The OTA is
chopped at half the clock rate inside the reset, so its offset and flicker noise leave the chain
as a tone at 3.072 MHz that the filter removes.

```
 D[29:0] CLK EN RST_N (VDDD)                      BIAS_REQ --> SoC reference --> IBIAS
    |     |    |                                      ^
    |     |  sequencer (RTL) --bias_en clk_en hold_cm-+
    v     v                                           v
 clkgen: gated level shifters, P1 P1D P2 P2D, P3, chop -----+
    |  bits            | phases                             |
    v                  v                                    v
 scdac: 30 units + C2 + core(chopper, OTA, CMFB) --vdac--> th: core(TG) + C3 + follower --> sk --> OUTP/OUTN
```

Every device on VDDA (3.0 to 3.6 V) is an sg13_hv transistor, a cap_cmim or an rhigh resistor.
The logic supply VDDD is 1.08 to 1.32 V. The design follows "Low Noise Output Stage for
Oversampling Audio DAC" (Park et al.), whose deglitching period it adopts. In power-down the
sequencer's state machine sits behind a thick-oxide header and only its EN synchroniser, a power
latch and the output clamps stay on VDDD.

One choice departs from the plan. The clock generator's two delays ramp PMOS gates held in
inversion, not MIM capacitors, and each trips a small comparator against VCM rather than an
inverter. The MIM's 10 % over its corners, VDDA and the inverter's trip point had spread t_p1 over
28.1 to 38.6 ns against its 10 ns window (clkgen bench at the corners and crossings, schematic,
before the change; doc/failures.rst).

The reference pins take these drives, whose values every bench uses:

| Pin | Drive |
|---|---|
| VREFP | 2.5 V at every corner, from a 10 Ohm source |
| VREFN | 0.5 V at every corner, from a 10 Ohm source; Vr = VREFP - VREFN = 2.0 V sets the full scale |
| VCM | 1.5 V from a 10 Ohm source, fixed at every supply |
| IBIAS | 10 uA into the macro's NMOS diode, supplied while BIAS_REQ is high and up within 0.5 us of it |

## Results

Core is drawn, and every figure of a bench that holds it comes from its capacitance extraction.
The other blocks are simulated on their schematics. The "after" figures come from one `.ci/run` on
a clean clone of commit "Noise deck starts its operating point with gmin stepping" (the CI run
below), and the "before" figures from the clean-clone CI run of commit "Pending drops the wake
samples and the chain offset, which the centred common mode and the new draws meet; failures
record the common-mode fix and the cost findings". Both ran in
ngspice 45 at the corners that the locked limits name (tt, ss_cold, ss_hot, ff_hot), and the worst
corner is given. Rows marked open are in `signoff/pending` with their reason. signoff's table calls
every row "on the schematic", because the op-amps, bias, DAC units and level shifters are not drawn
yet.

| Row | Limit | Before | After | Corner (after) | Source | State |
|---|---|---|---|---|---|---|
| tone_amplitude | 2.75 to 2.90 Vpp | 2.805 Vpp | 2.806 Vpp | tt | extracted core | met |
| tone_fit | at most -40 dB | -51.0 dB | -51.0 dB | tt | extracted core | met |
| fullscale_step | 1.62 to 1.72 V | 1.648 V | 1.648 V | ss_cold | extracted core | met |
| glitch_deglitched | at most 10 mV | 2.84 mV | 3.04 mV | tt | extracted core | met |
| glitch_aligned | at least 100 mV | 556 mV | 541 mV | tt | extracted core | met |
| settle | at most 0.1 % | 0.124 % | 0.110 % | ss_hot | extracted core | open (0.014 % tt, 0.039 % ss_cold, 0.009 % ff_hot) |
| noise (estimate) | at most 30 uVrms | 16.8 uVrms | 16.9 uVrms | ss_hot | extracted core | met |
| noise_stretch (estimate) | at most 20 uVrms | 16.8 uVrms | 16.9 uVrms | ss_hot | extracted core | met |
| pm_ota | at least 55 deg | 71.1 deg | 71.1 deg | ss_cold | extracted core | met |
| pm_ota_cm | at least 55 deg | 88.8 deg | 88.8 deg | tt | extracted core | met |
| pm_follower | at least 55 deg | 60.8 deg | 59.5 deg | ff_hot | schematic | met, now read over the held range by two injections |
| pm_filter | at least 55 deg | 67.0 deg | 63.1 deg | tt | schematic | met, now read over the held range by two injections |
| wake_time | at most 20 us | 6.01 us | 5.79 us | ff_hot | extracted core | met |
| wake_excursion | at most 5 mV | 0.127 mV | 0.124 mV | ff_hot | extracted core | met |
| wake_excursion_mismatch | at most 5 mV | 1.98 mV | 1.97 mV | tt | extracted core | met (five samples, 0.57 to 1.97 mV) |
| pd_current | at most 2 uA | 1.16 uA | 1.15 uA | ff_hot | extracted core | met |
| active_power | at most 16 mW | 15.03 mW | 15.03 mW | tt | extracted core | met |
| model_sndr, model_noise | | | | | | not built |
| sequencer_bench, sequencer_reset, flow rows | | | | | | not built |

signoff/core.toml holds pm_ota on the drawn core by itself: 71.1 deg at ss_cold (SIGNOFF PASS, with
DRC, LVS, the extraction and the layout fault).

A later clean-clone CI run, of commit "Long NMOS stand on a substrate tie along their foot, and the
layout script measures each part's distance to a tie", read the figures of the table above and of
the project's own rows below to the digits given, from the same sources (extracted core where a
bench holds core, schematics elsewhere), except settle (0.113 % at ss_hot, open; 0.013 % tt),
wake_time (5.77 us at ff_hot), offset_filter_n (1.19 mV) and hold_droop_mv at ss_cold (0.22 mV). It
took 50.3 minutes of wall time and 328.5 minutes of CPU on that session's host, and core.toml ended
SIGNOFF PASS there as well.

The project's own rows:

| Row | Limit | Before | After | Corner (after) | Source | State |
|---|---|---|---|---|---|---|
| hold_droop_mv (step bench, after a 4-code step) | at most 1.7 mV | 1.65 mV | 1.15 mV | tt | extracted core | met (0.72 mV ff_hot, 0.20 mV ss_cold, 0.86 mV ss_hot) |
| hold_droop_follower (follower bench) | at most 1.7 mV | 1.23 mV | 1.01 mV | tt | schematic | met |
| startup_time | at most 2.7 us | 2.59 us | 2.59 us | ss_hot | extracted core | met |
| rewake_time | at most 20 us | 4.43 us | 4.43 us | ss_cold | schematic | met |
| rewake_excursion | at most 5 mV | 0.002 mV | 0.002 mV | ss_hot | schematic | met |
| pm_follower_cold (loops bench at -40 C) | at least 55 deg | | 56.5 deg | ff | schematic | met (60.9 deg tt, 72.5 deg ss) |
| offset_static (3 sigma, 20 samples) | within 3 mV | 0.49 mV | 0.48 mV | tt | extracted core | met |
| offset_chain (3 sigma, 20 samples) | within 3.8 mV | 2.96 mV | 2.94 mV | tt | extracted core | met |
| offset_follower_p, _n (3 sigma, 20 samples) | within 1.2 mV | 1.77, 1.99 mV | 1.77, 1.98 mV | tt | schematic | open |
| offset_filter_p, _n (3 sigma, 20 samples) | within 1.2 mV | 0.63, 1.19 mV | 0.63, 1.18 mV | tt | schematic | met |
| clkgen budgets (t_p1, gaps, t_dg, P3 width, chop) | as the plan | all met | all met | all four | schematic | met |

The held common mode sits on VCM. When P1 falls, the CMFB's control side is kicked down by its
switches' charge and by about 4 fF of drawn coupling to P1, and because the refresh acts only in P1
that kick would hold the OTA's output common mode 18 to 31 mV high through transfer and hold. A 2.2
by 1.2 um MIM from P1B to the control side cancels it, and the follower outputs sit at 1.498 V at tt
(`signoff sim` of the glitch deck, extracted core). The capacitor sits on one side of core, so the
nominal chain at code 15 is not exactly symmetric and its wake excursion reads up to 0.12 mV.

ngspice draws mismatch in netlist order, so a new mismatch device gives the devices after it other
draws, and a 20-sample estimate of 3 sigma has moved by up to 0.9 mV that way with no change to the
op-amps (doc/failures.rst). The followers' new nulling gates moved the offset rows by at most
0.02 mV (offset bench, the two CI runs named above). The followers' offsets miss their lines and carry most of the chain's offset, and
offset_filter_n reads 1.18 to 1.19 mV against its 1.2 mV line (the CI runs named above).

The drawn core first settled worse than its schematic (0.113 % against 0.090 % at ss_hot in the
`core_step` block bench), so the input pair is now twice as wide at the same current, and the input
chopper switches are 160 um to keep R_on (C_g + C_j) at 0.229 ns. The drawn core alone settles to
0.059 % at ss_hot, and the followers add the rest of the 0.110 %: near either end of the held range
at 3.0 V only one of their input pairs works. A constant-gm input stage closed the row in
development runs but started 9 ns too late, so it is not in the op-amp (doc/failures.rst). The step
comes at the 21st clock, because the chain had not finished starting at ss_hot when the code
stepped at the 11th. Each hold gate's drawn source and drain strips couple its DAC side to its hold
side, so an always-off copy of each gate from the other side's DAC output makes that coupling
common mode. The droop figure ends each hold where P3 leaves VSS, because P3's own rising edge
couples into the held node before P3B falls and that step belongs to the next track. After the
4-code step the followers are still settling when P3 falls, and their input pairs' gate charge
moves the held node early in the hold.

The filter op-amps' input pairs are three times as wide as the followers', with 1.3 times their
Miller capacitance, which brings their offsets inside the line. Their margin still falls below
55 deg with fast transistors at -40 C low in the held range (pm_filter_cold in `signoff/pending`).

The followers' Miller zero is set by short nulling gates, a 0.5/0.45 um NMOS beside a 3/0.45 um
PMOS, whose resistance stays between 2.0 and 2.7 kOhm over the held range at ff, -40 C. The
op-amp's default gates, which the filter op-amps keep, fall to about 0.8 kOhm at the low end
there, where only their NMOS conducts (a development table of the gates' resistance, not
committed; doc/failures.rst). The loops bench breaks every follower and filter op-amp at
its output pin and reads it by a voltage and a current injection, with the held level at VCM, at
code 0 and at code 4 and at their mirror levels, and pm_follower_cold reads the followers at
-40 C at every corner.

The filter is precharged through the followers. While hold_cm is high each filter resistor is
bypassed, the followers hold every filter node at VCM, and the joins open in order on slow ramps
at the release. The output common mode therefore no longer rises 1.5 V through the filter after
the release, and the wake run needs 11.4 us instead of 14.4 us.

At code 15 the nominal chain is symmetric but for the CMFB coupling capacitor, which core draws on
one side only, so the nominal wake runs show at most 0.13 mV, and the wake is judged by the
mismatch samples. The wake figure also requires the output common
mode within 50 mV of VCM, READY high, P3 pulsing after the release and a live code step from 15 to
16 on the held node and the output, so a chain that never wakes or never releases fails it. The
noise row is an estimate: `.noise` of the followers and filter, plus the sampled part (kT/C of the
array, C2 and C3 and the OTA's wide-band noise, scaled by 1/128). The chopper moves the OTA's
in-band noise to 3.072 MHz, so it is not counted in band.

The crossings outside the locked corners are in doc/crossings.rst (`make crossings`, on the
schematics), run after the followers' nulling gates changed, with ff, 3.0 V, -40 C among them.
Every row holds there but pm_filter, at 54.96 deg at ff_cold_3v0_bcs and 54.28 deg at fs_cold_bcs,
and a short EN pulse on the whole chain ended in OFF with READY low and no P3 pulse. The followers
read at least 56.1 deg, at ff_cold_3v0_bcs.

Not run yet: the Python model, the sequencer's self-checking bench and reset test, and its OpenROAD
flow. Each is listed in `signoff/pending`.

## Simulation cost

"Before" is the clean-clone CI run of the previous revision named under Results, on the host of
that session, and "after" is the CI run above, on this session's host. Eight runs share eight cores
in both. The two hosts are of one kind but not equally fast (the same commit once took 59 and
125 minutes), so only the time points a clock compare exactly. Run times are read from each run
folder.

| Figure | Before | After |
|---|---|---|
| whole chain, time points a clock, tt | 304 (step), 307 (tone), 289 (wake) | 304 (step), 307 (tone), 288 (wake) |
| whole chain, s of one core a simulated us, tt | 80 (step), 82 (tone), 71 (wake) | 155 (step), 153 (tone), 137 (wake) |
| step run, each corner (9.93 us) | 12.9 to 14.2 min | 24.4 to 26.7 min |
| tone run (tt, 11 us) | 15.0 min | 28.1 min |
| wake run, each of nine (11.4 us) | 12.2 to 14.2 min | 22.2 to 26.6 min |
| glitch and glitch_aligned runs (3 us, tt) | 4.9 min each | 8.3 and 8.0 min |
| offset bench, 20 samples | 10.9 min of CPU | 25.5 min of CPU |
| startup, four corners | 3.8 to 4.5 min each | 7.9 to 10.1 min each |
| loops | four runs, 2.8 to 5.1 min each | eight runs (four corners, and each at -40 C), 5.9 to 7.9 min each |
| longest run | 15.0 min (tone) | 28.1 min (tone) |
| CI wall time on 8 cores | 43.6 min (2613 s) | 87.8 min (5269 s) |
| CPU of `make check` | 274 min | 566 min |

The same time points a clock took about 1.9 times the CPU on this host. The change of the
followers' nulling gates does not explain it: started together on this host, with one other run
beside them, the glitch deck at tt took 488 s on the previous revision and 492 s on this one
(`signoff sim`, extracted core). The loops bench now runs twice as often, for
pm_follower_cold, and its ss_cold and ss_hot runs at -40 C repeat the ss_cold conditions; its eight
runs take 56 of the 566 minutes here, against about 16 of the 274 minutes before.

The tone run ends at 11 us, since fits of the same waves ending anywhere from 11 to 16 us agree
within 0.012 Vpp. The startup deck's ideal phases take 1 ns edges and the deck steps up to 1 ns,
and the startup and offset decks solve with KLU like the whole-chain decks. In a whole-chain run
86 % of the CPU is the evaluation of its 1,449 PSP devices, so the cost of a point follows the
device count, and longer steps, other truncation bounds and Newton limits either moved the figures
or saved nothing (scratch copies of the glitch deck at tt, extracted core; doc/failures.rst).
Drawing the folding sinks with 7.5 um fingers took core from 547 to 393 devices, but it saved only
about 4 % of a glitch run and moved the droop (`signoff sim` of the glitch and step decks,
extracted core), so it was not kept.

CI stays over its 30 minute and 240 minute targets, and `ci_time` in `signoff/pending` keeps it
open. The nine wake runs take 229 of the 566 minutes.

![Differential output for a 0 dBFS 20 kHz tone](doc/tone.png)
![Held output at code 24 with and without the deglitching delay](doc/glitch.png)

Both plots are made by `make plots` from the tone, glitch and glitch_aligned runs at tt of the CI
run of commit "Pending drops the wake samples and the chain offset, which the centred common mode
and the new draws meet; failures record the common-mode fix and the cost findings" (extracted
core), and were not made again. Without the delay the hold gates follow the return-to-zero output
and the held value drops by several hundred millivolts in every clock (556 mV in that run, 541 mV
in the CI run above); with P3 delayed the excursion is 2.8 mV there and 3.0 mV here.

## Core layout

Core holds the OTA, the CMFB, both choppers and the two hold gates. layout/core.py, a short
klayout.db script, places IHP's PCells one at a time in rows and wires each terminal through a
metal3 strap to a metal4 track in the channel above its row. Nets that span rows get a metal5 trunk
each. `make layout` writes build/gds/core.gds in about three seconds. The left half of every row is
mirrored onto the right with the p and n nets swapped, and each differential net's trunk sits at
the mirror place of its partner's.

- The input pair is four units a side in two rows, ABBA over BAAB, with shorted dummies at both
  ends, in its own n-well on the tail.
- The four CMFB capacitors stand beside the pair, sense and refresh alternating and the sides crossed.
- The hold gates, their dummies and their always-off crossed copies sit at mirrored places. Each
  copy turns its hold side toward the dummy, as the gate does, which halved the held node's
  coupling to the other side's DAC output from 2.0 to 1.0 fF (Magic's capacitance extraction of
  core in a `signoff run signoff/core.toml --only drc,lvs,pex`).
- The folding sinks keep the 2.5 um fingers of their reference in a row of their own. Other
  devices have fingers of 40 to 75 um, because Magic writes one device for each finger.
- Each row has tie columns on the axis, at its ends and between devices wherever the devices since
  the last column would pass 16 um. An NMOS longer than that (the folding and common-mode sinks)
  stands on a substrate tie along its foot, joined to the columns at its two ends. The kit's LU.b
  asks every part of N+Activ outside NWell to lie within 20 um of a substrate tie, and its KLayout
  deck flags an N+ region only when no part of it does, so layout/ties.py measures the farthest
  part itself and `make layout` writes no layout over the kit's 20 um. It reads 9.27 um on the
  drawn core (`make layout`).
- The CMFB sense net and the hold nets have empty tracks and trunk slots beside them. A 2.2 by
  1.2 um MIM from P1B, at the end of the left NMOS switch row, cancels the kick that P1's fall
  gives the sense net.
- The OTA's inputs and control gates have their own pins (gatep, gaten, cmc), apart from the
  chopper's and the CMFB's (inp, inn, cmsense). The parent joins each pair, so that the loops bench
  can break the reset, transfer and common-mode loops there.

The core measures 263.8 by 444.9 um (117,365 um2). `signoff run signoff/core.toml` checks it with
the kit's KLayout DRC deck on one thread, matches it with Magic and netgen, extracts its
capacitance and runs the loops bench on the extraction at the four corners. A planted fault,
tests/faults/core_cross_coupling.patch, wires one unit of the pair to the other side's gate and is
caught by LVS. signoff/recsdac.toml takes the same layout, so every bench that holds core runs its
extraction. Nets that leave core keep their estimated wire loads in scdac.sp and th.sp.

![Core layout, drawn from build/gds/core.gds by layout/picture.py](doc/core.png)

## Use

We need ngspice 45, Icarus Verilog, Yosys, Magic, netgen, KLayout's Python module (pip `klayout`),
the IHP SG13G2 kit under `PDK_ROOT` and the
project's sign-off tool `signoff`, which runs every bench at the locked corners and judges each
figure against the specification. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the streams and the sequencer, and runs the tone bench at the typical corner; about 25 minutes, with no output until the run ends |
| `make check` | the tests: pytest on the model and the measurements, then `signoff run` on each configuration in `signoff/`; 44 minutes and 274 minutes of CPU on 8 cores in one CI run, 88 and 566 minutes on a slower host, 50 and 329 minutes in the latest |
| `make plots` | installs matplotlib and remakes every committed PNG from a signoff run's waves (`RUN=build/signoff/recsdac`) |
| `make layout` | draws core into build/gds/core.gds; `make doc/core.png` remakes its picture |
| `make crossings` | the block benches at the crossings outside the locked corners and a short EN pulse, recorded in doc/crossings.rst; not part of CI |

`.ci/run` prints `signoff/pending` and then runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `recsdac.sp` the analog top |
| `rtl/` | the wake-up sequencer and its build |
| `layout/` | the core's layout script, its measurement of the distance to substrate ties, and the script that draws its picture |
| `benches/` | ngspice decks of the specification's rows, and the measurements they call |
| `model/` | the modulator that writes the bench streams |
| `signoff/` | the configurations (recsdac, and core of kind analog), the locked limits and the open items |
| `crossings/` | the crossing configurations and the script that writes doc/crossings.rst |
| `doc/` | design review, design failures, crossings, plots |
| `tests/` | pytest tests, planted faults |
