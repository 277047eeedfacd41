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

## Results

All figures are from the schematic (no block is drawn yet), simulated in ngspice 45 at the corners
that the locked limits name (tt, ss_cold, ss_hot, ff_hot), and the worst corner is given. They come
from one `.ci/run` on a clean clone of commit "Crossing runs recorded" (the CI run below), except
the step bench at ff_hot, which stopped there under trap and was run again under gear with
`signoff sim signoff/recsdac.toml step --corner ff_hot`. The step figures at the other corners
are from trap, which the deck used in that run; the deck was then run once more under gear at
tt, ss_cold and ss_hot with `signoff sim`, and those figures are given beside them. Rows marked open are in `signoff/pending`
with their reason.

| Row | Limit | Worst figure | Corner | State |
|---|---|---|---|---|
| tone_amplitude | 2.75 to 2.90 Vpp | 2.802 Vpp | tt | met |
| tone_fit | at most -40 dB | -50.8 dB | tt | met |
| fullscale_step | 1.62 to 1.72 V | 1.652 V | ss_cold | met |
| glitch_deglitched | at most 10 mV | 3.22 mV | tt | met |
| glitch_aligned | at least 100 mV | 563 mV | tt | met |
| settle | at most 0.1 % | 0.171 % | ss_hot | open (0.0019 % tt, 0.038 % ss_cold, 0.039 % ff_hot; 0.175 % at ss_hot under gear) |
| noise (estimate) | at most 30 uVrms | 18.8 uVrms | ss_hot | met |
| noise_stretch (estimate) | at most 20 uVrms | 18.8 uVrms | ss_hot | met |
| pm_ota | at least 55 deg | 76.3 deg | ss_cold | met |
| pm_ota_cm | at least 55 deg | 87.9 deg | tt | met |
| pm_follower | at least 55 deg | 60.8 deg | ff_hot | met |
| pm_filter | at least 55 deg | 71.2 deg | ff_hot | met |
| wake_time | at most 20 us | 8.33 us | ss_cold | met |
| wake_excursion | at most 5 mV | 0.006 mV | ss_hot | met |
| wake_excursion_mismatch | at most 5 mV | 4.40 mV | tt sample 1 | met (1.47 to 4.40 mV over 5 samples) |
| pd_current | at most 2 uA | 1.20 uA | ff_hot | met |
| active_power | at most 16 mW | 15.1 mW | tt | met |
| model_sndr, model_noise | | | | not built |
| sequencer_bench, sequencer_reset, flow rows | | | | not built |

The project's own rows:

| Row | Limit | Worst figure | Corner | State |
|---|---|---|---|---|
| hold_droop_mv (step bench, after a 4-code step) | at most 1.7 mV | 3.27 mV | ff_hot | open (under gear 2.77 mV tt, 1.92 mV ss_cold, 1.71 mV ss_hot; under trap 1.37, 0.31 and 1.86 mV) |
| hold_droop_follower (follower bench) | at most 1.7 mV | 1.25 mV | tt | met |
| startup_time | at most 2.7 us | 2.66 us | ss_hot | met |
| rewake_time | at most 20 us | 8.25 us | ss_cold | met |
| rewake_excursion | at most 5 mV | 0.004 mV | ss_hot | met |
| offset_static (3 sigma, 20 samples) | within 3 mV | 0.40 mV | tt | met |
| offset_chain (3 sigma, 20 samples) | within 3.8 mV | 3.69 mV | tt | met |
| offset_follower_p, _n, offset_filter_p, _n | within 1.2 mV | 2.25 mV (filter P) | tt | open (follower P -2.07, N -1.67, filter N -1.63 mV) |
| clkgen budgets (t_p1, gaps, t_dg, P3 width, chop) | as the plan | all met | all four | met |
| pm_ota of the core configuration | at least 55 deg | 76.3 deg on the leaves | | open, the bench does not hold core itself |

The chopper took the static part of the held offset from 5.38 to 0.13 mV sigma (offset bench, tt,
20 samples), and the worst wake excursion over the five mismatch samples from 9.39 to 4.40 mV.
The hold followers now slew at about 40 V/us rising and 25 V/us falling, which brought settle at
ff_hot from 0.176 % to 0.039 %, but the first hold at ss_hot is now 0.171 % off, where it was
0.054 %. The core alone settles to 0.091 % there in the tightest phases of the budget (`core_step`
bench, schematic, `signoff sim` outside CI), so the
transfer loop's 25 MHz at ss_hot and the followers' input charge share the error. The droop
figure is read from the start of each P3 fall to the moment P3 starts to rise, because the gate
conducts before P3 reaches its threshold and the track has begun by then.

At code 15 the nominal chain is exactly symmetric, so the nominal wake runs show only microvolts,
and the wake is judged by the mismatch samples. The wake figure also requires the output common
mode within 50 mV of VCM, READY high, P3 pulsing after the release and a live code step from 15 to
16 on the held node and the output, so a chain that never wakes or never releases fails it. The
noise row is an estimate: `.noise` of the followers and filter, plus the sampled part (kT/C of the
array, C2 and C3 and the OTA's wide-band noise, scaled by 1/128). The chopper moves the OTA's
in-band noise to 3.072 MHz, so it is not counted in band.

The crossings outside the locked corners are in doc/crossings.rst (`make crossings`, schematic).
Every block meets its rows there except the clock generator's two delays with the capacitor corner
opposite to the transistors (t_p1 28.1 ns and t_dg 35.4 ns at ss, -40 C with bcs capacitors, and
P3 62.2 ns wide at fs, 125 C with wcs capacitors). A short EN pulse on the whole chain ends in OFF
with READY low and no P3 pulse.

Not run yet: the Python model, the sequencer's self-checking bench and reset test, its OpenROAD
flow, and the core layout with its extraction. Each is listed in `signoff/pending`.

## Simulation cost

| Figure | First cut, trap | This revision, trap |
|---|---|---|
| clkgen bench, time points a clock, tt / ss_cold | 964 / 952 | 761 / 763 |
| whole chain, time points a clock, tt | about 515 | 450 (step), 457 (tone) |
| whole chain, s of one core a simulated us, eight runs sharing eight cores | about 95 | 89 to 93 |
| step deck (8.3 us) at each corner | 12 to 13 min (7.5 us) | 12 to 13 min under trap; 11 min and 560 points a clock under gear at ff_hot, run alone |
| tone (16 us, tt) | | 24 min |
| wake run | 16 us | 14.4 us, 20 to 21 min each of nine |
| CI wall time on 8 cores | 57 min | 54 min |

The clock generator now takes each phase from one gate and one driver, but about 325 of its points
a clock are set by the decks' 0.5 ns step limit and its 31 level shifters are unchanged, so the
whole chain gained only about a tenth. The WAKE count fell from 64 to 25 clocks, set by the
`startup` bench (2.66 us at ss_hot) with 50 % margin, and the wake run is 14.4 us because the
output common mode still rises 1.5 V through the filter in WAKE. CI stays over its 30 minute
target, and the nine wake runs still set its end. All figures are from the CI run above.

![Differential output for a 0 dBFS 20 kHz tone](doc/tone.png)
![Held output at code 24 with and without the deglitching delay](doc/glitch.png)

Both plots are made by `make plots` from the tone, glitch and glitch_aligned runs at tt (schematic)
of the CI run above. Without the delay the hold gates follow the return-to-zero output and the held
value drops by several hundred millivolts in every clock (563 mV); with P3 delayed the excursion is
3.2 mV.

## Use

We need ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 kit under `PDK_ROOT` and the
project's sign-off tool `signoff`, which runs every bench at the locked corners and judges each
figure against the specification. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the streams and the sequencer, and runs the tone bench at the typical corner; about 17 to 25 minutes, with no output until the run ends |
| `make check` | the tests: pytest on the model and the measurements, then `signoff run` on each configuration in `signoff/`; about 55 minutes on 8 cores |
| `make plots` | installs matplotlib and remakes every committed PNG from a signoff run's waves (`RUN=build/signoff/recsdac`) |
| `make crossings` | the block benches at the crossings outside the locked corners and a short EN pulse, recorded in doc/crossings.rst; not part of CI |

`.ci/run` prints `signoff/pending` and then runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `recsdac.sp` the analog top |
| `rtl/` | the wake-up sequencer and its build |
| `benches/` | ngspice decks of the specification's rows, and the measurements they call |
| `model/` | the modulator that writes the bench streams |
| `signoff/` | the configurations (recsdac, and core of kind analog), the locked limits and the open items |
| `crossings/` | the crossing configurations and the script that writes doc/crossings.rst |
| `doc/` | design review, design failures, crossings, plots |
| `tests/` | pytest tests, planted faults |
