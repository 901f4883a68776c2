* INPUT
* 0.50 V common mode and the offset, 1 kOhm a side, and a seeded noise source
* whose size the control block below takes from a .noise run. Its steps sit 3 ns
* off the clock edges, because a noise step on a clock breakpoint stalls the time
* step. The deck sets noise_gate to 1 where the noise is to run.
vcommon common 0 0.50
voffset offset common {vos/2}
vnoise_in sense offset dc 0 ac 1
bnoise noisy sense v=v(unit_noise)*v(noise_scale)*v(noise_gate)
vunit_noise unit_noise 0 dc 0 trrandom(2 25n 3n 1 0)
vnoise_scale noise_scale 0 dc 0
rsource_p noisy inp 1k
vreturn common_n common {-vos/2}
rsource_n common_n inn 1k

.control

* NOISE POINT
* This block runs before the deck's own and needs its vsupply, ven, outp and outn.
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
.endc
