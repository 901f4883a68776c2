kunoff wake with a code held from a calibration 10 C away
.include ../spice/kunoff.sp
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.include ../spice/kunoff_buffer.sp
.param vos=0.008
.option method=gear reltol=1e-3

* SUPPLY
vsupply vdd 0 {vdd}
btemperature temperature 0 v=temper

* INPUT
* The noise runs through the search and stops as LOCK rises. The wake transient
* runs without it.
bnoise_gate noise_gate 0 v = max(0, 1 - v(lock) / {vdd})
.include noisy_input.inc

* CLOCK AND CONTROL
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
ven en 0 dc 0 pulse(0 {vdd} 1u 1n 1n 1 2)
vreset rst_n 0 dc 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
vcal cal 0 0
vavg avg 0 {vdd}

* EDGE STEPS
* Breakpoints every 0.25 ns over the first 1.5 ns of each CLK edge, where the
* comparator strobes and resets and the search block's lines switch. The step
* otherwise grows to 0.4 ns into the receiver and latch switching, and a run could
* stop there with "timestep too small". The source drives nothing.
vedge_steps edge_steps 0 pwl(0 0 50n 0 50.25n 0 50.5n 0 50.75n 0 51n 0 51.25n 0 51.5n 0 100n 0 100.25n 0
+ 100.5n 0 100.75n 0 101n 0 101.25n 0 101.5n 0 150n 0) r=50n

* CALIBRATING CHANNEL
xdut vdd 0 inp inn outp outn clk rst_n en cal avg lock ovr code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 kunoff
cload_p outp 0 1p
cload_n outn 0 1p

* HELD-CODE CHANNEL
* The search block starts from reset in every transient, so the held code is
* carried into the second transient on static lines of a second channel. That
* channel sleeps through the calibration and the first channel through the wake.
vheld_en held_en_source 0 dc 0 pulse(0 {vdd} 1 1n 1n 1 2)
rheld_en held_en_source held_en 50
xheld vdd 0 inp inn held_outp held_outn clk held_en line14 line13 line12 line11 line10 line9 line8
+ line7 line6 line5 line4 line3 line2 line1 line0 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 low2 low1 low0 0 held_cmp kunoff_core
cheld_p held_outp 0 1p
cheld_n held_outn 0 1p
vline14 line14 0 0
vline13 line13 0 0
vline12 line12 0 0
vline11 line11 0 0
vline10 line10 0 0
vline9 line9 0 0
vline8 line8 0 0
vline7 line7 0 0
vline6 line6 0 0
vline5 line5 0 0
vline4 line4 0 0
vline3 line3 0 0
vline2 line2 0 0
vline1 line1 0 0
vline0 line0 0 0
vfine14 fine14 0 0
vfine13 fine13 0 0
vfine12 fine12 0 0
vfine11 fine11 0 0
vfine10 fine10 0 0
vfine9 fine9 0 0
vfine8 fine8 0 0
vfine7 fine7 0 0
vfine6 fine6 0 0
vfine5 fine5 0 0
vfine4 fine4 0 0
vfine3 fine3 0 0
vfine2 fine2 0 0
vfine1 fine1 0 0
vfine0 fine0 0 0
vlow2 low2 0 0
vlow1 low1 0 0
vlow0 low0 0 0

.control
save v(outp) v(outn) v(lock) v(vdd) v(temperature) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* CALIBRATION AT THE CORNER'S TEMPERATURE
tran 5n 11u
let half = v(vdd)[0] / 2
let supply = v(vdd)[0]
let start_temp = v(temperature)[0]
set high = "$&supply"
set calibration_temp = "$&start_temp"
meas tran locked when v(lock)=$&half rise=1
let window_start = locked + 0.5u
let window_end = locked + 1.5u
let vdiff = v(outp) - v(outn)
meas tran calibrated avg vdiff from=$&window_start to=$&window_end
let code_now = 1024*(v(code10) gt half) + 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half) + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + 1*(v(code0) gt half)
meas tran code find code_now at=$&window_end
set code = "$&code"
set calibrated = "$&calibrated"

* HELD CODE ON THE STATIC LINES
let lines = floor($code / 128)
let fine = floor(($code - 128 * lines) / 8)
let low = $code - 128 * lines - 8 * fine
let k = 0
while k < 15
  set index = $&k
  let level = $high * (lines gt k)
  alter vline$index = $&level
  let level = $high * (fine gt k)
  alter vfine$index = $&level
  let k = k + 1
end
let level = $high * (floor(low / 4) gt 0)
alter vlow2 = $&level
let level = $high * ((floor(low / 2) - 2 * floor(low / 4)) gt 0)
alter vlow1 = $&level
let level = $high * ((low - 2 * floor(low / 2)) gt 0)
alter vlow0 = $&level

* WAKE 10 C AWAY
* 10 C warmer, or colder where that would leave the range
let wake_temp = $calibration_temp + 10
if wake_temp gt 85
  let wake_temp = $calibration_temp - 10
end
set wake_temp = "$&wake_temp"
option temp = $wake_temp
alter vnoise_scale dc = 0
alter @ven[pulse] = [ 0 $high 1 1n 1n 1 2 ]
alter @vheld_en[pulse] = [ 0 $high 1u 1n 1n 1 2 ]
save v(held_outp) v(held_outn) v(held_en) v(temperature)
tran 5n 6u
let held = v(held_outp) - v(held_outn)
let error = abs(held - $calibrated)
meas tran final avg held from=5u to=6u
meas tran settled when error=0.015 cross=last
let final_error_mv = abs(final - $calibrated) * 1e3
let settle_us = (settled - 1u) * 1e6
let wake_temp = $wake_temp
let calibration_temp = $calibration_temp
let code = $code
let calibrated_mv = $calibrated * 1e3
print calibration_temp wake_temp code calibrated_mv final_error_mv settle_us
.endc
.end
