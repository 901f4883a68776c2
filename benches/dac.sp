kunoff offset DAC, unit current, major steps, gate line wake and supply current
.include ../build/xschem/kunoff_dac_ref.spice
.include ../build/xschem/kunoff_dac_msb.spice
.include ../build/xschem/kunoff_dac_mid.spice
.include ../build/xschem/kunoff_dac_unit.spice
.include ../spice/kunoff_dac.sp
.option method=gear reltol=1e-4

* SUPPLY
vsupply vdd 0 {vdd}

* ENABLE AND REFERENCE CURRENT
* EN rises at 0.5 us and falls at 7.6 us. The 15 uA sink follows EN, as the
* bias cell stops sinking while asleep.
ven en_source 0 pwl(0 0 500n 0 501n {vdd} 7600n {vdd} 7601n 0)
venb enb_source 0 pwl(0 {vdd} 500n {vdd} 501n 0 7600n 0 7601n {vdd})
ren en_source en 200
renb enb_source enb 200
gidac idac 0 en 0 {15u/vdd}

* CODE LINES
* One 0.5 us window a code from 3 us: 2047, 127, 128, 1023, 1024, then 0 and
* 2047 twice each for the output resistance. Code 0 holds while the gate line
* settles.
vmsb_first msb_first_source 0 pwl(0 0 3000n 0 3000.5n {vdd} 3500n {vdd} 3500.5n 0 4000n 0 4000.5n {vdd}
+ 5500n {vdd} 5500.5n 0 6500n 0 6500.5n {vdd})
vmsb_low msb_low_source 0 pwl(0 0 3000n 0 3000.5n {vdd} 3500n {vdd} 3500.5n 0 4500n 0 4500.5n {vdd}
+ 5500n {vdd} 5500.5n 0 6500n 0 6500.5n {vdd})
vmsb_seventh msb_seventh_source 0 pwl(0 0 3000n 0 3000.5n {vdd} 3500n {vdd} 3500.5n 0 5000n 0
+ 5000.5n {vdd} 5500n {vdd} 5500.5n 0 6500n 0 6500.5n {vdd})
vmsb_high msb_high_source 0 pwl(0 0 3000n 0 3000.5n {vdd} 3500n {vdd} 3500.5n 0 6500n 0 6500.5n {vdd})
vfine fine_source 0 pwl(0 0 3000n 0 3000.5n {vdd} 4000n {vdd} 4000.5n 0 4500n 0 4500.5n {vdd}
+ 5000n {vdd} 5000.5n 0 6500n 0 6500.5n {vdd})
rmsb_first msb_first_source msb_first 200
rmsb_low msb_low_source msb_low 200
rmsb_seventh msb_seventh_source msb_seventh 200
rmsb_high msb_high_source msb_high 200
rfine fine_source fine 200

* DAC
* Five sources serve MSB8 to MSB14, MSB7, MSB1 to MSB6, MSB0, and every MID and LSB line
xdac vdd 0 en enb idac msb_high msb_high msb_high msb_high msb_high msb_high msb_high msb_seventh
+ msb_low msb_low msb_low msb_low msb_low msb_low msb_first fine fine fine fine fine fine fine fine
+ fine fine fine fine fine fine fine fine fine fine outa outb kunoff_dac

* OUTPUTS
* Held 0.30 V below VDD, except 0.25 V and 0.45 V below it from 5.5 to 7.5 us
vouta outa 0 pwl(0 {vdd-0.30} 5500n {vdd-0.30} 5510n {vdd-0.25} 6000n {vdd-0.25} 6010n {vdd-0.45}
+ 6500n {vdd-0.45} 6510n {vdd-0.25} 7000n {vdd-0.25} 7010n {vdd-0.45} 7500n {vdd-0.45}
+ 7510n {vdd-0.30})
voutb outb 0 pwl(0 {vdd-0.30} 5500n {vdd-0.30} 5510n {vdd-0.25} 6000n {vdd-0.25} 6010n {vdd-0.45}
+ 6500n {vdd-0.45} 6510n {vdd-0.25} 7000n {vdd-0.25} 7010n {vdd-0.45} 7500n {vdd-0.45}
+ 7510n {vdd-0.30})

.control
save v(vdd) v(en) v(xdac.gate) i(vsupply) i(vouta) i(voutb)
tran 1n 10u

* GATE LINE WAKE
* All current goes to OUTA at code 0. Settling ends at the last exit from
* 0.5 % of the final current.
meas tran ia_final avg i(vouta) from=2.7u to=3.0u
let wake_error = abs(i(vouta) / ia_final - 1)
meas tran t_settle when wake_error=0.005 cross=last from=0.5u to=3.0u
let settle_us = (t_settle - 500.5n) * 1e6

* STEPS
meas tran ib_zero avg i(voutb) from=2.8u to=3.0u
meas tran ib_full avg i(voutb) from=3.3u to=3.5u
meas tran ib_127 avg i(voutb) from=3.8u to=4.0u
meas tran ib_128 avg i(voutb) from=4.3u to=4.5u
meas tran ib_1023 avg i(voutb) from=4.8u to=5.0u
meas tran ib_1024 avg i(voutb) from=5.3u to=5.5u
let full_scale = ib_full - ib_zero
let unit = full_scale / 2047
let iu_na = unit * 1e9
let full_scale_ua = full_scale * 1e6
let step_127_128_lsb = (ib_128 - ib_127) / unit
let step_1023_1024_lsb = (ib_1024 - ib_1023) / unit

* OUTPUT RESISTANCE
meas tran ia_low_drop avg i(vouta) from=5.8u to=6.0u
meas tran ia_high_drop avg i(vouta) from=6.3u to=6.5u
meas tran ib_low_drop avg i(voutb) from=6.8u to=7.0u
meas tran ib_high_drop avg i(voutb) from=7.3u to=7.5u
let outa_025_ua = ia_low_drop * 1e6
let outa_045_ua = ia_high_drop * 1e6
let outb_025_ua = ib_low_drop * 1e6
let outb_045_ua = ib_high_drop * 1e6
let outb_change_pct = (ib_high_drop / ib_low_drop - 1) * 100

* SUPPLY CURRENT
* Awake at code 1024, asleep from 1.4 us after EN falls
meas tran idd_awake avg i(vsupply) from=5.3u to=5.5u
meas tran idd_asleep avg i(vsupply) from=9u to=10u
meas tran gate_awake avg v(xdac.gate) from=5.3u to=5.5u
meas tran supply_level avg v(vdd) from=5.3u to=5.5u
let idd_ua = -idd_awake * 1e6
let idd_sleep_ua = -idd_asleep * 1e6
let gate_drop_v = supply_level - gate_awake

echo "iu_na = $&iu_na"
echo "full_scale_ua = $&full_scale_ua"
echo "step_127_128_lsb = $&step_127_128_lsb"
echo "step_1023_1024_lsb = $&step_1023_1024_lsb"
echo "settle_us = $&settle_us"
echo "idd_ua = $&idd_ua"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "outa_025_ua = $&outa_025_ua"
echo "outa_045_ua = $&outa_045_ua"
echo "outb_025_ua = $&outb_025_ua"
echo "outb_045_ua = $&outb_045_ua"
echo "outb_change_pct = $&outb_change_pct"
echo "gate_drop_v = $&gate_drop_v"
.endc
.end
