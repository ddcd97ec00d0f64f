Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification added two cases
(13 and 14). A review of the first whole run on the schematic added four more (15 to 18). Each row gives the
failing case, its severity, what the design does about it and the run or test that covers it. Figures name their
run: "run B" is ``signoff run signoff/hosbiq.toml`` and ``signoff run signoff/hosbiq_layout.toml`` on the drawn
filter's extraction, before the model was added, whose figures by corner are in doc/results.md; "crossings" is ``make crossings``,
whose figures are in doc/crossings.md. Run D, ``make test`` on commit cc419b6 with the model, its fault and the
long records in place, repeated every figure of run B and ended in SIGNOFF PASS for both configurations.
Rows 21 to 27 are the seven findings of the review of the cascade's plan, rows 28 and 29 the two repairs to
the drawn biquad that a later review asked for, rows 30 to 35 the six findings of the review of the cascade's
corners, and row 36 how the documents read f0 and Q. "Run J" is ``signoff run signoff/hosbiq4.toml`` on the
schematic of the cascade's cells as committed with the wake, the model and the corner work. "Run E" is a whole
``signoff run signoff/hosbiq4.toml`` of the cascade's schematic, whose figures are in the README. "Run F" is
``bash .ci/run`` on commit 75a3814 in a clean clone: hosbiq ended in SIGNOFF OPEN with only its two rows for an
input off vcm failing, hosbiq_layout in SIGNOFF PASS, and hosbiq4 in SIGNOFF OPEN with every figure of run E
repeated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - A five-transistor stage with a pfet_01v8 diode over an lvt pair leaves the pair in triode at slow_cold.
     - blocker
     - Both OTAs fold into an nfet_01v8 mirror. The followers fold too, because a five-transistor follower with a
       0.15 um pfet diode gave a loop gain of only 15 to 30 on its block bench.
     - Project row ``headroom`` (50 mV on every conducting device, input at 0.80 and 1.00 V) at slow_cold,
       slow_cold_low_rc and the two hot low-RC corners, printed by the headroom bench; thd and function rows at
       every corner. Run B: least margin 69.3 mV (slow_cold_low_rc, input at 0.80 V); worst THD -42.8 dB at
       slow_cold. The crossings find the followers' sources and OTA2's fold device short of 50 mV at some skewed
       corners, listed in doc/crossings.md.
   * - 2
     - Every Gm copies one beta multiplier, so its offset moves f0 alike in every sample.
     - blocker
     - Bias matching from area: multiplier lvt devices of 400 um^2 each, pfet mirror units of 160 um^2, and a 2:1
       mirror that puts both multiplier devices in weak inversion. The pairs' degeneration (F of 1.89 in OTA1 and
       2.12 in OTA2) divides what remains. The budget predicts a sigma of f0 of 0.52%.
     - f0 row, 30 samples at each of the five locked corners. Run B: f0 from 28.76 to 50.86 MHz over 150 samples,
       sigma 0.44% to 0.51% of the mean at four corners and 0.67% at slow_cold_low_rc.
   * - 3
     - The f0 window depends on the unit geometry; long thin resistors and small MIM units leave no room.
     - serious
     - MIM units of 20.45 um side (0.85 pF) and one res_high_po unit (W 2.85 um, L 4.6 um, head 17% of 667 Ohm)
       for R1, Rs and the bias resistor. The budget computes the passive spread from the kit's equations: 1.792 of
       the window's 1.857.
     - tests/test_budget.py (hand values of the unit, sheet corners, temperature coefficient, MIM unit); f0 row at
       slow_hot and fast_cold.
   * - 4
     - Headroom is least at ss, -40 C, 1.62 V with R and C low, which the first corner list missed.
     - serious
     - Locked corner slow_cold_low_rc.
     - Every row runs there. Run B: every row met there, headroom 69.3 mV and follower phase margin 59.6 degrees
       the least of any corner.
   * - 5
     - bias_settle against the bias's own final value passes a dead bias and a start-up that never releases.
     - serious
     - The reference comes from a .op of the same deck with a .nodeset on the multiplier; a run that ends outside
       the 1% band reports the whole run length. The ac and noise measurements refuse a DC gain outside -1 to
       +0.5 dB.
     - bias_settle row; the planted fault startup_never_conducts; tests test_dead_bias_never_settles and
       test_dc_gain_window_refuses_dead_filter.
   * - 6
     - Gm rises with vdd through the multiplier's drain and the OTA mirror, towards fast_cold where f0 is highest.
     - serious
     - Z sits on an nfet mirror referenced to vss; the multiplier's K device is cascoded and every bias pfet has a
       cascode.
     - Project row ``ota_supply`` (0.4%, the budget's supply line) from the OTA bench with the real bias at 1.62 and
       1.98 V, one figure for each OTA. Run B: 0.28% to 0.40% (0.396% at slow_hot_low_rc), met.
   * - 7
     - The budget's lines overran its room, and a loop gain of 60 alone bounds follower tracking only loosely.
     - serious
     - Lines add linearly against the computed room (hosbiq.budget); each follower keeps a loop gain of 60 or more
       with a ratio of 1.4 or less between corners.
     - ``make budget`` (margin -0.37% with its allowances, while run B's f0 row fits the window with 4.8% to
       spare; the README says which lines are pessimistic). Stability bench in run B: loop gain 227 to 281 (W1)
       and 278 to 354 (W2) over the five locked corners, ratios 1.24 and 1.27. With the two added hot corners W2's
       ratio is 1.42, over the rule's 1.4 at fast_hot_low_rc (248); f0 is not a row there, and it is left as it is.
   * - 8
     - A configuration of kind models runs no DRC, LVS or extraction, so a drawn filter with errors could land.
     - serious
     - The drawn filter gets its own configuration of kind analog, signoff/hosbiq_layout.toml, with f0 of the
       drawn filter at tt, slow_hot and fast_cold.
     - Run B: zero DRC errors in Magic and KLayout, LVS matched, f0 of the drawn filter 29.00 to 49.26 MHz. The
       layout fault r1_double_squares is caught by LVS.
   * - 9
     - Excess phase: the W2 follower alone lags 5.5 degrees at 40 MHz, and a slow mirror pushes peaking up.
     - minor
     - One budget of 10 degrees of total lag; fold and mirror poles kept high.
     - peaking row at every corner; the ac bench's fitted Q. Run B: peaking 0.09 dB at fast_cold, fitted Q 0.71
       at tt (row 16).
   * - 10
     - k = 2(1 - 1/sqrt(K))/n is about 0.8, not 1, so a first cut sized with 1 lands f0 low.
     - minor
     - The multiplier runs in weak inversion (k about 2.7), and Gm is set by the degeneration, not by k. f0 at tt
       is centred by the length of the one resistor unit.
     - f0 and function rows at tt. Run B: mean f0 at tt 37.48 MHz.
   * - 11
     - Neither circuit fault moves a figure of the model.
     - minor
     - The second circuit fault comes with the model: OTA2's resistor unit at 2.3 um instead of 4.6 um, in the
       schematic and the drawing, which halves its degeneration.
     - Fault ota2_half_degeneration, caught by the f0 row. Single-corner runs on the patched copy: the model's f0
       and Q move from 36.82 MHz and 0.706 to 40.74 MHz and 0.915 at tt, and from 48.30 MHz and 0.747 to
       53.32 MHz and 0.981 at fast_cold, where the extracted filter's 30 samples span 53.19 to 54.30 MHz (peaking
       1.37 dB).
   * - 12
     - An offset between the input common mode and vcm lands on OTA2's input.
     - minor
     - The datasheet states 10 mV; the degeneration covers it.
     - One tone run with the input at 0.91 V, outside CI, on the extraction:
       ``signoff sim signoff/hosbiq.toml tone --at offset=0.01`` gave THD -48.3 dB at tt and -43.9 dB at slow_cold,
       against -47.5 and -42.8 dB with no offset in run B.
   * - 13
     - Noise goes as kT/C and is worst hot with C low, a corner that the locked list does not have.
     - serious
     - The project configuration adds slow_hot_low_rc and fast_hot_low_rc (ss and ff, 1.62 V, 95 C, R and C low),
       so the noise row, and every other row, runs there too.
     - noise row at both added corners. Run B: 287.9 uVrms at slow_hot_low_rc and 289.4 uVrms at
       fast_hot_low_rc, the worst two corners, met.
   * - 14
     - The constant-gm bias needs most overdrive hot with R low, where no tone run looked.
     - serious
     - The headroom rule applies at the two added hot low-RC corners, and the thd row runs there.
     - Project row ``headroom`` and the thd row at slow_hot_low_rc and fast_hot_low_rc. Run B: headroom 70.9 and
       81.8 mV, THD -50.1 and -51.3 dB at the two corners, met.
   * - 15
     - THD at slow_cold had 1.3 dB of margin. OTA2 delivers up to 68 uA into R1 at the tone's peak from fold branches
       at 54 uA and a pair at 74 uA a side, so one fold branch fell to 20 uA.
     - serious
     - OTA2 is a cell of its own with 1.5 times the pair current (six tail units a side, pair L = 1.2 um for the
       supply row) and 1.7 times the fold current (eleven source units a side, fold devices of W = 120 um). Raising
       the fold current alone made THD worse, and three times the fold current either pushed f0's corner ratio to
       1.85 (a fold device in triode when slow and hot) or, with less mirror degeneration, noise to 298 uVrms
       (design notes). The aim of -46 dB is not reached, and the fold branches do not keep
       twice the peak signal current: the least fold current is 0.81 of it at slow_cold and 1.66 of it hot.
     - thd row at every corner. Run B: -42.8 dB at slow_cold, -46.1 dB at slow_hot, -47.5 dB at tt. Crossings:
       OTA2's least fold current at every corner, from the fold_current bench on the schematic.
   * - 16
     - Q at tt was 0.82 against 0.707: Gm R1 near 0.93 and C2/C1 of 0.5 give 0.66, and about 12 degrees of excess
       phase lift it.
     - serious
     - The W1 follower runs at 1.5 times its current (pair 60/0.35 um, compensation 0.38 pF), which lowers its lag.
       The rest is taken out by the capacitor ratio, C1 = 3 C2, set on the extraction. The aim of 65 degrees of
       follower phase margin is not reached.
     - ac bench's fitted Q and peaking row at every corner on the extraction. Run B: Q 0.714 at tt and 0.666 to
       0.757 over the seven corners, peaking 0.09 dB or less; follower phase margin 59.6 degrees least.
   * - 17
     - ``make budget`` gave a margin of -0.09% with the design's figures.
     - minor
     - The budget now uses the fixed-width unit, both OTAs' F and the drawn MIM unit, and gives -0.37%. Its k drift,
       tracking and parasitics lines are pessimistic: the transistors narrow the spread rather than widen it.
     - ``make budget``; the datasheet's error budget, which splits the model's f0 by the budget's lines. Run D: the
       passives 1.792 apart between slow_cold_low_rc and slow_hot as in the budget, Gm R1 narrowing the spread by
       1.9% and the wiring by 2.2%; the 30-sample extremes 1.768 apart, 5.0% inside the window.
   * - 18
     - Magic draws res_high_po only at fixed widths and extracts sky130_fd_pr__res_high_po_2p85, which LVS treats as
       another device than the scalable res_high_po.
     - serious
     - Every resistor of the leaves and the top is the fixed-width unit. In the kit's combined models it is the
       scalable model at W = 2.85 um, so f0 did not move (667.17 Ohm for the unit at tt either way).
     - LVS in run B; tests/test_budget.py::test_fixed_width_unit_in_ngspice.
   * - 19
     - A model that gives each OTA one Gm and one excess phase, and each follower one pole, put f0 7% low at tt
       against the extracted filter, beyond the model_f0 row's reach on a bad corner.
     - serious
     - The model takes the complex responses that its block benches measure from 1 kHz to 1 GHz, since OTA2's Gm
       rises 10% by 100 MHz. The few numbers are printed only.
     - The ``model`` bench at every corner (model_f0); tests/test_model.py. Single-corner runs: 1.4% to 2.0%.
   * - 20
     - The model's THD was 8 dB better than the extracted filter's, because OTA1's bench drove one input while in
       the filter both inputs swing together.
     - minor
     - The tone bench drives two more copies of OTA1 (the - input alone, both inputs together) and the model
       applies OTA1's cross term of its common mode with its difference. About 2 dB stays open (pending
       model_thd).
     - tests/test_model.py; ``make records`` (doc/records.md): THD -49.5 dB from the model against -47.5 dB
       extracted at tt, IM3 within 1.0 dB.
   * - 21
     - Cascade review 1: two of the biquad's sections would give about -37.4 dB of THD at slow_cold, since both see
       the whole input at f0/10 and their second harmonics add nearly in phase.
     - blocker
     - The quieter transconductor (ota_lin, ota_lin2) holds its tail against the input common mode, which was the
       source of OTA1's cross term; each section is held to -46 dB on its own.
     - Rows thd, thd_section_a and thd_section_b of signoff/hosbiq4.toml at every corner. Run E: cascade -47.0 dB
       at tt and -43.2 dB at slow_cold; section A -50.7 and -47.4 dB; section B -56.3 and -51.5 dB.
   * - 22
     - Cascade review 2: the band ratio moves with the excess phase's lift of Q, the fixed capacitance at each Z,
       the open banks' load and units too coarse to place each code.
     - blocker
     - The band_ratio row takes the fourth-order fit's pole frequencies, which the lift does not move; the
       followers' and the transconductor's phase at 40 MHz is halved; fine units of 34 fF and a placement at tt
       (doc/design_notes.rst, three attempts and a last step by hand).
     - Row band_ratio at every corner; tests/test_cascade.py (an analytic Butterworth cascade, other Qs in both
       orders, an ngspice cascade, a truncated raw file that must fail). Run E: 2.04% at tt, 4.45% to 5.71% at the
       other corners, pending for the corner work.
   * - 23
     - Cascade review 3: two of today's sections give about 400 uVrms at fast_hot_low_rc, and scaling C and Gm to
       reach 300 costs about 7.1 mA.
     - serious
     - The new transconductor's output noise power over 4kT Gm is under half of the biquad's OTA's, shown on its
       block bench before the sections were sized.
     - Rows transconductor_noise (tt and slow_cold), noise (every corner and code) and supply_current (tt). Run E:
       ratios 0.457 and 0.471 at tt, 0.423 and 0.449 at slow_cold; noise 232.7 uVrms at tt and 279.6 uVrms at
       slow_hot_low_rc; 5.13 mA at tt.
   * - 24
     - Cascade review 4: an input 50 mV off vcm puts the pairs at 0.75 to 1.05 V and 37.6 uA of DC through each
       OTA2.
     - serious
     - ota_lin2's fold is sized for the DC and the signal peak, and its lvt pair leaves the tail room at 0.75 V.
     - Rows headroom (input at 0.75 and 1.05 V) and thd_input_offset of signoff/hosbiq4.toml. Run E: THD -41.3 dB
       at tt, -35.1 dB at slow_cold; headroom 31.2 mV at slow_cold_low_rc (the W1 follower's tail), pending.
   * - 25
     - Cascade review 5: an open bank's floating bottom plate starts from its history and can turn its off switch
       on after some code sequences.
     - serious
     - Every bank is closed while pd is high and while the bias starts, and opens once the bias's ready rises, a
       delay from its own settled state with no clock.
     - Row band_change: all twelve code changes in one transient from power-up (0 1 0 2 0 3 1 2 1 3 2 3 0) at
       every corner; tests/test_band.py. Run E: out never leaves 20 mV of its new value (largest excursion 11.1
       to 15.7 mV over the corners).
   * - 26
     - Cascade review 6: after a 1 us supply dip the biquad's bias restarted about 4 us late.
     - serious
     - The start-up detector has a fourth pull-up gated by d2 (repair 1, row 28); bias4 has the same.
     - Row bias_settle of signoff/hosbiq4.toml with dips to 0 V and 1.0 V and pd falling, at every corner. Run E:
       2.84 us at tt, 4.57 us at slow_hot_low_rc. Fault pd_disables_startup caught by bias_settle in run E
       (16.01 us).
   * - 27
     - Cascade review 7: counted from the rows, the cascade's runs would take far more CPU time than CI allows.
     - minor
     - The 100 us ramp runs at slow_cold alone, mismatch at code 00 alone, bench lengths follow the code's f0, and
       each bank has one driver instead of one in every leaf (doc/design_notes.rst).
     - Run E: 639 s on 8 cores for the whole configuration, each bench's time in the README.
   * - 28
     - Repair 1: after a 1 us dip of vdd to 0 V at slow_cold the drawn biquad's bias restarted about 4 us after the
       supply returned and its output settled about 5.5 us after it; the start-up bench began every run from
       zero.
     - serious
     - XMdr pulls the detector's sense node up whenever the K side is down, whatever n1 holds; drawn in
       layout/bias.tcl. The start-up bench adds dips to 0 V and to 1.0 V at every corner.
     - Row bias_settle of signoff/hosbiq.toml on the drawn filter's extraction; fault startup_never_conducts.
       Run F: dips settle 1.30 to 1.95 us after the return, worst of ramps and dips 2.70 us (slow_hot, 10 ns
       ramp); fault startup_never_conducts caught. tests/test_measure.py (dips settle from the supply's return, a dead dip
       never settles, a missing dip fails).
   * - 29
     - Repair 2: the datasheet allowed the input within 10 mV of vcm, which a TIA's output does not hold.
     - serious
     - Both products take the input within 50 mV of vcm. The biquad has two project rows for it, and the
       datasheet and README say what is met. The biquad keeps its transconductor until the new one is drawn
       into it.
     - Rows thd_input_offset (tone_offset bench, every corner) and headroom_input_range (input at 0.75 and
       1.05 V) of signoff/hosbiq.toml, pending. Run F on the drawn biquad: -37.82 dB at slow_cold 50 mV under
       vcm, the other thirteen cases met; 34.7 mV at slow_hot_low_rc with the input at 0.75 V.
   * - 30
     - Corners review 1: after pd fell at slow_cold, ready rose about 5.5 us later and every bank stayed closed
       until then; bias_settle read only the bias node, and the benches from the operating point found ready at
       its DC state.
     - serious
     - ready's delay source is a quarter finger of the mirror unit and its capacitor 1.5 pF, so it rises 0.93 to
       2.07 us after pd falls or the supply returns at the seven corners; pd and a supply dip reset it
       (doc/design_notes.rst, "Ready rose late when cold").
     - Row wake of signoff/hosbiq4.toml at every corner, after pd falls and after a 1 us dip to 0 V;
       tests/test_wake.py (steady tone, a known gain step inside the window, a gain lost and not regained, a run
       that ends before its window fails). Before the fix 34.5 dB at slow_cold; run J 0.0065 dB at most
       (slow_cold_low_rc, after pd).
   * - 31
     - Corners review 2: a 4 MHz wake tone passes a ready stuck low (code 11 at 4 MHz is inside the function row),
       and a release of all banks at once steps Z inside the window.
     - blocker
     - The wake row reads a 20 MHz tone, which code 11 takes down by about 34 dB, in 200 ns slices from 5 to 6 us
       after the event, against the gain before it.
     - Row wake; row band_change for the release's charge. Run J: wake met at every corner; band change 0 us at
       every corner.
   * - 32
     - Corners review 3: the f0 window needs each Q within about 0.5% at a pole spread of 1.79; the plan
       budgeted Q_B only.
     - serious
     - The -3 dB frequency itself is the row. The Q spread was cut at its cause (gate-oxide lead, a faster
       mirror in ota_lin2) and the temperature term taken out of each Gm (below).
     - f0 rows at every code and corner, 30 samples at code 00. Run J: codes 01, 10 and 11 met; code 00 met at
       every corner without mismatch (28.06 to 51.71 MHz, 1.843) and missed by the samples (27.73 to 53.10 MHz),
       pending.
   * - 33
     - Corners review 4: a Gm that stops following R's temperature term moves both Qs the other way and keeps the
       -3 dB spread.
     - serious
     - Each transconductor's pair degeneration is made of short res_high_po units whose heads hold with
       temperature, so each Gm follows a little over half of R's term, in the cascade's cells only; a bias-side
       term was tried and reverted (doc/design_notes.rst, "A Gm that follows half of R's temperature term").
     - f0 and peaking rows at every corner. Scratch ac runs: spread 2.043 before, 1.869 after, slow_hot and
       slow_cold within 0.6%; run J: peaking 0.13 dB at most.
   * - 34
     - Corners review 5: the block benches did not describe the blocks in place, and a model built from them
       would put Q_B at slow_cold near 1.04.
     - serious
     - The cascade's model measures every block inside the cascade with its loops opened at OTA1's inputs, and
       splits each section's 1/Q and pole into its blocks (doc/design_notes.rst, "The cascade's model, and why
       section B's Q spreads").
     - Bench model4 and row model_f0 at every corner and code; tests/test_model4.py. Single model4 runs at the seven
       corners: 1/Q within 0.001 (A) and 0.0002 (B); run J: model_f0 0.0038% at most.
   * - 35
     - Corners review 6: each fault reran a long row at every corner, and the biquad's tones ran from power-up at
       0.25 ns steps.
     - serious
     - Only the rows after a supply ramp or a pd edge run from one; every other tone starts from the operating
       point and is refused where the output does not follow the input's DC; the long benches take the coarsest
       step that keeps their figures; the start-up fault aims at function_typical and OTA2's half degeneration at
       peaking (doc/design_notes.rst, "Benches started from power-up where no row needed it").
     - CI time of the clean-clone run, in the README; tests/test_measure.py (gain after power-up, a missing
       power-up run fails, a dead operating point fails).
   * - 36
     - The fitted f0 taken for the pole frequency: the extracted filter's dominant pole pair lies lower.
     - minor
     - Datasheet and README say f0 and Q are the best-fitting second-order low-pass's, and why the poles lie lower.
     - Datasheet, README.
