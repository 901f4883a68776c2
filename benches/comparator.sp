kunoff comparator and control, decisions, timing and supply current
.param vdd=1.2
.param cm_drop=0.22
.param low_level=0.40

* SUPPLIES
VDDC vddc 0 {vdd}
VDDK vddk 0 {vdd}

* PADS
* CLK_PAD rises at 100 ns plus whole periods. EN_PAD rises mid-cycle and falls
* at 6.53 us, after the last decision window, while CLK_PAD keeps running.
VCLK clk_src 0 PULSE(0 {vdd} 100n 1n 1n 49n 100n)
RCLK clk_src clk_pad 50
VEN en_src 0 PWL(0 0 230n 0 233n {vdd} 6530n {vdd} 6533n 0)
REN en_src en_pad 100

XCTRL vddc 0 clk_pad en_pad clk en enb kunoff_ctrl

* load on EN and ENB from the bias, DAC reference and switches
CEN en 0 250f
CENB enb 0 250f

* BIAS STAND-IN
* The 10 uA sink follows EN, because the bias cell stops sinking while asleep.
GICMP icmp 0 en 0 {10u/vdd}

* INPUTS
* Decision window k starts at 1 us + k 500 ns on a CLK rise. CMP_EN is high
* for its last two cycles, so the first strobe is at 350 ns and the second at
* 450 ns into the window. The differential input alternates in sign, so a
* strobe in a disabled cycle flips CMP early. Windows 6 and 7 pull both
* inputs down to low_level.
VCM cm 0 {vdd-cm_drop}
VLOW cm_low cm PWL(0 0 4000n 0 4001n {low_level-vdd+cm_drop} 5000n {low_level-vdd+cm_drop} 5001n 0)
VDP inp_src cm_low PWL(0 0.05 1500n 0.05 1501n -0.05 2000n -0.05 2001n 0.5m 2500n 0.5m 2501n -0.5m
+ 3000n -0.5m 3001n 0.15m 3500n 0.15m 3501n -0.15m 4000n -0.15m 4001n 0.05 4500n 0.05 4501n -0.05
+ 5000n -0.05 5001n 0.15m 5500n 0.15m 5501n -0.15m)
VDN inn_src cm_low PWL(0 -0.05 1500n -0.05 1501n 0.05 2000n 0.05 2001n -0.5m 2500n -0.5m 2501n 0.5m
+ 3000n 0.5m 3001n -0.15m 3500n -0.15m 3501n 0.15m 4000n 0.15m 4001n -0.05 4500n -0.05 4501n 0.05
+ 5000n 0.05 5001n -0.15m 5500n -0.15m 5501n 0.15m)
RSP inp_src inp 40k
RSN inn_src inn 40k
CSP inp 0 1p
CSN inn 0 1p

VCE cmp_en 0 PWL(0 0
+ 1302n 0 1302.5n {vdd} 1502n {vdd} 1502.5n 0 1802n 0 1802.5n {vdd} 2002n {vdd} 2002.5n 0
+ 2302n 0 2302.5n {vdd} 2502n {vdd} 2502.5n 0 2802n 0 2802.5n {vdd} 3002n {vdd} 3002.5n 0
+ 3302n 0 3302.5n {vdd} 3502n {vdd} 3502.5n 0 3802n 0 3802.5n {vdd} 4002n {vdd} 4002.5n 0
+ 4302n 0 4302.5n {vdd} 4502n {vdd} 4502.5n 0 4802n 0 4802.5n {vdd} 5002n {vdd} 5002.5n 0
+ 5302n 0 5302.5n {vdd} 5502n {vdd} 5502.5n 0 5802n 0 5802.5n {vdd} 6002n {vdd} 6002.5n 0)

XCMP vddk 0 inp inn clk cmp_en en icmp cmp kunoff_comparator
CCMP cmp 0 10f

.option method=gear reltol=1e-4
.save v(vddk) v(clk) v(cmp) v(inp) v(inn) v(xcmp.outp) v(xcmp.outn) i(vddk) i(vddc)
.tran 0.1n 8.5u

.control
run
meas tran supply find v(vddk) at=10n
let half = supply / 2
compose window_start values 1000n 1500n 2000n 2500n 3000n 3500n 4000n 4500n 5000n 5500n
compose expected values 1 0 1 0 1 0 1 0 1 0

* DECISION CHECKS
* CMP must be valid 10 ns after each fall, hold through the next rise and
* the latch reset, and stay put through the disabled cycles of the next window.
compose check_offset values 360.5n 405n 449n 460.5n 505n 549n 649n 749n 849n
let errors = 0
let k = 0
while k < 10
  let j = 0
  while j < 9
    let t_check = window_start[k] + check_offset[j]
    meas tran cmp_now find v(cmp) at=$&t_check
    let decision = cmp_now > half
    if decision ne expected[k]
      let errors = errors + 1
      echo "wrong decision in window $&k at $&t_check s"
    end
    let j = j + 1
  end
  let k = k + 1
end

* DECISION DELAY
* Every first strobe of a window flips CMP, since the input sign alternates.
let delay_max = 0
let k = 1
while k < 10
  let t_from = window_start[k] + 340n
  meas tran delay_now trig v(clk) val=$&half fall=1 td=$&t_from targ v(cmp) val=$&half cross=1 td=$&t_from
  if delay_now > delay_max
    let delay_max = delay_now
  end
  let k = k + 1
end

* PREAMP GAIN
* Taken at +-1 mV (windows 2 and 3) just before the first strobe.
meas tran vod_pos find v(xcmp.outp,xcmp.outn) at=2349n
meas tran vod_neg find v(xcmp.outp,xcmp.outn) at=2849n
meas tran vid_pos find v(inp,inn) at=2349n
meas tran vid_neg find v(inp,inn) at=2849n
let gain = (vod_pos - vod_neg) / (vid_pos - vid_neg)

* KICKBACK
* Differential disturbance at the inputs over the two strobes of window 9
meas tran kick_pp pp v(inp,inn) from=5845n to=5960n

* SUPPLY CURRENT
* Awake, over the two strobing cycles of window 4. Asleep, with CLK_PAD running.
meas tran idd_cmp avg i(vddk) from=3302n to=3502n
meas tran idd_ctrl avg i(vddc) from=3302n to=3502n
meas tran sleep_cmp avg i(vddk) from=7500n to=8500n
meas tran sleep_ctrl avg i(vddc) from=7500n to=8500n
meas tran clk_asleep max v(clk) from=7000n to=8500n

echo "errors = $&errors"
let delay_ns = delay_max * 1e9
echo "delay_ns = $&delay_ns"
echo "gain = $&gain"
let kickback_mv = kick_pp * 1e3
echo "kickback_mv = $&kickback_mv"
let idd_cmp_ua = -idd_cmp * 1e6
let idd_ctrl_ua = -idd_ctrl * 1e6
let idd_sleep_ua = -(sleep_cmp + sleep_ctrl) * 1e6
let clk_asleep_v = clk_asleep
echo "idd_cmp_ua = $&idd_cmp_ua"
echo "idd_ctrl_ua = $&idd_ctrl_ua"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "clk_asleep_v = $&clk_asleep_v"
.endc
.end
