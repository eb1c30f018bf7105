# Nitrow

Nitrow is a 256-bit SRAM hard macro, 32 words of 8 bits, in SKY130 for the scratchpad of a low-power processor. One
access takes one clock cycle: the high phase of CLK is the access and the low phase restores the bitlines. A read is
self-timed. The sense amplifier enable (SAE) fires when a dual replica bitline, loaded by a 3-bit binary trim of MIM
capacitors, has discharged to its detector's threshold. Every circuit is drawn at transistor level on the kit's
`sky130_fd_pr` devices, and only the plain logic of the timing control uses `sky130_fd_sc_hd` cells.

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

Every figure below comes from one `signoff run signoff/nitrow.toml` on 2026-12-22, on the schematic netlists of
every block (no layout is drawn yet), at the provisional trim code 1. The corners are tt (1.8 V, 27 C), ss (1.62 V,
-40 C), ff (1.98 V, 105 C), sf (1.62 V, -40 C) and fs (1.98 V, 105 C).

| Row of the specification | Limit | Result | Worst at |
|---|---|---|---|
| Function at typical, both patterns, bit errors | 0 | 0 | tt |
| Pattern write and read, bit errors | 0 | 0 at every corner | all five |
| Read access, CLK to Q | at most 4.5 ns | 2.27 ns | ss, -40 C |
| Read energy per access | at most 5 pJ | 4.83 pJ | tt |
| Cycle time (stretch) | at most 6 ns | 5.02 ns | ss, -40 C |
| Bitline split at SAE, 20 mismatch samples | at least 90 mV | 1269 mV | fs |
| SAE delay sigma, dual replica, 200 samples | | 6.30 ps | tt |
| SAE delay sigma, single replica reference, 200 samples | | 8.53 ps | tt |
| SAE sigma ratio (goal) | at most 0.85, stretch 0.75 | 0.739 | tt |
| Sense amplifier offset sigma, 50 samples | at most 10 mV | 8.63 mV | fs |
| Smallest trim step | at least 60 ps | 71.4 ps | tt |
| Largest trim step | at most 150 ps | 84.7 ps | tt |

The project's own rows, from the same run, cover the design review:

| Row | Limit | Result | Corner |
|---|---|---|---|
| RBLM shortfall at each CLK rise, reads at 6 ns, codes 1 and 7 | at most 20 mV | 0 mV | ss |
| Read errors in those reads | 0 | 0 | ss |
| SAE delay range over those reads | at most 2 % | 0.51 % | ss, code 7 |
| SAE delay change, first read to eleventh, worst code | at most 2 % | 0.03 % | tt |
| Replica discharge at code 1, RWL to detector trip | at least 150 ps | 290 ps | tt |
| RBLM restore after a code-7 read | at most 1 ns | 894 ps | ss |
| Reference generator's mean SAE delay against the shipped one | within 1 % | -0.06 % | tt |

The model, the logic front end and its flow are not built yet, so their rows are open in `signoff/pending`.

## Simulation time

One pattern run of the whole macro at tt took 392 s of CPU (`/usr/bin/time` on the deck that `signoff` writes, on a
lightly loaded machine). The whole of `.ci/run` on a fresh clone, with its `signoff run`, took 142 CPU minutes and
19 minutes on 8 cores, and each pattern run took 8 to 9 minutes there while eight of them shared the cores. Its
figures equal those in the tables above. The first whole run, with a 50 ps maximum step in the pattern bench, took
252 CPU minutes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Rising edge starts an access. The high phase is the access, the low phase precharges. |
| EN | in | Access enable. |
| WE | in | 1 writes D, 0 reads. |
| A[4:0] | in | Word address. A[4:1] select the row and A[0] the column of each pair. |
| D[7:0] | in | Write data. |
| TRIM[2:0] | in | SAE trim code, binary, 0 is the earliest SAE. |
| Q[7:0] | out | Read data. It holds until the next read, through writes too. |
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 105 C. |

EN, WE, A and D must be stable from 1 ns before CLK rises until 0.5 ns after it falls, because the macro has no input
latches yet. The cells and latches power up in unknown states, and the first write of each word defines it.

## Use

Each of these commands sets up a fresh machine (apt and pip packages) and then runs:

| Command | What it does |
|---|---|
| `.ci/run sim` | The main job: builds the netlists and stimuli, then runs the pattern bench on the whole macro at tt and prints its bit errors. |
| `.ci/run` | The tests: builds everything, runs the measurement tests with pytest and then `signoff run` on every configuration in `signoff/`. |

On a machine that is already set up, `make`, `make sim` and `make check` do the same steps.

The project needs these tools on the PATH: xschem and ngspice (45), the SKY130 kit under `$PDK_ROOT` (default
`/opt/pdk`), Python 3 with numpy and pytest, GNU make, and `signoff`, the project's sign-off command. `signoff run`
judges every row of the specification at every corner and mismatch sample that the locked limits ask for. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`, which
CI prints.

## Sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, netlisted by `make` into `build/xschem/` |
| `spice/` | The array, the row decoder, the column periphery, the replica column and the macro `nitrow` |
| `benches/` | ngspice decks of the benches `macro`, `access`, `sense`, `offset`, `trim` and `recovery` |
| `python/nitrow/` | Stimulus writers and measurements of the macro benches, tested in `tests/` |
| `trim/codes.spice` | Trim code of each corner |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | Design review table and design failures |

## Parts still to come

The list in `signoff/pending` holds every part that is not built yet. These rules bind them:

- The input latches of the logic front end open only while CLK and PCH_B are both low, and PCH_B falls only after
  every wordline and WDEN are low, so that inputs that change during CLK high can't reach a wordline or write driver
  that is still on. A front-end run must change every input during CLK high.
- The front end's outputs must settle 1 ns before CLK rises. The input setup time that this gives is published, and
  a transistor write with the inputs changing at that limit must pass.
- The drawn replica column gets a configuration of kind analog with DRC and LVS, and the trim bench runs on its
  extracted netlist, so that an open trim unit can't pass on the schematic.
- `make trim` runs the macro's march read at 1.62 V at each corner with no mismatch, stepping up from code 0, takes
  the first code with no bit error, adds one, and writes `trim/codes.spice` with the record of every code tried.
  Until then `trim/codes.spice` holds a provisional code 1 at every corner.
