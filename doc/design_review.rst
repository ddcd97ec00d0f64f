Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification added two cases
(13 and 14). Each row gives the failing case, its severity, what the design does about it and the run or test that
covers it. Figures name their run: "run A" is ``signoff run signoff/hosbiq.toml`` on this commit, whose figures by
corner are in doc/results.md.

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
       every corner. Run A: least margin 67.6 mV (slow_cold_low_rc, input at 0.80 V); worst THD -41.3 dB at slow_cold.
   * - 2
     - Every Gm copies one beta multiplier, so its offset moves f0 alike in every sample.
     - blocker
     - Bias matching from area: multiplier lvt devices of 400 um^2 each, pfet mirror units of 160 um^2, and a 2:1
       mirror that puts both multiplier devices in weak inversion. The pair's degeneration (F about 2.2) divides
       what remains. The budget predicts a sigma of f0 of 0.49%.
     - f0 row, 30 samples at each of the five locked corners. Run A: f0 from 28.94 to 50.88 MHz over 150 samples, sigma 0.43% to 0.54% of the mean at each corner.
   * - 3
     - The f0 window depends on the unit geometry; long thin resistors and small MIM units leave no room.
     - serious
     - 1 pF MIM units (22.2 um side) and one res_high_po unit (W 2.85 um, L 4.6 um, head 17% of 667 Ohm) for R1, Rs
       and the bias resistor. The budget computes the passive spread from the kit's equations: 1.789 of the window's
       1.857.
     - tests/test_budget.py (hand values of the unit, sheet corners, temperature coefficient, MIM unit); f0 row at
       slow_hot and fast_cold.
   * - 4
     - Headroom is least at ss, -40 C, 1.62 V with R and C low, which the first corner list missed.
     - serious
     - Locked corner slow_cold_low_rc.
     - Every row runs there. Run A: every row met there, headroom 67.6 mV and follower phase margin 58.6 degrees the least of any corner.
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
       1.98 V. Run A: 0.28% to 0.40% (0.397% at slow_hot_low_rc), met.
   * - 7
     - The budget's lines overran its room, and a loop gain of 60 alone bounds follower tracking only loosely.
     - serious
     - Lines add linearly against the computed room (hosbiq.budget); each follower keeps a loop gain of 60 or more
       with a ratio of 1.4 or less between corners.
     - ``make budget`` (margin -0.09% with the design's figures, while run A's f0 row still fits the window).
       Stability bench in run A: loop gain 216 to 268 (W1) and 270 to 350 (W2) over the five locked corners,
       ratios 1.24 and 1.29. With the two added hot corners W2's ratio is 1.43, over the rule's 1.4 at
       fast_hot_low_rc (244); f0 there is not a locked row, and it is left as it is.
   * - 8
     - A configuration of kind models runs no DRC, LVS or extraction, so a drawn filter with errors could land.
     - serious
     - The drawn filter gets its own configuration of kind analog.
     - Not built yet: the layout and its configuration are on the pending list.
   * - 9
     - Excess phase: the W2 follower alone lags 5.5 degrees at 40 MHz, and a slow mirror pushes peaking up.
     - minor
     - One budget of 10 degrees of total lag; fold and mirror poles kept high.
     - peaking row at every corner; the ac bench's fitted Q. Run A: peaking 0.50 dB at fast_cold, fitted Q 0.82 at tt.
   * - 10
     - k = 2(1 - 1/sqrt(K))/n is about 0.8, not 1, so a first cut sized with 1 lands f0 low.
     - minor
     - The multiplier runs in weak inversion (k about 2.7), and Gm is set by the degeneration, not by k. f0 at tt
       is centred by the length of the one resistor unit.
     - f0 and function rows at tt. Run A: mean f0 at tt 38.09 MHz.
   * - 11
     - Neither circuit fault moves a figure of the model.
     - minor
     - The second circuit fault (OTA2's degeneration at half its length) comes with the model.
     - Not built yet: the model and its fault are on the pending list.
   * - 12
     - An offset between the input common mode and vcm lands on OTA2's input.
     - minor
     - The datasheet states 10 mV; the degeneration covers it.
     - One tone run with the input at 0.91 V, outside CI. Run with ``signoff sim signoff/hosbiq.toml tone --at offset=0.01``: THD -49.0 dB at tt and -43.3 dB at slow_cold, against -47.3 and -41.3 dB with no offset.
   * - 13
     - Noise goes as kT/C and is worst hot with C low, a corner that the locked list does not have.
     - serious
     - The project configuration adds slow_hot_low_rc and fast_hot_low_rc (ss and ff, 1.62 V, 95 C, R and C low),
       so the noise row, and every other row, runs there too.
     - noise row at both added corners. Run A: 260.2 uVrms at slow_hot_low_rc and 262.9 uVrms at fast_hot_low_rc, the worst two corners, met.
   * - 14
     - The constant-gm bias needs most overdrive hot with R low, where no tone run looked.
     - serious
     - The headroom rule applies at the two added hot low-RC corners, and the thd row runs there.
     - Project row ``headroom`` and the thd row at slow_hot_low_rc and fast_hot_low_rc. Run A: headroom 80.7 and 89.0 mV, THD -50.1 and -51.6 dB at the two corners, met.
