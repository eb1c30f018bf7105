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

The amplifier has since gained its two isolation switches (23 devices), and
``replica_wordline_driver`` was added as a copy of the wordline driver with
a wider output PMOS. Neither was compared with netgen in this way.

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
few hundred millivolts instead of swinging to ground. Each group of four
rows (one high predecoded line) has its own ``wordline_end`` cell, which
watches the group's four wordlines and raises the group's END, the third
input of its four row gates (``row_gate``, a NOR3 of the two predecoded
lines and END):

    END_k = not IDLE and not PHk_B and (a wordline of group k past its trip, or END_k)

IDLE is the NOR of RWLEN and ARM, from one ``wordline_end_enable`` gate for
the four cells. It falls with RWLEN, long before any wordline rises, stays
low through ARM after SAE has dropped RWLEN, and rises as a level when CLK
falls. A write raises neither, so its wordline is never cut. While IDLE is
high a PMOS restores each cell's trip node, so END is low at the start of
every access whatever state the latch powered up in, and a trip node left
low by the last read can't fire the next one. The three groups that are not
selected are held off by their high predecoded line, so one foot and one
END toggle in a read.

The set path has two stages. A 2 um NMOS on each wordline pulls END_B down
through a 4 um foot that conducts only in the selected group of a read, and
a weak stack of 0.42 um PMOS holds END_B high while the rows are low. An
inverter with a 4 um PMOS raises END on the group's four row gates. END
feeds back to an NMOS beside the wordline devices and opens the PMOS stack,
so END_B stays low after the row has fallen, until IDLE rises. The reason
for each size is written beside the device in the schematic.

The end was first a fixed chain of four inverters started by RWLEN. That
pulse raced the selected row's own rise, and with mismatch it won: reads cut
the wordline below 0.8 VDD and read wrong bits (design failures, Read
wordline ended before its own row had risen). A pulse that starts from the
wordline can't rise before the wordline has itself risen past the trip, and
a newly selected row that rises later is cut later too. With 3 um trip
devices END_B crossed half VDD at tt when the wordline stood at 0.76 VDD,
and the 2 um devices that were kept trip later still. The cut then takes
more than 120 ps (the row gate's END NMOS, the driver's first-stage PMOS, the
driver's NMOS), during which the wordline keeps rising, and END's rise and
the driver's first stage are PMOS edges, so the cut slows where the
wordline's own PMOS slows. A static CMOS trip near 0.8 VDD, which would
stop the rise earlier, needs more gate delays after the trip (design
failures), and each of them lengthens every read's wordline.

The sense bench reads with the decoder's end cell, predecoder, row gates and
driver, in four accesses: a write of row A, a read of row B (a newly
selected row after a write), a read of row A (a newly selected row after a
read, with the opposite data) and a read of row A again. Rows A and B sit in
different groups, so the high predecoded lines switch between them. The
table gives the far wordline's peak, its 50 % fall after RWL's 50 % rise,
and the split DL - DLB at that fall and when SAE rises, without mismatch,
for the chain that shipped before (commit ddb948e's end cell in the same
bench) and for the end from the wordline (commit 1a2e874)
(``signoff sim signoff/nitrow.toml sense --corner C --samples 0``,
schematic with the extracted column, at the trimmed code).

.. list-table::
   :header-rows: 1

   * - Corner
     - Read
     - Peak, chain
     - Peak, own end
     - Fall, chain
     - Fall, own end
     - Split at fall, chain
     - Split at fall, own end
     - Split at SAE, chain
     - Split at SAE, own end
   * - tt
     - new row after a write
     - 98.1 %
     - 100.2 %
     - 115 ps
     - 164 ps
     - 498 mV
     - 685 mV
     - 643 mV
     - 859 mV
   * - tt
     - new row after a read
     - 97.3 %
     - 100.2 %
     - 123 ps
     - 179 ps
     - 367 mV
     - 551 mV
     - 476 mV
     - 744 mV
   * - tt
     - repeated row
     - 96.7 %
     - 99.8 %
     - 123 ps
     - 182 ps
     - 324 mV
     - 529 mV
     - 418 mV
     - 718 mV
   * - ss
     - new row after a write
     - 102.6 %
     - 101.9 %
     - 215 ps
     - 226 ps
     - 499 mV
     - 498 mV
     - 676 mV
     - 672 mV
   * - ss
     - new row after a read
     - 102.3 %
     - 101.9 %
     - 236 ps
     - 257 ps
     - 429 mV
     - 448 mV
     - 570 mV
     - 623 mV
   * - ss
     - repeated row
     - 102.1 %
     - 102.0 %
     - 236 ps
     - 258 ps
     - 449 mV
     - 453 mV
     - 554 mV
     - 603 mV
   * - ff
     - new row after a write
     - 91.6 %
     - 98.5 %
     - 79 ps
     - 137 ps
     - 476 mV
     - 861 mV
     - 600 mV
     - 958 mV
   * - ff
     - new row after a read
     - 89.6 %
     - 98.5 %
     - 79 ps
     - 142 ps
     - 337 mV
     - 686 mV
     - 445 mV
     - 843 mV
   * - ff
     - repeated row
     - 88.9 %
     - 97.9 %
     - 80 ps
     - 145 ps
     - 303 mV
     - 677 mV
     - 406 mV
     - 835 mV
   * - sf
     - new row after a write
     - 102.1 %
     - 99.6 %
     - 218 ps
     - 182 ps
     - 1236 mV
     - 1002 mV
     - 1249 mV
     - 1045 mV
   * - sf
     - new row after a read
     - 102.0 %
     - 99.7 %
     - 235 ps
     - 213 ps
     - 830 mV
     - 598 mV
     - 1054 mV
     - 827 mV
   * - sf
     - repeated row
     - 101.9 %
     - 99.9 %
     - 236 ps
     - 215 ps
     - 829 mV
     - 584 mV
     - 1025 mV
     - 789 mV
   * - fs
     - new row after a write
     - 92.7 %
     - 100.2 %
     - 87 ps
     - 163 ps
     - 333 mV
     - 655 mV
     - 402 mV
     - 754 mV
   * - fs
     - new row after a read
     - 90.9 %
     - 100.2 %
     - 89 ps
     - 170 ps
     - 233 mV
     - 526 mV
     - 286 mV
     - 631 mV
   * - fs
     - repeated row
     - 89.6 %
     - 99.8 %
     - 89 ps
     - 173 ps
     - 196 mV
     - 508 mV
     - 245 mV
     - 614 mV

Peaks above 100 % are the bitlines' and wordline's lift above VDD during the
access (see Line levels above VDD). With the chain the wordline peaked under
0.9 VDD at ff and fs, and its split at SAE fell to 245 mV at fs. With the
end from the wordline every peak is at least 97.9 % of VDD, and the least
split at SAE is 603 mV, at ss. Over 20 mismatch samples the least split at
SAE is 590.8 mV at sf and 438.2 mV at fs, and every peak is at least 99.4 %
of VDD (``--samples 20``, commit b03a2ad, the circuit of 1a2e874).

Both patterns were also run once with one mismatch draw at each of the five
corners, outside CI: the decks that ``signoff sim signoff/nitrow.toml macro``
writes at each corner, with the kit's mismatch switch on and seed 1, run by
hand through ngspice and measured by the bench's own post script
(``signoff sim`` runs the pattern bench without mismatch, because its rows
take no samples). Every one of the ten runs read back both patterns without
a bit error (commit 1a2e874's circuit, schematic macro with the extracted
column, 596 to 749 CPU seconds a run).

The end from the wordline keeps the wordline about 60 ps longer at tt,
because two gate delays now come after the trip, and the first cell that
worked raised the read energy by 0.224 pJ on the access bench. Its cost and the savings that pay for it are
in the design failures (Energy of the wordline's own end, Replica and
amplifier energy).

Kickback on floating lines
--------------------------

From the wordline's fall to SAE the lines float. Each amplifier reaches
its data lines through two PMOS switches (``MISL``, ``MISR``, 0.42/0.15)
that turn off when SAE rises, so the kickback of the input pair, as TAIL falls, lands on
the pair's own gates (INL, INR) and not on DL, DLB and the selected
bitlines. In a read of the energy bench at tt the high data line stayed at
1.835 V through the decision while INL fell to 0.87 V, where without the
switches DL drooped by about 0.5 V and the precharge had to restore it
(energy bench deck at tt, DL and INL written out, with the switches and the
earlier 4.0 um array wordline drivers, 2026-12-25). The floating gates cost
about 0.07 ns of access at ss, because the pair's overdrive falls with them.
When SAE falls the gates join DL again, and that charge is part of the
restore. The output latch's reset NAND has a 0.84 um feedback NMOS so that
the latch leaves its balance point at once when the macro powers up.

Wordline drivers
----------------

The sixteen array drivers have a 1.5 um output PMOS, so a read's wordline
rises slowly enough that its group's END cuts it at a smaller bitline swing,
in the selected and in the unselected columns alike. The replica wordline
has its own driver, ``replica_wordline_driver``, identical but for a 4.0 um
output PMOS, so RWL rises ahead of a decoded row and SAE fires early enough
for the access and the cycle at ss. SAE then samples a split that the
array's slower wordline has built for less time, and the split rows carry
that margin: at least 185 mV over 20 mismatch samples at ss in the sense
bench, and 114 mV in the back-to-back reads of newly selected rows (ss,
three samples) (``signoff sim`` of the sense and read_change benches on the
shipped circuit, 2026-12-25).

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


Kit cells as drawn
------------------

The kit's standard cells of the timing control and of the routed input
latches run in every macro bench as the kit draws them, extracted by Magic
from the kit's layout with junction areas and the capacitance of their inner
wiring. The kit's own SPICE netlists give neither. ``signoff/nitrow.toml``
asks for this with a ``[[cell]]`` entry of ``parasitics = "c"`` for each kit
cell in use. signoff applies such an entry to the kit cells that a deck
instantiates, and it gives those inside a library cell's schematic their
plain netlists. The timing control is therefore not one of the configuration's
library cells: the decks include ``build/xschem/timing_control.spice`` as
they include the front end's netlist, and the command benches name its kit
cells in their cell lists. The drawn cells added 0.496 pJ to a read in
``make energy`` (4.884 pJ against 4.388 pJ on the plain netlists, commit
090005a), 0.327 pJ of it in the input latches. They also slow the timing
control, so PCH_B waits one more gate after the wordline enables fall, and
the bitline precharge is 1.0 um to restore the bitlines within the low
phase at ss.
