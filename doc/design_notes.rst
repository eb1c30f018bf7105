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
