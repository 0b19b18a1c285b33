Sensitivity estimate
====================

The sensitivity of coral-rx is a model figure. A bit error rate of 10^-12 can't be counted in
any simulation, and ngspice has no periodic noise analysis and keeps its devices silent in
transient, so we carry a long PRBS31 record through the Python model of the chain and take
Gaussian statistics over the decision levels that the record produces. The model's
parameters come from the model bench of signoff/coral_rx.toml, which fits them at each
corner to simulations of the blocks (the extracted core with the bias block, the offset sinks
and the output buffer as schematic) and checks the fitted chain against the transistor chain.

Method
------

- The record is 2^20 bits of PRBS31 (x^31 + x^28 + 1) at 1.25 Gb/s, 8 samples a bit, as NRZ
  photocurrent around its average. The offset loop removes the average, so the model's
  response, high-pass corner included, is applied to the record in the frequency domain with
  the record taken as periodic.
- The noise is the fitted input-referred spectrum S0 + S1/f + S2 f^2, filtered by the model's
  response and integrated from 1 kHz to 100 GHz at the output. The spectrum is fitted to the
  chain's ``.noise`` from 1 MHz to 1 GHz, so past 1 GHz it is the S2 f^2 term carried on.
  The model bench checks that extrapolation against the chain's own ``.noise`` from 1 MHz to
  20 GHz (table below).
- At each of the eight sampling phases we find the peak-to-peak photocurrent (the optical
  modulation amplitude, as current) at which the mean over every bit of the Gaussian tail
  beyond its own ISI-included level is 10^-12, and keep the best phase. For a clean eye this
  is 2 x 7.03 x the input-referred sigma.
- A second column moves the decision threshold by three sigma of the offset integrator's
  input offset, which the loop leaves at the output, and keeps the worse sign.
- A seeded Gaussian record with the same spectrum, filtered by the model, is added to the
  levels at the amplitude for 10^-3, and the counted error rate checks the statistics.

Results
-------

We ran ``make sensitivity`` on commit 5301010, with the trim codes of the trim search (slow
0001, typical 0011, fast 0011). It runs the model bench at the four locked corners, all at
zero average photocurrent, and writes build/sensitivity/table.rst. The last column is the
earlier run on commit 4ad7b9e, with the earlier codes (slow 1001, typical 1010, fast 1011).

.. list-table::
   :header-rows: 1

   * - Corner
     - OMA at 10^-12
     - With 3 sigma offset
     - Input noise, whole band
     - Noise-free eye
     - Counted BER at the 10^-3 amplitude
     - OMA at 10^-12, earlier codes
   * - tt
     - 5.53 uA pp
     - 8.94 uA pp
     - 397.9 nA
     - 90.5 %
     - 0.98e-3
     - 5.01 uA pp
   * - ss_hot
     - 5.43 uA pp
     - 8.16 uA pp
     - 390.7 nA
     - 90.1 %
     - 1.00e-3
     - 4.87 uA pp
   * - ff_cold
     - 5.70 uA pp
     - 9.52 uA pp
     - 406.1 nA
     - 93.5 %
     - 0.99e-3
     - 5.20 uA pp
   * - ss_cold
     - 4.68 uA pp
     - 7.41 uA pp
     - 336.7 nA
     - 89.3 %
     - 1.01e-3
     - 4.18 uA pp

The noise-free eye is the smallest decision level over the mean level at the chosen phase.
The searched codes widen the bandwidth by 200 MHz to 340 MHz and cost 10 % to 12 % of
sensitivity, because Re at 286 Ohm lowers the equalizer's DC gain and the wider response
carries more of the input capacitance's f^2 noise. The whole-band noise of the model agrees
with the chain's own ``.noise`` within 8 % (same run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 1 MHz to 20 GHz
     - Chain, 1 MHz to 20 GHz
     - Model, 1 MHz to 1 GHz
     - Chain, 1 MHz to 1 GHz
   * - tt
     - 396.6 nA
     - 416.1 nA
     - 243.8 nA
     - 246.0 nA
   * - ss_hot
     - 389.4 nA
     - 418.4 nA
     - 258.4 nA
     - 266.4 nA
   * - ff_cold
     - 404.5 nA
     - 389.0 nA
     - 215.6 nA
     - 212.1 nA
   * - ss_cold
     - 335.5 nA
     - 362.5 nA
     - 213.7 nA
     - 218.8 nA

Observations
------------

- The worst corner is ff_cold at 5.70 uA pp, where the resistors are low and the midband
  transimpedance is lowest. ss_cold is best, because its noise is lowest.
- About 60 % of the noise power at the decision point lies above 1 GHz. The f^2 term
  (the input capacitance against the amplifier's voltage noise) keeps rising there while the
  equalizer still lifts the response. The limiting post-amplifier's own bandwidth would cut
  some of it, and it is not in the estimate.
- The integrator's offset (sigma 1.5 mV to 1.6 mV) stands at the output, and at three sigma it
  costs about 50 % to 67 % more amplitude. The estimate assumes no offset correction after the
  output.

Limits of the estimate
----------------------

- The figures are from the model, not from transistors, and hold at zero average
  photocurrent. The photodiode's own shot noise and the laser's intensity noise are not
  included.
- The 1/f term below 1 MHz is carried on from the fit as well, because the chain's
  ``.noise`` starts at 1 MHz. It adds about 30 nA in quadrature between 1 kHz and 1 MHz.
- The record starts from a mixed PRBS31 state. In the first 10^6 bits after the all-ones
  state the share of ones over a few thousand bits falls to 28 %, and the offset loop turns
  that into baseline wander. We ran that record once at ss_cold with the earlier codes, and it needed 4.69 uA pp
  instead of 4.18 uA pp. That stretch weighs far less in a whole PRBS31 period.
