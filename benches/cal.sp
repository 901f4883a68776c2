kunoff calibration from enable to lock
.include ../spice/kunoff.sp
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.include ../spice/kunoff_buffer.sp
.param vos=0.008
.option method=gear reltol=1e-3

* SUPPLY
vsupply vdd 0 {vdd}

* INPUT
* The noise runs through the search and stops as LOCK rises, so that the residual
* window averages the held code's own output and not the noise of the window.
bnoise_gate noise_gate 0 v = max(0, 1 - v(lock) / {vdd})
.include noisy_input.inc

* CLOCK AND CONTROL
* EN is high for the .noise operating point and rises at 1 us in the transient.
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
ven en 0 dc 0 pulse(0 {vdd} 1u 1n 1n 1 2)
vreset rst_n 0 dc 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
vcal cal 0 0
vavg avg 0 {vdd}

* EDGE STEPS
* Breakpoints every 0.25 ns over the first 2.5 ns of each CLK edge, where the
* comparator strobes and resets and the search block's lines switch. The step
* otherwise grows to 0.4 ns into the receiver and latch switching, and a run could
* stop there with "timestep too small" (seen 1.9 ns after a strobe). The source
* drives nothing.
vedge_steps edge_steps 0 pwl(0 0 50n 0 50.25n 0 50.5n 0 50.75n 0 51n 0 51.25n 0 51.5n 0 51.75n 0 52n 0
+ 52.25n 0 52.5n 0 100n 0 100.25n 0 100.5n 0 100.75n 0 101n 0 101.25n 0 101.5n 0 101.75n 0 102n 0
+ 102.25n 0 102.5n 0 150n 0) r=50n

* RUN TIMER
* Counts 1 V a microsecond, for the stop after the residual window.
vtimer timer 0 pwl(0 0 20u 20)

* CHANNEL
xdut vdd 0 inp inn outp outn clk rst_n en cal avg lock ovr code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 kunoff
cload_p outp 0 1p
cload_n outn 0 1p

.control
save v(outp) v(outn) v(lock) v(ovr) v(en) v(vdd) v(timer) i(vsupply) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* The residual is the mean output from 0.5 us to 1.5 us after LOCK, once the
* step to the locked code has settled. The run stops just after that window, or
* at 13 us without LOCK.
let stop_level = 0.9 * @vsupply[dc]
stop when v(lock) > $&stop_level

* ngspice lowers trtol from 7 to 1 for any XSPICE device, here the search
* block's bridges. It is set back to 7, as in the wake bench, because the
* breakpoints already hold the steps short at the clock edges.
set xtrtol=7
tran 5n 13u
let half = v(vdd)[0] / 2
meas tran enabled when v(en)=$&half rise=1
meas tran locked when v(lock)=$&half rise=1
let stop_at = (locked + 1.52u) * 1e6
delete all
stop when v(timer) > $&stop_at
resume
let window_start = locked + 0.5u
let lock_window = locked + 1.5u
let vdiff = v(outp) - v(outn)
meas tran vout avg vdiff from=$&window_start to=$&lock_window
meas tran idd avg i(vsupply) from=$&enabled to=$&locked
let code_now = 1024*(v(code10) gt half) + 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half) + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + 1*(v(code0) gt half)
meas tran code find code_now at=$&lock_window
meas tran ovr_level find v(ovr) at=$&lock_window
let ovr = ovr_level gt half
let residual_mv = abs(vout) * 1e3
let lock_us = (locked - enabled) * 1e6
let idd_ua = abs(idd) * 1e6
print residual_mv lock_us idd_ua code ovr
wrdata cal_trace.dat vdiff code_now
.endc
.end
