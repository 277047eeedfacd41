Design failures
===============

Each failure met while building the first transistor cut, with its cause and the fix that is now in
the design. Figures are from schematic simulations at the corner named.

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

Op-amp, track-and-hold and filter
---------------------------------

- **Follower 5 mV off at a 2.334 V input, ss_hot at 3.0 V.** When the PMOS pair turns off the
  summing circuit carries twice the current, and its top mirror and PMOS cascode went into triode.
  We widened the top mirror (W/L 10) and the cascodes (W/L 20) and narrowed the output devices. The
  error is now under 0.1 mV up to 2.4 V.
- **Follower noise dominated by flicker** of the summing circuit's NMOS current sources, 123 nV/rtHz
  each at 100 Hz. The NMOS bias mirrors went from 6 to 12 um long, and follower noise at tt fell from
  9.7 to 7.9 uV.
- **Phase margin of 59.7 deg at ff_hot** with 2 pF Miller capacitors. They are now 2.4 pF each,
  which gives at least 63.1 deg.
- **Wake-up excursion of 15 to 19 mV** with only the OUTP-OUTN switch. The followers ramp from the
  rail to VCM at unequal rates (up to 56 mV apart), and the op-amp outputs are too stiff for the
  switch to even that out. The op-amp outputs now park at VSS in power-down, and the filter's middle
  and input nodes are joined too while hold_cm is high.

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
- **Sallen-Key loop margin read a turn off.** The section's capacitive feed-forward makes the
  unwrapped phase step by a full turn, so the loops bench reduces the phase at crossover to one turn.
