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

The flow bench has not yet run whole on the merged configuration. The figures below are from the last whole runs of each design, made with the same configuration except where the table says otherwise. All are from the routed layout with its extracted parasitics.

============================  ==================  ==================  ==================
Figure                        RX wire tile        RX die              TX die
============================  ==================  ==================  ==================
Cells after synthesis (WC)    3,485               1,996               4,493
Instances after the flow      4,543               2,708 and 16 tiles  6,608
Die area (µm²)                1,190               24,629              1,748
Setup slack, slow (ps)        +12.2               -178.7              +89.0
Setup slack, fast (ps)        +151.7              +228.5              +228.6
Hold slack, slow (ps)         +14.2               +22.3               +41.7
Hold slack, fast (ps)         +7.2                +16.5               +18.3
Violations after routing      0                   0                   0
CPU-minutes                   28.5                104.6               29.1
Peak memory (GB)              2.4                 3.7                 2.8
============================  ==================  ==================  ==================

The tile and the RX die are from the RX die's configuration with its 15 ps hold margin, before the register read became a two-cycle path (the die from one run, and the tile from the run before it, whose results it reused). The TX die is from a run of its final configuration. CPU is the user and system time of every step, on three threads a step, with other runs sharing the machine. The RX die's setup miss is the register read alone, on its 16 ``reg_read_data`` outputs, which is the change made after that run. Later runs of the RX die with the two-cycle read (run rx-die/r1, 101.0 CPU-minutes) and of the TX die (run lead/tx1, 28.2 CPU-minutes) met setup with +64.4 and +76.3 ps at slow, and hold with +11.0 and +19.9 ps at fast, with 0 violations (design notes, Open items).

The flow takes about 158 CPU-minutes against its budget of 90 with the committed configurations (tile 28.5, RX die 101.0, TX die 28.2, the runs named above), and the RX die alone takes 101, 94 of them in detailed routing. In an earlier run of the same die its first two iterations left 1,485 and 558 violations around the tiles' edge pins and took 29 and 33 CPU-minutes. The flow bench therefore runs outside CI (``make flow``) until it fits, and its three rows of the specification stay in ``signoff/pending``.

The shortest flow run
---------------------

CI runs the tile alone through synthesis and floorplan (``flow/run.sh tile``, the ``flow_tile`` bench), which takes about 2 CPU-minutes. Its project row asks for no negative setup slack after the floorplan's own timing repair, with ideal clocks and the port budgets of the tile's SDC. The planted layout fault writes the tile's wire clock period in ns (``tests/faults/tile_period_in_ns.patch``), and the row then fails.

The plot ``doc/plots/logic_layout.png`` shows the routed RX die (left) and TX die (right), M1 to M7, drawn by ``flow/plot_layout.py`` (``make layout-plot``) from the TX die's run in the table above and the earlier RX die run, whose placement differs from the last only in its hold buffers.
