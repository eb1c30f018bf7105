Design notes
============

Line levels above VDD during an access
--------------------------------------

The bitlines and the replica lines float a little above VDD during the high
phase of CLK. When PCH_B rises at the start of an access, the gate-to-drain
overlap of the precharge and equalizer PMOS couples every bitline up, and the
replica lines follow RPCH_B in the same way. The replica lines get a second
lift when RWL rises, through the overlap of the four replica cells' access
devices on each line. Nothing pulls a line back to VDD until the next
precharge, so an undischarged bitline stays at the raised level for the rest
of the high phase.

The figures below come from the access bench (schematic macro with the
extracted replica column, code 1, no mismatch), read from its waveform table
around each of the four reads.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Level
     - tt, 1.8 V, 27 C
     - ff, 1.98 V, 105 C
   * - Bitline after PCH_B rises
     - 1.881 V (+81 mV)
     - 2.088 V (+108 mV)
   * - RBLM just before it discharges
     - 1.857 V (+57 mV)
     - 2.028 V (+48 mV)

Both lines of a bitline pair rise together (1.881 V on BL0 and BLB0 at tt),
so the differential signal that the sense amplifier resolves is unchanged.
RBLM starts about 57 mV higher in every read, which lengthens the replica
discharge by a few percent. The lift is the same from read to read, so the
trim absorbs it as a fixed part of the SAE delay: the trim bench finds the
first and the eleventh read within 0.23 % at every code (extracted column,
tt), and the recovery bench holds back-to-back reads at 6 ns within the 2 %
of its row. The lift therefore does not matter for tracking.

For the junctions, the lift forward-biases the drain-to-well junction of each
precharge PMOS by at most 108 mV (ff). A silicon junction at that bias
conducts orders of magnitude less than one cell's read current, so the
lines do not leak into the well. The NMOS drains see at most 2.09 V of
reverse bias to the substrate. That level is 0.11 V above the specification's
upper supply of 1.98 V and is reached across the 1.8 V devices that connect
to a bitline (access, precharge, mux). The kit's voltage ratings for
transient levels above the supply range were not looked up for this note, so
the datasheet states the 2.09 V as measured and makes no claim against a
device rating.

Leaf schematics of the drawn column
-----------------------------------

The five leaves inside the drawn column (``bitcell``, ``replica_cell``,
``replica_precharge``, ``trim_cap`` and ``sae_driver``) are drawn as
circuits: devices in their topology joined by wires, inputs on the left,
outputs on the right, VDD at the top and VSS at the bottom. Each keeps its
sizes and their reasons beside the devices. Their netlists were compared with
netgen (the kit's ``sky130A_setup.tcl``) against the netlists of the earlier
schematics, whose devices were joined only by labels, and all five gave
``Circuits match uniquely``. A second comparison, device by device, found the
same pins, models and parameter strings. The energy work left these five
leaves unchanged, so no other difference was expected. The bitcell keeps
labels on its inner nodes Q and QB, because the benches preset them by name.
The other leaves' inner nets now carry xschem's default names, and no bench
probes them.

Leaf schematics of the periphery and row decoder
------------------------------------------------

The nine other leaves are drawn in the same way. The StrongARM's
cross-coupled pair is drawn crossed, the predecoder's three-device stacks and
the write driver's two-device stacks are drawn as stacks, and the kit cells of
``timing_control`` are joined by wires. Every instance keeps its name, its
sizes and the reasons for them, and every cell keeps its port order. Each
netlist was compared with netgen (the kit's ``sky130A_setup.tcl``) against
the netlist of the earlier schematic, whose devices were joined only by
labels, and a second comparison, device by device, found the same instance
names, models and parameter strings. Only the inner nets changed, from their
labels to xschem's default names. No bench presets or probes an inner net of
these cells, so none of them keeps a label.

.. list-table::
   :header-rows: 1
   :widths: 30 15 35 20

   * - Cell
     - Devices
     - netgen
     - Device by device
   * - ``sense_amp``
     - 21
     - Circuits match uniquely
     - same
   * - ``precharge``
     - 3
     - Circuits match uniquely
     - same
   * - ``column_mux``
     - 10
     - Circuits match uniquely
     - same
   * - ``write_driver``
     - 6
     - Circuits match uniquely
     - same
   * - ``predecoder``
     - 28
     - Circuits match uniquely
     - same
   * - ``row_gate``
     - 4
     - Circuits match uniquely
     - same
   * - ``wordline_driver``
     - 4
     - Circuits match uniquely
     - same
   * - ``wordline_load``
     - 24
     - Circuits match uniquely
     - same
   * - ``timing_control``
     - 19
     - Circuits match uniquely
     - same

Wires that cross without a junction dot are not connected. The column mux's
select lines, the predecoder's address lines and the timing control's
feedback of PCH_B and ARM cross other wires in this way. The kit cells of
``timing_control`` take VDD and VSS through their power attributes, so those
two ports carry no wire.

The planted fault with the minimum-size input pair was written again against
the redrawn amplifier. Its netlist differs from the good one only in W, L and
the finger count of MIL and MIR, as before, and the junction areas follow
from those through their expressions.

Read wordline end
-----------------

A read's wordline ends well before SAE, so the bitlines stop at a split of a
few hundred millivolts instead of swinging to ground. The cell
``wordline_end`` in the row decoder starts a chain of four inverters
(0.42/0.42 um at L = 0.20 um) with RWLEN, which rises only in reads and at
the same time as WLEN. The chain's output and ARM, the timing control's latch
that RWL sets and CLK's fall clears, drive a NOR that gives END_B. One NOR per
high predecoded line turns END_B into END0 to END3, and the row gate is a NOR3
of its two predecoded lines and its group's END. The selected row's gate pulls
its driver's input low through a 0.84 um NMOS, and the wordline driver, whose
first-stage PMOS is 2.0 um and output NMOS 2.4 um, drops the far wordline
about 111 ps after RWL rises at tt. The pulse is set so that a newly
selected row's wordline, which rises 10 to 20 ps later than a repeated
row's, still rises before END cuts it (see the design failures). ARM holds END until CLK falls, by which time
SAE has ended WLEN and the predecoders, so no wordline rises again. A write
raises neither RWLEN nor ARM, so its wordline stays on until CLK falls. The
replica wordline uses the same row gate with END tied to VSS, so RWL still
rises with the array's wordline and DET alone ends it. Nothing new hangs on
RBLM, and SAE still comes from the dual replica alone.

The pulse is a gate delay and does not track the cell current, so the split
at its fall moves with the corner. The sense bench, which carries the same
pulse gate, predecoder, row gate and driver as the decoder, gives these
figures without mismatch (``signoff sim signoff/nitrow.toml sense --corner C
--samples 0 --at code=N``, extracted column, 2026-12-24, on the shipped
circuit). Times are from RWL rising through 50 %, and the split is DL - DLB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Wordline fall
     - Split at the fall
     - SAE
     - Split at SAE
     - Fall ahead of SAE
   * - tt
     - 0
     - 111 ps
     - 352 mV
     - 409 ps
     - 452 mV
     - 299 ps
   * - tt
     - 7
     - 111 ps
     - 352 mV
     - 944 ps
     - 452 mV
     - 833 ps
   * - ss
     - 0
     - 218 ps
     - 395 mV
     - 635 ps
     - 554 mV
     - 417 ps
   * - ss
     - 7
     - 218 ps
     - 395 mV
     - 1661 ps
     - 584 mV
     - 1443 ps
   * - ff
     - 0
     - 72 ps
     - 327 mV
     - 304 ps
     - 431 mV
     - 233 ps
   * - ff
     - 7
     - 72 ps
     - 327 mV
     - 648 ps
     - 430 mV
     - 576 ps

At the trimmed code the smallest split at SAE without mismatch is 214 mV at
fs (fall 68 ps after RWL, 162 mV at the fall) and the largest 1142 mV at sf.
The split keeps growing for a while after the 50 % point of the fall,
because the cell still conducts on the wordline's tail.

Two other ends were run and not kept (see the design failures). Ending the
enable at the low predecoder sends both edges through the same predecoder,
row gate and driver, but the predecoded line rises through a 0.84 um enable
PMOS and the row gate pulls down through a 0.42 um NMOS, so the wordline fell
320 ps after RWL (split 1.41 V at tt). END taken from ARM alone fell after
SAE. The light third replica line with its own detector was not built: its
detector trips only after a line of its own has discharged from RWL's rise
and then needs the same row gate and driver, so its end comes later than
RWL's own gates, which already ended the wordline 250 ps after RWL with a
split of 1.1 V, and it adds a line to discharge and restore in every read.
No run gives its split over the corners.

Kickback on floating lines
--------------------------

From the wordline's fall to SAE the lines float, and the amplifier's
kickback lands on them. The worst case is the smallest split with the
longest float, fs at code 7: the split is 162 mV at the fall and 212 mV when
SAE rises 880 ps later. As the amplifier fires, DL droops from 2.02 V to
1.39 V and DLB from 1.81 V to 1.26 V, and the split falls to 135 mV at its
least, but never changes sign. With the output latch preset to the opposite
value (Q low), Q rises 450 ps after SAE and the read is right. (Sense bench
at fs, code 7, no mismatch, extracted column, its deck taken from
``signoff sim`` with DL, DLB, SAE, Q and WL written out and the amplifier's
latch preset by ``.ic``, on the shipped circuit, 2026-12-24.)

Dummy cells of the replica column
---------------------------------

The twelve dummies on RBLM are replica cells with the wordline tied to VSS:
both inverter gates are tied to VDD, so both storage nodes are held low by
construction and each dummy starts every run, and every read, in the same
state. Each dummy then leaks from RBLM through both of its off access
devices, against one for a bitcell that stores data. The single replica
reference of the sense bench uses the same dummies. Against the former
bitcell dummies the reference's delay did not move at tt (459.37 ps in both
runs of ``signoff sim signoff/nitrow.toml sense`` on 2026-12-23, made on a
trial column with a 7.5 um replica precharge that was not kept).

SAE driver output
-----------------

The SAE output stage drives the eight amplifiers' tails and resets and the
SAE wire. Its PMOS is 10 um and the SAE_B buffer 2.5/1.0 um, half of the
former sizes, with the output NMOS kept at 3 um so that its five drawn
fingers stay above the minimum width. SAE rises 10 % to 90 % in 51 ps at tt
(31 ps before), SAE comes 10 ps later at tt (476 ps from RWL), and the
driver's share of the read falls from 0.422 pJ to 0.332 pJ in ``make
energy``. Over 200 mismatch samples at tt the SAE sigma is 7.64 ps against
10.41 ps for the reference, a ratio of 0.734 (sign-off of 2026-12-24).

