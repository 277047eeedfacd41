# recsdac

recsdac is the analog output stage of the 24-bit audio DAC of an automotive infotainment SoC, a
hard macro in IHP SG13G2. It takes a 30-element thermometer stream at 6.144 MHz and drives a
20 kOhm, 5 pF load on each side with 2.828 Vpp differential. A switched-capacitor DAC returns to
zero in every clock. A track-and-hold takes the DAC output only after a deglitching delay (P3), so
the two Sallen-Key sections that follow see a clean staircase and never the reset.

```
 D[29:0] CLK EN RST_N (VDDD)                      BIAS_REQ --> SoC reference --> IBIAS
    |     |    |                                      ^
    |     |  sequencer (RTL) --bias_en clk_en hold_cm-+
    v     v                                           v
 clkgen: gated level shifters, P1 P1D P2 P2D, P3 -----+
    |  bits            | phases                       |
    v                  v                              v
 scdac: 30 units + C2 + core(OTA, CMFB) --vdac--> th: core(TG) + C3 + follower --> sk --> OUTP/OUTN
```

Every device on VDDA (3.0 to 3.6 V) is an sg13_hv transistor, a cap_cmim or an rhigh resistor.
The logic supply VDDD is 1.08 to 1.32 V. The design follows "Low Noise Output Stage for
Oversampling Audio DAC" (Park et al.), whose deglitching period it adopts.

## Results

All figures are from the schematic (no block is drawn yet), simulated in ngspice 45 at the corners
that the locked limits name (tt, ss_cold, ss_hot, ff_hot), and the worst corner is given. They come
from the CI run of this revision's circuits (`.ci/run` on a clean clone, commit "Wake run ends at
16 us"), with one exception: that run stopped the noise bench at ss_cold after its 5 minutes, so
the noise figure there comes from `signoff sim signoff/recsdac.toml noise --corner ss_cold` after
the bench's time was raised. Rows marked open are listed in `signoff/pending` with their reason.

| Row | Limit | Worst figure | Corner | State |
|---|---|---|---|---|
| tone_amplitude | 2.75 to 2.90 Vpp | 2.800 Vpp | tt | met |
| tone_fit | at most -40 dB | -50.5 dB | tt | met |
| fullscale_step | 1.62 to 1.72 V | 1.651 V | ss_cold | met |
| glitch_deglitched | at most 10 mV | 4.83 mV | tt | met |
| glitch_aligned | at least 100 mV | 325 mV | tt | met |
| settle | at most 0.1 % | 0.173 % | ff_hot | open (0.086 % tt, 0.048 % ss_cold, 0.047 % ss_hot) |
| noise (estimate) | at most 30 uVrms | 22.9 uVrms | ss_hot | met |
| noise_stretch (estimate) | at most 20 uVrms | 22.9 uVrms | ss_hot | stretch, missed at ss_hot and ff_hot |
| pm_ota | at least 55 deg | 71.7 deg | ss_cold | met |
| pm_ota_cm | at least 55 deg | 88.6 deg | tt | met |
| pm_follower | at least 55 deg | 56.4 deg | ff_hot | met |
| pm_filter | at least 55 deg | 64.6 deg | ff_hot | met |
| wake_time | at most 20 us | 12.8 us in the mismatch samples, 0 us nominal | tt sample 1 | met |
| wake_excursion | at most 5 mV | 0.0037 mV | ff_hot | met by value, see below |
| wake_excursion_mismatch | at most 5 mV | 9.39 mV | tt sample 1 | open (2.80 to 9.39 mV over 5 samples) |
| pd_current | at most 2 uA | 2.34 uA | ff_hot | open (VDDD 2.08 uA, VDDA 0.25 uA) |
| active_power | at most 16 mW | 13.6 mW | tt | met |
| rewake_time (own row) | at most 20 us | 0 us | all four | met |
| rewake_excursion (own row) | at most 5 mV | 0.000004 mV | ff_hot | met |

The settle row is met at three corners since the hold followers run their input stage at twice the
current. At ff_hot they still slew through the first track after the full-scale step, and their
input charge moves the OTA output by about 3 mV at the end of it.

The two rewake rows are the project's own. The `rewake` bench holds a 1.42 V differential peak,
takes the followers and filter through SLEEP (8 clocks) and OFF (15 clocks) and wakes them again,
with the sequencer's timing written as sources. A copy of the filter without its middle and input
joins read 4.65 mV at tt and 37.9 mV at ss_cold in the same bench (`signoff sim`, schematic).

At code 15 the nominal chain is exactly symmetric, so the nominal wake runs show no differential at
all, and signoff would take the microvolt excursion for a unit slip without the bench's
`as_printed`. The wake itself is seen in the five mismatch samples: the outputs rise together
while they are joined, and after the release near 11.3 us they settle to their offset. The noise
row is an estimate: `.noise` of the followers and filter, plus the sampled part (kT/C of the array,
C2 and C3 and the OTA's wide-band noise, scaled by 1/128, and its in-band noise unscaled). The
noise bench reaches its operating point only after gmin and source stepping.

Not run yet: the Python model (model_sndr, model_noise), the sequencer's self-checking bench and
reset test, its OpenROAD flow, the core layout and its extraction, and the crossing runs outside the
locked corners. Each is listed in `signoff/pending`.

## Simulation cost

The whole chain has about 1,050 sg13_hv transistors and takes about 990 time points a clock at tt.
The clock generator with its 30 data shifters takes 880 of them on its own, because its inverter
and shifter transitions follow one another in every clock and each is resolved to reltol 1e-4.
In the CI run of this revision, with eight runs sharing eight cores, one simulated microsecond
cost 230 to 260 s of one core: the 7.5 us step deck took 29 to 32 minutes at each corner, the
16 us tone 69 minutes and the 16 us wake run at ss_hot 53 minutes. That is about ten times the 25 s
that the plan assumed, and two to three times what an earlier revision measured on another
machine. CI took about 137 minutes on eight cores against a target of 30 minutes. The wake run was
cut from 24 to 16 us for this, and the nine wake runs still set the time, because signoff starts
them after the tone, step and block benches.

The whole-chain decks use the KLU solver, which gave the same full-scale figure to six digits with
about a fifth less CPU in a 2 us cut of the step deck at tt. They keep gear at reltol 1e-4 and set
`xtrtol=7`, because ngspice otherwise cuts trtol to 1 for the XSPICE stream and bridge devices.
Every looser setting that was tried stopped with 'timestep too small' within 5 us.

![Differential output for a 0 dBFS 20 kHz tone](doc/tone.png)
![Held output at code 24 with and without the deglitching delay](doc/glitch.png)

Both plots are made by `doc/plots.py` from the tone, glitch and glitch_aligned runs at tt (schematic)
of the CI run of this revision. Without the delay the hold gates follow the return-to-zero output
and the held value drops by 257 mV in every clock; with P3 delayed the excursion is 5 mV.

## Use

We need ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 kit under `PDK_ROOT` and the
project's sign-off tool `signoff`, which runs every bench at the locked corners and judges each
figure against the specification. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the streams and the sequencer, and runs the tone bench at the typical corner |
| `make check` | the tests: pytest on the model and the measurements, then `signoff run` on each configuration in `signoff/` |

`.ci/run` prints `signoff/pending` and then runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `recsdac.sp` the analog top |
| `rtl/` | the wake-up sequencer and its build |
| `benches/` | ngspice decks of the specification's rows, and the measurements they call |
| `model/` | the modulator that writes the bench streams |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | design review, design failures |
| `tests/` | pytest tests, planted faults |
