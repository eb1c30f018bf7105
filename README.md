# Nitrow

Nitrow is a 256-bit SRAM hard macro, 32 words of 8 bits, in SKY130 for the scratchpad of a low-power processor. One
access takes one clock cycle: the high phase of CLK is the access and the low phase restores the bitlines. A read is
self-timed. The sense amplifier enable (SAE) fires when a dual replica bitline, loaded by a 3-bit binary trim of MIM
capacitors, has discharged to its detector's threshold. Every circuit is drawn at transistor level on the kit's
`sky130_fd_pr` devices, and only the plain logic of the timing control and the input latches uses `sky130_fd_sc_hd`
cells, which run in every bench as the kit draws them. The replica
column, with its trim units, detector and SAE driver, is drawn in Magic and runs extracted inside the schematic macro.

```
            +--------------------------------------+---------+
            | precharge and equalize, 16 columns   | rep pch |
  +---------+--------------------------------------+---------+-------+
  | row     |                                      | replica | trim  |
  | decoder |      bitcell array, 16 x 16          | column  | MIMs  |
  | + WL    |                                      | 4 + 12  | 2x3b  |
  | drivers |                                      | cells   |       |
  +---------+--------------------------------------+---------+-------+
  | timing  | column mux + write drivers, 8 bits   | detector|
  | control | StrongARM sense amps + Q latches     | SAE drv |
  +---------+--------------------------------------+---------+
```

## Results

Every figure below comes from the `signoff run signoff/nitrow.toml` of one `.ci/run` on a clean clone of commit
814b1c5 on 2026-12-25, with the routed input latches in front of the core, the replica column as drawn and extracted by
Magic (capacitance only), the kit cells of the timing control and the latches as the kit draws them (extracted from the
kit's layout, capacitance only) and every other block on its schematic netlist, at the trimmed codes of
`trim/codes.spice`.
The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 105 C), sf (1.62 V, -40 C) and fs (1.98 V, 105 C).
`doc/datasheet.rst` gives each figure with its source.

| Row of the specification | Limit | Result | Worst at |
|---|---|---|---|
| Function at typical, both patterns, bit errors | 0 | 0 | tt |
| Pattern write and read, bit errors | 0 | 0 | every corner |
| Read access, CLK to Q | at most 4.5 ns | 3.292 ns | ss, -40 C |
| Read energy per access | at most 5 pJ | 4.937 pJ | tt |
| Cycle time (stretch) | at most 6 ns | 5.9955 ns | ss, -40 C |
| Bitline split at SAE, three reads, 20 mismatch samples | at least 90 mV | 185.4 mV | ss |
| SAE delay sigma, dual replica, 200 samples | | 6.863 ps | tt |
| SAE delay sigma, single replica reference, 200 samples | | 11.127 ps | tt |
| SAE sigma ratio (goal) | at most 0.85, stretch 0.75 | 0.6168 | tt |
| Sense amplifier offset sigma, 50 samples | at most 10 mV | 4.92 mV | ss |
| Smallest trim step | at least 60 ps | 69.8 ps | tt |
| Largest trim step | at most 150 ps | 79.4 ps | tt |
| Model against transistors, read access | at most 10 % | 2.00 % | tt |
| Logic bench failures | 0 | 0 | Icarus |
| Unknown outputs after power-up | 0 | 0 | Icarus |
| Slack of the routed latches, slow corner, 5 % derate | at least 0 | +0.0014 ns | slow Liberty |
| Slack, fast corner, 5 % derate | at least 0 | 0.000 ns | fast Liberty |
| Routing violations | 0 | 0 | |

Every row is met, the stretch ratio of 0.75 with 0.133 to spare, and the run ends in SIGNOFF PASS. The cycle time at ss
meets its 6 ns with 4.5 ps to spare, which is within the scatter of the access bench's 50 ps print step
(`doc/failures.rst`). The read energy meets the specification's 5 pJ, and the design's own 4.75 pJ target, which it
misses, is listed in `signoff/pending`. The read energy row is taken on a read whose next access is a write to the
same word, so no address input changes in its window; a read whose next access changes address bits draws more. The three planted faults of this configuration (minimum amplifier input
pair, TRIM bus reversed, latches that open on CLK low alone) each failed their row.

The project's own rows, from the same run:

| Row | Limit | Result | Corner |
|---|---|---|---|
| Bit errors with every input changing twice while CLK is high | 0 | 0 | ss |
| Bit errors with the row changing every cycle | 0 | 0 | ss |
| Previous row's wordline while CLK is high | at most 100 mV | 0.40 mV | ss |
| Bit errors with inputs valid only from setup to hold | 0 | 0 | ss, ff |
| RBLM shortfall at each CLK rise, reads at 6 ns, codes 1 and 7 | at most 20 mV | 0.054 mV | ss |
| Read errors in those reads | 0 | 0 | ss |
| SAE delay range over those reads | at most 2 % | 0.11 % | ss, code 7 |
| SAE delay change, first read to eleventh, worst code | at most 2 % | 0.10 % | tt |
| Replica discharge at code 1, RWL to detector trip | at least 150 ps | 330 ps | tt |
| RBLM restore after a code-7 read | at most 1 ns | 886 ps | ss |
| Reference generator's mean SAE delay against the shipped one | within 1 % | +0.168 % | tt |
| Bit errors in back-to-back reads of newly selected rows, 3 mismatch samples | 0 | 0 | tt, sf, ss, ff |
| Least data-line split at SAE in those reads | at least 90 mV | 114.1 mV | ss |

`signoff run signoff/replica_column.toml` judges the drawn column alone: zero DRC errors in KLayout's and Magic's
rules, an LVS match, and trim steps of 69.8 ps to 79.4 ps at tt on its extracted netlist. It ends in SIGNOFF PASS, and
its planted fault fails LVS.

## Read energy by block

A read's wordline ends before SAE through a third input of its row gate (`xschem/row_gate.sch`). Each group of four
rows has its own end cell (`xschem/wordline_end.sch`), which raises its group's END once one of its own wordlines has
risen and holds it until CLK falls, so the bitlines float at a split of a few hundred millivolts until SAE instead of
swinging to ground. `make energy` runs the access bench's cycles on a copy of the macro netlist in which each block
draws from its own supply, and integrates each supply over the read of the fourth cycle (CLK rise to CLK rise). The
copy is written by `python/nitrow/energy.py` from the schematic netlists, so the replica column in it is the
schematic one, which reads about 0.32 pJ less than the extracted one.

| Block | Energy (pJ) |
|---|---|
| Input latches | 0.785 |
| Sense amplifiers | 0.518 |
| Timing control, the rest | 0.417 |
| Replica precharge | 0.408 |
| Bitline precharge | 0.398 |
| Row decoder, wordlines and wordline end | 0.373 |
| SAE driver | 0.336 |
| Q outputs into 10 fF | 0.298 |
| Timing control, PCH_B | 0.287 |
| Replica wordline | 0.251 |
| Timing control, RPCH_B | 0.211 |
| Timing control, WLEN and RWLEN | 0.199 |
| Write drivers | 0.092 |
| Detector | 0.053 |
| Total | 4.627 |

The table is the `make energy` run of 2026-12-25 on commit 814b1c5, with the kit cells of the timing control and the
input latches as the kit draws them, as in every macro bench (`doc/design_notes.rst`). The input latches' share is their
fifteen enables, which toggle in every read, and the eight data latches taking the next write's data inside the read's
window. Each amplifier reaches its data lines through two PMOS switches that turn off when SAE rises, so its kickback stays off the
bitlines, and the array's wordline drivers rise slowly enough that END cuts each read at a small bitline swing.

## Standby current

The `standby` bench takes the VDD pin current of the whole macro from a transient, after three writes and a read
have left a written pattern in the cells: idle is EN low with CLK stopped low (last 500 ns of 1 us), clocked is EN low
with CLK running at the benches' 6.5 ns clock and WE low. With WE high the data latches also open in every low phase
and draw more. `make standby` on commit 814b1c5, schematic macro with the extracted
column and the kit cells as drawn:

| Corner | Idle (uA) | Clocked, EN and WE low (uA) |
|---|---|---|
| tt, 1.80 V, 27 C | 0.032 | 26.85 |
| ss, 1.62 V, -40 C | 0.009 | 23.80 |
| ff, 1.98 V, 105 C | 9.87 | 41.37 |
| sf, 1.62 V, -40 C | 0.008 | 23.08 |
| fs, 1.98 V, 105 C | 7.22 | 37.97 |

The hot figures are PMOS leakage, much of it in the wordline drivers' output PMOS. At tt, ss and sf the idle
figure is an upper bound, because the current still falls slowly when the window closes. The clocked current is
almost all the input latches' clocking. `doc/datasheet.rst` gives the details.

## Drawn replica column

![Drawn replica column](doc/replica_column.png)

`layout/replica_column.tcl` draws the column in one Magic script (`make layout`). The replica cell keeps the
bitcell's footprint of 4.35 um by 1.46 um (6.35 um2) under the kit's ordinary logic rules, and the array's wire
estimates use that pitch. Sixteen rows stand at that pitch, with the four replica cells in rows 6 to 9 and twelve
dummies above and below. The dummies are the same replica cell with its wordline tied to VSS, so both of their
storage nodes are held low by construction and none starts from an undefined state. RBL and RBLB run on metal 2 as mirror images of each other and join at the detector input on a bar
that is symmetric about the column. The replica precharge sits on top, the detector and SAE driver at the foot, and
the two trim banks of seven units each stand left and right of the pair as mirror images. The column's bounding box
is 23.8 um by 46.8 um (1112 um2 in signoff's figure). The picture is made from the GDS by
`layout/plot_column.py` (`make plots`).

## Production trim

The code of each corner in `trim/codes.spice` comes from `make trim`, and the table is committed with its generator.
At each corner of the limits file the procedure runs a MATS+ march (up w0, up r0 w1, down r1 w0) over all 32 words,
160 cycles at a 7.5 ns clock (4.5 ns high). Every cell is preset to 1, so the first writes flip every cell.
The macro has no mismatch, its replica column is the extracted layout, and the supply is 1.62 V at the corner's own
process and temperature. The search starts at code 0 and steps up. The first code with no bit error, plus one step of
guard band, is the corner's code. The corners run in parallel (five at once by default, `TRIM_JOBS`).

Each march is one run of the command bench `trim_search`, for example:

    signoff sim signoff/nitrow.toml trim_search --corner ss --samples 0 -j 1 --at vdd=1.62 --at code=2 --out build/trim/ss/code_2

| Output | Contents |
|---|---|
| `build/trim/record.csv` | Corner, code, supply, bit errors, CPU seconds of ngspice and wall seconds of every march, each line written as soon as its march ends |
| `build/trim/CORNER/code_N/` | The run folder of one march, with its deck `march.sp`, the ngspice log `march.log` and the waveform table |
| `trim/codes.spice` | The code of each corner, with the record of every march as comments. It is written only when every corner has a code. |

The procedure stops with an error that names the corner when the first passing code is 7, because no guard step is
left, and when no code passes. The table is then left as it was. The table refuses any code outside 0 to 7. Its
reader raises an error, and ngspice stops on an element with an undefined value, so a bench can't run a wrapped code.
To search some corners without writing the table, run `PYTHONPATH=python python3 -m nitrow.trim_search --corner tt`.
After a march that failed to run (a killed ngspice, for example), `--resume` takes the codes already in
`build/trim/record.csv` and runs only the missing ones.

The run of 2026-12-25 on the circuit of commit 814b1c5 (schematic macro, extracted column, kit cells as drawn) found no bit error at code 0 at
any corner, so every corner ships code 1. Each march took 1953 s to 2570 s of ngspice CPU (33 to 43 minutes), more
than twice the plan's 16 minutes, because the macro holds the extracted column, the kit cells as drawn and the
replica wordline's predecoder copy. The five corners ran at once on an otherwise idle machine and the whole search
took 43 minutes of wall time.

## Simulation time

The whole `.ci/run` on a clean clone of commit 814b1c5, with an empty HOME, took 49 minutes 8 s of wall time on
8 cores and 297 CPU minutes (17391 s user, 406 s system), over the 30-minute aim. Its `signoff run signoff/nitrow.toml`
spent 40.3 minutes on the specification's rows and 5.9 minutes on the three planted faults. The sense bench of the same
circuit ran beside it, two runs at a time, for about its first 20 minutes. The CPU minutes of each bench's ngspice runs were read from `/proc` once a second, by a
script outside the project, during the earlier run of commit 330e738 (40 minutes 19 s, 266 CPU minutes):

| Bench | Runs | CPU minutes |
|---|---|---|
| Sense (four accesses) | 281 | 99.8 |
| Pattern (macro) | 10 | 80.3 |
| Read change (mismatch) | 12 | 26.7 |
| Offset | 250 | 9.3 |
| Offset, planted fault | 250 | 8.4 |
| Access | 3 | 5.3 |
| Model | 4 | 4.9 |
| Input window | 2 | 4.3 |
| Model, planted fault | 4 | 4.0 |
| Trim | 3 | 3.9 |
| Recovery | 2 | 3.1 |
| Inputs high | 1 | 2.4 |
| Row change | 1 | 2.3 |

The sense bench now makes four accesses per sample (a write, a newly selected row after it, a newly selected row
after a read, and a repeated row), about 21 CPU seconds each at tt against 12 s for the former single read, and its
amplifier loads on SAE are their SAE-gated devices only (`benches/sae_load.spice`). The read-change row adds twelve
whole-macro runs. Each macro ngspice holds about 2 GB, so the eight that `signoff run` starts at once fit in the
machine's 24 GB, but not with other large runs beside them.

The whole-macro benches (pattern, front-end, read change and recovery) solve with ngspice's KLU (`.options klu`),
which factors the macro's 15,500 equations in about a quarter of the time of the default Sparse solver. The pattern
and front-end benches run at a 6.5 ns clock (3.5 ns high), and in the sign-off above the access bench (schematic macro
with the extracted column) at ss and -40 C reads Q 3.292 ns after CLK rises, 0.208 ns inside the high phase.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Rising edge starts an access. The high phase is the access, the low phase precharges and opens the input latches. |
| EN | in | Access enable. |
| WE | in | 1 writes D, 0 reads. |
| A[4:0] | in | Word address. A[4:1] select the row and A[0] the column of each pair. |
| D[7:0] | in | Write data. |
| TRIM[2:0] | in | SAE trim code, binary, 0 is the earliest SAE. |
| Q[7:0] | out | Read data. It holds until the next read, through writes too. |
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 105 C. |

EN, WE, A and D pass through latches (`rtl/nitrow_frontend.sv`) that are open while CLK is low and the timing
control's IDLE output reports every wordline and the write drivers off. They close when CLK rises.

| Pin timing | Value |
|---|---|
| Setup of EN, WE, A, D before CLK rises | 2.8 ns |
| Hold of EN, WE, A, D after CLK rises | 0.6 ns |

Outside that window the inputs may change at any time, also while CLK is high. Both figures come from the routed
latches' static timing at the slow and fast Liberty corners with a 5 % derate, and the `input_window` bench checks
them on the transistor macro at ss and ff with every input changing exactly at both limits. At power-up, hold CLK low
for one low phase with EN low and WE high, so that every latch takes its pin. The cells and the amplifiers' latches
power up unknown, and the first write of each word defines it. `doc/datasheet.rst` is the user's datasheet.

## Use

Each of these commands sets up a fresh machine (apt and pip packages) and then runs:

| Command | What it does |
|---|---|
| `.ci/run sim` | The main job: builds the netlists, the layout and the stimuli, then runs the pattern bench on the whole macro at tt and prints its bit errors. |
| `.ci/run` | The tests: builds everything, runs the measurement tests with pytest and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. |

On a machine that is already set up, `make`, `make sim` and `make check` do the same steps. These targets run outside
CI:

| Target | What it does |
|---|---|
| `make energy` | Read energy split by block at tt |
| `make standby` | Supply current with EN low, CLK stopped and running, at the five corners |
| `make trim` | The production trim procedure, which rewrites `trim/codes.spice` |
| `make crossings` | Each block's shortest bench at the crossing corners of `crossings/crossings.toml` (results in `doc/crossings.rst`) |
| `make model-sweep` | The model bench at every corner and at ss at three temperatures, and the long logic record (results in `doc/model_sweep.rst`) |
| `make plots` | The picture of the drawn column, and the datasheet's plots from the tables of `make model-sweep`, `make energy` and the last `signoff run` (another run's with `PLOT_VALUES=FOLDER/spec/values.csv`) |

The project needs these tools on the PATH: xschem, Magic, netgen and ngspice (45), Icarus Verilog (`iverilog`,
`vvp`), Yosys and OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the SKY130 kit under
`$PDK_ROOT` (default `/opt/pdk`), Python 3 with numpy, pytest and matplotlib, GNU make, and `signoff`, the project's
sign-off command.
`make plots` also needs a Python with the klayout module (`$PYTHON_EXE`) and matplotlib for `python3`. `signoff run`
judges every row of the specification at every corner and mismatch sample that the locked limits ask for. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`, which CI prints.

## Sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, netlisted by `make` into `build/xschem/` |
| `spice/` | The array, the row decoder and replica wordline, the column periphery, the replica column and the macro `nitrow` |
| `rtl/` | The input latches in SystemVerilog |
| `flow/` | The OpenROAD flow settings and constraints of the input latches, run by `python/nitrow/flow.py` |
| `model/` | The real-number model of the core and its parameters at each corner |
| `layout/` | The Magic script of the drawn replica column and the script of its picture |
| `benches/` | ngspice decks of the macro, block and model benches, and the logic testbenches in `benches/logic/` |
| `python/nitrow/` | Stimulus writers, measurements, the energy split and the trim procedure, tested in `tests/` |
| `trim/codes.spice` | Trim code of each corner, written by `make trim` |
| `signoff/` | The sign-off configurations of the macro and of the drawn column, the macro's cells and shared benches (`nitrow.circuit.toml`, which the crossing runs include too), the copies of the locked limits and the pending list |
| `crossings/` | The crossing corners, run outside CI |
| `tests/faults/` | Planted faults that `signoff run` must catch |
| `doc/` | Datasheet, design review, design failures, design notes, model sweep and crossing results |

## Open items

`signoff/pending` lists every row that is not met, with its best figure. Read energy at tt reads 4.937 pJ on the
access bench with the kit cells as drawn, under the specification's 5 pJ and over the design's 4.75 pJ target.
`doc/failures.rst` records the attempts. The trim search, the crossing runs, the model sweep with its parameter files,
and the plots of SAE delay and access against temperature were run again on 2026-12-25 on the circuit of commit
814b1c5, outside CI.
