* bank block testbench: coarse and fine leaves, each a bank of one unit with its own driver
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bank.spice
.include cells/bank_fine.spice
.include cells/bank_driver.spice
.temp 27
.param vdd=1.8 vcm=0.9 step=0.2

Vdd vdd 0 {vdd}
Vlow low 0 0

* every bank is held closed until ready rises at 100 ns
Vready ready 0 pwl(0 0 100n 0 101n {vdd})

* admittance at top, closed, then the open unit's charge for a 50 mV step of top at 1 us
Vac_coarse top_coarse 0 dc {vcm} ac 1 pwl(0 {vcm} 1u {vcm} 1.01u {vcm + 0.05})
Vac_fine top_fine 0 dc {vcm} ac 1 pwl(0 {vcm} 1u {vcm} 1.01u {vcm + 0.05})
Vbit_ac bit_ac 0 {vdd}
xac_coarse_driver gate_xac_coarse vdd 0 bit_ac ready bank_driver
xac_coarse top_coarse gate_xac_coarse 0 bank
xac_fine_driver gate_xac_fine vdd 0 bit_ac ready bank_driver
xac_fine top_fine gate_xac_fine 0 bank_fine

* charge injection onto 2 pF held at vcm by 1.33 kOhm: the bank opens at 500 ns and closes at 1.5 us
Vcm vcm 0 {vcm}
Vbit_inject bit_inject 0 pwl(0 {vdd} 500n {vdd} 501n 0 1500n 0 1501n {vdd})
Cinject_coarse inject_coarse 0 2p
Rinject_coarse inject_coarse vcm 1.33k
xinject_coarse_driver gate_xinject_coarse vdd 0 bit_inject ready bank_driver
xinject_coarse inject_coarse gate_xinject_coarse 0 bank
Cinject_fine inject_fine 0 2p
Rinject_fine inject_fine vcm 1.33k
xinject_fine_driver gate_xinject_fine vdd 0 bit_inject ready bank_driver
xinject_fine inject_fine gate_xinject_fine 0 bank_fine

* leakage: open from 100 ns, then top steps up at 3 us and the plate follows it, then drifts by leakage alone
Vleak leak 0 pwl(0 {vcm} 3u {vcm} 3.1u {vcm + step})
xleak_coarse_driver gate_xleak_coarse vdd 0 low ready bank_driver
xleak_coarse leak gate_xleak_coarse 0 bank
xleak_fine_driver gate_xleak_fine vdd 0 low ready bank_driver
xleak_fine leak gate_xleak_fine 0 bank_fine

.control
set num_threads=1

* closed: on-resistance and capacitance at 10 MHz
op
let gate_high = 0.9 * v(vdd)
let gate_low = 0.1 * v(vdd)
set gate_high = $&gate_high
set gate_low = $&gate_low
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let y = -i(vac_coarse)
let r_on_coarse_ohm = real(1 / y)
let c_closed_coarse_ff = imag(y) / omega * 1e15
let tau_coarse_ps = r_on_coarse_ohm * c_closed_coarse_ff * 1e-3
echo "r_on_coarse_ohm = $&r_on_coarse_ohm"
echo "c_closed_coarse_ff = $&c_closed_coarse_ff"
echo "tau_coarse_ps = $&tau_coarse_ps"
set closed_coarse = $&c_closed_coarse_ff
let y = -i(vac_fine)
let r_on_fine_ohm = real(1 / y)
let c_closed_fine_ff = imag(y) / omega * 1e15
let tau_fine_ps = r_on_fine_ohm * c_closed_fine_ff * 1e-3
echo "r_on_fine_ohm = $&r_on_fine_ohm"
echo "c_closed_fine_ff = $&c_closed_fine_ff"
echo "tau_fine_ps = $&tau_fine_ps"
set closed_fine = $&c_closed_fine_ff

* The open plate floats at exactly 0 V in an operating point, where the switch's source and drain trade places
* and its off capacitance is not well defined, so the open unit is measured in the transient instead, with its
* plate where opening leaves it.
alter vbit_ac dc = 0

* open unit, injection and leakage, from the operating point with every bank closed
save vcm vac_coarse#branch vac_fine#branch inject_coarse inject_fine xleak_coarse.plate xleak_fine.plate gate_xinject_coarse xinject_coarse.plate
tran 0.1n 25u 0 5n
meas tran charge_coarse integ i(vac_coarse) from=0.99u to=1.1u
meas tran charge_fine integ i(vac_fine) from=0.99u to=1.1u
let c_open_coarse_ff = -charge_coarse / 0.05 * 1e15
let c_open_fine_ff = -charge_fine / 0.05 * 1e15
let open_coarse_pct = c_open_coarse_ff / $closed_coarse * 100
let open_fine_pct = c_open_fine_ff / $closed_fine * 100
echo "c_open_coarse_ff = $&c_open_coarse_ff"
echo "c_open_fine_ff = $&c_open_fine_ff"
echo "open_coarse_pct = $&open_coarse_pct"
echo "open_fine_pct = $&open_fine_pct"

let gap_coarse = v(inject_coarse) - v(vcm)
let gap_fine = v(inject_fine) - v(vcm)
meas tran area_open_coarse integ gap_coarse from=400n to=1400n
meas tran area_close_coarse integ gap_coarse from=1400n to=2400n
meas tran area_open_fine integ gap_fine from=400n to=1400n
meas tran area_close_fine integ gap_fine from=1400n to=2400n
meas tran low_open_coarse min gap_coarse from=400n to=1400n
meas tran high_close_coarse max gap_coarse from=1400n to=2400n
meas tran low_open_fine min gap_fine from=400n to=1400n
meas tran high_close_fine max gap_fine from=1400n to=2400n
meas tran fall_coarse_ns trig v(gate_xinject_coarse) val=$gate_high fall=1 targ v(gate_xinject_coarse) val=$gate_low fall=1
meas tran plate_after_open_coarse find v(xinject_coarse.plate) at=1400n
let q_open_coarse_fc = area_open_coarse / 1330 * 1e15
let q_close_coarse_fc = area_close_coarse / 1330 * 1e15
let q_open_fine_fc = area_open_fine / 1330 * 1e15
let q_close_fine_fc = area_close_fine / 1330 * 1e15
let dip_open_coarse_mv = low_open_coarse * 1e3
let peak_close_coarse_mv = high_close_coarse * 1e3
let dip_open_fine_mv = low_open_fine * 1e3
let peak_close_fine_mv = high_close_fine * 1e3
let fall_coarse_ns = fall_coarse_ns * 1e9
let plate_after_open_coarse_mv = plate_after_open_coarse * 1e3

* leakage current out of the plate, from its drift over 20 us
meas tran start_coarse find v(xleak_coarse.plate) at=5u
meas tran end_coarse find v(xleak_coarse.plate) at=25u
meas tran start_fine find v(xleak_fine.plate) at=5u
meas tran end_fine find v(xleak_fine.plate) at=25u
let leak_coarse_pa = (start_coarse - end_coarse) / 20e-6 * $closed_coarse * 1e-3
let leak_fine_pa = (start_fine - end_fine) / 20e-6 * $closed_fine * 1e-3
let leak_plate_coarse_mv = start_coarse * 1e3
let leak_plate_fine_mv = start_fine * 1e3

echo "q_open_coarse_fc = $&q_open_coarse_fc"
echo "q_close_coarse_fc = $&q_close_coarse_fc"
echo "q_open_fine_fc = $&q_open_fine_fc"
echo "q_close_fine_fc = $&q_close_fine_fc"
echo "dip_open_coarse_mv = $&dip_open_coarse_mv"
echo "peak_close_coarse_mv = $&peak_close_coarse_mv"
echo "dip_open_fine_mv = $&dip_open_fine_mv"
echo "peak_close_fine_mv = $&peak_close_fine_mv"
echo "gate_fall_coarse_ns = $&fall_coarse_ns"
echo "plate_after_open_coarse_mv = $&plate_after_open_coarse_mv"
echo "leak_plate_coarse_mv = $&leak_plate_coarse_mv"
echo "leak_coarse_pa = $&leak_coarse_pa"
echo "leak_fine_pa = $&leak_fine_pa"
.endc
.end
