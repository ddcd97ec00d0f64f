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
