Design review findings
======================

The plan was read before design work by reviewers who had no part in it, and
a second reading of the plan followed. Each finding below was worked through
against the plan and the kit. The last column names the bench, test or run
that shows the finding is handled, or that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The model sees only static AM/AM and AM/PM, which in a mixing DAC are
       tiny, so it predicts the stimulus's own IM3. Any transistor effect it
       cannot see, or the transient's numerical floor, breaks the 2 dB
       agreement once it comes within about 20 dB of that figure.
     - high
     - Cell logic and the LO driver run from VDDL and VSSL with their own
       decoupling. The twotone bench prints the quantized stimulus's own IM3
       beside its measurement, and its floor is measured with the die
       replaced by exact current sources. With the code phase of R10 the
       stimulus gives -48.8 dBc, so unseen terms must stay near -62 dBc.
     - ``twotone`` at tt (``im3_dbc`` beside ``stimulus_im3_dbc``);
       ``make floor``; ``model`` at tt (``im3_dbc``, ``im3_circuit_dbc``)
       and the ``model_agreement`` goal
   * - R2
     - A 256-code INL sweep pulses the LO 256 times per sample and overruns
       the 30-minute run limit and the CPU budget.
     - high
     - INL states are DC operating points with the LO held high (see R14).
       The full sweep is a make target.
     - ``inl`` (``inl_lsb``); ``make inl-sweep`` (``runs/inl_sweep.md``)
   * - R3
     - With the LO static at the operating point the retiming latches hold
       whatever the solver picked, so the whole full-scale current can start
       on one output and ring in the chokes for hundreds of ns.
     - high
     - Every circuit bench sets both retiming flops of every cell to code 128
       with ``.ic`` (without ``uic``) and starts LO_IN at a known level. The
       post-processing fails the run when a choke current at t = 0 is more
       than 50 uA from half of full scale.
     - ``fullscale``, ``twotone``, ``leakage`` (``choke_p_ma``,
       ``choke_n_ma``); ``tests/test_post.py``
   * - R4
     - Measuring code 128 right after a full-scale step reads the ringing
       charge packet of the step as carrier.
     - high
     - The leakage bench measures code 128 first, after four LO periods
       (9.9 ns) of running LO, four times the fixture's settling to 1%,
       and only then steps to full
       scale. The board's DC feed is damped so the fixture settles to 1%
       within 30 ns after a step.
     - ``leakage``; ``fixture`` (``settle_ns``, row ``fixture_settle``).
       The model's code points start from code 128 in the same way, and are
       read from the die's output current, which settles within 10 ns where
       the load voltage does not (design note on the model points).
   * - R5
     - Switch drivers crossing at 70% of VDD leave both switches off at
       ss_cold, and the common node collapses twice per LO period.
     - medium
     - The switch drivers cross high, above the switch source by VT and the
       half-current overdrive.
     - the ``cell`` block bench prints ``cross_w*_frac`` and ``dip_w*_mv``
       for every weight at each corner
   * - R6
     - INL slots that are not whole CLK periods, and that ignore the logic's
       two-register latency, load the old code in some slots.
     - medium
     - INL states are now operating points, which have no slots (R14).
       The benches time their windows from the LO edge at which the
       switches take a word, one word later than the logic's output.
     - ``inl``; ``inl_load``; the logic testbench checks the two-cycle
       latency
   * - R7
     - A fan-out of 3.5 per stage gives LO edges of 75 to 85 ps at ss_cold,
       so the crossing and skew budgets were optimistic.
     - medium
     - Five stages with the last at a fan-out near 2.4, cross-coupled
       between the LO and LOB rails.
     - ``fullscale`` prints ``lo_edge_ps`` and ``lo_skew_ps`` at each
       corner; the ``lodrv`` block bench
   * - R8
     - The CPU table was mis-added and left out extraction, the analog
       configuration, the faults and the per-run limit.
     - medium
     - The table was recounted, signoff runs a bench only at the corners its
       rows name (the model at tt and ss_cold), and a run over 30 minutes
       gets its own minutes.
     - the CI log's run times, given with each landing
   * - R9
     - The benches give the logic a 10 ps output delay at every corner. The
       routed logic's CLK-to-output delay moves by more than the cells'
       1.24 ns data window between the slow and fast corners, so on silicon
       D can change after an LO falling edge and a cell holds one polarity
       for a whole LO period.
     - high
     - Fixed with R13: every cell takes its word on a capture flop clocked by
       WCK, so the logic's outputs need only be stable from 3.8 to 4.5 ns
       after CLK.
     - ``flow`` (``setup_slack_ns``, ``hold_slack_ns``, rows
       ``logic_setup_slack`` and ``logic_hold_slack``)
   * - R10
     - With the two-tone code phase of 0.12 the stimulus's own product is at
       -81.8 dBc, so a 1 ps skew between binary and unary cells (-78.6 dBc)
       breaks the model's 2 dB agreement, which only extraction would show.
     - medium
     - The twotone bench and the model use code phase 0, whose own product
       of -48.8 dBc meets both IM3 rows. Binary-to-unary skew
       joins the budget of unseen terms, and R11 removes it.
     - ``twotone`` (``im3_dbc`` beside ``stimulus_im3_dbc``); ``model``
       (``im3_dbc`` on the same codes, ``tests/test_model.py``); the ``cell``
       block bench prints ``skew_w8_ps`` to ``skew_w1_ps``
   * - R11
     - Binary cells switch 43 to 70 ps ahead of the unary cells because one
       pull-down device is the same in every weight, and the weight-1 cell
       crosses near 1.0 V, so its common node collapses at every LO edge.
     - high
     - Every switch driver has 17 slices (pull-up, pull-down and footer),
       wt of them on the switch gate and the rest on a dummy node carrying
       one switch finger's gate each, and a 1.26 um buffer pull-down. Every
       weight crosses within 2 ps of the unary cell near 90% of VDDL.
     - ``cell`` block bench (``skew_w*_ps``, ``cross_w*_frac``,
       ``dip_w*_mv``) at tt, ss_cold and ff_hot; ``leakage``
   * - R12
     - Every cell makes about 0.005 unit of carrier per unit of weight
       whatever its data.
     - high
     - The source was the flop's two outputs, which reached the SP and SN
       multiplexers from unlike nodes. Q and QN now come from equal
       inverters with equal loads (doc/notes, carrier that ignores D).
     - ``cell`` block bench (``even_w*_per_unit``); ``leakage``
   * - R13
     - The routed logic's CLK-to-output spread (0.6 to 2.2 ns) exceeds a
       1.0 ns data window, and the last flop B sample of a word races the
       next capture.
     - high
     - A capture flop C per cell on the falling edge of WCK, which the LO
       driver makes by sampling CLK on the LO rising edge. The flow is
       constrained with the 3.8 to 4.5 ns window.
     - ``flow`` slack rows; ``cell`` block bench (``c_setup_ps``,
       ``a_setup_ps``, ``b_hold_ps``) with B's hold at ff_hot; ``lodrv``
       block bench (``wck_delay_ps``)
   * - R14
     - The held-LO INL transient stops on 'timestep too small' in most
       samples.
     - high
     - INL states are DC operating points with the LO held high, set on
       flop A and changed with ``alterparam`` and ``reset`` in one run.
     - ``inl`` row, ten samples; ``inl_load`` (row ``inl_load_errors``)
   * - R15
     - A three-period LO burst whose first rising edge sees CLK low leaves
       flop A with the previous word, and the WCK flop's start was not set.
     - medium
     - Bursts of four LO periods, the WCK flop started by ``.ic`` at the
       CLK level it samples first, and the loaded state compared with the
       commanded code.
     - ``inl_load`` (``load_errors``, row ``inl_load_errors``);
       ``tests/test_post.py``
   * - R16
     - At 0.3 CPU-minute per LO cycle the benches need far more than the
       CPU target.
     - medium
     - Benches measure 4 whole LO periods, 4 LO periods after the LO starts
       or a code step, the two-tone record follows code 128 directly, the
       model holds each code for 4 words, and the bias fault runs on a block
       bench.
     - the CI log's run times, given with each landing
   * - R17
     - The twotone IM3 includes the quantized stimulus's own -48.8 dBc,
       which hides the circuit's own distortion.
     - medium
     - twotone prints ``im3_circuit_dbc``, with the ideal quantized sequence
       scaled and phased by the run's own tones taken off.
     - ``twotone`` at tt (``im3_circuit_dbc``); ``tests/test_measure.py``
   * - R18
     - A centre-fed LO row leaves a symmetric arrival profile that an order
       against a linear gradient does not cancel.
     - low
     - The unary order is chosen against the symmetric profile too
       (design note on the drawn array).
     - ``array_leakage`` row on the merged extraction of the drawn array at
       tt, ss_cold and ff_hot
   * - R19
     - The lattice balun presents 120 ohm at -21 degrees to OUTP and 87 ohm
       at +27 degrees to OUTN at the carrier.
     - medium
     - The balun is retuned for what the die shows through its pad and
       bond wire.
     - ``fixture`` bench, each side's impedance held by project rows
   * - R20
     - The switch driver's fall was set by 0.42/12 um footers sinking about
       2.2 uA a slice, so every femtofarad of drawn wiring became delay and
       every wiring difference became skew. The drawn switch gates carried
       70 fF against 26 fF of fingers, and the crossing came 0.5 to 1.1 ns
       after the LO edge.
     - high
     - No long or starved device in the switch path. The multiplexers are
       three-state inverters whose n and p stacks set the crossing level by
       their ratio, and each slice is an inverter on one switch finger, so
       the load per slice is the same in every weight. The cell testbench
       runs with the drawn tile's wire loads and again with them doubled.
     - ``cell`` block bench at tt, ss_cold and ff_hot with the tile's wire
       loads, and at ss_cold and ff_hot with ``cell_wire_scale=2``
       (design note on the cell that drives its own wiring);
       ``array_leakage`` at the three corners on the merged extraction
   * - R21
     - The 0.42 um pass-gate multiplexers swung only 0.1 to 0.75 V into
       their drawn wiring at ss_cold, so both switch gates sat near 0 V and
       no full-scale carrier came out (+17.9 dBc).
     - high
     - The multiplexer restores its level, and no pass gate drives a net
       that leaves its own gate.
     - ``array_leakage`` at ss_cold on the merged extraction, which prints
       the drawn array's full-scale carrier (``fullscale_mv``) beside the
       carrier at code 128
   * - R22
     - The layout placed the cell logic from the netlist and gave every net
       its own track across the row, so inner nets carried 30 to 110 fF and
       LO and LOB 0.7 pF each.
     - high
     - A hand-placed tile with each slice above the switch finger it drives,
       logic on shared diffusion, and only named nets crossing a tile's
       edge. The wiring is held by project rows at the budget.
     - ``wiring`` bench of ``signoff/dac_array.toml`` (rows
       ``tile_inner_wiring``, ``tile_inner_ratio``, ``tile_switch_ratio``,
       ``lo_wiring``, ``lob_wiring``, ``wck_wiring``); ``array_leakage``
   * - R23
     - Every finger of the extraction was its own device, so the extracted
       array ran four times slower than the schematic and the rows asked for
       after extraction were never run on it.
     - high
     - Parallel fingers are merged into the schematic's own form
       (``nahanni/merge.py``), and signoff simulates that netlist as the
       array's extraction after matching it in LVS.
     - leakage at tt on the same layout merged and unmerged, the same
       carrier within 0.04 dB at half the CPU time (design note on the
       merged extraction); ``array_leakage`` runs on the merged netlist.
       Moving the whole circuit's rows onto it is still open
       (``array_in_benches`` in ``signoff/pending``).
   * - R24
     - Merging driver slices into one W and nf device puts them in a model
       bin with negative mobility, and signoff runs ngspice with the model
       check off.
     - high
     - Each group takes the schematic's form for that device (nf for the
       stack, m at the drawn width elsewhere), and the merging script stops
       on any merged size that fails a model-checked operating point at tt,
       ss and ff.
     - the merging script's own check in every ``make check``;
       ``tests/test_merge.py``; LVS of the merged netlist
   * - R25
     - The die supplies ring through their bond wires at every LO edge, so
       devices see up to 2.24 V at ff_hot.
     - medium
     - Damped on-die decoupling with each die supply within 50 mV of its
       pin (design note on the supply decoupling).
     - ``twotone`` prints ``vddl_ripple_mv`` and ``vdd_ripple_mv``, held
       at ss_cold and ff_hot by the project rows ``vddl_ripple`` and
       ``vdd_ripple``; ``make stress`` (``runs/stress.md``). The ripple is
       met, but the word clock flop's own clock feed-through still takes
       a device to 2.19 V at ff_hot, so ``stress_over_supply`` stays in
       ``signoff/pending``.
   * - R26
     - A damping resistor in series with the only decap would drop 70 to
       140 mV on each LO edge's charge, and the power items added to more
       than the plan said.
     - medium
     - An undamped edge decap of short gates (195 pF on VDDL) and a
       separate damping branch of 3.5 times that in series with a kit poly
       resistor near 0.66 of the loop's impedance, on each domain, with a
       1 ohm poly tie between the grounds. The power budget is 18 mW at tt
       with each domain's share printed.
     - ``twotone`` on the merged extraction prints ``vddl_mw``, ``vdd_mw``
       and the ripple at every corner; the project rows
       ``supply_power_budget`` (18 mW at tt), ``vddl_ripple`` and
       ``vdd_ripple``
   * - R27
     - The step limit was named as the first CPU lever, which buys 2 to 5%,
       and no extracted rate was counted.
     - medium
     - LO cycles are the lever, then the tolerance where the figures allow
       it. The full-scale reference is read two LO periods after its step,
       which takes leakage from 17.4 to 13.4 LO cycles, fullscale from 15.4
       to 13.4 and twotone from 91.4 to 87.4, and the leakage bench runs at
       reltol 2e-3.
     - ``runs/rate.md`` (tolerance against the default on the extraction,
       time points, rejected points and CPU); each bench's CPU time in the
       closing note of every change
   * - R28
     - The model's IM3 on the exact two-tone envelope (-78 dBc at tt) and
       the circuit's own IM3 (-68.8 dBc) differ by about 9 dB, so the static
       fit misses the circuit's largest distortion term.
     - low
     - Runs that isolate the term name it: the carrier of the word after
       each code step moves by gamma k W, with W the weight of the cells
       whose data changes (gamma about 2.5 nA at tt). With it the model
       comes within 1.0 to 2.4 dB of the circuit. The datasheet states the
       model's reach and compares its ACPR with Eq. (21) of the paper.
     - settling runs at tt on the merged extraction (design note on the
       step term); ``tests/test_model.py`` (the paper comparison). The
       model bench does not fit gamma in CI yet (``model_reach`` in
       ``signoff/pending``).
   * - R29
     - A wake-up within 1 us cannot hold, because VCAS carries about 83 pF
       charged only by IBC's 72 uA.
     - high
     - VCAS is taken to start from VSS, and the wake-up limit is 5 us at
       every corner.
     - Not built: the standby mode belongs to the work beyond the
       specification, which starts once every row stands on the extracted
       array.
   * - R30
     - With the array's layout key in the whole circuit's configuration,
       a fault that patches only the cell schematic changes nothing that is
       simulated, so its row reads the clean value.
     - high
     - The output-cascode fault patches the tile's drawing as well (its gate
       bar split and each half contacted to its own output strap), and its
       build redraws, extracts and merges the array (design note on the
       output-cascode fault drawn into the tile).
     - the faults check of ``signoff run signoff/nahanni.toml`` with the
       layout key (CI run of commit bb232b8: ``model_inl`` 1.86 LSB at
       ss_cold against 0.6, all three faults caught)
   * - R31
     - The 1 uA standby limit had no leakage budget, and the harness ties
       the reference's 1 Mohm to the supply the benches read.
     - medium
     - The standby figure is the die's pin currents and the choke meters
       without the reference branch, 5 uA at ff_hot and 0.5 uA at tt.
     - Not built (standby mode, beyond the specification).
   * - R32
     - A standby fault that leaves out the VB or the VCAS pull-down escapes,
       because the other one still keeps every cell off.
     - medium
     - The fault leaves out the switch that stops the PMOS mirror.
     - Not built (standby mode, beyond the specification).
   * - R33
     - The work beyond the specification pushes CI from 359 to about 460
       to 490 CPU-minutes.
     - low
     - Band-edge figures are a recorded make target, the wake-up settles in
       a bias-block transient, and the tolerance and cycle cuts come first.
     - Not built; the cuts of R27 are made.
   * - R34
     - On the extraction the leakage row's worst sample read -38.7 dBc at
       ss_cold, because the drawn cells' timing spread 2.5 to 3.6 times
       wider under mismatch than the schematic's, and the SP/SN voltage
       crossing that the cell rules read sits on the flat top of both
       edges.
     - high
     - The cell bench reads each cell's commutation instant on its switch
       currents and its carrier delay. The cause was the merged
       extraction, which wrote each group of driver slices with m alone,
       while the kit scales mismatch by mult, so every group carried the
       mismatch of one slice. The merge now writes both, and the steering
       multiplexers are twice as wide, which halves the unary cells' spread
       (design note on cell timing under mismatch).
     - leakage with its eight samples on the merged extraction at every
       corner (CI run of commit bb232b8: worst -46.27, -46.39 and
       -46.34 dBc at tt, ss_cold and ff_hot); the cell bench at ss_cold with mismatch samples (carrier
       delay spread per weight). Weights 2 and 1 still spread by about
       4 ps against 2.5 ps, and the weight-1 cell lags by 4 to 10 ps
       (``cell_timing_mismatch`` and ``cell_skew_w1_drawn`` in
       ``signoff/pending``).
   * - R35
     - At ss, 1.62 V, -20 to 10 C flop A missed its LO falling edge, its
       keeper holding the old value.
     - high
     - Clocked keepers in every flop.
     - ``retime`` (``flop_a_timing``); ``twotone`` at 0.5 C
       (``im3_ss_0c5``).
