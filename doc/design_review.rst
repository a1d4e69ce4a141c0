Design review
=============

One row per finding of every review of the nushift plan. O, L and B are the first round (ordinary
operation, limits and budgets), C1 to C3 are the cases of the second review, and N1 to N5 are the
third round, which read the plan for the converters after the TCM. P1 is the placer's reach, found
by a probe while the PCCM4 was planned. R1 to R5 are the fourth round (block integration, the row
against the VDDL logic's gate delay, the lock and the clock buffer), U1 and U2 were found by using
the landed library as a block designer would (issue 14), and U3 by runs off the corners (issue 31).
Issue numbers are those of the project's issue list, and what is not built yet also stands in
``signoff/pending``.

Severity is high for a false pass, or for a sign-off or CI run that cannot finish; medium for a
failure that shows at once, a gap in coverage or time lost inside the budget; low for churn in
the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - O1
     - The generators wrote the committed views, so ``[[rebuilt]]`` compared a file with itself.
     - high
     - Generators write ``build/lef``, ``build/lib`` and ``build/verilog``, and ``[[rebuilt]]``
       compares the committed copies with them. ``make views`` refreshes the copies.
     - Check ``rebuilt`` of every ``signoff run`` (``lef/``, ``lib/``, ``verilog/``), and
       ``tests/test_views.py::test_rebuilt_compares_committed_with_built``.
   * - O2
     - The ring segment as a library cell had no Verilog or Liberty, so ``signoff run`` stopped.
     - high
     - The ring and the abutment array get their own configuration, ``signoff/ring.toml``, of
       kind analog.
     - Not built yet. No issue has been filed for the ring (``brief:ring:nu_ring_r1``).
   * - O3
     - ngspice found no PSP model with an empty HOME.
     - high
     - Each run folder gets its own ``.spiceinit`` with the kit's ``osdi`` lines and one
       thread (``nushift/spice.py``, ``run``), so nothing relies on HOME or PDK.
     - ``tests/test_edges_bench.py``, ``tests/test_spice.py`` and ``tests/test_liberty.py``
       simulate with the kit's models through it, and ``nushift/characterise.py`` runs every
       characterisation through it, in every CI run, whose HOME is empty.
   * - O4
     - The rules document writes Act.a where the kit's rule table has ``Act_a``, so no cell was
       drawn.
     - medium
     - The mapping is stated, and every rule the generator reads is resolved by a test.
     - ``tests/test_kit.py::test_used_rule_resolves``, ``test_unknown_rule_fails``,
       ``test_dotted_and_table_spelling_agree``;
       ``tests/test_template.py::test_template_reads_only_listed_rules``.
   * - L1
     - At ss, -40 C, 250 mV a cell that never converted passed the 1 MHz energy row.
     - high
     - A swing row beside the energy bench needs 10 % and 90 % of VDDH in each half period.
     - ``benches/energy.sp`` with rows ``CELL_swing_1mhz_high`` and ``CELL_swing_1mhz_low``
       for every converter at every corner in ``signoff run``. At ss, -40 C, 250 mV the TCM's
       energy row passes on 0.07 fJ and its ``swing_1mhz_high`` fails at 0.003 %, a listed
       miss, and so does the PCCM4's. ``tests/test_energy_benches.py`` holds stand-ins that
       reach 89 % and 91 % in either half period, and ones that stick, on either converter.
   * - L2
     - A fault build that re-characterised crashed, and signoff counted the crash as no catch.
     - high
     - Every ``[[fault]]`` builds with a target that stops after ``signoff extract``.
     - The fault ``tcm_in_inb_swapped`` builds with ``make nu_lc_tcm-extracted`` and is
       caught by ``logic`` (check ``faults`` of every ``signoff run``).
   * - L3
     - A cascode gate cut in the schematic floats in both views, so LVS matched and the fault
       slipped through.
     - high
     - The cut is planted in the layout only, and the fault fails ``lvs``.
     - The fault ``pccm4_cascode_gate_cut`` (``tests/faults/pccm4_cascode_gate_cut.patch``)
       draws the middle gate of nu_lc_pccm4's stack B with no Via1 on its pad, and check
       ``faults`` of every ``signoff run`` finds it caught by ``lvs``. A first version cut the
       poly between the gate and its pad instead; Magic's ``ext2spice`` then ran for over ten
       minutes on the extracted layout without ending (seen on this machine, 2026-12-20), which
       signoff would count as no catch, so the pad, its contact and the gate now float
       together.
   * - L4
     - One ring order leaves most abutments untested, and NWells on different nets need NW.b1.
     - medium
     - A side keep-out of half the largest spacing rule per layer, and an abutment array over
       every (cell, flip) pair.
     - Keep-out: ``tests/test_template.py::test_keepout_on_drawn_gds`` and
       ``test_keepout_check_sees_a_shape_one_grid_too_close``. The abutment array is not built
       yet (``brief:ring:abutment_array``).
   * - L5
     - A supply named in the Verilog function reads as logic 0 at every corner.
     - medium
     - ``bias = {VDDL = "vddl", VDDH = "vdd"}``, and the Verilog function names signals only.
     - ``tests/test_views.py::test_bias_names_the_two_supplies``, and check ``logic`` of every
       ``signoff run`` on ``build/verilog/nu_lc_tcm.v``, whose function is ``buf (OUT, IN)``.
   * - B1
     - The stage budgets summed to about 90 minutes against CI's 60.
     - high
     - A budget for the whole library, the step set per corner (see N2), and each stage's time
       printed by ``.ci/run``.
     - Every ``.ci/run`` prints its stage times, characterisation among them, and each bench
       run's ngspice time. The characteriser prints its own wall time; the README records it.
   * - B2
     - Each fault copy re-ran characterisation, about 6 minutes a fault.
     - medium
     - As L2: fault builds stop at extraction.
     - ``tcm_in_inb_swapped`` builds the layout and extraction only; its whole fault run took
       22 s (``signoff run signoff/nushift.toml --only faults``).
   * - B3
     - The ring as a library cell doubled the model work.
     - medium
     - As O2.
     - Not built yet, as O2.
   * - B4
     - A critical-charge search on every node would take about an hour on two cores.
     - high
     - Start from C times swing, bisect on log Q in at most five steps, one ngspice process per
       cell and corner.
     - Not built yet: release 2's charge-injection table (``brief:release2:charge_injection``).
   * - B5
     - Committed plots stamped per run rewrote about 3 MB per landing.
     - low
     - Datasheets commit tables only, stamped with the command and input digest; plots go to
       ``build/``.
     - ``tests/test_datasheet.py::test_rebuild_gives_identical_bytes`` and
       ``test_plots_are_byte_stable``, and check ``rebuilt`` of every ``signoff run``, which
       compares ``doc/datasheets/nu_lc_tcm.md`` with the one just built.
   * - C1
     - A half-latch converter sized to just flip at ss can stick on a die with slow NMOS, fast
       PMOS, -40 C and a high VDDH, and no corner had that skew.
     - high
     - Half-latch cells are sized and judged at ``sf_m40C_1v32_vddl0v25`` too (N3 makes it a
       corner of every cell).
     - The TCM converts there on the schematic (``doc/study/tcm_first_sizing.md``, "Reviewer
       runs": rise 6.56 us, fall 2.23 us). nu_lc_ptsm was sized on its schematic at the six
       corners and at ``sf_m40C_1v32_vddl0v25``, beside the TCM and the PCCM4: all three
       convert there, and the PTSM keeps converting down to VDDL 0.14 V, the TCM and the
       PCCM4 to 0.10 V, the bottom of the list (``python benches/ptsm_sizing.py --margin``,
       ``doc/study/ptsm_sizing.md``). The corner is not a library corner yet (N3), and
       nu_lc_thl is not built.
   * - C2
     - The x1 output stage cannot match edges that the core leaves unmatched, and no row checked
       rise against fall before release 3.
     - high
     - Rows ``CELL_delay_mismatch`` (10 %) and ``CELL_slew_mismatch`` (20 %) for every
       converter at every corner on the extracted netlist. The TCM's coupling-aware layout
       (``doc/study/tcm_parasitics.md``) met its energy and delay targets but left the edges
       unbalanced (falling delay about 1.5 times the rising one), so the TCM was sized on its
       extracted netlist over 107 candidate layouts (``doc/study/tcm_sizing.md``), and the
       PCCM4 over 98 (``doc/study/pccm4_sizing.md``, issue 15).
     - ``signoff run``, check ``spec`` (``benches/edges.sp``), and ``tests/test_edges_bench.py``
       against a stand-in with closed-form edges. The sized cell meets both rows at the three
       250 mV corners and the slew row at every corner; ``delay_mismatch`` misses at ss,
       -40 C, 0.50 V (18.9 %) and ss, 125 C, 0.50 V (14.8 %, both from the ``signoff run``
       on the layout with 0.68 um pins), listed with their figures. The slew row's margin at
       tt, 25 C, 250 mV (18.5 %) depends on the pin positions (``doc/study/pin_positions.md``).
       The sized PCCM4 meets the delay row at the three 250 mV corners and the slew row at tt
       and ss, 125 C, 0.50 V; its delay row misses at every 0.50 V corner (54 to 98 %, the
       rise slow) and its slew row at the 250 mV corners and ss, -40 C, 0.50 V, listed with
       their figures and the study's reason.
   * - N1
     - The PCCM4 gate-cut fault built through ``signoff extract``, which refuses a layout that
       does not match, so a correct library failed ``faults``.
     - high
     - A fault planted in the layout builds only its GDS (``make build/gds/nu_lc_pccm4.gds``),
       with fails = "lvs".
     - ``[[fault]] pccm4_cascode_gate_cut`` builds with ``make build/gds/nu_lc_pccm4.gds`` and
       is caught by ``lvs`` in every ``signoff run`` (18 nets in the layout against 17 in the
       schematic).
   * - N2
     - ``benches/edges.sp`` ran ``.tran 1n`` with no maximum step: 405,032 points and 104 to
       109 s at each corner.
     - high
     - The bench sets its period and step at each corner from the current of a reference
       device (expected edge 2 fC over it, at least 20 ns), and tightens trtol and reltol so
       that OUT's edges are resolved.
     - ``doc/study/edge_bench_step.md`` (``python benches/edges_step.py``): at ss, -40 C,
       250 mV and the old period the figures agree with the 1 ns run within 0.1 % (delays) and
       1.6 % (slews). On the coupling-aware layout the default chgtol and abstol let a 4.7 ns
       edge at ss, -40 C, 250 mV read 97 ns; with both tightened the deck is within 0.33 % of
       a 200 times shorter step at every corner.
       ``tests/test_edges_bench.py::test_step_rule_agrees_with_a_ten_times_shorter_step_on_the_extracted_cells``
       at the three 250 mV corners, for both converters, in every CI run.
   * - N3
     - ``signoff`` judges every cell at every corner, so the slow-n, fast-p corner holds for
       all cells, and the TCM's first sizing is 2.9 times slower rising than falling there.
     - high
     - ``sf`` is a library corner: characterisation is budgeted for seven corners, and sizing
       studies size against ss and sf together.
     - Not built yet: the corner joins the library, with Liberty and every row for every cell,
       in the issue that characterises nu_lc_ptsm, after issue 16. Until then the sizing
       studies carry it: issue 9 sized PCCM4 against it on the schematic, and
       ``doc/study/ptsm_sizing.md`` runs all three converters there.
   * - N4
     - PTSM's NMOS diode on VDDH sits in the VSS region, where the router's supply exemption
       leaves VDDH unconnected.
     - high
     - A supply is routed like a signal in any region whose ring is on another net: a track
       there, and a Metal2 column that lands on the ring of a region in the other band that
       carries it. Only the region's own ring net relies on the ring. A supply that no column
       can take to its ring stops the build, naming the net and the region.
     - Built (issue 16). The cases ``tests/cases/place/foreign_supply.toml`` and
       ``tests/cases/route/foreign_supply.toml`` agree with the brute force, as does
       ``tests/test_route.py::test_random_supply_routes_match_brute_force``. The joins are
       checked by ``test_a_supply_in_a_foreign_region_gets_a_track_and_lands_on_its_ring``,
       ``test_a_supply_with_no_column_candidate_names_net_and_region`` and
       ``test_a_supply_with_no_ring_in_the_other_band_names_net_and_region`` in
       ``tests/test_route.py``, the case ``supply_same_band`` and
       ``test_a_supply_in_a_foreign_region_gets_a_column_to_its_ring`` in
       ``tests/test_place.py``, and
       ``tests/test_layout.py::test_a_supply_in_the_vss_ring_is_joined_to_its_own_strap``
       and ``test_a_supply_that_no_region_rings_stops_the_build`` on the drawn cell. The
       kit's three KLayout DRC decks (with the options ``signoff run`` gives them) and
       ``signoff extract`` on a scratch configuration were run once on that cell
       (``tests/cases/circuit/supply_diode``), outside the tests: no DRC item, and the
       netlists match. In every ``signoff run``, nu_lc_ptsm, whose diode XMND takes VDDH in a
       VSS ring, passes drc and lvs.
   * - N5
     - Nothing checked min_pulse_width, so swapped _high and _low values would pass.
     - medium
     - One corner gets a second simulation at 1.1 and 0.9 times each value in both
       polarities, and swapped or halved values must fail.
     - ``tests/test_liberty.py``, for nu_lc_tcm, nu_lc_pccm4 and nu_clkbuf_x8:
       ``test_min_pulse_widths_hold_at_1p1_and_fail_at_0p9`` and
       ``test_a_halved_min_pulse_width_is_caught`` at tt, 25 C, 250 mV, and for the two
       converters ``test_swapped_min_pulse_widths_are_caught`` at the corner where the two
       values differ most (``test_the_swap_corner_is_the_one_with_the_widths_furthest_apart``),
       all with ``benches/min_pulse.sp`` (``python -m nushift.confirm CELL CORNER``), which
       takes IN's level from the intent and the load from the characterisation. The clock
       buffer's two widths lie within 1.6 % of each other at every corner, so a swap cannot be
       seen through the 10 % margins and it has no swap test;
       ``test_a_doubled_min_pulse_width_of_the_buffer_is_caught`` stands beside the halved one.
   * - P1
     - A PCCM4-sized model with every PMOS placed on its own ended the span stage FEASIBLE at
       the library's count limit, so the cell could not be placed.
     - high
     - Series stacks: each five-high cascode branch is one placement unit with five gates on
       one Activ strip (nushift architecture, section 5), in ``nushift/place.py`` and
       ``nushift/brute.py``.
     - ``tests/test_place.py`` places ``tests/cases/place/large/pccm4_like.toml`` in every run
       and requires OPTIMAL at ``nushift.place.LIBRARY_LIMIT`` (0.095 deterministic units); the stack
       cases ``stack3_beside_device``, ``stack_diode_inner`` and ``stack_shares_end`` agree with
       the exhaustive search. ``python -m nushift.layout nu_lc_pccm4`` ends OPTIMAL in every
       stage (placement 0.74, routing 0.63 deterministic units, in ``make layouts`` with the
       pins of issue 14).
   * - R1
     - Once ``signoff/nushift.limits.toml`` is locked, every later issue that adds a corner or
       a row edits the locked file, so CI fails from the next issue on.
     - high
     - New corners and rows go into ``signoff/nushift.added.limits.toml``, included beside the
       locked file. Included files add up and cannot override one another, so an added row can
       only tighten.
     - ``signoff/nushift.toml`` includes ``signoff/nushift.limits.toml`` and the added file,
       which holds only its header line so far, and every ``[[bench]]`` has moved from the
       limits file into ``signoff/nushift.toml`` (issue 15). ``signoff validate
       signoff/nushift.toml`` reads both, and
       ``tests/test_datasheet.py::test_rows_come_from_every_included_file`` reads rows from two
       included files as the datasheet does.
   * - R2
     - The pin rule fitted only the tech LEF's 0.48 um grid, while the kit's OpenROAD platform
       lays Metal2 and Metal4 tracks at 0.42 um, and an OBS starting at the pin edge leaves a
       wire on the pin 0.16 um from it against Mn.b (0.21 um).
     - high
     - Signal pin heads are 0.68 um wide, and the OBS is cut back 0.21 um around each head
       (cell template document, "Pins for a block" and "The LEF abstract").
     - ``tests/test_lef.py``: ``test_signal_pins_hold_a_track_in_every_slot_and_flip`` (3 slot
       offsets on the tech LEF's grid and 21 on each of the platform's Metal2 and Metal4 grids,
       unflipped and flipped, on every committed LEF), ``test_the_former_0p20_um_pin_misses_tracks``,
       ``test_a_track_exactly_at_the_pin_edge_holds_a_wire_and_5_nm_more_does_not``,
       ``test_a_pin_5_nm_under_the_template_width_fails`` and
       ``test_obs_covers_the_device_region_and_leaves_the_band_free``. ``tests/test_block.py``
       routes a row of nu_lc_tcm, nu_lc_pccm4 (flipped) and nu_lc_tcm at an exact 80 um pitch
       in OpenROAD with the kit's tech LEF and the platform's tracks:
       ``test_detailed_routing_ends_without_violations`` (no DRT-0419) and
       ``test_check_ip_passes_both_cells``.
   * - R3
     - An OBS over the whole outline on Metal1 to Metal4, with Metal5 holding the straps and the
       flow routing Metal2 to Metal5, leaves no way across a ring of cells.
     - high
     - OBS covers only the device region (the rings' outline). From x = 50.40 um to the right edge
       a feed-through band holds no device and no OBS on Metal2 to Metal4, and the placer keeps
       every region left of it.
     - ``tests/test_lef.py::test_obs_covers_the_device_region_and_leaves_the_band_free`` and
       ``test_a_device_in_the_band_fails``;
       ``tests/test_template.py::test_feed_through_band_lies_on_both_pitches_and_the_rings_stay_left_of_it``.
       In ``tests/test_block.py`` two nets between block ports below and above the row cross it
       with no way around (``test_the_crossing_nets_have_no_way_around_the_row``), no net runs
       over a device region (``test_no_net_runs_over_a_device_region``), and with the OBS taken
       off the routing layers the crossing nets do run over the cells
       (``test_without_the_device_obs_the_crossing_nets_run_over_the_cells``).
   * - R4
     - The planned row against the VDDL logic's gate delay measured the converter with the
       Liberty's fastest input slew, which the logic at 250 mV cannot make.
     - medium
     - ``benches/fo4.sp`` runs a fan-out-of-4 chain of the kit's sg13g2_inv_1 on VDDL beside
       both converters. Each converter's IN is driven by a fifth stage on a branch of the
       chain, with the converter as one of that stage's four loads and 10 fF on OUT, and the
       delay is taken on that edge. Rows ``nu_lc_tcm_delay_over_fo4`` and
       ``nu_lc_pccm4_delay_over_fo4`` allow at most 1 at every corner.
     - ``tests/test_fo4_bench.py`` runs the bench at slow n, fast p, -40 C, 250 mV on the
       kit's schematic inverter and holds the stage delays to the issue's table
       (``test_stage_delays_agree_with_the_kit_table``), recomputes each ratio from the
       printed delays, and requires a converter that never switches to leave no figure.
       ``signoff sim signoff/nushift.toml fo4`` on the extracted netlists gives 1.08 to 1.81
       for nu_lc_tcm and 1.39 to 3.59 for nu_lc_pccm4 (as sized on its extracted netlist), so
       both rows miss at every corner and stand in ``signoff/pending``. Both datasheets give
       the ratio at every corner for both converters, on the kit's SPICE inverter
       (``tests/test_datasheet.py::test_fo4_rows_are_the_bench_rounded_and_the_ratio_by_hand``).
   * - R5
     - A clock-buffer mismatch row set tighter than the kit's buffer would be a listed miss at
       the slow-n, fast-p corner, so the halved-PMOS fault would turn no pass into a fail.
     - medium
     - The row that the fault names passes on the clean cell at every corner, its limit set from
       the sizing study's worst corner with a margin. The tighter goal is a stretch row.
       nu_clkbuf_x8 is judged on ``benches/clkbuf_edges.sp``, the third buffer of a chain of four
       at 100 fF on its own edge, beside a chain of sg13g2_buf_8 in the same run. Rows in the
       added limits file: ``nu_clkbuf_x8_delay_mismatch`` at most 3 % (the extracted cell's
       worst corner is 0.97 % at ss, -40 C, and 0.56 % at slow n, fast p),
       ``nu_clkbuf_x8_slew_mismatch`` at most 15 % (12.9 % at slow n, fast p, 3.3 % at tt and ss)
       and ``nu_clkbuf_x8_dcd_chain4`` at most 10 ps (4.1 ps), and two stretch rows holding each
       mismatch to at most that of sg13g2_buf_8 (0.21 to 0.27 and 0.003 to 0.18 at tt and ss,
       1.76 and 1.47 at slow n, fast p). The fault ``clkbuf_x8_pmos_halved`` halves XMP2 in the
       schematic, and the delay mismatch then reads 36 to 42 % at every corner, slow n, fast p
       included.
     - ``python benches/clkbuf_sizing.py --extracted`` (the cell and the fault, laid out and
       extracted, at the six corners and slow n, fast p), and in every ``signoff run`` the spec
       rows at the three 0.25 V corners and the faults check, which builds the halved cell with
       ``make nu_clkbuf_x8-extracted`` and expects ``spec:nu_clkbuf_x8_delay_mismatch`` to fail.
       ``tests/test_clkbuf_edges_bench.py`` holds the bench's figures to closed forms on
       stand-ins in both orders of the edges. Slow n, fast p joins the library's corners with
       issue 25, so until then the rows are not judged there by signoff.
   * - U1
     - A misspelled ``[sensitve]`` table in an intent file was read as no sensitive pair, so the
       2.00 um hardening spacing was silently dropped and the build ended with exit 0. A
       misspelled ``[coupling]`` dropped the coupling weights the same way.
     - high
     - The intent file is read strictly: an unknown or missing table or key stops the build
       with the file and the key named. ``[sensitive]`` and ``[coupling]`` are required, and an
       empty list in either needs a reason beside it. Only ``[stacks]`` may be left out.
     - ``tests/test_circuit.py``: ``test_an_intent_off_its_tables_fails_naming_file_and_key``
       (cases ``sensitve.toml``, ``couplng.toml``, an unknown top-level key, each table removed,
       an empty list without a reason and a reason beside pairs),
       ``test_an_unknown_or_missing_key_in_an_entry_fails``,
       ``test_an_empty_sensitive_list_with_its_reason_reads`` and
       ``test_the_layout_command_stops_on_a_misspelled_table``, which runs
       ``python -m nushift.layout`` on the ``[sensitve]`` copy and requires exit 1 with the file
       and table named.
   * - U2
     - The LEF allowed a flip about either axis. A flip about the x axis moves VSS and VDDH to
       other heights while VDDL stays, so a mirrored cell beside an unflipped one leaves two
       straps open.
     - high
     - ``SYMMETRY Y`` only (cell template document, "The LEF abstract").
     - ``tests/test_lef.py::test_only_a_flip_about_the_y_axis_is_allowed`` on every committed LEF;
       ``tests/test_block.py::test_the_straps_join_by_abutment``, with the middle cell of the
       row flipped about the y axis, and ``test_an_orientation_that_moves_the_straps_is_refused``.
   * - U3
     - Converter sheets let figures between the VDDL ends read as bounded, and set no IN edge.
     - medium
     - Supplies: rows judged at the ends alone, failures between. Function: IN from logic.
     - ``tests/test_datasheet.py`` Supplies tests.
