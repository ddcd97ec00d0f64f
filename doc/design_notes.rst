Design notes
============

Each entry is a failure met while building the filter, with its cause and the fix that was kept.

Biquad fit returned nothing
---------------------------
The first fit of 1/abs(H)^2 against w^2 and w^4 in absolute units gave a singular least-squares problem, because
w^4 near 60 MHz is about 1e34 while the constant term is 1. The fit now works in (f/f0)^2, with f0 the running
estimate, and repeats until the estimate stops moving. The ngspice RLC case in the tests (40 MHz, Q of 0.8) is the
check.

Resistor pins swapped in the typed-out schematics
-------------------------------------------------
The kit's res_high_po symbol lists its pins as M, P, B in the netlist, not in drawing order. With two ends on one net
the swap was invisible, so the schematic generator was checked on a resistor with three distinct nets and now maps
the first SPICE terminal to M.

Dot analyses printed an ngspice error
-------------------------------------
A deck with both .op and .tran run by `run` printed "no data saved for Transient analysis", which signoff reads as a
failed run. The start-up and tone benches now run their analyses from the control block, and take the end of the
transient from `.csparam`, so a `ramp` given by a row still sets it.

Vectors of an earlier plot
--------------------------
The OTA supply bench computed its ratio after a second `ac`, where the first result was no longer in the current
plot. It now names the first plot (`ac1.gm_low`).

Device parameters of the headroom bench
---------------------------------------
The first netlist reader took the last word of a device line before its parameters as the model, and xschem's
quoted junction formulas contain spaces. The reader now stops at the first word with `=`, which the two-level case
in the tests checks.

Five-transistor followers had too little loop gain
--------------------------------------------------
A follower with an lvt pair under an L = 0.15 um pfet diode fits the headroom at slow_cold, but its loop gain came out
at 15 to 30 against the 60 that follower tracking needs. Both followers now fold like the OTAs (pfet sources, short
pfet cascodes, nfet mirror), which gives 225 to 400 over the corners.

W1 follower rang with its light load
------------------------------------
With only the OTA2 gate and wiring on W1 (about 100 fF) the folded follower had 35 to 51 degrees of phase margin,
because its output pole sat close to the fold pole. A 0.25 pF MIM unit from W1 to vss brings it to 60 degrees or more
on the block bench. Its spread moves only the phase margin, so it is the one MIM smaller than 1 pF.

f0 sat low at tt
----------------
With the first resistor unit (W 2.85 um, L 4.92 um) the filter at tt gave 35.6 MHz, against the 37.5 MHz that centres
the corner spread in the window. The capacitance at Z (OTA output, follower input and wiring, about 100 fF on each
node) and the pair's body effect, which keeps Gm below 2/Rs, both pull f0 down. The unit was shortened to 4.6 um, so
R1, Rs and the bias resistor all fell by 5.5%. Q, a resistor ratio, did not move, and the weak-inversion bias current
and Gm rose together.

Bias sink in triode at the low-RC corners
-----------------------------------------
The headroom bench found the level-shift sink XMs of the bias with 15 mV or less of margin at slow_hot_low_rc. The
L = 8 um pfet mirror units ran at a Vdsat of 0.45 V, so their gate line sat at 0.14 V when slow and hot with R low.
Shorter units (L = 4 um, same area) cured the headroom but raised the sigma of IB from 0.8% to 1.1%. The units are now
twice as wide at L = 8 um (320 um^2), which lowers Vsg, keeps the sigma at 0.8% and leaves every bias device at least
82 mV of margin.

OTA noise over the limit when hot
---------------------------------
With F about 4 (three degeneration units) the filter gave 343 uVrms at fast_hot_low_rc. The split tails dominated,
since their noise reaches the output in proportion to the pair current and to ((F - 1)/F)^2. Rs is now two units and
the pair current half as large (F about 2.2), which brings the worst corner to 263 uVrms and the current at tt from
2.28 to 1.86 mA. The cost is linearity: THD at slow_cold went from -49 to -41 dB, and the budget's bias-mismatch line
grew because F divides less.

Noise sweep stopped short of the band
-------------------------------------
ngspice's decade sweep from 1 kHz ended at 199.5 MHz, and the integration refused the band. The sweep now runs to
1 GHz and the band edges are interpolated on log axes.

More fold current made the distortion worse
-------------------------------------------
THD at slow_cold was -41.3 dB, and OTA2's fold branches swung from 54 uA down to 20 uA in the tone. Adding pfet
source units alone (fourteen a side) lifted the least fold current to 138 uA, twice the 68 uA peak output current,
but THD fell to -38.4 dB: the fold devices took the extra current at the same gate bias, so the fold nodes rose and
the sources came within 15 to 23 mV of triode. The distortion comes from the pair, whose current swings by more
than half its bias at F of about 2. OTA2 now has its own cell with six tail units a side (155 uA a side at tt) and
eleven source units a side, which gives -42.8 dB at slow_cold on the extraction.

Three times the fold current widened the f0 spread
--------------------------------------------------
With the fold devices and the mirror scaled up to keep the fold branches above twice the peak signal current
(W = 240 fold devices, sixteen sources a side), the mirror's degeneration drop pushed the mirror node up until the
fold device on the mirror side went into triode at slow_hot (-58 mV), and f0 there fell 4.6%. The ratio of f0 at
slow_cold_low_rc to slow_hot grew from 1.76 to 1.85, which leaves no room for mismatch in the window. Halving the
mirror's degeneration cured the headroom but put noise at 298 uVrms. Resistors under the source units left them in
triode at slow_cold_low_rc (-17 to -37 mV), since 1.62 V has no room for the drop. OTA2 keeps fold devices of W = 120 at twice OTA1's fold current.

OTA2's Gm followed the supply
-----------------------------
At 1.5 times the pair current, OTA2's Gm moved 0.49% from 1.62 to 1.98 V at slow_hot_low_rc, over the 0.4% row.
The fold nodes follow vdd, so the pair's drain voltage does too, and the short lvt pair's gm moved with it. Longer
source units (L = 3) gave only 0.46%. A pair of L = 1.2 um (W = 82 um, the same W/L) gives 0.39%. OTA1 keeps its
four tail units a side and L = 0.7 um (0.40%); five tail units a side, tried for Q, raised its figure to 0.48%.

Long pfet sources ran out of room when hot
------------------------------------------
Source units of L = 4 um cut the output noise by 8 to 10 uVrms, but their Vdsat of 0.29 V hot with R low left the fold
device in triode at slow_hot_low_rc (-18 mV) whichever way the cascode bias was set. The sources stay at L = 2 um.

The fixed-width resistor is the scalable one here
-------------------------------------------------
Magic draws res_high_po only at the kit's fixed widths, so every resistor moved to sky130_fd_pr__res_high_po_2p85.
In the kit's combined models, which signoff simulates, that subcircuit calls the scalable res_high_po at
W = 2.85 um: both give 667.17 Ohm for the L = 4.6 um unit at tt and 27 C. The 2.7% step that another model library
shows did not appear, and f0 did not move. tests/test_budget.py holds the unit against the budget in ngspice.

The start-up detector counted as a headroom miss
------------------------------------------------
At ff, 95 C and 1.98 V the headroom bench reported -666 mV in the bias. The start-up detector's devices are a
switch chain in triode by design, and hot they draw just over the 100 nA under which the bench ignores a device. The
bench now leaves out every device on the detector's nets (sense, dl, dk and ds of the bias), which keep their names
in an extracted netlist too.

Cascodes squeezed at the process skew corners
---------------------------------------------
The crossings found three devices under the 50 mV headroom row: the bias's XM3 cascode at fs, 95 C, 1.98 V (3 mV),
the followers' source units at fs and ff, -40 C, 1.62 V with R and C high (39 mV), and OTA2's mirror-side fold
device at slow_hot_low_rc with the input at 0.8 V (32 mV, a locked row). The level shift XMf is now W = 8 um, so
d2 sits lower under the cascode, the follower source units are 16/0.5 um, and OTA2's mirror is W = 45 um, which
lowers the mirror node.

No via4 was written
-------------------
The first top cell failed LVS with every block's supply and every signal net open. Magic draws a via4 as the cut
with its enclosure and writes no cut into a shape under 1.18 um, so the 0.8 um squares of the top script were
empty. Each via4 is now 1.2 um, and the supply ties are one long via4 a strap.

Follower pair dummies were kept by LVS
--------------------------------------
Sign-off LVS drops a dummy only when all its terminals share one net. The follower's pair dummies had their
diffusion on the tail and their gates on vss, so they showed up as an extra lvt device on the tail. They are off;
the OTAs' pair dummies sit wholly on vss and stay.

The MIM array's extraction lowered f0 by 5 to 6%
------------------------------------------------
On the first extraction f0 was 27.2 MHz at slow_hot and Q at tt 0.746. Magic adds the met4 top plate's
capacitance to the met3 sheet, about 40 fF a unit, and the routing added its own. C1:C2 went from 11:4 to 3:1,
which brings Q to 0.714 at tt, and the unit side from 15.1 to 20.45 um centres f0 at 38.1 MHz between slow_hot
and slow_cold_low_rc on the extraction.

The layout fault opened the array's nets
----------------------------------------
Drawing R1's units at twice their length grows the array cell downwards, so its port pads moved 4.6 um up from the
cell's corner and the top's straps missed them. The fault patch now moves the top's pad table with them, so the
only difference that LVS sees is R1's length.

A model of a few numbers a block put f0 7% low
----------------------------------------------
The first model described each OTA by its low-frequency Gm and its phase at f0 as a delay, and each follower by its
gain and one pole. At tt it gave 34.6 MHz against 37.5 MHz for the extracted filter. The blocks were not wrong: in
a schematic run of the filter at tt, the ratios z2/w1, z1/(in - out) and the followers' gains in the circuit match
those of the block benches within 0.5% up to 100 MHz. The loss was in the reduction, because OTA2's Gm rises 2% by
f0 and 10% by 100 MHz (the degeneration's source capacitance) and follower 1's gain rises above one near 100 MHz.
The model now uses the complex responses that the benches measure, from 1 kHz to 1 GHz, and the few numbers are
printed for reading only. With the schematic's parts it gives 40.33 MHz and Q 0.687 against 40.17 MHz and 0.687
for the schematic filter at tt, and with the extracted wiring 36.82 MHz against 37.51 MHz.

The model's THD was 8 dB better than the transistors'
-----------------------------------------------------
At tt the extracted tone bench gives -47.5 dB, almost all of it the second harmonic, and the first model gave
-55.8 dB. The OTA bench drove each OTA at its + input with the other held, as OTA2 sits in the filter, and there
OTA2's second harmonic (0.34 uA at 95 mV) agrees with what the schematic filter shows. OTA1 in the filter has both
inputs swinging together (vc about 99 mV) with a small difference between them (vd about 18 mV), and in a schematic
run at tt it puts about 0.12 uA of second harmonic into Z1, which reaches the output as strongly as OTA2's.

The harmonic is a cross term gx vd vc. The tone bench now drives two more copies of OTA1, one at its - input alone
and one at both inputs together, which separates g2 (0.0053 mA/V^2 at tt), gx (0.122 + 0.042j mA/V^2) and gc2
(0.0018 mA/V^2). They predict 0.122 uA in the filter, and the model's THD at tt moves to -49.5 dB (-44.6 dB at
slow_cold against -42.9 dB, -50.6 dB at fast_cold against -48.7 dB). The single-input bench had folded gx into
g2 and applied it to vd alone, which gave 0.011 uA.

About 2 dB stays open. Scratch runs at tt point at the extracted capacitance on the OTAs' internal nodes, which
the schematic blocks do not carry: copied onto the OTAs it raised OTA1's gx by 14% and OTA2's g2 by 11%, and the
model to -48.5 dB. Z2 swinging with OTA2's input adds 9% to its g2. The third harmonic is 23% low even against
the schematic filter and has not been traced. These are not in the bench, because annotating the leaf blocks
from the top cell would move f0 as well.

The model's group delay ripples between its table points
--------------------------------------------------------
The block responses enter the model as tables of 40 points a decade, interpolated in their real and imaginary
parts on a log axis. The phase so made bends at each table point, and its derivative on a grid much denser than
the tables ripples by about 0.46 ns peak to peak (6% of 7.5 ns) from 1 to 20 MHz. ``make records`` takes the
model's group delay on the ac bench's own grid of 50 points a decade, where the ripple is a few hundredths of a
nanosecond, and it is within 0.6% of the extracted filter's from 1 to 20 MHz. Above f0 the model falls low (17%
at 100 MHz), as its noise density does (6% at 200 MHz).

The bias restarted late after a supply dip
------------------------------------------
After a 1 us dip of vdd to 0 V at slow_cold, the drawn biquad's bias restarted only about 4 us after the supply
returned, and its output settled about 5.5 us after it, over the bias_settle row's 5 us. The start-up bench began
every run with all nodes at zero, so it never saw the case. The dip leaves n1 charged while the supply is gone, and
the start-up detector's pull-up (three long pfets in series with their gates on n1) stays off until n1 leaks away;
the gate line pg, which carries every pfet mirror unit, follows vdd back up and holds the multiplier in its
zero-current state. A fourth pull-up on the detector's sense node (XMdr, 0.42/2, gate on d2) now lifts sense
whenever the K side is down, whatever n1 holds, and draws under 25 nA in use; it is drawn in layout/bias.tcl
beside the detector. The start-up bench runs two dips (1 us to 0 V and to 1.0 V, 10 ns edges) in its 10 ns
instance at every corner. Single-corner ``signoff sim`` runs of the startup bench on the drawn biquad's extraction
gave up to 7.38 us before the fix; in run F (``bash .ci/run`` on commit 75a3814) the dips settle 1.30 to 1.95 us
after the supply returns, and the worst bias_settle over ramps and dips is 2.70 us (slow_hot, 10 ns ramp). The cascade's bias (bias4) has the same
pull-up.

The transconductor of both products
-----------------------------------
The biquad's OTA integrates to about 29 kT/C2 in the filter, over half of its noise power from its bias current
sources, and its distortion is second harmonic, mostly OTA1's cross term of its input common mode with its
difference (0.129 mA/V^2 at tt, twenty times its own second-order term). The new cells are ota_lin (the OTA1
position) and ota_lin2 (the OTA2 position, which carries R1's current). Both keep the folded, degenerated plan of
the biquad's OTAs with the Gm set by the same res_high_po unit, and change four things:

- one tail for both legs, held against the input common mode by a replica (a tail unit, a replica pair and a source
  unit in a loop with a wide lvt gate driver), so that the tail's noise is common mode and the common mode no longer
  moves the pair's current;
- an lvt pair near weak inversion (ota_lin 80/0.35, ota_lin2 400/0.35), whose low Vgs leaves the tail room with
  the input at 0.75 V;
- pfet sources and the nfet mirror degenerated by the same resistor unit (two units a side in ota_lin's sources,
  three in its mirror), so that their noise is mostly the resistors';
- a lead capacitor across the degeneration (0.75 pF in ota_lin, 0.8 pF in ota_lin2) against the fold and mirror lag
  at 40 MHz.

On benches/blocks/transconductor.sp, which measures the biquad's OTAs and the new cells on one fixture
(``signoff sim signoff/hosbiq4.toml transconductor`` at each corner): output noise power over 4kT Gm at tt 12.40
for ota against 5.67 for ota_lin (ratio 0.457) and 16.10 for ota2 against 7.58 for ota_lin2 (0.471); ratios 0.423
and 0.449 at slow_cold, 0.497 and 0.501 at slow_cold_low_rc. Gm at tt 0.643 and 0.672 mS (ota 0.704, ota2 0.789),
supply 312 and 572 uA (418 and 626). Phase of Gm at 40 MHz at tt: ota -2.41 against ota_lin -0.0007 degrees, ota2
-1.71 against ota_lin2 +0.31; at slow_cold the lead over-compensates (+3.25 and +6.53 degrees), a spread left to
the corner work. HD2 at tt with the common mode swinging as in the filter: ota -39.9 against ota_lin -48.9 dBc,
ota2 -46.5 against ota_lin2 -53.0 dBc. Headroom: with both of ota_lin2's inputs at 0.75 V it keeps 42 mV at tt,
5 mV at slow_cold and 23.8 mV at slow_cold_low_rc, a state that the filter does not reach (its N input sits at
vcm); with W1 at its peak as in the filter it keeps 53.0 mV at slow_cold and 50.6 mV at slow_cold_low_rc, and
ota_lin at 1.05 V keeps 54.4 mV at slow_cold_low_rc. The topologies and sizes tried on the way to these cells, and
one later attempt at ota_lin2's headroom with both inputs at 0.75 V, were run in folders that were lost, and
their figures were not kept; only the cells above and their bench's figures stand.

In the cascade (run E, the headroom bench with the input at 0.75 V) section A's ota_lin2 keeps 49.8 mV at slow_cold
and 49.2 mV at slow_hot_low_rc, short of the 50 mV aim by under 1 mV, and ota_lin keeps 60.3 mV or more. The row
misses by more in the W1 follower's tail (31.2 mV at slow_cold_low_rc), which stands in signoff/pending with the
row for the corner work.

The followers' poles moved up
-----------------------------
The cascade's high-Q section multiplies the effect of excess phase on Q, so the followers' phase at 40 MHz had to
halve. follower_fast (W1 of both sections and section A's W2, mid) has an lvt 80/0.35 pair on eleven tail units
(532 uA), and output_follower_fast (out) a 280/0.35 pair on 38 units (1.43 mA). On
benches/blocks/follower_fast.sp at tt, beside the biquad's followers under the cascade's loads: phase at 40 MHz
-6.71 to -3.28 degrees at W1 and -5.56 to -2.37 at mid; phase margin 66.5 (W1), 62.1 (mid) and 60.2 degrees (out);
loop gain 71 and 111; least headroom 100 mV with the input at 0.75 and 1.05 V; 9.1 nV/rtHz at W1 and mid and 4.3
at out.

The bank leaf
-------------
A coarse leaf is the biquad's 20.45 um MIM unit with its bottom plate switched to vss by a 32/0.15 nfet, and a
fine leaf a 4 um unit with a 1.5/0.15 switch. Each bank of a capacitor (the units on band0, and those on band1)
has one driver (bank_driver), whose gate line closes the bank's switches when its bit is high or while ready is
low, so every bank is closed while pd is high and while the bias starts. On benches/blocks/bank.sp at tt, where
each leaf is a bank of one with its own driver: 27.9 Ohm and 849 fF closed (24 ps) for the coarse leaf, 628 Ohm
and 34.4 fF (22 ps) for the fine one; open, the coarse leaf still hangs 21.2 fF on its node (2.5%) and the fine
one 1.34 fF (3.9%), the switch's drain junction and overlap in series with the unit; opening moves 7.3 fC of
charge through the coarse switch and 0.65 fC through the fine one, and leaves the coarse plate 8.7 mV under vss.
The kit's MIM model has no bottom-plate capacitance to substrate, so the open load in these figures is the
switch's alone until the extraction adds the plate's.

One driver in every leaf made the cascade slow to simulate
----------------------------------------------------------
The first leaves each carried their own driver (an inverter and four gate transistors). With 39 coarse and 151
fine leaves, the banks held 1,520 of the netlist's 2,261 devices. The tone bench's six runs at tt took 133 to 222 s
with other benches beside them, and the first whole run of the cascade's rows spent 9 minutes on the ac bench
alone (217 runs, mostly mismatch samples), on course for about 50 minutes on 8 cores against the 12 that the plan
allows; it was stopped there. A scratch copy of the netlist with the leaves' drivers taken out ran one tone at tt in
16 s, while the full one beside it had reached 1 us of its 2.5 us after about 80 s. The drivers moved out of the leaves, one for each bank
(eight in all), and the leaves keep their unit and switch: the tone bench's six runs at tt now take 28 s
together and the ac bench's four codes 9.6 s against 48 s, and the pole frequencies at tt move by less than 1%
(``signoff sim`` runs of the ac and tone benches at tt).

The band's pole frequencies did not follow 1/C
----------------------------------------------
tools/tune_cascade.py places the capacitor units from the ac bench's fitted poles at tt. Three attempts are
recorded. (1) Least squares over the four codes on the units, with every open bank counted at 2.7% of its units:
section A's pole ratios against code 00 missed by 4.6%, 4.4% and 2.3% (the band_ratio row's limit is 3%), and
rounds repeated the same table. (2) Each code's error counted relative to its own total: the table alternated
between two placements, with section A at code 00 at 36.2 and 38.2 MHz and ratio errors up to 3.4% and 4.7%. (3)
Code 00 weighted ten times: the table still alternated. The cause is that three arrays give four totals that must
satisfy C(00) + C(11) = C(01) + C(10), while the stages' excess phase pulls the pole below 1/C more at 40 MHz
than at 10 MHz; the four fitted poles put the mismatch at about 12% of code 00's capacitance, which least squares
spread unevenly, and one fine unit is 1.6% of C2a at code 00, so each round stepped past the aim. The placement
that stands moved three fine units of C2a from its base into each of its banks by hand, from the last round's
figures (code 00 up by 2.7%, the others within 0.7%): section A's ratio errors fall to 1.76% at most at tt (run
of the ac bench alone at tt, ``signoff sim signoff/hosbiq4.toml ac --corner tt``), and to 2.04% once the
power-down clamps and the banks' own drivers were in. The table in
tools/cascade_top.py is that placement; tune_cascade.py does not reach it on its own.

The supply current crept in power-down
--------------------------------------
With pd high the first supply bench read 2.69 uA at tt against the 1 uA row, while the operating point with pd
high draws 4 nA. The current fell as about 1/t after pd rose (38 uA over the first microsecond, 2.5 uA 15 us
later): with no bias current, each stage's diode-connected pfet gate lines (pbias and pcasc) crept towards vdd
through their own diodes in subthreshold, charging the gates of every source unit. Each stage now has two 1/0.15
pfets that take pbias and pcasc to vdd while pdb (from the bias's pd inverter) is low. The trapezoidal rule
then rang in the supply current by about 0.5 uA, which moved the figure between -0.12 and 0.77 uA from one code to
the next; the supply bench integrates with gear, and reads 0.32 to 0.36 uA at tt (single ``signoff sim`` runs of
the supply bench at tt).

Ready rose late when cold
-------------------------
The first ready delay charged 1 pF from a pfet 1 um wide and 16 um long on the bias gate line. That device carried
about 0.18 uA at slow_cold, so ready rose 5.84 us after pd fell and every bank stayed closed until then. The wake
bench (benches/hosbiq4/wake.sp: a 200 mVpp tone at 20 MHz at code 00, its gain read in 200 ns slices from 5 to 6 us
after pd falls or after a 1 us supply dip to 0 V returns, against its gain before the event) read code 11's response
there: 34.5 dB under the steady gain at slow_cold for both events (``signoff sim signoff/hosbiq4.toml wake
--corner slow_cold``). The delay source is now a quarter of one finger of the mirror unit (2.5/8 um, 1/16 of the
unit), so its current follows the bias as the stages' own currents do, and the capacitor is 27 um square (about
1.5 pF). In scratch runs of the same deck without the tone at all seven corners, ready rose 0.93 (fast_cold) to
2.07 us (slow_cold) after pd fell or the supply returned, while the bias node reached 1% of its final value 0.37 to
2.80 us after the event. The wake bench at slow_cold then read 0.004 dB for both events, with a 0.5 ns and a 1 ns
step alike. The delay still starts when the start-up detector lets go, and a supply dip resets it through the
start-up, so ready falls with pd and with the supply.

Benches started from power-up where no row needed it
----------------------------------------------------
The biquad's tone bench ran 6 us from power-up at a 0.25 ns step (236 s at slow_cold on the extraction) to serve
three rows, although only function and function_typical read the gain after the supply ramp. THD is now read
from a run that starts from the operating point (10 periods at 0.5 ns, as the offset tones), and the gain from a
power-up run at 1 ns. Each tone from the operating point is refused when the output's mean sits more than 100 mV
off the input's, which a filter left in a dead operating point gives. At slow_cold (``signoff sim
signoff/hosbiq.toml tone``, and tone_offset, startup, on the extraction):

.. list-table::
   :header-rows: 1

   * - bench and figure
     - before
     - after
     - wall time before and after
   * - tone, THD
     - -42.847 dB (power-up, 0.25 ns)
     - -42.870 dB (operating point, 0.5 ns)
     - 236 s, 100 to 129 s
   * - tone, gain after power-up
     - -0.041721 dB (0.25 ns)
     - -0.041718 dB (1 ns); -0.041723 dB at 0.25 ns on the new deck
     -
   * - tone_offset, THD 50 mV under and over vcm
     - -37.8185 and -48.985 dB (0.5 ns)
     - -37.818 and -48.985 dB (1 ns)
     - 70 s, 46 s
   * - wake (Hosbiq4, schematic), gain change after pd and after the dip
     - 0.0043 and 0.0034 dB (1 ns, run J)
     - 0.0053 and 0.0018 dB (2 ns)
     - 108 s for the longest run of run J, 69 s for both
   * - startup, 100 us ramp, settle and idle current
     - 0 us, 1.5005 mA (10 ns largest step)
     - 0 us, 1.5005 mA (100 ns largest step, a thousandth of the ramp)
     - 106 s, 14 s

Every change is well inside a tenth of its row's margin. The biquad's start-up fault now aims at
function_typical, one power-up tone at tt: on a patched copy it read -39.75 dB against the row's -1 dB (``signoff
sim signoff/hosbiq.toml tone --corner tt`` on the copy), and OTA2's half degeneration aims at peaking, which it
takes to 1.37 dB at fast_cold (the model fault's runs, above), in place of the f0 row's 150 mismatch runs.

The cascade's model, and why section B's Q spreads
--------------------------------------------------
The biquad's model benched its OTAs with their outputs held at the common mode, and such a bench does not give a
block's phase in place: OTA2 read +0.31 degrees at 40 MHz on it and -8.3 degrees in section B. hosbiq/blocks4.py
therefore measures every block inside the real cascade, from the netlist's own cells and wiring at each code.
Each section's loop and the link between the sections are opened at OTA1's inputs, each opened input follows its
net at DC through 1 GH and takes its AC through 1 F, and ammeters at Z1 and Z2 give each OTA's Gm held and under
its load, its output admittance, each follower's gain under its real load and its input admittance, the arrays,
R1, OTA1's input coupling and W2's output impedance. A first cut that left out the coupling through OTA1's inputs,
W2's output impedance and the 100 Ohm source put section A's pole 2.6% off and 1/Q_B 0.018 off. With them the
model (hosbiq/model4.py) reproduces the cascade's -3 dB frequency within 0.0075% at every corner and code, and
each section's 1/Q within 0.001 (section A) and 0.0002 (section B) at code 00 at all seven corners (``signoff
sim signoff/hosbiq4.toml model4`` at each corner, on the cells with the MOS lead below). Because every block is
measured in place, the model_f0 row sits far inside its 5% and flags a broken model rather than a slow drift.

The split reads the roots of each loop's determinant at the pole frequency, one block at a time. For section B at
tt the ideal section (R1, the MIM capacitance at the code, each Gm at the pole) gives 1/Q = 1/1.051; the W1 and W2
followers take 0.058 and 0.047 off 1/Q, the loads at Z2 (354 fF of open banks, 234 fF of W2's input, 126 fF of
OTA2's output) take 0.047, 0.050 and 0.016, OTA2's lag 0.016, and the C1b banks and OTA1 give back 0.033 and 0.030:
all blocks together take 0.140, for a loop Q of 1.234. Of OTA2's -8.3 degrees in place, 6.4 are this extra
capacitance at Z2, not lag.

The two sections are built from the same cells and each block moves 1/Q by nearly the same absolute amount in
both. Between the hot and cold corners of one R and C corner the OTAs make the difference: cold, both lag more at
the pole (at slow_cold_low_rc OTA1 -0.72 and OTA2 -3.12 degrees, against +0.61 and -1.69 at slow_hot_low_rc), which
lowers 1/Q_B by 0.067, of which the ideal part gives back 0.029. The followers add the part that follows f0: W1
lags 2.25 degrees at 28.7 MHz and 3.53 at 52 MHz, and the two followers take 0.09 off 1/Q_B at slow_hot and 0.13
at slow_cold_low_rc. The same shift of 1/Q moves Q_B (1/Q near 0.8) about twice as much in proportion as Q_A (1/Q
near 1.5), because dQ/Q = -Q d(1/Q), and section B also carries the output follower's input and the larger open
bank load on C2b, which put its Q higher where the same shifts weigh more. The loops' own Qs span 1.17 to 1.33
(B) and 0.634 to 0.683 (A). The ac bench's fourth-order fit with its free delay gives section A's Q differently
(0.475 to 0.555 on the same cells): its delay takes up part of section B's share and the rise of Gm with
frequency, so the low-Q section's fitted figures trade against the delay. Both the model's loop roots and
second-order fits of each section's own response (mid over the drive, out over mid) describe section A better
than that fit does.

The lead followed the MIM corner
--------------------------------
Both transconductors cancelled their fold and mirror lag at tt with a MIM capacitor across the degeneration.
Measured in place at each corner's own pole (0 V probes at the OTA outputs, one ac point at the section's fitted
pole, code 00), section B's loop carried -4.2 degrees of excess phase at slow_hot and -13.2 at slow_cold_low_rc;
OTA2 made 5.2 degrees of that 9 degree spread, OTA1 2.6, W1 0.7 and W2 0.5. Inside ota_lin2 the mirror side (the
fold cascode and the 96/0.3 mirror with three degeneration units) lagged about 19 degrees at tt against the
pair's lead of +12.7. The lags come from MOS capacitance against currents that follow 1/R, so at each corner's own
f0 they scale as the MOS capacitance over the MIM's, which the MIM corner (about 11% each way) spreads, while a MIM
lead scales as the MIM over the MIM and stays put. Attempts, code 00, ac bench at the seven corners:

.. list-table::
   :header-rows: 1

   * - attempt
     - Q_B over the corners
     - Q_A over the corners
     - -3 dB spread
   * - the MIM lead (run E's cells)
     - 1.119 to 1.536 (tt 1.292)
     - 0.526 to 0.552
     - 2.097 (25.42 to 53.30 MHz)
   * - ideal capacitors of 0.75 and 0.8 pF in place of both leads (scratch, to size the gate capacitors)
     - 1.232 to 1.464
     - 0.510 to 0.579
     -
   * - ideal 1.5 and 1.6 pF
     - the fit fails at tt; 0.94 at slow_cold
     - 0.28
     - the lead overshoots by 5.5 to 8.6 degrees
   * - pfet accumulation capacitors 90/2 and 96/2
     - 2.24 to 2.63
     - 0.73 to 0.75
     - about 0.48 pF a device, too little
   * - nfet gate capacitors 80/2 (ota_lin) and 86/2 (ota_lin2), gate held at vdd
     - 1.187 to 1.415 (tt 1.273)
     - 0.475 to 0.555
     - 2.023 (26.37 to 53.36 MHz)

The last stands: each transconductor's lead is two nfet gate capacitors, one on each source node, with their
gates on one node that a long triode pfet holds at vdd. Their gate capacitance moves under 2% over the corners.
The supply current stays 5.134 mA at tt and the transconductor row 0.457 and 0.471 at tt, 0.422 and 0.447 at
slow_cold. THD lost about 1 dB (section A -50.14 dB at tt and -46.56 dB at slow_cold, against -50.7 and -47.4;
section B -55.1 and -50.23 dB), probably from the gate capacitors' nonlinearity. Cold still lags 1.3 to 3 degrees
more than hot at the same R and C corner, in both OTAs.

The mirror side of OTA2 and the W1 follower's tail
--------------------------------------------------
With the MOS lead in place, section B's Q still spread by about 7% each way, and the largest single lag was
ota_lin2's mirror side. The spread is counted here on 1/Q, from second-order fits of each section's own response
(mid over the drive for section A, out over mid for section B), so that a uniform shift of Q, which the capacitor
table takes out, does not count. Attempts, at the seven corners unless a row says otherwise (scratch and
``signoff sim`` runs of the ac, transconductor, tone, tone_section, noise and headroom benches):

.. list-table::
   :header-rows: 1

   * - attempt
     - spread of 1/Q_B, and of 1/Q_A
     - what else moved
   * - the MOS lead alone
     - 0.110 (7.2% each way at 1.307), 0.076 (2.1% at 0.541)
     -
   * - a gate capacitor across the mirror output's degeneration (tt only)
     -
     - the mirror's phase went from -8.9 to +1.6 to +9.7 degrees with 24 to 48 um: too much lead, dropped
   * - ota_lin2's lead 110 um wide in place of 86
     - 0.110, 0.050
     - Q_B at tt fell to 1.133
   * - leads of 140 and 110 um in both transconductors
     - the fit failed at two corners
     - dropped
   * - two mirror degeneration units in place of three
     - 0.101, 0.050
     - noise ratio 0.488 at tt
   * - two more cascode string units in both transconductors (four corners)
     - cold Q_B down 1.2 to 1.7%
     - headroom at slow_hot_low_rc fell to -2.2 mV (ota_lin) and 8.3 mV (ota_lin2): dropped
   * - a 24/0.3 mirror with three units
     - 0.081, 0.051
     - ota_lin2's headroom at 0.75 V went negative at slow_hot_low_rc: dropped
   * - an lvt 24/0.35 mirror with three units
     - 0.080, 0.060
     - noise ratio 0.426 and headroom kept, but the transconductor bench names ota_lin2's mirror as nfet_01v8,
       so that row could not run: not taken
   * - a mirror-side fold of 150/0.25
     -
     - its lag fell from -10.7 to -8.9 degrees at tt, but ota_lin2 kept only 16.8 mV at slow_cold: dropped
   * - a 48/0.3 mirror with two units, and follower_fast's nfet units at 96/0.5
     - 0.086 (5.6% at 1.307), 0.047 (1.3% at 0.541)
     - stands

ota_lin2's mirror is now 48/0.3 with two degeneration units a side (its phase in section B at tt -3.8 degrees
against -9.3), at a noise ratio of 0.481 against 0.471. follower_fast's nfet units went from 24/0.5 to 96/0.5 at
the same current, which raised the W1 tail's margin at slow_cold_low_rc with the input at 0.75 V from 31.2 to
48.8 mV. The supply current at tt is 5.18 mA, the output noise at fast_hot_low_rc 259.8 uVrms (275.8 before), and
the worst follower phase margin 58.0 degrees.

The ac bench's fourth-order fit gave section A's pole and Q very differently from the section's own response:
with a free delay it could trade the low-Q section against the delay, and on these cells it put section A at
44.2 MHz and Q 0.495 at tt, where the section's own response gives 36.0 MHz and 0.556. The ac figures now fit
each section on its own response, which the bench already wrote (cascade.fit_sections), and the band_ratio row
reads those poles. tools/tune_cascade.py converges on them in three rounds, where it alternated before.

A Gm that follows half of R's temperature term
----------------------------------------------
With each Gm following 1/R, the pole frequency carries R's body coefficient (about +523 ppm/K in ngspice, 7.1%
from -40 to 95 C), while res_high_po's heads (about 143 Ohm a unit at 2.85 um) move only about 1.4% over the same
range. Two attempts, code 00, without mismatch, on the cells of the two notes above:

.. list-table::
   :header-rows: 1

   * - attempt
     - -3 dB frequency, least and greatest
     - spread
     - other figures
   * - before (the MOS lead, bias4 as in run E)
     - 26.37 (slow_hot) to 53.36 MHz (fast_cold)
     - 2.023
     -
   * - 1: bias4's multiplier resistor as eight short units (0.69 by 0.5 um, mostly head) and a 2 um trim unit,
       with a 0.35 by 150 um shunt from n1 to vss that takes more of XM1's current cold
     - 26.98 to 52.15 MHz
     - 1.933
     - the bias current's slope rose from 2080 to 2840 ppm/K; Gm moves only about a fifth as much as the bias
       current, because the degeneration sets most of it; the stages lost up to 37 mV of headroom at
       slow_hot_low_rc, and a shunt under 85 um long let slow_cold fall into a second state at 5 uA: reverted
   * - before (the MOS lead, with the mirror and follower of the note above)
     - 24.33 (slow_hot) to 49.71 MHz (fast_cold)
     - 2.043
     -
   * - 2: each transconductor's pair degeneration as short units (ota_lin three of 0.7 um a side, 667 Ohm; ota_lin2
       five of 0.5 um a side, 1 kOhm), over half of each unit in its heads
     - 25.37 (slow_hot) to 47.42 MHz (fast_cold)
     - 1.869
     - slow_hot and slow_cold now within 0.6% of each other; Q_B 1.091 to 1.143, Q_A 0.534 to 0.565
       (section fits); noise ratio 0.423 and 0.453 at slow_cold; section B's THD -55.3 dB at tt and -50.5 dB at
       slow_cold

The second stands: the degeneration sets about two thirds of 1/Gm in ota_lin2 and under half in ota_lin, so a
degeneration that follows about 40% of the body's coefficient leaves each Gm following a little over half of R's.
The sheet corners of the heads (about 12.5% each way) are close to the body's (+13.8 and -14.8%), so Gm still
follows R over process and Q stays a resistor ratio to within about 1%. The biquad keeps its own cells and its rule
that f0 follows 1/(R C).

The capacitor table placed again
--------------------------------
With each section fitted on its own response, ``python3 tools/tune_cascade.py 4`` (target 38.2 MHz, the window's
geometric middle at code 00) settled in three rounds, alternating only between two placements of C1a one fine
unit apart. The table that stands is its last round's. At tt it gives section A 38.10 MHz and Q 0.539, section B
38.29 MHz and Q 1.312 at code 00, and Q_A 0.540 to 0.542 and Q_B 1.298 to 1.321 at the other codes. In run J the
-3 dB frequency at code 00 without mismatch runs from 28.06 (slow_hot) to 51.71 MHz (fast_cold), inside the window
at every corner with a spread of 1.843 against 1.857, and the 30 samples at each corner spread it by about 1.7%
each way, which takes the extremes to 27.73 and 53.10 MHz. Rejection at 200 MHz fell to 38.87 dB at fast_cold:
the MOS lead and the faster mirror each took about 2.5 dB of attenuation there, and putting either back costs the
Q spread that it cut (scratch runs at fast_cold: the MIM lead 41.3 dB, the 96/0.3 mirror 41.5 dB). A resistor in
series with the gate capacitors, one or two units, moved f0 up by 7 and 15% and gave 38.8 and 40.3 dB before any
new placement, with a wider Q_B spread.
