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

All figures are from the schematic (no block is drawn yet), simulated in ngspice 45 by
`signoff run signoff/recsdac.toml` in the CI run of this revision, at the corners the locked limits
name (tt, ss_cold, ss_hot, ff_hot). The worst corner is given. Rows marked open are listed in
`signoff/pending` with their reason.

| Row | Limit | Worst figure | Corner | State |
|---|---|---|---|---|
ROWS

Not run yet: the Python model (model_sndr, model_noise), the sequencer's self-checking bench and
reset test, its OpenROAD flow, the core layout and its extraction, and the crossing runs outside the
locked corners. Each is listed in `signoff/pending`.

## Simulation cost

COST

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
