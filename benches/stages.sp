kunoff bias, stage1 and stage2 in the channel
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
* EN is high for the operating point, .ac and .noise. In the transient it falls
* at 0.3 us and rises again at 2.5 us. The transient starts awake because an
* operating point with EN low can leave the comparator's latches at mid-supply.
vsupply vdd 0 {vdd}
ven en_source 0 dc {vdd} pwl(0 {vdd} 0.3u {vdd} 0.301u 0 2.5u 0 2.501u {vdd})
ren en_source en_pad 200
vclock clk_pad 0 0
vcmp_en cmp_en 0 0

* INPUT
* A single-ended drive of INP gives the differential gain, with both 1 kOhm
* sources in the noise.
vcommon common 0 0.50
vin drive_p common dc 0 ac 1
rsource_p drive_p inp 1k
rsource_n common inn 1k

* CODE 1024, STATIC LINES
vmsb0 msb0 0 {vdd}
vmsb1 msb1 0 {vdd}
vmsb2 msb2 0 {vdd}
vmsb3 msb3 0 {vdd}
vmsb4 msb4 0 {vdd}
vmsb5 msb5 0 {vdd}
vmsb6 msb6 0 {vdd}
vmsb7 msb7 0 {vdd}
vmsb8 msb8 0 0
vmsb9 msb9 0 0
vmsb10 msb10 0 0
vmsb11 msb11 0 0
vmsb12 msb12 0 0
vmsb13 msb13 0 0
vmsb14 msb14 0 0
vmid0 mid0 0 0
vmid1 mid1 0 0
vmid2 mid2 0 0
vmid3 mid3 0 0
vmid4 mid4 0 0
vmid5 mid5 0 0
vmid6 mid6 0 0
vmid7 mid7 0 0
vmid8 mid8 0 0
vmid9 mid9 0 0
vmid10 mid10 0 0
vmid11 mid11 0 0
vmid12 mid12 0 0
vmid13 mid13 0 0
vmid14 mid14 0 0
vlsb0 lsb0 0 0
vlsb1 lsb1 0 0
vlsb2 lsb2 0 0

* CHANNEL
* The bias feeds the stages, the DAC reference and the comparator, stage1 drives
* stage2 and the DAC cells, and stage2 drives the comparator and 1 pF.
xdut vdd 0 inp inn outp outn clk_pad en_pad msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5
+ msb4 msb3 msb2 msb1 msb0 mid14 mid13 mid12 mid11 mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2
+ mid1 mid0 lsb2 lsb1 lsb0 cmp_en cmp kunoff_core
cload_p outp 0 1p
cload_n outn 0 1p

* DIE TEMPERATURE
* Read back at the operating point, for the budget items that hold hot only.
btemperature temperature 0 v=temper

.control
* OPERATING POINT
op
let vdd_v = v(vdd)
let temp_c = v(temperature)
let drop1_min = vdd_v - max(v(xdut.s1p), v(xdut.s1n))
let drop1_max = vdd_v - min(v(xdut.s1p), v(xdut.s1n))
let drop2_min = vdd_v - max(v(outp), v(outn))
let drop2_max = vdd_v - min(v(outp), v(outn))
let tail1_v = v(xdut.xstage1.tail)
let tail2_v = v(xdut.xstage2.tail)
let pair1_v = min(v(xdut.s1p), v(xdut.s1n)) - tail1_v
let pair2_v = min(v(outp), v(outn)) - tail2_v
let cmp_cm_v = vdd_v - (v(outp) + v(outn)) / 2

* saturation margins, VDS less VDSAT
let bleed1_v = min(@n.xdut.xstage1.xmbp.nsg13_lv_pmos[vsat], @n.xdut.xstage1.xmbn.nsg13_lv_pmos[vsat])
let cell_a = min(@n.xdut.xdac.xmsb14.xms.nsg13_lv_pmos[vsat], @n.xdut.xdac.xmid0.xms.nsg13_lv_pmos[vsat])
let cell_b = min(@n.xdut.xdac.xmsb0.xms.nsg13_lv_pmos[vsat], @n.xdut.xdac.xlsb2_0.xml.nsg13_lv_pmos[vsat])
let cell_v = min(cell_a, cell_b)
let bleed2_v = min(@n.xdut.xstage2.xmbp.nsg13_lv_pmos[vsat], @n.xdut.xstage2.xmblp.nsg13_lv_pmos[vsat])

let stage1_ua = @n.xdut.xstage1.xmtail.nsg13_lv_nmos[ids] * 1e6
let stage2_ua = (@n.xdut.xstage2.xmtail.nsg13_lv_nmos[ids] + @n.xdut.xstage2.xmnl.nsg13_lv_nmos[ids]) * 1e6
let idd_ua = -i(vsupply) * 1e6
let idac_ua = @n.xdut.xbias.xmidac.nsg13_lv_nmos[ids] * 1e6
let icmp_ua = @n.xdut.xbias.xmicmp.nsg13_lv_nmos[ids] * 1e6
let gm1_us = @n.xdut.xstage1.xminp.nsg13_lv_nmos[gm] * 1e6
print temp_c drop1_min drop1_max drop2_min drop2_max tail1_v tail2_v pair1_v pair2_v cmp_cm_v
print bleed1_v cell_v bleed2_v stage1_ua stage2_ua idd_ua idac_ua icmp_ua gm1_us

* HEADROOM BUDGET
let failures = 0
if drop1_min lt 0.25
  let failures = failures + 1
  echo "budget: stage1 load drop under 0.25 V"
end
if drop1_max gt 0.45
  let failures = failures + 1
  echo "budget: stage1 load drop over 0.45 V"
end
if temp_c gt 60
  if drop1_min lt 0.33
    let failures = failures + 1
    echo "budget: stage1 load drop under 0.33 V hot"
  end
end
if drop2_min lt 0.18
  let failures = failures + 1
  echo "budget: stage2 load drop under 0.18 V"
end
if drop2_max gt 0.30
  let failures = failures + 1
  echo "budget: stage2 load drop over 0.30 V"
end
if tail1_v lt 0.15
  let failures = failures + 1
  echo "budget: stage1 tail under 0.15 V"
end
if tail2_v lt 0.15
  let failures = failures + 1
  echo "budget: stage2 tail under 0.15 V"
end
if pair1_v lt 0.30
  let failures = failures + 1
  echo "budget: stage1 pair drain to tail under 0.30 V"
end
if pair2_v lt 0.30
  let failures = failures + 1
  echo "budget: stage2 pair drain to tail under 0.30 V"
end
if bleed1_v lt 0.05
  let failures = failures + 1
  echo "budget: stage1 bleed within 0.05 V of saturation"
end
if cell_v lt 0.05
  let failures = failures + 1
  echo "budget: DAC cell within 0.05 V of saturation"
end
set budget_failures = "$&failures"

* GAIN AND BANDWIDTH
ac dec 20 1k 1g
let gain = vdb(outp, outn)
meas ac gain_db find gain at=1k
let gain1 = vdb(xdut.s1p, xdut.s1n)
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
* EN passes the channel's own receiver. The sink currents are read from the
* bias devices, so no ammeter sits between the bias and its loads.
save i(vsupply) @n.xdut.xbias.xmidac.nsg13_lv_nmos[ids] @n.xdut.xbias.xmicmp.nsg13_lv_nmos[ids]
tran 2n 6u
let idac = @n.xdut.xbias.xmidac.nsg13_lv_nmos[ids]
let icmp = @n.xdut.xbias.xmicmp.nsg13_lv_nmos[ids]
meas tran idd_sleep avg i(vsupply) from=2u to=2.5u
let idd_sleep_ua = -idd_sleep * 1e6
meas tran icmp_final avg icmp from=5.5u to=6u
meas tran idac_final avg idac from=5.5u to=6u
let icmp_dev = abs(icmp / icmp_final - 1)
let idac_dev = abs(idac / idac_final - 1)
meas tran icmp_in when icmp_dev=0.02 fall=last from=2.5u
meas tran idac_in when idac_dev=0.02 fall=last from=2.5u
let icmp_settle_us = (icmp_in - 2.5u) * 1e6
let idac_settle_us = (idac_in - 2.5u) * 1e6
print idd_sleep_ua icmp_settle_us idac_settle_us

* IDAC OVER GM1
* Slope from 17 to 37 C, and the span to -40 C and 85 C against 27 C
option temp=17
op
set idac_17 = "$&@n.xdut.xbias.xmidac.nsg13_lv_nmos[ids]" gm_17 = "$&@n.xdut.xstage1.xminp.nsg13_lv_nmos[gm]"
option temp=37
op
set idac_37 = "$&@n.xdut.xbias.xmidac.nsg13_lv_nmos[ids]" gm_37 = "$&@n.xdut.xstage1.xminp.nsg13_lv_nmos[gm]"
option temp=-40
op
set idac_cold = "$&@n.xdut.xbias.xmidac.nsg13_lv_nmos[ids]" gm_cold = "$&@n.xdut.xstage1.xminp.nsg13_lv_nmos[gm]"
option temp=85
op
set idac_hot = "$&@n.xdut.xbias.xmidac.nsg13_lv_nmos[ids]" gm_hot = "$&@n.xdut.xstage1.xminp.nsg13_lv_nmos[gm]"
option temp=27
op
let r27 = @n.xdut.xbias.xmidac.nsg13_lv_nmos[ids] / @n.xdut.xstage1.xminp.nsg13_lv_nmos[gm]
let idac_gm1_mv = r27 * 1e3
let tc_pct_per_c = ($idac_37 / $gm_37 - $idac_17 / $gm_17) / (20 * r27) * 100
let span_cold_pct = ($idac_cold / $gm_cold / r27 - 1) * 100
let span_hot_pct = ($idac_hot / $gm_hot / r27 - 1) * 100
print idac_gm1_mv tc_pct_per_c span_cold_pct span_hot_pct

echo "failures = $budget_failures"
.endc
.end
