Sensitivity estimate
====================

The sensitivity of coral-rx is a model figure. A bit error rate of 10^-12 can't be counted in
any simulation, and ngspice has no periodic noise analysis and keeps its devices silent in
transient, so we carry a long PRBS31 record through the Python model of the chain and take
Gaussian statistics over the decision levels that the record produces. The model's
parameters come from the model bench of signoff/coral_rx.toml, which fits them at each
corner to simulations of the blocks (the core's extraction with wire resistance, with the bias block, the offset sinks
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

We ran ``make sensitivity`` on commit 3543c72 (its uncommitted changes were comments and
documents only), with the trim codes of the search on the extraction with wire resistance
(slow 1110, typical 1110, fast 1001), the photodiode and its twin on pdb and the project's
extraction of the core with wire resistance. It runs the model bench at the four locked
corners, all at zero average photocurrent, and writes build/sensitivity/table.rst. The last
column is the earlier run on commit d8caae5, on the capacitance-only extraction with the
earlier slow code 1001 and the photodiodes returned to ground.

.. list-table::
   :header-rows: 1

   * - Corner
     - OMA at 10^-12
     - With 3 sigma offset
     - Input noise, whole band
     - Noise-free eye
     - Counted BER at the 10^-3 amplitude
     - OMA at 10^-12, earlier run
   * - tt
     - 4.81 uA pp
     - 7.74 uA pp
     - 341.0 nA
     - 94.7 %
     - 0.99e-3
     - 4.78 uA pp
   * - ss_hot
     - 4.87 uA pp
     - 7.14 uA pp
     - 350.0 nA
     - 92.0 %
     - 1.01e-3
     - 4.93 uA pp
   * - ff_cold
     - 4.86 uA pp
     - 8.52 uA pp
     - 337.8 nA
     - 92.6 %
     - 1.01e-3
     - 4.72 uA pp
   * - ss_cold
     - 4.23 uA pp
     - 6.49 uA pp
     - 303.9 nA
     - 89.5 %
     - 1.02e-3
     - 4.24 uA pp

The noise-free eye is the smallest decision level over the mean level at the chosen phase.
The wire resistance of the core costs 3 % of sensitivity at ff_cold and next to nothing at
the other corners, where the gate contacts at both finger ends won back most of it. The
whole-band noise of the model agrees with the chain's own ``.noise`` within 5 % (same run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 1 MHz to 20 GHz
     - Chain, 1 MHz to 20 GHz
     - Model, 1 MHz to 1 GHz
     - Chain, 1 MHz to 1 GHz
   * - tt
     - 339.6 nA
     - 356.4 nA
     - 225.6 nA
     - 230.4 nA
   * - ss_hot
     - 349.0 nA
     - 362.2 nA
     - 246.0 nA
     - 252.8 nA
   * - ff_cold
     - 336.1 nA
     - 351.0 nA
     - 204.4 nA
     - 205.8 nA
   * - ss_cold
     - 302.8 nA
     - 315.6 nA
     - 205.3 nA
     - 210.6 nA

Observations
------------

- The worst corner is ss_hot at 4.87 uA pp, where the noise is highest. ss_cold is best,
  because its noise is lowest and its transimpedance highest.
- About 60 % of the noise power at the decision point lies above 1 GHz. The f^2 term
  (the input capacitance against the amplifier's voltage noise) keeps rising there while the
  equalizer still lifts the response. The limiting post-amplifier's own bandwidth would cut
  some of it, and it is not in the estimate.
- The integrator's offset (sigma 1.5 mV to 1.6 mV) stands at the output, and at three sigma it
  costs about 47 % to 75 % more amplitude. The estimate assumes no offset correction after the
  output.

Receiver with the post-amplifier
--------------------------------

``make sensitivity`` also fits the receiver's model (bench model of signoff/coral_la.toml, at
each locked corner) and carries the same PRBS31 record through the front end, the
post-amplifier's linear response and its tanh limiter (``python3 -m model.la_sensitivity``).
The post-amplifier's input noise is added, referred through the front end's transimpedance,
and three sigma of its residual output offset moves the decision threshold. Run on commit
a944719 (its uncommitted changes were documents only), as peak-to-peak photocurrent:

.. list-table::
   :header-rows: 1

   * - Corner
     - Front end, OMA at 10^-12
     - Front end, with 3 sigma offset
     - Receiver, OMA at 10^-12
     - Receiver, with 3 sigma offset
     - Receiver noise, whole band
     - Counted BER at the 10^-3 amplitude
   * - tt
     - 4.81 uA
     - 7.74 uA
     - 4.32 uA
     - 4.32 uA
     - 296.3 nA
     - 1.00e-3
   * - ss_hot
     - 4.87 uA
     - 7.14 uA
     - 4.63 uA
     - 4.63 uA
     - 326.9 nA
     - 1.00e-3
   * - ff_cold
     - 4.86 uA
     - 8.52 uA
     - 4.21 uA
     - 4.22 uA
     - 274.2 nA
     - 0.995e-3
   * - ss_cold
     - 4.23 uA
     - 6.49 uA
     - 4.32 uA
     - 4.32 uA
     - 301.6 nA
     - 0.994e-3

The receiver needs less light than the front end alone. The post-amplifier's own bandwidth
(about 2 GHz) cuts the front end's noise above 1 GHz, and its AC coupling takes the front end's
offset away from the decision point, which the front end alone would carry. Its own residual
offset, 3 sigma of about 10 mV at a 550 mV swing, moves the threshold by a negligible share
of the signal.

Limits of the estimate
----------------------

- The figures are from the model, not from transistors, and hold at zero average
  photocurrent. The photodiode's own shot noise and the laser's intensity noise are not
  included.
- The 1/f term below 1 MHz is carried on from the fit as well, because the chain's
  ``.noise`` starts at 1 MHz. It adds about 30 nA in quadrature between 1 kHz and 1 MHz.
- The record starts from a mixed PRBS31 state. In the first 10^6 bits after the all-ones
  state the share of ones over a few thousand bits falls to 28 %, and the offset loop turns
  that into baseline wander. We ran that record once at ss_cold with the codes of an earlier
  design, and it needed 4.69 uA pp instead of 4.18 uA pp. That stretch weighs far less in a whole PRBS31 period.
