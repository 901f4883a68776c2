kunoff wake with the held code
.include ../spice/kunoff.sp
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.include ../spice/kunoff_buffer.sp
.param vos=0.008
.option method=gear reltol=1e-3

* SUPPLY
vsupply vdd 0 {vdd}

* INPUT
* The noise runs through the search and stops as LOCK rises, as in the cal bench.
* The window keeps it off from the first sleep on, because the chain puts some
* 5 mV rms of it on the output, which the 15 mV band of the wake measure would
* read as settling.
vnoise_window noise_window 0 dc 1 pwl(0 1 8.6u 1 8.601u 0)
bnoise_gate noise_gate 0 v = v(noise_window) * max(0, 1 - v(lock) / {vdd})
.include noisy_input.inc

* CLOCK AND CONTROL
* EN is high for the .noise operating point. In the transient it rises at 0.3 us
* for the calibration, which locks within 7.8 us of it, falls at 8.6 us for 1 us
* of sleep, and rises again with CAL low. The header's clamp takes the switched
* rail under 5 mV within 50 ns of EN's fall, so the sleep is ample for it. The
* run ends 4.05 us after the wake, since the wake measure needs 4 us from EN's
* mid-level.
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
ven en 0 dc 0 pwl(0 0 0.3u 0 0.301u {vdd} 8.6u {vdd} 8.601u 0 9.6u 0 9.601u {vdd})
vreset rst_n 0 dc 0 pulse(0 {vdd} 0.1u 1n 1n 1 2)
vcal cal 0 0
vavg avg 0 {vdd}

* EDGE STEPS
* Breakpoints every 0.25 ns over the first 1.5 ns of each CLK edge, where the
* comparator strobes and resets and the search block's lines switch. The step
* otherwise grows to 0.4 ns into the receiver and latch switching, and a run could
* stop there with "timestep too small". The source drives nothing.
vedge_steps edge_steps 0 pwl(0 0 50n 0 50.25n 0 50.5n 0 50.75n 0 51n 0 51.25n 0 51.5n 0 100n 0 100.25n 0
+ 100.5n 0 100.75n 0 101n 0 101.25n 0 101.5n 0 150n 0) r=50n

* CHANNEL
xdut vdd 0 inp inn outp outn clk rst_n en cal avg lock ovr code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 kunoff
cload_p outp 0 1p
cload_n outn 0 1p

.control
save v(outp) v(outn) v(lock) v(en) v(vdd) v(xdut.vdd_switched) v(xdut.rail_up)

* ngspice lowers trtol from 7 to 1 for any XSPICE device, here the search
* block's bridges. It is set back to 7, which cuts a run by a quarter, because
* the steps are held short at the clock edges by the breakpoints anyway. The
* settling moved by under 3 ns at the three corners, and the fast corner locked
* one LSB away at each offset.
set xtrtol=7

* The settling, the relock time and the lead of LOCK over the settling are
* measured by scripts/settle.tcl on wake.dat.
tran 5n 13.65u
let half = @vsupply[dc] / 2
meas tran locked when v(lock)=$&half rise=1
let lock_us = (locked - 0.3u) * 1e6
print lock_us

* SWITCHED RAIL AT THE WAKE
* Taken from EN's second rise: the rail when it rises, the rail back at 95 % of
* VDD and RAIL_UP. The switched part leaves reset two clocks after RAIL_UP.
meas tran woke when v(en)=$&half rise=2
meas tran rail_asleep find v(xdut.vdd_switched) when v(en)=$&half rise=2
let rail_level = 0.95 * @vsupply[dc]
meas tran rail_back when v(xdut.vdd_switched)=$&rail_level rise=1 td=$&woke
meas tran rail_sensed when v(xdut.rail_up)=$&half rise=1 td=$&woke
let rail_asleep_mv = abs(rail_asleep) * 1e3
let rail_back_ns = (rail_back - woke) * 1e9
let rail_sensed_ns = (rail_sensed - woke) * 1e9
print rail_asleep_mv rail_back_ns rail_sensed_ns

let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(lock) vdiff v(outp) v(outn) v(vdd)
.endc
.end
