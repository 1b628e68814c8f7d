Ring study
==========

The study shows how far a row of switching sg13g2_IOPadOut30mA outputs moves
the I/O ring, following the SSTL noise-simulation reference text (Spiceguy.net,
"Signal Integrity: SSTL Buffer Noise Simulations", sections 1 and 2). You run it
with ``make study``; ``build/report/study.txt`` holds its tables and text
histograms, and gnuplot draws its plots into ``build/report/``.

The ring
--------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Switching cell
     - sg13g2_IOPadOut30mA from the kit netlist, N = 1, 2, 4, 6, 8, 12, 16
   * - Quiet output
     - one more sg13g2_IOPadOut30mA held low, in the middle of the row
   * - Supply pads
     - sg13g2_IOPadIOVdd and sg13g2_IOPadIOVss at each end of the row
   * - Package
     - 5.3 nH per supply pin to an ideal board supply; core VDD and VSS ideal
   * - Ring
     - 19.6 mOhm per pitch on IOVDD and 17.6 mOhm on IOVSS, no inductance
   * - Load per output
     - 43 ohm series, an ideal 50 ohm line of 0.5 ns, 10 pF
   * - Trials
     - each driver's edge delayed by a uniform draw of 0 ps to 100 ps
   * - Edges
     - all falling (ground bounce), then all rising (supply droop)

The ring resistance is TopMetal2 alone: 11 mOhm per square (RSTM2, target,
SG13G2 Process Specification Rev. 1.2, section 2.13 "Resistances, Line Width
Deltas, Temperature Coefficients") over the TopMetal2 width of each rail in
the kit's LEF of sg13g2_IOPadOut30mA (45 um of IOVDD, 50 um of IOVSS) and the
80 um pad pitch. The metals below it would lower the resistance further.

A series inductance per pitch stops ngspice-45 with "Timestep too small", so
the ring is resistive. Where a damped ring of 50 pH per pitch does run (N = 16,
typ, falling), the resistive ring gave 1.4% less bounce and 2.3% less
quiet-line peak in a review's runs. The decks run at reltol 1e-4 with 100
Newton iterations per time point. Under every option set tried so far, some
ring of the CI sample or of its planted fault stopped with "Timestep too small"
at the min corner, so the study is not yet part of signoff
(``signoff/pending``, ``study:convergence``).

What is measured
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Ground bounce (B, falling)
     - peak of the on-die IOVSS at the quiet driver against board ground
   * - Supply droop (B, rising)
     - peak of board IOVDD less the on-die IOVDD at the quiet driver
   * - Quiet-line peak
     - largest excursion of the quiet line's far end from its level before the
       edges, against board ground
   * - Method A
     - one driver on ideal rails: its peak di/dt times N times 2.65 nH (two
       pins in parallel); per trial, the peak slope of its current shifted by
       each driver's delay and summed, times 2.65 nH
   * - Method C
     - one driver with IOVSS raised (or IOVDD lowered) from 0 V to Vcc/2 in
       0.1 V steps; the root of v = L N di/dt(v), or a miss past the last step
   * - Peak di/dt
     - the largest slope of a current over 20 ps

The ratio A/B is a finding, not a pass mark. Method A is not an upper bound:
at N = 1 the supply pads ring with the pin inductance and the ring's ground
current rises faster than the lone driver's, so A/B is below 1.

Second calculation
------------------

At N = 1 the ring's bounce is compared with (L / 2) times the peak 20 ps slope
of the summed current of its two ground pins, with L the ring's defined pin
inductance. The error is taken against the calculated value, and the spec row
``calculation_error_study`` is to hold it at 5% once the study bench is in
signoff (``signoff/pending``, ``study:convergence``). The ring's resistance is the only
term that the calculation leaves out; reviews measured -0.11% to -0.53% at
N = 1 and -1.01% with a ring of 50 pH per pitch, so 5% leaves room for the
ring and catches a wrong pin inductance. The planted patch
``ground_inductance_doubled`` doubles the ground pins' inductance in the deck
and leaves the definition alone; at max it gave 100.15% in a run outside
signoff, and at min its ring stopped with "Timestep too small".

The CI sample
-------------

The figures below are those of the CI sample, one trial of N = 1, 4 and 8, from
the study bench of commit a09d160 run outside signoff at typ and max on
2026-12-20, with the ring decks at reltol 1e-4 and gmin 1e-10 S (an earlier
option set than the one now in ``templates/ring.sp``). They are not the full
study. Voltages are in mV.

.. list-table::
   :header-rows: 1

   * - Corner, edges
     - N
     - A (worst)
     - B
     - A/B (trial)
     - C
     - Quiet far end
     - Second calculation
   * - typ, falling
     - 1 / 4 / 8
     - 116.4 / 465.6 / 931.2
     - 143.3 / 411.4 / 650.5
     - 0.812 / 1.131 / 1.427
     - 112.4 / 403.6 / 695.1
     - 55.4 / 172.9 / 279.8
     - 0.38% / 0.14% / 0.19%
   * - typ, rising
     - 1 / 4 / 8
     - 56.9 / 227.6 / 455.3
     - 66.1 / 229.6 / 388.2
     - 0.861 / 0.991 / 1.172
     - 54.8 / 197.3 / 349.4
     - 2.5 / -8.3 / -14.2
     - 0.50% / 0.53% / 0.52%
   * - max, falling
     - 1 / 4 / 8
     - 248.9 / 995.6 / 1991.1
     - 278.3 / 705.1 / 1047.3
     - 0.894 / 1.410 / 1.890
     - 235.6 / 780.1 / 1219.2
     - 106.8 / 289.9 / 440.3
     - 0.10% / 0.14% / 0.19%
   * - max, rising
     - 1 / 4 / 8
     - 103.2 / 412.7 / 825.3
     - 142.9 / 460.5 / 722.1
     - 0.722 / 0.896 / 1.141
     - 97.7 / 337.7 / 573.8
     - 6.0 / -13.6 / -21.7
     - 0.53% / 0.40% / 0.60%

The quiet output is held low, so on rising edges its line moves little: the
droop appears on the rail, not on a low output.

Cost
----

In the same runs one ring took 76 s of CPU time at N = 1, 117 s to 147 s at
N = 4 and 161 s to 165 s at N = 8 at typ, and 68 s to 74 s, 93 s to 105 s and
156 s to 173 s at max, with one thread. In a review's runs the four supply pad cells took 55 s of a 66 s ring of
N = 1 (the IOVDD pad's clamp alone holds 172 transistors), and each driver
added about 12 s. A single-driver run of Method C takes about 4.5 s.

The full study
--------------

The full study (20 trials of every N at typ, 280 rings) has not run yet, so
its tables, the histograms over 20 trials and its wall and CPU times are not in
this page. From the ring costs above it needs roughly 12 hours of CPU time. It
stands in ``signoff/pending`` as ``study:report``.
