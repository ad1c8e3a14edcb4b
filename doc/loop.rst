Loop coefficients
=================

Siclide is a second-order single-bit modulator run in sliding mode, as in Yu and Tseng, "Extending the
Stable Input Range of a Single-Bit Sigma-Delta Modulator with a Saturation Element", sections II to IV.
We work in normalised units: the input r is the differential input over 1.0 V, the DAC level is y = ±1
(±1.0 V differential) and Ts = 250 ns.

State equations
---------------

.. code-block:: text

   x1' = a (r - y)
   u   = r + x1
   v   = u - y - d dz(u),   dz(u) = u - U sign(u) for |u| > U, else 0
   e'  = k v
   y[n] = sign(e(n Ts) - c y[n-1]),  applied from n Ts + Ts/2

The first integrator sees only the input and its DAC, so the bit-stream mean follows r whatever the
second integrator and the clamp do. The second integrator sums r, x1, its DAC and the clamp current.

Loop filter
-----------

Inside the dead zone (d dz = 0) the comparator decides on q = e - c y. In the Laplace domain

.. code-block:: text

   X1 = (a/s) (R - Y)
   E  = (k/s) (R + X1 - Y)
   Q  = (k/s + k a/s^2) R - (c + k/s + k a/s^2) Y

so the loop filter seen from the DAC is

.. code-block:: text

   W(s) = c + k/s + k a/s^2 = (c s^2 + k s + k a) / s^2

Its numerator is Hurwitz exactly when c, k and a are positive, which is the existence condition of the
sliding mode. The filter of the alternative topology is

.. code-block:: text

   H(s) = s W(s)/k - 1 = (c/k) s + a/s

and u = r + x1 is the signal whose magnitude must stay below about 1 for the sliding mode to be stable.
The clamp acts on exactly this signal. Beyond ±U it feeds d (u - U sign u) back into the second
integrator's input, which pulls u back towards the range, and inside the range it is absent, so the
noise transfer function is untouched in normal operation.

Half-period delay
-----------------

The StrongARM decides on the CLK rising edge and the retiming flip-flop applies the bit on the falling
edge, so every DAC pulse starts Ts/2 late. With Ts = 1 the sampled pulse responses of the two
integrators become

.. code-block:: text

   1/s    :  0.5, 1, 1, 1, ...            = (0.5 z^-1 + 0.5 z^-2) / (1 - z^-1)
   1/s^2  :  0.125, 1, 2, 3, ...          = 0.125 z^-1 + z^-2 / (1 - z^-1)^2

and the direct term adds c z^-1, because the comparator subtracts the bit that was decided one clock
earlier. The characteristic polynomial of the sampled loop is

.. code-block:: text

   (1 - z^-1)^2 + k (0.5 z^-1 - 0.5 z^-3) + k a (0.125 z^-1 (1 - z^-1)^2 + z^-2) + c z^-1 (1 - z^-1)^2

With k Ts = 1 and a Ts = 0.4 it is

.. code-block:: text

   c = 0    :  1 - 1.45 z^-1 + 1.30 z^-2 - 0.45 z^-3     poles 0.56 and 0.44 ± j 0.78 (|p| = 0.89)
   c = 0.4  :  1 - 1.05 z^-1 + 0.50 z^-2 - 0.05 z^-3     poles 0.13 and 0.46 ± j 0.41 (|p| = 0.62)

Without c the delayed loop is close to oscillation; with c = 0.4 its poles sit well inside the unit
circle and the noise transfer function keeps its two zeros at DC. The circuit uses c = 0.45, which the
model's runs over the corners chose (``doc/model.rst``), because the OTAs' lags add to the delay of
this ideal loop. The term c is a ratio of two
resistors at the comparator input, so it does not move with the RC spread of the corners, as a
series-R zero in the second integrator would.

Scaling
-------

We choose x1 = 1 for 0.5 V differential at the first integrator and e = 1 for 0.09 V differential at
the second. A behavioural run of these equations (32 steps a clock, 4000 clocks) gives, at a 0.9 FS DC
input, a peak \|u\| of 1.28 and a peak \|e\| of 3.5 units, and at 0.95 FS a peak \|e\| of 5.3 units. The plan's
wider sweep over the RC spread gave up to 6.5 units of e, which is the swing that the second integrator
is sized for.

Component values
----------------

.. list-table::
   :header-rows: 1

   * - coefficient
     - relation
     - values
   * - a Ts = 0.4
     - a = 2 / (R1 C1), with the factor 2 from the 0.5 V unit of x1
     - R1 = 100 k (input and DAC), C1 = 12.5 pF a side at code 6.4, tuned
   * - k Ts = 1
     - k = 1 V / (R2 C2 · 0.09 V)
     - R2 = 500 k (input and DAC), C2 = 5.6 pF a side at code 6.4, tuned
   * - x1 into the second integrator
     - 0.5 V per unit through R2 / 2 gives the same current as 1 V through R2
     - 250 k
   * - c = 0.45
     - c · 0.09 V / 1.0 V = Ra / Rb at the comparator's summing divider
     - Ra / Rb = 0.0405, 18 k from X2 and 444 k from the third DAC selector
   * - U = 1.3
     - the clamp's divider forms u/3 (R from X1, 2R from the input), so the pairs turn on at U/3 V
     - 0.43 V differential, from a ladder on the references
   * - d = 1
     - d (\|u\| - U) × 0.5 V / 500 k per side, the weight of the other inputs of the second integrator
     - 1 uA per unit per side

The references and the input share one 1.0 V scale, so U and the DAC level track each other, and the
coefficients depend only on resistor ratios except a and k, which move with the absolute RC product
(a Ts from 0.29 to 0.48 over the corners at a fixed C1). Both capacitors therefore follow
C(code) = C (0.70 + 0.0467 code), and the tune cell chooses the code at every wake-up so that a Ts
stays near 0.377 and k Ts near 1 (README, "Tuning"). The law spans RC spreads of 0.71 to 1.43 of tt,
which covers the lowest RC, about 0.74 of tt at -40 C.

Comparator offset
-----------------

The comparator decides on e - c y plus its own offset Vos, referred to its input pins (X2P - X2N).
Inside the loop the offset enters where the quantization error does, so with ideal integrators it
leaves the mean untouched. With finite OTA gains A1 and A2 we solve the loop at DC in the dead zone.
The first integrator's summing node sits at (r - y)/2 V and the second one's at v/4 V, so

.. code-block:: text

   x1 = A1 (r - y)
   e  = A2 v / (4 · 0.09 V) = 2.78 A2 v,   v = r + x1 - y = (1 + A1)(r - y)

and the comparator holds the mean of e - c y + Vos / 0.09 V near zero. The error of the mean is then

.. code-block:: text

   r - y = (c y - Vos / 0.09 V) / (2.78 A2 (1 + A1)),   so   dy / dVos = 1 / (0.25 V · A2 (1 + A1))

The gains were taken from an AC run of each OTA in place at 10 Hz, with the operating point, loads
and fixtures of the stability benches (a one-off deck run through ``signoff sim`` on 2026-12-23, not
kept in the project, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - A1 (dB)
     - A2 (dB)
   * - tt
     - 73.6
     - 72.3
   * - ss_cold
     - 74.5
     - 73.1
   * - ss_hot
     - 72.5
     - 71.2
   * - ff_hot
     - 72.5
     - 71.0

At the lowest gains (ff_hot) one volt of offset moves the mean by 2.7e-7 FS. Giving the offset a tenth
of the 1% FS accuracy row would allow 3.7 kV, so the mean sets no bound on any offset that the
comparator can have. The same DC solution shows where the offset goes instead: the mean of e moves by
Vos / 0.09 V units, and the second integrator's outputs carry that shift on top of their swing. We
allow the offset a tenth of the 6.5 units of e for which the second integrator is sized, 0.65 units,
which gives the limit

.. code-block:: text

   |Vos| <= 58 mV at X2P - X2N

The comparator bench finds the offset by bisection. Edge 2 follows a +1 decision and edge 4 a -1
decision, each is searched for the differential at which the latch flips (ten steps over 48 mV), and
the offset is the mean of the two flips, so the DAC term of 40.7 mV cancels. The 1 mV resolve-time
edges are then placed about the comparator's own threshold.

Over the 8 fixed-seed mismatch samples at tt the offset is 0.96, 6.49, 2.04, -1.80, -2.48, 5.18,
-1.52 and -0.84 mV (sigma 3.4 mV), against the 58 mV limit (``signoff sim signoff/siclide.toml comp
--corner tt``, which runs the row's 8 samples, 2026-12-23, schematic, c = 0.45). The nominal comparator is symmetric and reads 0.
