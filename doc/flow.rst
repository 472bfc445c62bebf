Logic through the stock flow
============================

Both dies' logic goes through the kit's stock OpenROAD flow (ORFS, platform asap7) with one script, ``flow/run.sh``, and one configuration a design under ``flow/``. Settings common to every design are in ``flow/common.mk``: synthesis at CORNER = WC with the slang front end, and CORNERS = slow fast, with the platform's WC and BC libraries as the slow and fast lists, which the platform does not define itself. Every SDC carries a 5 % derate (``set_timing_derate -early 0.95`` and ``-late 1.05``), and the ASAP7 SDCs are in ps. A hook after the final report (``flow/slack.tcl``) writes the worst setup and hold slack of each corner, on the parasitics extracted from the routed layout, as metrics of the final report. The flow's ``make lvs`` fails as installed and is not called.

RX die
------

The RX wire tile (``flow/rx/rx_wire``) is hardened once through the flow's BLOCKS mechanism and its abstract is placed sixteen times in the RX die (``flow/rx``), two rows of eight with the common part in a 13 µm channel between them (``flow/rx/tiles.tcl``). The upper row is mirrored so that every tile's top-edge pins face the channel. The tile is 25.9 by 45.9 µm and routes on M2 to M5 under the block grid strategy of the platform, which leaves M6 and up to the die. The die is 221.4 by 111.2 µm.

Two things of the flow had to be worked round. The die reads the tile's typical Liberty, which a run with CORNERS writes only for a corner named typ, so the tile runs with CORNERS = slow fast typ and its own three library lists. And the flow writes the tile's Liberty in one session with every scene loaded, in which the fast view carries the slow scene's delays (a clock to output of 359 ps against 177 ps with the fast scene alone). The RX die's configuration therefore writes the fast view again in a session of its own (``flow/rx/rx_wire/fast_view.tcl``) before the die is synthesised. The typical view has the same fault (a read_field to read_data arc of 157.2 ps against 106.6 ps with the typical scene alone, written from the routed tile of run tile/t1). No scene of the die times with it, so it is left as the flow writes it for now. The flow bench stops unless the die's slow and fast scenes read the tile's own slow and fast Liberty (the ``read_liberty -corner`` lines of the die's final report log).

The register read crosses the tiles without a register (``rtl/README.md``), from ``reg_address`` through a tile's field mux and the 16-way wire mux to ``reg_read_data``. It took about 840 ps at the slow corner and missed setup by 170 ps as a one-cycle path, so the host holds the address two word cycles before it samples, and the RX die's SDC takes the read as a two-cycle path.

TX die
------

The TX die (``flow/tx``) goes flat. Its word clock comes from a divider register of its own, through a kit buffer (``BUFx4_ASAP7_75t_R``, under the define ``SCRIM_ASAP7_CELLS`` that only the flow sets), and the SDC defines the generated clock on that buffer's output. The tree builder failed on a generated clock at a register output. The word clock reaches its registers several hundred ps after clock_1p5 once the tree is built, so words cross into clock_1p5 on the edge that starts the next word, a two-cycle path in the SDC. Global placement runs without timing drive, since the timing-driven placer aborted in OpenSTA's required-time search once the word clock was a generated clock. Every cell gets one free site beside it in detailed placement, and global routing keeps most of M2 and M3 free for pin access (``flow/tx/fastroute.tcl``), because pin access on abutting ASAP7 cells cost minutes of CPU in global and again in detailed routing.

Results
-------

The table is from the flow bench of the CI run of commit 9fd650a (``bash .ci/run`` in a fresh clone with HOME unset, 8 cores), all from the routed layout with its extracted parasitics. The bench ran both dies side by side on four threads each, with CI's other benches sharing the machine, and took 26.6 minutes of wall time. It printed cpu_minutes = 80.2 and peak_memory_gb = 7.175, within the flow's budget of 90 CPU-minutes and 10 GB. The peak is the two dies' peaks added, since they run at once. The CPU-minutes a design below are the user and system time of its steps, from the flow's step logs.

============================  ==================  ==================  ==================
Figure                        RX wire tile        RX die              TX die
============================  ==================  ==================  ==================
Cells after synthesis (WC)    3,427               1,996               4,493
Instances after the flow      4,491               2,643 and 16 tiles  6,635
Die area (µm²)                1,190               24,629              1,748
Setup slack, slow (ps)        +8.8                +59.8               +76.3
Setup slack, fast (ps)        +151.0              +361.5              +226.7
Hold slack, slow (ps)         +12.1               +16.5               +43.1
Hold slack, fast (ps)         +7.3                +15.3               +19.9
Violations after routing      0                   0                   0
CPU-minutes                   17.9                46.7                14.7
Peak memory (GB)              4.2                 3.9                 3.0
============================  ==================  ==================  ==================

The RX die's detailed routing took 12.1 minutes of wall time and 43.0 CPU-minutes, and the tile's 6.0 minutes and 12.1 CPU-minutes. The RX die's setup slack at slow is on the register read, a two-cycle path.

History
~~~~~~~

Earlier whole runs, each of one design or one commit:

* Commit 60d8b6e under ``signoff sim`` (run lead/flow_sim), before the bench set its own thread count, so that each die ran on one thread: the same rows met, tile setup +12.2 ps and hold +7.2 ps, RX die +64.4 and +11.0 ps, TX die +76.3 and +19.9 ps, 0 violations, 85.9 CPU-minutes, 5.21 GB and 70 minutes of wall time (design notes, Logic and link model).
* Commit 6460a5e, ``make flow`` in a fresh clone with FLOW_CORES=4 and a CI run sharing the machine: the same slacks, 77.1 CPU-minutes, 6.84 GB, 30.5 minutes of wall time.
* The RX die with the two-cycle read (run rx-die/r1, 101.0 CPU-minutes, 94 of them in detailed routing, whose first iterations left 1,333, 456 and 395 violations) and the TX die (run lead/tx1, 28.2 CPU-minutes) met setup with +64.4 and +76.3 ps at slow and hold with +11.0 and +19.9 ps at fast, with 0 violations. Those and the tile's run flow-rx/die2 (28.5 CPU-minutes) added up to about 158 CPU-minutes, on three threads a step with other runs sharing the machine, which kept the bench out of CI until the run of commit 6460a5e.
* Before the register read became a two-cycle path, the RX die (run flow-rx/die4, 104.6 CPU-minutes) missed setup at slow by 178.7 ps on its 16 ``reg_read_data`` outputs alone.

The shortest flow run
---------------------

CI runs the tile alone through synthesis and floorplan (``flow/run.sh tile``, the ``flow_tile`` bench), which takes about 2 CPU-minutes. Its project row asks for no negative setup slack after the floorplan's own timing repair, with ideal clocks and the port budgets of the tile's SDC. The planted layout fault writes the tile's wire clock period in ns (``tests/faults/tile_period_in_ns.patch``), and the row then fails.

The plot ``doc/plots/logic_layout.png`` shows the routed RX die (left) and TX die (right), M1 to M7, drawn by ``flow/plot_layout.py`` (``make layout-plot``) from earlier runs: the TX die from run flow-tx/f1 and an RX die run made before run flow-rx/die4, whose placement differed from that run's only in its hold buffers. It was not drawn again from the CI run, whose layouts CI does not keep.
