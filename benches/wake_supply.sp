kunoff wake with the held code after the supply has moved asleep
.include ../spice/kunoff.sp
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.include ../spice/kunoff_buffer.sp
.param vos=0.008
.option method=gear reltol=1e-3

* SUPPLY
* The channel calibrates at the corner's supply, and the supply falls to 1.08 V
* over 1 us while EN is low.
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 8.7u {vdd} 9.7u 1.08)

* INPUT
* As in the wake bench, the noise runs through the search and stops as LOCK
* rises, and the window keeps it off from the sleep on.
vnoise_window noise_window 0 dc 1 pwl(0 1 8.6u 1 8.601u 0)
bnoise_gate noise_gate 0 v = v(noise_window) * max(0, 1 - v(lock) / {vdd})
.include noisy_input.inc

* CLOCK AND CONTROL
* EN rises at 0.3 us for the calibration, falls at 8.6 us and rises again at
* 9.8 us with CAL low, once the supply has settled. The sources keep the levels
* of the calibration's supply. Each of them meets a CMOS gate of the channel or
* the search block's input bridge, so 0.12 V over the lowered supply only
* drives those gates harder.
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
ven en 0 dc 0 pwl(0 0 0.3u 0 0.301u {vdd} 8.6u {vdd} 8.601u 0 9.8u 0 9.801u {vdd})
vreset rst_n 0 dc 0 pulse(0 {vdd} 0.1u 1n 1n 1 2)
vcal cal 0 0
vavg avg 0 {vdd}

* EDGE STEPS
* Breakpoints through the first 1.5 ns of each CLK edge, as in the wake bench.
vedge_steps edge_steps 0 pwl(0 0 50n 0 50.25n 0 50.5n 0 50.75n 0 51n 0 51.25n 0 51.5n 0 100n 0 100.25n 0
+ 100.5n 0 100.75n 0 101n 0 101.25n 0 101.5n 0 150n 0) r=50n

* CHANNEL
xdut vdd 0 inp inn outp outn clk rst_n en cal avg lock ovr code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 kunoff
cload_p outp 0 1p
cload_n outn 0 1p

.control
save v(outp) v(outn) v(lock) v(en) v(vdd)

* trtol back to 7 for the search block's bridges, as in the wake bench
set xtrtol=7

* The settling, the relock time and the lead of LOCK over the settling are
* measured by scripts/settle.tcl on wake.dat.
tran 5n 13.85u
let half = @vsupply[dc] / 2
meas tran locked when v(lock)=$&half rise=1
let lock_us = (locked - 0.3u) * 1e6
meas tran woke when v(en)=$&half rise=2
meas tran supply_at_wake find v(vdd) when v(en)=$&half rise=2
print lock_us supply_at_wake

let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(lock) vdiff v(outp) v(outn) v(vdd)
.endc
.end
