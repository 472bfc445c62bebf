# Scrim logic

The logic is one SystemVerilog design in two halves, `scrim_tx` for the TX die and `scrim_rx` for the RX die, each with its own reset and register block. The port lists are those of the interface contract between the logic and the link model. `scrim_pkg.sv` holds the register map, the reset values and every training constant named below.

The TX divides `clock_1p5` by two for its 750 MHz word clock. Every wire has a PRBS7 or PRBS31 generator with its own fixed seed and a 16:8 stage into `clock_1p5`. After reset, after a restart and while hold quiet is set, the TX holds `swing` at 0 for `quiet_time` word cycles, and then sends PRBS. Note that all-zero words are not quiet, since the charge-pump driver sends a packet for every bit.

Each wire's demultiplexers deliver 8 decisions at every rising wire clock, bit 2i from the even slicer and bit 2i+1 from the odd one, oldest slot first. The transistor demultiplexers pair each even decision with the odd decision made one UI before it (the odd slicer samples half a clock period after the even one, and its decision is retimed on the next even clock), so the 8:16 stage holds the even stream back one slot to give pairs in time order, even then odd. On the RX each wire's 8:16 stage runs on the wire's own clock, and its words cross into the common word clock through a four-entry FIFO with Gray pointers. The read side starts one entry ahead of the first write pointer it sees, so every word is read one to two words after it was written (two to three if the synchroniser resolves late). The delay codes move the wire clock by at most 0.3 of its period, which stays inside that margin. In the training testbench, with the delay codes sweeping, the reads came 1269 to 2742 ps after their writes and no word was lost or repeated. All training runs in the word domain. Each slicer has its own self-synchronising checker, since every second bit of PRBS7 (or PRBS31) is the same sequence again, and a checker on the interleaved stream serves verify and the error counter. All three follow the PRBS31 select and read their taps from one 64-bit history of the interleaved stream, the slicer taps twice as far back. The word aligner reads the same history for its word taps.

## RX wire tile and common part

The RX die is built as one wire tile, `rx_wire`, placed sixteen times, around a common part. The tile holds everything that differs from wire to wire: the wire's reset synchroniser, the 8:16 stage and the FIFO on the wire clock, the word aligner, the four codes, and for each slicer its checker, an error flag, a 14-bit ones count and the running and best bounds of the current sweep. One 16-bit error counter a wire serves as the mission monitor. The common part holds the training sequencer with the sweep code, the successive approximation's trial bit, the trim steps and the time-outs, the register block and the watchdog.

The sequencer drives every tile with one command, the packed struct `wire_command_t` in `scrim_pkg.sv`, and every tile answers with one flag of each kind in `wire_flags_t`, which the sequencer ANDs (or ORs) over the sixteen wires. Evaluation strobes are one-hot, one bit for each kind of result, and the trial bit of the offset step is a one-hot mask. A trim target is always the slicer's trim base plus the command's trim step, clamped to ±63. The delay targets are registered, since they change only from one point to the next, and a held code is taken as at its target. The trim base holds the successive approximation's result, and from the end of the threshold step the trained trim, so verify steps around the trained trim with the same adder. The quiet checks use a step of ±126, which takes any base to full scale.

Every tile input comes straight from a flop in the common part, and every tile output leaves from a flop in the tile (the trims through their conversion to sign-magnitude), with one exception. The register field follows `reg_address[2:0]` without a register, because the link model and the testbenches read registers in the same evaluation in which they set the address. The common part then picks the addressed wire's field with a 16-way mux. The read from `reg_address` to `reg_read_data` is therefore combinational through two muxes, about 840 ps at the slow corner, so the host must hold the address for two word cycles before it samples the data (a two-cycle path in the RX die's SDC). Register writes reach the tiles one word cycle late, with trims already in two's complement.

Inside the tile, the figures of each word (its error flags, error count, ones and transitions) pass through a register stage before the counters, together with the count controls, and the trim and delay targets are registered. Without these the checkers, the popcounts and the counters' adders (or the trim's three adders) take about 1.5 ns at the slow corner, against the word period of 1.33 ns. A count therefore lags its words by one word, and it is complete before the sequencer evaluates the point, two words after its last count.

| Tile port | Width | Direction | Use |
|---|---|---|---|
| `reset_n`, `word_reset_n` | 1 each | in | die reset for the wire clock's synchroniser, word domain reset |
| `wire_clock`, `word_clock` | 1 each | in | clocks |
| `wire_data` | 8 | in | decisions, as at the die's ports |
| `command` | 49 | in | training command |
| `prbs31`, `error_select`, `min_window` | 1, 2, 7 | in | from the control and min_window registers |
| `write`, `write_field`, `write_data` | 1, 3, 14 | in | register write to this wire |
| `read_field`, `read_data` | 3, 16 | in, out | register read |
| `trim_even`, `trim_odd`, `delay_even`, `delay_odd` | 7 each | out | codes, as at the die's ports |
| `flags` | 9 | out | results of the last point, and the aligner's found |
| `rx_word` | 16 | out | aligned payload word |

## TX registers

| Address | Register | Width | Reset | Use |
|---|---|---|---|---|
| 0x0 | control | 8 | 0 | bit 0 restart (reads 0), bit 1 PRBS31 select, bit 2 hold quiet, bit 3 payload select |
| 0x1 | swing | 4 | 8 | count n of segments enabled while sending, not the enable pattern. The driver's enables must be decoded from it (8 to 1111, 5 to 1001). Put bit for bit on `enable3..0`, the reset value 8 enables only the group of four |
| 0x2 | quiet_time | 16 | 6000 | quiet word cycles (8 µs) |
| 0x3 | line_state | 2 | 0 | read only: 0 quiet, 1 PRBS, 2 alignment, 3 payload |

## RX registers

| Address | Register | Width | Reset | Use |
|---|---|---|---|---|
| 0x00 | control | 8 | 0 | bit 0 restart and bit 2 checker clear (both read 0), bit 1 PRBS31 select, bits 4:3 error select |
| 0x01 | boost | 4 | 9 | CTLE code of every wire |
| 0x02 | quiet_time | 16 | 12000 | time-out of state 1, word cycles |
| 0x03 | cal_timeout | 16 | 12000 | time-out of states 2 and 4 |
| 0x04 | centre_timeout | 16 | 16000 | time-out of states 3 and 5 |
| 0x05 | status | 8 | 0 | read only, see below |
| 0x06 | min_window | 7 | 14 | shortest eye accepted by the phase step, codes |
| 0x07 | train_time | 16 | 0 | read only: word cycles from the start of training to done, saturating |
| 0x80 + 8w | trim_even | 7 | 0 | wire w, sign-magnitude, bit 6 set for negative |
| 0x81 + 8w | trim_odd | 7 | 0 | |
| 0x82 + 8w | delay_even | 7 | 64 | |
| 0x83 + 8w | delay_odd | 7 | 64 | |
| 0x84 + 8w | window_even | 14 | 0 | first passing code in bits 6:0, last in bits 13:7 |
| 0x85 + 8w | window_odd | 14 | 0 | |
| 0x86 + 8w | errors | 16 | 0 | read only, saturating count of the stream chosen by the error select |
| 0x87 + 8w | | | | reads 0 |

Trims, delays and windows can also be written, as a strap for test. Training overwrites them. Each wire's error counter counts the checker flags of one stream, chosen by the error select for every wire at once.

| Error select | Stream counted |
|---|---|
| 0 (reset), 3 | interleaved stream, so every error of both slicers |
| 1 | even slicer |
| 2 | odd slicer |

The counters hold the count of the last training point, and once training stops (done or fail) they count without a break until checker clear. They count PRBS errors, so they mean something only while the TX sends PRBS.

## Status

| Bits | Field | Values |
|---|---|---|
| 7 | done | set when verify passes |
| 6 | fail | |
| 5:3 | cause | 0 none, 1 TIMEOUT, 2 OFFSET_RANGE, 3 DEAD_STREAM, 4 NO_WINDOW, 5 VERIFY, 6 NO_CLOCK |
| 2:0 | state | 0 reset, 1 quiet wait and offset, 2 activity wait, 3 phase, 4 threshold, 5 verify, 6 alignment, 7 trained |

On a failure the state field keeps the step that failed, and the codes stay where they were.

## Training

Every wire trains at once. A training point walks all trims and delays toward their targets one code every 2 word cycles, waits 12 word cycles for the new decisions to reach the counters, counts, and then hands the counts to each slicer. A slicer passes a point when its checker saw no error and between 1/8 and 7/8 of its decisions were ones, that is 64 to 448 of the 512 decisions of a 64-word point and 1,024 to 7,168 of the 8,192 of a 1,024-word point. The density rule is there because an all-zero stream passes a self-synchronising checker. Any other wrong stream makes checker errors, so the rule only has to reject a stuck or dead stream, and it must pass every window of PRBS31. One slicer's 512 decisions of PRBS31 hold 84 to 325 ones (a count over one whole period of the sequence, run folder logic/density). Our first limits of 40 and 60 % (205 to 307 ones) failed about 1 window in 880, which split error-free eyes (see Tests below).

| State | Step | Points | Words a point | Fails with |
|---|---|---|---|---|
| 1 | quiet check | trims at +63, then at -63 | 64 | retried until the time-out |
| 1 | offset | 7-bit successive approximation on every slicer | 4 (31 decisions) | OFFSET_RANGE |
| 1 | quiet check again | trims at +63, then at -63 | 64 | back to the first quiet check |
| 2 | activity | trims at offset +8, then at offset -8 | 64 | retried until the time-out |
| 3 | phase | both delays of every wire at codes 0 to 127 | 64 | NO_WINDOW or DEAD_STREAM |
| 4 | threshold | trims at offset -32 to offset +32 | 64 | NO_WINDOW |
| 5 | verify | trained codes, trims ±2, delays ± a quarter window | 1024 | VERIFY |

The quiet check passes when no slicer decides 1 with its trim at +63 and none decides 0 at -63. Live data at the slicer is larger than the 75 mV trim range, so it cannot pass. The successive approximation keeps a trial bit when 16 or more of its 31 decisions are 1, and a result at ±63 is a failure. We check the line again after the trim because the TX may have started PRBS during it.

The activity step confirms that the TX has left its quiet time before the sweep. A trimmed slicer on a quiet line toggles on noise, so we move every trim 16 codes (about 20 mV) away from its offset result. A quiet line gives no toggles there, and neither does crosstalk from the neighbouring aggressor (about 20 mVpp at the slicer), which toggled a dead wire at 8 codes in the logic bench. Each slicer must then see at least 8 ones, 8 zeros and 8 transitions in 512 decisions on both sides. If the time-out comes before every slicer is live, the cause is DEAD_STREAM, whether some wires are live or none (a TX that never leaves its quiet time, or a channel beyond reach that leaves too little swing).

In the phase step, the 128 codes span up to about 2.2 UI, so a sweep can hold two eyes. We therefore take the eye of each wire from the codes where both slicers pass, as the longest such run, and then centre each slicer in its own passing run around that eye. At equal codes the odd slicer samples one UI after the even one, so both slicers end up on the same eye. A wire whose longest common run is shorter than `min_window` fails with NO_WINDOW, or with DEAD_STREAM if one of its slicers had a code with no errors but a density outside 1/8 to 7/8. The runs are tracked as the sweep goes, with no memory of counts per code.

The threshold step sweeps each trim ±32 codes around its offset result with the delays at their centres and sets it to the middle of its longest passing run. This removes what a quiet line cannot show, which is the transmitter's offset and the compression of the chain. Verify counts 1024 words at each of five points on the interleaved stream of each wire, the first at the trained codes, and any error or a density outside 1/8 to 7/8 at any of the five fails the link. The first point clears the verify flag of the last training and sets it from its own counts, so it is judged like the other four. The activity step keeps its own rule of 8 ones, 8 zeros and 8 transitions, which every window of PRBS7 or PRBS31 meets.

In the training testbench (see below) the steps took the following times after a reset of both dies.

| State | Word cycles | µs at 750 MHz |
|---|---|---|
| 1 | 1611 | 2.15 |
| 2 | 4713 | 6.28, mostly the rest of the TX quiet time |
| 3 | 11739 | 15.65 |
| 4 | 6130 | 8.17 |
| 5 | 5366 | 7.16 |
| total (train_time) | 29678 | 39.6 |

## Time-outs

The time-outs count word cycles from the start of each state.

| Register | Reset | States | Reason |
|---|---|---|---|
| quiet_time | 12000 (16 µs) | 1 | The state needs about 1600 word cycles on a quiet line. Twice the TX quiet time lets the RX wait through a TX reset or a hold quiet that comes a little late, and still ends a restart on live PRBS within 16 µs. |
| cal_timeout | 12000 (16 µs) | 2, 4 | State 2 waits out the rest of the TX quiet time, at most 6000 word cycles, and state 4 needs about 6100. |
| centre_timeout | 16000 (21.3 µs) | 3, 5 | State 3 needs about 11700 word cycles and state 5 about 5400. |

The whole training stays under 100 µs with every time-out met.

## Payload and alignment

Once done is set, the RX waits in state 6. The host then sets payload select on the TX. The TX sends the alignment word 0xF4C2 32 times, then the end word 0x2B3D, then `user_word`. No rotation of 0xF4C2 equals the word itself, and PRBS cannot repeat a 16-bit pattern four times, so each RX wire locks on the bit rotation where four alignment words in a row match. It then waits for the end word at that rotation. The words after it are user words, and a delay of up to three words lines each wire up with the last one to see its end word. The RX then enters state 7 and sets `rx_word_valid`. In the testbench every wire's user words arrived in step across all 16 wires.

State 6 has no time-out because it waits for the host. If the alignment words were sent before the RX reached state 6, clear payload select and set it again, and the TX sends them once more. Clearing payload select returns the TX to PRBS, and the RX needs a restart to align again.

## Restart

A restart of the RX die alone must not run the offset step on live PRBS, so the TX is held quiet for it:

1. Set hold quiet in the TX control register. `swing` goes to 0 on every wire within four word cycles.
2. Write restart to the RX control register. The RX repeats its quiet check until it passes and then trims the offsets.
3. When the RX status shows state 2, clear hold quiet. The TX stays quiet for `quiet_time` more word cycles and then sends PRBS, which the RX waits for within `cal_timeout`.
4. Training continues as after reset. Then set payload select again.

A write to either control register replaces the whole byte. The restart write must therefore carry the PRBS31 select and the error select that are in use (for example 0x03 restarts with PRBS31 and the interleaved error count), and the writes that set and clear hold quiet on the TX must keep its PRBS31 select.

Without step 1 the quiet check never passes and the RX ends with TIMEOUT in state 1. The testbench runs both the procedure and this case. A restart of the TX followed by one of the RX should also train, because the TX quiet time is longer than state 1, but no testbench runs it yet.

## Word clock watchdog

The training time-outs count on the word clock, so they stop with it. A heartbeat at 1/32 of the word clock is synchronised into `clock_local`, and the watchdog declares the word clock dead after 64 local cycles (640 ns at 100 MHz) without a change. While it is dead the `status` port shows fail with NO_CLOCK, driven by the watchdog's own flag. The status register is read in the word domain, so it shows NO_CLOCK only once the clock returns, when the word domain latches the failure. A restart clears it. The word clock must therefore run within 640 ns of the RX reset release.

## Clock domains and timing

| Domain | Clock | Contents |
|---|---|---|
| TX fast | `clock_1p5` | divider, 16:8 stages, `swing` |
| TX word | `word_clock` (out) | registers, sequence, generators |
| RX wire w | `wire_clock[w]` | 8:16 stage and FIFO write side |
| RX word | `word_clock` | FIFO read side, checkers, training, alignment, registers |
| RX local | `clock_local` | watchdog |

Every domain has its own reset synchroniser (asynchronous assert, release after two edges). The TX word clock is generated inside the die from `clock_1p5` by a divider register of its own (`word_divider`, always equal to `divider`), which the flow follows with a kit buffer (`word_clock_buffer`, present only with the define `SCRIM_ASAP7_CELLS`, so simulators and lint see a plain assignment) to carry the generated clock. It reaches its flops late once the clock tree is built, so `tx_gearbox` takes each word on the `clock_1p5` edge that starts the next word, and `swing` crosses on the same edge as the first half of the word it enables. The transfer has no synchroniser, and the SDC must take it as a two-cycle path from the word clock to `clock_1p5`. On the RX the FIFO memory is written on the wire clock and read one or more word cycles later, and it should be constrained with a maximum delay of one word period, which the tile's SDC does not do yet (it takes the two clocks as asynchronous groups). The only other crossings are the Gray write pointers, the heartbeat and the dead flag, each through two flops, and the dead flag's mux onto `status`.

## Cells

The counts below are from the stock flow's synthesis at CORNER = WC (`flow/synth_cells.sh build/flow`), at commit 44ce312, before the tile's register stage (above). With that stage the tile was 3,485 cells with 431 registers (the synthesis of the flow runs in `doc/flow.rst`), and the TX die 4,493 cells with 1,195 registers once its word clock had a divider register of its own. With the density limits at 1/8 and 7/8 the tile is 3,427 cells with 431 registers (run folders logic/cells_old and logic/cells_new, the same script on 6460a5e and on the change). The RX common part is `scrim_rx` with `rx_wire` as a black box, and its count includes the sixteen tile instances.

| Design | Cells | Registers | Budget |
|---|---|---|---|
| `rx_wire` | 3,333 | 391 | 3,000 |
| `rx` (common part) | 1,996 | 248 | 3,000 |
| `tx` | 4,473 | 1,194 | 5,000 |

The tile does not yet meet its budget. The count moves by up to about 150 cells with small changes of structure, even with changes that are exactly equivalent, because ABC maps the whole tile for the wire clock's 666 ps, which the word domain's deepest paths cannot meet (the error counter's is about 1.7 ns in the synthesized netlist without wires). We therefore judge a change by its count and not by the flops it removes.

### Where the cells are

At 1b8cd34 (3,379 cells) the tile's mapped netlist held 391 flops, 563 inverters and 184 buffers. Of the inverters, 252 follow flop outputs, since the flow maps every flop to DFFASRHQNx1, whose output is inverted, and 191 follow the full and half adders (102 and 167) that the flow maps outside ABC. Synthesis with `SYNTH_HIERARCHICAL=1` and `SYNTH_MINIMUM_KEEP_SIZE=0` keeps each submodule, at a cost of about 220 cells from the lost optimisation across its boundaries.

| Part | Cells | Registers |
|---|---|---|
| reset synchroniser | 5 | 2 |
| 8:16 stage | 55 | 18 |
| FIFO | 395 | 76 |
| word aligner | 725 | 30 |
| rest of the tile | 2,416 | 265 |
| total | 3,596 | 391 |

For the rest of the tile we removed one part at a time from the flat synthesis and took the drop in cells. The figures carry the mapping's noise, and removing some parts (the quiet flags, the aligner's sixteen compares) raised the count.

| Part removed | Cells saved |
|---|---|
| word aligner, enable tied low | 487 |
| aligner's tap, tied to 0 | 121 |
| threshold sweep tracking | 175 |
| phase sweep tracking | 147 |
| error counter | 123 |
| delay target arithmetic | 115 |
| activity flags and transition counts | 92 |
| PRBS31 select of the checkers | 36 |
| code walk steps | 35 |

### Record of reductions

The tile came down from 4,511 cells in three passes. The first (7173ba2 to abfc0a3, 3,489 cells) read the FIFO straight from memory, put the checkers and aligner on one history, replaced the rotation mux by a shifter and made every trim target a base plus a step. The second (e8cc669 to 88bca69, 3,379 cells) took the aligner's tapped words from the history, shared the run registers of the two sweeps and registered the delay targets. The third (44ce312, 3,333 cells) started from the breakdown above. Its only kept change tests the bits of the ones counts for the quiet check and the successive approximation, which saved 46 cells. The changes below were measured in the third pass on 1b8cd34 or on 44ce312. Each is exactly equivalent to the design it was tried on, and none was kept.

| Change tried | Cells |
|---|---|
| rotation of the alignment word encoded by OR, which is exact because no shift of 0xF4C2 overlaps itself | +51, +170 |
| FIFO read through a one-hot select (2 more flops), alone and with the kept change | -17, -2 |
| error counter saturated from its adder's carry | +54 |
| one popcount of 8 bits, or a 4-bit word sum, into each ones count | +56, +54 |
| delay target as centre plus or minus the quarter with a carry-in | +86 |
| one eye test shared by the window and dead flags | +18 |
| walk direction and at-target from compares instead of the difference | +39 to +92 |
| activity, transition and range checks as bit tests | +10 to +153 |
| error counter saturated on its top 11 bits | +106 |

The FIFO's one-hot select saved 2 cells for 2 flops on top of the kept change, so it was left out.

## Tests

| Script | What it runs | Result |
|---|---|---|
| `tb/reset_test.sh` | Icarus, both dies, reset with every clock running, then 300 `clock_local` cycles with `wire_data` constant and every read address in turn | `reset_unknown_outputs = N`, the number of output bits that were ever x or z after reset |
| `tb/training_test.sh` | Verilator, both dies joined by a behavioural link, cases below | one summary line a case, exit 1 when a case failed a check and 2 when the testbench did not build or a case stopped before its summary line |

The behavioural link of `training_test.sv` launches bit j at `clock_1p5` time plus j UI (83 ps) and delays each wire by a stated channel delay. A delay code moves a clock by 1.43 ps, about 58 codes to the UI. A slicer decides correctly only when its sampling point lies within 0.45 UI around the middle of a bit, with an eye height of ±24 mV on top of its stated offset (±30 mV) and the TX offset (±5 mV). Outside the eye its decisions are random, and a quiet line gives ±0.5 mV of noise around 0 V. Wires 1 and 2 are placed so that the odd slicer's longest eye lies one UI after the even slicer's.

| Case | Checks |
|---|---|
| normal | done, every delay within a quarter eye of its middle, every odd slicer one bit after its even slicer, every trim within 3 codes of the middle of its eye, no FIFO word lost or repeated, user words aligned on all wires |
| unreachable | every decision random, from a uniform ±20 mV input unrelated to the bits; ends in fail with NO_WINDOW, DEAD_STREAM or VERIFY (it ends with DEAD_STREAM in state 2, since ±20 mV gives too few toggles beyond the activity trims) |
| dead_clock | no word clock at all, status shows NO_CLOCK |
| clock_stop | word clock stopped in state 3, status shows NO_CLOCK and keeps it when the clock returns |
| restart | after training, an RX restart on live PRBS ends with TIMEOUT in state 1, and the restart procedure trains again |
| prbs31 | after training, the restart procedure with PRBS31 selected on both dies trains again, with the codes checked as in normal |
| verify_first | 7 even decisions of wire 4 flipped from word 256 of the 1,024-word count of verify's first point, and no decision anywhere else. It must end in fail with VERIFY in state 5 |

The logic bench (`bench/logic.sh`) builds and runs every case, counts them in its `cases` figure and counts each failed case in its `failures` figure. The bench fails if the testbench does not build or a case prints no summary line. In the logic bench's run on commit 88c67e6 (run folder logic/final) the seven cases took 92.6 s of wall time and 92.5 CPU-s, about 45 s of it the Verilator build, which runs on one thread.

Every case passes. Two failed before their faults were mended, each in a local build of commit 6460a5e's RTL with the present testbench (run folder logic/old):

| Case | With the RTL of 6460a5e | Fault |
|---|---|---|
| prbs31 | done, but four trims 5 to 10 codes from the middle of their eye (wires 0 and 5 odd, wires 8 and 15 even) | density limits of 40 and 60 % failed error-free points of PRBS31 inside the eye, and the threshold step centred on the longer half |
| verify_first | done, status 0x86 | verify cleared its flag at its first point without judging that point |

Lint and synthesis are run from the repository root:

```
verilator --lint-only -Wall -Irtl rtl/scrim_pkg.sv rtl/*.sv --top-module scrim_rx
verilator --lint-only -Wall -Irtl rtl/scrim_pkg.sv rtl/*.sv --top-module scrim_tx
yosys -p "read_slang rtl/scrim_pkg.sv <the other rtl/*.sv> --top scrim_rx; synth -top scrim_rx; stat"
```

The only lint waiver is `UNUSEDPARAM` over the package, since each die uses only part of it.
