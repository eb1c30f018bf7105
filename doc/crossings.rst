Crossing runs
=============

Sign-off runs the macro at five corners of process, supply, temperature and
passives. The ss corner pairs slow transistors with 1.62 V, -40 C and high R
and C, and the ff corner pairs fast transistors with 1.98 V, 105 C and low R
and C. The sf corner runs at 1.62 V and -40 C with low R and C, and the fs
corner at 1.98 V and 105 C with high R and C. A crossing puts together
extremes that no sign-off corner pairs, such as fast transistors at the
lowest supply or slow transistors with the lightest passives. Before the
corners count as closed, the shortest bench of each block is run once at
every crossing, without mismatch and at the production trim code. CI does not
run these corners.

The only kit passives are MIM capacitors (cap_mim_m3_1) on the replica
lines: the macro's trim units and the fixed load of the bench-only reference
generator. The R and C corner moves them by about 11 % per unit area each way. Wire loads, both the
estimated capacitors and the Magic extraction of the replica column, are
plain capacitors and do not follow the corner. The macro has no kit
resistor, so the R corner has no effect on it.

Running the crossings
---------------------

You run every crossing with:

.. code-block:: sh

   make crossings

The target builds what the benches need and calls ``signoff sim`` on
``crossings/crossings.toml`` for the offset, trim, sense and access benches,
with no mismatch samples and at most four ngspice runs of one thread at a
time. Set ``CROSSING_JOBS=1`` to run them one at a time, or
``CROSSING_BENCHES`` to run fewer benches. The figures of every row at every
crossing are printed at the end and kept in
``build/crossings/spec/values.csv``. The ``table.md`` beside it holds the
worst value of each row, and each run's deck and log are in
``build/crossings/spec/BENCH/CORNER``. The target prints the figures and then
fails if a row that applies at the crossings is missed.

To run one bench at one crossing, use:

.. code-block:: sh

   signoff sim crossings/crossings.toml trim --corner fast_high_rc --samples 0 -j 1

The configuration includes ``signoff/nitrow.circuit.toml``, which the
sign-off's ``signoff/nitrow.toml`` includes too: the library, the drawn
replica column, the kit cells as drawn and the four benches. It cannot
include the locked limits, so it holds its own corners and rows. The bitline split must hold at every corner,
and the trim must be monotonic wherever the trim procedure steps through the
codes. Read access and the RBLM restore are held at ss because they are
slowest there. These four rows gate at every crossing, and the cycle time
stays a stretch row. A limit that is held only at the typical corner is kept
as a stretch row, which is printed against that limit and gates nothing. A
figure that no limit covers in a single run without mismatch is recorded with
no limit.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 8 8 8 42

   * - Corner
     - Process
     - VDD
     - Temperature
     - R and C
     - Trim code of
     - Why it is run
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
     - ss
     - Slowest transistors at the low ends of supply and temperature. It is
       the sign-off ss corner itself, and it is kept as the reference from
       which slow_low_rc differs in the passives alone.
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 105 C
     - low
     - ff
     - Fast transistors at the hot end with the lowest supply. Sign-off runs
       ff only at 1.98 V, so here the highest cell leakage meets the least
       gate drive.
   * - slow_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
     - ss
     - Slow transistors with the lightest MIM loads. The replica lines are
       lightest while the cells, bitlines and amplifiers are slowest, so SAE
       comes earliest against the read path.
   * - fast_high_rc
     - ff
     - 1.98 V
     - 105 C
     - high
     - ff
     - Fast transistors with the heaviest MIM loads. The replica lines and
       their restore are slowest against fast cells and logic.

The two passive crossings keep the supply and temperature of the sign-off
corner with the same transistors, so each differs from a sign-off corner in
the passives alone. In the same way fast_hot_low_supply differs from ff in
the supply alone. Each crossing reads the trim code of the sign-off corner
with the same process (``corner_index`` 1 for ss and 2 for ff). The
production table holds code 1 at both, so every run here is at code 1,
except the trim bench, which steps through all eight codes.

Results
-------

The figures below come from one run of ``make crossings`` on 2026-12-25 on
the circuit of commit 814b1c5, at the production trim code 1 of every corner.
Every run uses the schematic netlists of the leaf cells, and the kit cells of
the timing control and the input latches as the kit draws them (extracted
from the kit's layout, capacitance only). The trim, sense and access benches
hold the replica column as extracted by Magic (capacitance only), and the
offset bench holds schematics only. ``signoff`` labels a figure from such a
mixed netlist as schematic. No run has mismatch.

Sense amplifier
~~~~~~~~~~~~~~~

The offset bench gives:

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 14 12

   * - Figure
     - slow_cold
     - fast_hot_low_supply
     - slow_low_rc
     - fast_high_rc
     - Limit
     - Met
   * - Input offset without mismatch (mV)
     - -0.08
     - -0.20
     - -0.08
     - -0.36
     - none
     - no limit

The specification's offset limit is a sigma over 50 mismatch samples, so it
does not apply to one run without mismatch. The bisection resolves 31 uV, and
its repeated search gave the same offset at every crossing.

Replica generator
~~~~~~~~~~~~~~~~~

The trim bench gives:

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 14 12

   * - Figure
     - slow_cold
     - fast_hot_low_supply
     - slow_low_rc
     - fast_high_rc
     - Limit
     - Met
   * - Smallest step between adjacent codes (ps)
     - 138.2
     - 64.4
     - 110.6
     - 54.1
     - above 0 (monotonic)
     - yes
   * - Largest step between adjacent codes (ps)
     - 154.8
     - 68.6
     - 118.9
     - 66.3
     - at most 150, at tt
     - no at slow_cold
   * - SAE delay change from the first read to the eleventh, worst code (%)
     - 0.08
     - 0.06
     - 0.12
     - 0.63
     - at most 2, at tt
     - yes
   * - Replica discharge at code 1, RWL to DET (ps)
     - 542.6
     - 323.4
     - 522.6
     - 242.1
     - at least 150, at tt
     - yes
   * - RBLM restore within 20 mV of VDD after a code-7 read (ps)
     - 885.5
     - 472.5
     - 721.3
     - 471.6
     - at most 1000
     - yes
   * - Lowest RBLM in the first read at code 1 (V)
     - 0.045
     - 0.099
     - 0.023
     - 0.224
     - none
     - no limit

The smallest step is also held against the 60 ps that the specification sets
at tt, and it misses that at fast_high_rc.

Read path of one bit
~~~~~~~~~~~~~~~~~~~~

The sense bench, with both generators, gives:

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 14 12

   * - Figure
     - slow_cold
     - fast_hot_low_supply
     - slow_low_rc
     - fast_high_rc
     - Limit
     - Met
   * - SAE delay, shipped generator (ps)
     - 823.3
     - 518.4
     - 799.6
     - 390.0
     - none
     - no limit
   * - SAE delay, reference generator (ps)
     - 845.9
     - 504.3
     - 776.1
     - 400.0
     - none
     - no limit
   * - Reference delay against the shipped one (%)
     - 2.7
     - -2.7
     - -2.9
     - 2.6
     - within 1, at tt
     - no at every crossing
   * - Bitline split at SAE (mV)
     - 385
     - 487
     - 386
     - 571
     - at least 90
     - yes

The split is the least of the bench's three reads (after a write, a newly
selected row and a repeated row) without mismatch. The sign-off's split row
at ss is the worst over mismatch samples, and reads less.

Whole macro
~~~~~~~~~~~

The access bench gives:

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 14 12

   * - Figure
     - slow_cold
     - fast_hot_low_supply
     - slow_low_rc
     - fast_high_rc
     - Limit
     - Met
   * - Read access, CLK to Q (ns)
     - 3.29
     - 2.17
     - 3.26
     - 1.60
     - at most 4.5
     - yes
   * - Cycle time (ns)
     - 5.996
     - 4.358
     - 5.960
     - 3.658
     - at most 6, stretch
     - yes
   * - Read energy per access (pJ)
     - 3.92
     - 4.17
     - 3.88
     - 6.39
     - at most 5, at tt
     - no at fast_high_rc

slow_cold reads the same access and cycle as the ss corner of the sign-off
of commit 814b1c5 (3.292 ns and 5.9955 ns, schematic), as it should, since
the two are one corner.

Limits missed at the crossings
------------------------------

No block stops working at any crossing. The access bench's measurement fails
a run in which a read does not change Q as expected, a written cell does not
flip or a line is not restored, and every crossing passed it. Every row that
gates at the crossings is met (read access, bitline split, monotonic trim and
RBLM restore), and so is the stretch cycle time, by 4.5 ps at slow_cold and
40 ps at slow_low_rc.

Four figures miss a limit that is held at the typical corner only. None of
them fails a row of the specification, and they are listed so that the
margins are known:

* The largest trim step at slow_cold is 154.8 ps, over the 150 ps held at tt.
  Because slow_cold is the sign-off ss corner, CI computes the same figure at
  ss without judging it.
* The smallest trim step at fast_high_rc is 54.1 ps, under the 60 ps held at
  tt. The trim stays monotonic at every crossing.
* The reference generator's SAE delay lies -2.9 % to 2.7 % from the shipped
  one. Its fixed load matches the two at tt only, and the single line and the
  merged pair do not scale alike with process, supply and temperature.
* The read energy at fast_high_rc is 6.39 pJ, over the 5 pJ that the
  specification holds at tt, 1.8 V and 27 C. This crossing runs at 1.98 V and
  105 C with the heaviest replica load.

Run time
--------

The run above took 4 minutes 12 s of wall time with four runs at a time on
an otherwise idle machine.
