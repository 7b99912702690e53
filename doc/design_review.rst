Design review findings
======================

This table follows the findings on the plan of volinv_betaref. Each row gives the failing case, how much
it matters, the fix in the design or the reason for none, and the test or run that covers it. Where the
covering part is not built yet, the row of ``signoff/pending`` that stands in for it is named.

Severity is *high* where the finding would let a failing part pass sign-off, *medium* where it voids a
run or a figure, and *low* where it costs time only.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - R1
     - The op bench read I(S3) from a device probe, which is an ngspice error on the extracted netlist
       because signoff renumbers its devices. The op run is then void, and startup_leg_off and
       supply_current fail for the wrong reason.
     - medium
     - S3's drain is the port VDD_START. The op bench feeds it through the 0 V source ``vstart`` and reads
       ``i(vstart)``. startup_leg_pct is listed in the bench's ``as_printed``.
     - ``signoff run signoff/betaref.toml`` in .ci/run prints startup_leg_pct for all 135 runs of
       startup_leg_off (15 corners, three temperatures, three supplies) on the netlist extracted from the
       layout, with no bench error.
   * - R2
     - A bench that trims at its own temperature reads a part that does not exist, since the part keeps its
       27 C code. The start-up leg, the line sensitivity and the supply current then look better than they
       are at -40 C and 125 C.
     - high
     - Every deck takes its code from ``benches/trim_search.inc``, which searches at 27 C and 3.3 V and
       then returns to the run's own temperature and supply. The R* bound in ``volinv.betaref.size`` uses Iout at
       the 27 C code over -40 to 125 C.
     - ``tests/test_benches.py::test_op_keeps_the_27_c_code_of_the_trim_run`` (op at -40 C and 125 C
       against trim at 27 C, schematic netlist, tt),
       ``test_line_at_minus_40_c_keeps_the_27_c_code_of_the_trim_run`` and
       ``test_search_runs_at_27_c_whatever_the_run_temperature``. The line, startup and drift benches take
       their code from the same search.
   * - R3
     - ``reset`` restores the deck's temperature, so a search that resets before every code runs at the
       run's temperature instead of 27 C.
     - high
     - The search never resets. It sets the codes with ``alter`` on the five trim sources, sets
       ``option temp=27`` once, and restores the temperature it read from the bench-only ``temper``
       source at the end.
     - Same tests as R2.
   * - R4
     - A fit of log(ID) leaves the predicted gm/ID 8 % low at IF 10 and 14 % low at IF 40.
     - medium
     - ``volinv.fit`` fits gm/ID against ID: n from the weak-inversion plateau and Ispec over IF 1 to 100.
     - ``tests/test_fit.py::test_case_prediction_within_limit`` holds a saved tt sweep at L 4 um
       (tests/cases) to 5 % at IF 10 and 40. ``make fit`` runs the same check on all 180 fits (both devices,
       five corners, three temperatures, L 0.4 or 0.45 to 8 um) and lists 28 misses in
       ``doc/fit_report.md``. 27 lie at L 0.4 to 0.5 um (worst -8.84 % at IF 10, nMOS ss 125 C), where only
       the trim switches are drawn and they run in triode. One lies at the drawn L 8 um, +5.03 % at IF 10 for
       the nMOS at ff -40 C. Both stand in pending row ``volinv:fit:gm_id_check``, which
       ``test_design_length_misses_have_pending_rows`` keeps in step with the report.
   * - R5
     - The 15 % prediction check fails on every ON switch, OFF switch and on S3, none of which is in
       saturation.
     - medium
     - The check covers devices in saturation only. ON switches are held to their predicted Ron and S3 to
       its leakage bound.
     - ``tests/test_predict.py::test_switch_with_a_few_millivolts_is_triode`` feeds a switch at VDS 3 mV
       and gets the triode class. ``make predict`` (``doc/prediction_report.md``, regenerated at commit
       61cb0e7 for the compact floorplan's design record) runs the schematic netlist at five corners and
       three temperatures. M1 to M4, MO and S1 are in saturation at all 15. M1 to M4 and MO lie within
       15 % (worst +9.2 %, gm of M2 at ff -40 C). S1 misses its IF at -40 C at all five corners, +15.3 to
       +15.9 % (worst at ff), because S1 carries 8 to 9 % less than s times Iout in ngspice and the
       predicted Ibias at -40 C is 5 % above ngspice's. S3 stays below 1e-6 % of Iout. Every ON switch
       misses its Ron, 30 to 43 % below ngspice. ``test_ron_gap_grows_with_the_gate_voltage`` shows the
       cause on a 10u/0.45u switch at tt 27 C: the gap is -7 % at a 1.3 V gate and -37 % at 3.3 V, which
       the charge-based model without mobility reduction or series resistance cannot follow. The sizing
       therefore takes the switch width from an ngspice Ron
       (``tests/test_simcheck.py::test_switch_ron_against_a_drain_sweep``). The misses stand in ``signoff/pending`` as
       ``volinv:predict:*`` rows. With M1 and M2 at IF 1 (R7), ``make predict`` at the commit that adopts it
       gives 48: 15 of S1, which R* drawn for its bound at ff, 125 C and 3.6 V holds in triode, and 33 of
       the switches.
   * - R6
     - A trim switch cut to a tenth of its width leaves both trim rows passing.
     - high
     - The trim bench prints step_max_pct and the locked row trim_step holds it to 3 %. The switches are
       binary-weighted (SWi has 2^i times the Ron of SW0), so Ron only offsets Rs and a wrong switch shows
       as a step error.
     - ``tests/test_benches.py`` checks the step figure on a stand-in block. The [[fault]] entry
       ``tests/faults/switch_tenth.patch`` cuts SW0 to a tenth of its width and must fail spec trim_step
       in signoff's faults check. The clean design's largest step is 2.829 % at ss_bcs after extraction
       (.ci/run of commit 65c5efb).
   * - R7
     - At a fixed code Iout moved by about -14 % at -40 C and +31 % at 125 C, and the supply current at
       125 C reached 82.9 uA.
     - medium
     - Fixed by the third attempt of ``make temperature-study`` (``doc/temperature_study.md``). Attempt 1,
       53 % of the fixed Rs in rsil, left the largest trim step at 3.04 % with ss_bcs at code 0. Attempt 2,
       every piece of Rs 53 % in rsil with the ladder re-sized for the wider spread of the mix, cut the
       drift to +2.7 % but put the largest step at 3.59 %. Attempt 3 runs M1 and M2 at IF 1, which lowers
       the loop's own drift (+23.5 % at 125 C to first order) and the slope of Iout against Rs (1.50 against
       1.69), and draws every piece 49 % in rsil. On the schematic its drift is +2.3 % and its largest step
       2.687 %, so the sizing adopts it. The sizing report gives the first-order drift of each candidate,
       within 0.3 points of the drift bench at tt_typ.
     - The signoff run of the adopted design on its extracted netlist (working tree before the commit that
       adopts it, Magic extraction) met every binding row, trimmed_drift at +2.14 to +2.99 % and
       supply_current_over_temp at 64.2 uA. Magic's resistor bodies, nodes that only capacitors touch, are now
       folded into their neighbours, because they left the operating point singular.
   * - R8
     - A fault that changes the design record was judged on a stale extracted netlist.
     - high
     - ``extracted`` will always name ``build/pex/volinv_betaref.spice``, and every fault's build remakes the
       views it touches.
     - ``make pex`` remakes write and layout, then extracts with klayout-pex (2.5D) and with
       ``pex/extract.tcl`` in Magic, and writes ``build/pex/volinv_betaref.spice`` and
       ``build/pex/extractor.txt``. Every fault that patches the design record builds with ``make pex``. The
       two layout faults build with ``make layout``, because ``make pex`` stops on the shorted segment
       and both lvs and the rule script read the layout alone. Tests:
       ``tests/test_faults.py::test_patch_kind_sets_build_and_check`` (the build and the catching check
       of each kind of patch),
       ``tests/test_pex.py::test_a_failed_extraction_leaves_no_stale_netlist``,
       ``test_magic_extracts_when_klayout_pex_is_unavailable`` (the Magic path with every device of the
       schematic), ``test_klayout_pex_needs_half_of_magic`` and ``test_a_lost_finger_or_device_is_found``.
       The faults still to be planted stand in pending rows ``volinv:fault:*``.
   * - R9
     - pytest running the planted faults a second time costs 8 to 10 minutes on 2 cores.
     - low
     - Faults are [[fault]] entries of the signoff configuration only.
     - The five planted faults (``tests/faults/m3_half.patch``, ``rstar_half.patch``,
       ``switch_tenth.patch``, ``rs_segment_short.patch`` and ``guard_ring_deleted.patch``) are [[fault]]
       entries run by signoff alone. ``tests/test_faults.py`` only checks that each patch says what it is,
       still applies, and names the build and check that suit it. The fault that holds S3 off is still to
       be planted (pending row ``volinv:fault:startup_stuck``).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - C1
     - A mismatch trim search that resets before every code could measure a new random chip at each code
       and keep the best of 32.
     - high
     - The search never resets, so all 32 codes see the same sample. With ``.option seed`` set, a reset
       kept the same draw in ngspice 45 on the kit's mismatch models, so the case does not arise here
       either way.
     - ``tests/test_benches.py::test_mismatch_sample_keeps_its_draw_through_the_search`` measures the
       chosen code again after the search and after a reset in one sample, and checks that another seed
       gives another chip.
   * - C2
     - A startup bench that takes its final value from the end of the transient passes a reference that
       never starts (Iout ends near 1 nA) or one still rising when the run stops.
     - high
     - The startup bench must take the final value from an op at the same code, temperature and supply,
       and fail unless the transient ends within 1 % of it. A planted fault must hold S3 off.
     - ``benches/startup.sp`` takes the final value from an op after the search and prints t90_us only
       when the transient ends within 1 % of it. ``tests/test_benches.py::test_startup_prints_no_t90_past_its_settle_limit``
       moves the limit to just below and just above the run's own settling error. The fault that holds S3
       off is the pending row ``volinv:fault:startup_stuck``.

Findings of the first review of the built block
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - R10
     - The drain current used the ln^2(1 + exp(...)) interpolation and gm/ID the charge-based one. They
       part by about 12 % in gm/ID at IF 10, so the EKV Rs came out 19 % below ngspice, and the gate
       voltage of the fit drifted by up to 30 mV between IF 1 and 40.
     - medium
     - ``volinv.ekv`` uses the charge-based relations only (IF = q^2 + q, v = 2*q + ln(q),
       gm/ID = 1/(n*UT*(q + 1)) and their inverses). The fit takes VT0 by least squares over IF 1 to 100
       with the same relation. The sizing takes Rs from the fitted Ispec of M1 and M2 and uses it where it
       lies within 5 % of the Rs that gives 10 uA in ngspice. Otherwise it keeps the centring run and splits
       the gap into its causes, one term at a time from the operating point at the ngspice Rs. The R* bound is
       swept in ngspice at the condition that sets it and held to 15 %.
     - ``tests/test_ekv.py::test_rs_ekv_hand_value`` (7.057*UT/Ibias to 0.5 %),
       ``tests/test_fit.py::test_synthetic_sweeps_give_kp_and_vt0`` (a synthetic curve fitted back),
       ``tests/test_fit.py::test_case_gate_voltage_against_the_sweep`` (tt, L 4 um, IF 10), and in
       ``tests/test_simcheck.py`` the R* limit on both sides, the garbled, short, missing and failed sweeps,
       the Rs choice on both sides of 5 % and the hand checks of each term of the split. Two second
       simulations hold the ngspice figures:
       ``tests/test_simcheck.py::test_operating_point_at_the_ngspice_rs_gives_iout`` and
       ``tests/test_size.py::test_rstar_in_ngspice_holds_s3_at_its_share_in_the_block`` (the drawn block,
       trimmed at tt_typ, with R* redrawn in rhigh at the ngspice value, gives I(S3) at 1.0 % of Iout). The runs are
       ``make fit`` and ``make size``: the EKV Rs is 18.25 kOhm against 19.75 kOhm in ngspice (-7.6 %, so the
       centring run stays, pending row ``volinv:sizing:rs_ekv``), and the EKV R* bound is 669 kOhm against
       754 kOhm in ngspice at ff, 27 C and 3.6 V, the condition that sets it over every MOS corner
       (-11.2 %, within 15 %; ``doc/sizing_report.md`` as committed at commit 61cb0e7). With M1 and M2 at IF 1 (R7), ``make size`` at the commit that adopts it gives
       an EKV Rs of 7.28 kOhm against 8.34 kOhm (-12.7 %), and an R* bound set at ff, 125 C and 3.6 V, 879 kOhm
       against 928 kOhm in ngspice (-5.3 %). The second simulation now draws R* for its value at that
       temperature, since rhigh falls by 22 % from 27 to 125 C.
   * - R11
     - The block was a 410 x 32 um strip, because M3 and M4 were 45 fingers in one row. It could not sit
       beside the OTA without a long idle edge, and M3:M4 were matched along one axis only.
     - low
     - M3 and M4 are 20 units of one finger (W 21.08 um, L 8 um) in two rows of ten, DAABAAAABAAD in
       each, so both share one centroid in x and y; M1:M2 are A B B A with dummies; the nMOS devices sit in
       p-tap rings and M3:M4 in an n-well with an n-tap ring; Rs and R* are folded beside the devices. The
       layout is 144.32 x 81.18 um (11716 um2, width over height 1.78, in the signoff run of .ci/run at
       commit 292c4e5). A goal of the signoff configuration holds width over height at 2, from two stretch
       rows that record the width and the height. With M1 and M2 at IF 1 (R7), M1:M2 are two rows of D A B B A D and the
       layout is 238.82 x 119.78 um (28606 um2, width over height 1.99), in the signoff run of the working
       tree before the commit that adopts it.
     - ``tests/test_layout.py::test_pmos_rows``, ``test_pair_centroids_agree`` (M3:M4 and M1:M2 read
       from the GDS, within one grid step), ``test_centroid_of_unequal_rows`` and
       ``test_centroid_miss_fails`` (unequal rows in both orders), ``test_centroid_one_grid_step`` (one
       step passes, one and a half fail), ``test_pmos_dummies_are_unit_sized`` and
       ``test_units_share_orientation``; signoff's goal ``aspect``.

Findings of the repair review
-----------------------------

Found by running the flow as a new user would, on a fresh clone with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - R16
     - The EKV table was read only at a fitted (device, corner, temperature, L), so no length or
       temperature between the fitted rows could be sized or predicted. The OTA's lengths come from Rout
       and Ua and fall between rows.
     - medium
     - ``EkvTable.lookup`` returns a fitted row where there is one and otherwise interpolates between the
       neighbouring rows, linearly in temperature and in log L. n, VT0 and the residual are interpolated
       linearly, Ispec and Ua in log, and kp follows from Ispec, n and UT at the point. A point outside the
       fitted ranges, a missing corner or a missing device stops with the table, the point and the fit
       command that adds it. The sizing and the prediction check both call this lookup.
     - ``tests/test_fit.py::test_lookup_between_rows_against_ngspice`` (sg13_hv_nmos and sg13_hv_pmos at
       tt, 75 C, L 0.7 and 3 um, none of them a fitted row: VGS and gm/ID at IF 10 and 40 against an
       ngspice sweep of the same device, within 15 %), ``test_lookup_between_lengths_is_log_l`` and
       ``test_lookup_between_temperatures_is_linear`` (hand values, rows in both orders),
       ``test_lookup_on_a_fitted_row_is_the_row``, ``test_lookup_past_each_end_fails`` (L just below and
       above the fitted range of each device, and 0.1 C past each temperature end),
       ``test_lookup_without_the_corner_or_device_fails`` and
       ``test_lookup_with_a_length_missing_at_one_temperature_fails``.
   * - R17
     - ``volinv fit`` with its default options (tt, 27 C) wrote its 12 rows over the 180-row table and
       exited 0. The lookup's own error advised the same command, and ``make size`` failed next.
     - medium
     - A fit merges its rows into the table named by ``--out``. Only rows of the same key are replaced,
       every other line is kept as it was, and a comment line names the merging command. The table is
       written to a temporary file and renamed. A garbled table is refused rather than rewritten. The
       lookup's error names a fit command, which can no longer lose rows.
     - ``tests/test_fit.py::test_one_case_fit_keeps_every_other_row`` (an ngspice fit of one case into a
       copy of the committed table), ``test_new_case_is_added_in_order``,
       ``test_fit_that_fails_midway_leaves_the_table``, ``test_interrupted_write_leaves_the_table``,
       ``test_fit_into_a_garbled_table_fails`` and ``test_full_fit_writes_the_table_afresh``.
   * - R18
     - A trim code above 31 in ``data/trim/codes.csv`` was accepted. Code 40 became code 8 in
       ``benches/mc.sp``, whose header still said 40, and the CACE template was rewritten with it. A code
       of -1 or a garbled one ended in a Python traceback from ``volinv benches`` and
       ``volinv characterize``.
     - medium
     - Every reader of the table takes the largest code from the TRIM pins of the design record and checks
       each row (the code from 0 to the largest, codes_below equal to the code, and the code plus
       codes_above equal to the largest). A bad row stops the bench writer, the CACE writer, the xschem
       writer, the characterisation and the summary with one line that names the file, the line and the
       value, and nothing is written.
     - ``tests/test_trim.py::test_codes_at_the_ends_of_the_range_load`` (31 and 0),
       ``test_bad_code_fails_with_one_line`` (32, -1, a garbled code and wrong counts),
       ``test_bad_code_of_another_corner_fails``, ``test_largest_code_is_the_callers``;
       ``tests/test_benches.py::test_bad_trim_code_fails_and_writes_no_deck`` and
       ``test_bad_trim_code_fails_as_a_command`` (no traceback, one line, files unchanged),
       ``test_code_count_comes_from_the_record``;
       ``tests/test_characterize.py::test_bad_trim_code_fails_and_writes_no_cace_files`` and
       ``test_bad_trim_code_fails_before_any_run``; ``tests/test_write.py::test_bad_trim_table_leaves_every_view``.
   * - R19
     - ``make write RECORD=...`` ignored RECORD and rewrote the views from ``designs/betaref.toml``.
     - medium
     - Every target that reads a record passes ``RECORD`` on (write, fit, size, predict, trim, benches,
       cace, characterize, layout, layout-rules, lvs-klayout, temperature-study and the summary).
     - ``tests/test_make.py::test_every_step_reads_the_record_given`` (``make -n`` of each target with
       ``RECORD=x.toml`` names x.toml and not the default).
   * - R20
     - ``make design`` ended on the prediction check's last line with no summary. ``make install``
       installed into whichever python3 came first, ran pip before it checked the tools and the kit, and
       said nothing of its two venvs. The Makefile and README named one machine's own Python 3.12 folder,
       and WORKERS was 2 whatever the machine had.
     - low
     - ``make design`` ends with ``volinv summary``: Iout at tt_typ, Rs, the R* bound and the drawn R*,
       the area, the number of prediction misses and the path of every report. ``make install`` checks the
       tools and the kit first, names the Python it installs into, finds Python 3.12 from ``PYTHON312``,
       then ``python3.12`` on the PATH, then pyenv, and ends with a line for each venv. WORKERS and every
       ``--workers`` default to the core count, and generated files name their command without it.
     - ``tests/test_make.py::test_design_ends_with_the_summary``,
       ``test_install_checks_tools_and_kit_before_pip``, ``test_install_stops_on_a_missing_tool_before_pip``,
       ``test_install_goes_on_without_python312``, the finder cases from ``test_python312_set_wins`` to
       ``test_no_python312_is_said``, ``test_workers_default_to_the_core_count`` and
       ``test_no_file_names_a_machine_folder``; ``tests/test_summary.py::test_figures_of_the_committed_files``
       (figures worked out in the test from the same files) and ``test_missing_or_garbled_input_fails``.

Findings on the OTA plan and the release views
----------------------------------------------

These rows follow the review of the OTA plan, in which an OTA of the reviewer's own sizing was run in
ngspice with an ideal bias that followed the reference's swing over temperature.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - R12
     - Ua is fitted at a drain of 1.65 V, but in the OTA M2 sits at VSD = VSG and M4 at VDS = VCM, where gds
       is higher than the table's. A sizer that takes the gain from the table alone lands about 2 dB high
       and misses 40 dB at every corner.
     - medium
     - ``volinv.ota5t.size`` runs one ngspice operating point of the sized OTA per pass, as a follower at
       1.2 V with the reference's schematic feeding IBIAS, and divides the table's Ua of M4 and M2 by the
       ratio of the op's gds to the table's before the next pass. ``make size BLOCK=ota5t`` found 1.17 for
       M4 and 1.70 for M2 (``doc/ota5t_sizing_report.md``). The table alone put the worst gain at 38.5 dB
       in the first pass. The design keeps 41.0 dB at its worst corner, fs_bcs at 125 C.
     - ``tests/test_size_ota5t.py::test_hand_calculation_against_an_operating_point`` gives 41.83 dB from
       the sizer against 42.16 dB from the op's gm and gds at tt 27 C, within 1 dB.
       ``test_ua_scale_lengthens_the_pair`` checks that a doubled nMOS gds lengthens L1,2 = L4 by 1.5 times
       in the example's chain. ``tests/test_benches_ota5t.py::test_ac_bench_against_the_sizing`` holds the
       sizer's gain at tt 27 C to the ac bench within 1 dB (41.82 dB against 42.14 dB).
   * - R13
     - The plan checked gain, GBW and phase margin only. The margin moves from 87.4 to 85.0 degrees when
       the mirror pole halves, so a factor-2 error in that pole passes, and the fitted table holds no
       capacitance.
     - medium
     - The ac bench prints fp2_mhz, where the phase of v(N1)/v(INP) has fallen 45 degrees. The sizer takes
       the capacitance at N1 from the operating point (M3 with its gate and drain joined, M4's gate and M1's
       drain, from cgg, cdd and their cross terms, the overlaps and the junctions) and the capacitance at OUT
       from CL and the drains of M2 and M4. Much of M1's drain charge follows its gate (cdg), so INP drives
       N1 through 27 fF as well, a right-half-plane zero that the example leaves out. At tt 27 C the sizer
       gives the mirror pole at 345 MHz and that zero at 518 MHz, so v(N1)/v(INP) lags 45 degrees at
       173 MHz, against 171 MHz on the ac bench. The phase margin adds the mirror's zero at twice its pole
       and the pair's zero to the example's formula (87.8 against 87.5 degrees on the bench).
     - ``tests/test_benches_ota5t.py::test_ac_bench_against_the_sizing`` (fp2 within 30 %),
       ``test_bench_on_a_stand_in_of_known_poles`` (a stand-in with its N1 pole at 1 GHz and at 100 MHz gives
       fp2 within 1 %), ``tests/test_size_ota5t.py::test_phase_margin_of_the_review`` (87.4 and 85.0 degrees
       at 195 and 98 MHz), ``test_lag_of_a_pole_and_a_zero``, ``test_pair_zero_lowers_the_margin`` and
       ``test_worst_is_the_least_in_both_orders`` (the phase margin with unequal poles).
   * - R14
     - OBS made from the merged metal of each routing layer covers every pin on its layer. A router then
       finds no access point, and signoff's lef check passes it.
     - low
     - ``volinv.lef`` (``make lef``) writes OBS as the merged metal of each routing layer less every pin
       grown by one spacing of its layer (M1.b and Mn.b, read from the kit's DRC deck), with the vias whole.
       It fails on a pin that a router can reach neither from the cell's edge nor from the layer above, on a
       port label on no metal and on a port with no label. Every pin of volinv_betaref is a Metal1 stub at
       the edge, and no Metal2 lies over any of them.
     - ``tests/test_lef.py`` (a small layout with one pin reached from the edge only and one from above
       only, cases just past each spacing and landing width, and the same pin checks on the committed
       ``lef/volinv_betaref.lef``); signoff's lef check and its rebuilt check of the committed LEF against
       the one built in the run.
   * - R15
     - A Verilog-A module with absdelay() compiles in openvaf, but ngspice 45 crashes on it.
     - low
     - The start-up of ``veriloga/volinv_betaref.va`` is a first-order lag written with ddt() on an
       internal node, its time constant fitted by ``volinv.betaref.veriloga`` to the t90 of the startup
       bench at tt_typ. absdelay() does not appear in the model or its template.
     - ``tests/test_veriloga.py``: the model's t90 against the startup bench within 3 % (8.678 us against
       8.678 us), a lag halved or doubled falls outside it, absdelay() is absent, and Iout and the supply
       current against the transistor level (worst -0.22 % and -0.49 %).

Characterisation paths
----------------------

The characterisation runs through CACE, or through plain ngspice where CACE cannot start, and its report
names the path. ``tests/test_characterize.py::test_cace_and_plain_ngspice_agree_at_tt_typ`` runs both
paths on the trim and op decks at tt_typ, 27 C and 3.3 V and holds them to 0.1 %.
``test_plain_path_runs_when_cace_is_unavailable`` runs the plain path with CACE removed and checks that the
report says so. In .ci/run the CACE path is required, and its trim_accuracy figure at tt_typ is held to
0.02 of signoff's figure on the extracted netlist (``--compare-signoff``), because extraction adds
capacitance only and a DC figure then moves by the solver's tolerance alone.

Layout rules
------------

``make layout-rules`` runs ``volinv/layout_rules.py`` in KLayout on the built GDS and the design record, with
the matched pairs of the block (M1:M2 and M3:M4 for volinv_betaref) that the command line passes it.
It prints one line per rule with the worst value and its place, and exits with 1 on a violation and 2 on
an input it cannot read (a missing or garbled GDS, a missing cell, a required layer with no shape, or a
record field missing). The table gives the rules and the worst values that the script printed on
volinv_betaref in the .ci/run of commit 9dac5a0, on a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 18 42 14

   * - rule
     - what is measured
     - volinv_betaref
   * - guard ring
     - every MOS device, and each matched pair with its dummies, lies in the holes of one closed ring of
       its own tap (p+ active outside the n-well for nMOS, n+ active inside it for pMOS); the value is
       the narrowest ring
     - 0.500 um, all 10 groups closed
   * - common centroid
     - the area centroids of M1 and M2, and of M3 and M4, within 0.005 um in x and in y
     - 0.000 um
   * - dummies
     - a dummy at both ends of every row of a pair, of the unit's size for M3:M4 and of the finger's
       height for M1:M2, within 0.005 um
     - 6 row ends, 0.000 um
   * - LU.b
     - the largest distance of any N+ active outside the n-well from a substrate tie, at most 20 um,
       found by growing the ties in 64-gons
     - 5.620 um
   * - wide-line space
     - M1.e (Metal1 wider than 0.3 um, any run, 0.22 um), Mn.e (Metal2 to Metal5 wider than 0.39 um, run
       above 1 um, 0.24 um), Mn.f (Metal1 to Metal5, width and run above 10 um, 0.6 um) and TM2.bR
       (TopMetal2 wider than 5 um, run above 50 um, 5 um)
     - M1.e 0.250 um, no line meets the others

The rule tests in ``tests/test_layout_rules.py`` draw small layouts with ``tests/cases/rule_layouts.py``.
For each rule there is a case that passes and one just past its limit: a ring with a 0.2 um gap, a ring
of the other tap, a centroid 0.006 um off in x and in y, a missing dummy and one 0.006 um short, N+ at
20.1 um from a tie, and a space 0.01 um under each wide-line limit. Where the script reports a worst,
two unequal cases are given in both orders (``test_narrowest_ring_is_reported``,
``test_worst_centroid_is_reported``, ``test_worst_dummy_is_reported``,
``test_farthest_n_plus_is_reported``, ``test_closest_wide_line_is_reported``).
``test_latch_up_against_a_hand_measurement`` holds the LU.b figure of a diagonal case to 0.2 % of the
hand value, and ``test_wide_line_against_a_hand_measurement`` the space to the drawn 0.235 um. Missing,
garbled and incomplete inputs each exit with 2 (``test_missing_layout_fails``,
``test_garbled_layout_fails``, ``test_missing_cell_fails``, ``test_missing_layer_fails``,
``test_missing_record_field_fails`` and ``test_device_without_units_fails``).
