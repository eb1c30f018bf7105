Real-number model
=================

``model/nitrow_model.sv`` is a real-number SystemVerilog model of the core
behind the input latches, for Icarus (``iverilog -g2012``). It has the core's
pins and its IDLE output, stores 32 words of 8 bits and follows the
transistor core's timing from block runs at one corner. Every cell and Q are
unknown (X) at power-up. Q holds through writes and idle cycles, and the
first write of a word defines it.

A read returns its word at

   t_access = t_wordline + t_sae(code) + t_sense

after CLK rises, where t_wordline runs from CLK to RWL, t_sae(code) from RWL
to SAE at the trim code on the TRIM pins, and t_sense from SAE to Q, rising
or falling, into 10 fF. The read is correct only while the bitline split at
SAE,

   split = split_slope x (t_sae(code) - t_develop)

is at least the amplifier's offset budget. The budget is 60 mV, six times
the specification's 10 mV limit on the offset sigma, so an amplifier that
meets its row fails about one read in 1e9. A smaller split leaves Q unknown.

IDLE falls when WLEN rises after CLK rises. It rises a measured delay after
SAE on a read, or after CLK falls on a write, so the wordline and the write
drivers stay on for a while in the low phase, as they do in the
transistors. While IDLE is low, a change at the core's inputs acts on the
array as the transistors would:

- An address change on a write writes both rows for as long as each one
  was on. A row whose wordline or data was on for less than the write time
  keeps a bit only where it already held the new value, and the other bits
  become unknown.
- A data change on a write restarts the write time of the bits that
  changed.
- An address change on a read spoils Q, and the new row's cells become
  unknown where they differ from the old row's, because the bitlines that
  the old row discharged can write them.
- An EN or WE change while CLK is high spoils the access. A read leaves Q
  unknown and a write leaves its word unknown. EN rising late in the high
  phase starts an access that is spoiled in the same way.
- A TRIM change before SAE spoils the read, and so does CLK falling before
  SAE.

Input latches that open on CLK low alone therefore corrupt the memory in the
model. With the tt parameters of 2026-12-25, the logic bench (March C- and
2000 random accesses, seed 1) finds no failure in 2608 checks, and with
latches that open on CLK low alone (the planted logic fault) it finds 1746. The test
bench ``tests/cases/model_window_tb.sv`` shows the corrupted bits.

Parameters
----------

The model reads one corner's parameters from the file given as
``+params=FILE``. Its first line names the generator, and every other line
holds a name and a value. A missing, unknown, repeated or garbled entry
stops the simulation with an error. The tt column below is
``model/params/tt.params`` of the ``make model-sweep`` of 2026-12-25, from
block runs on the schematic with the extracted replica column.

========================= ============================================================ ========
Name                      Meaning                                                      tt
========================= ============================================================ ========
replica_wordline_ns       CLK rise to RWL at 50 %, t_wordline                          1.088
wordline_ns               CLK rise to the far wordline (row 15) at 50 %                1.102
decoder_ns                WLEN to the far wordline, taken for a row that an address     0.503
                          change selects
sae_codeN_ns              RWL to SAE at 50 % at trim code N, t_sae(N)                  0.451 to 0.984
split_slope_mv_per_ns     Bitline split rate at the amplifier input                    2251
develop_ns                Start of the split line, counted from RWL, t_develop         0.040
offset_budget_mv          Split that a read needs at SAE                               60
sense_rise_ns             SAE to Q rising through 50 % into 10 fF                      0.430
sense_fall_ns             SAE to Q falling through 50 % into 10 fF                     0.416
idle_fall_ns              CLK rise to IDLE falling, the earlier of a read and a write   0.632
idle_read_ns              SAE to IDLE rising on a read                                 0.218
idle_write_ns             CLK fall to IDLE rising on a write                           0.389
write_ns                  Far wordline at 50 % to the slowest written cell at 90 %     0.245
wordline_end_ns           RWL at 50 % to the far wordline falling through 50 % on a     0.210
                          read, where the split stops growing
========================= ============================================================ ========

Block runs
----------

Three block decks, each loaded by its next stage with the macro's own
subcircuits, give the parameters. They drive the replica column's pins
themselves and never go through ``spice/nitrow.spice``, so a wiring fault in
the macro moves the transistors but not the model.

=============================== ===============================================================
Deck                            Circuit and figures
=============================== ===============================================================
``benches/model_wordline.sp``   Timing control and decoder in the core, with the array, the
                                column periphery and the replica column at the trimmed code as
                                their load. A read and a write of word 31 give the wordline,
                                IDLE and write figures.
``benches/model_sae.sp``        Timing control, replica wordline and replica column with the
                                eight amplifiers on SAE. One read at each code 0 to 7 gives
                                t_sae(code).
``benches/model_sense.sp``      One bit's two columns with their periphery and amplifier, the
                                timing control and the generator at the trimmed code. Three
                                reads make Q fall, rise and fall, and give t_sense and the
                                split line through 50 mV and 150 mV.
=============================== ===============================================================

The wordline deck steps at most 20 ps. At the 50 ps step of the macro
benches, CLK to RWL read 16 ps and RWL to SAE 14 ps longer at tt than at a
5 ps step, and at 20 ps both came within 2 ps.

The ``model`` bench
-------------------

``signoff sim signoff/nitrow.toml model --corner tt --samples 0 -j 1`` runs
the three block decks through signoff's header and cells, writes the
parameter file, runs the model in Icarus on the access bench's cycles
(word 31 at 7.5 ns, after writes that store the access bench's presets),
then runs ``benches/access.sp`` with its stimulus and measure on the macro.
It prints ``access_error_pct``, the absolute difference of the two access
times in percent of the transistors', which the specification's
``model_agreement`` row holds to 10 % at tt. It also prints the signed
error, both access times and every parameter. Any simulation or measure that
fails ends the bench with an error.

At tt the bench read 2.034 ns on the model against 2.076 ns on the
transistors, an error of 2.00 %, in 432 s of CPU (three block runs, Icarus
and the access deck, one ngspice at a time; the sweep of 2026-12-25).

The planted fault ``tests/faults/reversed_trim.patch`` wires TRIM[2:0] in
reverse order on the replica column's instance in ``spice/nitrow.spice``.
Code 1 then switches in the four-unit weight in the macro. With the patch
applied to a copy of the tree (model bench at tt on 2026-12-25, schematic),
the transistor access at tt rose to 2.316 ns
(240 ps later) while the model stayed at 2.034 ns, so the error rose to
12.16 % and the ``model_agreement`` row failed, as its ``[[fault]]`` entry
requires.

Running the sweep
-----------------

You run the model bench at every corner and at ss at three temperatures
with:

.. code-block:: sh

   make model-sweep

Two model benches run at a time (``MODEL_JOBS``), each with one ngspice at a
time. ``PYTHONPATH=python python3 -m nitrow.model sweep --reuse`` remakes the
tables from the runs already in ``build/model/runs`` without simulating
again.

====================================== ==============================================================
Output                                 Contents
====================================== ==============================================================
``build/model/runs/RUN``               The signoff run folder of each model bench
``build/model/runs.csv``               Model and transistor access, signed error and CPU of each run
``build/model/sae_delay.csv``          t_sae against trim code at every run
``build/model/access_code.csv``        Model access and split at SAE against trim code at every run
``build/model/access_temperature.csv`` Read access against temperature at ss, model and transistors
``build/model/logic.csv``              Checks and failures of the long logic record at each corner
``model/params/CORNER.params``         The parameters of each corner, committed for the logic bench
====================================== ==============================================================

Results
-------

These figures come from one ``make model-sweep`` on 2026-12-25 on the
circuit of commit 814b1c5, on the schematic macro with the routed front end,
the kit cells as drawn and the extracted replica column, at the trimmed
code 1. It took 30 minutes of wall time and 50 minutes of ngspice and
Icarus CPU with two runs at a time, with one model bench of a planted fault
beside it for part of the run.

============ ======== ========== ================= ========= ========
Run          Temp (C) Model (ns) Transistors (ns)  Error (%) CPU (s)
============ ======== ========== ================= ========= ========
tt           27       2.034      2.076             -2.00     432
ss           -40      3.215      3.292             -2.35     423
ff           105      1.548      1.596             -3.00     420
sf           -40      2.850      2.921             -2.44     411
fs           105      1.797      1.858             -3.29     450
ss           27       3.091      3.176             -2.66     444
ss           105      3.006      3.110             -3.34     436
============ ======== ========== ================= ========= ========

The model reads 2.0 % to 3.3 % fast at every corner. On the macro before
the front end most of a smaller error was the access bench's own step: with
its time step held to 10 ps the access bench read 1.636 ns at tt, against
1.669 ns at its usual 50 ps. That comparison was not repeated on this
circuit.

SAE delay (ns) against trim code, from the model's block runs:

======== ===== ===== ===== ===== ===== ===== ===== =====
Run      0     1     2     3     4     5     6     7
======== ===== ===== ===== ===== ===== ===== ===== =====
tt       0.451 0.516 0.591 0.670 0.747 0.828 0.906 0.984
ss       0.703 0.824 0.975 1.129 1.280 1.431 1.577 1.721
ff       0.340 0.379 0.426 0.476 0.526 0.578 0.628 0.678
sf       0.615 0.650 0.725 0.804 0.883 0.962 1.038 1.114
fs       0.411 0.483 0.564 0.647 0.730 0.815 0.898 0.981
ss 27 C  0.692 0.808 0.946 1.092 1.236 1.384 1.527 1.669
ss 105 C 0.682 0.796 0.923 1.056 1.188 1.324 1.457 1.591
======== ===== ===== ===== ===== ===== ===== ===== =====

Model read access (ns) against trim code:

======== ===== ===== ===== ===== ===== ===== ===== =====
Run      0     1     2     3     4     5     6     7
======== ===== ===== ===== ===== ===== ===== ===== =====
tt       1.969 2.034 2.109 2.188 2.266 2.346 2.424 2.502
ss       3.095 3.215 3.367 3.521 3.672 3.823 3.968 4.113
ff       1.509 1.548 1.596 1.646 1.696 1.748 1.798 1.848
sf       2.814 2.850 2.925 3.003 3.082 3.161 3.237 3.313
fs       1.725 1.797 1.878 1.961 2.044 2.129 2.212 2.295
ss 27 C  2.975 3.091 3.229 3.375 3.519 3.667 3.810 3.952
ss 105 C 2.892 3.006 3.133 3.266 3.398 3.534 3.667 3.801
======== ===== ===== ===== ===== ===== ===== ===== =====

The far wordline's end comes before SAE at every run and code, so the
model's split stops there: 323 mV to 426 mV by run, the same at every code,
far above the 60 mV budget, so no code reads unknown.

Long logic record
-----------------

The logic bench ``benches/logic/nitrow_tb.sv`` ran around the input latches
and the model with each corner's parameters of the same sweep, seed 1: 32 writes
that define every word, March C- on the 00 and 55 backgrounds, and 10 000
random accesses, with every input changing during CLK high.

====== ====== ========
Corner Checks Failures
====== ====== ========
tt     10608  0
ss     10608  0
ff     10608  0
sf     10608  0
fs     10608  0
====== ====== ========
