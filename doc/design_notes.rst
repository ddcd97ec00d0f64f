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
