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
