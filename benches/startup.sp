kunoff bias start-up after a slow supply ramp and after EN
.include ../spice/kunoff_dac.sp
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
* The supply ramps over 100 us with EN following it, then EN falls at 120 us and
* rises again at 125 us. The run goes on for 40 us after that, so that a start
* that comes late still ends settled and gives a figure.
vsupply vdd 0 pwl(0 0 100u {vdd})
ven en 0 pwl(0 0 100u {vdd} 120u {vdd} 120.001u 0 125u 0 125.001u {vdd})
vclock clk_pad 0 0
vcmp_en cmp_en 0 0
xctrl vdd 0 clk_pad en clk en_int enb kunoff_ctrl

* BIAS AND ITS LOADS
* Every block that the bias feeds is here, with the DAC at code 1024 and its
* lines tied to the rails.
xbias vdd 0 en_int enb vbn vbp idac_bias icmp kunoff_bias
vsense_bias idac idac_bias 0
xstage1 vdd 0 inp inn s1p s1n vbn vbp kunoff_stage1
xstage2 vdd 0 s1p s1n outp outn vbn vbp kunoff_stage2
xdac vdd 0 en_int enb idac vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dac_a dac_b kunoff_dac
vsense_a dac_a s1p 0
vsense_b dac_b s1n 0
xcomparator vdd 0 outp outn clk cmp_en en_int icmp cmp kunoff_comparator

* INPUT AND LOADS
vcommon common 0 0.50
rsource_p common inp 1k
rsource_n common inn 1k
cload_p outp 0 1p
cload_n outn 0 1p

.control
save v(en) i(vsense_bias) i(vsense_a) i(vsense_b)
* The step is capped at 100 ns, not at the 10 ns print step, since the slow
* ramp needs no finer steps and the edges of EN are breakpoints.
tran 10n 165u 0 100n
meas tran after_ramp avg i(vsense_bias) from=115u to=120u
meas tran after_enable avg i(vsense_bias) from=164u to=165u
let ramp_ratio = after_ramp / after_enable
let ibias_ua = after_enable * 1e6
print ramp_ratio ibias_ua
let ibias = i(vsense_bias)
let idac = i(vsense_a) + i(vsense_b)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(en) ibias idac
.endc
.end
