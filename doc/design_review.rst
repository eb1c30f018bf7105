Design review
=============

The plan was reviewed before design work, and a second set of cases was
worked through it later. Each finding is kept here with the run or test that
covers it. A result says which run made it and whether it comes from the
schematic. "Not run yet" means exactly that.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - The whole-macro bench over 128 cycles takes 28 to 47 CPU minutes a
       corner, past the run limit.
     - high
     - The pattern is split into two runs a corner (``pattern`` 0 and 1),
       64 cycles each, with every write flipping its cell.
     - CPU time of one tt macro run and of one whole ``signoff run``, in the
       README. Run, schematic: one tt pattern run took 392 s of CPU with the present 200 ps maximum step (493 s with 50 ps) on a lightly loaded machine. The whole of ``.ci/run`` with its ``signoff run`` took 142 CPU minutes, 19 minutes on 8 cores, with pattern runs of 8 to 9 minutes while eight shared the cores. With the drawn column and the replica wordline copy, one whole ``signoff run signoff/nitrow.toml`` took 327 CPU minutes and 65 minutes of wall time while five trim marches shared the machine, and four of its pattern runs were ended by the kernel for want of memory (README, Simulation time).
   * - R2
     - An off trim unit switched at its bottom plate floats down with the
       line and loads it after the first read, so the first read is slow.
     - high
     - Each unit's top plate is switched by a transmission gate and its
       bottom plate sits on VSS, so an off unit is isolated.
     - Trim bench at tt, delays from the operating point and after ten
       warm-up reads within 2 % at every code. Run in ``signoff run`` (row trim_history), extracted column: the first and the eleventh read differ by 0.23 % at worst over the eight codes.
   * - R3
     - The array's precharge cell restores the replica lines far too slowly,
       so the next read starts with RBLM low and SAE fires early.
     - high
     - Own replica precharge for the code-7 load, RWL ended by SAE,
       replica restore as soon as RWL is low, SAE armed after RWL rises.
     - Access bench at ss -40 C, codes 1 and 7, back-to-back reads at
       6 ns, RBLM within 20 mV of VDD at each CLK rise. Recovery bench in ``signoff run`` (rows replica_restore, recovery_reads, recovery_sae_spread), extracted column, ss: RBLM is within 0.0004 mV of VDD at every CLK rise at codes 1 and 7, no read error, and the SAE delay varies by 0.24 % at most over ten reads. The trim bench gives a code-7 restore of 895 ps at ss (row replica_precharge).
   * - R4
     - A registered front end lets the previous row's wordline fire.
     - high
     - Latches transparent while CLK is low.
     - Bench ``row_change`` (row change every cycle, routed front end in the
       macro) at ss, rows row_change_errors and old_wordline: 0 bit errors,
       and the previous row's wordline stays below 0.6 mV while CLK is
       high (limit 100 mV). (``signoff run`` of ``.ci/run`` on commit 1385beb, schematic macro with the extracted column.)
   * - R5
     - At code 1 the replica discharge is under 150 ps and a small detector
       adds trip spread, so the sigma ratio misses 0.85 too often.
     - medium
     - A fixed load per replica line, a detector of at least 2.5 um2 at
       L of 0.3 um or more.
     - Trim bench, replica discharge time at code 1 at tt. Row replica_discharge in ``signoff run``, extracted column: 326 ps at tt. The fixed loads are gone, because the drawn column's wiring carries more than they added.
   * - R6
     - The reference generator is slower than the shipped one, which
       flatters the sigma ratio.
     - medium
     - The reference's own fixed load equalises its mean delay at tt.
     - Sense bench at tt without mismatch, the two delays within 1 %.
       Row reference_match in ``signoff run``, extracted shipped column: the reference is 0.09 % slower than the shipped generator at tt, code 1, with its fixed load raised to 3.3 um to follow the extracted column.
   * - R7
     - Minimum-size sense amplifier devices give 10 to 14 mV of offset.
     - medium
     - Input pair of 2 um2 or more at L of 0.5 um or more, latch devices
       of 1 um2 or more at L of 0.3 um or more.
     - Offset bench, 50 samples at every corner in CI. Row sa_offset_sigma in ``signoff run``, schematic: 7.0 mV to 8.6 mV over the five corners, 8.6 mV at fs. A separate run of 200 samples at tt (``signoff sim signoff/nitrow.toml offset --corner tt --samples 200``) gave 6.97 mV.

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C1
     - Front-end latches that open at CLK fall pass new inputs to the
       decoder and write drivers while WLEN and WDEN are still falling, so
       a word that was not addressed can be written.
     - high
     - The latches open only while CLK is low and IDLE, a timing-control
       output that is high once WLEN, RWLEN and WDEN are all low, is high
       (finding N3 replaced PCH_B with IDLE).
     - Bench ``inputs_high`` at ss, row inputs_high_errors: every input
       flips during CLK high and then takes the next access, and no bit is
       wrong. (``signoff run`` of ``.ci/run`` on commit 1385beb, schematic macro with the extracted column.) The logic bench sees the same case in Icarus
       (rows logic_failures and reset_unknown: 0 and 0), and the planted
       fault ``tests/faults/clock_only_latches.patch`` (latches open on CLK
       low alone) fails logic_failures.
   * - C2
     - A late address meets the latch setup but the decoder is still
       settling when WLEN rises, so the previous row's wordline pulses
       during a write.
     - high
     - The front end's outputs must settle 1 ns before CLK rises, and the
       resulting input setup time is published.
     - Bench ``input_window`` at ss and ff, row input_window_errors: every
       input valid only from the published setup time (2.8 ns) to the hold
       time (0.6 ns), 0 bit errors. (``signoff run`` of ``.ci/run`` on commit 1385beb, schematic macro with the extracted column.) The flow's slow-corner slack
       is +0.042 ns (row slack_slow).
   * - C3
     - RWL made from WLEN alone rises on a write, so SAE fires and loads
       the write data into Q.
     - high
     - RWL has its own enable RWLEN from the timing control, asserted on
       reads only and ended by SAE.
     - Macro bench, where any change of Q across a write cycle counts as a
       bit error. Rows function_typical and pattern_errors in ``signoff run``, schematic: 0 bit errors for both patterns at every corner. RWL is now also ended by the detector output.
   * - C4
     - An offset search by ``alterparam`` and ``reset`` can draw a new
       mismatch sample at every step and read a sigma that is too low.
     - high
     - The differential input is stepped by ``alter`` with no reset, so one
       sample lasts the whole search, and the search is repeated on the
       same sample.
     - Offset bench prints the repeat difference. Row sa_offset_sigma in ``signoff run``: the repeated search gave the same offset in every sample at every corner.
   * - C5
     - The drawn replica column has no DRC or LVS gate, and the trim bench
       runs on the schematic, so an open trim unit would ship.
     - high
     - A configuration of kind analog for the drawn column, with DRC and
       LVS, and the trim bench on its extracted netlist.
     - ``signoff run signoff/replica_column.toml``: DRC (KLayout and Magic)
       clean, LVS match, and the trim bench on the extracted column gives
       steps of 67.9 ps to 79.3 ps at tt. The planted fault
       ``tests/faults/open_trim_unit.patch`` leaves one RBLB trim unit off
       its switch, and the column's LVS fails on it (faults check of the
       same run).

Review of the drawn column, trim procedure, model and front end
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - N1
     - The input latches add about 0.25 pJ to a read that already costs
       4.83 pJ, and the extracted column adds tens of fF, so the macro
       passes 5 pJ at tt.
     - high
     - An energy split by block first, then a core at 4.25 pJ or less with
       the extracted column, and data latches that open only on writes.
     - ``make energy`` splits the read by block (README). Three attempts
       are recorded in ``doc/failures.rst``. Access bench at tt with the
       extracted column: 4.84 pJ before the front end. With the routed front
       end the access bench reads 5.503 pJ at tt, over 5 pJ. The front end
       takes 0.56 pJ in the split. Three more attempts are recorded in
       ``doc/failures.rst``, and the row is listed in ``signoff/pending``.
   * - N2
     - A circuit fault planted inside the drawn column changes only its LVS
       reference once the column is extracted, so it moves no simulated
       figure.
     - high
     - Circuit faults go into blocks that stay schematic. The reversed
       TRIM bus on the column's instance comes with the model.
     - ``tests/faults/minimum_input_pair.patch`` draws the sense
       amplifier's input pair at minimum size, and ``sa_offset_sigma``
       fails on it (faults check of ``signoff run
       signoff/nitrow.toml``). ``tests/faults/reversed_trim.patch`` wires
       TRIM[2:0] in reverse on the column's instance, and model_agreement
       fails on it (the transistor access moves by about 230 ps at tt while
       the model's block runs do not). (``signoff run`` of ``.ci/run`` on commit 1385beb, schematic macro with the extracted column.)
   * - N3
     - Latches opened by PCH_B settle the front end's outputs 0.3 ns before
       CLK rises at ss, against the 1 ns needed.
     - high
     - The latches open on a timing-control output that marks every
       wordline and WDEN low.
     - Flow bench: slack at the slow Liberty corner with a 5 % derate
       +0.042 ns (row slack_slow), at the fast corner 0.000 ns, 0
       routing violations. In transistors at ss, the latched address settled
       about 1.1 ns before CLK rose after a write.
   * - N4
     - The latches close one enable delay after CLK rises, so an input
       that changes just after the edge can pass, and no hold time is
       published.
     - high
     - A hold time from transistor runs at ss and ff, constrained in the
       flow, with the routed front end and its hold buffers in the macro.
     - Published hold time 0.6 ns, constrained in the flow and checked by
       ``input_window`` at ss and ff (0 bit errors). The routed netlist
       needed no hold buffers. (``signoff run`` of ``.ci/run`` on commit 1385beb, schematic macro with the extracted column.)
   * - N5
     - A first pass at code 7 plus one guard step wraps to code 0, and two
       160-cycle marches in one run pass the 30-minute limit.
     - medium
     - A first pass at code 7 fails the procedure, the table refuses codes
       outside 0 to 7, and each code is one ``signoff sim`` whose record is
       written as it ends.
     - ``make trim`` record in ``trim/codes.spice`` and the README.
       ``tests/test_trim_table.py`` covers codes 8 and -1 and a garbled
       table, in the reader and in ngspice, and ``tests/test_trim_search.py``
       a first pass at 7 and a resumed search. The run of 2026-12-25 found
       code 0 passing at every corner and ships code 1 everywhere. Each march
       ran as its own ``signoff sim`` and took 33 to 43 CPU minutes.

Review of the read energy plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - E1
     - A trigger that ends the wordline through the timing control, WLEN,
       the predecoders, the row gate and the driver still leaves it on
       until about SAE, with a split near 1.3 V.
     - high
     - A read's wordline ends through a third input of the row gates, from
       a delay chain started by RWLEN and held by ARM, one END line per
       high predecoded line.
     - Sense bench with the decoder's pulse gate, row gate and driver, no
       mismatch, codes 0 and 7 at tt, ss and ff (design notes, Read
       wordline end): the far wordline falls 72 to 218 ps after RWL with a
       split of 327 to 395 mV, and 233 to 1443 ps ahead of SAE at every
       corner and code. Run, schematic macro parts with the extracted
       column, 2026-12-24. The pattern rows at every corner cover the first
       read of a new row, which the first chain cut too early (design
       failures).
   * - E2
     - An inverter on RBLM can't trip near 1.3 V, because a PMOS there has
       less gate drive than its threshold.
     - high
     - The trigger is a gate delay from RWLEN, not a detector on RBLM.
     - Row bitline_split at every corner, 20 mismatch samples each, with the
       same end in the sense bench. Without mismatch the split at SAE is
       214 mV at fs and 452 mV at tt at the trimmed code (design notes).
       In the sign-off of 2026-12-24 the least of the 20 samples of each
       corner is 130 mV, at fs.
   * - E3
     - A second detector on RBLM moves SAE by 13 to 34 ps and the reference
       match by -3 % to -7 %.
     - medium
     - Nothing new loads RBLM. The chain takes RWLEN and ARM only.
     - Rows reference_match, sae_sigma and sae_sigma_reference in
       ``signoff run``. In the sign-off of 2026-12-24 the reference reads
       -0.15 % at tt at the trimmed code without mismatch, and over 200
       samples the sigma ratio is 0.734.
   * - E4
     - At a floating split both amplifier inputs conduct, and the latch
       pair that the offset row needs sets most of the amplifier's energy.
     - medium
     - The amplifier keeps its offset sizes. Its tail (0.84 um), resets and
       output buffer shrink and its inner resets go, and its line is
       measured at the chosen split.
     - ``make energy`` at tt on the shipped circuit: amplifiers 0.961 pJ
       (budget 0.95 pJ), against 0.960 pJ at a full swing before. Offset
       sigma over 50 samples 8.41 mV at ff and 7.76 mV at fs with the
       final amplifier (``signoff sim ... offset``, 2026-12-23).
   * - E5
     - The other budget lines were not backed by C x V x VDD.
     - medium
     - Precharge 0.5 um with a 0.42 um equaliser, SAE straight into the
       gate that holds PCH_B, ``inv_4`` on PCH_B, the SAE driver's output
       stage halved. The replica precharge keeps 15 um, which the
       project's 1 ns restore row at ss needs. Whole macro 4.75 pJ or less
       at tt as the target, 5 pJ as the row.
     - ``make energy`` at tt, schematic column: 4.586 pJ (5.186 pJ before).
       Access bench at tt, extracted column: 4.912 pJ, under the row by
       0.088 pJ and over the 4.75 pJ target by 0.16 pJ (sign-off of
       2026-12-24).
       Attempts in the design failures. The target is listed in
       ``signoff/pending``.

Review of the wordline end and the drawn bit slice
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - W1
     - The read wordline's end, a fixed delay from RWLEN, races the
       selected row's own rise. A newly selected row rises 10 to 20 ps
       later, at fs a slow PMOS lifts it slowly, and with mismatch reads
       are cut before their wordline has risen.
     - high
     - Each group of four rows ends its read from its own wordlines: a trip
       on the group's wordlines sets END, which a latch holds until CLK
       falls. It sets only in a read and clears on CLK low as a level. The
       sense bench reads a newly selected row after a write and after a
       read and a repeated row, through predecoder inputs that switch. New
       rows read_change_errors and read_change_split: back-to-back reads
       of newly selected rows with complementary words, three mismatch
       samples at tt, sf, ss and ff.
     - ``read_change`` on the former end (commit ddb948e's circuit): 29 bit
       errors in one tt draw, least splits of -1.1 mV (tt) and 6.6 mV (ff),
       both rows failed (design failures). On the end from the wordline, in
       the sign-off of commit 330e738 on 2026-12-24: no bit error in the twelve draws and a least split of 227.5 mV (sf, sample 1). Sense bench without mismatch at the five
       corners: every wordline peak at least 97.9 % of VDD (89 % at ff and
       fs with the former end), table in the design notes. Least split at
       SAE over 20 samples in the sign-off of commit 330e738 on 2026-12-24: 376.1 mV at ss (90 mV row). Both patterns with
       one mismatch draw at each of the five corners: no bit error in the ten runs (design
       notes).
   * - W2
     - 0.088 pJ of margin on the read energy row leaves no room for the
       wire of a drawn slice.
     - high
     - The design's 4.75 pJ target is met before more of the core is
       drawn, with named means shown as C x V x VDD.
     - Access bench at tt in the sign-off of commit 330e738 on 2026-12-24: 4.882 pJ, under the 5 pJ row
       and over the 4.75 pJ target, which stays in ``signoff/pending``. The
       end from the wordline added 0.224 pJ. The replica wordline ended
       through its row gate's END input (-0.021 pJ), the amplifier's latch
       pair at NMOS 3.0 um and PMOS 1.0 um (-0.169 pJ), and a lighter end
       cell and SAE driver output stage (-0.067 pJ) were kept. A faster cut
       after END and smaller latch pairs were run and not kept, and the
       front end's enables and the timing control's cells were estimated
       and not run (design failures).
   * - W3
     - Plain kit netlists lack junctions and inner wiring. As drawn, a read
       took 5.43 pJ and ss missed its restore.
     - high
     - Kit cells as drawn, shorter amplifier latch, plain input latches,
       amplifier isolation, slower array wordline drivers, wider precharge.
     - Sign-off of commit 814b1c5: 4.937 pJ at tt, met (design failures).
