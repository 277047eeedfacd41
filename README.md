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
28.1 to 38.6 ns against its 10 ns window (doc/failures.rst).

## Results

Core is drawn, and every figure of a bench that holds it comes from its capacitance extraction.
The other blocks are simulated on their schematics. All figures come from one `.ci/run` on a clean
clone of commit "Chain offset on the drawn core listed as open" (the CI run below), in ngspice 45 at
the corners that the locked limits name (tt, ss_cold, ss_hot, ff_hot), and the worst corner is
given. Rows marked open are in `signoff/pending` with their reason. signoff's table calls every row "on the schematic", because the op-amps, bias, DAC units and level shifters are not drawn yet.

| Row | Limit | Worst figure | Corner | Source | State |
|---|---|---|---|---|---|
| tone_amplitude | 2.75 to 2.90 Vpp | 2.806 Vpp | tt | extracted core | met |
| tone_fit | at most -40 dB | -50.9 dB | tt | extracted core | met |
| fullscale_step | 1.62 to 1.72 V | 1.654 V | ss_cold | extracted core | met |
| glitch_deglitched | at most 10 mV | 2.10 mV | tt | extracted core | met |
| glitch_aligned | at least 100 mV | 554 mV | tt | extracted core | met |
| settle | at most 0.1 % | 0.134 % | ss_hot | extracted core | open (0.019 % tt, 0.018 % ss_cold, 0.037 % ff_hot) |
| noise (estimate) | at most 30 uVrms | 18.4 uVrms | ss_hot | extracted core | met |
| noise_stretch (estimate) | at most 20 uVrms | 18.4 uVrms | ss_hot | extracted core | met |
| pm_ota | at least 55 deg | 71.1 deg | ss_cold | extracted core | met |
| pm_ota_cm | at least 55 deg | 88.8 deg | tt | extracted core | met |
| pm_follower | at least 55 deg | 60.8 deg | ff_hot | schematic | met |
| pm_filter | at least 55 deg | 71.2 deg | ff_hot | schematic | met |
| wake_time | at most 20 us | 6.64 us | ss_cold | extracted core | met |
| wake_excursion | at most 5 mV | 0.049 mV | ff_hot | extracted core | met |
| wake_excursion_mismatch | at most 5 mV | 2.48 mV | tt | extracted core | met (0.86 to 2.48 mV over 5 samples) |
| pd_current | at most 2 uA | 1.17 uA | ff_hot | extracted core | met |
| active_power | at most 16 mW | 15.07 mW | tt | extracted core | met |
| model_sndr, model_noise | | | | | not built |
| sequencer_bench, sequencer_reset, flow rows | | | | | not built |

signoff/core.toml holds pm_ota on the drawn core by itself: 71.1 deg at ss_cold (SIGNOFF PASS, with
DRC, LVS, the extraction and the layout fault).

The project's own rows:

| Row | Limit | Worst figure | Corner | Source | State |
|---|---|---|---|---|---|
| hold_droop_mv (step bench, after a 4-code step) | at most 1.7 mV | 1.93 mV | ff_hot | extracted core | open (1.85 mV tt, 0.77 mV ss_cold, 0.56 mV ss_hot) |
| hold_droop_follower (follower bench) | at most 1.7 mV | 1.23 mV | tt | schematic | met |
| startup_time | at most 2.7 us | 2.61 us | ss_hot | extracted core | met |
| rewake_time | at most 20 us | 4.20 us | ss_cold | schematic | met |
| rewake_excursion | at most 5 mV | 0.002 mV | tt | schematic | met |
| offset_static (3 sigma, 20 samples) | within 3 mV | 0.46 mV | tt | extracted core | met |
| offset_chain (3 sigma, 20 samples) | within 3.8 mV | 4.38 mV | tt | extracted core | open (mean -0.48 mV, sigma 1.27 mV) |
| offset_follower_p, _n, offset_filter_p, _n | within 1.2 mV | 2.44 mV (follower N) | tt | schematic | open (follower P 2.12, filter P 1.67, filter N 1.33 mV) |
| clkgen budgets (t_p1, gaps, t_dg, P3 width, chop) | as the plan | all met | all four | schematic | met |

The drawn core first settled worse than its schematic (0.113 % against 0.090 % at ss_hot in the
`core_step` block bench), so the input pair is now twice as wide at the same current, and the input
chopper switches are 160 um to keep R_on (C_g + C_j) at 0.229 ns. The drawn core alone settles to
0.059 % at ss_hot, and the followers add the rest of the 0.134 %. The step now comes at the 21st
clock, because the chain had not finished starting at ss_hot when the code stepped at the 11th.
Each hold gate's drawn source and drain strips couple its DAC side to its hold side, which moved
the held node 2.1 mV in every hold, so an always-off copy of each gate from the other side's DAC
output makes that coupling common mode. The droop figure ends each hold where P3 leaves VSS,
because P3's own rising edge couples into the held node before P3B falls and that step belongs to
the next track.

The filter is precharged through the followers. While hold_cm is high each filter resistor is
bypassed, the followers hold every filter node at VCM, and the joins open in order on slow ramps
at the release. The output common mode therefore no longer rises 1.5 V through the filter after
the release, and the wake run is 12.45 us instead of 14.4 us.

At code 15 the nominal chain is exactly symmetric, so the nominal wake runs show only microvolts,
and the wake is judged by the mismatch samples. The wake figure also requires the output common
mode within 50 mV of VCM, READY high, P3 pulsing after the release and a live code step from 15 to
16 on the held node and the output, so a chain that never wakes or never releases fails it. The
noise row is an estimate: `.noise` of the followers and filter, plus the sampled part (kT/C of the
array, C2 and C3 and the OTA's wide-band noise, scaled by 1/128). The chopper moves the OTA's
in-band noise to 3.072 MHz, so it is not counted in band.

The crossings outside the locked corners are in doc/crossings.rst (`make crossings`), run on the
schematics after the clock generator's new delays and the filter op-amps' wider pairs went in.
Every block meets its rows there. A short EN pulse on the whole chain ends in OFF with READY low and no P3 pulse.

Not run yet: the Python model, the sequencer's self-checking bench and reset test, and its OpenROAD
flow. Each is listed in `signoff/pending`.

## Simulation cost

"Before" is the CI run of the last landing (commit "Step figures under gear at every corner", all
schematic) and "after" is the CI run above, with the extracted core. Eight runs share eight cores
in both.

| Figure | Before | After |
|---|---|---|
| clkgen bench, time points a clock, tt / ss_cold | 761 / 763 | 738 / 741 |
| whole chain, time points a clock, tt | 450 (step, trap), 457 (tone) | 562 (step, gear), 449 (tone, trap), 432 (wake) |
| whole chain, s of one core a simulated us, tt | 89 to 93 | 95 (tone), 89 (wake), 119 (step, gear) |
| whole chain, s of one core a simulated us, ss_cold | 89 to 93 | 87 (wake), 123 (step, gear) |
| step run, each corner | 12 to 13 min (8.3 us) | 19 to 20 min (9.93 us) |
| tone run (16 us, tt) | 24 min | 25 min |
| wake run, each of nine | 20 to 21 min (14.4 us) | 17 to 19 min (12.45 us) |
| glitch and glitch_aligned runs (3 us, tt) | | 4.7 min each |
| loops, four corners | | 2.5 to 4.4 min each |
| CI wall time on 8 cores | 54 min (46 min in the landing record) | 57 min, ended SIGNOFF FAIL (below) |

The extracted core holds about 540 devices against 83 in its schematic, because Magic writes
one device for each finger and the folding sinks keep 2.5 um fingers, and its 4.1 pF of wiring adds
535 capacitors. The precharged filter cut the wake run by 2 us, but the chain still
costs about 90 s of one core a microsecond, against a target of 50, and CI stays over its 30 minute
target. `ci_time` in `signoff/pending` keeps it open.

The CI run above ended SIGNOFF FAIL on one item: the patch of the planted fault gate_on_p2 no
longer applied, because core's instance line in recsdac.sp had gained the break pins. Every other
check passed or was open in `signoff/pending` (signoff/core.toml ended SIGNOFF PASS). The patch now
carries the new line. `signoff run signoff/recsdac.toml --only faults` was started on it after CI:
the patch applied and the faulty chain read 554 mV on glitch_deglitched (at most 10 mV), but the
run was stopped during its clean reference runs, before its verdict.

![Differential output for a 0 dBFS 20 kHz tone](doc/tone.png)
![Held output at code 24 with and without the deglitching delay](doc/glitch.png)

Both plots are made by `make plots` from the tone, glitch and glitch_aligned runs at tt (schematic)
of the CI run above. Without the delay the hold gates follow the return-to-zero output and the held
value drops by several hundred millivolts in every clock (563 mV); with P3 delayed the excursion is
3.2 mV.

## Core layout

Core holds the OTA, the CMFB, both choppers and the two hold gates. layout/core.py, a short
klayout.db script, places IHP's PCells one at a time in rows and wires each terminal through a
metal3 strap to a metal4 track in the channel above its row. Nets that span rows get a metal5 trunk
each. `make layout` writes build/gds/core.gds in about a second. The left half of every row is
mirrored onto the right with the p and n nets swapped, and each differential net's trunk sits at
the mirror place of its partner's.

- The input pair is four units a side in two rows, ABBA over BAAB, with shorted dummies at both
  ends, in its own n-well on the tail.
- The four CMFB capacitors stand beside the pair, sense and refresh alternating and the sides crossed.
- The hold gates, their dummies and their always-off crossed copies sit at mirrored places.
- The folding sinks keep the 2.5 um fingers of their reference in a row of their own. Other
  devices have fingers of 40 to 75 um, because Magic writes one device for each finger.
- The CMFB sense net and the hold nets have empty tracks and trunk slots beside them.
- The OTA's inputs and control gates have their own pins (gatep, gaten, cmc), apart from the
  chopper's and the CMFB's (inp, inn, cmsense). The parent joins each pair, so that the loops bench
  can break the reset, transfer and common-mode loops there.

The core measures 263.8 by 444.1 um (117,154 um2). `signoff run signoff/core.toml` checks it with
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
| `make check` | the tests: pytest on the model and the measurements, then `signoff run` on each configuration in `signoff/`; about 57 minutes on 8 cores |
| `make plots` | installs matplotlib and remakes every committed PNG from a signoff run's waves (`RUN=build/signoff/recsdac`) |
| `make layout` | draws core into build/gds/core.gds; `make doc/core.png` remakes its picture |
| `make crossings` | the block benches at the crossings outside the locked corners and a short EN pulse, recorded in doc/crossings.rst; not part of CI |

`.ci/run` prints `signoff/pending` and then runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `recsdac.sp` the analog top |
| `rtl/` | the wake-up sequencer and its build |
| `layout/` | the core's layout script and the script that draws its picture |
| `benches/` | ngspice decks of the specification's rows, and the measurements they call |
| `model/` | the modulator that writes the bench streams |
| `signoff/` | the configurations (recsdac, and core of kind analog), the locked limits and the open items |
| `crossings/` | the crossing configurations and the script that writes doc/crossings.rst |
| `doc/` | design review, design failures, crossings, plots |
| `tests/` | pytest tests, planted faults |
