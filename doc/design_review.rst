Design review
=============

This table keeps the faults that the design review showed in the architecture (R1 to
R16) and the cases of the second review (1 to 5), each with its fix and the test or run
that covers it now. R12 to R16 come from the review of the low-power (``lp``) latches and
the shared latch bench, and R17 to R22 from the review of the change after them (the
measured ``lp`` latches, the locked rows of gobi_cs_lp1, gobi_ef_lp1, the ladder and
gobi_column_r). R23 and R24 are faults of the clock buffer's and the comparators' benches.
The second review graded no severities. A row that nothing
covers yet says "none yet" and names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 20 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The comparator's off-side collector sits at VCC and its emitter two VBE plus
       k R I below it. VCE is 1.60 V at tap 1 and 1.71 V at tap 8 (tt), about 1.8 V
       worst case, against the 1.6 V row.
     - critical
     - gobi_cs_1 uses a cascode with its bases on VCC, not a common-mode drop. The
       input pair's VCE is held near one VBE and the outputs keep VCC-referred levels
       (docs/headroom.md).
     - Bench ``cs`` on the extracted gobi_cs_1 at taps 1 and 15 with a full-scale DC
       sweep, vdd 2.5 and 2.625 V at tt and ss. Row ``cs_vce``.
     - Met at tt and ss, 2.5 and 2.625 V (``signoff run signoff/gobi.toml``, spec row
       ``cs_vce``). The figures are in the generated tables of
       cells/gobi_cs_1/datasheet.md.
   * - R2
     - At the output's high level the EF sink sees VCC - VBE - I RE, 1.65 V at
       2.625 V (tt) and 1.70 V at ss. The clock buffer's sinks have the same case.
     - critical
     - The EF's sinks are gobi_sink_1, a tail with its base on VB_EF and an emitter
       drop of 0.58 V (tt) and 0.64 V (ss).
     - Bench ``ef`` on the extracted gobi_ef_1 with the output high at 2.625 V. Row
       ``ef_vce`` and its 1.4 V stretch.
     - Met for the EF at tt and ss, under the 1.4 V stretch too (``signoff run
       signoff/gobi.toml``). The figures are in the generated tables of
       cells/gobi_ef_1/datasheet.md. gobi_ckbuf_1's sinks (I RE 0.58 V at tt, 0.63 V at
       ss) keep VCE at 1.25 V (tt) and 1.24 V (ss) at 2.625 V on bench ``ckbuf``, under
       the stretch too (its datasheet).
   * - R3
     - A mirrored copy of one end cell lays its VEE edge on the VCC rail at one end
       of the 15-slice column and keeps the input EF on branch P at both ends.
     - high
     - Two end cells, gobi_end_top and gobi_end_bot.
     - none yet
     - gobi_end_top and gobi_end_bot are not built (pending
       ``plan:cell:gobi_end_top``, ``plan:cell:gobi_end_bot``).
   * - R4
     - At the paper's values (R_C 5 kOhm, I_2 225 uA, R_F 3.5 kOhm) the TIS input
       sits about 0.84 V below VCC and the top current switch has no VCE left. A
       comparison at values that no drawn cell has cannot run on extracted netlists.
     - high
     - The TIS-latch is redesigned for npn13G2 at 2.5 V (I_1 225 uA, I_2 750 uA,
       R_C 400 Ohm, R_F 1.26 kOhm). Every point the study compares is a drawn,
       extracted cell.
     - Bench ``tislatch`` on the extracted gobi_tislatch_1 and the headroom table in
       its datasheet. Rows ``tislatch_*``.
     - The rows are met at tt and ss (``signoff run signoff/gobi.toml``). The figures
       are in the generated tables of cells/gobi_tislatch_1/datasheet.md. The fit
       costs current (975 uA stated, against gobi_rlatch_1's 335 uA), and the
       tracking pair's base-collector junction is forward-biased beyond the 0.4 V aim
       at ss. Both are pending (``plan:design:tislatch_current``,
       ``plan:headroom:tislatch_saturation``). The study's pairs are drawn
       (gobi_rlatch_lp1 and gobi_tislatch_lp1, R12), and the study on them is pending
       (``plan:study:pairs``).
   * - R5
     - The default ``"c"`` extraction keeps no wire resistance, so ``tap_r`` and
       ``column_lsb`` would pass on the resistor body alone while a 1 x 14 um Metal1
       strap adds about 1.5 Ohm to a 5 Ohm tap. An RC bound from the extracted
       capacitor cards is 3 to 5 times too high.
     - high
     - ``parasitics = "rc"`` on gobi_tap and the columns. Node C comes from an AC run
       of the extracted latch in tracking, compared once with a hand sum.
     - Benches ``study_rc`` and ``study_rc_lp`` (gobi_slice.study_rc) for node C.
       Bench ``tap`` is not built.
     - Node C of the extracted R-latches in tracking is 28.5 fF (tt) and 31.0 fF (ss)
       for gobi_rlatch_1 and 25.7 and 28.2 fF for gobi_rlatch_lp1. The hand sum
       (wiring cards, the HBTs' operating-point capacitances, the load) is within
       1.7 %, and the wiring cards alone are a fifth to a quarter of it (docs/study.md,
       ``signoff sim signoff/gobi.toml study_rc`` and ``study_rc_lp`` at tt and ss).
       The TIS-latches' C is pending (``plan:study:tracking_c_tis``). gobi_tap and the
       columns with ``parasitics = "rc"`` are not built (pending
       ``plan:cell:gobi_tap``).
   * - R6
     - The kit gives each npn13G2 instance its own area spread, so one pair gives a
       3-sigma offset of about 9.8 mV against the 7.75 mV row (LSB/4).
     - high
     - Four npn13G2 a side in common centroid. The row stays at 7.75 mV.
     - Bench ``cs_offset`` on the extracted gobi_cs_1, 30 mismatch samples. Row
       ``cs_offset``.
     - Met at tt and ss (``signoff run signoff/gobi.toml``, spec row ``cs_offset``).
       The 3-sigma figures and the hand figure are in cells/gobi_cs_1/datasheet.md.
   * - R7
     - A cut feedback net leaves a floating base, and a clock/data swap drives the
       clock pair at data levels. Either can stop ngspice's operating point, and a
       crash is no catch.
     - medium
     - feedback_cut and clk_data_swap are planted in both latches, each with an
       ``lvs``, a ``logic`` and a ``spec:*latch_fmax`` entry (12 entries). The latch
       benches first check the hold over a 2 ns latching phase (R-latch) or the
       operating point (TIS-latch) and print 0 GHz, never an error.
     - signoff's ``faults`` check.
     - 11 of 12 caught (``signoff run signoff/gobi.toml``, check ``faults``). The
       logic entry of the TIS-latch's clk_data_swap is not, because ngspice stops at
       the first time step. It is pending as
       ``gobi:faults:tislatch_clk_data_swap_logic``, and the fault's lvs and fmax
       entries catch it.
   * - R8
     - One ``column`` bench with the ramp, power and VCE rows would run 5 to 6 times
       at 4 to 8 minutes each once the 2.625 V points are added.
     - high
     - The ramp runs only at each corner's own supply. Power and VCE run on a short
       ``column_run`` bench that carries the 2.625 V point, and CI starts the column
       first.
     - none yet
     - The column is not built (pending ``plan:cell:gobi_column_tis``).
   * - R9
     - 3 x 3 setup and hold tables on both data edges, bisected to 0.5 ps from 50 ps,
       make about 2,300 transients (31 to 58 CPU-minutes).
     - high
     - Constraint tables indexed by clock slew only, each search starting from its
       neighbour's result, with a stated bracket and step count.
     - ``gobi_slice.latch_arcs``, setup and hold by bisection, with
       tests/test_latch_arcs.py. The first clock
       slew is searched over -32 .. +32 ps in 7 steps, each next slew over its
       neighbour's result +-8 ps in 5 steps, to 0.5 ps. A bracket without the
       boundary, or steps run out, is an error.
     - Met. 122 ngspice runs a latch and corner, every task in characterise's process
       pool. The run counts and CPU time are printed by ``make`` and tabled in
       docs/ci-budget.md's runs.
   * - R10
     - One kit DRC run per abutment junction (676 junctions at 25 to 32 s) was
       feared.
     - checked, not a fault
     - None needed. signoff's abutment check lays all junctions of one cell height in
       one array and runs the deck once on it.
     - ``signoff run --only abutment``, timed in docs/ci-budget.md.
     - One DRC of the junction array.
   * - R11
     - At 5 Ohm taps the ladder alone takes 3.1 mA per branch, leaving about 0.9 mA
       per slice, and the column comes to about 79 mW against the 50 mW row.
     - medium
     - A current budget of 0.8 mA or less per slice, with the ladder at 1.6 to 3.1 mA
       per branch. The 50 mW row stays binding and stays pending with its measured
       figure while over.
     - none yet
     - ``plan:budget:column_power`` is pending. gobi_cs_1 alone is stated at 335 uA
       (its datasheet).
   * - R12
     - A schematic trial at the paper's split (330 uA, ideal tails, tt) gave 34 ps
       clock-to-Q. Scaled to 260 uA at equal swing and to ss, a TIS-latch would take
       about 57 ps against a 25 ps row and reach about 8 GHz.
     - serious
     - The ``lp`` latches bind what the column needs, fmax >= 10 GHz and clock-to-Q
       <= 30 ps. The study runs each latch type at 0.75 to 2 times its current, and a
       miss at ss stays a pending row with its figures.
     - Benches ``rlatch_lp`` and ``tislatch_lp`` on the extracted gobi_rlatch_lp1 and
       gobi_tislatch_lp1 at tt and ss. The study's current table (0.75 to 2 times) in
       docs/study.md.
     - gobi_rlatch_lp1 (250 uA) meets every binding row: clock-to-Q 20.7 ps (tt) and
       25.9 ps (ss), fmax 17.5 and 15 GHz. gobi_tislatch_lp1 (249 uA) meets swing,
       current and VCE but not speed. Resized out of saturation (R17), its clock-to-Q
       is 58 to 64 ps (tt) and 73 to 80 ps (ss) and fmax 5 GHz at both corners, worse
       than the finding expected. In the study's current table even twice its current
       (480 uA) leaves its least figure negative at ss. Both misses are pending
       (``gobi:spec:tislatch_lp_clk_q``, ``gobi:spec:tislatch_lp_fmax``). Runs:
       ``signoff sim signoff/gobi.toml rlatch_lp`` and ``tislatch_lp``, 2026-12-23,
       figures in the two datasheets.
   * - R13
     - A clock EF shared by two slices sinks 100 uA into 40 fF and falls 2.5 mV/ps,
       125 mV in a 50 ps half period, while the ckbuf rows load one slice only.
     - serious
     - One clock EF per slice, with the clock swing cut to 150 mV single-ended. Its
       sinks carry about 230 uA each for the slice's flip-flop clock pins and 8 fF of
       wiring a side (R23). The slice then draws about 1.37 mA, over its 1.08 mA share.
     - Bench ``ckbuf`` on the extracted gobi_ckbuf_1 into one slice's clock load: the
       extracted gobi_mstis_1 and gobi_msr_1, each with 8 fF of wiring a side (an
       estimate). Bench ``column_run`` is not built.
     - gobi_ckbuf_1 draws 459 uA and meets every ckbuf row at tt and ss, with a 200 mV
       swing, the worst delay 13.42 ps at ss against 15 ps and fmax 12.5 GHz at ss, both
       into gobi_mstis_1 (``signoff sim signoff/gobi.toml ckbuf``, its datasheet). The
       wiring estimate, the latches' clock levels at its output and the column budget are
       pending (``plan:ckbuf:margins``, ``plan:ckbuf:latch_clock_levels``,
       ``plan:budget:column_power``).
   * - R14
     - At 160 uA a comparator with 168 mV swing has a time constant of about 26 ps
       and misses a 25 ps row at ss, and no offset row bound it.
     - serious
     - No ``cs_lp`` or ``ef_lp`` rows were added with the latches. Their rows (delay,
       offset over 30 samples, VCE, current) were locked at the next review, with the
       currents raised to about 200 uA (R18, R19).
     - Benches ``cs_lp``, ``cs_lp_offset`` (R18) and ``ef_lp`` (R19).
     - gobi_cs_lp1 and gobi_ef_lp1 meet their rows (R18, R19).
   * - R15
     - gobi_rlatch_1 crosses Q - Q_N = 0 at 21.6 ps at ss, but each output reaches
       50 % of its own swing at 24.4 to 25.3 ps because the tracking level exceeds the
       held level. A clock-to-Q taken at the differential crossing passes a 25 ps row
       that 50 % of swing fails.
     - serious
     - The shared latch control block (benches/latch_control.inc) prints
       ``clk_q_ps`` as the later output at 50 % of its own swing, as the Liberty
       tables take it, and ``clk_q_diff_ps`` beside it, which binds nothing. A value
       over 25 ps at ss is a pending row. The fmax threshold on Q - Q_N stays,
       because a fully switched CML pair swings I R differentially, the same as its
       single-ended swing.
     - The latch benches' two figures side by side in each latch datasheet.
     - The shared bench found the case it describes. With its 2.8 um loads,
       gobi_rlatch_1 gave ``clk_q_ps`` 25.26 to 25.49 ps at ss against 25 ps, while
       ``clk_q_diff_ps`` gave 21.0 to 21.6 ps (``signoff sim signoff/gobi.toml rlatch
       --corner ss``, 2026-12-23). The loads were shortened to 2.6 um, and the row is
       met at 24.0 to 24.1 ps with the swing at 195 mV (its datasheet).
   * - R16
     - The CI estimate counted 2.1 ns column runs. Four 14 ns ramps cost about
       1,870 CPU s a pass without KLU, and benches run two or three times in CI, which
       comes to 70 to 86 minutes.
     - serious
     - KLU in the column decks (2.5 to 4 times faster, same code), a ramp of about
       4 ns (two clock cycles or more per code), and each column bench once per
       corner in a CI run.
     - none yet. The CI budget table with the column runs will cover it.
     - The column is not built (pending ``plan:cell:gobi_column_tis``).
   * - R17
     - gobi_tislatch_lp1 gives 41 / 52 ps clock-to-Q and 10 / 7.5 GHz (tt / ss) at
       250 uA, with its tracking pair at VBC 0.59 V at ss. A schematic sweep at 250 uA
       found nothing under about 42 ps, and about 64 ps with every VBC <= 0.4 V.
     - serious
     - The study compares only latches whose every HBT keeps VBC <= 0.4 V at ss and
       still runs the paper's figure of merit. gobi_column_r gets the same column rows
       as gobi_column_tis (``column_r_*``, locked).
     - The study's qualification and pairs tables in docs/study.md, computed from the
       runs' largest VBC at ss (benches ``study_*``). Bench ``tislatch_lp``'s headroom
       table in the cell's datasheet.
     - gobi_tislatch_lp1 was resized (I_1 52 uA, R_C 1.25 kOhm, R_F 5.7 kOhm): its
       largest VBC is +0.391 V at ss 2.625 V, and clock-to-Q went to 58 to 80 ps
       (pending ``gobi:spec:tislatch_lp_clk_q``). Both pairs qualify and are compared,
       and the R-latch scores more than twice the TIS-latch in each (``signoff sim
       signoff/gobi.toml study_tislatch_lp``, ``study_rlatch_lp`` and ``study_rlatch``
       at tt and ss). gobi_tislatch_1 (+0.424 V) does not qualify. The ``column_r_*``
       rows are pending with gobi_column_r.
   * - R18
     - gobi_cs_lp1 at 160 uA (120 uA tail, 20 uA bleeds, 1.33 kOhm) gives 30.1 ps on
       the schematic at ss and about 37 ps drawn, against the 30 ps row.
     - serious
     - ``cs_lp_current`` <= 210 uA (about 200 uA), the delay row kept.
     - Benches ``cs_lp`` and ``cs_lp_offset`` on the extracted gobi_cs_lp1, with an
       extracted gobi_rlatch_lp1 as load. Rows ``cs_lp_*``.
     - Met at tt and ss: 204 uA (tt), delay 23.7 ps (tt) and 29.3 ps (ss) against
       30 ps, offset 5.4 mV at 3 sigma (tt), swing 164 mV (``signoff sim
       signoff/gobi.toml cs_lp`` and ``cs_lp_offset``, its datasheet). The delay at
       ss has 0.7 ps to spare.
   * - R19
     - gobi_ef_lp1 with two sinks of 80 uA falls in 23 ps for a 170 mV input and
       33 ps for 250 mV on the schematic at ss (25 to 36 ps drawn), against 25 ps into
       20 fF. With R18 a slice draws about 1.15 mA and the column about 52 mW.
     - serious
     - ``ef_lp_current`` <= 210 uA (two sinks of about 100 uA), the delay row kept.
       The latches come down to about 220 uA each, or the column power row stays a
       listed miss with its figures.
     - Bench ``ef_lp`` on the extracted gobi_ef_lp1 into 20 fF and an npn13G2 pair for
       the encoder input. Bench ``column_run`` is not built.
     - gobi_ef_lp1 (two sinks, 207 uA) meets its rows at tt and ss, the worst delay
       22.1 ps at ss with inputs of up to 210 mV (``signoff sim signoff/gobi.toml
       ef_lp``, its datasheet). A wider input is slower (pending
       ``plan:ef_lp:input_swing``), and the slice comes to about 1.15 mA (pending
       ``plan:budget:column_power``).
   * - R20
     - A resistor reference from VCC (VB 0.982 V at tt, 0.955 V at ss, rppd 1.108 times
       higher at ss) gives I_ss / I_tt = 0.844, outside ``bias_tail``'s 10 %.
     - serious
     - gobi_bias takes its current from a reference that moves less between the corners
       (a delta-VBE cell moves about +7.5 %), with start-up shown from a supply ramp.
     - none yet. Bench ``bias`` at tt and ss will cover it.
     - gobi_bias is not built (pending ``plan:cell:gobi_bias``).
   * - R21
     - rsil is 1.32 times higher at ss, so a fixed ladder current moves V_LSB = 2 R I
       from 31 to 40.9 mV, outside 28 to 34 mV.
     - serious
     - The end cells' sinks take their current from a reference built on rsil
       (I = V / R_rsil, 29.0 mV at ss by hand). ``tap_r`` is stated at the kit's figure
       of each corner.
     - none yet. Bench ``ladder`` at tt and ss will cover it.
     - The end cells and gobi_tap are not built (pending ``plan:cell:gobi_end_top``,
       ``plan:cell:gobi_end_bot``, ``plan:cell:gobi_tap`` and the ``ladder_*`` rows).
   * - R22
     - gobi_cs_1's IN pin is 35 fF (tt) and 38 fF (ss) in its Liberty, so R C is 350 to
       506 fs against the 100 fs stretch row. A slice's tap pair delay varies by
       24.5 R C along the column, 8.6 ps (tt) and 12.4 ps (ss).
     - medium
     - ``tap_rc`` stays a listed stretch miss with its figures. The ENOB cost is
       restated at the measured C, and the ENOB model (a later release) carries it.
     - The comparators' input capacitance in the generated Liberty tables of
       cells/gobi_cs_1/datasheet.md (35.06 fF at tt, 38.36 fF at ss) and
       cells/gobi_cs_lp1/datasheet.md (34.99 fF, 38.26 fF). Bench ``tap`` is not
       built.
     - Pending as ``plan:stretch:tap_rc`` with the hand figures, and
       ``plan:release:enob_model``.
   * - R23
     - Bench ``ckbuf`` loaded two bare latches (12 to 14 fF a clock pin); the
       flip-flops carry 18 to 29 fF, and 120 uA sinks missed both rows.
     - serious
     - 230 uA sinks; flip-flop loads.
     - ``ckbuf_delay``, ``ckbuf_fmax``.
     - Met (its datasheet).
   * - R24
     - At tap 15 the ladder gives IN 167 Ohm and IN_N 27 Ohm; both comparators then
       miss their delay rows at ss. Benches ``cs`` and ``cs_lp`` use ideal sources.
     - serious
     - none yet
     - none yet
     - Pending (``plan:cs:end_tap_source``).
   * - Case 1
     - One VB line cannot give the EF sinks a larger emitter drop. An npn13G2
       follower with its base at VCC, sunk by gobi_tail_1 on the tails' own VB at
       2.625 V, leaves the sink a VCE of 1.641 V at tt and 1.667 V at ss (ngspice,
       2026-12-22), above the 1.6 V row.
     - not graded
     - Every row cell carries a second Metal3 bias track, VB_EF, beside VB.
       gobi_ef_1's sinks are gobi_sink_1 on VB_EF (0.58 V emitter drop at tt).
     - tests/test_review_cases.py for the failing case. Bench ``ef`` keeps the sinks'
       VCE under the 1.4 V stretch at 2.625 V (design review R2).
     - Held. Met for gobi_ef_1 and gobi_ckbuf_1, whose sinks are on VB_EF (the
       generated tables of their datasheets). gobi_bias's second output is not built,
       and the rule is in its pending row (``plan:case1:sink_bias``).
   * - Case 2
     - The column bench forces the taps it should measure.
     - not graded
     - Bench ``column`` takes ``lsb_mv`` and the bubble count with the tap ports
       unforced and the ramp on the column's input followers.
     - none yet
     - Held, by reading. The column is not built, so nothing was simulated
       (pending ``plan:case2:column_unforced``).
   * - Case 3
     - A column that never switches has zero bubbles.
     - not graded
     - The bubble count takes each missing code, backward step or invalid level over
       a full-scale ramp that must give codes 0 to 15 in order, and is tested with a
       stuck column.
     - none yet
     - Held, by reading. The column is not built (pending ``plan:case3:column_codes``).
   * - Case 4
     - The comparator's output level takes away the master latch's clock-pair
       headroom.
     - not graded
     - gobi_cs_1 was built with a cascode in place of a common-mode drop, so its
       outputs are VCC-referred. The cs bench's extracted runs give a high level of
       about VCC - 30 mV (the bleed current in the load) and a low level about 170 mV
       below it.
     - Row ``cs_out_level`` holds the high level within 50 mV of VCC at tt and ss.
       Benches ``rlatch`` and ``tislatch`` run every latch row twice, with data at the
       comparator's levels (VCC - 30 mV and VCC - 200 mV) and at the latch type's own
       output levels. rlatch prints each figure for both, and tislatch prints the
       lower fmax of the two and every other figure for both (the decks' headers).
     - Held for a common-mode-drop comparator. ``cs_out_level`` was 32 to 34 mV in
       the run of 2026-12-22 (``signoff run signoff/gobi.toml --only spec``). The
       master-slave benches ``msr`` and ``mstis`` run both passes on the shared latch
       control block, with data at the comparator's levels and at the flip-flop's own,
       and gobi_msr_1 meets every binding row in both (its datasheet).
   * - Case 5
     - gobi_bias is never measured driving the column.
     - not graded
     - gobi_bias sits in the column and every column bench runs from its reference
       input. ``bias_tail`` is taken with the full column's base-current load on VB.
     - none yet
     - Held, by reading. gobi_bias is not built (pending ``plan:case5:bias_load``).
