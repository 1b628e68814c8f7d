Ring study
==========

The study shows how far a row of switching sg13g2_IOPadOut30mA outputs moves
the I/O ring, following the SSTL noise-simulation reference text (Spiceguy.net,
"Signal Integrity: SSTL Buffer Noise Simulations", sections 1 and 2). You run it
with ``make study``; ``build/report/study.txt`` holds its tables and text
histograms with their bin edges, and gnuplot draws its plots into
``build/report/`` (bounce and quiet-line peak against N, and the histograms of
both per N).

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
     - each driver's edge delayed by a uniform draw of 0 ps to 100 ps, seed 1
   * - Edges
     - all falling (ground bounce), then all rising (supply droop)

The ring resistance is TopMetal2 alone: 11 mOhm per square (RSTM2, target,
SG13G2 Process Specification Rev. 1.2, section 2.13 "Resistances, Line Width
Deltas, Temperature Coefficients") over the TopMetal2 width of each rail in
the kit's LEF of sg13g2_IOPadOut30mA (45 um of IOVDD, 50 um of IOVSS) and the
80 um pad pitch. The metals below it would lower the resistance further.

The specification asks for an inductance per pitch as well. The one that the
ring leaves out is the self-inductance of a TopMetal2 bar of one pitch, as wide
as the rail and 3 um thick (TTM2, same document, section 2.16 "Layer Thickness
Values"): 29.4 pH on IOVDD and 28.0 pH on IOVSS. It is a lower bound, because
the mutual inductance between pitches adds about as much again. With it, rings
of the CI sample stop in ngspice with "Timestep too small", also with Gear
integration and with 10 ohm across each inductor, so it stands in
``signoff/pending`` as ``study:ring_inductance``. In a review's runs at N = 16,
typ, falling, the bounce was 0.984 V without it, 0.997 V with it and 1.008 V
with the mutual inductance too, so the ring here reads about 1% to 2.5% low at
the largest N.

The rings and the single-driver runs read a copy of the kit netlist in which
the transistors of a subcircuit that share every node, model and parameter are
one instance with m set to their count (``build/kit/sg13g2_io_merged.spi``).
The kit's MOS subcircuits pass m to the model as its multiplier, so it is the
same circuit. It holds 53 transistor instances in place of 413, and a ring of
one driver takes 4 s to 6 s of CPU time in place of 70 s to 100 s. On the kit
netlist some rings of the CI sample stopped with "Timestep too small" under
every ngspice option set tried. The test ``study-merge-second-simulation`` runs
the falling ring of N = 1 at min on both netlists and holds the bounce, the
quiet line's peaks and the pins' di/dt within 0.1% of each other (they agree
within 0.01%). The ring decks run at reltol 1e-4 with 100 Newton iterations
per time point.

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

The full study
--------------

The tables below are those of ``build/report/study.txt`` from one run of
``make study`` at commit cc0cf01, in a clean clone with an empty run cache on
the 8 cores of this machine, on 2026-12-20. Voltages are in mV. A worst is
Method A with every edge aligned; B and the quiet line are the median and the
worst of 20 trials; C is the root of v = L N di/dt(v).

Falling edges (ground bounce at typ):

.. list-table::
   :header-rows: 1

   * - N
     - A worst
     - B median
     - B worst
     - A/B median
     - A/B worst
     - C
     - Quiet median
     - Quiet worst
   * - 1
     - 116.4
     - 143.2
     - 143.5
     - 0.813
     - 0.815
     - 112.4
     - 55.5
     - 55.5
   * - 2
     - 232.8
     - 248.5
     - 250.1
     - 0.935
     - 0.948
     - 217.0
     - 100.3
     - 100.4
   * - 4
     - 465.6
     - 408.6
     - 411.8
     - 1.135
     - 1.143
     - 403.6
     - 172.8
     - 173.0
   * - 6
     - 698.4
     - 535.5
     - 540.8
     - 1.296
     - 1.302
     - 562.3
     - 231.2
     - 231.4
   * - 8
     - 931.2
     - 648.1
     - 652.0
     - 1.430
     - 1.439
     - 695.1
     - 279.7
     - 279.9
   * - 12
     - 1396.9
     - 826.5
     - 831.3
     - 1.679
     - 1.686
     - 908.9
     - 357.2
     - 357.4
   * - 16
     - 1862.5
     - 969.4
     - 977.5
     - 1.909
     - 1.913
     - 1068.6
     - 419.3
     - 419.5

Rising edges (supply droop at typ):

.. list-table::
   :header-rows: 1

   * - N
     - A worst
     - B median
     - B worst
     - A/B median
     - A/B worst
     - C
     - Quiet median
     - Quiet worst
   * - 1
     - 56.9
     - 66.2
     - 66.3
     - 0.860
     - 0.861
     - 54.8
     - 2.4
     - 2.5
   * - 2
     - 113.8
     - 123.6
     - 126.4
     - 0.920
     - 0.986
     - 105.6
     - 4.4
     - 4.5
   * - 4
     - 227.6
     - 223.7
     - 230.4
     - 1.016
     - 1.069
     - 197.3
     - 8.2
     - 8.3
   * - 6
     - 341.5
     - 306.8
     - 314.8
     - 1.111
     - 1.137
     - 277.9
     - 11.4
     - 11.6
   * - 8
     - 455.3
     - 384.6
     - 389.9
     - 1.182
     - 1.210
     - 349.4
     - 14.1
     - 14.2
   * - 12
     - 682.9
     - 509.5
     - 514.2
     - 1.338
     - 1.353
     - 471.4
     - 18.0
     - 18.2
   * - 16
     - 910.6
     - 619.4
     - 626.1
     - 1.467
     - 1.474
     - 572.1
     - 21.0
     - 21.1

Every Method C root lies inside its measured curve at typ, so no N is a miss.
Over the 20 trials the bounce moves by at most 11.2 mV on falling edges
(N = 16) and 18.1 mV on rising edges (N = 4), so the 0 ps to 100 ps spread of
the edges matters little against N itself. The report's histograms show the
spread per N.

What the ratio A/B says
~~~~~~~~~~~~~~~~~~~~~~~

The ratio A/B is a finding, not a pass mark. Method A is not an upper bound at
small N: at N = 1 the supply pads ring with the pin inductance and the ring's
ground current rises faster than the lone driver's, so A/B is 0.81 on falling
edges and 0.86 on rising edges. From N = 4 on, A overstates the bounce, and
more so as N grows (1.91 at N = 16, falling), because the drivers of the ring
see their own bounce and slow down, which the sum of lone drivers leaves out.
Method C, which lowers one driver's supply, follows that loss of drive: it
lies between 21% below B (N = 1) and 10% above it (N = 16) on falling edges,
and 8% to 17% below it on rising edges. The quiet output is held low, so on rising edges its line
moves little: the droop appears on the rail, not on a low output.

Second calculation
------------------

At N = 1 the ring's bounce (or droop) is compared with (L / 2) times the peak
20 ps slope of the summed current of its two ground (or supply) pins, with L
the ring's defined pin inductance, and the error is taken against the
calculated value. The spec rows ``calculation_error_sample`` (the worst of the
CI sample's six rings of N = 1) and ``calculation_error_study`` (the falling
ring of trial 1, in a bench of its own) hold it at 5%. The calculation leaves
out the ring itself. The full study's worst is 0.45% on falling edges and
0.56% on rising edges over 20 trials, and a review measured that the ring's
left-out inductance would add 0.2 to 0.7 points (1.5% at most), so 5% leaves
room for the ring and catches a wrong pin inductance. The planted patch
``ground_inductance_doubled`` doubles the ground pins' inductance in the deck
and leaves the definition alone; in the signoff run below it gave 100.11% to
100.72% at the three corners.

The CI sample
-------------

CI runs three trials of N = 1, 4 and 8, both edges, with Methods A, B and C,
at each of signoff's three corners, as the bench ``study_out30ma``. The figures
below are those of ``signoff run signoff/wobbl.toml`` on the tree of commit
cc0cf01 on 8 cores on 2026-12-20 (``SIGNOFF PASS``). Each is a stretch row with
no bound, and the ratios and the bounce are also goals with no bound. Bounce
and the quiet line are the worst trial in mV, A/B the median.

.. list-table::
   :header-rows: 1

   * - Corner, edges
     - N
     - B worst
     - A/B
     - Quiet worst
     - Second calculation
   * - typ, falling
     - 1 / 4 / 8
     - 143.32 / 411.46 / 651.14
     - 0.8121 / 1.1342 / 1.4267
     - 55.46 / 172.95 / 279.84
     - 0.33%
   * - typ, rising
     - 1 / 4 / 8
     - 66.17 / 229.63 / 388.85
     - 0.8603 / 1.0127 / 1.1721
     - 2.45 / 8.34 / 14.22
     - 0.54%
   * - min, falling
     - 1 / 4 / 8
     - 53.13 / 178.61 / 307.43
     - 0.8543 / 1.018 / 1.18
     - 21.73 / 79.26 / 140.38
     - 0.09%
   * - min, rising
     - 1 / 4 / 8
     - 30.4 / 110.14 / 197.12
     - 0.8288 / 0.917 / 1.0224
     - 1.27 / 4.35 / 7.06
     - 0.37%
   * - max, falling
     - 1 / 4 / 8
     - 278.42 / 705.19 / 1048.1
     - 0.8934 / 1.4138 / 1.8903
     - 106.84 / 289.96 / 440.31
     - 0.11%
   * - max, rising
     - 1 / 4 / 8
     - 142.95 / 460.37 / 723.5
     - 0.7217 / 0.9222 / 1.1408
     - 6.01 / 13.64 / 21.66
     - 0.69%

Cost
----

One ring is one ngspice run with one thread. Its CPU time in the full study
grows about linearly with N:

.. list-table::
   :header-rows: 1

   * - N
     - Falling, median s
     - Falling, most s
     - Rising, median s
     - Rising, most s
   * - 1
     - 3.7
     - 4.7
     - 6.2
     - 6.4
   * - 2
     - 5.8
     - 7.7
     - 8.8
     - 9.7
   * - 4
     - 8.7
     - 11.6
     - 13.8
     - 16.2
   * - 6
     - 11.1
     - 15.8
     - 20.4
     - 22.5
   * - 8
     - 13.8
     - 17.6
     - 24.6
     - 27.6
   * - 12
     - 30.9
     - 32.4
     - 36.2
     - 39.2
   * - 16
     - 45.7
     - 49.1
     - 52.1
     - 56.7

The full study is 316 runs (280 rings and 36 single-driver runs of Methods A
and C). Its runs took 5688 s of CPU time in 769 s of wall time on 8 workers, a
parallel efficiency of 93% (CPU time over wall time times workers). The whole
``make study``, with its set-up step in a clean clone and the report, took
14 min 18 s.

The CI sample was run by its bench at the three corners one after another, in
clean clones on 2026-12-20 (``taskset``, one worker per core), of commit
e99d1a0 on 2 cores and of commit 77af7c3 on 8 cores. The two differ in the run
pool's folders only.

.. list-table::
   :header-rows: 1

   * - Cores
     - CPU time of the runs
     - Wall time of the runs
     - Wall time of the bench, three corners
   * - 2
     - 805 s
     - 444 s
     - 464 s
   * - 8
     - 896 s
     - 167 s
     - 183 s

The 2-core run shared the machine with a CI run pinned to the other cores.
Each corner is a run pool of its own, 50 to 56 runs of which the rings of
N = 8 are the longest, so 8 workers wait on the last rings of each corner.
