Calibration range and resolution
================================

Two pending rows of the calibration, calibration_offset_range and
estimator_beside_threshold, come from stage 6's readings. This page keeps the
design attempts made on them. Every figure comes from the numpy twin of the
stage equations and of the engine's estimator (no transistor or model run),
printed by ``python3 doc/calibration_attempts.py``.

Stage 6's readings
------------------

While stage 6 is measured, stages 1 to 5 pass, and its four settings give
only two flash inputs, s + h and s - h. Here h is 1.4 flash steps (1.386 with
the OTA gains of the test pipeline) and s is the input plus the offsets that
the passing stages and stage 6 add. The flash has thresholds at -1, 0 and +1
step and open outer bins. A triangle of exactly one step averages a reading
exactly while it lies within 1.5 steps of zero, and a reading beyond that
falls wholly into an outer bin, whose mean reads 1.5 steps whatever the real
value. Both levels are therefore resolved only while s stays within 0.1 step
(25 mV at the flash input). The residue range gives the same bound, because
s + h and half a step of triangle must stay within Vref (2 steps).

The pair of stage 6 always spans its DAC step, 2.8 steps, inside a band of
3 steps, so no choice of triangle or order inside the engine's four settings
widens that bound.

Clipped-pair rule
-----------------

The estimator keeps the design step (2.8 steps) for a stage-6 pair whose
upper reading sums to the centre of the top flash bin (1.5 steps) or whose
lower reading sums to the centre of the bottom one, since every reading of
that setting was then clipped. A clipped pair otherwise falls short by the
reading's distance beyond 1.5 steps, which nothing in the readings measures.
The rule acts on stage 6 alone, because the stages in front are read through
the whole back end.

.. list-table:: Worst step register error in flash steps, and worst relative error
   :header-rows: 1

   * - Case
     - Before
     - With the rule
   * - Offsets of 3 sigma of one sign in all six stages
     - 45.6 steps, 24.6%
     - 11.9 steps, 7.1%
   * - Readings 1.25 mV inside a flash threshold
     - 16.8 steps, 9.8%
     - 2.92 steps, 1.6%
   * - Offset cases of the pipeline tests, worst of eight
     - 3.64 steps, 3.3%
     - 2.74 steps, 1.7%
   * - 200 random offset draws, relative error at the 95th percentile and
       at worst
     - 3.7% and 7.6%
     - 2.3% and 4.0%

The draws take each OTA offset with a sigma of 3.19 mV, clipped at 3 sigma,
and OTA gains of 46 to 54 dB. In 131 of them at least one stage-6 setting
was clipped. The worst DNL of the draws moved from 0.40 to 0.41 LSB. In the
logic bench the falling set's worst register ratio error fell from 0.047 to
0.027, and the model bench at tt gave the same figures as before.

calibration_offset_range
------------------------

With offsets of 3 sigma (9.6 mV) of one sign in all six OTAs, stage 6's
residue reaches 0.628 V during its own measurement and 0.607 V while stage 5
is measured, against Vref of 0.5 V.

.. list-table::
   :header-rows: 1
   :widths: 22 34 18 26

   * - Attempt
     - Change
     - Figures
     - Verdict
   * - Triangle amplitude
     - 0, 0.5, 0.75 and 1.25 flash steps instead of one
     - residue 0.514, 0.571, 0.599 and 0.656 V
     - Out of reach. The offsets alone put the d = 0 residue at 0.514 V, and
       a triangle under one step leaves the readings unresolved (D6 off by
       0.78 step at 0 and 0.5 step without the rule).
   * - Forced codes in front
     - stages 4 and 5 in each of pass, the four calibration settings and the
       three forced decisions while stage 6 is measured (64 settings)
     - best residue 0.623 V
     - Out of reach. Every setting adds its own stage's offset, calibration
       settings shift by 1.4 steps and forced ones multiply by 2.4, so none
       moves the readings by the half step needed.
   * - Pass-referenced half steps
     - 64 conversions with the measured stage in pass choose the side of
       zero away from the offset, and each step is twice the half step
       between the pass reading and the setting on that side
     - residue 0.385 V, worst step error 3.2%, but 4.5% on the pipeline
       tests' offset cases and 3.7% beside a threshold
     - Meets the residue bound in the twin only. The half step doubles the
       triangle's errors, a step is true only while the taps sit exactly
       halfway to the references (1% off with a 0.505 V reference), and the
       engine would need a fifth setting and a decision inside a stage's
       measurement, which the logic bench's booking check does not accept.
       Not made.

The row stays unmet at 0.628 V. The clipped-pair rule does not change any
residue.

estimator_beside_threshold
--------------------------

The test places the sign-0, d = 0 reading of each stage 1.25 mV inside its
nearest flash threshold and bounds every step register to 0.05 step of its
exact value. For stage 6 the nearest threshold is 0.4 step from the reading,
so the input sits near -0.10 V, and the readings are at +1.005 and -1.767
steps (+0.995 and -1.777 for the other side). The lower one is clipped, D6
came out 0.272 step short and the error carried into every stage in front
(16.8 steps on D1). The triangle is one flash step, so the earlier reason, a
0.5 LSB triangle that left the other reading mid-bin, no longer holds.

.. list-table::
   :header-rows: 1
   :widths: 22 34 18 26

   * - Attempt
     - Change
     - Figures
     - Verdict
   * - Triangle amplitude
     - 1.25, 1.5 and 2 flash steps
     - worst step error 2.16, 2.14 and 23.9 steps, residue 0.586, 0.614 and
       0.671 V
     - Out of reach. The readings stay clipped up to 1.5 steps, and every
       wider triangle takes the residue past Vref.
   * - More of the triangle
     - 64 pairs over a period of 128 conversions, and 256 pairs over 256
     - 2.93 and 2.65 steps
     - Out of reach. Clipping does not average out.
   * - Estimator rejecting clipped readings
     - the clipped-pair rule above
     - 2.92 steps (D1, 1.4%), D6 0.028 step
     - Kept in the engine. It removes the clipping error, and the bound is
       still missed.
   * - Pass-referenced half steps
     - as for calibration_offset_range
     - 7.18 steps
     - Worse, because the half step doubles the triangle's errors.

With no reading placed beside a threshold the same pipeline calibrates D1
to 0.878 step of its exact value. The bound of 0.05 step is 0.024% of D1,
and a relative error of D6 carries into every step in front. A mean of 64
readings of one-step bins moves in steps of 1/64 step, which is 0.56% of D6,
and the triangle gives D6 only to about 1.5% (0.040 step). No estimator on
these readings meets the bound, and the test stays an expected failure at
2.92 steps.
