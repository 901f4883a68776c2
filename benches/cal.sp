kunoff calibration from enable to lock
.include ../spice/kunoff.sp
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.param vos=0.008
.option method=gear reltol=1e-3

* SUPPLY
vsupply vdd 0 {vdd}

* INPUT
* 0.75 V common mode and the offset, 1 kOhm a side, and a seeded noise source
* whose size the control block takes from a .noise run. Its steps sit 3 ns off
* the clock edges, because a noise step on a clock breakpoint stalls the time step.
vcommon common 0 0.75
voffset offset common {vos/2}
vnoise_in sense offset dc 0 ac 1
bnoise noisy sense v=v(unit_noise)*v(noise_scale)
vunit_noise unit_noise 0 dc 0 trrandom(2 25n 3n 1 0)
vnoise_scale noise_scale 0 dc 0
rsource_p noisy inp 1k
vreturn common_n common {-vos/2}
rsource_n common_n inn 1k

* CLOCK AND CONTROL
* EN is high for the .noise operating point and rises at 1 us in the transient.
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
ven en 0 dc 0 pulse(0 {vdd} 1u 1n 1n 1 2)
vreset rst_n 0 dc 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
vcal cal 0 0
vavg avg 0 {vdd}

* RUN TIMER
* Counts 1 V a microsecond, for the stop 1 us after LOCK.
vtimer timer 0 pwl(0 0 20u 20)

* CHANNEL
xdut vdd 0 inp inn outp outn clk rst_n en cal avg lock ovr code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 kunoff
cload_p outp 0 1p
cload_n outn 0 1p

.control

* NOISE POINT
* The search block's outputs are low at an operating point, so the DAC sits at
* code 0 there. The .noise point takes the input offset that code 0 cancels,
* found on a dc sweep, so that the chain runs at its normal gain.
set vos_half = "$&@voffset[dc]"
set supply = "$&@vsupply[dc]"
alter ven dc = $supply
alter vreturn dc = 0
dc voffset -30m 30m 0.5m
let vdiff_dc = v(outp) - v(outn)
meas dc balance when vdiff_dc=0
set balance = "$&balance"
alter voffset dc = $balance
op
let balance_mv = (v(outp) - v(outn)) * 1e3
echo "noise point: input offset $balance V, output $&balance_mv mV"

* density at 1 MHz referred to the input, for 25 ns samples
noise v(outp,outn) vnoise_in dec 10 100k 10meg
setplot previous
let noise_density = inoise_spectrum[10]
let noise_sigma = noise_density / sqrt(2 * 25n)
print noise_density noise_sigma
set noise_value = "$&noise_sigma"
alter voffset dc = $vos_half
alter vreturn dc = -$vos_half
alter ven dc = 0
alter vnoise_scale = $noise_value
save v(outp) v(outn) v(lock) v(ovr) v(en) v(vdd) v(timer) i(vsupply) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* The run stops 1 us after LOCK, or at 13 us without it.
let stop_level = 0.9 * $supply
stop when v(lock) > $&stop_level
tran 5n 13u
let half = v(vdd)[0] / 2
meas tran enabled when v(en)=$&half rise=1
meas tran locked when v(lock)=$&half rise=1
let stop_at = (locked + 1.02u) * 1e6
delete all
stop when v(timer) > $&stop_at
resume
let lock_window = locked + 1u
let vdiff = v(outp) - v(outn)
meas tran vout avg vdiff from=locked to=lock_window
meas tran idd avg i(vsupply) from=enabled to=locked
let code_now = 1024*(v(code10) gt half) + 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half) + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + 1*(v(code0) gt half)
meas tran code find code_now at=$&lock_window
meas tran ovr_level find v(ovr) at=$&lock_window
let ovr = ovr_level gt half
let residual_mv = abs(vout) * 1e3
let lock_us = (locked - enabled) * 1e6
let idd_ua = abs(idd) * 1e6
print residual_mv lock_us idd_ua code ovr
.endc
.end
