=============
Design review
=============

This table holds the findings of the design review of the plan (Yolt architecture). Each row gives the failing
case and severity of one finding, the fix or the reason for none, the test or run that covers it, and its state.

1. Findings
===========

A finding stays open while the part that covers it is not built, and the phrase after its state names what is
missing. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 7 14 27 26 22 14

   * - id
     - severity
     - title
     - failing case
     - fix
     - covering test or run
     - state
   * - DR-01
     - high
     - Reference netlist has no subcircuit
     - xschem writes the top level of inv_1 as a comment because ``top_is_subckt`` is 0 by default and the kit
       xschemrc leaves it there. LVS then finds no ``yolt__inv_1``.
     - The project xschemrc sources the kit file and sets ``top_is_subckt 1``, with ``lvs_netlist`` left off to
       keep ad, as, pd and ps. The schematic carries the full cell name.
     - signoff ``lvs`` passes on inv_1, and a project test reads the first non-comment line as
       ``.subckt yolt__NAME`` with the source ports in order.
     - closed: ``lvs`` passes on inv_1, tap_1 and fill_1, ``yolt check-netlist`` runs on each in ``make test``,
       and ``tests/sch_export.rs`` exports two test cells through xschem
   * - DR-02
     - high
     - Wire labels do not name nets
     - The inner node of buf_2 is exported as ``net1``. This breaks the automatic-name invariant and leaves
       benches without a stable probe name.
     - The emitter places a ``lab_pin.sym`` instance on each inner net.
     - The automatic-name invariant over buf_2 and all later cells.
     - closed: the emitter places ``lab_pin.sym`` on each inner net, and ``yolt invariants`` reads every node of
       the reference and extracted netlists of every cell in ``make test``, buf_2's ``mid`` among them
   * - DR-03
     - high
     - Rebuilt check compares a view with itself
     - Generators write straight into ``views/``, so a stale committed LEF is replaced before the comparison and
       the check cannot fail.
     - Generators write to ``build/views/``, ``make views`` copies into ``views/``, and each ``[[rebuilt]]``
       entry pairs the two.
     - signoff ``rebuilt`` passes with one entry for each kind of committed view.
     - closed: ``rebuilt`` passes with one entry for each kind of committed view (LEF, .mag, schematic, CDL, the
       Liberty of each corner, and Verilog)
   * - DR-04
     - high
     - Routed block misses row cells
     - A block fixed at inv_1, buf_2 and conb_1 fails ``routed`` once inv_4 or nand2_1 exist. Two blocks also
       wrote to one output path.
     - The library block netlist is generated from the cell list with one instance of each row cell that has
       transistors. The LFSR proof block has a separate configuration.
     - signoff ``routed`` passes in the issue that first routes the block and in each later cell issue.
     - open: the library block is written by ``block/library/netlist.py`` from the cell list and passes
       ``routed``, and the proof block's own configuration is not built
   * - DR-05
     - high
     - plat_1 Liberty constrains the wrong edge
     - Rising setup and hold on a latch that captures on the falling GATE edge, with no D to Q arc, fail
       ``liberty`` and ``arcs``.
     - setup_falling and hold_falling on GATE, rising_edge GATE to Q, combinational D to Q, and min_pulse_width
       high on GATE.
     - ``liberty`` and ``arcs`` pass on plat_1, and a project test compares its timing groups with those of
       dlxtp_1.
     - open: plat_1 and its characterisation not built
   * - DR-06
     - high
     - Narrow nfets have no model bin
     - An nfet of W = 0.36 um finds no valid model name in the combined models and is extracted by Magic as
       ``special_nfet_01v8``. It can be neither simulated nor matched.
     - Yolt uses 0.42 um as the nfet floor for each device and finger. The invariant keeps the specification
       floor of 0.36 um.
     - A source nfet of 0.415 um fails with a named error, and folding 0.835 um, which gives fingers of 0.42 and
       0.415 um on the 5 nm grid, is refused.
     - closed: ``netlist::tests::refuses_nfet_just_under_floor`` and ``fold::tests::refuses_fingers_under_floor``
       run in ``make test``
   * - DR-07
     - high
     - One poly stripe per column cannot draw clocked stages
     - In the clocked inverter of plat_1 the p-device is gated by GATE_N and the n-device by GATE. A shared
       stripe shorts the two nets.
     - A column holds a p-device over an n-device, and the poly is cut between the rows where their gates differ.
       The ordering step decides the split.
     - A clocked-inverter case in ``tests/cases/`` builds and passes ``lvs``, followed by spff_1 and plat_1.
     - open: split columns and the clocked-inverter case not built
   * - DR-08
     - high
     - Euler fault cannot be seen on nand2_1
     - Reversing the parallel pull-up of nand2_1 gives the same circuit. LVS passes and the fault goes
       undetected.
     - The fault is judged on nor2_1, whose series pull-up changes with the order. The ordering step fixes the
       gate nets of each column.
     - ``faults`` reports ``euler_pullup_reversed`` caught by ``lvs:yolt__nor2_1``.
     - closed: ``faults`` passes 3 of 3, and the Euler fault is caught by ``lvs:yolt__nor2_1``
   * - DR-09
     - high
     - Feedback fault cannot probe the plat_1 storage node
     - A layout-fault build can probe only nets labelled in the top cell. The sleep bench probe voids the run and
       the fault counts as a crash.
     - Each net that a bench probes is listed in the source and carries a li1 label that is not a pin.
     - A project test that each inner net probed in ``benches/`` is labelled in the GDS, and
       ``plat_no_feedback`` reported as caught rather than crashed.
     - open: the test is in place (``yolt invariants --bench`` in ``make test``, and
       ``invariants::tests::probed_inner_net_needs_its_label`` fails a deck that probes a net without a label),
       and plat_1, its sleep bench and the fault are not built
   * - DR-10
     - high
     - CI does not fit on two cores
     - The 45 min estimated on eight cores grows to 90 to 135 min on two, against the 60 min that the
       specification allows.
     - Stage budgets for two cores, 50 min in total, each bounded by a count.
     - ``taskset -c 0,1 bash .ci/run`` timed in each issue that adds a stage, and ``make bench`` printing the
       counts.
     - open: ``make bench`` prints only the benchmark of the ngspice driver (ngspice starts and wall time of
       the calibration sweep), and not yet the counts and times of the budget stages
   * - DR-11
     - high
     - 1 ms benches priced at a 1 ns step
     - One flip-flop for 1 ms at 1 ns took 137 s and 789 MB. Twelve instances at six points exceed the 30 min
       run limit of signoff and the memory of the machine.
     - State is written in 20 ns with PWL edges, then stepped at 1 us or more, with only measured nodes saved and
       one deck per pair. Retention stops at a stated time printed as a lower bound.
     - ``make bench`` prints at most 20,000 timepoints and 500 MB peak memory for each bench run.
     - open: sleep and retention benches not built
   * - DR-12
     - high
     - 7 by 7 constraint tables are too slow
     - 196 searches of ten steps give about 2,000 transients per flip-flop and corner, or 44 to 400 CPU minutes
       for four flip-flops.
     - 3 by 3 constraint tables, with searches seeded from the neighbouring point and stopped at 1 ps.
     - ``make bench`` counts at most 1,500 transients per sequential cell and corner.
     - open: sequential characterisation not built
   * - DR-13
     - medium
     - Faults rebuild and judge the whole library
     - Each fault copy recompiles, rebuilds fourteen cells and runs LVS on all of them, one core per copy on two
       cores.
     - ``fails = "lvs:CELL"``, a build that remakes only that cell, and the Cargo ``target/`` folder inside the
       project under a relative path.
     - The time of the ``faults`` check in ``make bench``.
     - open: the two emitter faults rebuild only inv_1's reference netlist, and
       ``signoff run signoff/yolt.toml --only faults`` judged both in 10 s; ``make bench`` does not time the ``faults`` check yet
   * - DR-14
     - medium
     - Leakage reads gmin rather than the devices
     - An off nfet reads 1.81 pA at the default gmin and 0.012 pA at 1e-15. States with off nfets read about 17
       times high.
     - Leakage is measured with gmin at 1e-15.
     - One leakage state of inv_1 compared with a separate operating-point simulation of a lone off device.
     - closed: ``yolt char`` measures leakage at gmin 1e-15, and ``test_liberty_leakage_against_lone_off_device`` in
       ``tests/test_char_figures.py`` compares both states of inv_1 with a lone off device
   * - DR-15
     - medium
     - A ``.mag`` run with ``--only`` cannot fail CI (corrected)
     - The finding assumed that a run with ``--only`` always ends in SIGNOFF PARTIAL with exit 0. That holds only
       when nothing failed. A failing check makes the run SIGNOFF FAIL with exit 1.
     - CI signs off the ``.mag`` views in a second run with ``--only drc,abutment,lvs,lef,pex,original``, and a
       project check has Magic write GDS from each ``.mag`` and XORs it with the built GDS on every layer, pin and
       label text included. The whole configuration runs on the ``.mag`` files before a release.
     - ``make test`` runs ``scripts/mag-xor`` on every cell and the ``.mag`` run. ``tests/test_mag_xor.py``
       fails the XOR check on a shape moved by one grid step, a layer on one side only, deleted layer headers,
       port lines, diffusion shapes or mask hints, a moved or renamed label, port numbers that differ from the
       reference netlist, and a missing or garbled file.
     - closed: both run in ``make test``, and the ``.mag`` run ends in SIGNOFF PARTIAL with no failed check
   * - DR-16
     - medium
     - Flow platform has no ``setRC.tcl``
     - Detailed placement in the flow sources ``setRC.tcl`` unconditionally and stops when it is missing.
     - The project platform includes a ``setRC.tcl``.
     - The flow of the library block completes.
     - closed: ``flow/platform/yolt12t/setRC.tcl`` is sourced, and the flow completes in ``make``
   * - DR-17
     - high
     - Pulsed-latch LFSR can race through
     - With a 150 ps write width, a 300 ps pulse and 180 ps GATE to Q, pulse_margin reads 2.0 and passes, yet
       the new bit of latch 1 reaches latch 2 while it is still open. No row bounds the pulse from above, and the
       SDC carries the clock waveform instead of the real pulse.
     - A binding specification row that the shortest plat_1 Q-to-D path delay exceeds the pulse width plus hold
       at each corner, delay cells (buf_2) in the short paths as needed, and the real pulse edges in the SDC.
     - The new path-delay row, judged at each corner in the proof block sign-off.
     - open: pgen_1, plat_1 and the proof block not built
   * - DR-18
     - high
     - Sleep and retention benches can hide floating nodes
     - With D left at the stored value, off input devices leak towards that value and droop reads near 0 V even
       where a master node lacks feedback. If D changes while CLK is high, such a node (2 fF at 10 pA) moves
       0.9 V in 180 us and Q flips.
     - After each park, each sleep and retention bench runs with D left alone and with D driven to the opposite
       value. It reports the worst over stored value, park and D, with each node judged against its correct
       level.
     - ``spff_1_sleep_droop``, ``plat_1_sleep_droop`` and ``tspcff_1_retention`` run with both D cases.
     - open: sleep and retention benches not built

   * - DR-19
     - high
     - The ``.mag`` views fail abutment
     - With the ``.mag`` files as layouts, ``abutment`` failed nsdm.1 (31), psdm.1 (34) and hvtp.2 (4) on inv_1,
       tap_1 and fill_1, because Magic grows nsdm, psdm and hvtp only around devices.
     - The ``.mag`` writer carries the drawn nsdm, psdm, hvtp, npc and areaid.standardc bands as
       ``MASKHINTS_NSDM``, ``MASKHINTS_PSDM``, ``MASKHINTS_HVTP``, ``MASKHINTS_NPC`` and ``MASKHINTS_STDCELL``.
     - The ``.mag`` run of ``make test`` passes ``abutment``, and ``test_mask_hints_deleted_fails`` shows the XOR
       check failing on nsdm when the hints are removed.
     - closed: six cell checks pass on the ``.mag`` views of inv_1, tap_1 and fill_1
   * - DR-20
     - high
     - pulse_race at 1.0 is weaker than the hold check of the proof block
     - Write width 0.177 ns, pulse 0.212 ns, hold -0.026 ns and path 0.190 ns give pulse_race 1.02, but the 5 %
       early derate of signoff leaves a hold slack of -5.5 ps, and a cell with only a typical view at the fast
       corner is derated by 10 %. The feedback path through xnor2_1 was not measured.
     - buf_2 sized against the hold slack of the block on every plat_1 D pin, a fast-corner Liberty for the cells
       of the block, and pulse_race over the shift and feedback paths as the transistor-level cross-check.
     - The proof block sign-off at the slow, typical and fast corners, and row ``pulse_race``.
     - open: pgen_1, plat_1 and the proof block not built, and ``yolt:spec:pulse_race`` is pending
   * - DR-21
     - high
     - With D driven, tspcff_1_retention records the edge of D
     - The first TSPC stage follows D while CLK is low. After D moves at t_d that node is 1.8 V from its old level,
       and the row reads t_d instead of a leakage time.
     - Only floating nodes are timed, each from 1 ns after the last input edge and against its new correct level.
       The locked row states this.
     - Row ``tspcff_1_retention`` with D held and D driven.
     - open: tspcff_1 and the retention bench not built
   * - DR-22
     - medium
     - The ``.mag`` run collides with the whole run
     - ``-D view=mag`` on a configuration without ``view`` under ``[vars]`` is SIGNOFF ERROR. Without
       ``name = "yolt-$view"`` both runs write ``build/signoff/yolt/``, and the second empties the report of
       the first.
     - ``signoff/yolt.toml`` sets ``name = "yolt-$view"`` and declares ``view`` and ``layout`` under ``[vars]``.
     - ``make test`` runs both, reporting into ``build/signoff/yolt-gds/`` and ``build/signoff/yolt-mag/``, and
       ``signoff lock`` passes.
     - closed
   * - DR-23
     - medium
     - The budget has no line for the ``.mag`` run or the proof block
     - The stage budgets summed to 50 min before either was added.
     - The ``.mag`` run leaves out ``routed`` and has 3 min. The issue of the proof block measures its own cost
       first.
     - ``taskset -c 0,1 bash .ci/run`` timed with the ``.mag`` run, and the proof block measured in its issue.
     - open: on two cores (``taskset -c 0,1``, clean clone) the ``.mag`` run took 12.8 s and ``scripts/mag-xor``
       2.3 s for three cells, and the proof block is not built
   * - DR-24
     - high
     - The netlist check cannot fail on devices
     - ``yolt check-netlist`` compared the subcircuit name and ports only, and no test ran the command on a bad
       netlist. A seeded mutation draw deleted its call to the comparison, and no result changed.
     - The check also compares ``*.PININFO`` with the port table and each device with its source (terminals,
       model, W, L, and nf, mult and m of 1), and reports a missing or extra device.
     - ``tests/cli_errors.rs`` runs the command on ``tests/cases/netlist/``: the inverter passes, and a missing
       port, reordered ports, a wrong model, swapped terminals, a wrong W, a missing device and a wrong direction
       each fail. Unit tests in ``src/sch.rs`` cover L, nf, m, a duplicate and an unknown device.
     - closed
   * - DR-25
     - medium
     - GDS layer numbers are not tied to the kit
     - The pin of VNB moved from 122/16 to 122/15 passed every check. The pwell drawing pair 122/20 of
       ``src/tech.rs`` is no layer of the kit's GDS output.
     - ``yolt template --check`` compares every layer and purpose pair of ``src/tech.rs`` with the first
       ``cifoutput`` style of the Magic tech file, and each LEF pin layer with ``sky130A.map``. Pwell is only a
       pin and label layer, and drawing it is an error.
     - Unit tests in ``src/tech.rs`` on the kit files, with a pin purpose moved in the tech file and in the map,
       a drawing layer moved, and garbled files. ``make test`` runs ``yolt template --check``.
     - closed
   * - DR-26
     - medium
     - ANTENNADIFFAREA counts a shared contact twice
     - On the X pin of the two-stage test buffer the LEF gave 0.588 um2, against 0.4305 um2 of drawn diffusion,
       because each pfet finger added the contact it shares with the other.
     - The area is the union of the source and drain rectangles of the net.
     - A unit test in ``src/layout/mod.rs`` holds X of ``tests/cases/sch/test_buf.sp`` to the hand calculation
       0.84 x 0.28 + 0.63 x 0.31 = 0.4305 um2.
     - closed
   * - DR-27
     - medium
     - Port directions follow what a port touches
     - A data input that enters a transmission gate touches diffusion, and was written as an output in the LEF
       and the schematic.
     - Directions and uses come from the port table of the architecture (section 1.3), and a port outside the
       table is a named error of the source reader.
     - Unit tests in ``src/layout/mod.rs`` (a transmission gate with D on diffusion), ``src/netlist.rs`` and
       ``src/lef.rs``.
     - closed
   * - DR-28
     - low
     - Views state their sources wrongly
     - The LEF always named ``cells/NAME.sp``, also for a source built from another folder, and the CDL held the
       netlist path as given, so an absolute path changed its bytes. The pin Y of inv_1 had seven overlapping
       rectangles.
     - Both first lines hold the source's file name. Pin and obstruction shapes are written as their union in
       disjoint rectangles.
     - Unit tests in ``src/lef.rs`` and ``src/cdl.rs``, and ``src/geom.rs`` for the union in both orders.
     - closed
   * - DR-29
     - low
     - Extracted fill cell has no well ports
     - ``signoff extract`` writes the n-well and p-well of fill_1, which has no transistor, as ``vpb_`` and
       ``vnb_`` and leaves the ports VPB and VNB unconnected, although Magic's flat netlist makes both labelled
       wells ports. The automatic-name invariant refuses both nodes.
     - None in the project, because the names are written by signoff. The invariant is not eased, and the
       finding stays open under a pending row whose reason starts with ``tool:``.
     - ``yolt invariants`` prints the eight nodes as open, and the pin-case invariant reads VPB and VNB as pins
       on the wells of fill_1's GDS.
     - open: tool
   * - DR-30
     - high
     - A netlist question hangs the ngspice driver
     - With an undefined parameter in the calibration netlist, ngspice asks ``Run Spice anyway? y/n ?`` on
       standard input, takes the driver's end marker as its answer and waits. ``yolt calibrate`` never returns.
     - The driver fails at once on a question and names the netlist line that ngspice printed. Output is read on a
       thread, so that a command without an answer within 600 s fails. Commands that open a control block are
       refused.
     - ``netlist_question_fails_at_once_with_the_deck_line``, ``silent_program_meets_the_answer_limit`` and
       ``failing_measure_names_its_command_and_deck`` in ``src/char/ngspice.rs``.
     - closed
   * - DR-31
     - high
     - The calibration reports a circuit it did not simulate
     - A third pfet in parallel, or a pull-up changed to pfet_01v8_hvt with L = 0.5 um and W = 3 um, was accepted.
       The threshold moved from 0.836 V to 0.878 V, and the report still described the reference inverter.
     - The netlist must hold one pfet_01v8 and one nfet_01v8 with W = 1 um, L = 0.15 um and nf = 1, connected as an
       inverter, with only the parameters that xschem writes, each once.
     - ``refuses_any_other_circuit`` and ``refuses_netlists_it_cannot_strip`` in ``src/char/calibrate.rs``.
     - closed
   * - DR-32
     - medium
     - A repeated junction parameter passes the count
     - ``as`` replaced by a second ``ad`` still gave four junction words. The full inverter then had no ``as`` and
       its rise time moved from 101.3 ps to 104.6 ps without a message.
     - Each parameter may appear once, and each of ad, as, pd and ps must appear.
     - ``refuses_netlists_it_cannot_strip``.
     - closed
   * - DR-33
     - low
     - Report options checked after the sweep
     - ``--out`` without ``--commit`` was refused only after the fifteen pairs had been simulated, and an empty
       commit name was written into the report.
     - The options are checked before any simulation. An empty commit, or ``--commit`` without ``--out``, is
       refused.
     - ``calibrate_options`` in ``tests/cli_errors.rs``.
     - closed
   * - DR-34
     - medium
     - Output slew limit above the tables
     - The first Liberty gave Y of inv_1 a max_transition of 2.11 ns, the largest slew in its tables at 181 fF,
       while every input table stops at 1.5 ns. A timer would accept a net whose slew the next cell's tables only
       extrapolate.
     - An output's max_transition is the largest slew of the grid, 1.5 ns, as for the inputs.
     - signoff ``rebuilt`` holds the committed Liberty, where Y has max_transition 1.5 ns at both corners.
     - closed
   * - DR-35
     - low
     - A wrong function line is reported as slow settling
     - With ``* function: Y = A`` on the inverter's devices, the settling loop would run six transients with
       doubled windows and then report that Y does not settle, which names neither the function nor the input.
     - An output that ends a window at the rail opposite to the function fails at once, naming the output, the
       input, the side state and the level.
     - ``char_refuses_a_function_the_devices_do_not_compute`` in ``tests/cli_errors.rs``.
     - closed
   * - DR-36
     - medium
     - Kit cells are extracted with C only
     - ``signoff extract`` writes sky130_fd_sc_hd cells with C only, also from a configuration whose
       ``[library]`` sets ``parasitics = "rc"``, while Yolt's cells are extracted with R and C. The datasheet
       columns therefore compare unlike extractions, which signoff's help puts 9 to 14 % apart on a sky130 gate.
     - None in the project, because the extraction of kit cells is signoff's. Each datasheet states the extraction
       of both cells.
     - ``make datasheets``: the pages state it. ``doc/datasheets/inv_1.md`` shows the kit cell 6 to 10 % faster
       in simulation, a difference that holds both the extraction and the layout.
     - open: tool
   * - DR-37
     - low
     - The kit's Liberty column is not at the corner
     - The kit ships Liberty at tt 25 C and at ss 100 C 1.60 V, not at tt 27 C or ss 125 C 1.80 V. A third column
       read from the nearest file would compare different conditions without saying so.
     - The column reads the tt file at 25 C and names its temperature, and at ss_125C_1v80 it is left empty.
     - ``make datasheets``: ``doc/datasheets/inv_1.md``.
     - closed
   * - DR-38
     - high
     - Internal energy is low at slow, loaded points
     - The leakage taken off each edge was the supply current at the window's end times the window. With the
       output settled to 0.5 % the load is still charging, so at 0.651 ns and 67.9 fF rise_power read 109.85 fJ
       against 117.46 fJ from a second simulation with 20 ns windows, and the datasheet gave 4.21 fJ for
       inv_1's cycle at 400 ps and 40 fF against 6.61 fJ.
     - Each window is charged with the static supply power of the state it ends in, from an operating point at the
       transient's own gmin. The load's missing charge is still added.
     - ``test_liberty_energy_per_edge_on_grid`` in ``tests/test_char_figures.py``, at 0.282 ns and 67.9 fF,
       failed on the Liberty written before the fix (110.23 fJ against 117.62 fJ) and passes after it.
     - closed
   * - DR-39
     - high
     - Contact stacks meet the gate pads
     - An inverter with 1.1 um fingers fails li.3 (four markers from Magic, two from KLayout). A stack's li1 runs one node past its top contact
       (rows 3, 5 and 7 reach row 8, top 1.445 um) and meets the n gate pad's li1 (bottom 1.445 um) half a site
       away, 60 nm apart at the corner, and the p side fails the same way against the pad on row 14. The template
       took ``n_contact_high`` from licon.14 alone, and ``Grid::occupy`` kept no clearance, so nothing named the fault.
     - ``n_contact_high`` (6) and ``p_contact_low`` (18) are derived with li.3 against the pad's li1, and the
       diffusion rows end at licon.14, or licon.9 and psdm.5a, from the pad licon. A fixed shape on the grid keeps
       the clearance of a routed wire from other nets, and a violation names both nets and li.3 or met1.2.
     - ``a_contact_row_past_li3_fails_by_name`` (``contact.rs``) and ``fixed_shapes_keep_clearance`` (``route.rs``), the n_contact_high
       and p_contact_low rows of ``template_check_names_the_moved_rule``, and ``yolt__stress_full_finger`` and
       ``yolt__stress_row_width`` in the stress run.
     - closed
   * - DR-40
     - high
     - Unequal fingers on a shared contact
     - An inverter whose fold gives 0.555 and 0.550 um fails poly.4 once, and so does a nand2 whose series nfets of
       0.65 and 0.42 um share a contact: the wider diffusion runs 0.125 um past the contact, 30 nm from the narrower finger's
       field poly. With gates 0.46 um apart no notch serves both poly.4 (75 nm) and poly.7 (250 nm), which need
       0.325 um between the two gates' edges.
     - The fingers of a row hang from one edge, licons go only within the shorter finger, and the taller diffusion
       is notched poly.4 short of the shorter gate. The gates of the junction are shifted apart within the licon.11
       margin (up to 20 nm each at L = 0.15 um), and a junction that no shift serves is widened by one node.
     - ``unequal_fingers_share_a_notched_contact`` and ``a_tapered_stack_widens_one_junction`` (``place.rs``), and
       ``yolt__stress_shared_unequal``, ``yolt__stress_uneven_wide`` and ``yolt__stress_tapered_stack`` in the
       stress run.
     - closed
   * - DR-41
     - high
     - The gate pitch ignores L
     - An inverter with L = 0.25 um fails poly.7 (eight markers from Magic) and licon.11 (six). With L = 0.5 or
       1.0 um the gate covers the contacts, and LVS reads L = 0.29 um and other widths. Only a floor on L was checked.
     - The node distance from each gate to its contacts follows its L by licon.11 and poly.7, and each stripe to the
       gate pad keeps the gate's length, so that no notch opens under poly.2. An L over 1.0 um is refused by name.
     - ``reach_follows_the_gate_length`` (``place.rs``) and ``refuses_off_grid_and_short_devices`` (``netlist.rs``), and
       ``yolt__stress_long_channel``, ``yolt__stress_half_micron`` and ``yolt__stress_one_micron`` in the stress run.
     - closed
   * - DR-42
     - medium
     - A missing template value panics
     - ``yolt cell`` with a ``template/yolt12t.toml`` that lacks ``nrow_top`` exits 101 with a backtrace.
     - Loading the template derives every value again from the rules on file and refuses a missing rule, a missing
       or extra derived value, a value of the wrong type or one that does not follow from its rule, by name.
     - ``cell_refuses_a_wrong_template`` in ``tests/cli_errors.rs``.
     - closed
   * - DR-43
     - medium
     - Long gates on narrow devices
     - inv_1's gate poly ran 3.87 um, from the n finger at the rail to the p finger at the other rail. Its extracted
       gate resistance was 164.8 Ohm to the pad and 505.0 Ohm (pfet) and 342.8 Ohm (nfet) beyond, and signoff's
       ``yolt__inv_1.wiring_fF`` was 1.974 fF (build of 9e4b31b).
     - A row's fingers hang from the edge nearer the gate pads, at the place that keeps the most contacts.
     - The pex figure and the extracted netlist of inv_1: 3.425 um of poly, 458.4 Ohm and 246.4 Ohm beyond the pad,
       and the wiring figure given in the stress-cell closing note.
     - closed
   * - DR-44
     - medium
     - The output of a two-finger inverter has no pin
     - With two contacts on each strap, an inverter of two fingers per row (pfet 2.0 um, nfet 1.3 um) has its output
       contact between the two gate pads and the straps, and ``yolt cell`` fails with "no pin crossing reachable
       for net Y".
     - Where the wiring fails, the straps give up their innermost contacts one at a time and the cell is wired again.
     - ``yolt__stress_two_fingers`` in the stress run, and ``a_contact_row_past_li3_fails_by_name``, which builds it.
     - closed
   * - DR-45
     - medium
     - Netlist readers miss what ngspice reads
     - ``yolt check-netlist`` matched a netlist with a second ``.subckt yolt__inv_1`` after the first ``.ends``
       (its nfet at W = 5.0), a ``+ W=2.0`` or ``+ m=2`` continuation after the first value, ``W=1u`` and
       ``W=1000n`` (picometres under the kit's ``.option scale=1.0u``), and a second ``*.PININFO`` line, and it
       refused ``nf=1.0``. ``yolt cdl`` copied both ``*.PININFO`` lines and lost a ``+`` line after a comment.
     - One SPICE value reader in ``netlist.rs`` (mantissa, exponent, the scale suffixes of ngspice) reads W, L, nf
       and m wherever the project reads them, with lengths in micrometres under ``scale=1.0u``. A key given twice,
       a second ``*.PININFO`` and anything but ``.end`` after ``.ends`` are refused, and ``yolt cdl`` reads the
       logical lines of ``netlist.rs``.
     - ``check_netlist_refuses_each_fault``, ``check_netlist_passes_the_inverter`` and
       ``cdl_reads_like_check_netlist`` in ``tests/cli_errors.rs`` on the cases in ``tests/cases/netlist/``, and
       ``lengths_in_units`` in ``netlist.rs``.
     - closed
   * - DR-46
     - high
     - The folding invariant reads nf as fingers of W each
     - An extracted pfet ``w=2 nf=2`` for inv_1's 1.0 um device passed, and ``w=1 nf=2`` failed. The kit's models
       read W as the total: ``tests/cases/invariants/fingers.sp`` gives 297.36 uA for ``w=2 nf=2`` against
       148.68 uA for ``w=1 nf=1`` and 152.50 uA for ``w=1 nf=2`` (pfet at 1.8 V, tt).
     - The invariant sums the total W of each extracted device, and the width floors use W / nf.
     - ``fingers_share_the_total_w`` and ``unreadable_device_parameters_fail_by_name`` in ``invariants.rs``.
     - closed
   * - DR-47
     - medium
     - Probes through a wrapper subcircuit are not read
     - A bench probing ``Xtop.Xcell.mid`` through its own subcircuit, with no li1 label on ``mid``, passed with
       "0 inner-net probes".
     - The path is followed through the deck's subcircuits to the Yolt cell and its last net is held to the label
       rule. A path through an instance or subcircuit that the deck does not define fails.
     - ``probes_through_the_deck_hierarchy`` and ``garbled_hierarchy_fails`` on
       ``tests/cases/benches/probe_nested.sp`` and ``probe_undefined.sp``.
     - closed
   * - DR-48
     - medium
     - A source net can look automatic
     - A source whose inner net is ``net1``, ``#net2`` or ``mid#0`` went through every step, and the net-name
       invariant could not tell it from an automatic name.
     - The source reader refuses such a net with the pattern of the net-name invariant, which now calls the same
       function.
     - ``automatic_looking_names`` in ``tests/cli_errors.rs`` on ``tests/cases/bad/automatic_*.sp``.
     - closed
   * - DR-49
     - medium
     - Shapes past the cell edge pass
     - tap_1's nsdm drawn 0.19 um past the top edge (``height + overhang`` for ``height - overhang``) passed drc,
       abutment, lvs, the ``.mag`` XOR and the ``.mag`` run.
     - An invariant holds every shape and text inside the prBoundary, except the overhang that the template
       allows by layer and side, and names the allowance.
     - ``shapes_stay_inside_the_cell``, ``overhang_stops_at_its_allowance`` and
       ``edges_fail_without_a_clear_boundary`` in ``invariants.rs``.
     - closed
   * - DR-50
     - low
     - GDS units are not read
     - A GDS whose UNITS record gives 0.0011 user units per database unit passed every check.
     - The invariants read the record and hold it to 0.001 user units and 1e-9 m per database unit.
     - ``gds_units_are_nanometres_under_micrometres`` in ``invariants.rs``.
     - closed
   * - DR-51
     - low
     - Layers before any cifoutput style are read
     - A Magic tech file whose cifoutput section lost its first ``style`` line passed ``yolt template --check``.
     - A ``layer`` or ``templayer`` before the first style line is refused by name and line.
     - ``layers_before_any_style_fail`` in ``tech.rs``.
     - closed
   * - DR-52
     - medium
     - The width follows the source's spelling
     - The two-stage test buffer of ``tests/cases/sch/test_buf.sp`` was built 7 sites wide as written and 5 sites
       wide with its first stage's drain and source swapped, because each stage's first finger took the source on
       its left.
     - The generator places every order of the stages and both orientations of every device, within 16,384
       candidates, and keeps the narrowest, then the one with the fewest diffusion breaks.
     - ``both_spellings_build_alike`` and ``stages_join_through_inner_nets`` in ``src/layout/order.rs``; buf_2 is
       built 5 sites wide.
     - closed
   * - DR-53
     - high
     - A cross-coupled tie cell can keep the wrong state
     - conb_1 drawn as a pfet pulling HI up under LO and an nfet pulling LO down under HI alone has a second stable
       state, HI at 0 V and LO at the supply, in which both devices are off. Started there with the supply up, the
       copy without diodes in ``tests/cases/char/no_diodes/`` still holds HI at 0 V after 10 ns.
     - A diode-connected pfet on HI and nfet on LO conduct while their output is a threshold from its rail. No gate
       is tied to a rail, and at rest no device has a drain-to-source voltage.
     - ``conb_without_diodes_keeps_the_wrong_state`` and ``conb_reaches_its_rails_from_both_starts`` in
       ``src/char/power_up.rs``, and the wrong start on every datasheet page of conb_1 (528.7 ps for LO and
       651.6 ps for HI at tt).
     - closed
   * - DR-54
     - medium
     - A constant output is taken on trust
     - A conb_1 source with its functions swapped (HI = 0, LO = 1) was written to Liberty without complaint, because
       a cell without inputs has no arc whose edges could disagree with the function.
     - At every leakage operating point each output must be within 0.5 % of the rail that its function gives.
     - ``constants_that_the_devices_do_not_give_are_refused`` in ``src/char/library.rs`` on
       ``tests/cases/char/swapped_constants.sp``.
     - closed
   * - DR-55
     - low
     - A probe label differs from the one Magic writes
     - ``scripts/mag-xor`` on buf_2 found 67/5 only in the GDS that Magic wrote from the ``.mag``: Magic writes a
       label that is no port as a text and a box on the text purpose, and ``yolt cell`` wrote the text alone.
     - ``gds.rs`` writes the box as well.
     - ``scripts/mag-xor`` on every library cell in ``make test``, buf_2's ``mid`` among them.
     - closed
   * - DR-56
     - high
     - Kept instances are left unpowered
     - With every instance of the library block marked ``dont_touch``, ``global_connect`` printed
       ``[WARNING ODB-0383] inv_1_3 is marked do not touch and will be skipped in global connections``, and the
       supply pins of the kept cells stayed unconnected.
     - ``block/library/dont_touch.tcl`` connects the supply pins before it marks the instances.
     - signoff ``routed`` (LVS of the routed block against the cell schematics) passes 8 of 8.
     - closed
   * - DR-57
     - medium
     - No deck checks LU.2 in the block
     - signoff's sky130 decks do not check the distance from a well to its tap, and the flow's ``tapcell`` places
       taps by a pitch alone.
     - ``flow/platform/yolt12t/tap_distance.tcl`` measures the distance from every site to the nearest tap of its
       well, in its row or the row that shares the well, against ``max_tap_distance`` of the template, and stops
       the flow past it.
     - ``test_taps_cover_every_site``, ``test_missing_tap_fails``, ``test_core_too_narrow_for_a_tap_fails``,
       ``test_template_without_the_rule_fails`` and ``test_missing_template_fails`` in
       ``tests/test_flow_recipe.py``.
     - closed
   * - DR-58
     - medium
     - Timing-driven placement removes a user's buffers
     - The recipe's chain of ten buf_2 and ten inv_1 lost its buffers in global placement
       (``RSZ-0026 Removed 10 buffers``).
     - The recipe sets ``GPL_TIMING_DRIVEN = 0``, and section 9 of the README names both ways to keep a buffer.
     - ``test_chain_routes_without_violations`` counts all 20 stages in the routed netlist.
     - closed
   * - DR-59
     - high
     - The ordering counted each row's breaks alone
     - For ``tests/cases/order/no_common_trail.sp`` the first ordering step found its minimum row by row, while the
       placement moves a whole column where either row breaks. The build stopped with "2 diffusion breaks drawn
       where the ordering step found 1".
     - The ordering step counts breaks as the placement draws them: a column where any row starts a new island is
       one break, whatever the other row would share, and both rows are turned together.
     - ``a_break_in_one_row_breaks_both`` and ``orderings_meet_the_hand_counts`` in ``src/layout/order.rs``.
     - closed
   * - DR-60
     - medium
     - Stages split a pull-up from its pull-down
     - conb_1's pfets share no drain or source net with its nfets, so the first ordering step put them in two stages
       with no column in common and drew the cell 6 sites wide instead of 4.
     - A p and an n device on one gate net join one stage.
     - ``stages_join_through_inner_nets`` in ``src/layout/order.rs``; conb_1 is built 4 sites wide.
     - closed
   * - DR-61
     - medium
     - An output boxed in on li1 has no pin
     - The oai22 of ``tests/cases/order/`` failed with "no pin crossing reachable for net Y": its output contacts lie
       between gate pads and straps of other nets, and the pin search walked li1 only.
     - Where li1 offers no crossing, the search goes through met1 and leaves two nodes of li1 at the crossing, which
       meet li.6.
     - ``orderings_meet_the_hand_counts`` builds the oai22, and ``yolt__stress_oai22`` passes drc and lvs in the
       stress run.
     - closed
   * - DR-62
     - medium
     - A via pad notches a wire of its own net
     - On ``yolt__stress_oai22`` the met1 pad of a via (0.29 um wide) stood beside a wire of the same net on the next
       node, and the 15 nm gap between them failed met1.2 (twelve markers from Magic, two from KLayout).
     - The pad reaches over to each neighbouring node of its net on met1.
     - ``yolt__stress_oai22`` in the stress run.
     - closed
   * - DR-63
     - medium
     - The driver's message depends on when ngspice ends
     - ``missing_model_file_corner_or_program_fails`` failed once in ``make test`` with "session lost: ngspice is no
       longer running (Broken pipe)" where it expects "ngspice ended before the command finished" and ngspice's own
       words: an ngspice that stops on a missing corner can close its input before the next command is written.
     - A failed write reads what ngspice printed until its output closes and reports the same early end with it.
     - ``a_program_that_ends_at_once_fails_alike`` in ``src/char/ngspice.rs`` starts ``/bin/true`` five times; on
       the code before the fix it failed at the first start with the broken-pipe message.
     - closed
   * - DR-64
     - high
     - A widened column's spacing is measured from the wrong edge
     - The first split columns stood one node further from their left neighbour also where they shared no contact,
       and the placement measured diff/tap.3 from the unwidened edge. The transmission gate of the stress cells
       failed diff/tap.3 58 times in KLayout and 232 times in Magic in the abutment array.
     - A column is widened only where it shares its left contact, and the spacing is measured from its widened
       edge.
     - ``yolt__stress_transmission_gate`` and ``yolt__stress_clocked_inverter`` in the stress run.
     - closed
   * - DR-65
     - medium
     - A split column's pads could come within poly.2
     - A split column holds both gate pads in one column, so pad rows one half-track closer than the template's would
       put them 180 nm apart, and a neighbour two nodes away would meet one of them.
     - The placement checks the two pads against poly.2 before wiring, and a split column and the column after it
       stand one node further from their neighbour.
     - ``split_pads_one_step_closer_fail_by_name`` in ``src/layout/place.rs``.
     - closed

   * - DR-66
     - high
     - The least pitch leaves no room for gate pads
     - A pad is at least 0.27 um wide and needs poly.2 to any other poly, so the two pitches around a padded
       column must add to 0.84 um. A latch storage node at 0.36, 0.42 and 0.36 um gives 0.78 um, and a
       transmission gate's pad li1 comes 0.04 um from its neighbours' contact li1.
     - Pitches are set per column pair from the rules, pads included.
     - Stress cells with a latch storage node and a transmission gate at the least pitch, drawn checks clean.
     - closed: the placement sets each pitch from licon.11, poly.2 between stripes and from each pad to the other
       stripe, and a pad's clearance beside a split column (DR-84); ``yolt__stress_storage_node`` and
       ``yolt__stress_inverter_tgate`` pass the stress run, and ``split_columns_keep_their_neighbours_a_pad_away``
       in ``src/layout/place.rs`` holds the 0.48 um pitch
   * - DR-67
     - high
     - Contacts at the least pitch cannot reach the 0.46 um li1 tracks
     - At 0.42 um a column the contacts drift 0.04 um against the tracks, and a jog from a contact 0.23 um off its
       nearest track ends 0.02 um from the next contact's li1, so a net crossing both is reported unrouted.
     - The router's vertical tracks are taken from the placed contact and gate columns, with the pin tracks of
       the site grid, and clearance is measured between the drawn shapes of two nodes on any spacing of the
       tracks.
     - Every library and stress cell routes and passes the drawn checks at the least pitch.
     - closed: every library and stress cell routes at the least pitch and passes the GDS, ``.mag`` and stress
       runs (the master-slave flip-flop with one more site, DR-91)
   * - DR-68
     - high
     - The constraint definition and the interpolation rule cannot both be met
     - On the kit's dfxtp_1 at tt the 10 % clock-to-Q push comes at a setup of 37.2 ps while the cell still
       captures at 31 ps, and a hold table with corners of opposite sign has a centre near 1 ps, where 2 % is
       0.02 ps.
     - Bisection to 0.1 ps, the 2 % rule for delay and slew tables as 2 % or 1 ps, and near-zero constraints
       taken to signoff as they are.
     - The first flip-flop's constraints through signoff ``arcs`` at both corners.
     - closed: tspcff_1's setup, hold and pulse widths pass signoff ``arcs`` at both corners, the D-rising setup
       of about -9 ps taken as it is
   * - DR-69
     - high
     - The characterisation budget does not hold
     - 1,500 transients for each of three sequential cells at two corners take 15 minutes on two cores before any
       combinational cell.
     - At most 400 transients per sequential cell and corner, index values placed outside CI and fixed, and CI
       checking the centres of one cell only.
     - ``make bench`` prints transients and time per cell and corner, and CI stays within its budget.
     - closed for tspcff_1, which takes about 230 transients per corner
   * - DR-70
     - medium
     - R and C extraction for every datasheet fails on cells without transistors
     - The kit's conb_1 is two poly resistors and its tap and fill cells have no device, so a page of conb_1 on R
       and C would compare unlike extractions again.
     - Each pair is extracted with R and C where both cells have transistors and with C only where either has
       none, stated on the page.
     - The datasheets of conb_1, tap_1 and fill_1 name their extraction.
     - closed: see DR-86; every page names its extraction, and conb_1, tap_1 and the fills are on C only
   * - DR-71
     - high
     - A latch is left unrouted
     - ``yolt__stress_latch`` (input transmission gate, clocked feedback inverter, forward and output
       inverters, clock inverter) stopped with "unrouted net Q" on the generator of a1db209. The router laid one
       net at a time, most terminals first, with no rip-up, and its only fallback took strap contacts away.
     - Negotiated rip-up and reroute, bounded at 40 passes, then the strap fallback, up to 8 best orders of the
       ordering step and one more site of width, each bounded by count. A cell that fails after all of them is
       refused with the nets left and the routings tried.
     - ``yolt__stress_latch`` and the other sequential stress cells in the stress run; ``rip_up_frees_a_walled_net``
       and ``unroutable_net_fails_by_name`` in ``src/layout/route.rs`` and
       ``a_cell_that_cannot_route_names_its_nets_and_counts`` in ``src/layout/mod.rs``.
     - closed
   * - DR-72
     - high
     - Via pads break met1.2
     - On the generator of a1db209, ``yolt__stress_tspc``, ``yolt__stress_tspc_long``, ``yolt__stress_xnor2`` and
       ``yolt__stress_pulse`` each failed met1.2 once in KLayout and three times in Magic. A pad drawn out to the
       centre of a node of its net on the next track or row leaves a 0.10 um notch where that wire turns back
       over it, and comes 0.139 um corner to corner from another net's pad two tracks and two rows away, which
       the via rule allowed without counting the stretch.
     - A pad reaches only the near edge of a wire of its net on the next track (15 nm), nodes of one net on
       neighbouring tracks or rows are joined and diagonal pairs get a corner node, and clearance is measured
       between the drawn pad and square of each node. The check step measures the drawn li1, met1 and mcon of
       different nets before the cell is written.
     - ``a_pad_reaches_the_edge_of_its_neighbour_not_its_centre``, ``gaps_of_one_net_are_closed`` and
       ``a_diagonal_gap_with_no_free_corner_fails`` in ``src/layout/route.rs``, the tests of
       ``src/layout/check.rs``, and the four cells in the stress run.
     - closed
   * - DR-73
     - medium
     - The layout steps call each other in a circle
     - In ``src/layout/`` the ordering step called the placement, the placement called the contacts and the
       ordering, the router called the contacts, labels and placement, and the contacts called the router, and
       ``layout::build`` returned 15 times to a module that it had left.
     - ``mod.rs`` runs fold, order, place, contact, route, label and check in turn, and shared types live in
       ``types.rs`` and ``grid.rs``. The ordering step ranks its orders through a function that ``mod.rs`` hands
       it.
     - ``the_layout_steps_call_no_later_step`` and ``no_layout_function_runs_over_100_lines`` in
       ``tests/layout_modules.rs``, with their own cases of a circle and of a 101-line function.
     - closed
   * - DR-74
     - high
     - A flip-flop's clock joins it into one stage
     - ``yolt__stress_master_slave`` (22 devices) was refused with "a stage of 9 columns (...) is more than the 8
       that the ordering step searches", because every p and n device on CLK or its complement joined one stage.
     - p and n devices on one gate join a stage only while the stage still needs no more than 8 columns, and the
       joins of the stages are bounded at 8192 with a named error.
     - ``yolt__stress_master_slave`` in the stress run, and ``stages_join_through_inner_nets`` in
       ``src/layout/order.rs``.
     - closed
   * - DR-75
     - high
     - The ordering step ignores the length of the nets
     - With its stages split, ``yolt__stress_master_slave`` routed only at the last of 45 routings, after 20 s. In
       its first order the keeper node master_down ran from a contact at x = 0.46 um to one at 4.60 um, across the
       master node's met1, and both were left sharing clearance after 40 passes.
     - At equal breaks and width the ordering step takes the order with the shortest summed span of the nets.
     - ``yolt cell --report`` in ``make bench`` prints the routings and passes of each cell, and the master-slave
       flip-flop routes at its first routing.
     - closed
   * - DR-76
     - medium
     - Gaps within a net are closed only between neighbouring tracks
     - A route that ended on a diagonal of its own group, with both corners beside other nets, was accepted by
       the router and then stopped the build when its gaps were closed. On tracks at 170, 380, 420, 650 and
       880 nm, li1 of one net on the second and fourth tracks stood 100 nm apart, and a via pad stood 55 nm from
       a wire of its net two tracks away.
     - A diagonal that no corner path can close counts as shared, so the net is routed again, and gaps are closed
       before the router returns. Two nodes of a net within the layer's spacing along a row or track are joined
       through the tracks between them, and a pad reaches every node of its net in its row that comes within
       met1.2.
     - ``a_diagonal_that_cannot_close_is_routed_again``, ``nodes_two_tracks_apart_are_joined_on_uneven_tracks``
       and ``a_pad_reaches_a_wire_two_tracks_away`` in ``src/layout/route.rs``.
     - closed
   * - DR-77
     - medium
     - The pipeline checks let wrong input through
     - The module check passed ``use super::{fold, place}``, ``use super::place`` followed by
       ``place::measure()``, spaces around ``::``, globs and aliases, cut a file at the first ``#[cfg(test)]``
       even in a string, and refused ``super::super::geom``. The length check missed ``const fn``,
       ``pub(in crate::layout) fn``, ``unsafe fn``, ``async fn`` and ``extern "C" fn``, closed a function at a
       brace inside a string, and counted a one-line function before a 99-line one as 101 lines.
     - Both checks read the code with comments, strings and character literals blanked. The module check reads
       each item of a use group, cuts the file at its test module and refuses globs and aliases. The length check
       matches the braces of each body from its signature.
     - ``a_circle_or_a_later_step_fails``, ``named_modules_in_comments_strings_and_tests_pass``,
       ``a_function_of_101_lines_fails_and_100_pass`` and ``short_and_bodiless_functions_pass`` in
       ``tests/layout_modules.rs``.
     - closed
   * - DR-78
     - low
     - Odd rules and empty names slip through the grid and the spacing check
     - With a width and spacing of 145 nm the grid took a track 144 nm from the edge, a pin pitch of 0 panicked,
       zero or negative rows were taken, a row above the grid counted as a pin crossing, a net named "" counted
       as a net, and two shapes about 2.1e9 nm apart failed li.3 because the square of their distance wrapped.
     - Margins are compared at twice their size, a grid without rows or pitches is refused by name, crossings
       lie on the grid, an empty net name is refused as none, and distances are squared in 128 bits.
     - ``odd_margins_are_not_rounded_down``, ``a_grid_without_rows_or_pitches_is_refused``,
       ``far_boxes_are_not_close`` and ``crossings_lie_on_the_pin_grid`` in ``src/layout/grid.rs``, and
       ``cuts_of_one_net_keep_apart_and_shapes_need_nets`` in ``src/layout/check.rs``.
     - closed
   * - DR-79
     - low
     - Fixed shapes of one net are not joined to each other
     - Two single-node groups of one net on a diagonal, both corners beside other nets, stay 60 nm apart corner to
       corner, because gaps between two fixed nodes are left as their shapes draw them.
     - None yet. With the yolt12t template no two fixed shapes of one net stand on neighbouring tracks or rows:
       contact rows (3 to 6 and 18 to 21) lie two rows or more from the pad rows (9 to 15), and two contacts of
       one net stand two tracks or more apart.
     - None; the stress run would show such a gap as a DRC failure.
     - closed: judged again at the least pitch, where two contacts of one net stand at least 0.42 um apart and the
       li1 of a gate pad stands li.3 (0.17 um) from the li1 of a contact on the same column pair, so no two fixed
       shapes of one net come within a spacing of each other
   * - DR-80
     - medium
     - Uneven tracks leave pads and corners unguarded
     - On tracks 370 nm apart two vias of one net kept mcon.2 while their met1 pads stood 80 nm apart, pads of one
       net on different rows stood 110 nm apart, and li1 squares of one net on tracks 170 nm apart that met at one
       corner were taken as touching. A pad reaching out to a wire of its net came 112.8 nm from another net's
       pad, which the router's clearance did not see; the check step refused the cell and no other routing was
       tried.
     - Vias of one net keep the same distance as vias of two nets (mcon.2 between the cuts and met1.2 between the
       pads), squares that meet only at a corner do not touch, and a routing whose drawing fails the check step
       is set aside like an unrouted one, and the next routing is tried. The pad's reach is still not part of the
       router's clearance.
     - ``vias_of_one_net_keep_their_pads_apart`` and ``squares_meeting_at_a_corner_are_joined`` in
       ``src/layout/route.rs``.
     - closed
   * - DR-81
     - low
     - The pipeline checks misread rarer Rust
     - The module check passed ``self::super::place``, ``super::super::layout::place``,
       ``use crate::{layout::place::..}``, code after the test module and code after ``'\''``, and refused
       ``pub(in crate::layout)``, a second attribute before ``mod tests``, nested block comments and ``r#types``.
       The length check missed a function behind ``#[inline]`` on its line or with braces in its parameters, read
       ``1 << 2`` in a declaration as an opener, and drifted by a byte a line on CRLF text.
     - The code reader nests block comments and reads escaped quotes, the module check follows paths through
       ``super::super::layout`` and ``crate::{..}`` groups, blanks visibility and cuts only the test module, and
       the length check skips attributes, opens the body at the first brace outside the parameters and counts
       lines by their breaks.
     - ``a_circle_or_a_later_step_fails``, ``named_modules_in_comments_strings_and_tests_pass`` and
       ``functions_behind_attributes_patterns_and_crlf_are_measured`` in ``tests/layout_modules.rs``.
     - closed
   * - DR-82
     - low
     - Huge grids and coordinates overflow
     - A grid of i64::MAX rows wrapped its node count and hung in its neighbourhood search, a row far above the
       grid overflowed in the pin-crossing test of a debug build, and two shapes near i64::MAX failed li.3
       because their coordinate sums wrapped.
     - A grid of more than 1000 rows or 10000 tracks is refused by name, a row off the grid is no crossing, and
       the spacing check measures the room between edges in 128 bits.
     - ``a_grid_without_rows_or_pitches_is_refused`` and ``crossings_lie_on_the_pin_grid`` in
       ``src/layout/grid.rs``, and ``cuts_of_one_net_keep_apart_and_shapes_need_nets`` in
       ``src/layout/check.rs``.
     - closed
   * - DR-83
     - low
     - Room split between the edges can cost two sites
     - With one node of the extra site at the left edge, the placement counted its width from the shifted last
       contact and then added the site again, so a cell that crossed a site boundary came out two sites wider.
     - The width is counted without the nodes added at the left, and the room's site is added once.
     - ``room_adds_one_site`` in ``src/layout/place.rs``, which failed on the code before the fix.
     - closed
   * - DR-84
     - high
     - Cells with more than one gate are a site wider than the kit's
     - nand2_1, nor2_1 and conb_1 were 4 sites against the kit's 3, buf_2 5 against 4 and inv_4 6 against 5,
       because gates stood 0.46 um apart on the routing columns where licon.11's standard-cell spacing allows
       0.42 um. nand2_1 and nor2_1 then had 2.00 times the kit's area, where the row height alone gives 1.50.
     - Gate columns stand at the least pitch that the rules allow, set for each pair of columns: licon.11 from
       each gate to a contact between them, poly.2 between the stripes and from each gate pad to the other stripe,
       a pad's clearance (0.48 um) beside a split column, and poly.7 plus poly.4 at a notched junction of unequal
       fingers (0.475 um). Contacts leave the routing columns, and only the cell edges and pins stay on the site
       grid.
     - ``gates_stand_at_the_least_pitch``, ``split_columns_keep_their_neighbours_a_pad_away`` and
       ``a_tapered_stack_spaces_each_notch`` in ``src/layout/place.rs``, each with a rule 5 nm wider; the committed
       LEFs through the ``rebuilt`` check (inv_1, nand2_1, nor2_1 and conb_1 3 sites, buf_2 4, inv_4 5); every
       cell check of the GDS and ``.mag`` runs and the stress run.
     - closed
   * - DR-85
     - medium
     - An output drain at both ends of a parallel network
     - nand2_1's pull-up was drawn with Y at both outer ends: 0.56 um2 of drain on Y (0.28 a device) against the
       kit's shared middle drain of 0.27 um2. At ss_125C_1v80 with A and B high it leaked 60.9 pW against the
       kit's 23.3 pW, and its output slew was 16 % slower.
     - Each finger is turned so that the row has the fewest breaks and then the fewest contacts on output nets,
       and among orders of equal breaks and sites the one with the least drain area on output nets wins.
     - ``output_contacts_break_ties`` and ``breaks_outweigh_output_contacts`` in ``src/layout/order.rs``, and
       ``nand2_pull_up_shares_its_output_drain`` in ``src/layout/mod.rs``.
     - closed
   * - DR-86
     - medium
     - Datasheets compare unlike extractions
     - The datasheets set Yolt's cells, extracted with R and C, beside kit cells that ``signoff extract`` gave C
       only, because a kit cell that no entry names takes "c". inv_4's rise delay at 100 ps and 24 fF read 116.9 ps
       against 104.2 ps, where the kit on R and C gives 113.6 ps.
     - ``signoff/datasheet.toml`` extracts each cell of a pair alike, R and C where both hold a MOS device and C
       only where either has none, as ``yolt extraction`` decides from the netlists, and ``yolt datasheet``
       refuses a pair extracted otherwise and names the extraction on the page.
     - The extraction tests in ``src/char/datasheet.rs`` and ``tests/cli_errors.rs`` with the pairs of
       ``tests/cases/datasheet/``, and the pages written by ``make datasheets``.
     - closed
   * - DR-87
     - high
     - No LEF declares its mcon cuts
     - A block of about 830 cells routed by OpenROAD through the README's recipe had no detailed-route
       violation but one ct.2 marker (mcon spacing 0.19 um) in the kit's KLayout deck: the router dropped a via
       on nand2_1's Y pin 0.06 um from the cell's own mcon, which no LEF declared.
     - Every mcon is written in the LEF as drawn, in the PORT of the pin whose net it joins (VPWR and VGND for the
       rail straps) or under OBS.
     - ``tests/test_lef_cuts.py`` reads each built LEF against its GDS, cut for cut, with its own wrong LEFs in
       ``tests/cases/lef_cuts/``; signoff's ``lef`` check reads metals only.
     - closed
   * - DR-88
     - medium
     - The tests fail under the system Python
     - ``tests/test_layout_picture.py`` called ``PixelBuffer.to_bytes``, which the system KLayout 0.30.8 module
       does not have, so a clean clone run with ``env -i`` and no PYTHON_EXE failed ``make test`` with an
       AttributeError, while ``.ci/run`` accepted that Python.
     - The picture test compares the images with ``==``, which both KLayout versions provide.
     - Clean-clone runs of ``.ci/run`` with and without PYTHON_EXE (KLayout 0.30.12 and 0.30.8).
     - closed
   * - DR-89
     - high
     - Pins at the least pitch give a block router no access
     - The first ``make block`` after the least-pitch placement stopped in global routing with DRT-0073 ("No
       access point") on buf_2/A, nand2_1/A and nor2_1/B: the cell's router had run another net's met1 within
       met1.2 of any via on the pin (Y's met1 0.025 um from the pad of a via on nand2_1's A), and no LEF pin
       offered another place.
     - A pin stands on a crossing where a via with the kit's L1M1_PR pad fits inside the cell, clear of fixed
       shapes of other nets and of the net's own vias, and holds that via's room in the negotiation like a via
       of its own.
     - ``every_pin_takes_a_via`` in ``src/layout/mod.rs``, which failed on buf_2's A on the code before the fix,
       with ``a_pin_crowded_past_each_spacing_has_no_access``; ``make block`` and signoff ``routed``.
     - closed
   * - DR-90
     - medium
     - A pad drawn out to its wire is not in the router's clearance
     - At the least pitch every routing of ``yolt__stress_latch_long_keeper`` was refused by the check step: the
       piece that drew gate_bar's pad out to its wire came 50 by 110 nm (121 nm corner to corner) from store's
       pad, which the clearance lists, built for pads and wires alone, did not see.
     - The negotiation measures each such piece as drawn against other nets' met1 wires, pads and pieces, and
       counts both nets as shared.
     - ``a_pad_reach_is_measured_as_drawn`` in ``src/layout/route.rs``, which failed with the measure left out;
       the latch with the long keeper routes at its first routing.
     - closed
   * - DR-91
     - medium
     - The master-slave flip-flop does not route at its least width
     - At the least pitch ``yolt__stress_master_slave`` needs 17 sites, and none of its 8 orders routed there or
       with one more site at the right edge. With a fourth and fifth placement at the routing grid's pitch it
       routed after 63 routings and 47 s, each failing routing running its 40 passes.
     - A routing is given up after 15 passes that leave no fewer nets unresolved than the least so far, only
       strap limits that change the drawing are tried, and the search counts other nets without allocating. The
       cell routes at 18 sites with the extra site split between the edges, at the 47th routing.
     - ``yolt__stress_master_slave`` in the stress run; ``yolt cell --report`` in ``make bench`` prints its
       routings and time.
     - closed
   * - DR-92
     - high
     - The only eight-site stack order of tspcff_1 loses its precharged node
     - ``yolt cell`` draws tspcff_1 in 8 sites only with the clocked pfet at VPWR and the D pfet at ``sampled``
       (with the output stage's precharged nfet on top). There ``input_up`` is charged while CLK is low and shares
       its charge with ``sampled`` when D falls while CLK is high. Before layout, at ss_125C_1v80 with CLK parked
       high after storing 1, ``sampled`` rose to 0.31 V and ``precharged`` fell from 1.97 V to 1.57 V 108 ns after
       the park, where the order with the D pfet at VPWR held 1.97 V.
     - The D pfet stays at VPWR and the clocked pfet at ``sampled``. The cell takes 9 sites.
     - The retention bench of row tspcff_1_retention, which parks the clock with D driven to the opposite value
       (DR-18).
     - open: the retention bench is not built yet; the source keeps the safe order
   * - DR-93
     - high
     - A design with registers stops in synthesis
     - The counter of ``tests/cases/flow/counter/`` stops in ``dfflibmap`` with ``cannot be legalized: D
       flip-flops are not supported``, because the platform's Liberty had no flip-flop and ``DFF_LIB_FILE`` was
       not set.
     - The platform sets ``DFF_LIB_FILE`` to its Liberty, so that registers are mapped onto tspcff_1.
     - ``tests/test_flow_recipe.py`` takes the counter through the README's recipe to detailed routing with zero
       violations.
     - closed
   * - DR-94
     - medium
     - A register with an asynchronous set, reset or load stops under an automatic name
     - ``dfflibmap`` stops on such a register with ``dffs with async set or reset are not supported`` and names the
       cell that Yosys made, not the register of the source.
     - ``flow/platform/yolt12t/registers.tcl`` runs as ``SYNTH_CANONICALIZE_TCL`` on a flattened copy, folds resets
       tied to a constant and names each such register by its instance path before it stops.
     - ``AsyncRegisters`` of ``tests/test_flow_recipe.py`` and the case ``tests/cases/flow/counter_async_reset/``.
     - closed
   * - DR-95
     - medium
     - Initial values of registers are dropped without a message
     - ``reg [1:0] q = 2'b01`` was mapped by Yosys onto two tspcff_1, which power up in an unknown state, and no
       message named the lost value.
     - ``registers.tcl`` refuses every register with an initial value, by its instance path.
     - ``test_initial_value_is_named`` and ``test_initial_value_in_a_declaration_is_named`` of
       ``tests/test_flow_recipe.py``.
     - closed
   * - DR-96
     - medium
     - Clock-tree synthesis stops on kept registers
     - CTS of the clocked library block stopped with ``ODB-0370 Attempt to disconnect term CLK of dont_touch
       instance tspcff_1_7``, because every cell of the block is kept from resizing.
     - ``block/library/release_registers.tcl`` clears ``dont_touch`` on the registers before CTS and
       ``keep_registers.tcl`` sets it again after, with ``SKIP_CTS_REPAIR_TIMING`` so that nothing is resized
       meanwhile.
     - ``make block`` and signoff ``routed``.
     - closed
   * - DR-97
     - high
     - The leakage of a flip-flop state is read through a floating node
     - With a 50 ns hold after a 10 ps clock fall, state ``!CLK&!D&Q`` read -1.07 nW at ss_125C_1v80: the fall
       coupled ``output_bar`` to -0.22 V and the supplies took current back for microseconds. Read from the DC
       operating point instead, the state lost its floating node, and at a 50 ns hold about 1 nW was read where
       signoff's ``arcs`` gave 103 pW.
     - Each state is written with 122 ps edges and held for 10 us and for 100 us, at gmin 1e-15, and read as the
       lesser mean power of every source over the last fifth of the holds that keep the state.
     - ``tests/test_char_figures.py`` compares two states of different Q with a second simulation, and signoff
       ``arcs`` compares the states that its operating point keeps.
     - closed
   * - DR-98
     - medium
     - The energy of Q on CLK missed part of the cycle
     - Without the clock fall that follows the switching edge, a cycle with D toggling came out 5 % short of a
       second simulation of the whole cycle.
     - The energy of Q runs from the switching clock edge to the next edge of D, less a quiet clock fall and half
       the load's C V^2.
     - ``tests/test_char_figures.py`` compares the energy of one cycle with D toggling at 122 ps and 3.5 fF with a
       second simulation.
     - closed
   * - DR-99
     - medium
     - Verilog cannot state the negative hold of tspcff_1
     - The hold of D falling is about -160 ps, and ``$hold`` takes no negative limit.
     - The ``specify`` block gives ``$setuphold`` for each edge of D, as the kit's models do, and ``$width`` for each
       level of CLK.
     - signoff ``liberty`` reads every ``specify`` figure against the tables.
     - closed
   * - DR-100
     - medium
     - Test inputs of the glitch test were missing from a clone
     - ``tests/test_glitch.py`` read three cases named ``*.log``, which ``.gitignore`` hides, so the merged tree
       lacked them and ``make test`` failed on ``tests/cases/glitch/run.log``. The test also ran its decks in one
       folder under the system's temporary directory, so two runs at once on one machine read each other's
       waveforms, and three of its tests failed while another worktree ran it.
     - The cases are committed as ``*_log.txt``, and the test runs under ``build/test-glitch`` of its own tree.
     - ``make test`` on a clean clone in ``.ci/run``.
     - closed
   * - DR-101
     - high
     - Q of tspcff_1 pulses at slow kept clock edges
     - At a 1.5 ns clock, Q crossed mid-supply twice at ff 125 C.
     - XN6 gates the output stack by D.
     - Kept-edge rows over pairs and mismatch.
     - closed
   * - DR-102
     - medium
     - Retention figures omit the storing park
     - Parked high by the edge that stores 1, with D then falling, ``output_bar`` moves several times sooner.
     - The README states the park.
     - Row ``tspcff_1_retention`` with a storing park.
     - open: bench not built

DR-17 (Yolt architecture, sections 2.7 and 3) and DR-18 (Yolt architecture, section 3) come from a second reading
of the plan. Nothing was simulated for them, and the figures in their failing cases are worked examples. DR-19 comes
from a sign-off run of the ``.mag`` views, and DR-20 to DR-23 from a review of the changed plan. The figures of
DR-20 are a worked example, and no pulse was simulated for it. DR-24 to DR-28 come from a review of the first
cells, which ran a seeded draw of 30 one-line mutants of the generator and read the code of the views. The 0.588 um2
of DR-26 was measured again on the LEF that ``yolt cell tests/cases/sch/test_buf.sp`` wrote before the fix. DR-29
was found by the first run of ``yolt invariants`` on the built library. DR-30 to DR-33 come from a review of the
ngspice driver and the calibration command, which fed them wrong inputs written after the code. The figures of DR-31
and DR-32 were measured by ``yolt calibrate`` on the altered netlists before the fix. DR-34 to DR-38 come from the
characterisation and datasheet work, DR-38 from the second simulations of ``tests/test_char_figures.py``. The 2.11 ns of DR-34 is from the first Liberty that ``yolt char`` wrote. DR-35 was found by
reading the settling loop, and its failing case was not run before the fix. DR-39 to DR-43 come from the review of
the first cells, which built small cells and ran Magic's full DRC on them. The counts of DR-39 to DR-41 are those of
``signoff run signoff/stress.toml`` on the generator of 9e4b31b, except the nand2 of DR-40, whose sources then
shared no contact. The exit code of DR-42 was seen with the same build, and DR-44 was found by the first build of the
stress cells after the fix. DR-45 to DR-51 come from a review that fed wrong inputs, written after the code, to
``yolt check-netlist``, ``yolt invariants``, ``yolt cell`` and ``yolt template``. Each case was run on the build of
9e4b31b or against the unfixed functions before the fix. DR-52 comes from the second review of the first cells, and
its widths were measured again with ``yolt cell`` before the fix. DR-53 and DR-54 were found while conb_1 was
designed and characterised, and their failing cases were run before each fix. DR-55 was found by the first
``make test`` with buf_2. DR-56 to DR-58 were found while the flow platform and the library block were built, each
from the message quoted. DR-59 to DR-62 were found while the ordering step was built, by its own invariant, by the
width of conb_1, and by the first builds and the stress run of the order cases. DR-63 was found by a failing
``make test``. DR-64 was found by the first stress run of the split columns, and DR-65 by reading the pad rows.
DR-66 to DR-70 come from the review of the least-pitch change and the flip-flop characterisation (Yolt
architecture, sections 2.3, 2.5, 2.6 and 6), whose figures were measured by that review. DR-71 and DR-72 were
found by building the sequential stress cells with the generator of a1db209 and running ``signoff run`` on them
with ``--only drc,lvs``. The notch and the corner distance of DR-72 were worked out from the rectangles that
the old drawing code writes. DR-73 was found by reading the imports of ``src/layout/``, DR-74 by the first build of the
master-slave flip-flop, and DR-75 by its first routings, counted by ``yolt cell`` in a build with printouts that
were removed afterwards. DR-76 to DR-79 come from a review that fed wrong inputs, written after the code, to the
router, the grid, the spacing check and the pipeline checks on a copy of the working tree, and each case was run
against the code before its fix. DR-80 to DR-82 come from a second such review of the fixed code, on tracks the
reviewer chose and on made-up module texts; the 112.8 nm of DR-80 was measured on one of about 2,800 random
uneven grids that it routed. DR-83 was found by reading the change again before it was closed. DR-84 to DR-88
come from the fourth review of the library, whose figures were measured by that review on R and C extractions.
DR-89 was found by the first ``make block`` at the least pitch, DR-90 and DR-91 by the first builds of the stress
cells at the least pitch, counted by ``yolt cell`` in a build with printouts that were removed afterwards. DR-92 to
DR-99 come from the work on tspcff_1. DR-92 was found by building eight stack orders of its source with ``yolt
cell`` in a build with printouts that were removed afterwards, and its figures come from an ngspice run of the
source before layout. DR-93, DR-94 and DR-96 were found by the first runs of the recipe and of ``make block`` with
a flip-flop, each from the message quoted, and DR-95 by a Yosys run on a register with an initial value. DR-97 and
DR-98 were found by the first characterisation runs and the second simulations of ``tests/test_char_figures.py``,
and DR-99 by reading the limits of ``$hold``. DR-100 was found by the first ``make test`` after the merge.
