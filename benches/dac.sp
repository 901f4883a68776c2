kunoff offset DAC in the channel, major steps and gate line wake
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
* The run starts awake, sleeps from 0.1 us and wakes at 1 us, so the gate line
* starts from VDD as after any sleep.
vsupply vdd 0 {vdd}
ven en_source 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 101n 0 1000n 0 1001n {vdd})
ren en_source en_pad 200
vclock clk_pad 0 0
vcmp_en cmp_en 0 0

* INPUT
vcommon common 0 0.50
rsource_p common inp 1k
rsource_n common inn 1k

* CODE LINES
* One 0.5 us window a code from 3.5 us: 2047, 127, 128, 1023, 1024. Code 0 holds
* while the gate line settles. Five sources serve MSB0, MSB1 to MSB6, MSB7,
* MSB8 to MSB14, and every MID and LSB line.
vmsb_first msb_first_source 0 pwl(0 0 3500n 0 3500.5n {vdd} 4000n {vdd} 4000.5n 0 4500n 0 4500.5n {vdd})
vmsb_low msb_low_source 0 pwl(0 0 3500n 0 3500.5n {vdd} 4000n {vdd} 4000.5n 0 5000n 0 5000.5n {vdd})
vmsb_seventh msb_seventh_source 0 pwl(0 0 3500n 0 3500.5n {vdd} 4000n {vdd} 4000.5n 0 5500n 0 5500.5n {vdd})
vmsb_high msb_high_source 0 pwl(0 0 3500n 0 3500.5n {vdd} 4000n {vdd} 4000.5n 0)
vfine fine_source 0 pwl(0 0 3500n 0 3500.5n {vdd} 4500n {vdd} 4500.5n 0 5000n 0 5000.5n {vdd}
+ 5500n {vdd} 5500.5n 0)
rmsb_first msb_first_source msb_first 200
rmsb_low msb_low_source msb_low 200
rmsb_seventh msb_seventh_source msb_seventh 200
rmsb_high msb_high_source msb_high 200
rfine fine_source fine 200

* CHANNEL
* The DAC takes its reference from the bias and steers into stage1's loads.
xdut vdd 0 inp inn outp outn clk_pad en_pad msb_high msb_high msb_high msb_high msb_high msb_high
+ msb_high msb_seventh msb_low msb_low msb_low msb_low msb_low msb_low msb_first fine fine fine fine
+ fine fine fine fine fine fine fine fine fine fine fine fine fine fine cmp_en cmp kunoff_core
cload_p outp 0 1p
cload_n outn 0 1p

.control
* GM1 FOR THE RANGE
op
set gm1 = "$&@n.xdut.xstage1.xminp.nsg13_lv_nmos[gm]"

* OUTPUT CURRENTS
* Each output's current is the sum of the switch currents that feed it, read
* from the devices, so no ammeter sits between the DAC and stage1.
set cells = ( xmsb0 xmsb1 xmsb2 xmsb3 xmsb4 xmsb5 xmsb6 xmsb7 xmsb8 xmsb9 xmsb10 xmsb11 xmsb12
+ xmsb13 xmsb14 xmid0 xmid1 xmid2 xmid3 xmid4 xmid5 xmid6 xmid7 xmid8 xmid9 xmid10 xmid11 xmid12
+ xmid13 xmid14 xlsb2_0 xlsb2_1 xlsb2_2 xlsb2_3 xlsb1_0 xlsb1_1 xlsb0_0 )
foreach cell $cells
  save @n.xdut.xdac.{$cell}.xmsa.nsg13_lv_pmos[ids] @n.xdut.xdac.{$cell}.xmsb.nsg13_lv_pmos[ids]
end
tran 1n 6u
let ia = 0 * time
let ib = 0 * time
foreach cell $cells
  let ia = ia + @n.xdut.xdac.{$cell}.xmsa.nsg13_lv_pmos[ids]
  let ib = ib + @n.xdut.xdac.{$cell}.xmsb.nsg13_lv_pmos[ids]
end

* GATE LINE WAKE
* All current goes to OUTA at code 0. Settling ends at the last exit from
* 0.5 % of the final current.
meas tran ia_final avg ia from=3.2u to=3.5u
let wake_error = abs(ia / ia_final - 1)
meas tran t_settle when wake_error=0.005 cross=last from=1.0u to=3.5u
let settle_us = (t_settle - 1.0005u) * 1e6

* MAJOR STEPS
meas tran ib_zero avg ib from=3.3u to=3.5u
meas tran ib_full avg ib from=3.8u to=4.0u
meas tran ib_127 avg ib from=4.3u to=4.5u
meas tran ib_128 avg ib from=4.8u to=5.0u
meas tran ib_1023 avg ib from=5.3u to=5.5u
meas tran ib_1024 avg ib from=5.8u to=6.0u
let full_scale = ib_full - ib_zero
let unit = full_scale / 2047
let iu_na = unit * 1e9
let full_scale_ua = full_scale * 1e6
let range_mv = full_scale / $gm1 * 1e3
let dnl_127_128_lsb = (ib_128 - ib_127) / unit - 1
let dnl_1023_1024_lsb = (ib_1024 - ib_1023) / unit - 1

* PASS
let failures = 0
if abs(dnl_127_128_lsb) gt 2
  let failures = failures + 1
  echo "DNL at the 127 to 128 step over 2 LSB"
end
if abs(dnl_1023_1024_lsb) gt 2
  let failures = failures + 1
  echo "DNL at the 1023 to 1024 step over 2 LSB"
end
if settle_us gt 1.4
  let failures = failures + 1
  echo "gate line not within 0.5 % 1.4 us after EN"
end
if unit le 0
  let failures = failures + 1
  echo "no current steps with the code"
end

echo "iu_na = $&iu_na"
echo "full_scale_ua = $&full_scale_ua"
echo "range_mv = $&range_mv"
echo "dnl_127_128_lsb = $&dnl_127_128_lsb"
echo "dnl_1023_1024_lsb = $&dnl_1023_1024_lsb"
echo "settle_us = $&settle_us"
echo "failures = $&failures"
.endc
.end
