kunoff bias, stage1 and stage2 block bench
.include ../build/xschem/kunoff_bias.spice
.include ../build/xschem/kunoff_stage1.spice
.include ../build/xschem/kunoff_stage2.spice
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
* EN is high for the operating point, .ac and .noise. The transient starts
* asleep and wakes at 0.5 us.
vsupply vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 0.5u 0 0.501u {vdd})
venb enb 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* BIAS
* The two sinks end in voltage sources at VDD - 0.5 V, standing in for the
* PMOS diodes of the DAC reference and the comparator.
xbias vdd 0 en enb vbn vbp idac icmp kunoff_bias
vidac vdac_diode idac 0
vicmp vcmp_diode icmp 0
vdac_ref vdac_diode 0 {vdd-0.5}
vcmp_ref vcmp_diode 0 {vdd-0.5}

* INPUT
* A single-ended drive of INP gives the differential gain, with both 1 kOhm
* sources in the noise.
vcommon common 0 0.75
vin drive_p common dc 0 ac 1
rsource_p drive_p inp 1k
rsource_n common inn 1k

* CHANNEL
xstage1 vdd 0 inp inn s1p s1n vbn vbp kunoff_stage1
xstage2 vdd 0 s1p s1n outp outn vbn vbp kunoff_stage2

* DAC STAND-IN AND LOADS
* The stand-in has a supply of its own, so vsupply sees the bias and the stages
* alone.
vdac_supply vdd_dac 0 {vdd}
idac_p vdd_dac s1p dc 1.4u pwl(0 0 0.5u 0 0.6u 1.4u)
idac_n vdd_dac s1n dc 1.4u pwl(0 0 0.5u 0 0.6u 1.4u)
cdac_p s1p 0 60f
cdac_n s1n 0 60f
cload_p outp 0 1p
cload_n outn 0 1p

.control
* OPERATING POINT
op
let drop1_v = v(vdd) - v(s1p)
let drop2_v = v(vdd) - v(outp)
let tail1_vds = v(xstage1.tail)
let idd_ua = -i(vsupply) * 1e6
let idac_ua = i(vidac) * 1e6
let icmp_ua = i(vicmp) * 1e6
let gm1_us = @n.xstage1.xminp.nsg13_lv_nmos[gm] * 1e6
print drop1_v drop2_v tail1_vds idd_ua idac_ua icmp_ua gm1_us

* GAIN AND BANDWIDTH
ac dec 20 1k 1g
let gain = vdb(outp, outn)
meas ac gain_db find gain at=1k
let gain1 = vdb(s1p, s1n)
meas ac gain1_db find gain1 at=1k
let edge = gain_db - 3
meas ac bw_hz when gain=edge fall=1
let bw_mhz = bw_hz / 1e6
print gain_db gain1_db bw_mhz

* NOISE, 1 KHZ TO 2 MHZ
noise v(outp, outn) vin dec 20 1k 2meg
setplot noise2
let input_uv = inoise_total * 1e6
print input_uv

* SLEEP AND WAKE
tran 2n 4u
meas tran idd_sleep avg i(vsupply) from=0.3u to=0.5u
let idd_sleep_ua = -idd_sleep * 1e6
meas tran icmp_final avg i(vicmp) from=3.5u to=4u
meas tran idac_final avg i(vidac) from=3.5u to=4u
let icmp_dev = abs(i(vicmp) / icmp_final - 1)
let idac_dev = abs(i(vidac) / idac_final - 1)
meas tran icmp_in when icmp_dev=0.02 fall=last
meas tran idac_in when idac_dev=0.02 fall=last
let icmp_settle_us = (icmp_in - 0.5u) * 1e6
let idac_settle_us = (idac_in - 0.5u) * 1e6
print idd_sleep_ua icmp_settle_us idac_settle_us

* IDAC OVER GM1
* Idac from the sink over gm of the INP device from .op, slope from 17 to 37 C.
option temp=17
op
set idac_17 = "$&i(vidac)" gm_17 = "$&@n.xstage1.xminp.nsg13_lv_nmos[gm]"
option temp=37
op
set idac_37 = "$&i(vidac)" gm_37 = "$&@n.xstage1.xminp.nsg13_lv_nmos[gm]"
option temp=-40
op
set idac_cold = "$&i(vidac)" gm_cold = "$&@n.xstage1.xminp.nsg13_lv_nmos[gm]"
option temp=85
op
set idac_hot = "$&i(vidac)" gm_hot = "$&@n.xstage1.xminp.nsg13_lv_nmos[gm]"
option temp=27
op
let r27 = i(vidac) / @n.xstage1.xminp.nsg13_lv_nmos[gm]
let idac_gm1_mv = r27 * 1e3
let tc_pct_per_c = ($idac_37 / $gm_37 - $idac_17 / $gm_17) / (20 * r27) * 100
let span_cold_pct = ($idac_cold / $gm_cold / r27 - 1) * 100
let span_hot_pct = ($idac_hot / $gm_hot / r27 - 1) * 100
print idac_gm1_mv tc_pct_per_c span_cold_pct span_hot_pct
.endc
.end
