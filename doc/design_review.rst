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
       ``make floor``; the ``model_agreement`` goal (pending until the model
       is built)
   * - R2
     - A 256-code INL sweep pulses the LO 256 times per sample and overruns
       the 30-minute run limit and the CPU budget.
     - high
     - INL is built by superposition from 21 states per sample, and codes
       64, 127, 128 and 191 are measured directly with the superposition
       error printed. The full sweep is a make target.
     - ``inl`` (``inl_lsb``, ``superposition_error_lsb``);
       ``make inl-sweep``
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
     - The leakage bench measures code 128 first, after 30 ns of running LO,
       and only then steps to full scale. The board's DC feed is damped so
       the fixture settles to 1% within 30 ns after a step.
     - ``leakage``; ``fixture`` (``settle_ns``, row ``fixture_settle``)
   * - R5
     - Switch drivers crossing at 70% of VDD leave both switches off at
       ss_cold, and the common node collapses twice per LO period.
     - medium
     - The switch drivers cross high, above the switch source by VT and the
       half-current overdrive.
     - ``fullscale`` prints ``common_dip_mv`` at each corner; the ``cell``
       block bench prints ``sp_cross_v``
   * - R6
     - INL slots that are not whole CLK periods, and that ignore the logic's
       two-register latency, load the old code in some slots.
     - medium
     - Each INL slot is four CLK periods, and the LO pulse comes 1 ns after
       the slot's code reaches the cells' D. Windows are timed from D.
     - ``inl``; the logic testbench checks the two-cycle latency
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
       rows name, and a run over 30 minutes gets its own minutes.
     - the CI log's run times, given with each landing
   * - R9
     - The benches give the logic a 10 ps output delay at every corner. The
       routed logic's CLK-to-output delay moves by more than the cells'
       1.24 ns data window between the slow and fast corners, so on silicon
       D can change after an LO falling edge and a cell holds one polarity
       for a whole LO period.
     - high
     - One CLK-to-LO_IN phase holds at every corner, and the flow is
       constrained with the output window that phase leaves. The flow shows
       the spread (2.2 ns at the slow corner against 0.6 ns at the fast one),
       so the row stays unmet until the output register is clocked from the
       LO side of the chip.
     - ``flow`` (``setup_slack_ns``, ``hold_slack_ns``); listed in
       ``signoff/pending``
   * - R10
     - With the two-tone code phase of 0.12 the stimulus's own product is at
       -81.8 dBc, so a 1 ps skew between binary and unary cells (-78.6 dBc)
       breaks the model's 2 dB agreement, which only extraction would show.
     - medium
     - The twotone bench (and the model, when built) use code phase 0, whose
       own product of -48.8 dBc meets both IM3 rows. Binary-to-unary skew
       joins the budget of unseen terms. The binary cells still switch 43 to
       70 ps early, which is listed as open.
     - ``twotone`` (``im3_dbc`` beside ``stimulus_im3_dbc``); the ``cell``
       block bench prints ``skew_bin_unary_ps``; ``binary_skew`` in
       ``signoff/pending``
