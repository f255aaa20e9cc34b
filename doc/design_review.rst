Design review
=============

Each row holds a fault shown with a concrete failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Numbered rows keep the numbers of the findings in
Design review of the architecture. Rows with a letter come from the project's own runs: R from
reading the specification and signoff's help, D from changes made while the retargeter was
built, B from template B, Y from the yield checker, O from the optimum, C from the
characterisation and S from the synthesized design blocks. "Not built yet" means that the part does not exist and the row stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Deep sleep stated as ``three_state``: Liberty gives z where Verilog gives x, and the
       liberty check asks for enable and disable arcs from SLP and SLPB.
     - high
     - Liberty states deep sleep with ``x_function : "SLP & !SLPB"``, Verilog keeps x, and an own
       bench judges deep sleep.
     - signoff logic and liberty on ``lpsr_nand2_1`` and ``lpsr_nor2_1`` at tt and ss, with
       ``x_function`` in ``lib/georelax_a__*.lib`` (``make characterise``).
   * - 2
     - Active-mode arcs only: in retention 1 a rising A gives a falling Y that no arc covers.
     - high
     - A and B arcs with ``when`` for active, retention 1 and retention 0.
     - signoff liberty and arcs (448 arcs items) at tt and ss.
   * - 3
     - Two different gates in one column need about 1.08 um between the diffusions, and template A
       leaves 0.60 um.
     - high
     - Every gate net has its own column in template A, and the parser refuses a stacked pair in a
       template without room.
     - ``test_stacked_pair_fails_in_template_a`` and
       ``test_stacked_pair_passes_where_the_template_has_room``; signoff drc of
       ``georelax_a__lpsr_nand2_1``. Drawing a stacked pair is not built yet.
   * - 4
     - A vertical li1 run from VP crosses the VPWR contact in its column and shorts the nets.
     - high
     - The parser refuses li1 or met1 of two nets that meet in one column.
     - ``test_crossing_run_fails`` on ``tests/cases/crossing.cell``; signoff lvs.
   * - 5
     - A KAPWR tap in the always-on buffer joins KAPWR to VPWR through the row's nwell.
     - high
     - KAPWR feeds only the pfet sources and the cell has no tap.
     - ``georelax_a__aobuf_1``: signoff lvs (four devices, KAPWR a port of its own) and the spec
       rows of ``benches/aobuf_kapwr.sp``, which drives KAPWR and VPWR from separate sources and
       switches X between the KAPWR rails with VPWR at 0 V, at tt and ss
       (``signoff run signoff/georelax_a.toml``). Routed LVS waits for block A to place the cell.
   * - 6
     - A half-rule keep-out on wells, implants, hvtp and npc leaves gaps under hvtp.2, nwell.2a and
       npc.2 beside the kit's cells.
     - high
     - Wells, implants, hvtp, npc and ``areaid.standardc`` are full-width bands at the kit's
       heights. The half rule applies to diffusion, poly, cuts and metals only.
     - ``tests/test_edges.py`` against nand2_1, dfxtp_1 and fill_1 read from the kit's GDS;
       signoff abutment.
   * - 7
     - An nfet of W = 0.36 um under ``areaid.standardc`` extracts as
       ``sky130_fd_pr__special_nfet_01v8``, and ``nfet_01v8`` has no model bin under 0.42 um.
     - high
     - Schematics and the layout netlist name such a device ``special_nfet_01v8``.
     - The pull-up sleep nfet of ``lpsr_nand2_1`` is 0.36 um wide and passes signoff lvs;
       ``test_device_model_by_width``; ``test_least_width`` just under 0.36 um. An LVS case of an
       nfet at exactly 0.42 um is not built yet.
   * - 8
     - Widening an exact row (``licon.1``, gate length) in the yield table breaks DRC or LVS.
     - high
     - Row kind ``exact``, whose yield value must equal the kit value.
     - ``test_exact_row_must_keep_the_kit_value``.
   * - 9
     - ngspice's default gmin of 1e-12 S adds about gmin x V to every junction, which is more than
       most leakage states.
     - high
     - gmin = 1e-15 in characterisation and in signoff ``[spice] options``, and each state again
       at a gmin ten times smaller.
     - gmin = 1e-17 in ``[spice] options`` of both configurations and in the sessions, and each
       state again at 1e-18: ``tests/test_leakage.py`` and ``build/reports/leakage_georelax_a.csv``.
   * - 10
     - About 90 minutes of CI on 2 cores.
     - high
     - A budget in core-minutes, one session per cell and corner.
     - The timed CI runs in the README.
   * - 11
     - Comparing widths after the round-up to sites hides a compaction loss inside one site.
     - medium
     - Widths are compared in nm before the round-up, with site counts beside them.
     - ``reports/optimum.csv`` (both widths in nm and the site counts), rebuilt and compared by
       signoff on every run; ``test_loss_inside_one_site_is_still_a_miss``.
   * - 12
     - An npc band kept 0.135 um from the edge leaves a 0.27 um npc.2 gap beside nand2_1.
     - medium
     - npc is a full-width band at the kit's height (with row 6).
     - ``test_bands_match_kit_nand2[npc]``; signoff abutment.
   * - 13, 15
     - Retention arcs cannot have thresholds of their own, and thresholds near a settled retention
       level give microsecond slews.
     - high
     - Slew thresholds of 40 and 60% and delay thresholds of 50% for every arc; each arc's grid
       window comes from a probe edge, and an edge that does not pass the far threshold stops
       the session.
     - signoff liberty and arcs at tt and ss; ``test_edge_must_end_beyond_the_far_threshold``.
   * - 14
     - Junction leakage of the cross-well sleep devices dominates deep sleep at ss, 100 C: the
       extracted LPSR NAND2 draws 13.9 to 16.5 pW against 3.2 to 6.8 pW for nand2_1, and 1.0 to
       1.2 pW with every junction zeroed.
     - high
     - The leakage study splits channel, junction and gate current per device, and the cross-well
       diffusion area is sized against retention-edge speed.
     - Not built yet (``georelax:study:leakage`` in ``signoff/pending``).
   * - 16
     - Near-equal vectors make a false worst vector.
     - high
     - A worst or least vector is named only where its lead exceeds the gmin movement of either
       state, and by more than 1% (row 27); otherwise the vectors are tied.
     - ``tests/test_leakage.py``, and the planted fault ``least_vector`` in
       ``signoff/georelax_a.toml``.
   * - 17
     - ``georelax_a__lpsr_nand2_1`` of commit 388b86f passes every drawn check of signoff, but
       OpenROAD's pin access beside kit cells stops with DRT-0073 (no access point for A), because
       the Y and VG met1 wires run on the middle track over the gate-contact band.
     - high
     - Every signal pin without a met1 wire of its own gets a reserved access pad on a router
       track over its li1, before any met1 is drawn. Y moved to li1 on the bottom track and SLP to
       met1 on track 2, which leaves the middle track to the pads of A and B. Pins that have a met1
       wire are reached on it, and the LEF puts that met1 in the pin.
     - ``tests/test_pin_access.py``: the redrawn cell passes in R0, MX, MY and R180 between
       nand2_1 cells, and ``tests/cases/georelax_a__lpsr_nand2_1.388b86f.lef`` fails with DRT-0073
       on A; signoff drc, lvs, lef and abutment of the redrawn cell.
   * - 18
     - An access pad found after compaction may not exist: VG's pad on the middle track ends 0.05
       um from A's.
     - high
     - Pads and exits are shapes of the constraint graph with their own x nodes, so the compactor
       moves columns apart for them (A's pad now stands 140 nm from VG's, 490 nm between the
       columns). A pad that meets another net in its own column stops the build naming the pin.
     - ``test_pad_moves_a_neighbouring_pad_by_the_met1_spacing``,
       ``test_wire_over_the_only_pad_fails_naming_the_pin``,
       ``test_access_exit_on_the_same_track_equals_hand_calculation``.
   * - 19
     - A legal pad that the router cannot leave is refused (DRT-0073 with 0.18 um of free met1 on
       both sides along the track).
     - high
     - Every pad reserves an exit: a 0.14 um stub along its track (``<``, ``>``), or its column up
       to the neighbouring track (``^``, ``v``). Other met1 keeps m1.2 from the exit too.
     - ``test_pad_without_an_exit_fails`` on ``tests/cases/access_no_exit.cell`` and
       ``test_same_pad_with_an_exit_along_the_track_builds``; the pin-access tests.
   * - 20
     - Pads reserved one pin at a time collide (DRT-0087, then DRT-0085).
     - high
     - All pads are reserved in one geometry, each an obstacle for the others, and each keeps half
       the met1 spacing from the cell edge.
     - ``test_pads_of_two_pins_collide`` on ``tests/cases/access_pads_collide.cell``; the
       pin-access tests in four orientations.
   * - 21
     - A column of fixed cells placed before ``tapcell`` makes it leave out the taps it would
       overlap, without a warning (5 taps instead of 9 in a 7-row core).
     - high
     - Taps are inserted before the strap columns are fixed, the columns stand between tap
       columns, and the block script compares its tap count with the same core without columns.
     - The tap-count check of the block flow on blocks A and B; signoff routed.
   * - 22
     - A strap cell of even site count mirrored in MY or R180 puts its strap half a site off the
       block's strap column, and VIRTPWR is open in LVS.
     - medium
     - The strap stands at the cell's centre on a met2 track, and the cell takes an odd number of
       sites.
     - ``test_strap_stands_at_the_centre_of_an_odd_site_count``; signoff routed LVS on block A,
       which places both strap cells in every orientation.
   * - 23
     - The LPSR gates leak more in deep sleep than the kit gates they should beat: 2.75 pW at tt
       against 1.45 pW for nand2_1 averaged, set by GISL of the pull-down sleep pfet, and 14.9
       pW at ss against 5.0 pW, set by junctions.
     - high
     - A sweep of the four sleep devices across the models' width bins (``make sweep``, 33
       variants per gate). No variant reaches the kit gate's average in deep sleep at either
       corner: GISL follows the model bin rather than the width at tt, and at ss the logic
       pfets' junctions, which no sleep device sizes, carry about 30%. The best variant (pull-down
       pfet 0.55 um) cuts deep sleep by about 5 to 7%. It was drawn and taken back (row C4), so
       the sizes before the sweep stay. The miss stands in ``signoff/pending`` as
       ``georelax:study:sizing``.
     - ``doc/study.md`` (generated by ``python -m georelax.study``), ``tests/check_sweep.py``
       against a deck written apart (2.5947 against 2.5955 pW at tt), ``reports/leakage_split_georelax_a.csv``.
   * - 24
     - A plain operating point measures a bistable held state in the wrong branch: the sleepy
       keeper in deep sleep with A=1 B=0 at tt reads 0.019 pW with Y at 0.38 VDD, while the state
       entered from active mode holds Y high and draws 3.59 pW.
     - high
     - Every leakage and level state is entered from active mode in a 30 ms transient and solved
       with ``.nodeset`` from the entry's end, again from 3 ms into it (a move over 1% is
       unsettled), and one state per cell runs as a 10 s transient that must settle and agree
       within 5%. An operating point reached by gmin stepping, source stepping or ngspice's
       transient fallback fails the session.
     - ``test_the_keeper_state_is_held_and_a_plain_operating_point_is_not``,
       ``test_a_state_that_moves_with_its_start_point_is_unsettled``,
       ``test_operating_point_must_agree_with_the_long_transient``,
       ``test_an_operating_point_reached_by_a_fallback_fails``; every session of
       ``make characterise``.
   * - 25
     - Retention slews leak into active-mode timing: lpsr_nand2_1 into the kit's inv_1, with SLP
       = 0 and SLPB = 1 by case analysis, reports 14.8 ns at tt and 40.3 ns at ss, because OpenSTA
       takes the output slew over every arc, disabled ones included.
     - high
     - An active view per corner from the same session data, with the active arcs and leakage
       states only, for placement and timing; the full file stays what signoff judges.
     - ``test_view_holds_exactly_the_active_part_of_the_full_file``,
       ``test_full_liberty_with_case_analysis_gives_the_long_path``,
       ``test_active_view_times_the_path_as_ngspice_does`` (an expected failure: the rising
       output is 11% fast at both corners, listed as ``georelax:views:path_rise``).
   * - 26
     - No design can be mapped: ABC finds no NAND2 or NOR2 in the georelax Liberty, because it
       counts SLP and SLPB as inputs, and with the kit's Liberty added it maps onto kit cells only.
     - high
     - A mapping view per corner states the LPSR gates without SLP and SLPB, and
       ``python -m georelax.sleepjoin`` joins SLP and SLPB of every sleep instance to the top
       module's sleep ports after synthesis.
     - ``test_adder_maps_its_nand2_and_nor2_onto_lpsr_gates``, ``test_every_sleep_pin_is_joined``,
       ``test_joined_adder_adds_every_pair_in_the_active_mode`` (256 pairs in Icarus),
       ``test_full_liberty_cannot_be_mapped``.
   * - 27
     - The tie rule lets numerical noise name a worst vector: with no gmin movement, a lead of
       2e-5 named the keeper's worst retention-1 vector at tt.
     - medium
     - A worst or least vector needs a lead of more than 1% of the larger state as well as more
       than the gmin movement of either.
     - ``test_a_lead_must_pass_one_percent`` (0.99% and 1.01%, both orders),
       ``test_a_lead_of_noise_names_no_worst``.
   * - 28
     - The yield checker does not measure poly.4 on gate poly: a poly stub joined to a gate pad of
       ``georelax_b__lpsr_nand2_1``, 0.090 um from the n diffusion (yield 0.100), gives no line.
     - medium
     - Two-layer spacing rows are measured on every shape of each layer, gate poly and taps
       included, leaving out only poly where it meets its own gate.
     - ``test_poly_stub_on_a_gate_pad_keeps_poly4_from_diffusion`` (the built cell with the stub
       at 0.100 and 0.090 um), ``test_poly_to_diffusion_spacing``.
   * - 29
     - Tap contacts have no count row: one licon of a pair on ``georelax_b__tap_1`` deleted gives
       no line.
     - medium
     - Row ``licon.count.tap`` (1 in the kit table, 2 in the yield table). The tap cells already
       fill their tap windows with contacts (2 in the n tap, 3 in the p tap).
     - ``test_tap_with_one_contact_of_a_pair_removed``, ``test_count_on_tap``; ``make
       yieldcheck`` on ``georelax_b__tap_1``.
   * - 30
     - A cut partly outside its enclosing layer gives no enclosure line (an mcon 0.05 um past its
       met1), and a count line named the existing cut's centre as the place of the second cut.
     - medium
     - Enclosure rows report a cut that is not inside its layer. A count line names the free point
       nearest the cut, on the grid.
     - ``test_cut_partly_outside_its_enclosing_layer`` (mcon in met1 and li1, licon in diffusion,
       via in met2), ``test_count_names_where_the_second_cut_goes``.
   * - 31
     - Plain cells driven by sleeping gates draw far more than the sleep gates save: a plain
       inverter on an LPSR output in retention 1 at tt draws about 3 nA.
     - high
     - ``lpsr_inv_1`` in both templates, so that a sleep domain can be built from LPSR cells
       only. ``python -m georelax.domaincheck`` fails on a plain-cell input on a net that a sleep
       cell drives, where only the isolation cells' data pins that a block lists and the block's
       ports may read a sleep output. Every synthesized block runs it on its joined netlist and
       again on its routed DEF. Design block A passes its domain outputs through the kit's
       ``lpflow_inputiso0p_1`` before its result registers.
     - ``benches/sleep_domain.sp`` in both configurations: the LPSR inverter draws 0.040 pA in
       retention 1 at tt where the plain inverter draws 2988 pA (limit 30 pA for the LPSR load
       in every sleep mode at tt and ss); ``tests/test_domaincheck.py`` (a plain inverter, an
       isolation enable and a reader behind an assign on an LPSR output are found, an isolation
       data pin and a port pass); the check in ``make block-design-a`` and ``make
       block-dense-b``; ``test_routed_block_keeps_the_sleep_domain`` on ``blocks/design_a`` and
       ``test_no_plain_cell_reads_a_sleep_cell_output`` on ``blocks/dense_b``.
   * - 32
     - A KAPWR tap in an ordinary row joins KAPWR to VPWR through the nwell (about 4.7 kOhm
       beside an ordinary tap 14 um away).
     - high
     - ``tapkapwr_1`` stands only in a switched region of whole nwell pieces (one row pair under
       the ordinary rows of the every-cell blocks and of the dense B block, which keeps
       placement out of it), tapped by ``place_tapcells`` with it as
       master after the ordinary rows are tapped, and the flow stops on an ordinary tap in the
       region or a region tap outside it.
     - signoff routed LVS on blocks A, B and dense_b (KAPWR and VPWR apart);
       ``tests/test_switched.py``, ``tests/test_dense_b.py``;
       ``benches/kapwr_tap.sp`` (VPB settles at KAPWR with VPWR at 0 V, at tt and ss). One
       ordinary tap placed in the region by an edited copy of the flow made routed LVS report
       KAPWR and VPWR shorted.
   * - 33
     - The CI budget table was stale and counted about 26 sessions and two blocks.
     - medium
     - Every issue that adds a stage times ``.ci/run`` under ``taskset -c 0,1`` and records it in
       the README's CI time table.
     - The README's CI time table.
   * - 34
     - Stated as plain gates, cells of different sleep styles look equivalent, and ABC or the
       resizer would put the smaller keeper where an LPSR NAND2 was mapped.
     - medium
     - keeper_nand2_1, aobuf_1 and header_1 are ``dont_use`` in both views. The block flow sets
       every instance with SLP and SLPB ``dont_touch`` once the grid is built, and the domain
       check compares the master of every sleep instance between the joined netlist and the
       routed DEF, both ways, and holds SLP and SLPB on their ports.
     - ``test_sleep_cells_are_no_equivalents_for_resizing`` (OpenROAD's ``report_equiv_cells``);
       ``test_adder_maps_its_nand2_and_nor2_onto_lpsr_gates`` finds no keeper;
       ``test_keeper_in_place_of_the_mapped_gate_is_found``,
       ``test_sleep_instance_added_or_removed_is_found``, ``test_sleep_pin_off_its_port_is_found``;
       the routed check in ``make block-design-a`` (158 sleep instances) and
       ``test_sleep_instances_are_dont_touch_in_the_routed_database``.
   * - 35
     - A per-device leakage sum counts series currents several times: at tt in active mode with
       A = B = 1 the pull-up pfets' GIDL reappears as channel current of the pull-down stack, and
       the sum reads 4.0 times the supply current.
     - medium
     - The split gives the current into each device terminal, and is checked as a balance at each
       supply net over the terminals on that net. ngspice's channel current turns round with the
       sign of ``vds``, while GIDL, GISL and junctions stay with their terminals.
     - ``test_parts_balance_every_supply_at_a_state_with_a_series_path`` (2%), and
       ``test_junction_part_equals_a_run_without_that_junction`` (10%) at ss;
       ``tests/test_split.py``.
   * - 36
     - Template B cells pass every check and do not route at density: 407 B gates at 65% ended
       detailed routing at 339 violations, all on B cells at a few repeated spots (pads grown
       for second cuts, the NOR2's SLPB pad and obstructions).
     - high
     - A pad grown for a second mcon keeps the paired enclosure along its track and takes the
       place that leaves most router track free; the LEF blocks a track that a pad comes within
       the router's spacing of; the B NOR2's sleep wires moved to other tracks. No second cut
       was given up. The trade is one router track over the NOR2's VG pads (``doc/dense_b.md``).
     - ``blocks/dense_b``, which places every B cell (382 cells and 108 taps at 65.3%,
       violations 393, 150, 155, 15, 4, 4, 0 at commit 607cba7), and ``signoff run
       signoff/georelax_b_dense.toml`` on every CI run; the packed pin-access test of every B
       cell (``tests/test_packed_access.py``);
       ``test_routed_block_places_every_b_cell_with_a_function``.
   * - 37
     - No georelax LEF carried ANTENNAGATEAREA or ANTENNADIFFAREA, so OpenROAD's antenna check
       could not flag a georelax pin, and a zero antenna count said nothing about the cells.
     - medium
     - The LEF writer gives every input its gate area and every output its diffusion area, from
       the drawn gate stripes and the diffusion regions that they cut. A keeper's Y, which is a
       gate as well, is an output and carries its diffusion area.
     - ``test_gate_area_of_a_equals_w_times_l_from_the_source`` (0.2475 um2 for A of
       ``lpsr_nand2_1`` in both templates), ``test_contacted_end_region_equals_the_rule_sum``;
       signoff lef and rebuilt on every LEF.
   * - R1
     - ``aobuf_1`` in a row whose VPWR is switched off: the only tap cells tie the nwell to VPWR,
       so the pfet sources on KAPWR forward-bias into a dead nwell and X is lost.
     - high
     - A tap cell per template that ties the nwell to a KAPWR met2 strap, used only in switched
       rows, and an ``aobuf_1`` bench with VPWR at 0 V and the nwell biased through that tap.
     - ``tapkapwr_1`` in both templates and ``benches/kapwr_tap.sp`` (see row 32).
   * - R2
     - Retention levels taken at the operating point are reached only after microseconds, while
       the models promise nanosecond arcs.
     - high
     - Retention levels are to be measured in a transient from the opposite state, at a stated
       settling time and load, and used in signoff, the arcs and the study.
     - Shown on the extracted ``lpsr_nand2_1`` by signoff logic and by the bench
       ``benches/lpsr_nand2_retention.sp``. With the pull-down sleep pfet at 0.42 um, Y in
       retention 1 was still at 1.52 V 5 ns after A rose, and at 0.57 vdd after 50 ns at ss. The
       pfet is now 1.00 um wide, and the bench's two spec rows hold both retention edges past half
       the supply 50 ns after the input edge, at tt and ss. Still open: the levels after settling
       are not yet stated as signoff levels or used by the arcs and the study.
   * - R3
     - The double-contact rule looks only at the overlap of li1 already drawn for one contact, so
       a 1.00 um pfet with one contact passes.
     - medium
     - Choose the cut count before li1 and pads are drawn, extend them where the yield spacing
       leaves room, and make the checker ask whether such an extension is free.
     - Not built yet. Note that the drawing already fills every diffusion contact column with as
       many cuts as the stack range holds before li1 is drawn.
   * - R4
     - Retention slews timed between the cell's own levels read about 22% small against OpenSTA's
       20 to 80% of VDD.
     - medium
     - Measure over a span that the edge crosses and scale to 20 to 80% of VDD, and let the own
       bench judge the same value.
     - Not built yet.
   * - D1
     - Gates of different widths in one diffusion leave a jog beside the narrower gate's end cap,
       which breaks poly.4 unless the wider part is set back from the stripe.
     - medium
     - The parser refuses gates of different widths in one diffusion; a source sizes them apart
       with a break or an empty column.
     - ``test_mixed_widths_in_one_diffusion_fail``.
   * - D2
     - Gate contact pads centred on their stripes: the li1 run of Y between the A and B pads of a
       NAND2 needs 340 nm from each gate, against 215 nm for the contact alone.
     - low
     - A gate token may put its contact left or right of the stripe (``A/1.00<``, ``B/1.00>``).
       Pads stay tied to their columns, so the graph of template A has no disjunction.
     - ``test_left_pad_moves_the_run_by_the_pad_shift``; signoff drc.
   * - D3
     - A diffusion contact stack that reaches the gate band comes within li.3 of the gate pads in
       the next column and pushes every contact 125 nm away from its gate.
     - low
     - Contact stacks keep li.3 in y from the gate pads' li1. A 0.65 um nfet then holds one
       contact, where the kit's nand2_1 has two.
     - signoff drc and lvs of ``georelax_a__lpsr_nand2_1``.
   * - D4
     - A tap filled its row's diffusion window up to the row edge, where the swapped implant ends
       at the flipped neighbour's band: the taps of ``georelax_a__tapkapwr_1`` stood 0.045 um
       inside nsdm and psdm, against 0.125 um (nsd.5a, psd.5a), in the cell, the abutment rows
       and routed block A. Stopped 0.125 um short, they stood 0.125 um from the opposite
       implant, against 0.13 um (nsd.7, psd.7). signoff's drc checks none of these rows, so its
       runs passed.
     - high
     - A tap keeps the larger of nsd.5a or psd.5a and the opposite implant's nsd.7 or psd.7
       (0.13 um) from the implant edge at the row edge (A: 0.32 to 0.845 and 1.525 to 2.40 um,
       as the kit's ``tapvpwrvgnd_1``). Both rule tables hold the four rows, the yield checker
       checks them, and ``make yieldcheck`` holds every template A cell to the kit table.
     - ``test_taps_keep_the_implant_rows_at_the_row_edge``,
       ``test_implant_enclosure_just_past_the_limit``,
       ``test_implant_spacing_just_past_the_limit``,
       ``test_kapwr_tap_nearer_the_row_edge_is_reported``,
       ``test_routed_blocks_keep_the_implant_rows``; ``make yieldcheck``.
   * - B1
     - Template B drew li1 over each contact column as wide as the cut (0.17 um). The gate li1 of
       A in ``georelax_b__lpsr_nand2_1`` then had 0.0595 um2, under the yield li.6 (0.0625
       um2), and every such li1 was narrower than the yield li.1 (0.20 um). The build stopped.
     - medium
     - li1 over a contact column is as wide as the cut or the table's li.1, whichever is wider.
       Template A is unchanged (both are 0.17 um there).
     - ``test_li1_over_contacts_takes_the_yield_width``; signoff drc of every template B cell.
   * - B2
     - The template B sleepy keeper does not hold Y high in deep sleep at ss, 100 C: its lowest
       high Y is 0.48 VDD 10 s after the entry, where template A keeps 0.895 VDD.
     - medium
     - None yet. The leakage split of the held state (A=0 B=1, ss) shows no current in the nfet
       keeper, whose gate (Y) and source (VP) are at the same voltage, so Y is held by junction
       leakage alone: the p+ junctions on Y and VP pull it up, the n+ junctions of Y and n1 and
       the off nfet of A pull it down. The yield spacing makes the n1 diffusion 24% and Y's nfet
       drain 13% larger than in template A, and the balance falls from 0.895 to 0.485 VDD. The
       row ``georelax_b:spec:keeper_holds_high`` stands in ``signoff/pending``.
     - ``benches/keeper_retention.sp`` (``keeper_holds_high``, ``keeper_holds_low``) in both
       signoff configurations; ``test_the_n_stack_junctions_set_the_high_level_of_the_b_keeper``
       (the B netlist with the n-stack junctions of template A holds 0.92 VDD).
   * - B3
     - With the pull-down sleep pfet at 0.55 um, the retention-1 fall of the template B LPSR NAND2
       and NOR2 at ss passes 40% of VDD on a
       slow tail, where the output moves by about 0.5 mV per ns into 6 fF, so a few mV move the
       40% crossing by 10 ns: the tables give a slew of 124.7 ns and signoff's arcs check reads
       112.4 ns (bound 5%).
     - medium
     - The pull-down sleep pfet is back at 1.00 um in both templates (row C4), where the tail
       is steeper at 40% of VDD.
     - signoff arcs on template B at ss.
   * - Y1
     - With free growth, the count rule accepts a second mcon 1.2 um from the first, joined by a
       met1 jog across the cell (nine such mcons on ``georelax_b__lpsr_nand2_1``). The drawing would
       have to draw them and give up routing tracks over the cell.
     - medium
     - A second cut stands beside the first: the joined shapes grow at most one cut pitch and the
       widest enclosure beyond the cut, in the checker and in the drawing alike.
     - ``test_count_finds_a_second_mcon_only_where_it_fits`` (exact fit, and 5 nm short);
       ``make yieldcheck`` on every template B cell.
   * - Y2
     - The checker reads only the GDS, so it does not see the router's access pads and exits,
       which the drawing keeps free. A cut whose only room for a second cut lies in another pin's
       reservation would be reported although the drawing may not add that cut.
     - medium
     - None yet. No template B cell has such a cut today (every one reports zero). The row
       ``georelax:yieldcheck:reservations`` in ``signoff/pending`` holds it open.
     - Not covered.
   * - Y3
     - The tables had no npc enclosure of a contact on poly, so the checker placed second gate
       contacts under the gate band, outside npc (six on ``georelax_b__lpsr_nand2_1``).
     - medium
     - Row licon.15 (0.10 um in both tables), checked as an enclosure and kept by the count rule.
     - ``make yieldcheck``; signoff drc of every template B cell.
   * - Y4
     - Cuts on diffusion were grouped by the whole diffusion, so room on another net's source or
       drain (n1 beside Y) counted as room for Y's second contact.
     - medium
     - A contact on diffusion joins its source or drain region, the diffusion less the poly.
     - ``make yieldcheck`` on ``georelax_b__lpsr_nand2_1`` (zero after the fix, one before).
   * - Y5
     - ``georelax_b__fill_1`` holds one rail mcon on each rail, and the count rule found room for a
       second one above the rail.
     - low
     - li1 and met1 that both run the full width of the cell are rails, joined again in every cell
       of the row, so their cuts are counted by the row and not by the cell.
     - ``make yieldcheck`` on the fillers.
   * - O1
     - Gate pads are tied to their columns, so no cell's graph holds a disjunction, and on a graph
       without one the longest path is already the least width. ``reports/optimum.csv`` shows
       every cell of both templates at the optimum, which says nothing of the compactor's choice
       of orders.
     - low
     - The constraint graph carries disjunctions (``Graph.either``), which the compactor resolves
       left first and CP-SAT solves as free choices. No source creates one yet, so the comparison
       is exercised on hand-built graphs.
     - ``test_left_choice_that_loses_is_a_miss_by_the_hand_calculation`` (850 against 650 nm),
       ``test_conflict_limit_too_small_to_prove_fails``, ``test_positive_cycle_fails_in_both_solvers``;
       ``reports/optimum.csv`` rebuilt and compared by signoff on every run.
   * - C1
     - The gmin check ran at the wrong gmin: ngspice's ``reset`` restores the deck's options, and
       the check's ``option gmin=1e-18`` stood before it, so every state was solved twice at
       1e-17 and reported as moving by 0.00%.
     - high
     - Every option of a run is given after its ``reset``. With the fix, the keeper's deep-sleep
       states move by up to 2.9% and the header's on state is unresolved.
     - ``test_every_check_operating_point_runs_at_the_check_gmin``;
       ``build/reports/leakage_georelax_a.csv`` (``moved_pct``) on every CI run.
   * - C2
     - The solve of a held state from the voltages 3 ms into its entry never ran: the voltages
       were vectors of the entry's plot, which is no longer the current plot when the operating
       points are solved, so ``alterparam hold_N=$&early_N`` failed with "no such variable", the
       state was solved again from the end of the entry, and every state passed as settled.
     - high
     - The voltages are kept as control variables (``set early_N``). An early solve that needs a
       fallback leaves its state not shown settled, a miss that ``signoff/pending`` must list.
       With the fix, no state of either template moves by more than 0.6% between the two start
       points, and one state of the B keeper is listed.
     - ``test_the_early_start_point_outlives_the_operating_points``; every session of ``make
       characterise``, whose log may hold no error (row C3).
   * - C3
     - A failed ``meas`` keeps the vector of the run before, and the session echoed it as a new
       figure: swing samples past the end of a transient stopped at ``3e+07n``, which ngspice
       does not read as 30 ms, all came out equal to the last sample that existed.
     - high
     - Every ``Error`` line of a session log stops the session and names the figure before it.
       The swing transients give their times in seconds.
     - ``test_an_error_of_a_control_line_fails``, ``test_output_that_never_crosses_fails`` (which
       now stops at the failed measure).
   * - C4
     - The sweep's recommended pull-down pfet of 0.55 um makes the retention-1 fall at ss pass 40%
       of VDD in its subthreshold tail. Drawn in the NAND2, NOR2 and inverter, it failed 15
       retention-1 fall slews of signoff's arcs check on template A by 5.6 to 11.6% (NAND2 at
       80 ps into 6 fF: Liberty 119.2 ns, signoff 107.5 ns), while four runs of that point with
       time steps down to 20 ps gave 119.2 ns. There the output moves 16 mV in about 30 ns, so 3
       mV of threshold moves the slew by 5%.
     - high
     - The pull-down pfet stays at 1.00 um in all three LPSR gates, and the saving of about 5% in
       deep sleep is given up. ``doc/study.md`` says why the recommendation is not drawn.
     - signoff run of ``signoff/georelax_a.toml`` (arcs, 559 of 559 at f2273fb);
       ``test_the_page_says_why_a_recommendation_is_not_drawn_only_where_it_is_not``.
   * - C5
     - Every arc run stepped at a 4000th of its window, up to 165 ps, so slow retention delays at
       0.5 fF were 6 to 23% long.
     - high
     - Each crossing is timed in a run ending at three times its own time.
     - ``tests/test_retention_step.py``.
   * - C6
     - Swing and figures stated without corners, while slow silicon misses the swing at 25 C and
       does not evaluate in retention at -40 C (not simulated here).
     - medium
     - Documents name tt and ss as the only corners.
     - No test.
   * - S1
     - ABC cannot map onto the mapping view alone: ``abc -liberty
       lib/georelax_a__tt_025C_1v80_mapping.lib`` on the ALU of ``blocks/design_a`` ends with
       "ABC failed with status B", because its default mapper ``&nf`` aborts when the genlib
       reader finds no buffer, and the view's only buffer, ``aobuf_1``, is ``dont_use``.
     - medium
     - The ABC script of a sleep-domain module keeps Yosys's default steps up to the choice
       network and ends in the genlib mapper (``map -a``). No buffer is added to the view, since
       a kit buffer in the domain would read sleep outputs.
     - Synthesis of ``blocks/design_a`` in ``make block-design-a``, the gate-level simulation of
       its mapped netlist (3998 cycles), and
       ``test_testbench_catches_one_swapped_gate_in_the_mapped_netlist``.
   * - S2
     - The block flow set ``dont_touch`` on the sleep instances before the grid was built, and
       OpenROAD's global connections skip a ``dont_touch`` instance (ODB-0383): the 158 LPSR
       instances of ``blocks/design_a`` routed with zero violations and had VPWR and VGND open
       in the database.
     - high
     - The flow sets ``dont_touch`` after the grid and the fills, just before routing.
     - ``test_every_instance_is_on_both_supplies`` on the routed DEF of ``blocks/design_a``;
       signoff routed LVS of design A (1,688 devices match at e1faefa).
   * - S3
     - Detailed routing of LPSR-only logic is slow for its size: the 8-bit ALU of
       ``blocks/design_a`` (339 cells, 298 of them LPSR gates, core 183 sites by 32 rows) took
       10 min at a placement density of 0.70 and 13 min at 0.80 on 2 cores, with one thread busy
       most of the time, against about 5 min of CI for the block.
     - medium
     - The design block is capped at 4 bits (183 cells, detailed routing 3 min 43 s at e1faefa).
       The cause is not traced. OpenROAD warns that SLP and SLPB are nets of 159 pins each.
     - The CI time table of the README; ``doc/design_blocks.md``.
   * - S4
     - An input transition given to OpenSTA is read in the slew thresholds of the first library
       of the corner. With the active view read first, ``set_input_transition 0.1`` is a 40 to 60%
       slew, a ramp of 0.5 ns, and design A's clock pins see 0.305 ns in the kit's 20 to 80%.
       With the kit's Liberty first the same line would be a ramp of 0.17 ns.
     - low
     - The timing script reads the active view first in every corner, and
       ``doc/design_blocks.md`` states the ramp. Between cells of the two libraries OpenSTA
       rescales each slew by the span of the thresholds (0.140 ns at a flip-flop's Q is 0.047 ns
       at the LPSR input it drives).
     - ``test_worst_path_times_as_ngspice_does`` at tt and ss, which drives the launching clock
       pin with the slew that OpenSTA gives it (-3.2% and -0.4% at e1faefa).
