Method
======

wobbl characterises a pad from the kit's SPICE netlist at three corners, writes
its IBIS model, and proves the model by playing it back in ngspice against the
same netlist. This page describes each measurement and gives the figures of the
six cells: first sg13g2_IOPadInOut30mA and sg13g2_IOPadTriOut16mA, then the
output-only and input cells.

The figures below come from the default flow (``make flow``) and from
``signoff run signoff/wobbl.toml``, both run on 2026-12-20 with ngspice-45. The
I-V, C_comp and receiver figures were first made on commit b5ca30a and are
unchanged since. The V-t figures and the edge proof were made on the tree of
commit 73d6393, by ``signoff run`` in this folder and again by ``.ci/run`` in a
clean clone, which printed the same figures. The figures of the other four cells,
and those of the receiver thresholds on signoff's netlist, were made on the tree
of commit 8d67b63.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Column
     - MOS (hv and lv)
     - Diode
     - Resistor
     - VDD
     - IOVDD
     - Temperature
   * - typ
     - mos_tt
     - dio_tt
     - res_typ
     - 1.20 V
     - 3.30 V
     - 25 C
   * - min (weak)
     - mos_ss
     - dio_ss
     - res_wcs
     - 1.08 V
     - 3.00 V
     - 125 C
   * - max (strong)
     - mos_ff
     - dio_ff
     - res_bcs
     - 1.32 V
     - 3.60 V
     - -40 C

Every deck carries ``.global sub!`` tied to IOVSS, ``altermod darea tt=0`` and
``set num_threads=1``.

I-V tables
----------

The pad is forced by a voltage source from -4.2 V to 7.8 V in 10 mV steps with
the driver low, high and three-stated. With I_off the three-stated current, the
tables are:

* GND clamp: I_off up to Vcc, then held at its Vcc value (pad voltage, -3.6 V
  to 7.2 V).
* POWER clamp: zero up to Vcc, then I_off less the held GND clamp (Vcc minus
  the pad voltage, -4.2 V to 7.2 V).
* Pulldown: I_low minus I_off. Pullup: I_high minus I_off.

Rows are then chosen until, in each state and at each corner, the summed
tables reproduce the raw sweep within 0.5% of the state's peak current between
0 V and Vcc, or of 2 mA where the peak is smaller. The rows of the written
tables were:

.. list-table::
   :header-rows: 1

   * - Cell
     - Pulldown
     - Pullup
     - GND clamp
     - POWER clamp
     - File size
   * - sg13g2_IOPadInOut30mA
     - 50
     - 38
     - 52
     - 92
     - 13,720 bytes
   * - sg13g2_IOPadTriOut16mA
     - 50
     - 38
     - 36
     - 56
     - 11,031 bytes

The POWER clamp of the 30 mA cell needs the most rows, because the 10 uA bound
of the three-stated state holds along the diode's knee at all three corners.

Receiver thresholds
-------------------

The three-stated sweep of sg13g2_IOPadInOut30mA also records ``p2c``. The
receiver is a pair of inverters on VDD, so it switches near VDD/2. Vinl is the
highest pad voltage with ``p2c`` below 10% of VDD at every corner, and Vinh the
lowest with ``p2c`` above 90% of VDD at every corner. The flow gives
Vinl = 0.560 V (set by the min corner) and Vinh = 0.620 V (set by the max
corner).

C_comp
------

C_comp is taken with the driver three-stated, as the imaginary part of the pad
admittance over omega at 100 MHz with the pad biased at Vcc/2. A second
simulation integrates the charge drawn by a 100 mV ramp of 10 ns around the
same bias.

.. list-table::
   :header-rows: 1

   * - Cell
     - Column
     - AC (pF)
     - Ramp charge (pF)
     - Apart
   * - sg13g2_IOPadInOut30mA
     - typ
     - 0.2268
     - 0.2275
     - 0.32%
   * - sg13g2_IOPadInOut30mA
     - min
     - 0.2368
     - 0.2379
     - 0.44%
   * - sg13g2_IOPadInOut30mA
     - max
     - 0.2174
     - 0.2180
     - 0.26%
   * - sg13g2_IOPadTriOut16mA
     - typ
     - 0.1540
     - 0.1546
     - 0.35%
   * - sg13g2_IOPadTriOut16mA
     - min
     - 0.1612
     - 0.1619
     - 0.41%
   * - sg13g2_IOPadTriOut16mA
     - max
     - 0.1469
     - 0.1474
     - 0.31%

The weak corner gives the largest value, so the sorted C_comp puts the max
corner's value in the min column and the min corner's value in the max column.

Ramp
----

``[Ramp]`` is taken at the die pad from two of the fixture edges below: rising
into 50 ohm to IOVSS and falling into 50 ohm to IOVDD. dV is 60% of the settled
swing and dt the 20% to 80% time. At typ, sg13g2_IOPadInOut30mA rises 0.829 V
in 805 ps and falls 0.845 V in 950 ps; sg13g2_IOPadTriOut16mA rises 0.466 V in
448 ps and falls 0.469 V in 489 ps.

V-t waveforms
-------------

Each edge starts from a 50 ps ramp on ``c2p`` at 0.2 ns, with ``c2p_en`` high,
and runs for 10 ns in 10 ps steps. The pad drives 50 ohm to IOVSS, to IOVDD and
to Vcc/2. Every edge must settle within 1 mV of its final value in the last
tenth of the window, or the run fails. The written table starts at the start of
the ``c2p`` ramp and holds the three columns on one time column. Rows are kept
until the linear interpolation of every column is within 0.1% of that column's
swing at every simulated sample. The flow of the figures below wrote these row
counts (rising into IOVSS, IOVDD and Vcc/2, then falling):

.. list-table::
   :header-rows: 1

   * - Cell
     - Rising
     - Falling
     - File size
   * - sg13g2_IOPadInOut30mA
     - 68, 70, 70
     - 75, 61, 69
     - 36,520 bytes
   * - sg13g2_IOPadTriOut16mA
     - 73, 83, 78
     - 81, 73, 77
     - 36,590 bytes

The settled swings into the fixtures at typ are 0 V to 1.38 V, 1.89 V to 3.30 V
and 0.70 V to 2.53 V on the 30 mA cell, and 0 V to 0.78 V, 2.52 V to 3.30 V and
1.02 V to 2.23 V on the 16 mA cell. ``build/report/vt/CELL.txt`` lists them at
every corner.

The edges into the load of the SSTL noise reference (Spiceguy.net, "Signal
Integrity: SSTL Buffer Noise Simulations", section 2: 43 ohm series, a 0.5 ns
line of 50 ohm and 10 pF) are recorded with an 80 ns window and reported in
the same file. These decks run at a relative tolerance of 1e-4, because at the
default of 1e-3 ngspice stops with "Timestep too small" at the very end of
windows of 60 ns and more (seen on falling edges of the netlist with the doubled
pulldown length). At typ the tighter tolerance moves the delay by 0.1 ps. They are never written into the IBIS file, because an IBIS fixture
has no series resistor. At the far end, from the 50% point of ``c2p``:

.. list-table::
   :header-rows: 1

   * - Cell
     - Column
     - Rising delay
     - Rising 20% to 80%
     - Falling delay
     - Falling 20% to 80%
   * - sg13g2_IOPadInOut30mA
     - typ
     - 3157 ps
     - 2217 ps
     - 2919 ps
     - 2033 ps
   * - sg13g2_IOPadInOut30mA
     - min
     - 4969 ps
     - 3265 ps
     - 4843 ps
     - 3037 ps
   * - sg13g2_IOPadInOut30mA
     - max
     - 2283 ps
     - 1698 ps
     - 2044 ps
     - 1520 ps
   * - sg13g2_IOPadTriOut16mA
     - typ
     - 3699 ps
     - 3634 ps
     - 3449 ps
     - 3337 ps
   * - sg13g2_IOPadTriOut16mA
     - min
     - 5908 ps
     - 5473 ps
     - 5766 ps
     - 5158 ps
   * - sg13g2_IOPadTriOut16mA
     - max
     - 2842 ps
     - 2784 ps
     - 2575 ps
     - 2451 ps

Switching coefficients
----------------------

The playback reads only the IBIS file. For each edge and column it solves
Ku(t) and Kd(t) at the union of the row times of the edge's waveforms from the
fixture equation of each waveform:

   (V_fixture - V) / R_fixture = Ku Ipu(Vcc - V) + Kd Ipd(V) + Igc(V)
   + Ipc(Vcc - V) + C_comp dV/dt

The tables are read through the same interpolation as the I-V proof, and
dV/dt is the central difference of the written waveform over 1 ps. The
least-squares solve fits both coefficients to all three fixtures. The classic
two-fixture solve uses only the fixtures at 0 V and at Vcc, and then meets both
of them exactly.

Both solves were run on the unseen loads of the edge proof at all three
corners by the edge bench (``bench/edges.tcl``) outside signoff on 2026-12-20,
with signoff's corner headers and the kit netlist, on the tree of commit
73d6393. ``signoff run`` prints the least-squares figures in
rows that gate nothing and the two-fixture ones as bench notes.
Each figure is the worst over the six loads of the edge proof and both edges,
in percent.

.. list-table::
   :header-rows: 1

   * - Cell
     - Column
     - Least squares, delay
     - Least squares, 20% to 80%
     - Two fixtures, delay
     - Two fixtures, 20% to 80%
   * - sg13g2_IOPadInOut30mA
     - typ
     - 4.80
     - 9.63
     - 6.36
     - 17.34
   * - sg13g2_IOPadInOut30mA
     - min
     - 2.78
     - 10.24
     - 4.09
     - 20.44
   * - sg13g2_IOPadInOut30mA
     - max
     - 7.23
     - 8.93
     - 7.24
     - 16.53
   * - sg13g2_IOPadTriOut16mA
     - typ
     - 2.14
     - 10.27
     - 2.91
     - 21.40
   * - sg13g2_IOPadTriOut16mA
     - min
     - 2.91
     - 8.57
     - 1.38
     - 19.30
   * - sg13g2_IOPadTriOut16mA
     - max
     - 3.77
     - 10.58
     - 4.62
     - 20.42

The two-fixture solve meets its own two fixtures exactly and is twice as far
off on loads whose pad sits between the rails, as in the Vcc/2 fixture that it
ignores. Its worst figure is 21.4% against 10.6% for the least-squares solve,
so wobbl keeps the least-squares solve.

The edge proof of the V-t tables
--------------------------------

The least-squares playback of the V-t tables misses the specification's edge
limit of 5%. The delay meets it on every load but two (25 ohm with 20 pF and
100 ohm to 1.2 V, both falling at max on the 30 mA cell). The 20% to 80% time
misses it at every corner of both cells. The worst of each load over the three
corners and both edges, in percent:

.. list-table::
   :header-rows: 1

   * - Load
     - sg13g2_IOPadInOut30mA delay
     - sg13g2_IOPadInOut30mA 20% to 80%
     - sg13g2_IOPadTriOut16mA delay
     - sg13g2_IOPadTriOut16mA 20% to 80%
   * - 100 ohm to 1.2 V
     - 5.20
     - 8.93
     - 2.83
     - 6.12
   * - 33 ohm, 0.5 ns line, 5 pF
     - 3.92
     - 4.80
     - 2.91
     - 1.46
   * - 25 ohm to IOVSS with 20 pF
     - 7.23
     - 8.58
     - 3.77
     - 2.54
   * - 43 ohm, 0.5 ns line, 10 pF
     - 3.30
     - 2.12
     - 1.23
     - 1.37
   * - 10 pF to IOVSS
     - 1.51
     - 8.58
     - 1.57
     - 2.31
   * - 0.5 ns line ended in 50 ohm to Vcc/2
     - 2.14
     - 10.24
     - 1.15
     - 10.58

The last two loads were added after a review of the plan changes found that
they miss as well, and that no class of loads drawn around the misses would
be a natural one. The 20% to 80% time of the line ended in 50 ohm to Vcc/2
misses even twice the limit, the widest bound that the specification allows
for a class of edges.

Two measurements in the unit tests show that the miss is the form of the model
and not the tables, the row reduction or the playback:

* ``edges-fixture-rails``: the two-fixture playback of the written tables meets
  its own two waveforms within 0.70 ps in t50 and in the 20% to 80% time. Where
  the solve is exactly determined, the chain from reduced tables to ngspice adds
  almost nothing.
* ``edges-fixture-reproduce`` (a listed miss): the least-squares playback misses
  its own written waveforms by up to 10.4% in the 20% to 80% time
  (sg13g2_IOPadTriOut16mA at max, falling into 50 ohm to Vcc/2), while every t50
  is within 2.1%. One pair of coefficients scales the tables of the fully driven
  transistors, and a partly driven transistor has another I-V shape, so no pair
  meets three pad voltages at once.

Weighting the fixture equations does not remove the miss. Weighting each by the
square of the node impedance (so that the fit is in volts) moved the worst
figure of the first four loads from 8.93% to 8.57%, and weighting each by its
own current moved it to 9.55% (runs of the bench outside signoff on 2026-12-20
with a trial copy of the solve, not kept).

The V-t tables are therefore left out of the written files. They are still
measured, reduced and written into a candidate file under ``build/vt/``. At
every signoff run the edge bench plays it back, and ``stretch`` rows print its
worst delay and 20% to 80% errors against 5% without gating. The written
files carry the I-V tables, C_comp and ``[Ramp]``, and each says in its
``[Notes]`` that the V-t tables are left out. ``signoff/pending`` lists the miss
of each cell under ``ibis:CELL/waveforms`` with its measured error, and the
pending check fails when a written file without V-t tables is not listed so.
The unit test ``proof-edge-limit`` holds the candidate tables to 5% on the two
worst loads at typ and stands on the list of misses.

Output-only and input cells
---------------------------

The figures of this section come from the default flow and from
``signoff run signoff/wobbl.toml`` on the tree of commit 8d67b63, run on
2026-12-20.

sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA and sg13g2_IOPadOut30mA have no
three-state. Each is swept low and high on the netlist copy and once more on
the forced-off copy (``build/kit/sg13g2_io_forced_off.spi``), in which the
cell's gate level shifter is replaced by sources that hold ``ngate`` at IOVSS
and ``pgate`` at IOVDD. Two models are written under a ``[Model Selector]``:

.. list-table::
   :header-rows: 1

   * - Model
     - Pull tables
     - Clamp tables
   * - ``out30ma_split`` (first, the default)
     - I_low and I_high less the reverse-engineered three-stated curve
     - formed from that curve as for a three-state cell
   * - ``out30ma_combined``
     - I_low and I_high as swept, clamp current included
     - zero over the whole axis

The reverse-engineered three-stated curve is the IOVSS current of the high
state plus the IOVDD current of the low state. Pad current that leaves through
IOVSS while the pullup drives, or through IOVDD while the pulldown drives, has
passed a clamp or an off transistor and never the driving transistor. The
plan's extrapolation of the saturated driver past each rail, the method that
the reference text on avoiding double counting of clamp data (IBIS users
mailing list, "Avoiding Double Counting") suggests, is computed beside it for
comparison. Both are held against the forced-off copy
(``build/report/split/CELL.txt``):

.. list-table::
   :header-rows: 1

   * - Cell
     - Column
     - Rail-current curve, worst outside the rails
     - Extrapolated curve, worst outside the rails
     - Clamp current at 7.2 V (forced-off copy)
   * - sg13g2_IOPadOut4mA
     - typ / min / max
     - 0.025 / 0.007 / 0.040 uA
     - 4.27 / 2.54 / 6.14 mA
     - 27.5 / 28.9 / 26.2 mA
   * - sg13g2_IOPadOut16mA
     - typ / min / max
     - 0.102 / 0.034 / 0.158 uA
     - 17.1 / 10.1 / 24.6 mA
     - 105.7 / 110.8 / 101.1 mA
   * - sg13g2_IOPadOut30mA
     - typ / min / max
     - 0.190 / 0.065 / 0.296 uA
     - 32.0 / 19.0 / 46.0 mA
     - 196.8 / 206.4 / 188.4 mA

Inside the rails both curves are within 5 nA of the forced-off copy. The
extrapolation misses outside them because the driver is not saturated past the
rail: its current keeps rising, and the extrapolation books that rise as clamp
current, on the other rail. A split built from it would fail the bench's rail
currents, so it is reported and not written. The three-stated sweep of
sg13g2_IOPadTriOut16mA, which holds the same clamp devices, agrees with the
forced-off copy of sg13g2_IOPadOut16mA within 1.0 nA at every corner.

The two models of a cell differ in their tables only by the clamp current:
inside the rails by under 5 nA, outside by the clamp current itself (the last
column above for the pull tables). Their DC states add up to the same sweeps,
and their playbacks on the six unseen loads of the edge bench differ by at most
0.06 ps in delay and 0.04 ps in 20% to 80% time at every corner of the 16 mA
and 30 mA cells, and by at most 0.19 ps and 0.18 ps on the 4 mA cell. None of those loads
drives the pad past a rail, so no clamp conducts. The models part where the
pad passes a rail or the rails move under the driver, which is what the ring
study measures.

The rows of the written tables were:

.. list-table::
   :header-rows: 1

   * - Model
     - Pulldown
     - Pullup
     - GND clamp
     - POWER clamp
   * - ``out4ma_split`` / ``out4ma_combined``
     - 52 / 65
     - 40 / 50
     - 21 / 6
     - 33 / 6
   * - ``out16ma_split`` / ``out16ma_combined``
     - 50 / 62
     - 38 / 50
     - 36 / 6
     - 56 / 6
   * - ``out30ma_split`` / ``out30ma_combined``
     - 50 / 61
     - 39 / 50
     - 52 / 6
     - 89 / 6
   * - ``in``
     - none
     - none
     - 11
     - 11

The files are 16,732 bytes (4 mA), 18,470 bytes (16 mA), 21,012 bytes (30 mA)
and 2,572 bytes (input). With the V-t tables of the split model they would be
47,305, 43,522 and 43,306 bytes. The combined model would then keep
``[Ramp]`` alone, because both models' tables take a file past 50 KB.

C_comp of the output-only cells is taken on the forced-off copy, and that of
sg13g2_IOPadIn on its undriven pad:

.. list-table::
   :header-rows: 1

   * - Cell
     - typ (pF)
     - min (pF)
     - max (pF)
     - Ramp charge apart, worst
   * - sg13g2_IOPadOut4mA
     - 0.1054
     - 0.1098
     - 0.1005
     - 0.55%
   * - sg13g2_IOPadOut16mA
     - 0.1541
     - 0.1613
     - 0.1470
     - 0.37%
   * - sg13g2_IOPadOut30mA
     - 0.2109
     - 0.2214
     - 0.2012
     - 0.24%
   * - sg13g2_IOPadIn
     - 0.1053
     - 0.1086
     - 0.1014
     - 0.55%

The columns here are the corners' own values; the file sorts them.

The 4 mA cell uses fixtures of 500 ohm and unseen loads with resistances ten
times larger, with windows from 10 ns to 200 ns. Its SSTL recording runs
200 ns. At typ it rises 1.042 V in 184 ps and falls 1.074 V in 175 ps into
500 ohm. Its falling waveform into 500 ohm to IOVDD needs 101 rows under the
0.1% bound, one more than a written waveform may keep. The candidate keeps all
101, and the writer would refuse that waveform.

sg13g2_IOPadIn is swept undriven with ``p2c`` observed. Its clamp tables
follow the rule of the three-stated state. Its receiver gives the same
thresholds as that of sg13g2_IOPadInOut30mA, Vinl = 0.560 V and
Vinh = 0.620 V.

Proof
-----

``bench/playback.tcl`` runs at each corner under ``signoff run``. It sweeps the
netlist and the playback of every ``[Model]`` in 5 mV steps in each state and
compares the pad, IOVDD and IOVSS currents at off-grid points. It repeats the
two ``[Ramp]`` edges on signoff's netlist. A second bench, ``bench/edges.tcl``,
drives the netlist and the playback of the candidate V-t tables with the same
``c2p`` edge into six loads that no fixture uses. Its figures stand in rows that
gate nothing, because those tables are left out of the written files.

.. list-table::
   :header-rows: 1

   * - Cell
     - Column
     - iv_error_pct
     - ramp_error_pct
   * - sg13g2_IOPadInOut30mA
     - typ
     - 0.480
     - 0.003
   * - sg13g2_IOPadInOut30mA
     - min
     - 0.506
     - 0.010
   * - sg13g2_IOPadInOut30mA
     - max
     - 0.498
     - 0.004
   * - sg13g2_IOPadTriOut16mA
     - typ
     - 0.482
     - 0.010
   * - sg13g2_IOPadTriOut16mA
     - min
     - 0.530
     - 0.016
   * - sg13g2_IOPadTriOut16mA
     - max
     - 0.490
     - 0.011

The output-only cells print each figure per model, and the combined model's
rail currents are judged only in the low state up to Vcc and the high state
from 0 V, where the opposite clamp carries nothing:

.. list-table::
   :header-rows: 1

   * - Cell
     - Column
     - iv_error_pct split / combined
     - ramp_error_pct
   * - sg13g2_IOPadOut4mA
     - typ / min / max
     - 0.472 / 0.450, 0.482 / 0.456, 0.478 / 0.472
     - 0.004, 0.013, 0.039
   * - sg13g2_IOPadOut16mA
     - typ / min / max
     - 0.482 / 0.463, 0.501 / 0.458, 0.490 / 0.488
     - 0.010, 0.016, 0.009
   * - sg13g2_IOPadOut30mA
     - typ / min / max
     - 0.473 / 0.520, 0.506 / 0.456, 0.477 / 0.493
     - 0.003, 0.010, 0.007
   * - sg13g2_IOPadIn
     - typ / min / max
     - 0.377, 0.324, 0.430
     - none (no driver)

The two models of a cell carry the same ``[Ramp]``, so their ramp figures are
equal. Outside those half-ranges the combined model's rail currents are off by
413% to 1221% of the state's peak (its rail gap, printed as a note), which is the
clamp current that it returns through the driver's rail.

The thresholds of sg13g2_IOPadIn and sg13g2_IOPadInOut30mA are held against
the netlist's own ``p2c`` crossings at every corner. ``vinl_gap_mv`` is the 10%
crossing less Vinl and ``vinh_gap_mv`` is Vinh less the 90% crossing, each
within 0 mV to 100 mV:

.. list-table::
   :header-rows: 1

   * - Column
     - vinl_gap_mv
     - vinh_gap_mv
   * - typ
     - 25.5
     - 30.3
   * - min
     - 0.03
     - 55.6
   * - max
     - 50.5
     - 5.2

Both cells give the same gaps, because they hold the same receiver. The min
corner sets Vinl and the max corner sets Vinh, so those gaps are smallest.

The limit of the I-V and ramp figures is 5%. The I-V error sits near the reduction bound of
0.5%, so nearly all of it is the row reduction and not the playback. The ramp
error is only the rounding of the written fractions, because the bench repeats
the characterisation edges on the same netlist.

The planted faults fail their rows by far:

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Worst figure
   * - I-V written in A where the file declares mA
     - ``iv_error_inout30ma``
     - 10298%
   * - pullup data written into the pulldown table
     - ``iv_error_triout16ma``
     - 373%
   * - GND clamp current left in the pulldown table
     - ``iv_error_inout30ma``
     - 357%
   * - pulldown transistor length doubled in the netlist copy
     - ``iv_error_triout16ma``
     - 720%
   * - rising and falling ``[Ramp]`` swapped
     - ``ramp_error_inout30ma``
     - 18.0%
   * - rising and falling V-t edges swapped on the 30 mA pad
     - ``ramp_error_out30ma_split``
     - 66.9%
   * - pulldown transistor length doubled, on the 30 mA pad
     - ``iv_error_out30ma_split``
     - 194.7%

The V-t tables are left out of the written files, so the swapped edges reach
the file through ``[Ramp]``, which is taken from the same edges. The edge figure
of the candidate tables, which the plan names for this fault, gates nothing.
