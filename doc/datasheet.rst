Nitrow SRAM macro datasheet
===========================

Nitrow is a 256-bit static RAM hard macro, 32 words of 8 bits, in SKY130 for
the scratchpad of a low-power processor. One access takes one clock cycle.
The high phase of CLK is the access and the low phase restores the bitlines.
A read is self-timed: the sense amplifier enable (SAE) fires when a dual
replica bitline, loaded by a 3-bit binary trim of MIM capacitors, has
discharged to its detector's threshold. Input latches in front of the core
hold the address, data and control through the high phase, so the inputs
may change while CLK is high.

Every circuit is transistor level on the kit's ``sky130_fd_pr`` devices. The
timing control and the input latches use ``sky130_fd_sc_hd`` cells, and the
latches go through the kit's stock OpenROAD flow. The replica column is
drawn in Magic and runs extracted in every macro bench.

Pins
----

========== ========= ===========================================================
Pin        Direction Function
========== ========= ===========================================================
CLK        in        Rising edge starts an access. High phase: the access. Low
                     phase: precharge, and the input latches are open.
EN         in        Access enable. With EN low the cycle is idle.
WE         in        1 writes D, 0 reads.
A[4:0]     in        Word address. A[4:1] select the row and A[0] the column of
                     each pair.
D[7:0]     in        Write data.
TRIM[2:0]  in        SAE trim code, binary, 0 is the earliest SAE. Hold it
                     static.
Q[7:0]     out       Read data. It holds until the next read, through writes
                     and idle cycles.
VDD, VSS   supply    1.62 V to 1.98 V, -40 C to 105 C.
========== ========= ===========================================================

Timing
------

EN, WE, A and D pass through latches that are open while CLK is low and the
core reports every wordline and the write drivers off (IDLE). They close when
CLK rises. An input must be valid from the setup time before CLK rises to
the hold time after it, and may change at any other time, including while
CLK is high.

=================================== ========== =========================================
Parameter                           Value      Source
=================================== ========== =========================================
Setup time of EN, WE, A, D          2.8 ns     Static timing of the routed latches at the
                                               slow Liberty corner with a 5 % derate,
                                               plus margin
Hold time of EN, WE, A, D           0.6 ns     Same, at the slow and fast corners
Read access, CLK rise to Q          3.292 ns   Sign-off of commit 814b1c5, schematic
                                               macro with the extracted column, ss,
                                               1.62 V, -40 C
Cycle time                          5.9955 ns  Same
Clock, access and sense benches     7.5 ns     4.5 ns high, 3.0 ns low
Clock, macro and front-end benches  6.5 ns     3.5 ns high, 3.0 ns low
=================================== ========== =========================================

Both pin times were checked on transistors at ss (1.62 V, -40 C) and ff
(1.98 V, 105 C): the ``input_window`` bench holds every input at the inverse
of its access except from exactly the setup time to exactly the hold time,
and reads back every word without a bit error. With only 1.0 ns of setup the
same bench also passed at both corners (``signoff sim`` on 2026-12-23, before
the published figure was set), so the setup time carries margin over the
transistors.

Operation
---------

A read (EN high, WE low) raises the addressed wordline and the replica
wordline at CLK rise. When the replica line pair has discharged to the
detector's threshold, SAE fires the eight StrongARM amplifiers, and Q takes
the word about 0.45 ns later. The read's wordline has already ended by then:
once it has nearly risen, its group's end cell cuts it and holds it off
until CLK falls, so the bitlines float at a split of a few hundred
millivolts. A write (EN high, WE high)
raises the wordline and drives the selected bitlines from the data latches
until CLK falls. Q keeps the last read word on a write. With EN low nothing
in the array moves.

At power-up the cells are unknown. The amplifiers' output latches are
skewed to settle high, and Q holds a valid level from 1.8 ns after the
supply rises until the first read (pattern bench, every corner). Hold
CLK low for one low phase with EN low and WE high, so that every input latch
takes its pin. The data latches open only while WE is high at the pin, so
with WE low they stay unknown until the first write, which is harmless
because they act only on writes. The first write of each word defines it,
and Q is defined by the first read.

Specification figures
---------------------

Every figure below comes from one ``signoff run signoff/nitrow.toml`` in
``.ci/run`` on a clean clone on 2026-12-25 (commit 814b1c5), unless the Run column
names another. Source says whether the figure comes from the schematic macro
with the extracted replica column (the macro benches), the extracted column
alone, the schematic of one block, or the model. Every macro figure was
taken after trim, at the shipped code of its corner.

=============================== ============ =========== ========== =====================
Row                             Limit        Result      Worst at   Source
=============================== ============ =========== ========== =====================
Pattern bit errors, 2 patterns  0            0           every      schematic macro
Read access, CLK to Q           4.5 ns       3.292 ns    ss -40 C   schematic macro
Read energy per access          5 pJ         4.937 pJ    tt         schematic macro,
                                                                    kit cells as drawn
Cycle time (stretch)            6 ns         5.9955 ns   ss -40 C   schematic macro
Bitline split at SAE, 20        90 mV        185.4 mV    ss         schematic, mismatch
samples a corner
SAE sigma, dual replica                      6.863 ps    tt         schematic, 200
                                                                    samples
SAE sigma, reference                         11.127 ps   tt         schematic, 200
                                                                    samples
SAE sigma ratio                 0.85 (0.75   0.6168      tt         schematic
                                stretch)
Offset sigma, 50 samples        10 mV        4.920 mV    ss         schematic, untrimmed
Smallest trim step              60 ps        69.8 ps     tt         extracted column
Largest trim step               150 ps       79.4 ps     tt         extracted column
Model against transistors       10 %         1.998 %     tt         model and schematic
Logic bench failures            0            0           Icarus     model and RTL
Unknown outputs at power-up     0            0           Icarus     model and RTL
Slack, slow corner, 5 % derate  0 ns         +0.0014 ns  ss Liberty routed latches
Slack, fast corner, 5 % derate  0 ns         0.000 ns    ff Liberty routed latches
Routing violations              0            0                      routed latches
=============================== ============ =========== ========== =====================

The stretch bound of 0.75 on the SAE sigma ratio is met with 0.133 to
spare in this run, and the cycle time's 6 ns with 4.5 ps, within the
scatter of the access bench's 50 ps print step. The project's own rows of the same run: inputs changing while CLK is high, a new row every
cycle and the setup and hold window gave no bit error at ss (and at ff for
the window), the previous row's wordline stayed below 0.40 mV, twelve
back-to-back reads of newly selected rows with mismatch (three samples at
tt, sf, ss and ff) read no wrong bit with a least split of 114.1 mV (ss), and the
replica restore, history and reference rows held (README). The read
energy row is taken on a read whose next access is a write to the same
word, so no address input changes in its window; a read whose next access
changes address bits draws more. The bitline
split row is the least of three reads in each sample: a newly selected row
after a write, a newly selected row after a read and a repeated row.

Trim
----

The SAE delay is set once in production by ``make trim``. At each corner it
runs a MATS+ march over all 32 words at 1.62 V, with no mismatch and the
extracted column, stepping up from code 0. The first code with no bit error
plus one step of guard band is the corner's code, and ``trim/codes.spice``
holds it with the record of every march. Code 0 passed at every corner, so
every corner ships code 1 (``make trim`` of 2026-12-25 on the circuit of
commit 814b1c5, schematic macro with the extracted column and the kit cells
as drawn):

====== ==== ======================= ===========
Corner Code March at code 0, errors March CPU
====== ==== ======================= ===========
tt     1    0                       2165 s
ss     1    0                       2067 s
ff     1    0                       2056 s
sf     1    0                       2570 s
fs     1    0                       1953 s
====== ==== ======================= ===========

Each trim step adds a MIM unit of 1, 2 or 4 weights to both replica lines.
The SAE delay against code from the model's block runs:

.. image:: sae_delay.png
   :width: 600

Read energy
-----------

The access bench integrates the macro's VDD over a read that changes every
bit of Q, from its CLK rise to the next CLK rise, with the next access a
write to the same word, so no address input changes in the window. A read
whose next access changes address bits draws more. At tt it reads
4.937 pJ, under the specification's 5 pJ (the sign-off of commit 814b1c5
on 2026-12-25, extracted column, kit cells as drawn). ``make energy``
splits the same read by block on a netlist copy with one supply per block
(schematic replica column, which reads about 0.31 pJ less than the
extracted one):

.. image:: read_energy.png
   :width: 600

========================================= ===========
Block                                     Energy (pJ)
========================================= ===========
Input latches (front end)                 0.785
Sense amplifiers                          0.518
Timing control, the rest                  0.417
Replica precharge                         0.408
Bitline precharge                         0.398
Row decoder, wordlines and wordline end   0.373
SAE driver                                0.336
Q outputs into 10 fF                      0.298
Timing control, PCH_B                     0.287
Replica wordline                          0.251
Timing control, RPCH_B                    0.211
Timing control, WLEN and RWLEN            0.199
Write drivers (data inputs)               0.092
Detector                                  0.053
Total                                     4.627
========================================= ===========

The table is the ``make energy`` run of 2026-12-25 on commit 814b1c5, with
the kit cells of the timing control and the input latches as the kit draws
them, as every macro bench runs them. The input latches' share is their
fifteen enables, which toggle in every read, and the eight data latches
taking the next cycle's write data inside the read's window. The
amplifiers' isolation switches keep their kickback off the bitlines, and
the array's wordline drivers rise slowly enough that END cuts each read at
a small bitline swing (``doc/design_notes.rst``).

Standby current
---------------

The macro draws no static current of its own: with EN low every wordline,
write driver and amplifier is off, and what remains is the leakage of the
cells and drivers and, while CLK runs, the input latches' clocking. The
``standby`` bench (``make standby``) takes the VDD pin current from a
transient of the whole macro, never from an operating point, after three
writes and a read have left a written pattern in the cells. The idle figure
is the average over the last 500 ns of 1 us with EN low and CLK stopped low.
The clocked figure is the average over three cycles with EN low, CLK
running at the benches' 6.5 ns clock and WE low. With WE high the data
latches also open in every low phase and draw more. Schematic macro with the extracted
column, the kit cells as drawn, trimmed codes, ``make standby`` of
2026-12-25 on commit 814b1c5.

====== ================ ============ =================================== ==================
Corner Supply, temp     Idle (uA)    Clocked, EN and WE low (uA)         Clocked (pJ/cycle)
====== ================ ============ =================================== ==================
tt     1.80 V, 27 C     0.032        26.85                               0.314
ss     1.62 V, -40 C    0.009        23.80                               0.251
ff     1.98 V, 105 C    9.87         41.37                               0.532
sf     1.62 V, -40 C    0.008        23.08                               0.243
fs     1.98 V, 105 C    7.22         37.97                               0.489
====== ================ ============ =================================== ==================

At ff and fs the idle current is PMOS subthreshold leakage, and it has
settled within the window. Much of it is the wordline drivers' output
PMOS, which are off while their wordline is low, and the cells' pull-up
PMOS (a split by block at ff with the ``standby_split`` bench on the
circuit before the wordline end was replaced, with 4 um driver PMOS: row
decoder 5.79 uA, array 2.03 uA, SAE driver 1.33 uA of 11.45 uA). The array
drivers' output PMOS is 1.5 um. At tt, ss and sf the figure is an upper bound: nodes that each
read leaves low charge back through devices in subthreshold, so the current
still falls as about 1/t when the window closes. With CLK running, almost
all of the current is the input latches' enables and clock pins, so stop CLK
to reach the idle figure.

Model
-----

``model/nitrow_model.sv`` is a real-number SystemVerilog model of the core
for Icarus. Its read access is
t_access = t_wordline + t_sae(code) + t_sense, with parameters from block
runs at each corner (``model/params/CORNER.params``, written by
``make model-sweep``). The bitline split grows at the corner's slope from
the start of development until the earlier of the read wordline's end and
SAE. A read fails, leaving Q unknown, when that split is under 60 mV. While a wordline or the write drivers are on,
an input change corrupts the array as the transistors would. The model is
compared with the transistor macro at tt by the ``model`` bench, and at every
corner by ``make model-sweep`` (``doc/model_sweep.rst``):

.. image:: access_temperature.png
   :width: 600

Stability and start-up
----------------------

The macro has no feedback amplifier and no self-biased block: the StrongARM
amplifiers are clocked latches, the detector is an inverter, and every bias
is a supply rail. So no stability or start-up figure applies. The bistable
parts (cells, the ARM latch) power up unknown, and the first write or read
defines them, as the power-up rule above says. The amplifiers' output
latches settle high.

Limits of the design and runs not made
--------------------------------------

- Read energy is 4.937 pJ at tt, under the specification's 5 pJ and over
  the design's own 4.75 pJ target, which is listed in ``signoff/pending``.
  With the kit cells as drawn the input latches take 0.79 pJ of it, and the
  replica line with its precharge drive about 0.62 pJ. The attempts are in
  ``doc/failures.rst``.
- The cycle time at ss meets its 6 ns with 4.5 ps to spare. The access
  bench prints at a 50 ps step, and small changes of the netlist moved its
  access figure at ss by up to 30 ps on the same circuit.
- Only the replica column is drawn and extracted. The array, decoder and
  periphery run as schematics with estimated wire loads, the latches with
  their routed wire capacitance lumped on each net, and the kit cells of the
  timing control and the latches as the kit draws them.
- The crossing runs (``doc/crossings.rst``) run each block's shortest bench
  once at four crossing corners without mismatch, outside CI. In the
  ``make crossings`` of 2026-12-25 (schematic, extracted column) the
  read energy at fast_high_rc (1.98 V, 105 C, heavy MIM) reads 6.39 pJ, and
  the trim steps and the reference generator miss the limits that the
  specification holds at tt.
- No noise run was made: ngspice's devices are silent in transient, and no
  ``.noise`` estimate of the amplifiers was made. The offset row covers
  mismatch only.
- The pattern rows of the sign-off run without mismatch. Mismatch runs cover
  the sense path (200 samples at tt, 20 at each other corner), the
  amplifier (50 at each corner) and twelve back-to-back reads of newly
  selected rows in the whole macro (3 samples at tt, sf, ss and ff). Both
  patterns with one mismatch draw at each corner were run once outside CI,
  on the circuit of commit 330e738 with the kit cells on their plain
  netlists, and read without a bit error (design notes). On the circuit of
  commit 814b1c5, with the kit cells as drawn, pattern 0 with one mismatch
  draw (seed 1) at tt and at sf read no bit error (the decks of the sign-off
  of commit 444982a run by hand on 2026-12-25 with the kit's mismatch switch
  on, schematic macro with the extracted column).
- The idle current at tt, ss and sf is an upper bound (see Standby current).
- There is no Liberty view of the macro.
- The plot of the bitline split and offset samples was not made.
- The model reads 2.0 % to 3.3 % fast against the schematic macro at every
  corner (``make model-sweep`` of 2026-12-25 on the circuit of commit
  814b1c5).
