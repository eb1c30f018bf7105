Design failures
===============

Each failure met while the macro was brought up, with its cause and the fix
that was made. Figures come from schematic runs of the benches named.

Operating point of the whole macro
----------------------------------

The access bench at tt stopped in gmin stepping for more than 10 minutes at
27 C in one run and at 105 C in another, while the same deck converged at
-40 C. The macro has 256 cells, eight sense amplifier latches and the SAE
and ARM latches, all bistable, and the off trim units leave plates that are
tied to the line only through junction leakage, so Newton's method has no
good start. The cells' ``.ic`` values do not help the operating point
enough.

The macro benches now start the transient from the cell presets with
``uic``. Every other node starts at 0 V and settles during the first
precharge, 2 ns before the first CLK rise. The access bench at tt gave the
same access time within 1 % and the same read energy within 0.5 % both ways.

Simulation time of the macro benches
------------------------------------

With a 20 ps print step and ``uic`` one access run took 5 CPU minutes,
because ngspice caps its time step at the print step. The benches use a
50 ps step. The PWL corners of every pin set break points, so the 100 ps
edges are still followed.

In the first whole ``signoff run`` each pattern run took 16 to 17 minutes
while eight of them shared the eight cores, over the 15 CPU minutes that a
macro run may take, although the same deck took 8.2 CPU minutes on a lightly
loaded machine. The pattern bench only samples Q levels, so it now allows
steps of up to 200 ps between edges, which took the tt run from 493 s to
392 s of CPU with the same bit-error count. With eight runs sharing the
cores each pattern run then took 8 to 9 minutes.

Replica line discharged to ground
---------------------------------

At tt the read energy was 5.58 pJ against the specification's 5 pJ. RBLM
fell to 0.06 V in every read, because RWL was ended by SAE through the
timing control, about 400 ps after the detector tripped, and the restore of
about 0.4 pF from near ground cost about 1.2 pJ. The detector output DET now
drives the replica row gate, so it ends RWL directly, which gave 5.51 pJ on
its own.

Precharge started before the amplifiers reset
---------------------------------------------

In the access bench at tt PCH_B fell about 0.2 ns before SAE, because PCH_B
followed CLK at once on a read while SAE falls only after the ARM latch and
the SAE driver have cleared. The precharge then recharged the input gates of
amplifiers that were still enabled, the selected bitlines restored about
0.3 ns behind the others, and BL15 overshot to 1.91 V when SAE fell. SAE_B
now joins WLEN_B and RWLEN_B in the gate that holds PCH_B high, so the
precharge starts one delay gate after SAE has fallen. BL15 then peaks at
1.80 V.

Replica load far above its need
-------------------------------

The first replica column carried a fixed MIM of 4.6 um by 4.6 um per line and
trim units of about 30 um2, so RBLM held about 0.3 pF at code 1 and its
discharge took about 440 ps at tt, against the 150 ps that the SAE sigma
budget needs. The restore of that charge took close to 1 pJ of every read.
The fixed load is now 2.2 um by 2.2 um per line and a trim unit is 3.6 um by
3.6 um, which leaves about 160 fF at code 1 and a discharge of 290 ps. The
fixed load stays because the single-line reference carries the whole
detector gate on one line and could not be matched to a lighter shipped
generator.

Uneven trim steps
-----------------

With small transmission gates the trim steps rose from 61 ps to 103 ps over
the codes, because a gate's own resistance and junctions weigh more on the
larger codes. The switches are now 1.5 um NMOS and 3 um PMOS in two
fingers, so an off unit leaves half a drain on the line, and the steps lie
between 71 ps and 85 ps at tt.

Detector trip near the PMOS threshold
-------------------------------------

At ss, 1.62 V and -40 C the first detector (PMOS 7/0.3, NMOS 2/0.3) tripped
only when RBLM was near 0.45 V, because its PMOS barely conducts until the
input is one threshold below VDD, and at code 7 SAE fired only as CLK fell.
The detector is now an 8/0.3 PMOS over a 1/0.3 NMOS, which raises the trip
point, and the rest of the SAE driver is sized for a fast rising SAE (DET to
SAE in about 128 ps at tt).

Sense amplifier kickback
------------------------

When SAE rises, the winning input device of the StrongARM latch draws about
20 fC from its data line, so the high bitline of the selected column droops
from 1.81 V to 1.32 V until precharge. The charge returns when SAE falls, and
a run without SAE drew the same precharge energy within 1 %, so the droop is
kept. The input pair of 2 um2 each that the offset needs is the cause, and
the only other cure, an isolation switch in the mux, would change its ports.

Read energy above the front end's budget
----------------------------------------

The first circuit read at 4.83 pJ at tt (schematic, code 1), and the input
latches still to come add about 0.25 pJ, so the core must read at 4.25 pJ or
less with the drawn column. The split by block (``make energy``) showed that
every low bitline and RBLM reach ground in each read, so the bitline
precharge (1.00 pJ) and the replica precharge (0.54 pJ) pay for a full
swing, and that WLEN_B and RWLEN_B with their sixteen row gates each cost
0.30 pJ. Three attempts were made.

1. WLEN gates the four low predecoded lines (NAND3 predecoders, NOR2 row
   gates), and RWL takes the same path through a predecoder copy from its own
   enable RWLEN. A 2 um NMOS on RWL, driven by DET, ended RWL two stages
   sooner. Split at tt, schematic column: 4.76 pJ. The enable lines fell from
   0.30 pJ to 0.12 pJ, but the selected predecoded line and its replica copy
   added 0.15 pJ. The NMOS lifted the lowest RBLM from 0.05 V to 0.21 V and
   saved 0.05 pJ of replica precharge, and lost the same in its fight with
   the driver's PMOS (4.74 pJ without it), so it was removed.
2. A low-threshold detector PMOS (pfet_01v8_lvt, 7/0.35) tripped at 0.74 V
   instead of 0.38 V. The smaller swing shortened the trim steps to 37 to
   49 ps (trim bench, tt), under the 60 ps of the specification. Units of 5 um
   instead of 3.6 um gave 48 to 80 ps, still short at the first step, and
   their larger code-1 load took back most of the saving. It was not kept,
   and no energy run was made.
3. The array's wire estimates take the drawn cell's pitch (4.35 um by
   1.46 um, so a bitline carries 3.5 fF of wire instead of 6 fF), and the
   fixed replica loads are gone, because the extracted column alone is now
   heavier than the reference needs. Split at tt, schematic column:
   4.51 pJ. The access bench with the extracted column gives 4.84 pJ, since
   the drawn column adds about 45 fF of wiring to RBLM.

The best figure is 4.84 pJ at tt with the extracted column, under the
specification's 5 pJ and 0.59 pJ over the 4.25 pJ target. The rest is set by
the full bitline swing, which the replica timing makes unavoidable here: the
lines develop at about 6 mV/ps and the replica discharge must last at least
150 ps at code 1, so every low bitline is near ground before SAE. The miss
is listed in ``signoff/pending``.

Extracted column: dummy cells without names
-------------------------------------------

The trim and sense benches set the replica column's twelve dummy cells to
alternating states with ``.ic`` on their inner nodes. In the extracted column
those nodes have no schematic names, because netgen cannot tell one dummy
from another, so ngspice stopped on the ``.ic`` lines. The dummies then
started from the operating point, where some sat near their metastable
point. The dummies are now replica cells with the wordline on VSS (both
storage nodes held low by the gates tied to VDD), in the layout, in the
column's schematic and in the sense bench's reference, so their state is
set by construction and no bench presets them.

Layout script traps
-------------------

Magic found the kit's SRAM macro cell named ``replica_column`` on its search
path and wrote that cell instead of the drawn one, so the script searches
only its own folder. Under ``snap internal`` Magic read the cells'
``FIXED_BBOX`` in 5 nm units, half the lambda that the cells were written
in, and the stacked rows overlapped. A cell read back from an earlier run
kept its old paint, so the first bank without fixed loads still had them and
shorted RBLM to VSS. The script now deletes its old cells before it draws.

Trim table guard that broke the kit's corners
---------------------------------------------

The first generated trim table refused a code outside 0 to 7 with an ``.if``
around an element of undefined value. At ss the sense bench then stopped on
undefined kit parameters (``crdlm3`` and others), because the ``.if`` made
ngspice evaluate parameters before the kit's corner files had defined them.
The guard is now a resistor whose value divides by the validity flag, which
stops ngspice only when a code is out of range. The sense bench at ss gave the
same figures with the new table as with the old one.

A march is a memory-hungry run: each macro or march ngspice holds about 2 GB.
With the whole sign-off and five marches on the machine at once, the kernel
ended the first fs march for want of memory, so the trim search can resume
from its record and run only the missing march.

Front-end timing in the stock flow
----------------------------------

The latch enable is ``~CLK & IDLE``. With IDLE given as an input delay,
OpenSTA timed the latches as if CLK alone opened them, because it carries no
data arrival from a latch enable through to Q, so the late opening after a
write was never checked. IDLE and WE at the pin are now clocks with the
measured delays as source latency, with no hold check on their later closing
edges and a multicycle of two from CLK to the WE clock.

The flow's port buffers were delay cells (``clkdlybuf4s15_1``), which added
0.46 ns at ss to every input, so ports are no longer buffered. Clock-tree
synthesis then built two-level trees on CLK, IDLE, WE and both enable nets
with a delay buffer and dummy loads, 1.44 ns of insertion delay at ss, which
asked for a hold time of 1.4 ns and a setup time of about 3.3 ns on WE. The
trees are removed after CTS and the two enable gates are sized by hand,
because the resizer leaves clock nets alone. Timing repair after CTS stopped
with ODB-0445 until the tree was built without non-default rules.

The size 1 NOR3 that drives IDLE in the timing control slowed from 0.43 ns to
0.96 ns at ss under the two enable gates and their wire, with a 0.73 ns edge.
A buffer at the IDLE pin and a smaller die brought it to 0.52 ns.

Read energy with the front end
------------------------------

With the routed front end in place the access bench reads 5.378 pJ at tt,
over the specification's 5 pJ, which the core alone met at 4.84 pJ. The
front end takes 0.51 pJ in the energy split: about 0.19 pJ is the eight data
latches taking the next cycle's write data, which falls inside the read's
window because the bench reads and then writes, about 0.18 pJ is the two
enable gates, and the rest is the seven control latches and the address and
data lines that the pin sources drove before. Three attempts were made on
the schematic, none kept:

1. Precharge devices halved (0.5 um and an equaliser of 0.42 um) and the
   PCH_B buffer from ``inv_6`` to ``inv_4``. The energy split at tt fell by
   0.12 pJ, but at ss the bitlines were no longer within 20 mV of VDD at the
   next CLK rise, because PCH_B falls about 1.7 ns after CLK at ss and leaves
   too little of the 3 ns low phase.
2. The PCH_B buffer alone at ``inv_4``. The access bench at ss still restored
   every line (access 2.66 ns, cycle 5.51 ns at -40 C), but the energy fell
   by only 0.02 pJ.
3. The two enable gates of the front end at size 1 saved 0.06 pJ and slowed
   the enables at ss, which the slow-corner slack can't afford.

A read followed by a read reads 4.91 pJ in the energy split (schematic
column), because the data latches then stay closed. The row keeps its bench,
a read followed by a write, so the miss is listed in ``signoff/pending``.
The sense amplifiers (0.96 pJ) and the full bitline swing (0.88 pJ) are the
largest shares, and both are set by the offset and timing rows.

Model block runs
----------------

The model read SAE 15 ps early against the macro at tt. The cause was the
macro benches' 50 ps time step, not the block decks: at a 5 ps step the
core's SAE delay matched the block deck within 1 ps. The wordline deck now
steps at most 20 ps, and the access bench itself still reads about 33 ps
(2 %) slow at tt, which is most of the model's error.

The sense deck at ss first ran with a 1.5 ns low phase. PCH_B, which waits
for the delay gate (about 1.7 ns at ss), then never precharged the bitlines
and Q did not rise. The deck now uses the benches' 7.5 ns period with a
3 ns low phase.

In the model an address and a data change in the same time step wrote the
new data into the old row. A write now commits the last data that the data
watcher saw. Icarus refused ``case`` on strings, unpacked array parameters
and queues of structures, and ``fork``/``join_none`` in automatic tasks
shared variables between calls, so parameters are looked up through a
function, timers are delayed nonblocking assignments that carry the access
number, and the logic bench packs an access into one vector.

The command benches got no kit cells for the routed front end, because
signoff supplies kit cells only for the cells that a bench lists and the
access deck includes the front end's netlist on its own. The ``model`` and
``trim_search`` benches now list every kit cell of the routed netlist, and
the list must follow the netlist when the flow changes a cell.

Slow-corner slack of the input latches
--------------------------------------

After a write the latches open on IDLE, and at the slow Liberty corner the
latched address settled 0.49 ns before CLK rose against the 1 ns that the
constraints ask (slack -0.51 ns). Three attempts:

1. IDLE from a ``nor3_4`` driving both enable gates without a buffer:
   -0.30 ns. The NOR3's stack of three PMOS sets a floor on its rise. The
   ``nor3_4`` and the dropped buffer were kept.
2. Negative-enable latches (``dlxtn``) from the latch map: -0.10 ns, and
   their enables put about 24 fF on IDLE. Not kept.
3. The enables rebuilt as a NAND at the IDLE pin and a clock inverter beside
   the latches, the latches mapped to the resettable latch (reset tied off)
   so that the resizer can size them, and an inverter pair on A_L0:
   +0.042 ns, kept. It costs 0.12 pJ of read energy at tt and about 55 ps of
   access at tt, because ``nor3_4`` loads WLEN.

ORFS's platform configuration replaces a plain ``LATCH_MAP_FILE``, so the
flow sets it with ``override``. The tie cells that ``repair_tie_fanout``
makes, one a latch, are merged into one, whose unused output gets a net of
its own for the netlist writer.

Read wordline that outlasted SAE
--------------------------------

With the routed front end in place the access bench read 5.50 pJ at tt. The
energy split showed every low bitline reaching ground in each read, because
the wordline was ended by SAE through WLEN and the predecoders, about 300 ps
after SAE. A read's wordline now ends before SAE through a third input of the
row gates (see the design notes). The attempts, each on the access bench at tt
with the extracted column unless said otherwise:

1. END taken straight from ARM, the timing control's latch that is set by
   RWL. ARM rose 284 ps after RWL through the kit's ``nand2_2``, and the
   wordline fell 536 ps after RWL, after SAE, with a split of 1.32 V at its
   fall. Larger kit NANDs and an own buffer on ARM still left the fall 380 to
   420 ps after RWL, and a gate on RWL itself about 250 ps (1.1 V), because
   RWL rises slowly. Not kept.
2. A delay chain started by RWLEN and held by ARM, with one END line on all
   sixteen row gates: 5.516 pJ against 5.503 pJ before. The bitline
   precharge fell by 0.34 pJ, but END toggled about 50 fF in every read
   (+0.17 pJ) and the amplifiers, whose inputs both conduct at a floating
   split, took 0.14 pJ more. The unselected columns carry no data line and
   develop about three times faster than the selected ones, so in the 190 ps
   pulse half the bitlines still swung about 1.5 V. Not kept.
3. The same delay ending the read's enable at the low predecoder, so that
   both edges of the wordline cross the same predecoder, row gate and driver
   and no line toggles sixteen gates (sense bench, tt). The predecoded line
   rises through the predecoder's 0.84 um enable PMOS and the row gate pulls
   Y down through one 0.42 um NMOS, so the fall path is about 125 ps slower
   than the rise path and the wordline fell 320 ps after RWL with a split of
   1.41 V. Not kept.
4. One END line per high predecoded line, so that four row gates toggle in a
   read, with the chain at L = 0.19 um: 5.288 pJ (split at the fall 526 mV at
   tt). A stronger wordline driver (first stage PMOS 2.0 um, output NMOS
   2.4 um) and a 0.84 um END NMOS in the row gate end the wordline cleanly
   from a shorter pulse, and with the chain at L = 0.22 um, the lighter
   amplifier tail and output buffer and the smaller precharge it read
   5.013 pJ (the replica column's attempts below follow on from it). Chains shorter than L = 0.2 um end the wordline
   before it has risen (a split of 26 mV at L = 0.20 um with the stronger
   driver), so the pulse is kept clear of that edge at every corner.

Dropping RWLEN from the IDLE gate (its input tied to VSS) would save about
0.03 pJ. In the access bench at tt and -40 C the first read then left Q0
unchanged, so it was not kept and its cause was not run down.

Sense amplifier energy
----------------------

The amplifier's tail went from 2.0 um to 0.84 um, its output resets from
0.5 um to the minimum, its inner-node resets were removed (the inner nodes
now charge to VDD - Vt through the latch NMOS), and the output buffer went
to 0.42/0.84 um. Attempts that were not kept (``sense_energy`` bench, tt and
ss):

1. NAND pull-ups of the set-reset latch at 0.84 um: 21 to 30 ps faster at ss
   but 3 to 5 fJ more per amplifier, and about 2 mV of hysteresis (a 2 mV
   read from the opposite Q state failed).
2. NAND NMOS at 0.84 um: 18 ps slower at ss and 6 fJ more.
3. Inner resets kept at the minimum size: they save only 0.3 fJ of the
   17 fJ that removing them saves.
4. Latch devices at 3.4/0.3 um (1.02 um2): 1.4 fJ less, not worth the
   offset margin, and no offset run was made.

Precharge and its enable
------------------------

The precharge waited for SAE to fall and then for a ``dlygate4sd1``, so at
ss and -40 C a read left only 0.94 ns of the low phase to restore the
bitlines, and the devices could not shrink. SAE now enters the gate that
holds PCH_B high on its own input, the delay gate covers only WLEN and
RWLEN (the far wordline's fall in a write), and PCH_B falls 0.37 ns sooner
after a read. The write's PCH_B falls 0.2 ns later than before, so the
write's full-swing restore now sets the precharge size. A 0.6 um precharge
with the old read timing was judged from the 0.7 um figures to miss the
first read's restore at ss by about 45 ps of its 3 ns low phase and was not
run.

Simulation time of the macro benches
------------------------------------

The whole-macro decks now use ngspice's KLU solver, with the same time
points and iterations and waveforms within 1e-10 V (recovery bench at ss),
which cut a pattern run from about 600 to about 380 CPU seconds with the
shorter clock below. The pattern and front-end benches run at 6.5 ns
(3.5 ns high, 3.0 ns low). A maximum step of 500 ps instead of 200 ps in the
pattern bench saved about 5 %, within the run-to-run spread on a shared
machine, and was not kept.

Replica column energy
---------------------

With the wordline end in place the access bench read 5.013 pJ at tt, and
the extracted column drew 1.166 pJ of it against 0.896 pJ for the schematic
column (the energy split run once with the extracted netlist in place of
the schematic one, outside ``make energy``). RBLM reaches
ground in every read (0.04 V at tt): its four cells pull it from 1.8 V to
0.35 V in about 300 ps, the detector trips near there, and DET ends RWL
about 200 ps later. The attempts, access bench at tt with the extracted
column:

1. SAE driver output PMOS from 20 um to 10 um and its buffer from 5.0/2.0 um
   to 2.5/1.0 um, the output NMOS kept at 3 um so that the drawn fingers
   stay above the minimum width: 4.936 pJ, SAE 10 ps later at tt (476 ps)
   and rising in about 50 ps, access 2.984 ns and cycle 5.878 ns at ss and
   -40 C. Kept.
2. With it, the replica precharge from 15 um to 7.5 um per line and its
   buffer from ``buf_2`` to ``buf_1``: 4.836 pJ, but the RBLM restore after a
   code-7 read took 1454 ps at ss against the project's 1000 ps row. Not
   kept.
3. The replica precharge at 11 um (four fingers of 2.75 um): 1128 ps at ss,
   still over the row. Not kept. Narrower fingers shorten the precharge
   cell, and the top level's RPCH_B pin, drawn at a fixed height, then
   landed off the gate rail (LVS: a PMOS gate left off RPCH_B, and at 12 um
   RPCH_B shorted to VDD). The pin now takes its height from the precharge
   geometry. The 11 um layout also had a device joined to its net only
   through the well; it was not run down because the width was dropped.

Ending RWL from an earlier trip would save most of the 0.42 pJ of the
replica precharge, but it moves SAE, the trim table and the reference match
together, and was not tried.

Simulation time of the sense bench
----------------------------------

Each sense run spent about half its time in ngspice's dynamic gmin stepping
for the operating point. With SAE low the amplifier's tail is off, and its
inner nodes PL, PR and TAIL sit near VDD - Vt, held only by subthreshold
current, so Newton failed from 0 V. A ``.nodeset`` of VDD - 0.5 V on those
nodes of the sixteen amplifiers lets Newton converge at every corner
without mismatch; in the sign-off of 2026-12-24, 252 of the 281 sense runs
converged without gmin stepping and 29 mismatch samples still used it. A
guess of VDD - 0.4 V failed at sf without mismatch. At
tt the figures moved by less than 0.01 mV and 0.01 ps. A mismatch sample
now takes about 12 s of CPU with eight at a time, against about 27 s.
ngspice's KLU solver was tried once on this deck and moved the split by
13 mV; it was not kept.

Read wordline cut before a new row had risen
--------------------------------------------

The first whole sign-off with the read wordline's end found 40 bit errors in
each pattern at tt and 120 in a pattern at sf, and a bitline split of
73 mV at fs in one of the 20 mismatch samples (limit 90 mV). A run of commit
0b05877, the circuit as the wordline end was first built, gave 16 bit
errors at tt (pattern 0), so the fault came with it; the sense bench, whose predecoder
has fixed inputs, and the access bench did not show it. Every failing read
is the first read of a row whose word differs from the word before: Q kept
its old value. With the chain of four 0.84/0.42 um inverters at L = 0.22 um
the wordline peaked at about 1.5 V at tt even in the sense bench, so the
pulse ended while the wordline was still rising. A newly selected row's
wordline rose about 10 to 20 ps later than a repeated row's, reached only
0.5 V before END cut it, and the bitlines did not split (a waveform run of
the pattern deck at tt with the row decoder's nodes saved). Attempts,
pattern 0 at tt and sf unless said otherwise:

1. The chain at L = 0.23 um: 16 errors at tt and 96 at sf. Not kept.
2. The chain at L = 0.24 um: no error at either corner, but the energy split
   rose by 0.067 pJ, about the margin left to the 5 pJ row. Not kept.
3. The row gate's PMOS stack with END at the VDD end, so that every row of
   the selected group starts with its inner nodes at VDD: the wordline rose
   fully and the pattern passed at tt, but END then has to discharge the
   stack through Y: at tt the wordline fell 75 to 165 ps later (chain at
   L = 0.15 to 0.22 um), and the split at SAE was 0.5 to 1.5 V over the
   corners.
   Not kept.
4. Chain stages with long-channel PMOS pull-ups (L = 0.3 to 0.5 um), so that
   the pulse follows the PMOS corner: the split grew at every corner and
   the ratio between fs and sf hardly moved. Not kept.
5. The chain at 0.42/0.42 um and L = 0.21 um: no error at tt or sf, the
   wordline peaks at 1.73 V at tt and fs, the split at SAE without mismatch
   is 294 mV at fs and 544 mV at tt, the least of 20 mismatch samples at fs
   is 212 mV, and the access bench reads 4.944 pJ at tt. But the whole
   sign-off then failed the recovery row: at ss and code 1 the SAE delay
   alternated between 767 ps and 783 ps from one address to the other
   (2.21 % against 2 %). With the SAE driver's output at 14 um and its
   buffer at 3.5/1.4 um it read 2.42 %, so the driver is not its cause; the
   cause was not run down. Not kept.
6. The chain at 0.42/0.42 um and L = 0.20 um: no error at tt or sf, the
   recovery spread at ss is 0.13 % (code 1) and 0.11 % (code 7), the split
   at SAE without mismatch is 214 mV at fs and 452 mV at tt, the least of 20
   mismatch samples at any corner is 130 mV (fs), and the access bench reads
   4.912 pJ at tt. The smaller chain PMOS pays for the longer pulse. Kept.
   Its wordline falls 111 ps after RWL at tt, 12 ps after the 0.84/0.42 um
   chain at L = 0.23 um that failed, so the margin to the failing pulse is
   small; the pattern rows at every corner are its test.

Read wordline ended before its own row had risen, with mismatch
---------------------------------------------------------------

The chain kept above passed every pattern row, but its pulse started from
RWLEN and raced the selected row's own rise. A March C- over all 32 words
with a checkerboard data background and inputs settling exactly at the
published setup time read wrong bits in 4 of 9 mismatch draws (tt, ss, sf
and ff). In a traced tt draw no read's wordline rose past 0.78 VDD before END
cut it. At sf the wordline rises about 640 ps after WLEN through the
predecoder's NMOS stack and the driver's first stage, while END's last edge
is a PMOS pull-up, so sf lost the race although it has the slowest rise of
all. The pattern rows run without mismatch, and the sense bench read a
repeated row with static predecoder inputs, so no row saw it.

The ``read_change`` bench now reads twelve words back to back, each from a
newly selected row and the complement of the one before, with the first read
after power-up and a read after idle cycles, and with every input settling
exactly at the setup time. Its rows ``read_change_errors`` and
``read_change_split`` run three mismatch samples at tt, sf, ss and ff. On
the shipped chain (``signoff sim signoff/nitrow.toml read_change --corner
tt,sf,ss,ff --samples 3``, schematic macro with the extracted column, circuit
of commit ddb948e) both rows failed:

====== ====== ========== ============
Corner Sample Bit errors Least split
====== ====== ========== ============
tt     1      0          74.0 mV
tt     2      0          254.4 mV
tt     3      29         -1.1 mV
sf     1..3   0          334 to 499 mV
ss     1..3   0          192 to 383 mV
ff     1      0          468.5 mV
ff     2      0          130.3 mV
ff     3      0          6.6 mV
====== ====== ========== ============

In the tt draw that failed, seven of twelve reads split by less than 1.2 mV
at SAE, among them the first access after power-up. A stimulus that held
every input at the inverse of its next level from the hold time to the setup
time failed fewer draws (3 bit errors at tt) although its latched inputs
crossed at the same time, so the draws sit on a zero margin and the bench
keeps the stimulus that failed more of them.

The fix starts each read's end from the selected wordline itself (design
notes, Read wordline end). With it the same rows read no bit error in the
twelve draws, with a least split of 227.5 mV (sf, sample 1), in the
sign-off of commit 330e738. Attempts on the
way, each run on the sense bench at tt unless said otherwise:

1. ARM alone as the latch's enable. ARM comes from RWL through two NAND2
   gates onto 13.5 fF and rose 250 ps after the wordline, so END came only
   at SAE and the wordline stayed up 530 ps. The enable is now the NOR of
   RWLEN and ARM: RWLEN is up long before the row, and ARM takes over before
   SAE drops RWLEN.
2. A trip NOR2 with L = 0.5 um NMOS for a trip near 0.85 VDD, then a NAND2,
   an OAI22 and the END inverter. Four gate delays of 40 to 50 ps put the
   wordline's fall 330 ps after its rise. The set path is now two stages.
3. The enable NMOS wired straight to RWLEN, 3 um in each of four groups. RWL
   rose 70 ps later, so the wordline looked shorter when measured from RWL,
   and the split looked better than it was. The foot now has a local
   enable gate.
4. An AOI latch that raised END through the enable and trip PMOS in series.
   END took 150 ps to rise on four row gates. It is now one inverter with a
   single wide PMOS.
5. A NOR latch whose trip node was restored only by the weak PMOS stack.
   After a read the node sat at 1.2 to 1.5 V when the next read of the same
   group began, and END rose with RWLEN and cut the repeated row before it
   rose (peak 0.1 % of VDD). END_B is now restored by a PMOS whenever the
   read is off.
6. A tapered four-stage set path. Each stage still took 25 to 30 ps, so the
   wordline fell 20 ps later than with two heavier stages.
7. The enable in every group. The foot and its gate toggled in all four
   groups: the access bench read 5.242 pJ at tt against 5.157 pJ with the
   enable gated by the group's high predecoded line.
8. A 1 um NMOS in the END inverter. Current crosses the inverter while
   END_B falls on the ramping wordline, and ``make energy`` put 0.475 pJ in
   the row decoder. That NMOS only holds END low, and it is now 0.42 um.
9. A NOR of RWLEN and ARM in each of the four end cells. RWLEN carried three
   times the shipped chain's gate, and at ss and -40 C RWL rose 50 ps later:
   access 3.029 ns and cycle 5.923 ns against 2.968 ns and 5.863 ns. One
   shared NOR (``wordline_end_enable``) now drives the four cells.

Energy of the wordline's own end
--------------------------------

Started from the wordline, the end cannot fire as early as the chain did.
The chain fired END about 30 ps after the wordline crossed half VDD, which
only an earlier reference can do, and that reference was the race. From the
wordline two gate delays of 30 to 41 ps come first, so the first working end
kept the wordline 35 to 45 ps longer at tt. The access bench then read
5.136 pJ at tt, over the 5 pJ row, with 0.121 pJ more in the bitline
precharge and 0.122 pJ more in the row decoder (``make energy``). The
savings below pay for it, and the design's 4.75 pJ target is still missed.

Sizing runs of the final structure on the sense bench at tt gave the
repeated row's wordline fall after RWL and the split at that fall: foot
3 um, trip 2 um, END inverter 6/1 um: 175 ps, 520 mV; trip 3 um, foot 6 um,
END 5/0.84 um: 166 ps, 472 mV; trip 4 um, foot 8 um: 163 ps, 447 mV with
5.5 fF on every wordline; trip 3 um, foot 8 um, END 7/0.42 um: 160 ps,
452 mV, which was kept first.

Two later means on the access bench at tt, from 4.949 pJ with that cell:

1. A faster cut after END: the row gate's END NMOS at 1.68 um and the
   driver's first-stage PMOS at 3.0 um. The wordline fell 20 ps sooner, but
   the energy split read 27 fJ more: the bitline precharge saved 19 fJ and
   the replica precharge 8 fJ, while the row decoder, the replica wordline
   (DET drives the heavier replica row gate), the amplifiers (a smaller
   split to resolve) and the detector took 54 fJ. A ps of wordline costs
   about 1 fJ of bitline here, not the 3 fJ that the split at the fall
   suggests. Not kept.
2. A lighter end cell (trip devices 3 to 2 um, foot 8 to 4 um, END PMOS 7 to
   4 um, enable PMOS 1.0 to 0.6 um), estimated at 50 fJ less in the row
   decoder against about 15 ps more wordline. The wordline falls 16 ps
   later and every peak rises, and the split saves 13 fJ net: 64 fJ in the
   row decoder less 50 fJ of bitline precharge. Kept, together with the SAE
   driver's output stage at 6 um and its buffer NMOS at 1.5 um (below), with
   the sense bench's reference load retuned from 3.4 to 3.7 um of MIM, which
   brings reference_match to +0.26 % at tt. 4.949 to 4.882 pJ.

Replica and amplifier energy
----------------------------

Each means was estimated as C x V x VDD before it was run. Figures are the
access bench at tt (extracted column), on the circuit before the wordline's
own end, unless said otherwise.

1. DET now ends RWL through the replica row gate's END input (0.84 um NMOS,
   its PMOS next to the output) in place of an address input (0.42 um NMOS,
   PMOS in the middle of the stack). The gate load on DET and RWL's rise are
   unchanged, and the reference generator uses the same subcircuit. RWL
   falls about 55 ps sooner after the trip and RBLM bottoms at 0.10 V in
   place of 0.04 V (estimate 0.06 V x 134 fF x 1.8 V = 15 fJ on the
   schematic column). 4.912 to 4.891 pJ, trim steps 69.2 to 79.5 ps. Kept.
2. The amplifier's latch pair from 3.5/3.5 um to NMOS 3.0 um and PMOS
   1.0 um, both at L = 0.3 um. Each output node carries the opposite pair's
   gates, and a smaller PMOS lowers the offset because the NMOS pair then
   decides the latch with less of the PMOS pair's mismatch: 7.85 mV at ff
   (worst corner) over 50 samples against 8.41 mV. ``make energy`` puts the
   amplifiers at 0.791 pJ against 0.961 pJ, and Q rises 31 ps sooner.
   4.891 to 4.722 pJ. Kept. NMOS 2.5 um with PMOS 3.5 um read 10.05 mV at ff
   and NMOS 2.5 um with PMOS 1.0 um 8.88 mV, too close to the row for 50
   samples.
3. The SAE driver's output PMOS from 10 to 6 um and its buffer NMOS from 2.5
   to 1.5 um, drawn and passing the column's DRC and LVS (about 11 fF of
   gate, 36 fJ). 4.690 pJ, but reference_match read -1.58 %, because the
   shipped driver is extracted with its wiring and the reference's is the
   schematic, so the weaker stage slowed the shipped SAE by 22 ps and the
   reference's by 15 ps. Kept later, with the reference's fixed load
   retuned in the same step (above).

The input latches' enables and the timing control's kit cells were
estimated and not run. A ``clkinv_2`` on the latch enable saves about 29 fJ
but its weaker edge costs more than the slow corner's 42 ps of slack, and
the smaller ``nor3``, ``and4`` and ``buf`` cells on IDLE, WDEN and RPCH_B
save 5 to 30 fJ each against the slow slack, the cycle at ss (5.835 ns
against 6 ns) and the code-7 restore (885 ps against 1000 ps).

Simulation time of the four-access sense bench
----------------------------------------------

The sense bench now writes a row, reads another row, reads the first row
and reads it again, so its split row sees a newly selected row after a write
and after a read and a repeated row. With every amplifier of the eight-bit
SAE load and the reference's SAE load a whole StrongARM, one run of the
four accesses took 33 CPU seconds at a 10 ps step. The fifteen load
amplifiers are now their three SAE-gated devices (``benches/sae_load.spice``),
which moved the SAE delays by 0.16 ps on the one-read bench and cut its
analysis time from 9.0 to 6.1 s, and the step limit is 15 ps, within 1 ps and
4 mV of 10 ps (20 ps put the SAE delay 2.3 ps off). One run takes about 21
CPU seconds at tt, against 13.6 s for the one-read bench. A 0.7 ns precharge
between accesses was too short: after a read each amplifier's inner nodes
recharge through subthreshold current when SAE falls, and the input pair
couples that rise into DL and through the mux into the floating bitline,
which rose to 2.09 V. The bench gives 1.6 ns.

First access of the front-end benches before time zero
------------------------------------------------------

The front-end benches' first CLK rise came 2 ns into the run, so the
``input_window`` bench placed its first access's setup edge 0.8 ns before
time zero, and its PWL sources began with points at negative times. The
first access then had only 2 ns of setup. The front-end and read-change
benches now start their first access 4 ns into the run, and the stimulus
writer refuses events before time zero or out of order. The input window
bench at ss still read no bit error with the new start.

Read energy with the kit cells as drawn
---------------------------------------

The sign-off simulated the kit's standard cells on the kit's SPICE netlists,
which give no junction areas and none of the wiring inside the cells. Run as
the kit draws them (Magic's extraction of the kit layout, capacitance only),
the kit cells of the timing control and the routed front end raised the
access bench's read at tt from 4.882 pJ to about 5.43 pJ, over the
specification's 5 pJ. At ss and -40 C the bitlines then missed their
restore by the next CLK rise, by 2 to 4 mV after reads and by 86 mV after
writes. signoff extracts the kit cells that a deck instantiates but gives
those inside a library cell's schematic their plain netlists, so the timing
control is no longer a library cell: the decks include its netlist, as they
include the front end's. ``make energy`` on commit 090005a reads 4.884 pJ
with the cells as drawn against 4.388 pJ on the plain netlists, 0.327 pJ of
it in the input latches.

Means, each run on the access bench's deck at tt with every kit cell as
drawn unless said otherwise:

1. The amplifier's latch pair at L = 0.15 um in place of 0.3 um halves the
   gate load that each output carries. At NMOS 3.0 um and PMOS 1.0 um it
   saved 0.092 pJ, with an offset sigma of 7.54 mV at fs and 7.51 mV at ff
   over 50 samples. NMOS 2.5 um saved 0.125 pJ at 8.16 mV (fs) and
   7.97 mV (ff) and was kept. NMOS 2.0 um saved 0.160 pJ, but the bitline
   restore at tt grew by 0.35 ns, and it was not kept.
2. The input latches on the plain latch ``dlxtp_1`` in place of the
   resizer-sized resettable latch, with the control enable at ``nand2b_1``
   and ``clkinv_2``, saved 0.12 pJ but left the slow-corner slack at
   -0.093 ns (the data latches into the 20 fF output load). With the data
   enable's NAND at ``nand3b_2`` and IDLE on its B input the slack is
   +0.0014 ns and the saving 0.109 pJ, kept. Control latches alone on
   ``dlxtp_1``, with the data latches left to the resizer, read 0.03 pJ
   more than before, because the resizer then took ``dlrtp_4`` for all
   eight data latches.
3. Smaller timing-control gates: RWLEN from ``nor2_1``, the PCH_B gate at
   ``a211oi_1`` and IDLE from ``nor3_2`` together read 0.11 pJ more and
   0.22 ns more access, because the slow RWLEN edge costs more in its
   loads than the gate saves. Singly, IDLE from ``nor3_2`` saved 0.023 pJ
   and ARM from ``nand2_1`` 0.018 pJ. Neither was kept, because IDLE's rise
   sets the latched inputs' timing and ARM's rise races DET. ``nor2_4`` on
   WLEN and RWLEN read 0.12 pJ more.
4. PCH_B falling with CLK, without waiting for SAE to fall, restored the
   reads at ss but read 0.09 pJ more at tt. The amplifiers' inputs then rise
   while SAE is still high, so TAIL, PL and PR recharge to VDD - Vt rather
   than to the read levels, and the amplifiers took 0.17 pJ more. Not kept.

The restore at ss was mended with the bitline precharge from 0.5 to 0.8 um
and the hold gate of PCH_B from ``dlygate4sd1_1`` to ``buf_1``: the access
bench's deck at ss and -40 C then read a cycle of 5.93 ns (0.7 um: 6.01 ns,
0.6 um: a write not restored), at about 0.02 pJ more at tt. The read stayed
at 5.200 pJ, over the 5 pJ row.

The sign-off of commit 9d02090 then read 8 bit errors in each pattern at ss,
and none at tt, ff, sf or fs. All sixteen were the first cycle's: at ss the
amplifiers' output latches settled from power-up about 1.95 ns into the
run, after the bench's first strobe at 1.8 ns, so the pattern bench counted
all eight Q bits as changing across the first write. The output latch is a
NAND pair that starts from 0 V on both sides with both set inputs high, so
it sat near its balance point, and which side won, and when, moved with the
corner and the time step. Its reset NAND's feedback NMOS (MQN2) at 0.84 um
in place of 0.42 um pulls LATCH_B low first, and the first 5 ns of the
pattern deck at ss then showed Q settled high by 1.2 ns. The ss pattern 0
run (``signoff sim``) read 0 errors. The wider NMOS costs about 0.02 pJ.

A split of the energy deck by kit cell showed each control latch's clock
pin at about 0.028 pJ a read, the two enable inverters at 0.167 pJ, and the
selected bitlines losing about 0.5 V to the amplifiers' kickback when SAE
rose, which the precharge then restored. The unselected columns of the read
row swung 1.66 V in the 0.3 ns wordline pulse at tt. Means, on the access
bench's deck unless said otherwise:

5. PMOS isolation switches (0.42/0.15) between DL, DLB and the amplifier's
   input pair, conducting while SAE is low: 0.14 pJ less on the energy deck, the
   amplifiers' own share falling from 0.66 to 0.52 pJ, and an offset sigma
   of 4.92 mV (ss, 50 samples), but 0.07 ns more access and 0.13 ns more
   restore at ss, because the input gates now float down with the
   kickback. Kept.
6. Every wordline driver's output PMOS at 2.0 um in place of 4.0 um, the
   replica wordline's too, with the switches of 5: 4.944 pJ, but RWL rose
   later, SAE with it, and the cycle at ss read 6.198 ns (1.5 um: 4.874 pJ
   and 6.290 ns). Not kept.
7. The array drivers alone at 2.0 um, with RWL on a driver that keeps
   4.0 um: 4.997 pJ and a cycle of 6.05 ns at ss. At 1.5 um with a bitline
   precharge of 1.0 um: 4.947 pJ and 5.968 ns. Kept, as
   ``replica_wordline_driver``.
8. The input latches as negative latches (``dlxtn_1``) on the enable NANDs,
   without the two clock inverters: 0.057 pJ less on the energy deck, but
   the flow's repair took ``dlxtn_2`` and ``dlxtn_4`` and still left the
   slow-corner slack at -0.035 ns. Not kept.
9. ``a211oi_4`` for the PCH_B gate: 0.08 ns less restore at ss for 0.065 pJ
   more. Not kept.
10. No equalizer: 0.038 pJ less, but the specification names precharge and
    equalize. Not kept.
11. No PCH_B hold buffer: 0.015 pJ less and the write's restore at ss
    0.12 ns sooner, but at ff and fs PCH_B then started to fall 30 to 50 ps
    before the far wordline was down. Not kept.
12. A bitline precharge of 1.1 or 1.2 um: about 0.03 ns less cycle at ss
    for 0.03 pJ more on the deck. Not kept.

With 5, 7 and the 0.84 um MQN2, the sign-off of commit 814b1c5 met every
row: 4.937 pJ at tt, both patterns without error at every corner, and a
cycle of 5.9955 ns at ss and -40 C, whose low phase is set by a 30 mV dip
of the unselected bitlines when A_L0 changes for the next access. Small changes of the netlist moved the access figure at ss by up to
30 ps on the same circuit (the bench's 50 ps print step), so the cycle's
margin is within that scatter. ``make energy`` reads 4.627 pJ.

Crossing runs on a stale cell list
----------------------------------

``make crossings`` stopped at every sense and access run with an unknown
subcircuit ``wordline_end_enable``: ``crossings/crossings.toml`` had kept
the library of the circuit before the wordline end, and it held none of
the kit cells as drawn nor the sense bench's list of figures that may fail.
Only the offset and trim benches ran. The library, the cell entries and the
four shared benches now stand once, in ``signoff/nitrow.circuit.toml``,
which both configurations include.
